"""Margins of the dynamic dot cells (exs.margin) on their Magic-extracted R+C netlists, each check with the
damaged input it must catch. For every dynamic cell the glitch runs at every corner (it binds at ff 125 C; a
check run only where it cannot fail passed a 2 x 0.42 G keeper: tests/test_glitch_keeper.py), the keeper at
the CI corners and ff 125 C (margin.KEEPER_CORNERS), the deleted keeper at ff 125 C, overlap at the CI corners,
the odd cell's wrong order and the full charge-sharing search at tt 27 C; each test also fails where the
committed reports/margins.md says otherwise than it measured (`python -m exs.margin --corners all` writes
it). Each verdict (exs.margin.verdict) is tried just past its limit on both sides, with the limits typed
here, so a changed constant fails. The structure finder is tested on hand-written netlists in
tests/cases/margin/."""
from pathlib import Path

import pytest

from exs import describe, extract, margin, paths, sim
from conftest import CELLS

CASES = Path(__file__).parent / "cases" / "margin"
DYNAMIC = [c for c in CELLS if describe.load(c).form != "static"]
FORMS = {c: describe.load(c).form for c in DYNAMIC}
CI = list(sim.CI_CORNERS)
ALL = list(sim.CORNERS)
TT = margin.report.CI_SHARING
REPORT = margin.report.OUT.read_text()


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


def agrees(cell: str, corner: str, checks: dict[str, list[dict]]):
    bad = margin.report.disagreements(REPORT, cell, corner, checks)
    assert not bad, f"reports/margins.md is not what CI measures (python -m exs.margin --corners all): {bad}"


def landing_glitch(cell: margin.Cell, corner: str, where: Path) -> tuple[list[dict], dict]:
    """The landing check of the glitch margin: the rows at GLITCH_OK and GLITCH_BAD and their verdict."""
    rows = margin.glitch(cell, corner, where)
    return rows, margin.verdict.glitch(rows)


@pytest.mark.sim
@pytest.mark.parametrize("corner", margin.KEEPER_CORNERS)
@pytest.mark.parametrize("cell", DYNAMIC)
def test_keeper_holds(cells, cell, corner):
    rows = margin.keeper(cells[cell], corner, work(cell, "keeper", corner))
    assert rows and not failing(rows), f"{cell} {corner}: node droops in the hold: {failing(rows)}"
    agrees(cell, corner, {"keeper": rows})


@pytest.mark.sim
@pytest.mark.parametrize("cell", [c for c in DYNAMIC if FORMS[c] == "domino"])
def test_keeper_deleted_fails(cells, cell):
    """Without its keeper the PI=1 hold falls below 0.9 VDD; a window just shorter than the time it takes
    passes, one just longer fails (the droop gate at its level, simulated)."""
    c, corner = cells[cell], margin.HOLD_CORNER
    rows = margin.keeper(c, corner, work(cell, "keeperless"), with_keeper=False)
    pi = lambda rs: [r for r in rs if r["output"] == "G" and r["vector"]["PI"] and not r["vector"]["GI"]
                     and not r["vector"]["GJ"]]
    bad = pi(failing(rows))
    assert bad, f"{cell}: without its keeper the PI=1 hold survives {margin.HOLD_US} us: lengthen the window"
    agrees(cell, corner, {"keeperless": rows})
    t = bad[0]["droop_us"]
    short, long = (margin.keeper(c, corner, work(cell, f"keeperless_{k}"), with_keeper=False, hold_us=t * k)
                   for k in (0.95, 1.05))
    assert all(r["pass"] for r in pi(short)) and not any(r["pass"] for r in pi(long)), (t, pi(short), pi(long))


@pytest.mark.sim
@pytest.mark.parametrize("corner", ALL)
@pytest.mark.parametrize("cell", DYNAMIC)
def test_glitch(cells, cell, corner):
    rows, v = landing_glitch(cells[cell], corner, work(cell, "glitch", corner))
    assert v["pass"], f"{cell} {corner}: a glitch of {margin.GLITCH_OK} VDD disturbs an output"
    assert v["can_fail"], f"{cell} {corner}: no glitch of {margin.GLITCH_BAD} VDD flips: the check cannot fail"
    agrees(cell, corner, {"glitch": rows})


