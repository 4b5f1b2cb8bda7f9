"""An independent re-simulation of a Liberty file: every timing group of every cell, at grid points of its
tables, with a bench that shares no measurement code with the characteriser (exs.char).

python -m exs.resim [--lib FILE] [--history walk|toggle|side] [CELL ...]   (make resim; exit 1 on a mismatch)

Everything about conventions comes from the Liberty under test: the process (library name or
operating_conditions), nom_voltage, nom_temperature, the slew thresholds and slew_derate_from_library (an
input ramp runs 0-100 % in slew * derate / (upper - lower)), the input and output delay thresholds, the
index values, and per group its related pin, when, timing_type and timing_sense. The cell is the Magic R+C
extraction of its layout (exs.extract), the transistors the process section of the kit's combined model
library, its MOSFET part (exs.models: bit-identical waveforms, tests/test_liberty.py); crossings
are interpolated linearly between simulator points at a max step of 1/STEP_DIV of the fastest output
transition.

Stimulus. A static group's side state is its `when`, or else every side state under which the output's
Liberty function follows the pin with the group's sense (the slowest counts). History (stated): `walk`
(default) runs exs.sim.vectors, every input rising and falling once under every side state from all
low, and measures each group where the walk makes its edges; `toggle` measures each edge right after
the opposite edge of the same pin under the same side state, `side` right after a side input moved back
(they measure how much the history matters). A dynamic group's side states come from the tree's cycles
(exs.dynamic.cycles) with the output levels the Liberty's own statetable gives along them; each (arc,
side state) is measured in the first cycle that has it, the cycles run one after another from all low,
and the largest delay, transition and energy over the side states count, each its own, as the Liberty
holds at each point. Each step's window is
its ramp and a rest read off the Liberty's first row (the characteriser's rule: the output's slowest delay
and SETTLE_TR transitions at the point's load, SETTLE_REST slowest delays at the first load, MARGIN_PS):
a floating node of xor2_1 creeps for tens of ns, and at ss -40 C, 5 ns ramps its transition kept falling
by about 1.2 % for every doubling of the rest. All groups of a cell at one point are one transient (every
output loaded at the same index of its own load axis); one deck holds all points of a cell.

Compared at each point of POINTS: cell_rise/cell_fall (input threshold to output threshold; relative to
at least DELAY_FLOOR of the input transition) and rise/fall_transition (slew thresholds, over derate),
within RESIM_TOL of the table's grid value; the internal energy of each internal_power group (VPWR energy
less 1/2 C V^2 of the switching loads, split over the outputs that switch) relative to the larger of it
and 1/2 C V^2 of the load (fall_power goes through zero); at PINCAP_POINT each input's
rise/fall_capacitance, the largest charge / VDD its source delivers while it ramps. At MAXCAP_POINT
(index_1[0], the last load, which must be the output's max_capacitance) the slowest simulated transition of
each output against the library's default_max_transition: max_capacitance is the load where that edge reaches it.
Leakage: every leakage_power state (its `when` fixes every input) as a DC operating point after the
transients (LEAK_OPTIONS), the power all sources deliver, and cell_leakage_power as their mean; each state's
outputs must sit at the levels the function or statetable gives; gmin the smallest of LEAK_GMINS at which
the point converges. Every entry within RESIM_TOL.
"""
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from exs import build, cli, describe, dynamic, extract, jobs, models, paths, rules, sim, tools
from exs.char import check as libread    # Liberty parsing only: parse, cells, timing_groups, eval_function

RESIM_TOL = 0.10           # every compared entry
DELAY_FLOOR = 0.01         # a delay is compared relative to at least this fraction of its input transition: near
                           # zero (the output switching mid-ramp) both benches agree within 0.3 ps, 5 % of 6 ps
POINTS = ((3, 0), (6, 0), (0, 6))   # (index_1, index_2) grid points compared
PINCAP_POINT = (3, 0)      # where the characteriser measures pin capacitance (the charge while the input ramps)
MAXCAP_POINT = (0, 6)      # the smallest input transition at the last load: max_capacitance
LEAK_OPTIONS = "abstol=1e-16"   # leakage is pA
LEAK_GMINS = (1e-15, 1e-14, 1e-13)   # the smallest that converges: the default 1e-12 S adds ~2 pA per junction
NO_OPTRAN = "optran 1 1 1 0 0 0"     # a point not found is not replaced by a transient's last point
LEAK_LEVEL = 0.1           # a leakage state's output within this fraction of VDD of the level it must hold
UNITS = {"W": 1.0, "mW": 1e-3, "uW": 1e-6, "nW": 1e-9, "pW": 1e-12}
STEP_DIV = 10              # max step: the smallest output transition the Liberty gives at the point / STEP_DIV
                           # (20: the same worst delay error at tt, 0.84 %, transition 0.53 % for 0.55 %, 43 % more time)
