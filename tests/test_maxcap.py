"""Issue 18 (../shared/cases/c-maxcap): at each output's max_capacitance the slowest edge at the smallest
input transition is hd's max_transition within exs.char.sizing.ACCURACY, at or below it, as the committed
Liberty reads it (exs.char.check.max_capacitance_problems); and the search that finds that load
(exs.char.sizing.search) lands there on transition(load) curves that are not linear, where extending the
sizing session's last segment (the old rule) overshoots or stops short."""
import re
from pathlib import Path

import pytest

from exs import liberty, tools
from exs.char import check, corners, hdconv, sizing

LANDED = Path(__file__).parent / "fixtures" / "c-maxcap_xor2_4_tt_025C_1v80.lib"
CELL, PIN, CORNER = "exs_hd__xor2_4", "X", "tt_025C_1v80"


def max_transition(corner: str) -> float:
    return hdconv.conventions(corners.get(corner).kit)["max_transition"]


def problems(path: Path, corner: str) -> list[str]:
    return check.max_capacitance_problems(check.parse(path), max_transition(corner), sizing.ACCURACY)


@pytest.mark.case("c-maxcap")
@pytest.mark.parametrize("corner", corners.CI)
def test_slowest_edge_at_max_capacitance_is_max_transition(corner):
    assert problems(liberty.lib_path(corner), corner) == []


@pytest.mark.case("c-maxcap")
def test_the_landed_tables_fail():
    assert problems(LANDED, CORNER) == [f"{CELL} {PIN}: 1.7260 ns at max_capacitance 0.5673 pF exceeds "
                                        f"max_transition 1.5 ns"]


@pytest.fixture(scope="module")
def committed_slowest() -> float:
    return check.slowest_at_max_capacitance(check.parse(liberty.lib_path(CORNER)))[CELL, PIN][1]


def scaled(tmp_path: Path, now: float, goal_ns: float) -> Path:
    """The committed tt Liberty with every transition table of xor2_4 (one output, X; its slowest edge at
    max_capacitance reads now) scaled so that it reads goal_ns."""
    text = liberty.lib_path(CORNER).read_text()
    start = text.index(f'cell ("{CELL}")')
    end = start + len(hdconv.cell_text(text[start:], CELL))

    def scale(m):
        return m.group(1) + re.sub(r"-?\d+\.\d+", lambda x: f"{float(x.group()) * goal_ns / now:.7f}", m.group(2))

    cell = re.sub(r'(_transition \("\w+"\) \{.*?values\()(.*?)(?=\);)', scale, text[start:end], flags=re.S)
    out = tmp_path / "scaled.lib"
    out.write_text(text[:start] + cell + text[end:])
    assert check.slowest_at_max_capacitance(check.parse(out))[CELL, PIN][1] == pytest.approx(goal_ns, abs=2e-7)
    return out


@pytest.mark.case("c-maxcap")
@pytest.mark.parametrize("where, off_ps, fails", [
    ("top", 1.0, "exceeds"), ("top", -0.1, None), ("bottom", -1.0, "is below"), ("bottom", 0.1, None)])
def test_the_check_holds_both_limits(tmp_path, committed_slowest, where, off_ps, fails):
    mt = max_transition(CORNER)
    edge = mt if where == "top" else mt * (1 - sizing.ACCURACY)
    got = problems(scaled(tmp_path, committed_slowest, edge + off_ps / 1000), CORNER)
    assert [p.split(":")[0] for p in got] == ([f"{CELL} {PIN}"] if fails else [])
    assert all(fails in p for p in got)


def test_a_table_without_a_column_at_max_capacitance_is_reported(tmp_path):
    text = liberty.lib_path(CORNER).read_text()
    start = text.index(f'cell ("{CELL}")')
    m = re.compile(r"max_capacitance : ([\d.]+);").search(text, start)
    (tmp_path / "x.lib").write_text(text[:m.start(1)] + f"{float(m.group(1)) * 0.9:.7f}" + text[m.end(1):])
    assert problems(tmp_path / "x.lib", CORNER) == [
        f"{CELL} {PIN}: a transition table has no load column at max_capacitance {float(m.group(1)) * 0.9:.7g}"]


# ---------------------------------------------------------------- the search on synthetic curves

TARGET = 1500.0
LOW = TARGET * (1 - sizing.ACCURACY)


# other: the other outputs' load (pF); 20 ps/pF, four times what it moved pg_1's G and P at tt (measured:
# 0.1 and 0.6 ps for 0.12 pF)
def convex(c, other=0.0):        # as xor2_4: the extended segment overshoots (1.78 ns at its load)
    return 54 + 2000 * c + 600 * c * c + 20 * other


def concave(c, other=0.0):       # the extended segment stops short (1.16 ns at its load)
    return 40 + 3000 * c - 1500 * c * c + 20 * other


def run_search(curves: dict):
    """sizing.search on transition(load) curves {output: f(own load, other outputs' load sum)}."""
    fits = {o: {"load_pf": list(sizing.LOADS_PF), "transition_ps": [f(c) for c in sizing.LOADS_PF]}
            for o, f in curves.items()}

    def measure(loads):
        return {o: f(loads[o], sum(v for k, v in loads.items() if k != o)) for o, f in curves.items()}, 0.2

    return fits, sizing.search(fits, TARGET / 1000, measure, "synthetic")


@pytest.mark.parametrize("curve, sessions_at_most", [(convex, 3), (concave, 5)])
def test_search_lands_in_the_band_where_the_extended_segment_misses(curve, sessions_at_most):
    fits, (loads, sessions) = run_search({"X": curve})
    assert LOW <= curve(loads["X"]) <= TARGET
    assert sessions[-1][1]["X"] == curve(loads["X"]) and len(sessions) <= sessions_at_most
    assert loads["X"] == round(loads["X"], 4)                     # 0.1 fF
    old = sizing._start(fits["X"], TARGET, "old rule")           # the old rule: the last segment to 1.5 ns
    assert not LOW <= curve(old) <= TARGET


def test_search_lands_every_output_in_one_session():
    curves = {"G": convex, "P": concave}
    _, (loads, sessions) = run_search(curves)
    for o, f in curves.items():
        assert LOW <= f(loads[o], sum(v for k, v in loads.items() if k != o)) <= TARGET
    assert sessions[-1][0] == loads


def test_search_stops_where_no_load_step_lands():
    """A curve that jumps over the band (20 ps between two 0.1 fF steps) has no answer."""
    def jump(c, other=0.0):
        return 100 + 2500 * c + (20 if c > 0.5563 else 0)       # 1490.75 ps at 0.5563 pF, 1511 ps above
    with pytest.raises(tools.ToolError, match="no 0.1 fF step lands"):
        run_search({"X": jump})


def test_search_stops_on_a_transition_that_falls_with_the_load():
    def dip(c, other=0.0):
        return 100 + 2500 * c if c < 0.3 else 2000 - 500 * c
    with pytest.raises(tools.ToolError, match="does not grow with the load"):
        run_search({"X": dip})
