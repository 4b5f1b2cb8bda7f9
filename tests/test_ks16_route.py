"""Issue 12 after place-and-route, in CI: the odd/even adder (the block the faults need) through the block
flow and sign-off (exs.block.ks.route: >= 50 % utilisation, 0 DRT violations, no clock net, every cell
of ours kept as generated, Magic, KLayout and netgen clean), then its RC-extracted layout on the bench
at tt 27 C and ss 125 C over the CI vector set (operands.reduced): sound, never who wins. The two
faults, applied to the routed netlist's instance, fail the block simulation; the keep check catches a
cell the flow swapped or rewired. The other blocks, corners and vectors: make blocks."""
import pytest

from exs.block.ks import bench, check, netlist, operands, report, route, spice
from test_ks16 import CI_CORNERS, EXPOSE_PRE_OWN, EXPOSE_SWAP, PRE_OWN, SWAP, _sound

BITS = 16


@pytest.fixture(scope="module")
def routed(built, tmp_path_factory):
    d = tmp_path_factory.mktemp("ks16_route")
    v = d / "ks16_oddeven.v"
    v.write_text(netlist.verilog(netlist.build("oddeven")))
    r = route.route("oddeven", v, d / "routed")
    return d, v, r


def test_oddeven_routes_clean(routed):
    _, _, r = routed
    m = r["flow"]
    assert r["problems"] == [], r["problems"]
    assert m["drt_final"] == 0 and m["utilization_pct"] >= 50 and m["cts_clock_nets"] == []
    assert r["not_kept"] == []
    ours = {c: n for c, n in m["final_cells"].items() if c.startswith("exs_hd__")}
    assert sum(ours.values()) == 16 + 49 + 16                     # pg, dot, sum/xor: nothing added or lost


def test_oddeven_signs_off(routed):
    _, _, r = routed
    s = r["signoff"]
    assert s["magic"]["total"] == 0, s["magic"]
    assert s["klayout"]["total"] == 0, s["klayout"]
    assert s["lvs"]["pass"], s["lvs"]["reasons"]
    assert s["lvs"]["instances"][0] == s["lvs"]["instances"][1] >= 16 + 49 + 16


@pytest.mark.parametrize("corner", CI_CORNERS)
def test_routed_oddeven_bench(routed, corner, tmp_path):
    _, _, r = routed
    ops = operands.reduced()
    res = bench.measure(route.require_in(r), "oddeven", corner, ops, tmp_path, kind="extracted-routed")
    assert res["pass"], res["failed"]
    _sound(res, ops)


@pytest.mark.parametrize("fault,ops", [(PRE_OWN, EXPOSE_PRE_OWN), (SWAP, EXPOSE_SWAP)])
def test_faults_in_the_routed_netlist_fail(routed, fault, ops, tmp_path):
    d, _, r = routed
    final = (route.flow.results(d / "routed", r["top"]) / "6_final.v").read_text()
    good_v, bad_v = tmp_path / "good.v", tmp_path / "faulty.v"
    good_v.write_text(final)
    bad_v.write_text(route.with_fault(final, fault))
    assert check.run(good_v, r["top"], "oddeven", BITS, ops, tmp_path / "good") == []   # right on the sound block
    assert check.run(bad_v, r["top"], "oddeven", BITS, ops, tmp_path / "iverilog")     # the logic is wrong
    res = bench.measure(spice.from_verilog(bad_v, tmp_path / "faulty.spice"), "oddeven", "tt_027C_1v80", ops, tmp_path)
    assert not res["pass"], f"{fault} passed the block simulation"


def test_keep_check_catches_a_swapped_or_rewired_cell(routed):
    d, v, r = routed
    final = (route.flow.results(d / "routed", r["top"]) / "6_final.v").read_text()
    assert route.kept(v.read_text(), final, "exs_hd__*") == []
    resized = final.replace("exs_hd__pg_1 pg_7 ", "sky130_fd_sc_hd__ha_1 pg_7 ")
    assert route.kept(v.read_text(), resized, "exs_hd__*") == ["pg_7 (exs_hd__pg_1): now sky130_fd_sc_hd__ha_1"]
    assert route.kept(v.read_text(), route.with_fault(final, SWAP), "exs_hd__*") == ["dot_2_5 (exs_hd__dot_oee_1): pins rewired"]


def test_report_shows_the_routed_block(routed):
    """reports/ks16.md keeps its table (block rows, the hd-only ratio columns) and adds core area and routing."""
    _, _, r = routed
    row = {"kind": "extracted-routed", "pass": True, "failed": [], "eval_delay_ps": 700.0, "pre_delay_ps": 600.0,
           "energy_pj": 1.5, "edp_pj_ps": 1050.0, "leakage_ua": 0.001, "worst_eval_op": "worst", "seconds": 1.0,
           "vdd": 1.8, "temp": 27}
    text = report.render({"tt_027C_1v80": {"oddeven": row, "hd_ks": row | {"eval_delay_ps": 1400.0}}}, {},
                         {"vectors": "test"}, {"oddeven": r})
    head = next(ln for ln in text.splitlines() if ln.startswith("| block | netlist"))
    cols = [c.strip() for c in head.strip("|").split("|")]
    body = next(ln for ln in text.splitlines() if ln.startswith("| odd/even | extracted-routed"))
    cells = [c.strip() for c in body.strip("|").split("|")]
    assert cells[cols.index("eval delay / hd-only")] == "0.50"
    assert cells[cols.index("core area [um2]")] == f"{r['flow']['core_area_um2']:.0f}"
    routing = next(ln for ln in text.split("## Place and route, sign-off")[1].splitlines() if ln.startswith("| odd/even |"))
    assert f"| {r['flow']['utilization_pct']} % |" in routing and "| match (" in routing and "| yes | none |" in routing
