"""The dense constructs of the generator (notched strips, jogged gate contacts with li.5 on the narrower
sides, straps kept to a few licons so li1 runs over transistors) on tests/cases/ok_density.toml, the
one-row break and a one-licon strap with li.5 on its sides on tests/cases/ok_join.toml, the raised
(staggered) contact row on tests/cases/ok_raised.toml, and the 0.36 pitch between contacted gates and
one contact for two gates through a poly bridge on tests/cases/ok_series.toml: each case is DRC-clean
in both decks and matches its hand CDL; each construct damaged must be caught."""
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as db
import pytest

from exs import arrays, describe, drc, extract, generate, lvs, rules

CASES = Path(__file__).parent / "cases"
CASE = CASES / "ok_density.toml"
JOIN = CASES / "ok_join.toml"
RAISED = CASES / "ok_raised.toml"
SERIES = CASES / "ok_series.toml"
CUT = 60  # dbu a gap shrinks by



@pytest.fixture(scope="module")
def R():
    return rules.load()


FILES = {"density": CASE, "join": JOIN, "raised": RAISED, "series": SERIES}


@pytest.fixture(scope="module")
def drawn(R):
    """Each case drawn once: its Drawer (placement, shapes) by case name."""
    out = {}
    for name, path in FILES.items():
        out[name] = generate.Drawer(describe.parse(path.read_text(), str(path)), R)
        out[name].draw()
    return out


@pytest.fixture(scope="module")
def gds(drawn, tmp_path_factory):
    out = {}
    for name, d in drawn.items():
        out[name] = tmp_path_factory.mktemp("density") / f"{d.c.name}.gds"
        d.ly.write(str(out[name]))
    return out


@pytest.fixture(scope="module")
def drawer(drawn):
    return drawn["density"]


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


def test_one_row_break_runs_the_other_row_on(drawn, R):
    """join = 'p': one pfet strip under both gates, two nfet strips difftap.3 apart."""
    join_drawer = drawn["join"]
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


def test_one_licon_strap_with_li5_on_its_sides(drawn, R):
    """VGND<1s: one licon at the rail side, its li1 flush with it top and bottom, li.5 left and right."""
    join_drawer = drawn["join"]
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


def _shapes(drawer, R, layer):
    return db.Region(drawer.top.shapes(drawer.ly.layer(*R.layer(layer)))).merged()


def test_raised_contact_lets_contacted_gates_stand_at_the_slot_pitch(drawn, R):
    """NAND3 with B's contact raised: the three gates at the contacted slot pitch (0.42), one site less
    than the same description in one contact row, where A, B and C need the pad pitch."""
    raised_drawer = drawn["raised"]
    pl = raised_drawer.pl
    to_gate = R.r("licon.1") // 2 + R.r("licon.11a") + R.t("gate_l") // 2
    assert [b - a for a, b in zip(pl.gate_x, pl.gate_x[1:])] == [2 * to_gate] * 2
    flat = generate.place(describe.parse(RAISED.read_text().replace("raise = [1]\n", ""), "flat"), R)
    pad_pitch = R.r("licon.1") + 2 * R.r("licon.8") + R.r("poly.2")
    assert [b - a for a, b in zip(flat.gate_x, flat.gate_x[1:])] == [pad_pitch] * 2
    assert flat.width == pl.width + R.t("site")


