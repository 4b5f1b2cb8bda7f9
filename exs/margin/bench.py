"""The margin bench: piecewise-linear inputs built step by step, one ngspice transient of an instrumented
netlist, and the tree-order input steps of each dynamic form (exs.dynamic's discipline, per vector)."""
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from exs import dynamic, models, sim
from exs.char import bench as char_bench
from exs.margin.limits import DWELL_PS, EVEN_LEAD_PS, TMAX_PS, WRONG_LEAD_PS
from exs.margin.netlist import NetlistError


class Stim:
    """Piecewise-linear input waveforms built step by step; inputs start low at t = 0."""

    def __init__(self, inputs, vdd: float, t0_ps: float = 200.0):
        self.vdd, self.t = vdd, t0_ps
        self.ramp = char_bench.ramp_ps(sim.SLEW_PS / 1000.0)   # 0-100 % of a ramp whose 20-80 % is sim.SLEW_PS
        self.level = dict.fromkeys(inputs, 0.0)
        self.pts = {p: [(0.0, 0.0)] for p in inputs}

    def set(self, changes: dict[str, int], dwell_ps: float = DWELL_PS, lead: dict[str, float] | None = None):
        """Ramp each pin in changes to its bit at the cursor (plus lead[pin] ps), then wait dwell_ps."""
        for p, bit in changes.items():
            t0 = self.t + (lead or {}).get(p, 0.0)
            v = bit * self.vdd
            if v != self.level[p]:
                self._hold(p, t0)
                self.pts[p].append((t0 + self.ramp, v))
                self.level[p] = v
        self.t += max([0.0] + list((lead or {}).values())) + self.ramp + dwell_ps

    def _hold(self, p: str, t: float):
        if t > self.pts[p][-1][0]:
            self.pts[p].append((t, self.level[p]))

    def glitch(self, pin: str, peak: float, width_ps: float, dwell_ps: float = DWELL_PS):
        """A triangle from the pin's level to peak (V) and back, base width_ps."""
        self._hold(pin, self.t)
        self.pts[pin] += [(self.t + width_ps / 2, peak), (self.t + width_ps, self.level[pin])]
        self.t += width_ps + dwell_ps

    def wait(self, ps: float):
        self.t += ps

    def pwl(self, pin: str) -> str:
        return " ".join(f"{t * 1e-12:.9e} {v:.6g}" for t, v in self.pts[pin])


@dataclass
class Run:
    t: np.ndarray                  # ps
    v: dict[str, np.ndarray]       # outputs and probes (by output name: "node:G")
    i: dict[str, np.ndarray]       # output -> pull-down ground current (A), summed over its sources
    power: np.ndarray | None = None   # W drawn from VDD (see simulate), if asked for


