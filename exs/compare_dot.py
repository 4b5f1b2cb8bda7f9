"""reports/compare_dot.md: each dynamic dot cell beside hd a21o_1 / a21o_2 (G = GI | PI & GJ) and
a21o + and2 (G and P), all Magic-extracted with R and C the same way (ours: exs.extract.extract; the
kit's: exs.extract.extract_kit from the kit GDS) and driven by the same benches.

python -m exs.compare_dot [--corners LIST] [--out FILE]

Bench (one ngspice transient per cell and corner, exs.margin.simulate): for every tree vector
(exs.dynamic.evaluations; the kit cells get the same data vectors) the inputs rise one at a time in
tree order (exs.margin.up; a domino cell twice: data before CLK rises, and data while it is high) and
return to zero in tree order
(exs.margin.down; the kit cells: all together), input ramps sim.SLEW_PS, sim.LOAD_FF on every output.
  evaluation delay   50 % of the input edge that made the output rise to 50 % of the output
  precharge delay    50 % of the first input edge of the return to zero (CLK for domino, the
                     precharge inputs for the even cell) to 50 % of the output falling; for the
                     static kit cells this is their fall delay on the return to zero
  energy             drawn from VDD over the rise phase (evaluate) and over the return to zero (precharge),
                     mean over the cycles: by VPWR and VPB, and by every input (the clock included) as if a
                     CMOS gate drove it (VDD times the charge pushed into the pin)
  leakage            power delivered by all sources in a DC operating point (exs.char.leakage's options),
                     in the evaluated states (mean; CLK high for domino) and the all-low (precharged)
                     state, dynamic nodes set (.nodeset) to the level the tree leaves them at
  area               the areaid.standardc box of the GDS
"""
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from exs import cli, dynamic, extract, margin, models, paths, report, sim, tools
from exs.char import leakage as leakmod
from exs.char.delay import crossings

CORNERS = ("tt_027C_1v80", "ss_125C_1v60", "ff_n40C_1v95")
OUT = paths.REPORTS / "compare_dot.md"
A21O = {"B1": "GI", "A1": "PI", "A2": "GJ"}   # kit pin -> our pin
AND2 = {"A": "PI", "B": "PJ"}


@dataclass(frozen=True)
class Part:
    """One cell of a row: its netlist, its dynamic form (static for kit cells) and pin names."""
    cell: str
    form: str
    netlist: Path
    pins: dict[str, str]      # its pin -> our pin name (identity for ours)
    outputs: dict[str, str]   # its output -> ours
    gds: Path


@dataclass(frozen=True)
class Row:
    name: str
    parts: tuple[Part, ...]


def kit_part(kit: str, pins: dict[str, str], output: str) -> Part:
    return Part(f"sky130_fd_sc_hd__{kit}", "static", extract.extract_kit(f"sky130_fd_sc_hd__{kit}", "rc"),
                pins, {"X": output}, tools.kit_file(tools.HD_GDS))


def kit_rows() -> list[Row]:
    return [Row("hd a21o_1", (kit_part("a21o_1", A21O, "G"),)),
            Row("hd a21o_2", (kit_part("a21o_2", A21O, "G"),)),
            Row("hd a21o_1 + and2_1", (kit_part("a21o_1", A21O, "G"), kit_part("and2_1", AND2, "P"))),
            Row("hd a21o_2 + and2_2", (kit_part("a21o_2", A21O, "G"), kit_part("and2_2", AND2, "P")))]


def own_rows() -> list[Row]:
    out = []
    for c in margin.dynamic_cells():
        n = c.load()
        out.append(Row(c.name, (Part(c.name, c.form, c.netlist, {p: p for p in n.inputs},
                                     {o: o for o in n.outputs}, paths.gds(c.name)),)))
    return out


# ---------------------------------------------------------------- the bench


def _vectors(part: Part) -> list[dict[str, int]]:
    """The tree vectors on a part's pins (our names); a kit cell gets the data vectors of its pins."""
    if part.form != "static":
        return dynamic.evaluations(part.form, tuple(part.pins.values()))
    full = dynamic.evaluations("d3l", dynamic.EVALUATE)
    return [dict(t) for t in dict.fromkeys(tuple((p, v[p]) for p in part.pins.values()) for v in full)]


