"""The library LEF lef/exs_hd.lef: regenerated from the layouts it must equal the committed file; every
pin and OBS shape equals the layout's; the rails, wells and antenna areas are what the layout gives (the
extraction is first shown to reproduce the kit's own LEF); every signal pin is reachable from met1.
Damage (a pin rect moved, an antenna area, a direction, a met1 blockage) is made on copies."""
import re

import klayout.db as db
import pytest

from exs import arrays, describe, lef, paths, rules, tools
from conftest import CELLS

CASES = paths.ROOT / "tests" / "cases" / "lef"

# kit cells whose signal pins are all on li1: the extraction must give their LEF pins and antenna areas
KIT_SAMPLE = ("inv_1", "inv_2", "nand2_1", "nor2_1", "xor2_1", "xnor2_1", "a21o_1", "ha_1", "maj3_1",
              "buf_1", "o21ai_1", "mux2_1", "nand3_1", "and2_1")


@pytest.fixture(scope="session")
def R():
    return rules.load()


@pytest.fixture(scope="session")
def unit(R):
    return lef.db_unit(R)


@pytest.fixture(scope="session")
def generated(built):
    """python -m exs.lef's output, from the freshly built layouts."""
    return lef.write()


@pytest.fixture(scope="session")
def layout_macros(built, R):
    return {c: lef.extract(paths.gds(c), c, R) for c in CELLS}


@pytest.fixture(scope="session")
def committed(unit):
    assert lef.REPO_LEF.is_file(), f"{lef.REPO_LEF} missing: python -m exs.lef --install"
    return lef.parse(lef.REPO_LEF.read_text(), unit)


# ------------------------------------------------------------------ the file

def test_committed_lef_is_regenerated(generated):
    assert generated == paths.BUILD / "lef" / lef.LIBRARY
    assert generated.read_text() == lef.REPO_LEF.read_text(), \
        "lef/exs_hd.lef differs from what python -m exs.lef writes: run python -m exs.lef --install"


def test_generation_is_deterministic(built):
    assert lef.generate() == lef.generate()


