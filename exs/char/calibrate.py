"""Calibration of the characteriser: the same benches on the Magic-extracted kit layout of
sky130_fd_sc_hd__xor2_1, on the kit's own table indices, compared with the kit's Liberty; and our
benches against themselves with a 4x finer max step. Writes reports/calibration.md.

python -m exs.char.calibrate
"""
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from exs import cli, paths, report, sim, tools
from exs.char import bench, check, hdconv, kit, run

KIT_CELL = "sky130_fd_sc_hd__xor2_1"
CORNERS = ("tt_025C_1v80", "ss_n40C_1v60")
FINER = 4
OUT = paths.REPORTS / "calibration.md"


def _ours_as_lib(r: dict) -> dict:
    """Our result as {(pin, sense): {table: 7x7 array}} plus power keyed by pin (mean over states)."""
    t, p = {}, {}
    for g in r["groups"]:
        rt, ft = r["tables"][f"{g['rise_edge']}:{g['output']}"], r["tables"][f"{g['fall_edge']}:{g['output']}"]
        t[g["pin"], g["sense"]] = {"cell_rise": np.array(rt["delay"]), "cell_fall": np.array(ft["delay"]),
                                   "rise_transition": np.array(rt["transition"]),
                                   "fall_transition": np.array(ft["transition"])}
        pp = p.setdefault(g["pin"], {"rise_power": [], "fall_power": []})
        pp["rise_power"].append(np.array(rt["energy"]))
        pp["fall_power"].append(np.array(ft["energy"]))
    return t, {k: {n: np.mean(v, axis=0) for n, v in d.items()} for k, d in p.items()}


def _stats(ours: np.ndarray, ref: np.ndarray, scale: float) -> dict:
    err = ours - ref
    rel = np.abs(err) / np.abs(ref) * 100
    return {"med_pct": float(np.median(rel)), "max_pct": float(rel.max()),
            "med_abs": float(np.median(np.abs(err)) * scale), "max_abs": float(np.abs(err).max() * scale),
            "bias_pct": float(np.median(err / np.abs(ref)) * 100)}


def compare_kit(r: dict, corner: str) -> dict:
    lib = check.parse_text("library(kit){\n" + hdconv.kit_tables(corner, KIT_CELL) + "\n}\n")
    cg = check.cells(lib)[KIT_CELL]
    ours_t, ours_p = _ours_as_lib(r)
    rows = []
    for tg in check.timing_groups(cg):
        key = (tg["pin"], tg["sense"])
        for name in check.TABLES:
            _, _, ref = tg["tables"][name]
            rows.append({"table": f"{tg['pin']}→{tg['output']} {tg['sense'].split('_')[0]} {name}",
                         "unit": "ps", **_stats(ours_t[key][name], np.asarray(ref), 1000)})
    for pg in check.power_groups(cg):
        for name in ("rise_power", "fall_power"):
            _, _, ref = pg["tables"][name]
            rows.append({"table": f"{pg['pin']}→{pg['output']} {name}", "unit": "fJ",
                         **_stats(ours_p[pg["pin"]][name], np.asarray(ref), 1000)})
    pins = []
    for p in cg.get_groups("pin"):
        if check._s(p["direction"]) != "input":
            continue
        n = check._s(p.args[0])
        for k in ("rise", "fall"):
            kv = float(p[f"{k}_capacitance"])
            ov = r["pin_capacitance"][n][k]
            pins.append({"pin": n, "kind": k, "kit_ff": kv * 1000, "ours_ff": ov * 1000, "pct": (ov / kv - 1) * 100})
    leak = []
    kit_leak = {check._s(g["when"]): float(g["value"]) for g in cg.get_groups("leakage_power")}
    for lk in r["leakage"]:
        kv = kit_leak.get(lk["when"])
        if kv is not None:
            leak.append({"when": lk["when"], "kit": kv * 1000, "ours": lk["nw"] * 1000, "pct": (lk["nw"] / kv - 1) * 100})
    return {"rows": rows, "pins": pins, "leak": leak}


