"""The every-cell block (issue 8): the generated netlist places every cell at least twice; through the flow
(make block: OpenROAD-flow-scripts sky130hd, >= 50 % utilisation, default iteration limit, post-route
antenna repair on) it routes with 0 DRT violations, CTS sees only the real clock, and the merged GDS is
clean in Magic and the KLayout deck and matches the routed netlist in netgen. Damage: a cell dropped
from the netlist, a flow default overridden, a short drawn on the routed block (LVS must fail), width and
spacing faults drawn on it (DRC must report each)."""
import re

import klayout.db as db
import pytest

from exs import drc, paths, rules, tools
from exs.block import flow, netlist, signoff

FAULTS = ("m1.2", "m3.1", "m4.2")     # kit deck rules drawn on the routed block: met1, met4 spacing, met3 width
SIDE = 1000                           # dbu: a fault's squares and bar length
CLEAR = 1000                          # dbu: a fault stands this far from every other shape of its layer


@pytest.fixture(scope="module")
def routed(built, tmp_path_factory):
    """One flow run and its sign-off, shared by the tests of this module."""
    work = tmp_path_factory.mktemp("block")
    m = flow.run(work)
    s = signoff.check(flow.results(work) / "6_final.gds", flow.results(work) / "6_final.odb", flow.TOP, work / "signoff")
    return work, m, s


def test_netlist_places_every_cell_twice():
    v = netlist.generate()
    assert netlist.missing(v) == []
    counts = netlist.counts(v)
    assert counts[netlist.FLOP] >= 2 * netlist.BITS
    cell = "exs_hd__dotg_oee_1"
    damaged = "\n".join(l for l in v.splitlines() if not l.startswith(f"  {cell} "))
    assert netlist.missing(damaged) == [cell]


def test_flow_keeps_its_defaults(tmp_path):
    text = flow.CONFIG.read_text()
    assert not [v for v in flow.DEFAULTS_KEPT if v in text]
    with pytest.raises(tools.ToolError, match="DETAILED_ROUTE_END_ITERATION"):
        flow.run(tmp_path, extra={"DETAILED_ROUTE_END_ITERATION": "5"})


def test_problems_catch_each_shortfall():
    good = {"drt_final": 0, "drc_report_items": 0, "utilization_pct": 55, "cts_clock_nets": ["clk"], "antenna_checks": [0, 0],
            "final_missing": []}
    assert flow.problems(good) == []
    assert flow.problems(good | {"antenna_checks": [3, 0]}) == []       # found, then repaired
    assert flow.problems(good | {"utilization_pct": 50}) == []         # the floor, 50 %, passes; just under fails
    assert flow.problems(good | {"utilization_pct": 49}) == ["utilisation 49 % < 50 %"]
    for key, bad in (("drt_final", 3), ("utilization_pct", 40), ("cts_clock_nets", ["clk", "g1_2"]),
                     ("antenna_checks", []), ("antenna_checks", [2]), ("antenna_checks", [0, 2]),
                     ("final_missing", ["exs_hd__pg_2"])):
        assert flow.problems(good | {key: bad}), key


def test_block_routes_clean(routed):
    _, m, _ = routed
    assert flow.problems(m) == [], m


def test_block_signs_off(routed):
    _, _, s = routed
    assert s["magic"]["total"] == 0, s["magic"]
    assert s["klayout"]["total"] == 0, s["klayout"]
    assert s["lvs"]["pass"], s["lvs"]["reasons"]
    assert s["lvs"]["nets"][0] == s["lvs"]["nets"][1] > 4 * netlist.BITS
    assert s["lvs"]["instances"][0] == s["lvs"]["instances"][1] >= sum(netlist.counts(netlist.generate()).values())


def test_a_short_on_the_routed_block_fails_lvs(routed, tmp_path):
    """A met1 bar across the middle of the core, over three row heights: it joins a VGND and a VPWR rail."""
    work, _, s = routed
    gds = flow.results(work) / "6_final.gds"
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(flow.TOP)
    bb = top.bbox()
    x, y = bb.center().x, bb.center().y
    top.shapes(ly.layer(68, 20)).insert(db.Box(x, y - 4080, x + 140, y + 4080))
    bad = tmp_path / "short.gds"
    ly.write(str(bad))
    r = signoff.lvs_check(bad, work / "signoff" / "routed_pwr.v", flow.TOP, tmp_path / "lvs")
    assert not r["pass"] and r["reasons"], r


def fault(check: str, d: int) -> list[db.Box]:
    """At the origin: two squares d apart (space) or a bar d wide (width), in dbu."""
    if check == "space":
        return [db.Box(0, 0, SIDE, SIDE), db.Box(SIDE + d, 0, 2 * SIDE + d, SIDE)]
    return [db.Box(0, 0, d, SIDE)]


def place(top: db.Cell, layer: int, boxes: list[db.Box], grid: int) -> None:
    """Draw boxes into top on layer, on the manufacturing grid, CLEAR from every shape there, as near the
    block's centre as that allows."""
    bb = db.Region(boxes).bbox()
    hw, hh = bb.width() // 2 + grid, bb.height() // 2 + grid      # a grid step spare for the snap below
    taken = db.Region(top.begin_shapes_rec(layer)).sized(CLEAR + hw, CLEAR + hh, 2)
    centres = db.Region(top.bbox().enlarged(-hw, -hh)) - taken
    mid = top.bbox().center()
    c = min((e.p1 for poly in centres.each() for e in poly.each_edge()), key=mid.distance)    # hull and holes
    dx, dy = (round((v - m) / grid) * grid for v, m in ((c.x, bb.center().x), (c.y, bb.center().y)))
    for b in boxes:
        top.shapes(layer).insert(b.moved(dx, dy))


@pytest.mark.case("c-lvs-tolerance")
def test_drc_faults_on_the_routed_block_are_reported(routed, tmp_path):
    """Each rule of FAULTS drawn into a copy of the routed GDS one grid step past its limit (from the kit deck),
    and once more at it: the block's DRC sign-off reports each fault, KLayout exactly once (the copies at
    the limit are clean), Magic under its name for the same rule (met<n>.<k>). Undamaged, both give 0
    (test_block_signs_off). The checker's met4 boxes stood 0.10 um apart; these stand 0.295 um."""
    work, _, _ = routed
    R = rules.load()
    ly = db.Layout()
    ly.read(str(flow.results(work) / "6_final.gds"))
    top = ly.cell(flow.TOP)
    for rule in FAULTS:
        layer, check, limit = drc.deck_rule(rule)
        at = round(limit / R.dbu)
        for d in (at - R.grid, at):
            place(top, ly.layer(*layer), fault(check, d), R.grid)
    bad = tmp_path / "faults.gds"
    ly.write(str(bad))
    s = signoff.drc_check(bad, flow.TOP, tmp_path / "drc")
    assert s["klayout"]["rules"] == {rule: 1 for rule in FAULTS}, s["klayout"]
    assert set(s["magic"]["rules"]) == {"met" + rule[1:] for rule in FAULTS}, s["magic"]


def test_readme_snippet_is_the_config():
    """The README's flow snippet is exs/block/config.mk, the file CI runs."""
    readme = (paths.ROOT / "README.md").read_text()
    block = re.search(r"```make\n# exs/block/config.mk\n(.*?)```", readme, re.S)
    assert block, "README has no exs/block/config.mk snippet"
    assert block.group(1) == flow.CONFIG.read_text()
