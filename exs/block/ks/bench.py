"""ngspice bench of a whole adder: any SPICE netlist whose top .subckt has the ports of
exs.block.ks.spice (schematic-level from our CDL and the kit's spice, or a Magic-extracted routed block
with parasitics: the netlist is a parameter).

Each operation is two phases of PHASE_PS[corner] (one of STATIC_PHASES times that for the static hd-only adder;
ROUTED_PHASES times longer on a routed extraction, whose wires make every path about twice as slow, and
its max step ROUTED_PHASES times coarser too: max_step_ps):
  domino   precharge: clk falls; DOMINO_DATA of a phase later the operands change to the next pair.
           evaluate: clk rises. Delays from the clk edge at the block's pin (clock tree included).
  d3l, oddeven  precharge: the operands fall to zero. evaluate: they rise to the pair.
           Delays from the operand edge (pg stage included).
  static   the operands change from the previous pair to this one (first from zero).
Per operation: the evaluation delay is the last 50 % crossing of any output (s, cout) after the
evaluating edge, the precharge delay the last crossing after the precharging edge (read at the block's
outputs: s = p while the carries are low); every output is sampled SAMPLE_PS before its phase ends and
must sit within sim.LEVEL_TOL * VDD of the rail Python's a + b (or the precharged value) gives; a
crossing later than SETTLE of the phase counts as not settled. Energy per operation is the charge drawn
from VPWR and VPB over the operation times VDD (inputs come from ideal sources: their energy is not
counted). Operations run in chunks, one ngspice process per chunk, each from an all-zero start.
The domino clock's energy: a run with the operands held at zero and clk toggling CLOCK_CYCLES times.
Leakage: an operating point with every input low (every dynamic node precharged), VPWR + VPB.
"""
import json
import os
import re
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from exs import sim, tools

from .operands import Op

CORNERS = ("tt_027C_1v80", "ss_125C_1v60", "ff_n40C_1v95")
PHASE_PS = {"tt": 2000.0, "ss": 3000.0, "ff": 1500.0}   # the slowest routed figure, domino eval at ss 125 C (3.06 ns),
                                                       # is 64 % of its 4.8 ns SETTLE window
STATIC_PHASES = 2         # the static adder has one phase per operation, as long as two of PHASE_PS
ROUTED_PHASES = 2.0       # any netlist kind but "schematic"
DOMINO_DATA = 0.6        # domino operands change this far into the precharge phase
LOAD_FF = 2.5            # every output: the paper's flip-flop input load
SLEW_PS = sim.SLEW_PS    # 20-80 % of every input edge
RAMP_PS = SLEW_PS / 0.6  # 0-100 % of that linear edge
SAMPLE_PS = 20.0
SETTLE = 0.8             # a crossing after this fraction of its phase: not settled
MAX_STEP_PS = 10.0       # schematic netlists; a routed extraction steps ROUTED_PHASES times coarser, as its
                         # phases are longer: the routed odd/even block's worst case moved +0.04 % (tt) and
                         # +0.01 % (ss 125 C) in delay and under 0.02 % in energy against a 2.5 ps step, and
                         # took half the Newton iterations of a 10 ps step (the step bounds these runs)
CHUNK = 4                # operations per ngspice process
CLOCK_CYCLES = 4


class BenchError(ValueError):
    """A netlist the bench cannot drive (ports)."""


def ports(netlist: Path) -> tuple[str, list[str]]:
    """(top subckt, its ports) of a whole-adder netlist: the first .subckt whose ports include a[0]."""
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    for m in re.finditer(r"^\.subckt\s+(\S+)\s+(.*)$", text, re.M | re.I):
        ps = [p for p in m.group(2).split() if "=" not in p]
        if "a[0]" in ps:
            return m.group(1), ps
    raise BenchError(f"{netlist}: no .subckt with a port a[0]")


OPTIONAL = {"VPB": "VPB", "VNB": "VNB", "VSUBS": "VNB"}   # bulk ports an extracted block may lack or name so


def _check_ports(ps: list[str], form: str, bits: int) -> None:
    want = {f"{v}[{i}]" for v in "abs" for i in range(bits)} | {"cout", "VPWR", "VGND"}
    want |= {"clk"} if form == "domino" else set()
    extra = set(ps) - want - set(OPTIONAL)
    if not want <= set(ps) or extra:
        raise BenchError(f"ports differ from a {bits}-bit {form} adder: missing {sorted(want - set(ps))}, "
                         f"unexpected {sorted(extra)}")


