"""Proof of a cell, simulation step: every vector and every single-input arc of an extracted
netlist in one ngspice transient per corner, judged against the cell's Verilog model."""
import json
import re
import shutil
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from exs import cli, describe, dynamic, paths, tools


@dataclass(frozen=True)
class Corner:
    name: str
    section: str  # section of libs.tech/combined/sky130.lib.spice
    temp: float   # degrees C
    vdd: float    # volts


CORNERS = {c.name: c for c in (
    Corner("tt_027C_1v80", "tt", 27, 1.80),
    Corner("ss_n40C_1v60", "ss", -40, 1.60),
    Corner("ss_125C_1v60", "ss", 125, 1.60),
    Corner("ff_n40C_1v95", "ff", -40, 1.95),
    Corner("ff_125C_1v95", "ff", 125, 1.95),
    Corner("tt_n40C_1v80", "tt", -40, 1.80),
    Corner("tt_125C_1v80", "tt", 125, 1.80),
    Corner("sf_027C_1v80", "sf", 27, 1.80),
    Corner("fs_027C_1v80", "fs", 27, 1.80),
)}
CI_CORNERS = ("tt_027C_1v80", "ss_n40C_1v60", "ss_125C_1v60")

LEVEL_TOL = 0.10       # an output level is right only within this fraction of VDD of its rail
SLEW_PS = 100.0        # input transition, 20-80 % (hd Liberty convention)
LOAD_FF = 5.0          # capacitance on every output
PERIOD_PS = 1000.0     # time per vector; outputs are sampled SAMPLE_PS before its end (slowest arc in CI:
                       # dot_dom_1 CLK -> G at ss -40 C, 600 ps)
SAMPLE_PS = 20.0
# the transient's steps: truncation-error control (TRAN_OPTIONS) places them where nodes move, under a max
# step of MAX_STEP_PS. Every arc's delay and transition within 0.5 % of a 1 ps step at ngspice's defaults
# (xor2_4 tt 0.47 %, ss -40 C 0.15 %; dot_dom_1 ss -40 C 0.07 %, dot_oee_1 tt 0.14 %), in 0.23-0.32x its
# time, half that of the earlier 2 ps step at the defaults (within 0.06 %: the step bounded every run)
MAX_STEP_PS = 5.0
TRAN_OPTIONS = "trtol=0.1"
POWER = ("VGND", "VNB", "VPB", "VPWR")
MODEL_LIB = "libs.tech/combined/sky130.lib.spice"
KIT_SPICE = tools.HD_SPICE
KIT_VERILOG = (f"{tools.HD}/verilog/primitives.v", f"{tools.HD}/verilog/sky130_fd_sc_hd.v")


@dataclass(frozen=True)
class Pins:
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]


@dataclass(frozen=True)
class Model:
    """Verilog sources and defines that compile a cell's functional model."""
    sources: tuple[Path, ...]
    defines: tuple[str, ...] = ()


def own_model(cell: str) -> Model:
    return Model((paths.VERILOG / f"{cell}.v",))


def kit_model() -> Model:
    return Model(tuple(tools.kit_file(f) for f in KIT_VERILOG), ("FUNCTIONAL", "UNIT_DELAY="))


# ---------------------------------------------------------------- vectors


def vectors(n_inputs: int) -> list[tuple[int, ...]]:
    """Eulerian circuit of the directed n-cube from all-zeros: every combination is visited and every
    input rises and falls under every combination of the others (n * 2**n transitions)."""
    if n_inputs < 1:
        raise ValueError("a cell needs at least one input")
    unused = {v: list(range(n_inputs)) for v in range(2 ** n_inputs)}
    stack, walk = [0], []
    while stack:  # Hierholzer
        v = stack[-1]
        if unused[v]:
            stack.append(v ^ (1 << unused[v].pop()))
        else:
            walk.append(stack.pop())
    return [tuple((v >> (n_inputs - 1 - i)) & 1 for i in range(n_inputs)) for v in reversed(walk)]


def walk(cell: str, inputs: tuple[str, ...]) -> list[tuple[int, ...]]:
    """The input steps of a cell: its dynamic form's tree discipline (exs.dynamic) if cells/ describes it
    as dynamic, else every transition under every side state (kit cells included)."""
    form = describe.form_of(cell)
    return vectors(len(inputs)) if form == "static" else dynamic.sequence(form, inputs)


def pins(netlist: Path, cell: str) -> Pins:
    """Inputs and outputs from the .subckt line: inputs, VGND VNB VPB VPWR, outputs."""
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.M | re.I)
    if m is None:
        raise tools.ToolError(f"no .subckt {cell} in {netlist}")
    ports = [p for p in m.group(1).split() if "=" not in p]
    for i in range(len(ports) - 3):
        if tuple(ports[i:i + 4]) == POWER:
            return Pins(tuple(ports[:i]), tuple(ports[i + 4:]))
    raise tools.ToolError(f"{cell} ports {ports} lack the CDL order inputs, {' '.join(POWER)}, outputs")


