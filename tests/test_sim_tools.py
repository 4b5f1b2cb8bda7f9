"""The simulation machinery of exs.sim, proven on the kit's ha_1 (no cell of ours needed)."""
import itertools
import re
from concurrent.futures import ThreadPoolExecutor

import pytest

from exs import sim, tools

HA = "sky130_fd_sc_hd__ha_1"
TT = "tt_027C_1v80"


def coverage_gaps(vecs, n):
    """Combinations never visited and single-input transitions never made (empty sets when complete)."""
    steps = list(zip(vecs, vecs[1:]))
    if any(sum(x != y for x, y in zip(a, b)) != 1 for a, b in steps):
        raise AssertionError("a step changes other than exactly one input")
    combos = set(itertools.product((0, 1), repeat=n))
    moves = {(c, c[:i] + (1 - c[i],) + c[i + 1:]) for c in combos for i in range(n)}
    return combos - set(vecs), moves - set(steps)


@pytest.mark.parametrize("n", [1, 2, 3, 4])
def test_vectors_cover_every_combination_and_transition(n):
    vecs = sim.vectors(n)
    assert vecs[0] == (0,) * n
    assert len(vecs) == n * 2 ** n + 1  # each transition exactly once
    assert coverage_gaps(vecs, n) == (set(), set())


def test_coverage_check_catches_a_short_walk():
    vecs = sim.vectors(3)
    assert coverage_gaps(vecs[:-1], 3)[1]
    with pytest.raises(AssertionError):
        coverage_gaps(vecs[:3] + vecs[4:], 3)


def ha_netlist(tmp_path, cut=False):
    """ha_1 from the kit spice, optionally with the SUM pull-up's drain cut to a floating node."""
    text = tools.kit_file(sim.KIT_SPICE).read_text()
    sub = re.search(rf"^\.subckt {HA} .*?^\.ends", text, re.M | re.S).group(0)
    if cut:
        sub, n = re.subn(r"^X9 SUM ", "X9 exs_cut ", sub, flags=re.M)
        assert n == 1
    path = tmp_path / ("cut.spice" if cut else "ha.spice")
    path.write_text(sub + "\n")
    return path


def test_pins_from_subckt(tmp_path):
    assert sim.pins(ha_netlist(tmp_path), HA) == sim.Pins(("A", "B"), ("COUT", "SUM"))
    bad = tmp_path / "bad.spice"
    bad.write_text(f".subckt {HA} A B VGND VPB VNB VPWR COUT SUM\n.ends\n")
    with pytest.raises(tools.ToolError):
        sim.pins(bad, HA)


def write_model(tmp_path, body):
    path = tmp_path / "model.v"
    path.write_text(f"module {HA} (COUT, SUM, A, B);\n input A, B;\n output COUT, SUM;\n{body}\nendmodule\n")
    return sim.Model((path,))


def test_expected_from_kit_model(tmp_path):
    vecs = [(0, 0), (0, 1), (1, 1), (1, 0)]
    got = sim.expected(HA, vecs, sim.Pins(("A", "B"), ("COUT", "SUM")), sim.kit_model(), tmp_path)
    assert got == [{"COUT": a & b, "SUM": a ^ b} for a, b in vecs]


def test_expected_rejects_undriven_output(tmp_path):
    model = write_model(tmp_path, " assign COUT = A & B;")
    with pytest.raises(tools.ToolError):
        sim.expected(HA, [(0, 0)], sim.Pins(("A", "B"), ("COUT", "SUM")), model, tmp_path)


@pytest.mark.parametrize("vdd", [1.6, 1.8, 1.95])
def test_judge_level_limit(vdd):
    """The README's 10 % of VDD, written out: a level 9 % of VDD off its rail passes, 11 % fails, on
    either rail (so a loosened or tightened LEVEL_TOL fails here)."""
    expect = [{"X": 0}, {"X": 1}]
    assert sim.judge([{"X": 0.09 * vdd}, {"X": 0.91 * vdd}], expect, vdd) == [True, True]
    assert sim.judge([{"X": 0.11 * vdd}, {"X": 0.89 * vdd}], expect, vdd) == [False, False]


@pytest.fixture(scope="module")
def ha_runs(tmp_path_factory):
    """Good and cut ha_1 at tt, run side by side (one ngspice each)."""
    d = tmp_path_factory.mktemp("ha")
    jobs = {"good": ha_netlist(d), "cut": ha_netlist(d, cut=True)}
    with ThreadPoolExecutor(2) as pool:
        futs = {k: pool.submit(sim.simulate, HA, p, TT, model=sim.kit_model(), out_dir=d / k)
                for k, p in jobs.items()}
        return {k: f.result() for k, f in futs.items()}


def test_ha_passes_all_vectors(ha_runs):
    r = ha_runs["good"]
    assert r["pass"] and all(v["pass"] for v in r["vectors"])
    assert len(r["vectors"]) == 9 and r["slew_ps"] == sim.SLEW_PS and r["load_ff"] == sim.LOAD_FF
    # SUM switches on all 8 transitions, COUT on the 4 into or out of A=B=1
    assert len(r["arcs"]) == 12
    assert sum(a["output"] == "COUT" for a in r["arcs"]) == 4
    for a in r["arcs"]:
        assert 20 < a["delay_ps"] < 1000 and 10 < a["transition_ps"] < 500


def test_cut_netlist_fails(ha_runs):
    r = ha_runs["cut"]
    assert not r["pass"]
    assert any(v["expected"]["SUM"] == 1 and not v["pass"] for v in r["vectors"])


def test_wrong_model_fails(ha_runs, tmp_path):
    r = ha_runs["good"]
    vecs = [tuple(v["inputs"][p] for p in r["inputs"]) for v in r["vectors"]]
    model = write_model(tmp_path, " assign COUT = A & B;\n assign SUM = A | B;")
    expect = sim.expected(HA, vecs, sim.Pins(("A", "B"), ("COUT", "SUM")), model, tmp_path)
    levels = [v["levels"] for v in r["vectors"]]
    assert not all(sim.judge(levels, expect, r["corner"]["vdd"]))


def test_rename_maps_kit_outputs(ha_runs):
    r = sim._renamed({"vectors": [dict(v) for v in ha_runs["good"]["vectors"]],
                      "arcs": [dict(a) for a in ha_runs["good"]["arcs"]]}, {"COUT": "G", "SUM": "P"})
    assert set(r["vectors"][0]["levels"]) == {"G", "P"}
    assert {a["output"] for a in r["arcs"]} == {"G", "P"}


def test_corner_names():
    assert sim.corner_names("ci") == list(sim.CI_CORNERS)
    assert len(sim.corner_names("all")) == 9
    with pytest.raises(ValueError):
        sim.corner_names("tt_025C_1v80")