SETTLE_TR, SETTLE_REST, MARGIN_PS = 4.0, 2.0, 100.0   # the rest after a ramp (the stated history, module doc)
SETTLED = 0.05             # at the end of its window an output is within this fraction of VDD of its rail
OPTIONS = "reltol=1e-4"
HISTORIES = ("walk", "toggle", "side")
PROCESS = re.compile(r"(?:^|_)(tt|ss|ff|sf|fs)_")


class ResimError(tools.ToolError):
    """The Liberty or the cell cannot be re-simulated (bad input)."""


def _s(x) -> str:
    return str(x).strip('"')


# ---------------------------------------------------------------- conventions


@dataclass(frozen=True)
class Conventions:
    section: str                 # process section of the combined model library
    vdd: float
    temp: float
    derate: float
    slew: dict                   # 'rise' / 'fall' -> (lower, upper) fractions of VDD
    input_th: dict               # 'rise' / 'fall' -> fraction
    output_th: dict
    leak_unit_w: float           # leakage_power_unit in W
    max_transition_ns: float     # default_max_transition (an output pin's max_transition is, as hd's, its tables' largest)

    def ramp_ps(self, slew_ns: float, edge: str) -> float:
        lo, hi = self.slew[edge]
        return slew_ns * 1000.0 * self.derate / (hi - lo)


def conventions(lib) -> Conventions:
    def num(key):
        if lib.get(key) is None:
            raise ResimError(f"the Liberty lacks {key}")
        return float(_s(lib[key]))

    names = [_s(lib.args[0])] + [_s(g.args[0]) for g in lib.get_groups("operating_conditions")]
    proc = next((m.group(1) for n in names if (m := PROCESS.search(n))), None)
    if proc is None:
        raise ResimError(f"no process corner (tt, ss, ff, sf, fs) in the library name or operating_conditions {names}")
    pct = {e: (num(f"slew_lower_threshold_pct_{e}") / 100, num(f"slew_upper_threshold_pct_{e}") / 100)
           for e in ("rise", "fall")}
    unit = re.fullmatch(r"(\d+)([munp]?W)", _s(lib.get("leakage_power_unit") or ""))
    if not unit:
        raise ResimError(f"leakage_power_unit {lib.get('leakage_power_unit')!r} is not a power unit")
    return Conventions(proc, num("nom_voltage"), num("nom_temperature"), num("slew_derate_from_library"), pct,
                       {e: num(f"input_threshold_pct_{e}") / 100 for e in ("rise", "fall")},
                       {e: num(f"output_threshold_pct_{e}") / 100 for e in ("rise", "fall")},
                       int(unit.group(1)) * UNITS[unit.group(2)], num("default_max_transition"))


# ---------------------------------------------------------------- stimulus


@dataclass
class Probe:
    """One measured input step of the walk: group `group` under side state `side`; the output edge."""
    step: int
    group: int
    side: tuple
    pin: str
    output: str
    up: bool


@dataclass
class Walk:
    inputs: tuple
    vectors: list = field(default_factory=list)   # vectors[0]: the operating point; step k: k-1 -> k
    probes: list = field(default_factory=list)

    def add(self, vecs, measured: dict):
        """Append vecs; measured: position in vecs -> (group, side, pin, output, up)."""
        base = len(self.vectors)
        self.vectors += vecs
        self.probes += [Probe(base + k, *m) for k, m in measured.items() if base + k > 0]


def _vec(inputs, pin, x, side) -> tuple:
    d = dict(side) | {pin: x}
    return tuple(d[p] for p in inputs)


def _parse_when(when: str, inputs) -> tuple:
    out = []
    for term in filter(None, when.split("&")):
        term = term.strip()
        name, v = (term[1:], 0) if term.startswith("!") else (term, 1)
        if name not in inputs:
            raise ResimError(f"when {when!r} names {name!r}, not an input")
        out.append((name, v))
    return tuple(out)


def _sides(tg, inputs, function: str) -> list[tuple]:
    """The side states under which the function follows the pin with the group's sense."""
    pin, others = tg["pin"], [p for p in inputs if p != tg["pin"]]
    given = _parse_when(tg["when"], inputs)
    cands = [given] if tg["when"] else [tuple(zip(others, bits)) for bits in np.ndindex(*(2,) * len(others))]
    out = []
    for side in cands:
        side = tuple((p, int(v)) for p, v in side)
        if set(dict(side)) != set(others):
            raise ResimError(f"when {tg['when']!r} of {pin}->{tg['output']} does not fix every other input")
        f0, f1 = (libread.eval_function(function, dict(side) | {pin: x}) for x in (0, 1))
        if f0 != f1 and (tg["sense"] == "non_unate" or (f1 > f0) == (tg["sense"] == "positive_unate")):
            out.append(side)
    return out


