"""The dot-cell comparison bench (exs.compare_dot) on the kit cells it compares against; the full table is
`python -m exs.compare_dot` (reports/compare_dot.md)."""
import pytest

from exs import compare_dot as cd, tools

TT = "tt_027C_1v80"


@pytest.fixture(scope="module")
def a21o():
    return cd.kit_part("a21o_1", cd.A21O, "G")


@pytest.mark.sim
def test_kit_bench(a21o, tmp_path):
    b = cd.bench(a21o, TT, tmp_path)
    ev = [d for d in b["delays"] if d["phase"] == "evaluate"]
    pre = [d for d in b["delays"] if d["phase"] == "precharge"]
    # every tree vector with G = 1 rises and returns once; the rise comes from a data input
    assert len(ev) == len(pre) == 3 and {d["input"] for d in ev} <= {"GI", "PI", "GJ"}
    assert all(20 < d["delay_ps"] < 1000 for d in b["delays"])
    # cycle k is tree vector k (exs.compare_dot._vectors): the all-low one draws nothing, a switching one some fJ
    vecs = cd._vectors(a21o)
    for v, e in zip(vecs, b["energy"]):
        if any(v.values()):
            assert e["evaluate"] > 1.0 and e["precharge"] > 0.5, (v, e)
        else:
            assert abs(e["evaluate"]) < 0.05 and abs(e["precharge"]) < 0.05, (v, e)
    assert all(0 < x < 1.0 for x in b["leakage"]["evaluated"] + b["leakage"]["precharged"])   # nW


@pytest.mark.sim
def test_wrong_pin_map_is_caught(tmp_path):
    """a21o with B1 and A1 exchanged computes PI | GI & GJ, not G: the bench must refuse its levels."""
    swapped = cd.kit_part("a21o_1", {"B1": "PI", "A1": "GI", "A2": "GJ"}, "G")
    with pytest.raises(tools.ToolError, match="did not rise|did not fall"):
        cd.bench(swapped, TT, tmp_path)


def test_rows_combine_and_render():
    def bench(e, leak, delays):
        return {"area_um2": 5.0, "energy": [{"evaluate": e, "precharge": 1.0}] * 2, "delays": delays,
                "leakage": {"evaluated": [leak, 3 * leak], "precharged": [leak]}}

    g = {"output": "G", "vector": {}, "phase": "evaluate", "input": "GJ", "delay_ps": 150.0}
    p = dict(g, output="P", input="PJ", delay_ps=120.0)
    x = cd.combine([bench(10.0, 0.002, [g, dict(g, delay_ps=90.0)]), bench(4.0, 0.001, [p])])
    assert x["area_um2"] == 10.0 and x["e_eval_fj"] == 14.0 and x["e_pre_fj"] == 2.0
    assert x["eval_ps"]["G"]["delay_ps"] == 150.0 and x["pre_ps"]["G"] is None
    assert x["leak_eval_nw"] == pytest.approx(0.006) and x["leak_pre_nw"] == pytest.approx(0.003)
    text = cd.render({"pair": {TT: [bench(10.0, 0.002, [g]), bench(4.0, 0.001, [p])]}}, {})
    row = next(ln for ln in text.splitlines() if ln.startswith("| pair"))
    assert "150 (GJ)" in row and "120 (PJ)" in row and "| 16.0 |" in row
