"""Cell descriptions: the real ones parse and generate to the hd template; broken ones are refused clearly."""
import re
from pathlib import Path

import klayout.db as db
import pytest

from exs import describe, generate, paths, rules
from exs.extract import extract, subckt_block

CASES = Path(__file__).parent / "cases"
PG = "exs_hd__pg_1"
NFET, PFET = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"
PINS = {"A", "B", "G", "P", "VPWR", "VGND", "VPB", "VNB"}
LABEL_TO_PIN = {"li1_label": "li1_pin", "met1_label": "met1_pin", "nwell_label": "nwell_pin",
                "pwell_label": "pwell_pin"}


@pytest.fixture(scope="module")
def R():
    return rules.load()


# ------------------------------------------------------------------ parsing


@pytest.mark.parametrize("name", describe.all_cells())
def test_every_description_parses_and_generates(name, R):
    cell = describe.load(name)
    assert cell.name == name
    pl = generate.place(cell, R)
    assert pl.width > 0 and pl.width % R.t("site") == 0
    assert len(pl.gate_x) == sum(len(s.gates) for s in cell.stacks)
    assert len(pl.slot_x) == sum(len(s.gates) + 1 for s in cell.stacks)
    assert pl.gate_x == sorted(pl.gate_x)
    for row in "np":
        xs = [x for x, net in zip(pl.slot_x, pl.slot_net) if net[row] is not None]
        assert xs == sorted(xs)
    assert generate.generate(cell, R).top_cell().name == name


def test_there_are_descriptions():
    assert PG in describe.all_cells()


def _case(path: Path) -> tuple[str, str]:
    """The '# expect: <regex>' and '# stage: parse|generate' header lines of a case file."""
    head = dict(re.findall(r"^# (expect|stage): (.*)$", path.read_text(), re.M))
    assert set(head) == {"expect", "stage"}, path
    return head["expect"], head["stage"]


BAD = sorted(CASES.glob("desc_*.toml"))


def test_valid_base_case_generates(R):
    """The cases are this inverter with one thing broken; unbroken it parses and generates."""
    path = CASES / "ok_inv.toml"
    cell = describe.parse(path.read_text(), str(path))
    assert generate.place(cell, R).width == 3 * R.t("site")
    generate.generate(cell, R)


def test_one_row_stacks(R):
    """An nfet-only and a pfet-only stack: no diffusion in the missing row, poly only up to the gate-contact
    pad, and a pfet-only stack starts over the nfet-only stack before it (difftap.3 holds per row only)."""
    path = CASES / "ok_onerow.toml"
    cell = describe.parse(path.read_text(), str(path))
    pl = generate.place(cell, R)
    pdn_right, keeper_left = pl.slot_x[5], pl.slot_x[6]       # the pull-down's last slot, the keeper's first
    end = R.r("licon.1") // 2 + R.r("licon.5a")
    assert keeper_left < pdn_right + 2 * end + R.r("difftap.3")   # closer than one row's diffusions may be
    ly = generate.generate(cell, R)
    top = ly.top_cell()
    diff = db.Region(top.begin_shapes_rec(ly.layer(*R.layer("diff"))))
    poly = db.Region(top.begin_shapes_rec(ly.layer(*R.layer("poly"))))
    pad_top = R.t("gate_contact_y") + R.r("licon.1") // 2 + R.r("licon.8a")
    pdn = db.Box(pl.gate_x[1] - 1, 0, pl.gate_x[3] + 1, R.t("height"))
    assert (poly & db.Region(pdn)).bbox().top == pad_top
    assert (diff & db.Region(pdn)).bbox().top <= R.t("ndiff_y1_max")
    assert len(pl.gate_x) == 6 and pl.width == 10 * R.t("site")


def test_cases_exist():
    stages = {_case(p)[1] for p in BAD}
    assert len(BAD) >= 10 and stages == {"parse", "generate"}


