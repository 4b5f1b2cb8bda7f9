"""The dense constructs of the generator (notched strips, jogged gate contacts with li.5 on the narrower
sides, straps kept to a few licons so li1 runs over transistors) on tests/cases/ok_density.toml, and the
one-row break and a one-licon strap with li.5 on its sides on tests/cases/ok_join.toml: each case is DRC-clean in both decks and matches its hand CDL;
each construct damaged must be caught."""
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as db
import pytest

from exs import arrays, describe, drc, extract, generate, lvs, rules

CASES = Path(__file__).parent / "cases"
CASE = CASES / "ok_density.toml"
JOIN = CASES / "ok_join.toml"
CUT = 60  # dbu a gap shrinks by



@pytest.fixture(scope="module")
def R():
    return rules.load()


@pytest.fixture(scope="module")
def drawer(R):
    d = generate.Drawer(describe.parse(CASE.read_text(), str(CASE)), R)
    d.draw()
    return d


@pytest.fixture(scope="module")
def join_drawer(R):
    d = generate.Drawer(describe.parse(JOIN.read_text(), str(JOIN)), R)
    d.draw()
    return d


def _write(drawer, tmp_path_factory):
    path = tmp_path_factory.mktemp("density") / f"{drawer.c.name}.gds"
    drawer.ly.write(str(path))
    return path


@pytest.fixture(scope="module")
def case_gds(drawer, tmp_path_factory):
    return _write(drawer, tmp_path_factory)


@pytest.fixture(scope="module")
def join_gds(join_drawer, tmp_path_factory):
    return _write(join_drawer, tmp_path_factory)


# ------------------------------------------------------------------ placement


def test_notched_strip_keeps_poly4_and_poly7(drawer, R):
    """Gates of different widths stand L + poly.4 + poly.7 apart at least, and the diffusion steps at
    poly.4 from the narrower gate: one polygon per row with the two widths."""
    pl = drawer.pl
    assert pl.gate_x[1] - pl.gate_x[0] >= R.t("gate_l") + R.r("poly.4") + R.r("poly.7")
    ly = drawer.ly
    diff = db.Region(drawer.top.shapes(ly.layer(*R.layer("diff")))).merged()
    assert diff.count() == 2
    for poly in diff.each():
        assert poly.num_points_hull() == 6          # an L: a rectangle with one step
    xs, gs = pl.slot_x, pl.gate_x
    step = drawer.notched(xs[:3], gs, [R.um(0.42), R.um(0.65)])
    assert step[1][0] == gs[0] + R.t("gate_l") // 2 + R.r("poly.4")
    assert gs[1] - R.t("gate_l") // 2 - step[1][0] >= R.r("poly.7")


def test_jogged_contacts_keep_poly2(drawer, R):
    """Each contact sits at its stated offset; the poly of the two contact pads keeps poly.2."""
    pl, c = drawer.pl, drawer.c
    offsets = [R.um(x) for s in c.stacks for x in s.pad]
    assert [p - g for p, g in zip(pl.pad_x, pl.gate_x)] == offsets and all(offsets)
    h = R.r("licon.1") // 2 + R.r("licon.8")
    assert (pl.pad_x[1] - h) - (pl.pad_x[0] + h) >= R.r("poly.2")


def test_close_contacts_take_li5_top_and_bottom(drawer, R):
    lc, lx = R.r("licon.1"), R.r("li.5")
    for b in drawer.pad_li:
        assert (b[2] - b[0], b[3] - b[1]) == (lc, lc + 2 * lx)


def test_kept_straps_free_the_row_for_li1(drawer, R):
    """VGND<1 and VPWR>1 keep one licon each, at the rail side; Y1 runs over the freed part."""
    lic = db.Region(drawer.top.shapes(drawer.ly.layer(*R.layer("licon"))))
    x = drawer.pl.slot_x[1]
    at = [b for b in (p.bbox() for p in lic.each()) if b.center().x == x]
    assert len(at) == 2
    ys = sorted(b.center().y for b in at)
    assert ys[0] < R.t("gate_contact_y") < ys[1]
    assert ys[0] - R.r("licon.1") // 2 == R.t("ndiff_y0") + R.r("licon.5c")
    assert ys[1] + R.r("licon.1") // 2 == R.t("pdiff_y1") - R.r("licon.5c")