# ---------------------------------------------------------------- expected levels (Verilog)


def _testbench(cell: str, pins_: Pins, vecs: list[tuple[int, ...]]) -> str:
    conn = ", ".join(f".{p}({p})" for p in pins_.inputs + pins_.outputs)
    fmt = "%b" * len(pins_.outputs)
    steps = []
    for v in vecs:
        sets = " ".join(f"{p} = {b};" for p, b in zip(pins_.inputs, v))
        steps.append(f"    {sets} #5 $display(\"V {fmt}\", {', '.join(pins_.outputs)}); #5;")
    return (f"`timescale 1ns/1ps\nmodule exs_tb;\n  reg {', '.join(pins_.inputs)};\n"
            f"  wire {', '.join(pins_.outputs)};\n  {cell} dut ({conn});\n  initial begin\n"
            + "\n".join(steps) + "\n    $finish;\n  end\nendmodule\n")


def expected(cell: str, vecs: list[tuple[int, ...]], pins_: Pins, model: Model | None = None,
             work: Path | None = None) -> list[dict[str, int]]:
    """Output levels of the Verilog model (iverilog + vvp) for each vector."""
    model = model or own_model(cell)
    work = work or paths.build_dir("sim", cell)
    work.mkdir(parents=True, exist_ok=True)
    run = Path(tempfile.mkdtemp(prefix="model-", dir=work))     # its own: tests of two corners share work
    (run / "tb.v").write_text(_testbench(cell, pins_, vecs))
    cmd = ["iverilog", "-g2012", "-s", "exs_tb", "-o", "tb.vvp"]
    cmd += [f"-D{d}" for d in model.defines] + [str(s) for s in model.sources] + ["tb.v"]
    tools.run(cmd, run, "iverilog.log")
    rows = [ln.split()[1] for ln in tools.run(["vvp", "-n", "tb.vvp"], run, "vvp.log").splitlines()
            if ln.startswith("V ")]
    if len(rows) != len(vecs) or any(set(r) - {"0", "1"} for r in rows):
        raise tools.ToolError(f"{cell} model gave {rows} for {len(vecs)} vectors (x/z or missing), see {run}")
    shutil.rmtree(run)
    return [dict(zip(pins_.outputs, map(int, r))) for r in rows]


# ---------------------------------------------------------------- deck and waveforms


def _pwl(bits: list[int], vdd: float, ramp_ps: float) -> str:
    pts = [(0.0, bits[0] * vdd)]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            t0 = k * PERIOD_PS
            pts += [(t0, bits[k - 1] * vdd), (t0 + ramp_ps, bits[k] * vdd)]
    return " ".join(f"{t:g}p {v:g}" for t, v in pts)