def static_walk(inputs, tgs, functions: dict, history: str) -> tuple[Walk, list[str]]:
    """history `walk`: exs.sim.vectors (every input rises and falls once under every side state, from all
    low), each group's edges measured where the walk makes them; `toggle`, `side`: per side state its own
    four or six steps (module doc)."""
    walk, problems = Walk(inputs, sim.vectors(len(inputs)) if history == "walk" else []), []
    for g, tg in enumerate(tgs):
        pin, o = tg["pin"], tg["output"]
        sides = _sides(tg, inputs, functions[o])
        if not sides:
            problems.append(f"{pin}->{o} {tg['sense']} {tg['when']}: the function {functions[o]} "
                            f"does not follow the pin so under any such side state")
        for side in sides:
            up = {x: bool(libread.eval_function(functions[o], dict(side) | {pin: x})) for x in (0, 1)}
            v = [_vec(inputs, pin, x, side) for x in (0, 1)]
            if history == "walk":
                walk.probes += [Probe(k, g, side, pin, o, up[walk.vectors[k][inputs.index(pin)]])
                                for k in range(1, len(walk.vectors)) if {walk.vectors[k - 1], walk.vectors[k]} == set(v)]
            elif history == "toggle":     # the fall right after a rise, the rise right after a fall
                walk.add([v[0], v[1], v[0], v[1]], {2: (g, side, pin, o, up[0]), 3: (g, side, pin, o, up[1])})
            else:                         # each edge right after a side input changed back
                s0 = side[0][0]
                u = [tuple(1 - b if p == s0 else b for p, b in zip(inputs, x)) for x in v]
                walk.add([u[0], v[0], v[1], u[1], v[1], v[0]], {2: (g, side, pin, o, up[1]), 5: (g, side, pin, o, up[0])})
    return walk, problems


ONE_WAY = {"combinational_rise": True, "rising_edge": True, "combinational_fall": False, "falling_edge": False}


def _statetable(cell_group, inputs) -> tuple[dict, tuple]:
    groups = cell_group.get_groups("statetable")
    if len(groups) != 1:
        raise ResimError(f"{len(groups)} statetable groups in a dynamic cell")
    t = groups[0]
    ins, nodes = (tuple(_s(a).split()) for a in t.args)
    rows = {}
    for row in _s(t["table"]).split(","):
        i, _, nxt = (part.split() for part in row.split(":"))
        rows[tuple(int(b == "H") for b in i)] = nxt
    order = [ins.index(p) for p in inputs]
    outs = {_s(p["state_function"]): _s(p.args[0]) for p in cell_group.get_groups("pin") if p.get("state_function") is not None}
    return {tuple(k[i] for i in order): dict(zip(nodes, v)) for k, v in rows.items()}, tuple(outs.get(n, n) for n in nodes)


def dynamic_walk(inputs, tgs, cell_group, form: str) -> tuple[Walk, list[str]]:
    """The tree's cycles that bring a new (group, side state); output levels from the statetable."""
    rows, outputs = _statetable(cell_group, inputs)
    low = tuple(0 for _ in inputs)
    nodes = list(rows.get(low, {}))
    if low not in rows or "N" in rows[low].values():
        raise ResimError("the statetable does not fix the outputs at all inputs low")
    want = {(tg["pin"], tg["output"], ONE_WAY.get(tg["type"])): g for g, tg in enumerate(tgs)}
    walk, seen, problems = Walk(inputs, [low]), set(), []
    for cyc in dynamic.cycles(form, inputs):
        state, prev, found = {n: rows[low][n] for n in nodes}, low, {}
        for k, vec in enumerate(cyc):
            if vec not in rows:
                problems.append(f"the tree gives {dict(zip(inputs, vec))}, which the statetable lacks")
                break
            new = {n: state[n] if rows[vec][n] == "N" else rows[vec][n] for n in nodes}
            pin = next(p for p, a, b in zip(inputs, prev, vec) if a != b)
            side = tuple((p, b) for p, b in zip(inputs, vec) if p != pin)
            for n, o in zip(nodes, outputs):
                if new[n] != state[n]:
                    key = (pin, o, new[n] == "H")
                    if key not in want:
                        problems.append(f"{pin}->{o} {'rise' if key[2] else 'fall'} in the tree, no such group")
                    elif (key, side) not in seen:
                        seen.add((key, side))
                        found[k] = (want[key], side, pin, o, key[2])
            state, prev = new, vec
        if found:
            walk.add(cyc, found)
    hit = {want[key] for key, _ in seen}
    missing = [f"{tg['pin']}->{tg['output']} {tg['type']}: no cycle of the tree gives it"
               for g, tg in enumerate(tgs) if g not in hit]
    return walk, sorted(set(problems)) + missing


