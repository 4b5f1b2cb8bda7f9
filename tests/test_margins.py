"""Margins of the dynamic dot cells (exs.margin) on their Magic-extracted R+C netlists, each check with the
damaged input it must catch. CI runs the CI corners (tt 27 C, ss -40 C, ss 125 C) and the keeper at
ff 125 C; `python -m exs.margin --corners all` runs every check at every corner and writes
reports/margins.md. The structure finder is tested on hand-written netlists in tests/cases/margin/."""
from pathlib import Path

import pytest

from exs import describe, extract, margin, paths, sim
from conftest import CELLS

CASES = Path(__file__).parent / "cases" / "margin"
DYNAMIC = [c for c in CELLS if describe.load(c).form != "static"]
FORMS = {c: describe.load(c).form for c in DYNAMIC}
CI = list(sim.CI_CORNERS)
TT = "tt_027C_1v80"


def case(name: str) -> margin.Netlist:
    path = next(CASES.glob(f"{name}.*"))
    return margin.load_netlist(path, name)


# ---------------------------------------------------------------- structure (no simulation)


def test_domino_structure():
    n = case("margin_dom")
    g, p = n.stage("G"), n.stage("P")
    assert (g.node, p.node) == ("dg", "dp")
    assert [d.name for d in g.keeper] == ["XKG"] and [d.name for d in p.keeper] == ["XKP"]
    # the shared footer is in both pull-downs; the other output's branch is not
    assert sorted(d.name for d in g.pulldown) == ["XN1", "XN2", "XN3", "XNF"]
    assert sorted(d.name for d in p.pulldown) == ["XN4", "XN5", "XNF"]
    assert [d.name for d in g.grounded] == ["XNF"] and g.internal == ["f", "x"]


def test_even_structure_footers():
    g = case("margin_oee").stage("G")
    assert sorted(d.name for d in g.grounded) == ["XF1", "XF2"] and g.internal == ["fg", "x"]


def test_extracted_names_are_joined_through_resistors():
    n = case("margin_rc")
    st = n.stage("G")
    assert st.node == "a_10_20" and [d.name for d in st.keeper] == ["X1"]
    assert sorted(d.name for d in st.pulldown) == ["X2", "X3"] and st.internal == ["a_30_40"]
    assert n.net("VPWR.n1") == "VPWR" and n.net("G.n0") == "G"


def test_instrumented_copy():
    n = case("margin_dom")
    text, probes, senses = n.instrumented(keeper=False, sense=True, share_ff=3.0)
    assert "XKG" not in text and "XKP" not in text and "XPG" in text
    assert probes == {"G": "dyn_g", "P": "dyn_p"}
    # one 0 V source in series with the shared footer, sensed by both outputs
    assert senses == {"G": ["vsense_g_0"], "P": ["vsense_g_0"]}
    assert "XNF f CLK vsense_g_0_n VNB" in text and "vsense_g_0 vsense_g_0_n VGND 0" in text
    assert text.count("Cshare_") == 4


def test_damaged_structures_are_refused():
    with pytest.raises(margin.NetlistError, match="no keeper"):
        case("margin_nokeeper").instrumented(keeper=False)
    with pytest.raises(margin.NetlistError, match="not driven by one inverter"):
        case("margin_nfet_out").stage("G")


def test_tree_order_steps():
    v = {"GPRE": 1, "PPRE": 0, "GI": 1, "PI": 0, "GJ": 1, "PJ": 0}
    assert margin.up("oeo", v) == [{"GPRE": 1}, {"GI": 1}, {"GJ": 1}]
    assert margin.down("oeo", v) == [({"GPRE": 0, "GI": 0, "GJ": 0}, {})]
    assert margin.down("oee", v) == [({"GPRE": 0, "GI": 0, "GJ": 0}, {"GI": margin.EVEN_LEAD_PS, "GJ": margin.EVEN_LEAD_PS})]
    assert margin.wrong_down(v)[0][1] == {"GI": margin.WRONG_LEAD_PS, "GJ": margin.WRONG_LEAD_PS}
    d = {"GI": 0, "PI": 1, "GJ": 1, "PJ": 0}
    assert margin.up("domino", d, ("GJ", "PI"), clock_last=False) == [{"CLK": 1}, {"GJ": 1}, {"PI": 1}]


# ---------------------------------------------------------------- the cells (ngspice)


@pytest.fixture(scope="module")
def cells(built):
    return {c: margin.Cell(c, FORMS[c], extract.extract(c, "rc", cdl=paths.CDL / f"{c}.cdl")) for c in DYNAMIC}


def work(cell: str, *parts: str) -> Path:
    return paths.build_dir("margin_test", cell).joinpath(*parts)


def failing(rows):
    return [r for r in rows if not r["pass"]]


@pytest.mark.sim
@pytest.mark.parametrize("cell", DYNAMIC)
def test_keeper_holds(cells, cell):
    rows = margin.keeper(cells[cell], margin.HOLD_CORNER, work(cell, "keeper"))
    assert rows and not failing(rows), f"{cell}: node droops in the hold: {failing(rows)}"