def _cycles(part: Part, n: margin.Netlist, corner: sim.Corner):
    """A stimulus of every tree vector (rise, rest, return to zero, rest) and the marks to measure it."""
    ours = {v: k for k, v in part.pins.items()}
    s, marks = margin.Stim(n.inputs, corner.vdd), []
    form = part.form if part.form != "static" else "d3l"
    vecs = _vectors(part)
    half = s.ramp / 2
    for v, last in ((v, last) for v in vecs for last in ((True, False) if form == "domino" else (True,))):
        t_up, edges = s.t, []
        for step in margin.up(form, v, clock_last=last):
            edges.append((s.t + half, next(iter(step))))
            s.set({ours[p]: b for p, b in step.items()})
        t_down = s.t
        first = None
        for ch, lead in margin.down(form, v):
            if ch and first is None:
                t = min(lead.get(p, 0.0) for p in ch)
                lead_pins = [p for p in ch if lead.get(p, 0.0) == t]
                first = (s.t + t + half, lead_pins[0] if len(lead_pins) == 1 else "together")
            s.set({ours[p]: b for p, b in ch.items()}, lead={ours[p]: x for p, x in lead.items()})
        marks.append({"vector": v, "up": (t_up, t_down), "down": (t_down, s.t), "edges": edges,
                      "first_down": first})
    return s, marks


def _energy_fj(r: margin.Run, t0: float, t1: float) -> float:
    m = (r.t >= t0) & (r.t <= t1)
    return float(np.trapezoid(r.power[m], r.t[m] * 1e-12)) * 1e15


def _states(part: Part, n: margin.Netlist) -> list[tuple[dict[str, int], dict[str, int]]]:
    """(input levels by its pin, expected outputs by its pin): each tree vector evaluated (CLK high for
    domino), then the all-low (precharged) state."""
    ours = {v: k for k, v in part.pins.items()}
    out = []
    for v in _vectors(part):
        lv = dict.fromkeys(n.inputs, 0) | {ours[p]: b for p, b in v.items()}
        if part.form == "domino":
            lv[ours[dynamic.CLOCK]] = 1
        out.append((lv, {t: margin.value(o, v) for t, o in part.outputs.items()}))
    return out + [(dict.fromkeys(n.inputs, 0), dict.fromkeys(part.outputs, 0))]


def leakage(part: Part, n: margin.Netlist, c: sim.Corner, work: Path) -> dict[str, list[float]]:
    """nW per state from DC operating points (exs.char.leakage: its options, parse and level check). A held
    dynamic node has a second solution, so its level is set (.nodeset) to where the tree leaves it; ngspice
    applies a nodeset to its first operating point only, so each state is one ngspice run."""
    dyn = part.form != "static"
    text, probes, _ = n.instrumented() if dyn else (n.text(), {}, {})
    nw = []
    for k, (levels, exp) in enumerate(_states(part, n)):
        d = work / f"op{k}"
        d.mkdir(parents=True, exist_ok=True)
        (d / "dut.spice").write_text(text)
        lines = [f"* {part.cell} leakage at {c.name}", f".lib {models.path(c.section)} {c.section}",
                 f".include {(d / 'dut.spice').resolve()}", f".temp {c.temp}",
                 f"VPWR VPWR 0 {c.vdd}", "VGND VGND 0 0", f"VPB VPB 0 {c.vdd}", "VNB VNB 0 0"]
        lines += [f"VIN_{p} {p} 0 {b * c.vdd:g}" for p, b in levels.items()]
        lines += [f"CL{o} {o} 0 {sim.LOAD_FF}f" for o in n.outputs]
        lines.append(f"XDUT {' '.join(n.ports)} {part.cell}")
        lines += [f".nodeset v(xdut.{probes[o]})={(1 - exp[o]) * c.vdd:g}" for o in probes]
        lines += [".control", *leakmod.setup_lines(),
                  *leakmod.op_lines(0, ["i(VPWR)", "i(VPB)"] + [f"i(VIN_{p})" for p in n.inputs]
                                    + [f"v({o})" for o in n.outputs]), "quit", ".endc", ".end"]
        sim.write_spiceinit(d)
        (d / "deck.spice").write_text("\n".join(lines) + "\n")
        log = tools.run(["ngspice", "-b", "deck.spice"], d, "ngspice.log", env={"OMP_NUM_THREADS": "1"})
        leakmod.check_levels(log, [exp], c.vdd, f"{part.cell} {c.name}")
        nw += leakmod.parse(log, 1, tuple(n.inputs), c.vdd, [tuple(levels.values())])
    return {"evaluated": nw[:-1], "precharged": nw[-1:]}