def _phases(form: str) -> int:
    return 1 if form == "static" else 2


def _schedule(form: str, ops: list[Op], bits: int, phase: float):
    """Per input net, its (time, bit) steps; per operation, the phase windows and expected outputs.
    Time 0..phase: all low (precharged)."""
    steps = {f"{v}[{i}]": [] for v in "ab" for i in range(bits)}
    if form == "domino":
        steps["clk"] = []
    windows = []
    t = phase
    prev = Op(0, 0, "start")

    def drive(when, a, b):
        for i in range(bits):
            steps[f"a[{i}]"].append((when, a >> i & 1))
            steps[f"b[{i}]"].append((when, b >> i & 1))
    for o in ops:
        total = o.a + o.b
        want_eval = {f"s[{i}]": total >> i & 1 for i in range(bits)} | {"cout": total >> bits & 1}
        if form == "static":
            drive(t, o.a, o.b)
            windows.append({"eval": (t, t + phase), "want_eval": want_eval})
        elif form == "domino":
            # precharged: c[i] = 0 for i >= 2 (dot outputs), s[1] = p1 ^ g0 (g0 is static)
            p_old = (prev.a ^ prev.b) ^ ((prev.a & prev.b & 1) << 1)
            steps["clk"].append((t, 0))
            drive(t + DOMINO_DATA * phase, o.a, o.b)
            steps["clk"].append((t + phase, 1))
            windows.append({"pre": (t, t + DOMINO_DATA * phase),
                            "want_pre": {f"s[{i}]": p_old >> i & 1 for i in range(bits)} | {"cout": 0},
                            "eval": (t + phase, t + 2 * phase), "want_eval": want_eval})
        else:
            drive(t, 0, 0)
            drive(t + phase, o.a, o.b)
            windows.append({"pre": (t, t + phase), "want_pre": {f"s[{i}]": 0 for i in range(bits)} | {"cout": 0},
                            "eval": (t + phase, t + 2 * phase), "want_eval": want_eval})
        prev = o
        t += _phases(form) * phase
    return steps, windows, t


def _pwl(steps: list[tuple[float, int]], vdd: float, ramp: float) -> str:
    pts, level = [(0.0, 0.0)], 0
    for when, bit in steps:
        if bit != level:
            pts += [(when, level * vdd), (when + ramp, bit * vdd)]
            level = bit
    return " ".join(f"{t:g}p {v:g}" for t, v in pts)