def test_descriptions_without_the_new_keys_place_as_before(R):
    """li5 = 'sides' (the default) keeps the fixed contact pitch; 'auto' places by the real extents."""
    text = CASE.read_text().replace('li5 = "auto"\n', "").replace("pad = [0.22, -0.13]\n", "")
    sides = generate.place(describe.parse(text, "sides"), R)
    auto = generate.place(describe.parse(text.replace('name =', 'li5 = "auto"\nname =', 1), "auto"), R)
    assert sides.gate_x[1] - sides.gate_x[0] >= max(R.r("licon.1") + 2 * R.r("li.5") + R.r("li.3"),
                                                    R.t("gate_l") + R.r("poly.4") + R.r("poly.7"))
    assert auto.gate_x[1] - auto.gate_x[0] == R.r("licon.1") + 2 * R.r("licon.8") + R.r("poly.2")


def test_one_row_break_runs_the_other_row_on(join_drawer, R):
    """join = 'p': one pfet strip under both gates, two nfet strips difftap.3 apart."""
    ly = join_drawer.ly
    diff = db.Region(join_drawer.top.shapes(ly.layer(*R.layer("diff")))).merged()
    mid = R.t("gate_contact_y")
    n = [p for p in diff.each() if p.bbox().top < mid]
    p = [q for q in diff.each() if q.bbox().bottom > mid]
    assert len(p) == 1 and len(n) == 2
    gs = join_drawer.pl.gate_x
    assert p[0].bbox().left < gs[0] and gs[1] < p[0].bbox().right
    a, b = sorted((q.bbox() for q in n), key=lambda bx: bx.left)
    assert b.left - a.right == R.r("difftap.3")