def test_header_and_macros(generated):
    text = generated.read_text()
    head = text[:text.index("MACRO")]
    for line in ("VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;'):
        assert line in head
    assert text.rstrip().endswith("END LIBRARY")
    assert re.findall(r"^MACRO (\S+)$", text, re.M) == sorted(CELLS)
    for c in CELLS:
        body = text[text.index(f"MACRO {c}\n"):text.index(f"END {c}\n")]
        for line in ("CLASS CORE ;", f"FOREIGN {c} ;", "ORIGIN 0.000 0.000 ;", "SITE unithd ;", "SYMMETRY X Y ;"):
            assert f"\n  {line}\n" in body, f"{c}: no '{line}'"


@pytest.mark.parametrize("cell", CELLS)
def test_committed_lef_matches_layout(committed, layout_macros, unit, cell):
    assert lef.check_against_layout(committed[cell], layout_macros[cell], unit) == []


def test_render_parse_round_trip(layout_macros, unit):
    back = lef.parse(lef.render(list(layout_macros.values()), unit), unit)
    for c, m in layout_macros.items():
        assert lef.check_against_layout(back[c], m, unit) == []


# ------------------------------------------------------------------ what is in a macro

@pytest.mark.parametrize("cell", CELLS)
def test_size_rails_and_wells(layout_macros, R, cell):
    m = layout_macros[cell]
    H, half = R.t("height"), R.t("rail_met1_half")
    assert m.height == H and m.width % R.t("site") == 0
    rails = {"VGND": db.Box(0, -half, m.width, half), "VPWR": db.Box(0, H - half, m.width, H + half)}
    for name, box in rails.items():
        p = m.pins[name]
        assert (p.use, p.shape, list(p.ports)) == ({"VGND": "GROUND", "VPWR": "POWER"}[name], "ABUTMENT", ["met1"])
        assert lef._same(p.ports["met1"], db.Region(box)), f"{name} is not the rail rect"
    y0, y1 = R.t("nwell_y")
    ext = R.t("nwell_x_ext")
    assert m.pins["VPB"].use == "POWER" and list(m.pins["VPB"].ports) == ["nwell"]
    assert lef._same(m.pins["VPB"].ports["nwell"], db.Region(db.Box(-ext, y0, m.width + ext, y1)))
    assert m.pins["VNB"].use == "GROUND" and list(m.pins["VNB"].ports) == ["pwell"]
    # pwell: the cell below the nwell, down to the cell edge
    assert (db.Region(db.Box(0, 0, m.width, y0)) - m.pins["VNB"].ports["pwell"]).is_empty()


@pytest.mark.parametrize("cell", CELLS)
def test_signal_pins_are_whole_li1_polygons(layout_macros, R, cell):
    m = layout_macros[cell]
    square = R.t("pin_size") ** 2
    for p in m.pins.values():
        if p.use == "SIGNAL":
            assert set(p.ports) <= {"li1", "met1"} and "li1" in p.ports
            assert p.ports["li1"].count() == 1, f"{p.name}: the pin is one li1 polygon"
            assert p.ports["li1"].area() > square, f"{p.name}: the whole polygon, not the pin square"
            assert (p.gate_area or 0) > 0 if p.direction == "INPUT" else (p.diff_area or 0) > 0


@pytest.mark.parametrize("cell", CELLS)
def test_inner_met1_is_obstruction(built, layout_macros, R, cell):
    """Our cells route on met1 inside: met1 on a signal pin's net is in that pin's PORT, all other met1
    that is not a rail is in OBS, and the OBS li1 is the rest of li1."""
    m = layout_macros[cell]
    ly, c = arrays.load_cell(paths.gds(cell), cell)
    met1 = db.Region(c.begin_shapes_rec(ly.layer(*R.layer("met1")))).merged()
    on_pins = db.Region()
    for p in m.pins.values():
        on_pins += p.ports.get("met1", db.Region())
    assert not (met1 - on_pins).is_empty()
    assert lef._same(m.obs["met1"], met1 - on_pins) and (m.obs["met1"] & on_pins).is_empty()
    li1 = db.Region(c.begin_shapes_rec(ly.layer(*R.layer("li1")))).merged()
    pins = db.Region()
    for p in m.pins.values():
        pins += p.ports.get("li1", db.Region())
    assert lef._same(m.obs["li1"] + pins, li1) and (m.obs["li1"] & pins).is_empty()


@pytest.fixture(scope="session")
def kit_lef(unit):
    return lef.parse(tools.kit_file(f"{tools.HD}/lef/sky130_fd_sc_hd.lef").read_text(), unit)


@pytest.mark.parametrize("kit", KIT_SAMPLE)
def test_extraction_reproduces_kit_lef(kit_lef, R, kit):
    """The same extraction on a kit cell gives the kit LEF's pin polygons and antenna areas exactly."""
    name = f"sky130_fd_sc_hd__{kit}"
    k = kit_lef[name]
    dirs = {p.name: p.direction for p in k.pins.values() if p.use == "SIGNAL"}
    m = lef.extract(arrays.kit_gds(), name, R, dirs)
    for pin, d in dirs.items():
        assert lef._same(m.pins[pin].ports["li1"], k.pins[pin].ports["li1"]), f"{name}.{pin} shape"
        if d == "INPUT":
            assert m.pins[pin].gate_area == k.pins[pin].gate_area, f"{name}.{pin} ANTENNAGATEAREA"
        else:
            assert m.pins[pin].diff_area == k.pins[pin].diff_area, f"{name}.{pin} ANTENNADIFFAREA"
    assert (m.width, m.height) == (k.width, k.height)


# ------------------------------------------------------------------ pin access

@pytest.mark.parametrize("cell", CELLS)
def test_signal_pins_reachable(committed, R, cell):
    assert lef.check_reachable(committed[cell], R) == []


def test_reach_check_passes_a_reachable_case(R, unit):
    m = lef.parse((CASES / "reach_ok.lef").read_text(), unit)["exs_hd__case_1"]
    assert lef.check_reachable(m, R) == []
    good, _ = lef.access_points(m, R)["A"]
    assert [p.to_dtype(float(unit)) for p in good] == [db.DPoint(0.69, 1.19)]


@pytest.mark.parametrize("case, why", [("reach_near", "closer than m1.2"), ("reach_overlap", "overlaps"),
                                       ("reach_mcon_out", "stick out")])
def test_reach_check_catches_blocked_pins(R, unit, case, why):
    m = lef.parse((CASES / f"{case}.lef").read_text(), unit)["exs_hd__case_1"]
    problems = lef.check_reachable(m, R)
    assert len(problems) == 1 and "exs_hd__case_1.A" in problems[0] and why in problems[0]


def test_reach_check_on_kit_cells(kit_lef, R):
    """Kit pins pass where they sit on a crossing (xor2_1) and fail where they do not (inv_1, known)."""
    assert lef.check_reachable(kit_lef["sky130_fd_sc_hd__xor2_1"], R) == []
    assert len(lef.check_reachable(kit_lef["sky130_fd_sc_hd__inv_1"], R)) == 2


@pytest.mark.parametrize("cell", CELLS)
def test_reach_damage_met1_over_access_points(layout_macros, R, cell):
    """Foreign met1 around every access point of one output pin (outside the pin's own met1, which is no
    obstacle), within m1.2 of each via pad: the check must fail for that pin."""
    real = layout_macros[cell]
    m = lef.Macro(real.name, real.width, real.height, real.pins, {k: r.dup() for k, r in real.obs.items()})
    out = next(n for n, p in sorted(m.pins.items()) if p.direction == "OUTPUT" and lef.access_points(m, R)[n][0])
    before = [p for p in lef.check_reachable(m, R) if f"{cell}.{out}:" in p]
    assert before == []
    own = m.pins[out].ports.get("met1", db.Region())
    for pt in lef.access_points(m, R)[out][0]:
        for pad in lef.via_pads(pt, R)[1]:
            m.obs["met1"] += db.Region(pad.enlarged(R.r("m1.2"), R.r("m1.2"))) - own
    assert any(f"{cell}.{out}:" in p for p in lef.check_reachable(m, R))


# ------------------------------------------------------------------ damage on copies of the generated LEF

def _pin_block(text: str, cell: str, pin: str) -> tuple[int, int]:
    start = text.index(f"MACRO {cell}\n")
    a = text.index(f"  PIN {pin}\n", start)
    return a, text.index(f"  END {pin}\n", a)


def _shift_first_rect(text: str, cell: str, pin: str, dx: float) -> str:
    a, b = _pin_block(text, cell, pin)
    block = text[a:b]
    m = re.search(r"RECT (\S+) (\S+) (\S+) (\S+) ;", block)
    x0, y0, x1, y1 = (float(v) for v in m.groups())
    moved = f"RECT {x0 + dx:.3f} {y0:.3f} {x1 + dx:.3f} {y1:.3f} ;"
    return text[:a] + block[:m.start()] + moved + block[m.end():] + text[b:]


@pytest.mark.parametrize("cell", CELLS)
def test_damage_pin_moved_off_its_shape(generated, layout_macros, unit, tmp_path, cell):
    text = generated.read_text()
    pin = describe.load(cell).inputs[0]
    bad = tmp_path / "moved.lef"
    bad.write_text(_shift_first_rect(text, cell, pin, 0.46))
    problems = lef.check_against_layout(lef.parse(bad.read_text(), unit)[cell], layout_macros[cell], unit)
    assert any(f"{cell}.{pin}: li1 port differs" in p for p in problems), problems
    # the undamaged copy passes
    assert lef.check_against_layout(lef.parse(text, unit)[cell], layout_macros[cell], unit) == []


@pytest.mark.parametrize("cell", CELLS)
def test_damage_antenna_direction_obs(generated, layout_macros, unit, cell):
    text = generated.read_text()
    a, b = _pin_block(text, cell, describe.load(cell).inputs[0])
    cases = {
        "gate_area": text[:a] + re.sub(r"ANTENNAGATEAREA \S+", "ANTENNAGATEAREA 0.100000", text[a:b]) + text[b:],
        "direction": text[:a] + text[a:b].replace("DIRECTION INPUT", "DIRECTION OUTPUT") + text[b:],
    }
    start = text.index(f"MACRO {cell}\n")
    obs = text.index("  OBS\n", start)
    cases["OBS met1"] = text[:obs] + re.sub(r"(LAYER met1 ;\n)\s+RECT [^\n]*\n", r"\1", text[obs:], count=1)
    for what, damaged in cases.items():
        problems = lef.check_against_layout(lef.parse(damaged, unit)[cell], layout_macros[cell], unit)
        assert any(what in p for p in problems), (what, problems)


def test_damage_label_moved_in_layout(built, R, unit, tmp_path, committed):
    """A layout whose pin label moved to another li1 shape no longer matches the committed LEF."""
    cell = CELLS[0]
    pin = describe.load(cell).inputs[0]
    ly, c = arrays.load_cell(paths.gds(cell), cell)
    li = ly.layer(*R.layer("li1_label"))
    obs = committed[cell].obs["li1"]
    gy = R.t("gate_contact_y")
    # another gate pad (a box on the gate-contact row), so the moved label still sits on a net with gates
    target = next(p for p in obs.each() if p.is_box() and p.bbox().bottom < gy < p.bbox().top)
    for s in c.shapes(li).each():
        if s.is_text() and s.text.string == pin:
            s.text = db.Text(pin, db.Trans(target.bbox().center()))
    out = tmp_path / f"{cell}.gds"
    ly.write(str(out))
    m = lef.extract(out, cell, R)
    assert any(f"{cell}.{pin}: li1 port differs" in p for p in lef.check_against_layout(committed[cell], m, unit))


def test_parse_refuses_off_grid_and_short(unit):
    with pytest.raises(lef.LefError, match="database units"):
        lef.to_dbu("0.0005", unit)
    with pytest.raises(lef.LefError):
        lef.parse("MACRO x\n  PIN A\n    PORT\n      LAYER li1 ;\n        RECT 0 0 1 ;\n", unit)


def test_openroad_reads_the_lef(tmp_path):
    """OpenROAD reads the committed LEF after the hd tech LEF, without a warning, with every macro and pin."""
    tlef = tools.kit_file(f"{tools.HD}/techlef/sky130_fd_sc_hd__nom.tlef")
    script = tmp_path / "read.tcl"
    script.write_text(f"read_lef {tlef}\nread_lef {lef.REPO_LEF}\n"
                      "foreach lib [[ord::get_db] getLibs] { foreach m [$lib getMasters] {\n"
                      "  puts \"MASTER [$m getName] [$m getWidth] [$m getHeight] [$m getSite] [llength [$m getMTerms]]\" } }\n")
    out = tools.run(["openroad", "-no_init", "-exit", str(script)], tmp_path, "openroad.log", timeout=120)
    assert "WARNING" not in out and "ERROR" not in out, out
    masters = {l.split()[1]: l.split()[2:] for l in out.splitlines() if l.startswith("MASTER ")}
    assert sorted(masters) == sorted(CELLS)
    for c, (w, h, site, nterms) in masters.items():
        macro = lef.parse(lef.REPO_LEF.read_text(), lef.db_unit())[c]
        assert (int(w), int(h)) == (macro.width, macro.height) and site != "NULL"
        assert int(nterms) == len(macro.pins)