def compare_self(a: dict, b: dict) -> dict:
    """Our run a against the finer run b, over all tables (delay, transition in ps; energy in fJ)."""
    out = {}
    for q, unit in (("delay", "ps"), ("transition", "ps"), ("energy", "fJ")):
        x = np.concatenate([np.ravel(a["tables"][k][q]) for k in a["tables"]])
        y = np.concatenate([np.ravel(b["tables"][k][q]) for k in b["tables"]])
        out[q] = {"unit": unit, **_stats(x, y, 1000)}
    return out


def kit_axes(corner: str) -> dict:
    lib = check.parse_text("library(kit){\n" + hdconv.kit_tables(corner, KIT_CELL) + "\n}\n")
    tg = check.timing_groups(check.cells(lib)[KIT_CELL])[0]
    return {tg["output"]: [float(x) for x in tg["tables"]["cell_rise"][1]]}


def calibrate(progress=print) -> Path:
    net = kit.netlist(KIT_CELL)
    model = sim.kit_model()
    d = paths.build_dir("char", KIT_CELL)
    jobs = []
    for c in CORNERS:
        ax = kit_axes(c)
        jobs.append((c, bench.STEP_DIV, ax, d / f"{c}.json"))
        jobs.append((c, bench.STEP_DIV * FINER, ax, d / f"{c}_finer.json"))
    t0 = time.monotonic()
    with ThreadPoolExecutor(len(jobs)) as pool:
        futs = [pool.submit(run.characterize, KIT_CELL, net, c, step_div=sd, index_2=ax, model=model, out=o)
                for c, sd, ax, o in jobs]
        res = [f.result() for f in futs]
    progress(f"calibrate: {len(jobs)} runs in {time.monotonic() - t0:.0f} s")
    data = []
    for i, c in enumerate(CORNERS):
        ours, finer = res[2 * i], res[2 * i + 1]
        data.append({"corner": c, "kit": compare_kit(ours, c), "self": compare_self(ours, finer),
                     "ngspice_s": ours["ngspice_seconds"], "finer_s": finer["ngspice_seconds"]})
    OUT.write_text(render(data, net))
    return OUT


def _f(x, nd=1):
    return f"{x:.{nd}f}"