@dataclass
class LeakState:
    when: str
    vector: tuple
    levels: dict                   # output -> 0 / 1 it must hold, from the function or the statetable
    lib_value: float


def leakage_states(c, inputs, outputs, form: str) -> tuple[list[LeakState], list[str], dict]:
    """Every leakage_power group of cell group c with the input vector its `when` gives; and the output
    levels at all inputs low."""
    if form == "static":
        fun = {_s(p.args[0]): _s(p["function"]) for p in c.get_groups("pin") if p.get("function") is not None}

        def levels(vec):
            return {o: libread.eval_function(fun[o], dict(zip(inputs, vec))) for o in outputs}
    else:
        rows, outs = _statetable(c, inputs)

        def levels(vec):
            return {o: {"L": 0, "H": 1}.get(lvl) for o, lvl in zip(outs, rows.get(vec, {}).values())}
    out, problems = [], []
    for g in c.get_groups("leakage_power"):
        when = _s(g["when"]) if g.get("when") is not None else ""
        given = dict(_parse_when(when, inputs))
        if set(given) != set(inputs):
            problems.append(f"leakage_power when {when!r} does not fix every input")
            continue
        vec = tuple(given[p] for p in inputs)
        lv = levels(vec)
        if set(lv) != set(outputs) or None in lv.values():
            problems.append(f"leakage_power when {when!r}: the outputs depend on the history there ({lv})")
            continue
        out.append(LeakState(when, vec, lv, float(_s(g["value"]))))
    if not out and not problems:
        problems.append("no leakage_power states")
    return out, problems, levels(tuple(0 for _ in inputs))


# ---------------------------------------------------------------- the bench


@dataclass
class Point:
    i: int
    j: int
    slew_ns: float
    loads_pf: dict
    window_ps: float               # every step: its ramp and the settle time (a quiet step's shorter
                                   # moved a dot cell's next delay by 0.36 %: a disturbed node's keeper)
    tmax_ps: float


def _pwl(conv: Conventions, walk: Walk, pt: Point, k_in: int) -> str:
    v = [vec[k_in] for vec in walk.vectors]
    pts = [(0.0, v[0] * conv.vdd)]
    for k in range(1, len(v)):
        if v[k] != v[k - 1]:
            t0 = _start(pt, k)
            pts += [(t0, v[k - 1] * conv.vdd), (t0 + conv.ramp_ps(pt.slew_ns, "rise" if v[k] else "fall"), v[k] * conv.vdd)]
    return " ".join(f"{t * 1e-12:.6e} {x:.6g}" for t, x in pts)


def _start(pt: Point, k: int) -> float:
    return pt.window_ps * k


def _leak_cols(ins, outputs) -> list[str]:
    return [f"v({o})" for o in outputs] + ["i(VPWR)", "i(VPB)"] + [f"i(V_{p})" for p in ins]


def deck(cell: str, netlist: Path, conv: Conventions, walk: Walk, outputs, points: list[Point],
         leak: list[LeakState], low: dict, held: dict) -> str:
    """The transients of every point, then the leakage operating points: a keeper-held node has a second
    operating point, so each output, and the nodes `held` names for it at the opposite level, get a .nodeset
    at the level its state holds (a parameter, set by alterparam and reset per output pattern; at all inputs
    low, the transients' start, the levels there). Measured: at ss -40 C dot_oee_1's G node fell to the other
    operating point with the outputs alone set."""
    ins = walk.inputs
    lines = [f"* exs.resim {cell}: {conv.section} {conv.temp} C {conv.vdd} V, {len(points)} points",
             f".lib {models.path(conv.section)} {conv.section}", f".include {Path(netlist).resolve()}",
             f".temp {conv.temp}", f"VPWR VPWR 0 {conv.vdd}", f"VPB VPB 0 {conv.vdd}", "VGND VGND 0 0", "VNB VNB 0 0",
             ".param " + " ".join(f"lvl_{o}={low[o] * conv.vdd:g}" for o in outputs),
             ".nodeset " + " ".join([f"v({o})={{lvl_{o}}}" for o in outputs]
                                    + [f"v(x1.{n})={{{conv.vdd:g}-lvl_{o}}}" for o in outputs for n in held.get(o, ())])]
    lines += [f"V_{p} {p} 0 PWL(0 0 1 0)" for p in ins] + [f"C_{o} {o} 0 1f" for o in outputs]
    lines += [f"X1 {' '.join(ins)} {' '.join(sim.POWER)} {' '.join(outputs)} {cell}", ".control", "set wr_singlescale",
              "option numdgt=12", f"option {OPTIONS}"]
    cols = " ".join([f"v({o})" for o in outputs] + ["i(VPWR)"] + [f"i(V_{p})" for p in ins])
    for n, pt in enumerate(points):
        lines += [f"alter @V_{p}[pwl] = [ {_pwl(conv, walk, pt, k)} ]" for k, p in enumerate(ins)]
        lines += [f"alter C_{o} = {pt.loads_pf[o] * 1e-12:.6e}" for o in outputs]
        stop = _start(pt, len(walk.vectors))
        lines += [f"tran {pt.tmax_ps * 1e-12:.4e} {stop * 1e-12:.6e} 0 {pt.tmax_ps * 1e-12:.4e}",
                  f"wrdata point{n}.txt {cols}", "destroy all"]
    pattern = None
    for n, st in sorted(enumerate(leak), key=lambda x: tuple(x[1].levels[o] for o in outputs)):
        if st.levels != pattern:
            pattern = st.levels
            lines += [f"alterparam lvl_{o}={pattern[o] * conv.vdd:g}" for o in outputs]
            lines += ["reset", f"option {LEAK_OPTIONS}", NO_OPTRAN]
        lines += [f"alter @V_{p}[pwl] = [ 0 {b * conv.vdd:g} 1 {b * conv.vdd:g} ]" for p, b in zip(ins, st.vector)]
        for m, g in enumerate(LEAK_GMINS):
            lines += [f"option gmin={g:g}", "op", f"wrdata leak{n}_{m}.txt {' '.join(_leak_cols(ins, outputs))}", "destroy all"]
    return "\n".join(lines + ["quit", ".endc", ".end"]) + "\n"