def test_one_licon_strap_with_li5_on_its_sides(join_drawer, R):
    """VGND<1s: one licon at the rail side, its li1 flush with it top and bottom, li.5 left and right."""
    lc, lx = R.r("licon.1"), R.r("li.5")
    x = join_drawer.pl.slot_x[3]
    li = db.Region(join_drawer.top.shapes(join_drawer.ly.layer(*R.layer("li1")))).merged()
    lic = [b for b in (p.bbox() for p in db.Region(join_drawer.top.shapes(
        join_drawer.ly.layer(*R.layer("licon")))).each()) if b.center().x == x and b.top < R.t("gate_contact_y")]
    assert len(lic) == 1 and lic[0].bottom == R.t("ndiff_y0") + R.r("licon.5c")
    reach = lc // 2 + lx + R.r("li.3") - 1        # short of the neighbouring strap, li.3 away
    band = (li & db.Region(db.Box(x - reach, lic[0].bottom, x + reach, lic[0].top))).bbox()
    assert (band.left, band.right) == (x - lc // 2 - lx, x + lc // 2 + lx)
    assert (li & db.Region(db.Box(x - lc // 2, lic[0].top, x + lc // 2, lic[0].top + lx))).is_empty()


def test_join_needs_one_net_where_the_strips_meet():
    text = JOIN.read_text().replace('p = ["VPWR", "Y"]', 'p = ["Y", "VPWR"]')
    with pytest.raises(describe.DescriptionError, match="same net where the strips meet"):
        describe.parse(text, "join")


def test_join_of_both_rows_is_one_stack():
    text = JOIN.read_text().replace('n = ["Y", "VGND<1s"]', 'n = ["VGND", "Y"]')
    with pytest.raises(describe.DescriptionError, match="write the two as one stack"):
        describe.parse(text, "join")


# ------------------------------------------------------------------ the cases in the decks and in LVS


def _decks(gds: Path, top: str, work: Path) -> dict:
    wrapped = arrays.wrap(top, gds, work / "wrap.gds")
    with ThreadPoolExecutor(2) as pool:
        m = pool.submit(drc.magic_drc, wrapped, f"{top}_wrap", work / "magic")
        k = pool.submit(drc.klayout_drc, wrapped, f"{top}_wrap", work / "klayout")
        return {"magic": m.result(), "klayout": k.result()}


@pytest.mark.parametrize("which", ["density", "join"])
def test_case_is_clean_and_matches_its_schematic(which, request, tmp_path):
    drawer = request.getfixturevalue("drawer" if which == "density" else "join_drawer")
    gds = request.getfixturevalue("case_gds" if which == "density" else "join_gds")
    runs = _decks(gds, drawer.c.name, tmp_path)
    assert runs == {"magic": {"total": 0, "rules": {}}, "klayout": {"total": 0, "rules": {}}}
    cdl = CASES / f"ok_{which}.cdl"
    v = lvs.lvs(drawer.c.name, extract.extract(drawer.c.name, "lvs", gds=gds, cdl=cdl,
                                               workdir=tmp_path / "ext"), cdl, workdir=tmp_path / "lvs")
    assert v["pass"], v["reasons"]


def jog_toward_contact(drawer, R):
    """A's jogged pad grown CUT toward Y1's pad: their poly gap falls below poly.2."""
    h, ey = R.r("licon.1") // 2 + R.r("licon.8"), R.r("licon.1") // 2 + R.r("licon.8a")
    x, y = drawer.pl.pad_x[0] + h, R.t("gate_contact_y")
    return "poly", [db.Box(x, y - ey, x + CUT, y + ey)], {"magic": "poly.2", "klayout": "poly.2"}


def jog_toward_diffusion(drawer, R):
    """A's jogged pad grown down from its gate line until it stands closer than poly.4 to the nfet
    diffusion (the KLayout mr deck has no poly-to-diff rule: Magic's poly.4 is the check)."""
    L, h = R.t("gate_l"), R.r("licon.1") // 2 + R.r("licon.8")
    bottom = R.t("gate_contact_y") - R.r("licon.1") // 2 - R.r("licon.8a")
    top_diff = R.t("ndiff_y0") + R.um(0.65)
    g, p = drawer.pl.gate_x[0], drawer.pl.pad_x[0]
    return "poly", [db.Box(g + L // 2, top_diff + R.r("poly.4") - CUT // 2, p + h, bottom)], {"magic": "poly.4"}


def notch_sliver(drawer, R):
    """The wide nfet's part of the notched strip cut back to a tooth narrower than difftap.1."""
    pl = drawer.pl
    step = pl.gate_x[0] + R.t("gate_l") // 2 + R.r("poly.4")
    y0, y1 = R.t("ndiff_y0") + R.um(0.42), R.t("ndiff_y0") + R.um(0.65)
    keep = R.r("difftap.1") - CUT // 2
    return "diff", [db.Box(step + keep, y0, pl.gate_x[1] - R.t("gate_l") // 2 - R.r("licon.11a"), y1)], \
        {"magic": "diff/tap.1", "klayout": "difftap.1"}


def break_too_narrow(drawer, R):
    """The broken row of a one-row break: the left nfet strip grown CUT into the break, below difftap.3."""
    x = drawer.pl.slot_x[1] + R.r("licon.1") // 2 + R.r("licon.5a")
    y0 = R.t("ndiff_y0")
    return "diff+", [db.Box(x, y0, x + CUT, y0 + R.um(0.65))], {"magic": "diff/tap.3", "klayout": "difftap.3"}


def side_strap_too_wide(drawer, R):
    """The one-licon VGND strap with li.5 on its sides (VGND<1s) grown CUT toward the Y strap: below li.3."""
    lc, lx = R.r("licon.1"), R.r("li.5")
    x = drawer.pl.slot_x[3] - lc // 2 - lx
    y0 = R.t("ndiff_y0") + R.r("licon.5c")
    return "li1", [db.Box(x - CUT, y0, x, y0 + lc)], {"magic": "li.3", "klayout": "li.3"}


DAMAGES = {"jog_toward_contact": jog_toward_contact, "jog_toward_diffusion": jog_toward_diffusion,
           "notch_sliver": notch_sliver, "break_too_narrow": break_too_narrow,
           "side_strap_too_wide": side_strap_too_wide}
JOIN_DAMAGES = {"break_too_narrow", "side_strap_too_wide"}


@pytest.mark.parametrize("which", sorted(DAMAGES))
def test_damaged_construct_is_caught(which, request, R, tmp_path):
    join = which in JOIN_DAMAGES
    drawer = request.getfixturevalue("join_drawer" if join else "drawer")
    gds = request.getfixturevalue("join_gds" if join else "case_gds")
    layer, boxes, decks = DAMAGES[which](drawer, R)
    grow = layer.endswith("+")
    layer = layer.rstrip("+")
    name = drawer.c.name
    ly, cell = arrays.load_cell(gds, name)
    li = ly.layer(*R.layer(layer))
    before = db.Region(cell.shapes(li)).merged()
    region = before.dup()
    for b in boxes:
        region = region - db.Region(b) if layer == "diff" and not grow else region + db.Region(b)
    region.merge()
    assert not (region ^ before).is_empty()
    cell.shapes(li).clear()
    cell.shapes(li).insert(region)
    bad = tmp_path / f"{name}.gds"
    ly.write(str(bad))
    runs = _decks(bad, name, tmp_path)
    for deck, rule in decks.items():
        r = runs[deck]
        assert r["total"] > 0 and any(k.startswith(rule) for k in r["rules"]), (which, deck, r)