def render(data: list[dict], net: Path) -> str:
    L = ["# Characteriser calibration", "",
         "Generated by `python -m exs.char.calibrate`; do not edit by hand.", "",
         f"The Liberty benches (`exs/char`) run on `{KIT_CELL}` extracted by Magic with R and C from",
         f"`$PDK_ROOT/sky130A/{report.KIT_GDS}` (port order from the kit spice netlist), on the kit's own",
         "index values (input transition x load), and are compared with the kit's Liberty at the same corner.",
         f"Bench settings: linear input ramp 0-100 % = transition / {bench.RAMP_FRACTION}, max step = {1 / bench.STEP_DIV:g}",
         f"expected output transitions, ngspice options `{bench.TRAN_OPTIONS}`, MOSFET models of the",
         "combined library section (`exs/models.py`), energy = VPWR energy - 1/2 C V^2 of the switching loads,",
         "pin capacitance from the input charge while the input ramps (at index_1[3], smallest load).", "",
         "Error = ours - kit. Per table: median and worst of |error| over the 49 points, in % of the kit",
         "value and in ps (fJ for power); 'bias' is the median signed error in %. The kit's internal_power",
         "has one group per related pin; ours has one per side state (`when`), compared here by their mean.", ""]
    L += ["## Summary", "",
          "The characterisation note expects about 10 % median error per table against the kit with these",
          "models (its measured fact: the kit's rise edges are 20-30 % faster than the models give). Tables",
          "whose median error is above 10 %:", ""]
    for d in data:
        worse = [r for r in d["kit"]["rows"] if r["med_pct"] > 10 and r["unit"] == "ps"]
        rise = [r for r in worse if "rise" in r["table"].split()[-1]]
        biases = ", ".join(f"{r['bias_pct']:+.0f} %" for r in rise) or "none"
        others = [f"{r['table']} {r['med_pct']:.0f} %" for r in worse if r not in rise]
        n_timing = sum(r["unit"] == "ps" for r in d["kit"]["rows"])
        L.append(f"- {d['corner']}: {len(worse)} of {n_timing} timing tables; {len(rise)} of them rise tables, "
                 f"biased slow ({biases}); " + ("others: " + "; ".join(others) if others else "no fall table."))
    rp = [r for d in data for r in d["kit"]["rows"] if r["table"].endswith("rise_power")]
    fp = [r for d in data for r in d["kit"]["rows"] if r["table"].endswith("fall_power")]
    pc = [p["pct"] for d in data for p in d["kit"]["pins"]]
    lk = [p["ours"] / p["kit"] for d in data for p in d["kit"]["leak"] if p["kit"] > 0]
    L += [f"- internal power: rise_power median error {min(r['med_pct'] for r in rp):.0f}-{max(r['med_pct'] for r in rp):.0f} % "
          f"(bias {min(r['bias_pct'] for r in rp):+.0f} to {max(r['bias_pct'] for r in rp):+.0f} %); fall_power is off by a "
          f"nearly constant {min(r['med_abs'] for r in fp):.1f}-{max(r['med_abs'] for r in fp):.1f} fJ (median), so its % error",
          "  is large where the kit value is near zero: the kit's fall energy is about -1/2 C V^2 alone, ours also",
          "  holds the charge of internal nodes that switch while the output falls.",
          f"- pin capacitance error {min(pc):+.1f} to {max(pc):+.1f} %; leakage per state ours/kit = "
          f"{min(lk):.2f} to {max(lk):.2f} (pW-level currents).", ""]
    for d in data:
        k = d["kit"]
        L += [f"## {d['corner']}", "", "| table | median % | worst % | median abs | worst abs | bias % |",
              "|---|--:|--:|--:|--:|--:|"]
        for r in k["rows"]:
            L.append(f"| {r['table']} | {_f(r['med_pct'])} | {_f(r['max_pct'])} | {_f(r['med_abs'])} {r['unit']} | "
                     f"{_f(r['max_abs'])} {r['unit']} | {r['bias_pct']:+.1f} |")
        L += ["", "| pin capacitance | kit fF | ours fF | error % |", "|---|--:|--:|--:|"]
        for p in k["pins"]:
            L.append(f"| {p['pin']} {p['kind']} | {_f(p['kit_ff'], 3)} | {_f(p['ours_ff'], 3)} | {p['pct']:+.1f} |")
        L += ["", "| leakage state | kit pW | ours pW | error % |", "|---|--:|--:|--:|"]
        for p in k["leak"]:
            L.append(f"| {p['when']} | {_f(p['kit'], 2)} | {_f(p['ours'], 2)} | {p['pct']:+.0f} |")
        s = d["self"]
        L += ["", f"Numerical error, our max step against a {FINER}x finer one (all tables of the cell):", "",
              "| quantity | median % | worst % | median abs | worst abs |", "|---|--:|--:|--:|--:|"]
        for q, r in s.items():
            L.append(f"| {q} | {_f(r['med_pct'], 3)} | {_f(r['max_pct'], 2)} | {_f(r['med_abs'], 3)} {r['unit']} | "
                     f"{_f(r['max_abs'], 2)} {r['unit']} |")
        L += ["", f"ngspice time: {d['ngspice_s']} s (finer: {d['finer_s']} s).", ""]
    return "\n".join(L) + "\n"


def main(argv=None) -> int:
    cli.parser("char.calibrate", __doc__).parse_args(argv)
    try:
        out = calibrate()
    except tools.ToolError as e:
        print(f"char.calibrate: ERROR {e}", file=sys.stderr)
        return 2
    print(f"calibrate: {report._show(out)}")
    return 0


if __name__ == "__main__":
    sys.exit(cli.run("char.calibrate", main, sys.argv[1:]))