def crossing_times(t, v, level: float, up: bool) -> np.ndarray:
    """Times where v passes level upward (up) or downward, linear between simulator points."""
    d = v - level
    k = np.flatnonzero((d[:-1] < 0) & (d[1:] >= 0)) if up else np.flatnonzero((d[:-1] > 0) & (d[1:] <= 0))
    return t[k] + (t[k + 1] - t[k]) * d[k] / (d[k] - d[k + 1])


@dataclass
class Edge:
    delay_ns: float | None
    transition_ns: float | None
    energy_pj: float
    problem: str = ""


def _ramp(conv: Conventions, walk: Walk, pt: Point, k: int, pin: str) -> tuple[bool, float, float]:
    """(rising, start ps, 0-100 % duration ps) of pin's ramp in step k."""
    rising = walk.vectors[k][walk.inputs.index(pin)] == 1
    return rising, _start(pt, k), conv.ramp_ps(pt.slew_ns, "rise" if rising else "fall")


def input_charge_pf(conv: Conventions, walk: Walk, pt: Point, t, cols: dict, k: int, pin: str) -> float:
    """The charge pin's source delivers while its ramp in step k runs, over VDD (pF)."""
    rising, t0, ramp = _ramp(conv, walk, pt, k, pin)
    sel = (t >= t0) & (t <= t0 + ramp)
    q = -np.trapezoid(cols[f"i(V_{pin})"][sel], t[sel]) * 1e-12
    return (q if rising else -q) / conv.vdd * 1e12


def measure(conv: Conventions, walk: Walk, pt: Point, t, cols: dict, pr: Probe, outputs) -> Edge:
    """Delay, transition and internal energy of probe pr's output edge."""
    rising_in, t0, ramp = _ramp(conv, walk, pt, pr.step, pr.pin)
    t1 = _start(pt, pr.step + 1)
    sel = (t >= t0) & (t <= t1)
    tw = t[sel]
    th_in = conv.input_th["rise" if rising_in else "fall"]
    t_in = t0 + ramp * (th_in if rising_in else 1 - th_in)
    v = cols[pr.output][sel] / conv.vdd
    e_out = "rise" if pr.up else "fall"
    lo, hi = conv.slew[e_out]
    switching = [o for o in outputs if abs(cols[o][sel][-1] - cols[o][sel][0]) > conv.vdd / 2]
    e_vpwr = -np.trapezoid(cols["i(VPWR)"][sel], tw) * conv.vdd * 1e-12 * 1e12
    energy = (e_vpwr - sum(0.5 * pt.loads_pf[o] * conv.vdd ** 2 for o in switching)) / max(1, len(switching))
    start, end = (0, 1) if pr.up else (1, 0)
    if abs(v[0] - start) > SETTLED or abs(v[-1] - end) > SETTLED:
        return Edge(None, None, energy, f"{pr.output} from {v[0] * conv.vdd:.2f} V to {v[-1] * conv.vdd:.2f} V, "
                                               f"expected a full {e_out} within the window")
    mid = crossing_times(tw, v, conv.output_th[e_out], pr.up)[-1]
    a, b = (lo, hi) if pr.up else (hi, lo)
    ta = crossing_times(tw, v, a, pr.up)
    tb = crossing_times(tw, v, b, pr.up)
    ta, tb = ta[ta <= mid], tb[tb >= mid]
    return Edge((mid - t_in) / 1000, (tb[0] - ta[-1]) / 1000 / conv.derate, energy)