def bench(part: Part, corner: str, work: Path) -> dict:
    """Delays (ps) per output and vector, energy (fJ) per vector and phase, leakage (nW) per state."""
    c = sim.CORNERS[corner]
    n = margin.load_netlist(part.netlist, part.cell)
    text = n.text()
    s, marks = _cycles(part, n, c)
    r = margin.simulate(text, part.cell, c, s, {}, {}, work / "delay", power=True)
    delays, energy = [], []
    for mk in marks:
        (u0, u1), (d0, d1) = mk["up"], mk["down"]
        energy.append({"evaluate": _energy_fj(r, u0, u1), "precharge": _energy_fj(r, d0, d1)})
        for theirs, o in part.outputs.items():
            if not margin.value(o, mk["vector"]):
                continue
            w = r.v[theirs]
            for (a, b), rising in (((u0, u1), True), ((d0, d1), False)):
                m = (r.t >= a) & (r.t <= b)
                t50 = crossings(r.t[m], w[m], c.vdd / 2, rising)
                end = w[m][-1]
                if len(t50) == 0 or abs(end - (c.vdd if rising else 0.0)) > sim.LEVEL_TOL * c.vdd:
                    raise tools.ToolError(f"{part.cell} {corner}: {theirs} did not {'rise' if rising else 'fall'} "
                                          f"for {mk['vector']}, see {work}")
                trig, pin = max(e for e in mk["edges"] if e[0] < t50[-1]) if rising else mk["first_down"]
                delays.append({"output": o, "vector": mk["vector"], "phase": "evaluate" if rising else "precharge",
                               "input": pin, "delay_ps": float(t50[-1] - trig)})
    leak = leakage(part, n, c, work / "leak")
    return {"delays": delays, "energy": energy, "leakage": leak}


def measure(rows: list[Row], corners: list[str], progress=print) -> dict:
    """{row name: {corner: [bench of each part]}}; every (part, corner) in a bounded pool."""
    t0, jobs = time.monotonic(), {}
    with ThreadPoolExecutor(max_workers=len(os.sched_getaffinity(0))) as pool:
        for row in rows:
            for corner in corners:
                for part in row.parts:
                    key = (part.cell, corner)
                    if key not in jobs:
                        jobs[key] = pool.submit(bench, part, corner, paths.build_dir("compare_dot", part.cell) / corner)
        area = {p.cell: report.geometry(p.gds, p.cell)["area_um2"] for row in rows for p in row.parts}
        done = {}
        for key, f in jobs.items():
            done[key] = f.result() | {"area_um2": area[key[0]]}
            progress(f"{key[0]} {key[1]}: {time.monotonic() - t0:.0f} s")
    return {row.name: {corner: [done[(p.cell, corner)] for p in row.parts] for corner in corners} for row in rows}


# ---------------------------------------------------------------- the table


def combine(benches: list[dict]) -> dict:
    """One row's figures from its parts (energies and leakage add, delays per output)."""
    d = [x for b in benches for x in b["delays"]]

    def worst(o, phase):
        xs = [x for x in d if x["output"] == o and x["phase"] == phase]
        return max(xs, key=lambda x: x["delay_ps"]) if xs else None

    def mean_sum(key, sub):
        return sum(float(np.mean([e[sub] for e in b[key]])) for b in benches)

    return {"area_um2": sum(b["area_um2"] for b in benches),
            "outputs": sorted({x["output"] for x in d}),
            "eval_ps": {o: worst(o, "evaluate") for o in ("G", "P")},
            "pre_ps": {o: worst(o, "precharge") for o in ("G", "P")},
            "e_eval_fj": mean_sum("energy", "evaluate"), "e_pre_fj": mean_sum("energy", "precharge"),
            "leak_eval_nw": sum(float(np.mean(b["leakage"]["evaluated"])) for b in benches),
            "leak_pre_nw": sum(float(np.mean(b["leakage"]["precharged"])) for b in benches)}