@pytest.mark.sim
@pytest.mark.parametrize("corner", CI)
@pytest.mark.parametrize("cell", [c for c in DYNAMIC if FORMS[c] != "domino"])
def test_overlap(cells, cell, corner):
    rows = margin.overlap(cells[cell], corner, work(cell, "overlap", corner))
    assert rows and not failing(rows), f"{cell} {corner}: overlap above {margin.OVERLAP_FC} fC: {failing(rows)}"
    agrees(cell, corner, {"overlap": rows})


@pytest.mark.sim
@pytest.mark.parametrize("cell", [c for c in DYNAMIC if FORMS[c] == "oeo"])
def test_overlap_wrong_order_fails(cells, cell):
    """Precharge inputs falling 500 ps first fail; the overlap gate at its level, simulated: a lead of 110 ps
    stays under 2 fC (1.76-1.78 measured), one of 120 ps does not (2.27-2.30)."""
    rows = margin.overlap(cells[cell], TT, work(cell, "wrong_order"), wrong=True)
    assert failing(rows), f"{cell}: precharge inputs falling first shows no overlap: the check cannot fail"
    agrees(cell, TT, {"wrong_order": rows})
    short, long = (margin.overlap(cells[cell], TT, work(cell, f"wrong_order_{ps}"), wrong=True, lead_ps=ps)
                   for ps in (110.0, 120.0))
    assert not failing(short) and failing(long), (max(r["charge_fc"] for r in short), max(r["charge_fc"] for r in long))


@pytest.mark.sim
@pytest.mark.parametrize("cell", DYNAMIC)
def test_charge_sharing(cells, cell):
    """Every tree sequence at tt 27 C; its worst cases per output at the ss corners; the worst cases with
    extra capacitance on the internal nodes must fail."""
    c = cells[cell]
    rows = margin.sharing(c, TT, work(cell, "sharing", TT))
    assert rows and not failing(rows), f"{cell}: charge sharing flips the output: {failing(rows)[:3]}"
    agrees(cell, TT, {"sharing": rows})
    worst = margin.worst_sharing(rows, margin.SHARE_CI_K)
    others = [x for x in CI if x != TT]
    res = margin.at_corners(lambda x: margin.sharing(c, x, work(cell, "sharing", x), cases=worst), others)
    for corner, r in res.items():
        assert r and not failing(r), f"{cell} {corner}: charge sharing flips the output: {failing(r)}"
    damaged = margin.sharing(c, TT, work(cell, "sharing_damaged"), share_ff=margin.SHARE_DAMAGE_FF, cases=worst)
    assert failing(damaged), f"{cell}: {margin.SHARE_DAMAGE_FF} fF more on the internal nodes passes: the check cannot fail"


# ---------------------------------------------------------------- verdicts just past their limits (no simulation)


VDD = 1.95


def test_keeper_verdict_at_its_limits():
    """The held node stays at or above 0.9 VDD, its output at or below 0.1 VDD."""
    held = margin.verdict.held
    assert held(0.901 * VDD, 0.0, VDD) and not held(0.899 * VDD, 0.0, VDD)
    assert held(VDD, 0.099 * VDD, VDD) and not held(VDD, 0.101 * VDD, VDD)


def glitch_row(peak: float, out_max: float, out_end: float = 0.0) -> dict:
    return {"peak": peak, "disturbed": not margin.verdict.quiet(out_max * VDD, VDD),
            "flipped": margin.verdict.flipped(out_end * VDD, VDD)}


def test_glitch_verdict_at_its_limits():
    """A glitch of 0.6 VDD keeps the output at or below 0.1 VDD; one of 1.0 VDD flips it (ends above VDD / 2)."""
    flips = glitch_row(1.00, 1.0, 0.501)
    assert margin.verdict.glitch([glitch_row(0.60, 0.099), flips]) == {"pass": True, "can_fail": True}
    assert margin.verdict.glitch([glitch_row(0.60, 0.101), flips]) == {"pass": False, "can_fail": True}
    assert margin.verdict.glitch([glitch_row(0.60, 0.0), glitch_row(1.00, 1.0, 0.499)])["can_fail"] is False
    # judged at the stated level only: quiet outputs just beside it are no verdict
    assert margin.verdict.glitch([glitch_row(0.59, 0.0), glitch_row(0.61, 0.0), flips])["pass"] is False
    assert margin.verdict.glitch([glitch_row(0.60, 0.0), glitch_row(0.99, 1.0, 1.0)])["can_fail"] is False