@pytest.mark.parametrize("path", BAD, ids=lambda p: p.stem)
def test_malformed_description_is_refused(path, R):
    expect, stage = _case(path)
    text = path.read_text()
    if stage == "parse":
        with pytest.raises(describe.DescriptionError, match=expect) as e:
            describe.parse(text, str(path))
        assert str(path) in str(e.value)          # the message says which file
    else:
        cell = describe.parse(text, str(path))    # well-formed TOML; the trouble shows when drawn
        with pytest.raises(describe.DescriptionError, match=expect) as e:
            generate.generate(cell, R)
        assert cell.name in str(e.value)


def test_load_errors(tmp_path):
    with pytest.raises(describe.DescriptionError, match="no description for exs_hd__none_1"):
        describe.load("exs_hd__none_1", tmp_path)
    (tmp_path / "exs_hd__other_1.toml").write_text((CASES / "ok_inv.toml").read_text())
    with pytest.raises(describe.DescriptionError, match="describes exs_hd__inv_1, not exs_hd__other_1"):
        describe.load("exs_hd__other_1", tmp_path)
    assert describe.all_cells(tmp_path) == ["exs_hd__other_1"]


# ------------------------------------------------------------------ placement


def test_place_width_is_whole_sites(R):
    cell = describe.load(PG)
    pl = generate.place(cell, R)
    site = R.t("site")
    assert site == 460
    assert pl.width % site == 0
    # the least whole number of sites that keeps the last diffusion diff_edge from the right edge
    right = pl.slot_x[-1] + R.r("licon.1") // 2 + R.r("licon.5a") + R.t("diff_edge")
    assert pl.width - site < right <= pl.width
    # gates on the A pin's track (the description says so) and in their stated nets
    assert pl.gate_net == [g for s in cell.stacks for g in s.gates]


def test_place_honours_sites(R):
    cell = describe.load(PG)
    base = generate.place(cell, R).width // R.t("site")
    cell.sites = base + 2
    assert generate.place(cell, R).width == (base + 2) * R.t("site")
    cell.sites = base - 1
    with pytest.raises(describe.DescriptionError, match=f"needs {base} sites"):
        generate.place(cell, R)


# ------------------------------------------------------------------ the generated pg_1


@pytest.fixture(scope="module")
def pg(R):
    cell = describe.load(PG)
    ly = generate.generate(cell, R)
    return cell, ly, ly.top_cell(), generate.place(cell, R).width


def _region(ly, top, R, name):
    li = ly.find_layer(*R.layer(name))
    return db.Region() if li is None else db.Region(top.begin_shapes_rec(li)).merged()


def _boxes(region):
    return sorted((p.bbox().left, p.bbox().bottom, p.bbox().right, p.bbox().top) for p in region.each())


def test_boundary(pg, R):
    _, ly, top, W = pg
    assert ly.dbu == 0.001
    for name in ("areaid_sc", "boundary"):
        reg = _region(ly, top, R, name)
        assert reg.is_box() and _boxes(reg) == [(0, 0, W, 2720)], name
    assert R.layer("areaid_sc") == (81, 4)


def test_rails(pg, R):
    _, ly, top, W = pg
    met1 = _region(ly, top, R, "met1")
    for y in (0, 2720):
        on_rail = [p for p in met1.each() if p.bbox().bottom <= y <= p.bbox().top and p.bbox().width() == W]
        assert len(on_rail) == 1, y
        rail = on_rail[0]
        assert rail.is_box() and _boxes(db.Region(rail)) == [(0, y - 240, W, y + 240)]
    assert 2 * R.t("rail_met1_half") == 480


def test_wells_and_implants_at_template_values(pg, R):
    _, ly, top, W = pg
    ext = R.t("nwell_x_ext")
    want = {"nwell": (-ext, *R.t("nwell_y")[:1], W + ext, R.t("nwell_y")[1])}
    for name in ("hvtp", "nsdm", "psdm"):
        y0, y1 = R.t(f"{name}_y")
        want[name] = (0, y0, W, y1)
    for name, (x0, y0, x1, y1) in want.items():
        reg = _region(ly, top, R, name)
        assert reg.is_box() and _boxes(reg) == [(x0, y0, x1, y1)], name
    # the wells cover both rails' halves as the kit cells do
    assert want["nwell"][3] >= 2720 and want["nsdm"][1] <= 0


