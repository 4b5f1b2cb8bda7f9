"""The ngspice session: one deck for one cell at one corner, holding many grid points. Each point is a
transient of the whole vector walk (every single-input edge of the cell, exs.sim.vectors), its input
ramps, loads and max step set by `alter`; its waveforms are written to p<k>.txt. Leakage operating
points can follow the transients in the same session (one model load).

Ramp convention: hd transitions are 20-80 %, so a linear input ramp 0-100 % lasts slew / 0.6.
Step control: ngspice's truncation error (trtol=0.1, reltol=1e-4) places the steps where nodes move, and a
max step of 1/STEP_DIV = 4 expected output transitions (set per point by the caller) only bounds the quiet
stretches. Against a 16x finer max step at trtol=1 (dot_dom_1 and xor2_4 at ss -40 C, rows 0, 2, 4, 6):
delays within 0.37 %, transitions within 0.8 %, as the earlier max step of transition / 4 at trtol=1
(0.52 %, 0.75 %), in 0.43x (dot_dom_1) and 0.66x (xor2_4) of its ngspice time: that max step held every
step of a long input ramp to a fraction of the fast output edge it leads to.
reports/calibration.md gives the error against a run with a 4x finer max step."""
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from exs import jobs, models, sim, tools
from exs.char import leakage

RAMP_FRACTION = 0.6      # (80 - 20) % of a linear ramp
T0_PS = 200.0            # first edge starts here (after the operating point)
# far tighter truncation-error control than ngspice's defaults (trtol 7, reltol 1e-3): steps go where
# nodes move, so the max step can stay coarse during long input ramps and rests
TRAN_OPTIONS = "trtol=0.1 reltol=1e-4"
STEP_DIV = 0.25         # max step = expected output transition / STEP_DIV
QUIET_PS = 100.0        # settle after the ramp of a quiet edge (one that switches no output)


def ramp_ps(slew_ns: float) -> float:
    return slew_ns * 1000.0 / RAMP_FRACTION


@dataclass
class Point:
    slew_ns: float                 # input transition (20-80 %)
    loads_pf: dict[str, float]     # output -> load
    tmax_ps: float                 # transient max step
    settle_ps: float               # time after the ramp before the next edge
    quiet: frozenset = frozenset()  # walk edges (1-based) that switch no output: QUIET_PS after the ramp

    @property
    def window_ps(self) -> float:
        return ramp_ps(self.slew_ns) + self.settle_ps

    def window(self, k: int) -> float:
        """The window of walk edge k: its ramp and settle time."""
        return ramp_ps(self.slew_ns) + QUIET_PS if k in self.quiet else self.window_ps

    def edge_start(self, k: int) -> float:
        """Start (ps) of the ramp of walk edge k (1-based)."""
        if not self.quiet:
            return T0_PS + (k - 1) * self.window_ps
        return T0_PS + sum(self.window(j) for j in range(1, k))

    def stop_ps(self, n_edges: int) -> float:
        return self.edge_start(n_edges + 1)


@dataclass
class Session:
    cell: str
    netlist: Path
    corner: object                 # exs.sim.Corner
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]
    vectors: list[tuple[int, ...]]
    points: list[Point]
    leakage_states: list[tuple[int, ...]] = field(default_factory=list)
    reduced_models: bool = True    # exs.models (False: the kit's full combined library)
    nodeset: dict = field(default_factory=dict)   # node (an output, or xdut.<node>) -> volts: the operating points' first guess


def _src(p: str) -> str:
    return f"VIN_{p}"


def _pwl(s: Session, pt: Point, i: int) -> str:
    vdd, ramp = s.corner.vdd, ramp_ps(pt.slew_ns)
    bits = [v[i] for v in s.vectors]
    pts = [(0.0, bits[0] * vdd)]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            t0 = pt.edge_start(k)
            pts += [(t0, bits[k - 1] * vdd), (t0 + ramp, bits[k] * vdd)]
    return " ".join(f"{t * 1e-12:.6e} {v:.6g}" for t, v in pts)