# ---------------------------------------------------------------- one cell


def netlist(cell: str) -> Path:
    """The cell's layout rebuilt from its description and Magic-extracted with R and C."""
    build.build(cell, rules.load())
    return extract.extract(cell, "rc", cdl=paths.CDL / f"{cell}.cdl")


@dataclass
class Row:
    """One compared entry."""
    what: str
    point: tuple
    sim: float
    lib: float
    scale: float                 # the error is (lib - sim) / scale

    @property
    def error(self) -> float:
        return (self.lib - self.sim) / self.scale

    @property
    def bad(self) -> bool:
        return not abs(self.error) <= RESIM_TOL         # nan (not measured) is bad


def _points(conv, tgs, outputs) -> list[Point]:
    """POINTS with their slews and loads from the tables' indices, windows and max steps from their values."""
    idx = {}
    for tg in tgs:
        for name, (i1, i2, _) in tg["tables"].items():
            for key, ax in ((None, i1), (tg["output"], i2)):
                old = idx.setdefault(key, list(ax))
                if not np.allclose(old, ax, rtol=0, atol=1e-9):
                    raise ResimError(f"{tg['pin']}->{tg['output']} {name}: index differs from the cell's other tables")
    def worst(kind, o, i, j):     # the slowest delay or transition of output o (None: any) at (i, j), ps
        return 1000 * max(tb[2][i, j] for tg in tgs if o in (None, tg["output"])
                          for n, tb in tg["tables"].items() if kind in n)

    pts = []
    for i, j in POINTS:
        slew, loads = idx[None][i], {o: idx[o][j] for o in outputs}
        rest = max(worst("cell", o, 0, j) + SETTLE_TR * worst("transition", o, 0, j) for o in outputs) \
            + SETTLE_REST * worst("cell", None, 0, 0) + MARGIN_PS
        trans = [tb[2][i, j] for tg in tgs for n, tb in tg["tables"].items() if n.endswith("transition")]
        pts.append(Point(i, j, slew, loads, max(conv.ramp_ps(slew, e) for e in ("rise", "fall")) + rest,
                         max(0.1, min(trans) * 1000 / STEP_DIV)))
    return pts


def resimulate(cell: str, lib_path: Path, net: Path, work: Path, history: str = "walk", lib=None) -> dict:
    """Re-simulate every timing group of `cell` in the Liberty at lib_path (lib: it parsed). Returns
    {"rows": [Row], "problems": [str], "seconds": ngspice seconds}."""
    lib = lib if lib is not None else libread.parse(lib_path)
    conv = conventions(lib)
    cs = libread.cells(lib)
    if cell not in cs:
        raise ResimError(f"{cell} is not in {lib_path}")
    c = cs[cell]
    pins = sim.pins(net, cell)
    tgs = libread.timing_groups(c)
    if not tgs:
        raise ResimError(f"{cell}: no timing groups")
    form = describe.form_of(cell)
    if form == "static":
        fun = {_s(p.args[0]): _s(p["function"]) for p in c.get_groups("pin") if p.get("function") is not None}
        missing = [o for o in pins.outputs if o not in fun]
        if missing:
            raise ResimError(f"{cell}: outputs {missing} have no function")
        walk, problems = static_walk(pins.inputs, tgs, fun, history)
    else:
        walk, problems = dynamic_walk(pins.inputs, tgs, c, form)
    points = _points(conv, tgs, pins.outputs)
    leak, more, low = leakage_states(c, pins.inputs, pins.outputs, form)
    problems += more
    held = {} if form == "static" else extract.output_gates(Path(net).read_text(), pins.outputs,
                                                             {*pins.inputs, *pins.outputs, *sim.POWER})
    work.mkdir(parents=True, exist_ok=True)
    sim.write_spiceinit(work)
    for f in [*work.glob("point*.txt"), *work.glob("leak*.txt")]:
        f.unlink()
    (work / "deck.spice").write_text(deck(cell, net, conv, walk, pins.outputs, points, leak, low, held))
    with jobs.slot():       # timed alone, not while waiting for a slot
        t0 = time.monotonic()
        tools.run(["ngspice", "-b", "deck.spice"], work, "ngspice.log", env={"OMP_NUM_THREADS": "1"})
        seconds = time.monotonic() - t0
    names = list(pins.outputs) + ["i(VPWR)"] + [f"i(V_{p})" for p in pins.inputs]
    rows = []
    cin: dict = {}
    for n, pt in enumerate(points):
        f = work / f"point{n}.txt"
        if not f.is_file():
            raise ResimError(f"{cell}: ngspice wrote no {f.name}, see {work / 'ngspice.log'}")
        d = np.loadtxt(f, ndmin=2)
        t = d[:, 0] * 1e12
        cols = {k: d[:, 1 + m] for m, k in enumerate(names)}
        got: dict = {}
        for pr in walk.probes:
            e = measure(conv, walk, pt, t, cols, pr, pins.outputs)
            where = f"{pr.pin}->{pr.output} {'rise' if pr.up else 'fall'} side {dict(pr.side)} at ({pt.i},{pt.j})"
            if e.problem:
                problems.append(f"{where}: {e.problem}")
                continue
            got.setdefault((pr.group, pr.up), []).append(e)
        if (pt.i, pt.j) == PINCAP_POINT:     # every step of the walk that moves one input
            for k in range(1, len(walk.vectors)):
                moved = [p for p, a, b in zip(walk.inputs, walk.vectors[k - 1], walk.vectors[k]) if a != b]
                if len(moved) == 1:
                    key = (moved[0], "rise" if walk.vectors[k][walk.inputs.index(moved[0])] else "fall")
                    cin[key] = max(cin.get(key, 0.0), input_charge_pf(conv, walk, pt, t, cols, k, moved[0]))
        rows += _timing_rows(tgs, got, pt) + _power_rows(c, tgs, got, pt, conv)
        if (pt.i, pt.j) == MAXCAP_POINT:
            rows += _maxcap_rows(c, tgs, got, pt, conv)
    rows += _pincap_rows(c, cin)
    leak_rows, more = _leakage_rows(c, conv, pins, leak, work)
    rows += leak_rows
    problems += more
    return {"rows": rows, "problems": problems, "seconds": seconds, "conventions": conv}