def test_raised_row_is_drawn_from_the_rule_table(drawn, R):
    """The raised licon sits a pad's height plus poly.2 above the first row; npc encloses it by licon.15
    in one shape with the first row's strip; psdm keeps licon.9 from it and still encloses the pfets by
    psd.5a; no diffusion within licon.14."""
    raised_drawer = drawn["raised"]
    lc = R.r("licon.1")
    x, y = raised_drawer.pl.pad_x[1], generate.raised_y(R)
    assert y == R.t("gate_contact_y") + lc + 2 * R.r("licon.8a") + R.r("poly.2")
    licon = db.Region(db.Box(x - lc // 2, y - lc // 2, x + lc // 2, y + lc // 2))
    assert (licon - _shapes(raised_drawer, R, "licon")).is_empty()
    npc = _shapes(raised_drawer, R, "npc")
    assert npc.count() == 1 and (licon.sized(R.r("licon.15")) - npc).is_empty()
    psdm, diff = _shapes(raised_drawer, R, "psdm"), _shapes(raised_drawer, R, "diff")
    assert (licon.sized(R.r("licon.9")) & psdm).is_empty()
    assert (licon.sized(R.r("licon.14")) & diff).is_empty()
    pdiff = diff & db.Region(db.Box(0, R.t("gate_contact_y"), raised_drawer.pl.width, R.t("height")))
    assert (pdiff.sized(R.r("psd.5a")) - psdm).is_empty()


def test_raised_contact_over_wide_pfets_is_refused(R):
    text = RAISED.read_text().replace("wp = 0.42", "wp = 1.0")
    with pytest.raises(describe.DescriptionError, match="closer than licon.14"):
        generate.Drawer(describe.parse(text, "wide"), R).draw()


def test_raised_contact_on_an_nfet_only_gate_is_refused(R):
    """A one-row (nfet-only) gate's poly stops at the first contact row: it cannot reach a raised one."""
    text = (CASES / "ok_onerow.toml").read_text().replace('form = "domino"\n', 'form = "domino"\nli5 = "auto"\nraise = [1]\n')
    with pytest.raises(describe.DescriptionError, match="have no pfet"):
        generate.Drawer(describe.parse(text, "onerow"), R).draw()


def test_descriptions_without_raise_keep_one_contact_row(drawer, drawn, R):
    """No raised contact: npc is the one strip of the first row and psdm the template's."""
    join_drawer = drawn["join"]
    for d in (drawer, join_drawer):
        npc = _shapes(d, R, "npc")
        assert npc.count() == 1 and npc.bbox().height() == 2 * (R.r("licon.15") + R.r("licon.1") // 2)
        assert _shapes(d, R, "psdm").count() == 1 and _shapes(d, R, "psdm")[0].is_box()


def test_contacted_gates_at_the_uncontacted_pitch(drawn, R):
    """A and B, both contacted, stand poly.1a + poly.2 apart across their uncontacted series nodes; their
    pads, jogged apart, keep poly.2."""
    series_drawer = drawn["series"]
    pl = series_drawer.pl
    assert pl.gate_x[1] - pl.gate_x[0] == R.r("poly.1a") + R.r("poly.2")
    assert series_drawer.pad_li[0] and series_drawer.pad_li[1]
    h = R.r("licon.1") // 2 + R.r("licon.8")
    assert (pl.pad_x[1] - h) - (pl.pad_x[0] + h) >= R.r("poly.2")


def test_poly_bridge_gives_two_gates_one_contact(drawn, R):
    """The inverter's two fingers: one poly licon between them, its pad closer than poly.2 to the bare
    second gate (place() lets a contact stand that near its own net) and one poly shape joining both."""
    series_drawer = drawn["series"]
    pl = series_drawer.pl
    g2, g3 = pl.gate_x[2], pl.gate_x[3]
    band = db.Region(db.Box(g2, R.t("ndiff_y0"), g3, R.t("pdiff_y1")))
    licons = [b for b in (p.bbox() for p in (_shapes(series_drawer, R, "licon") & band).each())
              if R.t("ndiff_y1_max") < b.center().y < R.t("pdiff_y0_min")]
    assert len(licons) == 1 and g2 < licons[0].center().x < g3
    hx = R.r("licon.1") // 2 + R.r("licon.8")
    assert 0 < (g3 - R.t("gate_l") // 2) - (series_drawer.pl.pad_x[2] + hx) < R.r("poly.2")
    poly = _shapes(series_drawer, R, "poly")
    assert len([p for p in poly.each() if p.bbox().left <= g2 and g3 <= p.bbox().right]) == 1


# ------------------------------------------------------------------ the cases in the decks and in LVS


def _decks(gds: Path, top: str, work: Path) -> dict:
    wrapped = arrays.wrap(top, gds, work / "wrap.gds")
    with ThreadPoolExecutor(2) as pool:
        m = pool.submit(drc.magic_drc, wrapped, f"{top}_wrap", work / "magic")
        k = pool.submit(drc.klayout_drc, wrapped, f"{top}_wrap", work / "klayout")
        return {"magic": m.result(), "klayout": k.result()}


@pytest.mark.parametrize("which", sorted(FILES))
def test_case_is_clean_and_matches_its_schematic(which, drawn, gds, tmp_path):
    drawer, gds = drawn[which], gds[which]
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


def _raised_box(drawer, R, k=1):
    """Gate k's raised licon: x, y and the half widths of its pad's poly."""
    return drawer.pl.pad_x[k], generate.raised_y(R), R.r("licon.1") // 2 + R.r("licon.8"), R.r("licon.1") // 2 + R.r("licon.8a")


def raised_pad_lowered(drawer, R):
    """B's raised pad drawn down into the first row, beside A's and C's pads: less than poly.2 apart."""
    x, y, hx, hy = _raised_box(drawer, R)
    first_top = R.t("gate_contact_y") + hy
    return "poly", [db.Box(x - hx, first_top - CUT, x + hx, y - hy)], {"magic": "poly.2", "klayout": "poly.2"}


def raised_over_wide_pfet(drawer, R):
    """The pfet strip grown down 2 CUT toward the raised licon: closer than licon.14 (the KLayout mr deck
    has no poly-licon-to-diffusion rule: Magic's licon.14 is the check)."""
    top = R.t("pdiff_y1") - R.um(0.42)
    pl = drawer.pl
    return "diff+", [db.Box(pl.slot_x[0] - R.r("licon.1") // 2 - R.r("licon.5a"), top - 2 * CUT,
                            pl.slot_x[-1] + R.r("licon.1") // 2 + R.r("licon.5a"), top)], {"magic": "licon.14"}


def npc_tower_apart(drawer, R):
    """The npc grown over the raised contact cut off from the first row's strip by a CUT gap: below npc.2
    (Magic makes its own npc from the contacts and reads none: the KLayout deck's npc.2 is the check)."""
    x, _, _, _ = _raised_box(drawer, R)
    npc = R.r("licon.15") + R.r("licon.1") // 2
    y = R.t("gate_contact_y") + npc
    return "npc-", [db.Box(x - npc, y, x + npc, y + CUT)], {"klayout": "npc.2"}


def psdm_notch_narrow(drawer, R):
    """psdm stepped back from the raised contact by less than psd.2 wide a notch (and licon.9): the
    KLayout deck's psdm spacing catches it (Magic derives implants and reads no psdm spacing)."""
    x, y, _, _ = _raised_box(drawer, R)
    half = max(R.r("licon.1") // 2 + R.r("licon.9"), R.r("psd.2") // 2)
    return "psdm", [db.Box(x + half - CUT, R.t("psdm_y")[0], x + half, y)], {"klayout": "psdm.1"}


def series_pads_together(drawer, R):
    """A's pad grown CUT toward B's at the 0.36 pitch: below poly.2."""
    h, ey = R.r("licon.1") // 2 + R.r("licon.8"), R.r("licon.1") // 2 + R.r("licon.8a")
    x, y = drawer.pl.pad_x[0] + h, R.t("gate_contact_y")
    return "poly", [db.Box(x, y - ey, x + CUT, y + ey)], {"magic": "poly.2", "klayout": "poly.2"}


def bridge_cut(drawer, R):
    """The poly the generator adds between the bridge pad and the bare second finger taken out: two poly
    shapes of one net closer than poly.2."""
    pl = drawer.pl
    L, hx = R.t("gate_l"), R.r("licon.1") // 2 + R.r("licon.8")
    y, hy = R.t("gate_contact_y"), R.r("licon.1") // 2 + R.r("licon.8a")
    return "poly-", [db.Box(pl.pad_x[2] + hx, y - hy, pl.gate_x[3] - L // 2, y + hy)], \
        {"magic": "poly.2", "klayout": "poly.2"}


def bridge_toward_diffusion(drawer, R):
    """The poly bridge between the two fingers grown down to closer than poly.4 to their nfet diffusion
    (Magic's poly.4: the KLayout mr deck has no poly-to-diff rule)."""
    pl = drawer.pl
    L = R.t("gate_l")
    bottom = R.t("gate_contact_y") - R.r("licon.1") // 2 - R.r("licon.8a")
    top_diff = R.t("ndiff_y0") + R.um(0.65)
    return "poly", [db.Box(pl.gate_x[2] + L // 2, top_diff + R.r("poly.4") - CUT // 2,
                           pl.gate_x[3] - L // 2, bottom)], {"magic": "poly.4"}


DAMAGES = {"jog_toward_contact": jog_toward_contact, "jog_toward_diffusion": jog_toward_diffusion,
           "notch_sliver": notch_sliver, "break_too_narrow": break_too_narrow,
           "side_strap_too_wide": side_strap_too_wide, "raised_pad_lowered": raised_pad_lowered,
           "raised_over_wide_pfet": raised_over_wide_pfet, "npc_tower_apart": npc_tower_apart,
           "psdm_notch_narrow": psdm_notch_narrow, "series_pads_together": series_pads_together,
           "bridge_toward_diffusion": bridge_toward_diffusion, "bridge_cut": bridge_cut}
CASE_OF_DAMAGE = {"break_too_narrow": "join", "side_strap_too_wide": "join", "raised_pad_lowered": "raised",
                  "raised_over_wide_pfet": "raised", "npc_tower_apart": "raised", "psdm_notch_narrow": "raised",
                  "series_pads_together": "series", "bridge_toward_diffusion": "series",
                  "bridge_cut": "series"}


@pytest.mark.parametrize("which", sorted(DAMAGES))
def test_damaged_construct_is_caught(which, drawn, gds, R, tmp_path):
    case = CASE_OF_DAMAGE.get(which, "density")
    drawer, gds = drawn[case], gds[case]
    layer, boxes, decks = DAMAGES[which](drawer, R)
    grow, cut = layer.endswith("+"), layer.endswith("-")
    layer = layer.rstrip("+-")
    name = drawer.c.name
    ly, cell = arrays.load_cell(gds, name)
    li = ly.layer(*R.layer(layer))
    before = db.Region(cell.shapes(li)).merged()
    region = before.dup()
    for b in boxes:
        region = region - db.Region(b) if cut or (layer == "diff" and not grow) else region + db.Region(b)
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
