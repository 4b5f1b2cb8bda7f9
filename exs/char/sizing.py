"""max_capacitance of each output, by a stated rule: the load at which the slowest edge of that output
(at hd's smallest input transition) reaches hd's default_max_transition (1.5 ns), rounded down to
0.1 fF. Found from a short session at three loads: the output transition is linear in the load well
before 1.5 ns, so the last segment is extended. The grid's last column then sits at max_capacitance,
and the output's max_transition attribute is the largest value in its transition tables (as hd).

The same three loads give the expected transitions (the fastest edge sets a grid point's max step)
and delay (the slowest edge sets its settle time).

Max step TMAX_PS per load: (4, 8, 24) ps gave every cell's sizing transitions within 0.18 % and its
max_capacitance within one 0.1 fF rounding step of a 4x finer step (1, 2, 6), in a third of the ngspice
time (19 cells, tt; tests/test_sizing.py keeps checking one cell against the finer step)."""
import math

import numpy as np

from exs import tools
from exs.char import bench, delay

LOADS_PF = (0.0005, 0.010, 0.040)
TMAX_PS = (4.0, 8.0, 24.0)
SETTLE_PS_BASE, SETTLE_PS_PER_PF = 500.0, 100000.0
ROUND_PF = 1e-4


def points(info, slew_ns: float, settle_factor: float = 1.0) -> list[bench.Point]:
    """The three sizing points; a retry after an output failed to settle doubles settle_factor."""
    return [bench.Point(slew_ns, {o: c for o in info.outputs}, tm,
                        settle_factor * (SETTLE_PS_BASE + SETTLE_PS_PER_PF * c), info.quiet())
            for c, tm in zip(LOADS_PF, TMAX_PS)]


def edge_delays(info, pts, waves, vdd: float, where: str) -> dict:
    """(edge index, output) -> [(delay ps, transition ps) at each sizing point] for every switching edge."""
    out: dict = {}
    for pt, w in zip(pts, waves):
        for e in info.edges:
            t0 = pt.edge_start(e.index)
            win = bench.window(w, t0, t0 + pt.window(e.index))
            if e.index in pt.quiet:
                delay.held(win, info.levels[e.index], vdd, f"{where} sizing edge {e.index}")
            for o, rise in e.outputs:
                out.setdefault((e.index, o), []).append(
                    delay.measure(win, t0 + bench.ramp_ps(pt.slew_ns) / 2, o, rise, vdd,
                                  f"{where} sizing {pt.loads_pf[o]} pF edge {e.index}"))
    return out


def measure(info, edges: dict) -> dict:
    """output -> {'load_pf': [...], 'transition_ps': [...], 'delay_ps': [...], 'fastest_ps': [...]}:
    worst (largest) transition and delay over its edges (edge_delays), and the smallest transition."""
    out = {}
    for o in info.outputs:
        per = [m for (_, oo), m in edges.items() if oo == o]
        out[o] = {"load_pf": list(LOADS_PF),
                  "transition_ps": [max([0.0] + [m[k][1] for m in per]) for k in range(len(LOADS_PF))],
                  "delay_ps": [max([0.0] + [m[k][0] for m in per]) for k in range(len(LOADS_PF))],
                  "fastest_ps": [min(m[k][1] for m in per) for k in range(len(LOADS_PF))]}
    return out


def _extend(xs, ys, x):
    """Piecewise linear through (xs, ys), the last segment extended beyond xs[-1]."""
    if x <= xs[-1]:
        return float(np.interp(x, xs, ys))
    slope = (ys[-1] - ys[-2]) / (xs[-1] - xs[-2])
    return float(ys[-1] + slope * (x - xs[-1]))


def transition_at(s: dict, c_pf: float) -> float:
    return _extend(s["load_pf"], s["transition_ps"], c_pf)


def fastest_at(s: dict, c_pf: float) -> float:
    return _extend(s["load_pf"], s["fastest_ps"], c_pf)


def delay_at(s: dict, c_pf: float) -> float:
    return _extend(s["load_pf"], s["delay_ps"], c_pf)


def max_capacitance(s: dict, max_transition_ns: float, where: str) -> float:
    xs, ys, target = s["load_pf"], s["transition_ps"], max_transition_ns * 1000.0
    if any(b <= a for a, b in zip(ys, ys[1:])):
        raise tools.ToolError(f"{where}: output transition does not grow with the load: {ys}")
    if target <= ys[0]:
        raise tools.ToolError(f"{where}: output transition {ys[0]:.0f} ps exceeds {target:.0f} ps at the smallest load")
    for k in range(1, len(xs)):
        if target <= ys[k]:
            c = xs[k - 1] + (xs[k] - xs[k - 1]) * (target - ys[k - 1]) / (ys[k] - ys[k - 1])
            break
    else:
        c = xs[-1] + (target - ys[-1]) * (xs[-1] - xs[-2]) / (ys[-1] - ys[-2])
    return round(math.floor(c / ROUND_PF + 1e-9) * ROUND_PF, 6)