def test_overlap_verdict_at_its_limit():
    """At most 2 fC through the pull-down ground in one return to zero."""
    assert margin.verdict.overlap(1.99) and not margin.verdict.overlap(2.01)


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
    good = {"keeper": hold(True), "keeperless": hold(False), "glitch": glitch(True), "glitch_scan": glitch(True),
            "sharing": share}
    text = margin.render({"c": {corner: good}}, {"c": "domino"})
    row = next(ln for ln in text.splitlines() if ln.startswith(f"| {corner}"))
    assert "PASS" in row and "**FAIL**" not in row and "0.462 (7.0)" in row
    assert "PI rising in this order" in text and "CLK, PI" in text
    assert margin.report.verdicts({"c": {corner: good}}, {"c": "domino"}) == []
    bad = dict(good, keeper=hold(False), keeperless=hold(True), glitch=glitch(False))
    found = margin.report.verdicts({"c": {corner: bad}}, {"c": "domino"})
    assert len(found) == 3 and "**FAIL**" in margin.render({"c": {corner: bad}}, {"c": "domino"})


def test_report_disagreements_are_found():
    """The committed report's check: a text rendered from rows agrees with them; a table number changed, a stated
    limit changed, a cell missing or rows measured otherwise are each found. The committed report has a row for
    every dynamic cell at every corner."""
    v = {"GI": 0, "PI": 1, "GJ": 0, "PJ": 0}
    hold = lambda node: [{"vector": v, "output": "G", "node_min": node, "out_max": 0.0, "droop_us": 7.0, "pass": True}]
    rows = {"keeper": hold(1.9), "keeperless": hold(0.9),
            "glitch": [{"output": "G", "input": "GJ", "vector": v, "peak": p, "out_max": p / 4, "node_min": 1.9,
                        "disturbed": p > 0.6, "flipped": p > 0.9} for p in (margin.GLITCH_OK, margin.GLITCH_BAD)]}
    corner = margin.HOLD_CORNER
    cols = margin.report.columns(rows, sim.CORNERS[corner].vdd)
    assert set(cols) == {"keeper node min / VDD", "keeperless node min / VDD (after us)",
                         f"glitch {margin.GLITCH_OK:g} VDD: out max / VDD", f"glitch {margin.GLITCH_BAD:g} VDD flips"}
    assert cols[f"glitch {margin.GLITCH_OK:g} VDD: out max / VDD"] == "0.077 PASS"      # 0.15 V of 1.95
    heads = [h for h, _, _ in margin.report.COLUMNS]
    line = "| " + " | ".join([corner] + [cols.get(h, "-") for h in heads]) + " |"
    text = "\n".join([margin.report.preamble(), "## c (domino)", "", "| corner | " + " | ".join(heads) + " |",
                      "|---|" + "--:|" * len(heads), line, ""])
    dis = margin.report.disagreements
    assert dis(text, "c", corner, rows) == []
    assert len(dis(text.replace("0.077 PASS", "0.076 PASS"), "c", corner, rows)) == 1
    assert dis(text.replace(f"held for {margin.HOLD_US:g} us", "held for 90 us"), "c", corner, rows) == \
        ["the stated limits differ from exs.margin.limits"]
    assert len(dis(text, "d", corner, rows)) == len(cols)
    assert [d.split(":")[0] for d in dis(text, "c", corner, rows | {"keeper": hold(1.8)})] == \
        [f"c {corner} keeper node min / VDD"]
    tables = margin.report.committed(REPORT)
    assert set(tables) == set(DYNAMIC) and all(set(t) == set(ALL) for t in tables.values())


def test_keeper_corners_cover_where_it_binds():
    """CI's keeper corners hold each cell's lowest keeper node of the committed nine-corner report within
    0.005 VDD; a report whose lowest node lies elsewhere by more is found."""
    assert margin.report.keeper_uncovered(REPORT) == []
    cell, low = DYNAMIC[0], next(c for c in ALL if c not in margin.KEEPER_CORNERS)
    at = lambda x: f"{x:.3f} PASS"
    head = f"| corner | {margin.report.KEEPER} |"
    rows = lambda deep: [f"| {c} | {at(0.95 - deep if c == low else 0.95)} |" for c in ALL]
    text = lambda deep: "\n".join([f"## {cell} (domino)", head, "|---|--:|", *rows(deep)])
    assert margin.report.keeper_uncovered(text(0.004)) == []
    assert len(margin.report.keeper_uncovered(text(0.006))) == 1