def deck(s: Session) -> str:
    c = s.corner
    lines = [f"* {s.cell} at {c.section} {c.temp} C {c.vdd} V: {len(s.points)} points, "
             f"{len(s.leakage_states)} leakage states",
             f".lib {models.path(c.section) if s.reduced_models else tools.kit_file(sim.MODEL_LIB)} {c.section}",
             f".include {Path(s.netlist).resolve()}",
             f".temp {c.temp}",
             f"VPWR VPWR 0 {c.vdd}", "VGND VGND 0 0", f"VPB VPB 0 {c.vdd}", "VNB VNB 0 0"]
    lines += [f"{_src(p)} {p} 0 PWL(0 0 1 0)" for p in s.inputs]
    lines += [f"CL_{o} {o} 0 1f" for o in s.outputs]
    lines.append(f"XDUT {' '.join(s.inputs + sim.POWER + s.outputs)} {s.cell}")
    if s.nodeset:
        lines.append(".nodeset " + " ".join(f"v({o})={v:g}" for o, v in s.nodeset.items()))
    lines += [".control", "set wr_singlescale", "option numdgt=12"] + ([f"option {TRAN_OPTIONS}"] if TRAN_OPTIONS else [])
    n_edges = len(s.vectors) - 1
    cols = " ".join([f"v({p})" for p in s.inputs + s.outputs] + ["i(VPWR)"] + [f"i({_src(p)})" for p in s.inputs])
    for k, pt in enumerate(s.points):
        for i, p in enumerate(s.inputs):
            lines.append(f"alter @{_src(p)}[pwl] = [ {_pwl(s, pt, i)} ]")
        for o in s.outputs:
            lines.append(f"alter CL_{o} = {pt.loads_pf[o] * 1e-12:.6e}")
        tm = f"{pt.tmax_ps * 1e-12:.6e}"
        lines += [f"tran {tm} {pt.stop_ps(n_edges) * 1e-12:.6e} 0 {tm}", f"wrdata p{k}.txt {cols}", "destroy all"]
    if s.leakage_states:
        lines += leakage.setup_lines()       # pA currents: exs.char.leakage
        for k, st in enumerate(s.leakage_states):
            for p, b in zip(s.inputs, st):
                lines.append(f"alter @{_src(p)}[pwl] = [ 0 {b * c.vdd:g} 1 {b * c.vdd:g} ]")
            lines += leakage.op_lines(k, ["i(VPWR)", "i(VPB)"] + [f"i({_src(p)})" for p in s.inputs]
                                      + [f"v({o})" for o in s.outputs])
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


@dataclass
class Waves:
    t: np.ndarray                  # ps
    v: dict[str, np.ndarray]       # pin -> volts
    i_vpwr: np.ndarray             # A, into the + terminal of VPWR (negative when it delivers)
    i_in: dict[str, np.ndarray]    # input -> A, into the + terminal of its source


def run(s: Session, work: Path) -> tuple[list[Waves], str, float]:
    """Run the session in work/ (waiting for a free slot of exs.jobs); return the waveforms of each
    point, the ngspice log and the seconds ngspice ran."""
    work.mkdir(parents=True, exist_ok=True)
    for f in work.glob("p*.txt"):
        f.unlink()
    sim.write_spiceinit(work)    # one thread per ngspice: the pool runs many at once
    (work / "deck.spice").write_text(deck(s))
    with jobs.slot():
        t0 = time.monotonic()
        log = tools.run(["ngspice", "-b", "deck.spice"], work, "ngspice.log", env={"OMP_NUM_THREADS": "1"})
        seconds = time.monotonic() - t0
    waves = []
    pins = s.inputs + s.outputs
    for k in range(len(s.points)):
        f = work / f"p{k}.txt"
        if not f.is_file():
            raise tools.ToolError(f"{s.cell}: ngspice wrote no {f.name} in {work}, see ngspice.log")
        d = np.loadtxt(f, ndmin=2)
        if d.shape[1] != 1 + len(pins) + 1 + len(s.inputs):
            raise tools.ToolError(f"{f}: {d.shape[1]} columns")
        t = d[:, 0] * 1e12
        waves.append(Waves(t, {p: d[:, 1 + j] for j, p in enumerate(pins)}, d[:, 1 + len(pins)],
                           {p: d[:, 2 + len(pins) + j] for j, p in enumerate(s.inputs)}))
    return waves, log, seconds


def window(w: Waves, t0: float, t1: float) -> Waves:
    """The part of w between t0 and t1 (ps), with the end points interpolated in."""
    inside = (w.t > t0) & (w.t < t1)
    t = np.concatenate(([t0], w.t[inside], [t1]))

    def cut(a):
        return np.concatenate(([np.interp(t0, w.t, a)], a[inside], [np.interp(t1, w.t, a)]))

    return Waves(t, {p: cut(a) for p, a in w.v.items()}, cut(w.i_vpwr), {p: cut(a) for p, a in w.i_in.items()})
