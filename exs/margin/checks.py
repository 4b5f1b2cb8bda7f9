"""The four margin checks (see exs.margin); each returns one row per case, measured."""
import itertools
import os
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from exs import dynamic, sim
from exs.char.delay import crossings
from exs.margin.bench import Run, Stim, down, ones, simulate, up, value, wrong_down
from exs.margin import verdict
from exs.margin.limits import (DROOP, DWELL_PS, GLITCH_BAD, GLITCH_OK, GLITCH_PS, HOLD_TMAX_PS, HOLD_US,
                               WRONG_LEAD_PS)
from exs.margin.netlist import Netlist, load_netlist


@dataclass
class Cell:
    name: str
    form: str
    netlist: Path

    def load(self) -> Netlist:
        n = load_netlist(self.netlist, self.name)
        dynamic.check_pins(self.form, tuple(n.inputs))
        return n

    def vectors(self, n: Netlist) -> list[dict[str, int]]:
        return dynamic.evaluations(self.form, tuple(n.inputs))


def _seg(r: Run, t0: float, t1: float) -> np.ndarray:
    return (r.t >= t0) & (r.t <= t1)


def keeper(cell: Cell, corner: str, work: Path, with_keeper: bool = True, hold_us: float = HOLD_US) -> list[dict]:
    """Each tree vector held for hold_us after its last input step (vectors that differ only outside the
    cones of the outputs they hold count once); per output that stays 0: the lowest dynamic node level
    and the highest output level during the hold."""
    c, n = sim.CORNERS[corner], cell.load()
    text, probes, _ = n.instrumented(keeper=with_keeper)
    s, marks, seen, stages = Stim(n.inputs, c.vdd), [], set(), n.stages()
    for v in cell.vectors(n):
        held = [o for o in n.outputs if not value(o, v)]
        keys = {(st.output, tuple(v.get(p, 0) for p in st.cone)) for st in stages if st.output in held}
        if not keys - seen:
            continue     # every held output already seen with these inputs at its node
        seen |= keys
        for step in up(cell.form, v):
            s.set(step)
        t0 = s.t - DWELL_PS
        s.wait(hold_us * 1e6 - DWELL_PS)
        marks.append((v, held, t0, s.t))
        for ch, lead in down(cell.form, v):
            s.set(ch, lead=lead)
    r = simulate(text, cell.name, c, s, probes, {}, work, tmax_ps=HOLD_TMAX_PS)
    rows = []
    for v, held, t0, t1 in marks:
        m = _seg(r, t0, t1)
        for o in held:
            node, out = float(r.v[f"node:{o}"][m].min()), float(r.v[o][m].max())
            low = crossings(r.t[m], r.v[f"node:{o}"][m], (1 - DROOP) * c.vdd, False)
            rows.append({"vector": v, "output": o, "node_min": node, "out_max": out,
                         "droop_us": float(low[0] - t0) * 1e-6 if len(low) else None,
                         "pass": verdict.held(node, out, c.vdd)})
    return rows


def glitch_cases(cell: Cell, n: Netlist) -> list[tuple[str, str, dict]]:
    """(output, input, held vector): the output stays 0 under the tree vector and would go to 1 if
    that evaluation input rose alone; vectors that differ only outside the output's cone count once."""
    out, seen = [], set()
    for st in n.stages():
        o = st.output
        for x in (p for p in dynamic.EVALUATE if p in n.inputs):
            for v in cell.vectors(n):
                key = (o, x, tuple(v.get(p, 0) for p in st.cone))
                if not v[x] and not value(o, v) and value(o, v | {x: 1}) and key not in seen:
                    seen.add(key)
                    out.append((o, x, v))
    return out


def glitch(cell: Cell, corner: str, work: Path, peaks: tuple[float, ...] = (GLITCH_OK, GLITCH_BAD),
           width_ps: float = GLITCH_PS) -> list[dict]:
    """Per glitch case and peak (fraction of VDD; default: the landing check's two, GLITCH_SCAN for the
    threshold): the highest output level after the glitch, whether it stays within LEVEL_TOL (undisturbed)
    and whether the output ends above VDD/2 (flipped). The cases run one after another in one transient,
    so a peak's result depends a little on the peaks before it (D3L at ff: up to 0.003 VDD)."""
    c, n = sim.CORNERS[corner], cell.load()
    text, probes, _ = n.instrumented()
    s, marks = Stim(n.inputs, c.vdd), []
    for o, x, v in glitch_cases(cell, n):
        for a in peaks:
            for step in up(cell.form, v):
                s.set(step)
            t0 = s.t
            s.glitch(x, a * c.vdd, width_ps)
            marks.append((o, x, v, a, t0, s.t))
            for ch, lead in down(cell.form, v):
                s.set(ch, lead=lead)
    r = simulate(text, cell.name, c, s, probes, {}, work)
    rows = []
    for o, x, v, a, t0, t1 in marks:
        m = _seg(r, t0, t1)
        peak, end = float(r.v[o][m].max()), float(r.v[o][m][-1])
        rows.append({"output": o, "input": x, "vector": v, "peak": a, "out_max": peak,
                     "node_min": float(r.v[f"node:{o}"][m].min()),
                     "disturbed": not verdict.quiet(peak, c.vdd), "flipped": verdict.flipped(end, c.vdd)})
    return rows