def _f(x, fmt="{:.0f}"):
    return "-" if x is None else fmt.format(x)


def _arc(x) -> str:
    """'211 (CLK)': the worst delay and the input (our pin name) whose edge started it."""
    return "-" if x is None else f"{x['delay_ps']:.0f} ({x['input']})"


def render(results: dict, forms: dict[str, str]) -> str:
    lines = ["# Dynamic dot cells beside hd a21o and a21o + and2", "",
             "Written by `python -m exs.compare_dot` (exs/compare_dot.py); every number is measured by the "
             "same ngspice bench on Magic-extracted R+C netlists (ours from our GDS, the kit's from the kit GDS). "
             f"Input ramps {sim.SLEW_PS:g} ps (20-80 %), {sim.LOAD_FF:g} fF on every output. Pins: a21o B1 = GI, "
             "A1 = PI, A2 = GJ, X = G; and2 A = PI, B = PJ, X = P.", "",
             "- *eval*: worst over the tree vectors of the 50 %-50 % delay from the input edge that raised the "
             "output (that input in brackets); a domino cell is run twice per vector, data settling before CLK "
             "rises and data arriving while it is high.",
             "- *pre*: worst delay from the first falling input of the return to zero (CLK, or the precharge inputs) "
             "to the output falling; for the static kit cells it is their fall delay when all inputs return to zero "
             "together.",
             "- *E eval*, *E pre*: energy drawn from VDD in the rise phase and in the return to zero, mean over the "
             "runs (each tree vector is one cycle; a domino cell's two runs per vector both count): VPWR and VPB, "
             "plus every input pin (the clock included) as if a CMOS gate drove it, i.e. VDD times the charge "
             "pushed into the pin.",
             "- *leak*: power delivered by all sources in a DC operating point, mean over the evaluated states, "
             "and in the all-low (precharged) state. These models leak far less than the kit's Liberty figures: "
             "compare leakage only within this table.",
             "- Gains in the reference paper are whole-tree claims (clock distribution, precharge paths); a "
             "cell-level table does not test them.", ""]
    for corner in CORNERS:
        if not any(corner in r for r in results.values()):
            continue
        lines += [f"## {corner}", "",
                  "| cell | form | area (um2) | G eval (ps) | G pre (ps) | P eval (ps) | P pre (ps) | E eval (fJ) "
                  "| E pre (fJ) | E cycle (fJ) | leak eval (pW) | leak pre (pW) |",
                  "|---|---|--:|--:|--:|--:|--:|--:|--:|--:|--:|--:|"]
        for name, r in results.items():
            if corner not in r:
                continue
            x = combine(r[corner])
            lines.append(f"| {name} | {forms.get(name, 'static')} | {x['area_um2']:.2f} "
                         f"| {_arc(x['eval_ps']['G'])} | {_arc(x['pre_ps']['G'])} | {_arc(x['eval_ps']['P'])} "
                         f"| {_arc(x['pre_ps']['P'])} | {x['e_eval_fj']:.1f} | {x['e_pre_fj']:.1f} "
                         f"| {x['e_eval_fj'] + x['e_pre_fj']:.1f} | {x['leak_eval_nw'] * 1e3:.1f} | {x['leak_pre_nw'] * 1e3:.1f} |")
        lines.append("")
    return "\n".join(lines)


def main(argv=None) -> int:
    ap = cli.parser("compare_dot", __doc__)
    ap.add_argument("--corners", type=sim.corner_names, default=",".join(CORNERS))
    ap.add_argument("--out", type=cli.out_file, default=OUT)
    a = ap.parse_args(argv)
    rows = own_rows() + kit_rows()
    results = measure(rows, a.corners)
    forms = {r.name: r.parts[0].form for r in rows}
    a.out.write_text(render(results, forms))
    print(a.out)
    return 0


if __name__ == "__main__":
    sys.exit(cli.run("compare_dot", main, sys.argv[1:]))