def _labels(ly, top, R):
    out = []
    for lab, pin in LABEL_TO_PIN.items():
        li = ly.find_layer(*R.layer(lab))
        if li is None:
            continue
        for s in top.shapes(li).each():
            if s.is_text():
                out.append((s.text.string, lab, pin, s.text.trans.disp.x, s.text.trans.disp.y))
    return out


def test_pin_labels_on_pin_shapes(pg, R):
    _, ly, top, _ = pg
    labels = _labels(ly, top, R)
    assert {n for n, *_ in labels} == PINS and len(labels) == len(PINS)
    for name, lab, pin, x, y in labels:
        pins = _region(ly, top, R, pin)
        hit = [p for p in pins.each() if p.bbox().contains(db.Point(x, y))]
        assert len(hit) == 1, (name, pin)
        # the pin purpose sits on the drawn layer it names (no drawn pwell: VNB lies on the VGND rail)
        drawn = {"li1_pin": "li1", "met1_pin": "met1", "nwell_pin": "nwell", "pwell_pin": "met1"}[pin]
        assert (db.Region(hit[0]) - _region(ly, top, R, drawn)).is_empty(), name


def test_signal_pins_on_li1_track_crossings(pg, R):
    cell, ly, top, _ = pg
    size = R.t("pin_size")
    pins = _region(ly, top, R, "li1_pin")
    signals = set(cell.inputs) | set(cell.outputs)
    seen = set()
    for name, lab, _, x, y in _labels(ly, top, R):
        if lab != "li1_label":
            continue
        seen.add(name)
        box = [p.bbox() for p in pins.each() if p.bbox().contains(db.Point(x, y))][0]
        assert box.width() == box.height() == size == 170
        cx, cy = box.center().x, box.center().y
        assert (cx, cy) == (x, y)
        assert (cx - 230) % 460 == 0 and (cy - 170) % 340 == 0, (name, cx, cy)
        i, j = cell.pins[name]
        assert (cx, cy) == (230 + 460 * i, 170 + 340 * j)
    assert seen == signals == {"A", "B", "G", "P"}


# ------------------------------------------------------------------ devices


def _devices(text: str, cell: str) -> list[tuple[str, float, float]]:
    """(model, w, l) in um of every X device of .subckt cell."""
    out = []
    for line in subckt_block(text, cell)[1:]:
        if not line.upper().startswith("X"):
            continue
        words = line.split()
        model = next(w for w in words if w.startswith("sky130_"))
        kv = dict(w.split("=", 1) for w in words if "=" in w)
        out.append((model, float(kv["w"]), float(kv["l"])))
    return out


def _check_devices(devs, R):
    assert devs
    for model, w, l in devs:
        assert model in (NFET, PFET), model
        assert w >= 0.36 and round(w / R.dbu) >= R.r("difftap.2"), (model, w)
        assert l == pytest.approx(0.15)


def test_cdl_devices(R):
    devs = _devices((paths.CDL / f"{PG}.cdl").read_text(), PG)
    assert len(devs) == 14
    assert sum(m == NFET for m, _, _ in devs) == sum(m == PFET for m, _, _ in devs) == 7
    _check_devices(devs, R)


def test_device_check_sees_a_bad_device(R):
    bad = f".subckt {PG} A\nX1 a b c d sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15\n.ends\n"
    with pytest.raises(AssertionError):
        _check_devices(_devices(bad, PG), R)
    narrow = f".subckt {PG} A\nX1 a b c d {NFET} w=0.35 l=0.15\n.ends\n"
    with pytest.raises(AssertionError):
        _check_devices(_devices(narrow, PG), R)


def test_extracted_devices(pg, R, tmp_path):
    """The layout freshly generated from the description, extracted by Magic: same devices as the CDL."""
    _, ly, _, _ = pg
    gds = tmp_path / f"{PG}.gds"
    ly.write(str(gds))
    spice = extract(PG, "lvs", gds=gds, workdir=tmp_path / "ext")
    devs = _devices(spice.read_text(), PG)
    _check_devices(devs, R)
    cdl = _devices((paths.CDL / f"{PG}.cdl").read_text(), PG)
    key = lambda ds: sorted((m, round(w, 3), round(l, 3)) for m, w, l in ds)
    assert key(devs) == key(cdl)
