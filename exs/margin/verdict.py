"""The verdicts of the margin checks: pure functions of measured levels (volts, at supply vdd) and charges,
against the stated limits (exs.margin.limits), so a case just past a limit on either side costs no simulation."""
from exs import sim
from exs.margin.limits import DROOP, GLITCH_BAD, GLITCH_OK, OVERLAP_FC


def held(node_min: float, out_max: float, vdd: float) -> bool:
    """keeper: the held dynamic node stays at or above (1 - DROOP) VDD and its output at or below LEVEL_TOL VDD."""
    return node_min >= (1 - DROOP) * vdd and quiet(out_max, vdd)


def quiet(out_max: float, vdd: float) -> bool:
    """An output that must stay low (glitch, charge sharing) stays within LEVEL_TOL of VGND."""
    return out_max <= sim.LEVEL_TOL * vdd


def flipped(out_end: float, vdd: float) -> bool:
    """The output ends a glitch above VDD / 2."""
    return out_end > vdd / 2


def overlap(charge_fc: float) -> bool:
    """The charge through the pull-down ground in one return to zero stays at or below OVERLAP_FC."""
    return charge_fc <= OVERLAP_FC


def glitch(rows: list[dict]) -> dict:
    """Over the glitch rows of one cell at one corner: 'pass' when there are rows at GLITCH_OK and none of them
    disturbed its output; 'can_fail' when a glitch of GLITCH_BAD flipped at least one output."""
    ok = [r for r in rows if r["peak"] == GLITCH_OK]
    bad = [r for r in rows if r["peak"] == GLITCH_BAD]
    return {"pass": bool(ok) and not any(r["disturbed"] for r in ok), "can_fail": any(r["flipped"] for r in bad)}