def _deck(netlist: Path, top: str, ps: list[str], corner: sim.Corner, steps: dict, tend: float,
          ramp: float, title: str, max_step: float) -> str:
    lines = [f"* {title}", f".lib {tools.kit_file(sim.MODEL_LIB)} {corner.section}",
             f".include {Path(netlist).resolve()}", f".temp {corner.temp}",
             f"VPWR VPWR 0 {corner.vdd}", "VGND VGND 0 0", f"VPB VPB 0 {corner.vdd}", "VNB VNB 0 0"]
    for net, st in steps.items():
        lines.append(f"V{_node(net)} {_node(net)} 0 PWL({_pwl(st, corner.vdd, ramp)})")
    outs = [p for p in ps if p.startswith("s[") or p == "cout"]
    for o in outs:
        lines.append(f"CL{_node(o)} {_node(o)} 0 {LOAD_FF}f")
    lines.append(f"XDUT {' '.join(_node(p) for p in ps)} {top}")
    probes = " ".join(f"v({_node(o)})" for o in outs) + " i(VPWR) i(VPB)"
    lines += [".control", "set wr_singlescale", "option numdgt=9",
              f"tran 1p {tend:g}p 0 {max_step:g}p", f"wrdata wave.txt {probes}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _node(net: str) -> str:
    """Bench node of a port: a[3] -> a_3, VSUBS -> VNB (the DUT's own names stay inside its .subckt)."""
    return OPTIONAL.get(net, net.replace("[", "_").replace("]", ""))


def _crossings(t, v, level):
    a, b = v[:-1] - level, v[1:] - level
    idx = np.nonzero(np.sign(a) * np.sign(b) < 0)[0]
    return t[idx] + (t[idx + 1] - t[idx]) * a[idx] / (a[idx] - b[idx])


def _measure(w: dict, outs: list[str], win: tuple[float, float], ref: float, want: dict, vdd: float) -> dict:
    lo, hi = win
    sel = (w["t"] >= lo) & (w["t"] <= hi)
    t = w["t"][sel]
    last = None
    for o in outs:
        c = _crossings(t, w[o][sel], vdd / 2)
        if len(c):
            last = max(last or c[-1], c[-1])
    levels = {o: float(np.interp(hi - SAMPLE_PS, w["t"], w[o])) for o in outs}
    wrong = [o for o in outs if abs(levels[o] - want[o] * vdd) > sim.LEVEL_TOL * vdd]
    delay = None if last is None else float(last - ref)
    settled = last is None or last < lo + SETTLE * (hi - lo)
    return {"delay_ps": delay, "wrong": wrong, "settled": bool(settled)}


def _energy(w: dict, lo: float, hi: float, vdd: float) -> float:
    sel = (w["t"] >= lo) & (w["t"] <= hi)
    i = -(w["i(VPWR)"][sel] + w["i(VPB)"][sel])
    return float(np.trapezoid(i, w["t"][sel] * 1e-12) * vdd)


def _routed(kind: str) -> float:
    return ROUTED_PHASES if kind != "schematic" else 1.0


def max_step_ps(kind: str) -> float:
    return MAX_STEP_PS * _routed(kind)


def phase_ps(c: sim.Corner, form: str, kind: str) -> float:
    return PHASE_PS[c.section] * (STATIC_PHASES if form == "static" else 1) * _routed(kind)


def _chunk(netlist, top, ps, form, bits, c, ops, work, phase, step) -> list[dict]:
    ramp = RAMP_PS
    steps, windows, tend = _schedule(form, ops, bits, phase)
    deck = _deck(netlist, top, ps, c, steps, tend, ramp, f"{top} {form} at {c.name}: {len(ops)} operations", step)
    outs = [p for p in ps if p.startswith("s[") or p == "cout"]
    w = sim.run_deck(work, deck, outs + ["i(VPWR)", "i(VPB)"], timeout=7200)
    rows = []
    for o, win in zip(ops, windows):
        ev = _measure(w, outs, win["eval"], win["eval"][0] + ramp / 2, win["want_eval"], c.vdd)
        row = {"a": o.a, "b": o.b, "label": o.label, "eval": ev}
        start = win.get("pre", win["eval"])[0]
        if "pre" in win:
            row["pre"] = _measure(w, outs, win["pre"], win["pre"][0] + ramp / 2, win["want_pre"], c.vdd)
        row["energy_j"] = _energy(w, start, win["eval"][1], c.vdd)
        rows.append(row)
    return rows


def _clock_energy(netlist, top, ps, bits, c, work, phase, step) -> float:
    """Energy per clk cycle with the operands at zero (the clock tree and the CLK pins)."""
    ramp = RAMP_PS
    steps = {f"{v}[{i}]": [] for v in "ab" for i in range(bits)}
    steps["clk"] = [(phase * (2 * k + 1), 1) for k in range(CLOCK_CYCLES)] + \
                   [(phase * (2 * k + 2), 0) for k in range(CLOCK_CYCLES)]
    steps["clk"].sort()
    tend = phase * (2 * CLOCK_CYCLES + 1)
    deck = _deck(netlist, top, ps, c, steps, tend, ramp, f"{top} clock energy at {c.name}", step)
    outs = [p for p in ps if p.startswith("s[") or p == "cout"]
    w = sim.run_deck(work, deck, outs + ["i(VPWR)", "i(VPB)"], timeout=7200)
    return _energy(w, phase, tend, c.vdd) / CLOCK_CYCLES


def _leakage(netlist, top, ps, c, work) -> float:
    """Current (A) from VPWR + VPB at the all-low operating point."""
    work.mkdir(parents=True, exist_ok=True)
    sim.write_spiceinit(work)
    lines = [f"* {top} leakage at {c.name}", f".lib {tools.kit_file(sim.MODEL_LIB)} {c.section}",
             f".include {Path(netlist).resolve()}", f".temp {c.temp}",
             f"VPWR VPWR 0 {c.vdd}", "VGND VGND 0 0", f"VPB VPB 0 {c.vdd}", "VNB VNB 0 0"]
    ins = [p for p in ps if p.startswith(("a[", "b[")) or p == "clk"]
    lines += [f"V{_node(p)} {_node(p)} 0 0" for p in ins]
    lines += [f"CL{_node(p)} {_node(p)} 0 {LOAD_FF}f" for p in ps if p.startswith("s[") or p == "cout"]
    lines += [f"XDUT {' '.join(_node(p) for p in ps)} {top}", ".control", "op",
              "print -(i(VPWR) + i(VPB))", "quit", ".endc", ".end"]
    (work / "deck.spice").write_text("\n".join(lines) + "\n")
    log = tools.run(["ngspice", "-b", "deck.spice"], work, "ngspice.log")
    m = re.search(r"^-\(i\(vpwr\) \+ i\(vpb\)\)\s*=\s*(\S+)", log, re.M | re.I)
    if not m:
        raise tools.ToolError(f"no leakage in {work}/ngspice.log")
    return float(m.group(1))


def workers() -> int:
    return max(1, len(os.sched_getaffinity(0)))


def measure(netlist: Path, form: str, corner: str, ops: list[Op], work: Path, bits: int = 16,
            kind: str = "schematic", progress=print) -> dict:
    """Every operation of ops on one netlist at one corner; the summary and the rows (also written
    to work/<corner>.json)."""
    c = sim.CORNERS[corner]
    phase, step = phase_ps(c, form, kind), max_step_ps(kind)
    top, ps = ports(netlist)
    _check_ports(ps, form, bits)
    t0 = time.monotonic()
    chunks = [ops[k:k + CHUNK] for k in range(0, len(ops), CHUNK)]
    jobs = [("ops", k) for k in range(len(chunks))] + [("leak", 0)] + [("clock", 0)] * (form == "domino")
    with ThreadPoolExecutor(max_workers=workers()) as pool:
        futs = {}
        for kind_, k in jobs:
            d = work / corner / f"{kind_}{k}"
            if kind_ == "ops":
                futs[kind_, k] = pool.submit(_chunk, netlist, top, ps, form, bits, c, chunks[k], d, phase, step)
            elif kind_ == "leak":
                futs[kind_, k] = pool.submit(_leakage, netlist, top, ps, c, d)
            else:
                futs[kind_, k] = pool.submit(_clock_energy, netlist, top, ps, bits, c, d, phase, step)
        rows = [r for k in range(len(chunks)) for r in futs["ops", k].result()]
        leak = futs["leak", 0].result()
        clock = futs["clock", 0].result() if form == "domino" else None
    res = summarise(rows, form)
    res |= {"top": top, "netlist": str(netlist), "kind": kind, "form": form, "corner": corner,
            "vdd": c.vdd, "temp": c.temp, "load_ff": LOAD_FF, "slew_ps": SLEW_PS, "phase_ps": phase, "max_step_ps": step,
            "operations": len(rows), "leakage_ua": leak * 1e6, "seconds": round(time.monotonic() - t0, 1)}
    if clock is not None:
        res["clock_energy_pj"] = clock * 1e12
        res["clock_share"] = clock / (res["energy_pj"] * 1e-12)
    work.mkdir(parents=True, exist_ok=True)
    (work / f"{corner}.json").write_text(json.dumps(res | {"rows": rows}, indent=1))
    progress(f"{top} {corner}: {'PASS' if res['pass'] else 'FAIL'} {len(rows)} operations, "
             f"eval {res['eval_delay_ps']} ps, pre {res.get('pre_delay_ps')} ps, "
             f"{res['energy_pj']:.3f} pJ/op, {res['seconds']} s")
    return res | {"rows": rows}


def summarise(rows: list[dict], form: str) -> dict:
    """Worst delays, mean energy and pass/fail over the rows."""
    def worst(key):
        ds = [r[key]["delay_ps"] for r in rows if key in r and r[key]["delay_ps"] is not None]
        return max(ds) if ds else None
    bad = [r["label"] for r in rows
           if any(r[k]["wrong"] or not r[k]["settled"] for k in ("pre", "eval") if k in r)]
    energy = float(np.mean([r["energy_j"] for r in rows])) * 1e12
    ev = worst("eval")
    out = {"pass": not bad, "failed": bad, "eval_delay_ps": ev, "energy_pj": energy,
           "edp_pj_ps": None if ev is None else energy * ev,
           "worst_eval_op": max((r for r in rows if r["eval"]["delay_ps"] is not None),
                                key=lambda r: r["eval"]["delay_ps"], default={"label": None})["label"]}
    if form != "static":
        out["pre_delay_ps"] = worst("pre")
    return out