@pytest.mark.sim
@pytest.mark.parametrize("cell", [c for c in DYNAMIC if FORMS[c] == "domino"])
def test_keeper_deleted_fails(cells, cell):
    rows = margin.keeper(cells[cell], margin.HOLD_CORNER, work(cell, "keeperless"), with_keeper=False)
    bad = failing(rows)
    assert any(r["output"] == "G" and r["vector"]["PI"] and not r["vector"]["GI"] and not r["vector"]["GJ"]
               for r in bad), f"{cell}: without its keeper the PI=1 hold survives {margin.HOLD_US} us: lengthen the window"


@pytest.mark.sim
@pytest.mark.parametrize("cell", DYNAMIC)
def test_glitch(cells, cell):
    res = margin.at_corners(lambda c: margin.glitch(cells[cell], c, work(cell, "glitch", c),
                                                    peaks=(margin.GLITCH_OK, margin.GLITCH_BAD)), CI)
    for corner, rows in res.items():
        ok = [r for r in rows if r["peak"] == margin.GLITCH_OK]
        bad = [r for r in rows if r["peak"] == margin.GLITCH_BAD]
        assert ok and not [r for r in ok if r["disturbed"]], f"{cell} {corner}: a glitch at the limit disturbs"
        assert any(r["flipped"] for r in bad), f"{cell} {corner}: no glitch of {margin.GLITCH_BAD} VDD flips: the check cannot fail"


@pytest.mark.sim
@pytest.mark.parametrize("cell", [c for c in DYNAMIC if FORMS[c] != "domino"])
def test_overlap(cells, cell):
    res = margin.at_corners(lambda c: margin.overlap(cells[cell], c, work(cell, "overlap", c)), CI)
    for corner, rows in res.items():
        assert rows and not failing(rows), f"{cell} {corner}: overlap above {margin.OVERLAP_FC} fC: {failing(rows)}"


@pytest.mark.sim
@pytest.mark.parametrize("cell", [c for c in DYNAMIC if FORMS[c] == "oeo"])
def test_overlap_wrong_order_fails(cells, cell):
    rows = margin.overlap(cells[cell], TT, work(cell, "wrong_order"), wrong=True)
    assert failing(rows), f"{cell}: precharge inputs falling first shows no overlap: the check cannot fail"


@pytest.mark.sim
@pytest.mark.parametrize("cell", DYNAMIC)
def test_charge_sharing(cells, cell):
    """Every tree sequence at tt 27 C; its worst cases per output at the ss corners; the worst cases with
    extra capacitance on the internal nodes must fail."""
    c = cells[cell]
    rows = margin.sharing(c, TT, work(cell, "sharing", TT))
    assert rows and not failing(rows), f"{cell}: charge sharing flips the output: {failing(rows)[:3]}"
    worst = margin.worst_sharing(rows, margin.SHARE_CI_K)
    others = [x for x in CI if x != TT]
    res = margin.at_corners(lambda x: margin.sharing(c, x, work(cell, "sharing", x), cases=worst), others)
    for corner, r in res.items():
        assert r and not failing(r), f"{cell} {corner}: charge sharing flips the output: {failing(r)}"
    damaged = margin.sharing(c, TT, work(cell, "sharing_damaged"), share_ff=margin.SHARE_DAMAGE_FF, cases=worst)
    assert failing(damaged), f"{cell}: {margin.SHARE_DAMAGE_FF} fF more on the internal nodes passes: the check cannot fail"


def test_report_and_verdicts():
    """The report prints every corner's row and the worst cases; the verdicts catch a check over its limit,
    a glitch of GLITCH_BAD that flips nothing and a domino hold that survives without its keeper."""
    v = {"GI": 0, "PI": 1, "GJ": 0, "PJ": 0}
    hold = lambda ok: [{"vector": v, "output": "G", "node_min": 1.9 if ok else 0.9, "out_max": 0.0,
                        "droop_us": None if ok else 7.0, "pass": ok}]
    glitch = lambda flips: [{"output": "G", "input": "GJ", "vector": v, "peak": p, "out_max": 0.0, "node_min": 1.9,
                             "disturbed": p == margin.GLITCH_BAD and flips, "flipped": p == margin.GLITCH_BAD and flips}
                            for p in margin.GLITCH_SCAN]
    share = [{"before": v, "vector": v, "order": ["PI"], "clock_last": False, "output": "G", "node_min": 1.8,
              "out_max": 0.01, "pass": True}]
    corner = margin.HOLD_CORNER
    good = {"keeper": hold(True), "keeperless": hold(False), "glitch": glitch(True), "sharing": share}
    text = margin.render({"c": {corner: good}}, {"c": "domino"})
    row = next(ln for ln in text.splitlines() if ln.startswith(f"| {corner}"))
    assert "PASS" in row and "**FAIL**" not in row and "0.462 (7.0)" in row
    assert "PI rising in this order" in text and "CLK, PI" in text
    assert margin.report.verdicts({"c": {corner: good}}, {"c": "domino"}) == []
    bad = dict(good, keeper=hold(False), keeperless=hold(True), glitch=glitch(False))
    found = margin.report.verdicts({"c": {corner: bad}}, {"c": "domino"})
    assert len(found) == 3 and "**FAIL**" in margin.render({"c": {corner: bad}}, {"c": "domino"})