def _timing_rows(tgs, got: dict, pt: Point) -> list[Row]:
    out = []
    for g, tg in enumerate(tgs):
        for up, kind in ((True, "rise"), (False, "fall")):
            es = got.get((g, up))
            for name in (f"cell_{kind}", f"{kind}_transition"):
                if name not in tg["tables"]:
                    continue
                what = f"{tg['pin']}->{tg['output']} {tg['when'] or tg['type']} {name}"
                if not es:
                    out.append(Row(what, (pt.i, pt.j), float("nan"), tg["tables"][name][2][pt.i, pt.j], 1.0))
                    continue
                s = max(e.delay_ns if name.startswith("cell") else e.transition_ns for e in es)
                scale = max(abs(s), DELAY_FLOOR * pt.slew_ns) if name.startswith("cell") else s
                out.append(Row(what, (pt.i, pt.j), s, tg["tables"][name][2][pt.i, pt.j], scale))
    return out


def _power_rows(c, tgs, got: dict, pt: Point, conv: Conventions) -> list[Row]:
    out = []
    for pg in libread.power_groups(c):
        g = next((g for g, tg in enumerate(tgs) if (tg["pin"], tg["output"], tg["when"]) == (pg["pin"], pg["output"], pg["when"])
                  and all(f"cell_{k.split('_')[0]}" in tg["tables"] for k in pg["tables"])), None)
        for name, table in pg["tables"].items():
            es = got.get((g, name.startswith("rise"))) if g is not None else None
            what = f"{pg['pin']}->{pg['output']} {pg['when']} {name}".replace("  ", " ")
            if not es:
                out.append(Row(what, (pt.i, pt.j), float("nan"), table[2][pt.i, pt.j], 1.0))
                continue
            e = max(e.energy_pj for e in es)
            out.append(Row(what, (pt.i, pt.j), e, table[2][pt.i, pt.j],
                           max(abs(e), 0.5 * pt.loads_pf[pg["output"]] * conv.vdd ** 2)))
    return out


def _maxcap_rows(c, tgs, got: dict, pt: Point, conv: Conventions) -> list[Row]:
    """Per output: the slowest transition simulated at MAXCAP_POINT against default_max_transition."""
    out = []
    for p in c.get_groups("pin"):
        if _s(p["direction"]) != "output":
            continue
        o, cap = _s(p.args[0]), float(_s(p["max_capacitance"]))
        limit = conv.max_transition_ns
        what = f"{o} max_capacitance {cap:g} pF: slowest transition at index_1[{pt.i}] against max_transition"
        ts = [e.transition_ns for (g, _), es in got.items() if tgs[g]["output"] == o for e in es]
        if not np.isclose(pt.loads_pf[o], cap, rtol=1e-9, atol=0) or not ts:
            out.append(Row(f"{what} (last load {pt.loads_pf[o]:g} pF)", (pt.i, pt.j), float("nan"), limit, 1.0))
            continue
        out.append(Row(what, (pt.i, pt.j), max(ts), limit, max(ts)))
    return out


