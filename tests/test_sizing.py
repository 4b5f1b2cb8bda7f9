"""The sizing session's numerical error: its output transitions at TMAX_PS against a 4x finer max step
(exs/char/sizing.py states the bound), and the comparison catches a session that is off."""
import pytest

from exs import describe, extract, paths
from exs.char import canon, cell as cellmod, corners, hdconv, run, sizing

CELL, CORNER, TOL = "exs_hd__pg_1", "tt_025C_1v80", 0.005


def transitions(work, tmax, loads=sizing.LOADS_PF):
    lc = corners.get(CORNER)
    net = canon.canonical(extract.extract(CELL, "rc", cdl=paths.CDL / f"{CELL}.cdl"), work)
    info = cellmod.load(CELL, net, None, work, describe.form_of(CELL))
    saved = sizing.TMAX_PS, sizing.LOADS_PF
    sizing.TMAX_PS, sizing.LOADS_PF = tmax, loads
    try:
        fits = run._sizing(info, CELL, net, lc.sim, hdconv.conventions(lc.kit)["index_1"][0], work, CELL)[0]
    finally:
        sizing.TMAX_PS, sizing.LOADS_PF = saved
    return {o: f["transition_ps"] for o, f in fits.items()}


def worst_error(a, b) -> float:
    return max(abs(x / y - 1) for o in a for x, y in zip(a[o], b[o]))


@pytest.fixture(scope="module")
def finer(built, tmp_path_factory):
    return transitions(tmp_path_factory.mktemp("finer"), tuple(t / 4 for t in sizing.TMAX_PS))


def test_sizing_step_is_fine_enough(finer, tmp_path):
    assert worst_error(transitions(tmp_path, sizing.TMAX_PS), finer) <= TOL


def test_the_comparison_catches_a_session_that_is_off(finer, tmp_path):
    off = transitions(tmp_path, sizing.TMAX_PS, tuple(c * 1.05 for c in sizing.LOADS_PF))
    assert worst_error(off, finer) > TOL