def _deck(cell: str, netlist: Path, corner: Corner, pins_: Pins, vecs, load_ff: float, slew_ps: float) -> str:
    ramp = slew_ps / 0.6  # 0-100 % of a linear ramp whose 20-80 % is slew_ps
    from exs import models     # its MOSFET part: loads in 0.1 s, same waveforms
    lines = [f"* {cell} at {corner.name}: {len(vecs)} vectors, slew {slew_ps} ps, load {load_ff} fF",
             f".lib {models.path(corner.section)} {corner.section}",
             f".include {Path(netlist).resolve()}",
             f".temp {corner.temp}",
             f"VPWR VPWR 0 {corner.vdd}", "VGND VGND 0 0", f"VPB VPB 0 {corner.vdd}", "VNB VNB 0 0"]
    for i, p in enumerate(pins_.inputs):
        lines.append(f"V{p} {p} 0 PWL({_pwl([v[i] for v in vecs], corner.vdd, ramp)})")
    for p in pins_.outputs:
        lines.append(f"CL{p} {p} 0 {load_ff}f")
    ports = pins_.inputs + POWER + pins_.outputs
    nodes = " ".join(f"v({p})" for p in pins_.inputs + pins_.outputs)
    lines += [f"XDUT {' '.join(ports)} {cell}", ".control", "set wr_singlescale", "set wr_vecnames",
              "option numdgt=9", f"option {TRAN_OPTIONS}", f"tran 1p {len(vecs) * PERIOD_PS:g}p 0 {MAX_STEP_PS:g}p",
              f"wrdata wave.txt {nodes}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_deck(work: Path, deck: str, names, header: bool = False, timeout: int = 1800) -> dict[str, np.ndarray]:
    """Write work/deck.spice (and its .spiceinit), run ngspice on it, and read the wrdata file wave.txt it
    writes, one column per name: {'t': time in ps, name: column}. header: the deck sets wr_vecnames."""
    work.mkdir(parents=True, exist_ok=True)
    write_spiceinit(work)
    (work / "deck.spice").write_text(deck)
    wave = work / "wave.txt"
    wave.unlink(missing_ok=True)
    tools.run(["ngspice", "-b", "deck.spice"], work, "ngspice.log", env={"OMP_NUM_THREADS": "1"}, timeout=timeout)
    if not wave.is_file():
        raise tools.ToolError(f"ngspice wrote no waveform in {work}, see ngspice.log")
    data = np.loadtxt(wave, skiprows=1 if header else 0, ndmin=2)
    if data.shape[1] != len(names) + 1:
        raise tools.ToolError(f"{wave}: {data.shape[1]} columns, expected {len(names) + 1}")
    return {"t": data[:, 0] * 1e12, **{n: data[:, i + 1] for i, n in enumerate(names)}}


def _crossings(t: np.ndarray, v: np.ndarray, level: float, rising: bool) -> np.ndarray:
    """Times (interpolated) where v crosses level in the given direction."""
    a, b = v[:-1] - level, v[1:] - level
    idx = np.nonzero((a < 0) & (b >= 0) if rising else (a > 0) & (b <= 0))[0]
    return t[idx] + (t[idx + 1] - t[idx]) * a[idx] / (a[idx] - b[idx])


# ---------------------------------------------------------------- judging and arcs


def judge(levels: list[dict[str, float]], expect: list[dict[str, int]], vdd: float) -> list[bool]:
    """Per vector: every output within LEVEL_TOL * vdd of its expected rail."""
    return [all(abs(lv[o] - e[o] * vdd) <= LEVEL_TOL * vdd for o in e) for lv, e in zip(levels, expect)]


def _window(w: dict, k: int) -> dict:
    sel = (w["t"] >= k * PERIOD_PS) & (w["t"] <= (k + 1) * PERIOD_PS)
    return {n: a[sel] for n, a in w.items()}


def _arc(w: dict, k: int, src: str, out: str, rise_in: bool, rise_out: bool, vdd: float) -> dict:
    """50-50 delay and 20-80 transition (ps) of out after src switches into vector k; None if absent."""
    win = _window(w, k)
    t_in = _crossings(win["t"], win[src], vdd / 2, rise_in)
    t_out = _crossings(win["t"], win[out], vdd / 2, rise_out)
    if len(t_in) == 0 or len(t_out) == 0:
        return {"delay_ps": None, "transition_ps": None}
    t50 = t_out[-1]  # the settling crossing: a glitch before it counts into the delay
    lo, hi = (0.2, 0.8) if rise_out else (0.8, 0.2)
    before = _crossings(win["t"], win[out], lo * vdd, rise_out)
    after = _crossings(win["t"], win[out], hi * vdd, rise_out)
    before, after = before[before <= t50], after[after >= t50]
    tr = float(after[0] - before[-1]) if len(before) and len(after) else None
    return {"delay_ps": float(t50 - t_in[0]), "transition_ps": tr}


def arcs(w: dict, vecs, expect, pins_: Pins, vdd: float) -> list[dict]:
    """Every single-input transition and each output the model says switches with it."""
    out = []
    for k in range(1, len(vecs)):
        i = next(j for j in range(len(pins_.inputs)) if vecs[k][j] != vecs[k - 1][j])
        src, rise_in = pins_.inputs[i], bool(vecs[k][i])
        when = {p: vecs[k][j] for j, p in enumerate(pins_.inputs) if j != i}
        for o in pins_.outputs:
            if expect[k][o] != expect[k - 1][o]:
                rise_out = bool(expect[k][o])
                out.append({"vector": k, "input": src, "input_dir": "rise" if rise_in else "fall",
                            "output": o, "output_dir": "rise" if rise_out else "fall", "when": when,
                            **_arc(w, k, src, o, rise_in, rise_out, vdd)})
    return out


# ---------------------------------------------------------------- one corner, many corners


def write_spiceinit(work: Path) -> None:
    """The kit's spinit (read in place), one thread per ngspice (with more ngspice processes than
    cores, ngspice's second thread made each run 10-40x slower, measured with taskset on 2 cores) and
    the KLU solver (a D3L grid row: 8.3 s -> 7.0 s, waveforms equal to 6e-14 V on the same time points)."""
    (work / ".spiceinit").write_text("set num_threads=1\noption klu\n"
                                     + tools.kit_file("libs.tech/combined/spinit").read_text())


def simulate(cell: str, netlist: Path, corner: str, load_ff: float = LOAD_FF, slew_ps: float = SLEW_PS,
             model: Model | None = None, rename: dict[str, str] | None = None,
             out_dir: Path | None = None) -> dict:
    """One ngspice run of all vectors at one corner; writes and returns <out_dir>/<corner>.json.
    rename maps the cell's output names to ours in the result (e.g. a kit cell's COUT -> G)."""
    c = CORNERS[corner]
    out_dir = Path(out_dir) if out_dir else paths.build_dir("sim", cell)
    work = out_dir / corner
    work.mkdir(parents=True, exist_ok=True)
    p = pins(netlist, cell)
    vecs = walk(cell, p.inputs)
    expect = expected(cell, vecs, p, model, work)
    w = run_deck(work, _deck(cell, netlist, c, p, vecs, load_ff, slew_ps), p.inputs + p.outputs, header=True)
    t_sample = [(k + 1) * PERIOD_PS - SAMPLE_PS for k in range(len(vecs))]
    levels = [{o: float(np.interp(t, w["t"], w[o])) for o in p.outputs} for t in t_sample]
    result = {"cell": cell, "netlist": str(netlist), "corner": asdict(c), "slew_ps": slew_ps,
              "load_ff": load_ff, "level_tol": LEVEL_TOL, "inputs": list(p.inputs),
              "vectors": [{"inputs": dict(zip(p.inputs, v)), "expected": e, "levels": lv, "pass": ok}
                          for v, e, lv, ok in zip(vecs, expect, levels, judge(levels, expect, c.vdd))],
              "arcs": arcs(w, vecs, expect, p, c.vdd)}
    result["pass"] = all(v["pass"] for v in result["vectors"])
    result = _renamed(result, rename or {})
    (out_dir / f"{corner}.json").write_text(json.dumps(result, indent=1))
    return result


def _renamed(result: dict, rename: dict[str, str]) -> dict:
    r = lambda d: {rename.get(k, k): x for k, x in d.items()}
    for v in result["vectors"]:
        v["expected"], v["levels"] = r(v["expected"]), r(v["levels"])
    for a in result["arcs"]:
        a["output"] = rename.get(a["output"], a["output"])
    return result


# 'ci', 'all' or a comma list of corner names (the type= of the steps' --corners)
corner_names = cli.Names(CORNERS, "corners", {"ci": CI_CORNERS, "all": CORNERS})


def run_corners(cell: str, netlist: Path, corners: list[str], progress=print, **kw) -> dict[str, dict]:
    """simulate() at each corner, one ngspice process per corner, all in parallel."""
    t0, results = time.monotonic(), {}
    with ThreadPoolExecutor(max_workers=len(corners)) as pool:
        jobs = {pool.submit(simulate, cell, netlist, c, **kw): c for c in corners}
        for f in as_completed(jobs):
            r = results[jobs[f]] = f.result()
            bad = sum(not v["pass"] for v in r["vectors"])
            progress(f"{cell} {jobs[f]}: {'PASS' if r['pass'] else 'FAIL'} "
                     f"({len(r['vectors']) - bad}/{len(r['vectors'])} vectors, {len(r['arcs'])} arcs) "
                     f"{time.monotonic() - t0:.1f} s")
    return {c: results[c] for c in corners}


def run_kit(kit_cell: str, corners: list[str], rename: dict[str, str] | None = None, **kw) -> dict[str, dict]:
    """A sky130_fd_sc_hd cell from the kit spice netlist and kit Verilog model, the same way as ours."""
    return run_corners(kit_cell, tools.kit_file(KIT_SPICE), corners, model=kit_model(), rename=rename, **kw)


def main(argv=None) -> int:
    ap = cli.parser("sim", __doc__)
    ap.add_argument("cell")
    ap.add_argument("--netlist", type=cli.existing_file, help="extracted spice netlist (not with --kit)")
    ap.add_argument("--kit", action="store_true", help="a sky130_fd_sc_hd cell: kit netlist and model")
    ap.add_argument("--rename", type=cli.Pairs(), default="", help="kit output names to ours, e.g. COUT=G,SUM=P")
    ap.add_argument("--corners", type=corner_names, default="ci", help="ci, all, or a comma list of corner names")
    ap.add_argument("--slew-ps", type=cli.positive_float, default=SLEW_PS)
    ap.add_argument("--load-ff", type=cli.positive_float, default=LOAD_FF)
    a = ap.parse_args(argv)
    if not a.kit:
        cli.cells([a.cell])
    if a.kit == (a.netlist is not None):
        ap.error("give exactly one of --netlist and --kit")
    kw = {"load_ff": a.load_ff, "slew_ps": a.slew_ps}
    if a.kit:
        results = run_kit(a.cell, a.corners, a.rename, **kw)
    else:
        results = run_corners(a.cell, a.netlist, a.corners, **kw)
    return 0 if all(r["pass"] for r in results.values()) else 1


if __name__ == "__main__":
    sys.exit(cli.run("sim", main, sys.argv[1:]))