def threshold(rows: list[dict]) -> dict[tuple, float | None]:
    """Per glitch case: the lowest scanned peak that disturbs the output (None: none did)."""
    out: dict = {}
    for r in rows:
        key = (r["output"], r["input"], tuple(sorted(r["vector"].items())))
        out.setdefault(key, None)
        if r["disturbed"] and (out[key] is None or r["peak"] < out[key]):
            out[key] = r["peak"]
    return out


def overlap(cell: Cell, corner: str, work: Path, wrong: bool = False, lead_ps: float = WRONG_LEAD_PS) -> list[dict]:
    """Per tree vector: the charge (fC, positive current only: a falling gate pulls a little charge back
    up through its device's capacitance, which must not hide an overlap) and the peak current (uA)
    through each output's pull-down ground while the inputs return to zero (tree order, or the odd
    cell's wrong order: its precharge inputs lead_ps first)."""
    c, n = sim.CORNERS[corner], cell.load()
    text, probes, senses = n.instrumented(sense=True)
    s, marks = Stim(n.inputs, c.vdd), []
    for v in cell.vectors(n):
        if not any(value(o, v) for o in n.outputs):
            continue
        for step in up(cell.form, v):
            s.set(step)
        t0 = s.t
        for ch, lead in (wrong_down(v, lead_ps) if wrong else down(cell.form, v)):
            s.set(ch, lead=lead)
        marks.append((v, t0, s.t))
    r = simulate(text, cell.name, c, s, probes, senses, work)
    rows = []
    for v, t0, t1 in marks:
        m = _seg(r, t0, t1)
        for o in n.outputs:
            q = float(np.trapezoid(np.maximum(r.i[o][m], 0.0), r.t[m] * 1e-12)) * 1e15
            rows.append({"vector": v, "output": o, "charge_fc": q, "peak_ua": float(r.i[o][m].max()) * 1e6,
                         "pass": verdict.overlap(q)})
    return rows


def sharing_cases(cell: Cell, n: Netlist):
    """(previous vector, next vector, arrival order, clock last): every tree vector before every vector
    that leaves an output at 0, its evaluation inputs arriving in every order (domino: before and after
    CLK rises); a case is kept only if, for an output it leaves at 0, it differs from the cases kept so
    far within that output's cone (the inputs at its pull-down and pull-up)."""
    vecs, stages, seen = cell.vectors(n), n.stages(), set()
    for u in vecs:
        for v in vecs:
            for order in itertools.permutations(ones(v, dynamic.EVALUATE)):
                for last in ((True, False) if cell.form == "domino" else (True,)):
                    if not up(cell.form, v, order, last):
                        continue
                    keys = {(st.output, tuple(u.get(p, 0) for p in st.cone), tuple(v.get(p, 0) for p in st.cone),
                             tuple(p for p in order if p in st.cone), last)
                            for st in stages if not value(st.output, v)}
                    if keys - seen:
                        seen |= keys
                        yield u, v, order, last


def sharing(cell: Cell, corner: str, work: Path, share_ff: float = 0.0, cases=None) -> list[dict]:
    """Per sharing case (default: all of sharing_cases) and output that stays 0: the lowest dynamic node
    and the highest output level while the next vector's inputs arrive."""
    c, n = sim.CORNERS[corner], cell.load()
    text, probes, _ = n.instrumented(share_ff=share_ff)
    s, marks = Stim(n.inputs, c.vdd), []
    for u, v, order, last in (cases if cases is not None else sharing_cases(cell, n)):
        for step in up(cell.form, u):
            s.set(step)
        for ch, lead in down(cell.form, u):
            s.set(ch, lead=lead)
        t0 = s.t
        for step in up(cell.form, v, order, last):
            s.set(step)
        marks.append((u, v, order, last, t0, s.t))
        for ch, lead in down(cell.form, v):
            s.set(ch, lead=lead)
    r = simulate(text, cell.name, c, s, probes, {}, work)
    rows = []
    for u, v, order, last, t0, t1 in marks:
        m = _seg(r, t0, t1)
        for o in n.outputs:
            if value(o, v):
                continue
            node, out = float(r.v[f"node:{o}"][m].min()), float(r.v[o][m].max())
            rows.append({"before": u, "vector": v, "order": list(order), "clock_last": last, "output": o,
                         "node_min": node, "out_max": out, "pass": verdict.quiet(out, c.vdd)})
    return rows


def worst_sharing(rows: list[dict], k: int = 1) -> list[tuple]:
    """The k sharing cases per output with the lowest dynamic node, as sharing() cases."""
    keys = []
    for o in sorted({r["output"] for r in rows}):
        for r in sorted((r for r in rows if r["output"] == o), key=lambda r: r["node_min"])[:k]:
            key = (tuple(r["before"].items()), tuple(r["vector"].items()), tuple(r["order"]), r["clock_last"])
            if key not in keys:
                keys.append(key)
    return [(dict(u), dict(v), order, last) for u, v, order, last in keys]


def at_corners(fn, corners: list[str]) -> dict[str, list[dict]]:
    """fn(corner) at each corner, in parallel (one ngspice each)."""
    with ThreadPoolExecutor(max_workers=min(len(corners), len(os.sched_getaffinity(0)))) as pool:
        futs = {c: pool.submit(fn, c) for c in corners}
        return {c: f.result() for c, f in futs.items()}