def _leakage_rows(c, conv: Conventions, pins, leak: list[LeakState], work: Path) -> tuple[list[Row], list[str]]:
    """Each leakage state's power (every source's V x I delivered) and cell_leakage_power, their mean."""
    rows, problems, sims = [], [], []
    names = _leak_cols(pins.inputs, pins.outputs)
    for n, st in enumerate(leak):
        m = next((m for m in range(len(LEAK_GMINS)) if (work / f"leak{n}_{m}.txt").is_file()), None)
        if m is None:
            problems.append(f"leakage state {st.when}: no DC operating point at gmin {LEAK_GMINS} S")
            continue
        vals = dict(zip(names, np.loadtxt(work / f"leak{n}_{m}.txt", ndmin=2)[0, 1:]))
        volts = {"i(VPWR)": conv.vdd, "i(VPB)": conv.vdd} | {f"i(V_{p})": b * conv.vdd for p, b in zip(pins.inputs, st.vector)}
        watts = -sum(v * vals[k] for k, v in volts.items())
        bad = {o: round(vals[f"v({o})"], 3) for o, b in st.levels.items() if abs(vals[f"v({o})"] - b * conv.vdd) > LEAK_LEVEL * conv.vdd}
        if bad:
            problems.append(f"leakage state {st.when}: outputs at {bad} V, not the levels {st.levels}")
        sims.append(watts / conv.leak_unit_w)
        rows.append(Row(f"leakage_power when {st.when}" + (f" (gmin {LEAK_GMINS[m]:g})" if m else ""), ("op",),
                        sims[-1], st.lib_value, sims[-1]))
    if leak and c.get("cell_leakage_power") is None:
        problems.append("no cell_leakage_power")
    elif leak and len(sims) == len(leak):
        mean = float(np.mean(sims))
        rows.append(Row("cell_leakage_power (mean of the states)", ("op",), mean, float(_s(c["cell_leakage_power"])), mean))
    return rows, problems


def _pincap_rows(c, cin: dict) -> list[Row]:
    out = []
    for p in c.get_groups("pin"):
        if _s(p["direction"]) != "input":
            continue
        for e in ("rise", "fall"):
            lib = float(_s(p[f"{e}_capacitance"]))
            s = cin.get((_s(p.args[0]), e), float("nan"))
            out.append(Row(f"{_s(p.args[0])} {e}_capacitance", PINCAP_POINT, s, lib, s))
    return out


def problems(res: dict) -> list[str]:
    return res["problems"] + [f"{r.what} at {r.point}: simulated {r.sim:.5f}, Liberty {r.lib:.5f} ({r.error * 100:+.1f} %)"
                              for r in res["rows"] if r.bad]


def run_cells(lib_path: Path, cells: list[str], nets: dict | None = None, work: Path | None = None,
              history: str = "walk") -> dict:
    """{cell: resimulate(...)} for the cells, in parallel (exs.jobs bounds the ngspice processes)."""
    lib = libread.parse(lib_path)
    conventions(lib)
    missing = sorted(set(cells) - set(libread.cells(lib)))
    if missing:
        raise ResimError(f"{missing} not in {lib_path}")
    work = Path(work) if work else paths.build_dir("resim")
    nets = nets or {}

    def one(cell):
        return resimulate(cell, lib_path, nets.get(cell) or netlist(cell), work / Path(lib_path).stem / cell, history, lib)

    with ThreadPoolExecutor(max(1, len(cells))) as pool:
        return dict(zip(cells, pool.map(one, cells)))


def main(argv=None) -> int:
    ap = cli.parser("resim", __doc__)
    ap.add_argument("cells", nargs="*", metavar="CELL")
    ap.add_argument("--lib", type=cli.existing_file, default=str(paths.ROOT / "lib" / "exs_hd__tt_025C_1v80.lib"))
    ap.add_argument("--history", choices=HISTORIES, default="walk")
    a = ap.parse_args(argv)
    cells = cli.cells(a.cells)
    res = run_cells(a.lib, cells, history=a.history)
    n_bad = 0
    for cell, r in res.items():
        print(f"{cell}: ngspice {r['seconds']:.1f} s")
        for row in r["rows"]:
            flag = "MISMATCH" if row.bad else "ok"
            print(f"  {row.what} {row.point}: sim {row.sim:.5f} lib {row.lib:.5f} {row.error * 100:+6.2f} % {flag}")
        for p in r["problems"]:
            print(f"  PROBLEM {p}")
        n_bad += len(problems(r))
    print(f"resim: {a.lib}: {n_bad} mismatches in {len(res)} cells")
    return 1 if n_bad else 0


if __name__ == "__main__":
    sys.exit(cli.run("resim", main, sys.argv[1:]))