def simulate(text: str, cell: str, corner: sim.Corner, stim: Stim, probes: dict[str, str],
             senses: dict[str, list[str]], work: Path, tmax_ps: float = TMAX_PS, power: bool = False,
             options: str = "") -> Run:
    """One ngspice transient of the instrumented netlist text driven by stim, loads sim.LOAD_FF;
    power: also the power drawn from VDD: by VPWR and VPB, and by each input as if a CMOS gate drove it
    (VDD times the current it pushes into the pin; the charge it takes back goes to ground);
    options: an ngspice `option` line."""
    work.mkdir(parents=True, exist_ok=True)
    (work / "dut.spice").write_text(text)
    ins = list(stim.pts)
    outs = [w for w in text.splitlines()[0].split()[2:] if w not in ins and w not in sim.POWER]
    ports = text.splitlines()[0].split()[2:]
    lines = [f"* {cell} margins at {corner.name}", f".lib {models.path(corner.section)} {corner.section}",
             f".include {(work / 'dut.spice').resolve()}", f".temp {corner.temp}",
             f"VPWR VPWR 0 {corner.vdd}", "VGND VGND 0 0", f"VPB VPB 0 {corner.vdd}", "VNB VNB 0 0"]
    lines += [f"V{p} {p} 0 PWL({stim.pwl(p)})" for p in ins]
    lines += [f"CL{o} {o} 0 {sim.LOAD_FF}f" for o in outs]
    lines.append(f"XDUT {' '.join(ports)} {cell}")
    cols = [f"v({o})" for o in outs] + [f"v(xdut.{probes[o]})" for o in probes]
    names = list(outs) + [f"node:{o}" for o in probes]
    for o, srcs in senses.items():
        cols += [f"i(v.xdut.{s})" for s in srcs]
        names += [f"i:{o}:{s}" for s in srcs]
    supplies = [("VPWR", "VPWR"), ("VPB", "VPB")] + [(f"V{p}", p) for p in ins]
    if power:
        cols += [f"i({src})" for src, _ in supplies]
        names += [f"s:{src}" for src, _ in supplies]
    stop = stim.t
    lines += [".control", "set wr_singlescale", "option numdgt=9"] + ([f"option {options}"] if options else []) + [
              f"tran {min(tmax_ps, 10.0) * 1e-12:.4e} {stop * 1e-12:.6e} 0 {tmax_ps * 1e-12:.4e}",
              f"wrdata wave.txt {' '.join(cols)}", "quit", ".endc", ".end"]
    col = sim.run_deck(work, "\n".join(lines) + "\n", names)
    cur = {o: sum(col[f"i:{o}:{s}"] for s in srcs) for o, srcs in senses.items()}
    pw = corner.vdd * sum(-col[f"s:{src}"] if src in ("VPWR", "VPB") else np.maximum(-col[f"s:{src}"], 0.0)
                          for src, _ in supplies) if power else None
    return Run(col["t"], {n: a for n, a in col.items() if n != "t" and not n.startswith(("i:", "s:"))}, cur, pw)


# ---------------------------------------------------------------- tree-order input steps


def value(output: str, v: dict[str, int]) -> int:
    """The dot operator after evaluation: G = GI | PI & GJ, P = PI & PJ."""
    if output == "G":
        return v.get("GI", 0) | (v.get("PI", 0) & v.get("GJ", 0))
    if output == "P":
        return v.get("PI", 0) & v.get("PJ", 0)
    raise NetlistError(f"output {output} is not G or P")


def ones(v: dict[str, int], names) -> list[str]:
    return [p for p in names if v.get(p)]


def up(form: str, v: dict[str, int], order: tuple[str, ...] | None = None, clock_last: bool = True) -> list[dict]:
    """Single-input steps from all-low (precharged) to evaluation vector v in tree order (exs.dynamic):
    precharge inputs first, then the evaluation inputs in `order` (default pin order); a domino cell's
    data settle before CLK rises (clock_last) or rise while it is high."""
    pre = [{p: 1} for p in ones(v, dynamic.PRECHARGE)]
    ev = [{p: 1} for p in (order or ones(v, dynamic.EVALUATE))]
    if form == "domino":
        return ev + [{dynamic.CLOCK: 1}] if clock_last else [{dynamic.CLOCK: 1}] + ev
    return pre + ev


def down(form: str, v: dict[str, int]) -> list[tuple[dict, dict]]:
    """Back to all-low in tree order, as (changes, lead ps) steps: domino CLK first; odd: everything
    together; even: precharge inputs EVEN_LEAD_PS before the rest; D3L: together."""
    pre, ev = ones(v, dynamic.PRECHARGE), ones(v, dynamic.EVALUATE)
    if form == "domino":
        return [({dynamic.CLOCK: 0}, {}), (dict.fromkeys(ev, 0), {})]
    if form == "oee":
        return [(dict.fromkeys(pre + ev, 0), dict.fromkeys(ev, EVEN_LEAD_PS))]
    return [(dict.fromkeys(pre + ev, 0), {})]


def wrong_down(v: dict[str, int], lead_ps: float = WRONG_LEAD_PS) -> list[tuple[dict, dict]]:
    """Damage for the odd cell: its precharge inputs fall lead_ps before its evaluation inputs."""
    pre, ev = ones(v, dynamic.PRECHARGE), ones(v, dynamic.EVALUATE)
    return [(dict.fromkeys(pre + ev, 0), dict.fromkeys(ev, lead_ps))]
