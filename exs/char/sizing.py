"""max_capacitance of each output, by a stated rule: the load at which the slowest edge of that output
(at hd's smallest input transition) reaches hd's default_max_transition (1.5 ns), as the grid's own point
there measures it: within ACCURACY at or below it, the load rounded down to 0.1 fF. The grid's last
column then sits at max_capacitance, and the output's max_transition attribute is the largest value in
its transition tables (as hd).

A short session at three loads gives the start: its last segment extended to the band. The output
transition is not linear out to 0.05-0.6 pF (xor2_4 at tt: the extended segment said 0.567 pF, where the
slowest edge takes 1.726 ns), so `search` then measures the candidate loads, one point a session, set up
exactly as the grid's point [0][6] (exs.char.run.grid_point: the grid's walk, loads on every output, max
step and settle), and takes secant steps until every output lands in the band. The grid's [0][6] is then
that same simulation (tests/test_liberty_views.py checks they agree).

The same three loads give the expected transitions (the fastest edge sets a grid point's max step)
and delay (the slowest edge sets its settle time).

Max step TMAX_PS per load: (4, 8, 24) ps gave every cell's sizing transitions within 0.18 % and its
extended load at 1.5 ns within one 0.1 fF rounding step of a 4x finer step (1, 2, 6), in a third of the
ngspice time (19 cells, tt; tests/test_sizing.py keeps checking one cell against the finer step)."""
import math

import numpy as np

from exs import tools
from exs.char import bench, delay

LOADS_PF = (0.0005, 0.010, 0.040)
TMAX_PS = (4.0, 8.0, 24.0)
SETTLE_PS_BASE, SETTLE_PS_PER_PF = 500.0, 100000.0
ROUND_PF = 1e-4
# the band [1 - ACCURACY, 1] x max_transition where the slowest edge at max_capacitance must land: no wider
# than the grid's own numerical error (transitions within 0.8 % of a 16x finer step, exs.char.bench; a
# narrower band would claim more than the table knows), and wide enough to hold one 0.1 fF step of the
# steepest output (sum_1 and xnor2_1 at ss -40 C: 4.4 ps, 0.3 %)
ACCURACY = 0.005
SEARCH_SESSIONS = 16    # a search still outside the band after this many stops with an error (halving
                        # a 0.6 pF bracket to 0.1 fF takes 13)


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


def _start(s: dict, aim: float, where: str) -> float:
    """The search's first load: where the sizing session's transitions, the last segment extended,
    reach aim (ps), rounded down to 0.1 fF."""
    xs, ys = s["load_pf"], s["transition_ps"]
    if any(b <= a for a, b in zip(ys, ys[1:])):
        raise tools.ToolError(f"{where}: output transition does not grow with the load: {ys}")
    if aim <= ys[0]:
        raise tools.ToolError(f"{where}: output transition {ys[0]:.0f} ps exceeds {aim:.0f} ps at the smallest load")
    return _round(_secant(list(zip(xs, ys)), aim))


def _round(c: float) -> float:
    return round(math.floor(c / ROUND_PF + 1e-9) * ROUND_PF, 6)


def _secant(known: list[tuple[float, float]], aim: float) -> float:
    """The load where transition reaches aim, linear between the nearest known points below and above
    it, or along the last two below it when none is above."""
    below = sorted(p for p in known if p[1] < aim)
    above = sorted(p for p in known if p[1] >= aim)
    (c0, t0), (c1, t1) = (below[-1], above[0]) if above else below[-2:]
    return c0 + (c1 - c0) * (aim - t0) / (t1 - t0)


def search(fits: dict, max_transition_ns: float, measure, where: str) -> tuple[dict, list]:
    """max_capacitance of every output (pF): measure(loads) -> ({output: slowest transition ps}, s) runs
    one grid point with those loads. Each session moves the outputs outside the band by a secant step
    aimed at the band's middle, between the nearest measured points below and above it (the sizing points
    are the first ones below), or halves that bracket when the last step did not (Dekker's safeguard: on
    a curved or kinked curve the secant creeps up from one side), rounded down to 0.1 fF; all outputs
    must land in the same session. Returns the loads and the sessions [(loads, transitions, seconds)]."""
    target = max_transition_ns * 1000.0
    low, aim = target * (1 - ACCURACY), target * (1 - ACCURACY / 2)
    known = {o: list(zip(f["load_pf"], f["transition_ps"])) for o, f in fits.items()}
    loads = {o: _start(f, aim, f"{where} {o}") for o, f in fits.items()}
    width = {o: math.inf for o in fits}
    sessions = []
    for _ in range(SEARCH_SESSIONS):
        got, secs = measure(loads)
        sessions.append((dict(loads), got, secs))
        outside = [o for o in loads if not low <= got[o] <= target]
        if not outside:
            return loads, sessions
        for o in outside:
            pts = sorted([p for p in known[o] if p[0] != loads[o]] + [(loads[o], got[o])])
            if any(b[1] <= a[1] for a, b in zip(pts, pts[1:])):
                raise tools.ToolError(f"{where} {o}: output transition does not grow with the load: {pts}")
            lo = max(c for c, t in pts if t < low)
            hi = min([c for c, t in pts if t > target], default=math.inf)
            if hi - lo < 1.5 * ROUND_PF:
                raise tools.ToolError(f"{where} {o}: no 0.1 fF step lands within {ACCURACY:.1%} below "
                                      f"{target:.0f} ps: {pts}")
            c = _secant(pts, aim) if hi - lo <= width[o] / 2 else (lo + hi) / 2
            known[o], width[o] = pts, hi - lo
            loads[o] = min(max(_round(c), round(lo + ROUND_PF, 6)), round(hi - ROUND_PF, 6))
    raise tools.ToolError(f"{where}: max_capacitance search outside {ACCURACY:.1%} of {target:.0f} ps after "
                          f"{SEARCH_SESSIONS} sessions: {sessions[-1][:2]}")
