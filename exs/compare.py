"""reports/compare_xor.md: our XOR/XNOR cells side by side with the kit's, from the Liberty files.

python -m exs.compare [--lib DIR] [--out FILE] [--no-kit-bench] [--jobs N]

Ours come from lib/exs_hd__<corner>.lib (our ngspice benches on Magic-extracted netlists, written by
`python -m exs.liberty --out lib`); the kit's from $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/,
read at run time (exs.char.corners.KIT_MATCH says which kit corner goes with each of ours; the kit has
no ss 125 C, so ss_125C_1v60 is read beside the kit's ss_100C_1v60).

Per cell pair: area, input pin capacitance, delay and output transition of every timing arc at one
stated point (both libraries' tables interpolated bilinearly at exactly SLEW_NS and LOAD_PF) and over
the table (ours interpolated onto the kit's grid points that lie inside our table; median and worst
ratio ours / kit), internal energy per arc, and leakage.

Unless --no-kit-bench, the kit cells are also characterised by our own benches (exs.char.run on the
kit layout Magic-extracted with R and C, the kit's own load axes; results cached under build/char/,
the same runs exs.char.calibrate makes for xor2_1), so 'ours vs kit' can also be read bench against
bench.
"""
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import jinja2
import numpy as np

from exs import cli, paths, report, tools
from exs.char import check, corners as cornermod, hdconv

SLEW_NS = 0.1            # the stated point: input transition (ns) ...
LOAD_PF = 0.005          # ... and load (pF)
TIE = 0.005              # |ratio - 1| below this counts as a tie in 'where we win, where we lose'
PAIRS = ([(f"exs_hd__xor2_{d}", f"sky130_fd_sc_hd__xor2_{d}") for d in (1, 2, 4)]
         + [(f"exs_hd__xnor2_{d}", f"sky130_fd_sc_hd__xnor2_{d}") for d in (1, 2, 4)]
         + [("exs_hd__xor2tg_1", "sky130_fd_sc_hd__xor2_1")])
CORNERS = tuple((c, cornermod.KIT_MATCH[c]) for c in cornermod.CI)
OUT = paths.REPORTS / "compare_xor.md"
CALIBRATION = paths.REPORTS / "calibration.md"
TEMPLATE = "compare.md.j2"
TIMING = check.TABLES                     # cell_rise, cell_fall, rise_transition, fall_transition
POWER = ("rise_power", "fall_power")
EDGES = (("rise", "cell_rise", "rise_transition", "rise_power"), ("fall", "cell_fall", "fall_transition", "fall_power"))


class CompareError(RuntimeError):
    """A library or a cell the comparison needs is missing or unreadable."""


# ---------------------------------------------------------------- reading Liberty (exs.char.check)


def _attr(group, name):
    v = group.get(name) if hasattr(group, "get") else None
    return None if v is None else float(v)


def cell_view(cell_group) -> dict:
    """What the comparison needs of one Liberty cell group (parsed by exs.char.check)."""
    pins = {}
    for p in cell_group.get_groups("pin"):
        if check._s(p["direction"]) == "input":
            cap = _attr(p, "capacitance")
            rise, fall = _attr(p, "rise_capacitance"), _attr(p, "fall_capacitance")
            if cap is None:
                cap = (rise + fall) / 2
            pins[check._s(p.args[0])] = {"cap": cap, "rise": rise, "fall": fall}
    leak = {check._s(g["when"]) if g.get("when") is not None else "": float(g["value"])
            for g in cell_group.get_groups("leakage_power")}
    return {"area": float(cell_group["area"]), "cell_leakage": _attr(cell_group, "cell_leakage_power"),
            "leakage": leak, "pins": pins, "timing": check.timing_groups(cell_group),
            "power": check.power_groups(cell_group)}


def read_cells(text: str, names: list[str], where: str) -> dict:
    """{name: cell_view} for the named cells of a Liberty text; only those cell groups are parsed."""
    body = []
    for n in names:
        try:
            body.append(hdconv.cell_text(text, n))
        except tools.ToolError:
            raise CompareError(f"{where} has no cell {n}") from None
    try:
        lib = check.parse_text("library(compare){\n" + "\n".join(body) + "\n}\n")
    except Exception as e:  # liberty-parser raises its own error types
        raise CompareError(f"{where}: cannot parse ({e})") from None
    return {n: cell_view(g) for n, g in check.cells(lib).items()}


def read_lib(path: Path, names: list[str], how: str) -> dict:
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"Liberty file {report._show(path)} is missing: {how}")
    return read_cells(path.read_text(), names, report._show(path))


def our_lib(corner: str, folder: Path) -> Path:
    return Path(folder) / f"exs_hd__{corner}.lib"


def kit_lib(corner: str) -> Path:
    return tools.kit_file(hdconv.KIT_LIB.format(corner=corner))


# ---------------------------------------------------------------- numbers


def at(table, x: float = SLEW_NS, y: float = LOAD_PF) -> float:
    """A Liberty table (index_1, index_2, values) interpolated bilinearly at (x, y); the point must lie
    inside the table (no extrapolation in this report)."""
    i1, i2, v = table
    if not (i1[0] - 1e-12 <= x <= i1[-1] + 1e-12 and i2[0] - 1e-12 <= y <= i2[-1] + 1e-12):
        raise CompareError(f"point ({x} ns, {y} pF) outside the table ({i1[0]}-{i1[-1]} ns, {i2[0]}-{i2[-1]} pF)")
    return check.interpolate(i1, i2, v, x, y)


def shared_grid(ours, kit) -> list[tuple[float, float, float]]:
    """The kit's grid points (x, y, kit value) that lie inside our table's index ranges."""
    (o1, o2, _), (k1, k2, kv) = ours, kit
    kv = np.asarray(kv, float)
    return [(float(x), float(y), float(kv[i, j])) for i, x in enumerate(k1) for j, y in enumerate(k2)
            if o1[0] - 1e-12 <= x <= o1[-1] + 1e-12 and o2[0] - 1e-12 <= y <= o2[-1] + 1e-12]


def grid_ratios(ours, kit) -> list[float]:
    """ours / kit at the shared grid points, ours interpolated onto the kit's index values."""
    return [at(ours, x, y) / kv for x, y, kv in shared_grid(ours, kit)]


def grid_diffs(ours, kit) -> list[float]:
    return [at(ours, x, y) - kv for x, y, kv in shared_grid(ours, kit)]


def side(when: str) -> str:
    """'!B' -> 'B=0', 'A&!B' -> 'A=1 B=0'; anything else as written."""
    if not when:
        return "any"
    terms = when.split("&")
    if all(re.fullmatch(r"!?\w+", t.strip()) for t in terms):
        return " ".join(f"{t.strip().lstrip('!')}={0 if t.strip().startswith('!') else 1}" for t in terms)
    return when


def _match(groups: list[dict], output: str, pin: str, when: str, sense: str | None = None):
    c = [g for g in groups if g["output"] == output and g["pin"] == pin and (sense is None or g["sense"] == sense)]
    exact = [g for g in c if g["when"] == when]
    if len(exact) == 1:
        return exact[0]
    bare = [g for g in c if not g["when"]]
    return bare[0] if len(bare) == 1 else None


def _stats(xs: list[float]) -> dict:
    return {"median": float(np.median(xs)), "worst": float(max(xs)), "best": float(min(xs)), "n": len(xs)} if xs else None


def compare_cells(ours: dict, kit: dict) -> dict:
    """Every number of one cell pair (ours, kit: cell_view)."""
    pins = [{"pin": p, "ours": ours["pins"][p]["cap"], "kit": kit["pins"][p]["cap"],
             "ratio": ours["pins"][p]["cap"] / kit["pins"][p]["cap"]}
            for p in ours["pins"] if p in kit["pins"]]
    arcs, unmatched = [], []
    for tg in ours["timing"]:
        kg = _match(kit["timing"], tg["output"], tg["pin"], tg["when"], tg["sense"])
        name = f"{tg['pin']}→{tg['output']} ({side(tg['when'])})"
        if kg is None:
            unmatched.append(name)
            continue
        for edge, dname, tname, _ in EDGES:
            row = {"arc": name, "edge": edge, "sense": tg["sense"]}
            for q, tab in (("delay", dname), ("transition", tname)):
                o, k = tg["tables"][tab], kg["tables"][tab]
                row[q] = {"ours": at(o), "kit": at(k), "ratio": at(o) / at(k), "grid": _stats(grid_ratios(o, k))}
            arcs.append(row)
    energy = []
    for pg in ours["power"]:
        kg = _match(kit["power"], pg["output"], pg["pin"], pg["when"])
        if kg is None:
            unmatched.append(f"{pg['pin']}→{pg['output']} ({side(pg['when'])}) energy")
            continue
        for edge, _, _, pname in EDGES:
            o, k = pg["tables"][pname], kg["tables"][pname]
            energy.append({"arc": f"{pg['pin']}→{pg['output']} ({side(pg['when'])})", "edge": edge,
                           "kit_when": kg["when"], "ours": at(o), "kit": at(k), "diff": at(o) - at(k),
                           "grid": _stats(grid_diffs(o, k))})
    lo, lk = ours["leakage"], kit["leakage"]
    leak = {"cell": (ours["cell_leakage"], kit["cell_leakage"]),
            "mean": (sum(lo.values()) / len(lo), sum(lk.values()) / len(lk)) if lo and lk else (None, None)}
    return {"area": (ours["area"], kit["area"]), "pins": pins, "arcs": arcs, "energy": energy,
            "leakage": leak, "unmatched": unmatched, "over_load": worst_over_load(ours, kit)}


def worst_over_load(ours: dict, kit: dict) -> dict | None:
    """Slowest arc of ours / slowest arc of the kit at the stated input transition, at each load of the
    kit's own load axis that lies inside every one of our delay tables; the worst of those ratios, and
    how many of the kit's loads were inside ours (our axes end at our max_capacitance)."""
    pairs = [(tg["tables"][d], kg["tables"][d]) for tg in ours["timing"]
             if (kg := _match(kit["timing"], tg["output"], tg["pin"], tg["when"], tg["sense"])) is not None
             for _, d, _, _ in EDGES]
    if not pairs:
        return None
    kit_loads = list(pairs[0][1][1])
    loads = [y for y in kit_loads if all(o[1][0] - 1e-12 <= y <= o[1][-1] + 1e-12 for o, _ in pairs)]
    ratios = [max(at(o, SLEW_NS, y) for o, _ in pairs) / max(at(k, SLEW_NS, y) for _, k in pairs) for y in loads]
    return {"worst": max(ratios), "n": len(loads), "of": len(kit_loads)} if ratios else None


def gather(lib_dir: Path = paths.ROOT / "lib", pairs=PAIRS, corners=CORNERS, kit_path=kit_lib,
           bench: dict | None = None) -> dict:
    """All comparisons. kit_path(kit corner) -> Path of the kit Liberty; bench: {(kit cell, our corner):
    cell_view of the kit cell characterised by our benches} (or None)."""
    ours_names = sorted({o for o, _ in pairs})
    kit_names = sorted({k for _, k in pairs})
    out = []
    for oc, kc in corners:
        ours = read_lib(our_lib(oc, lib_dir), ours_names, "run `python -m exs.liberty --out lib`")
        kit = read_lib(kit_path(kc), kit_names, "the kit Liberty is read from $PDK_ROOT")
        rows = []
        for o, k in pairs:
            r = {"ours": o, "kit": k, "vs_kit": compare_cells(ours[o], kit[k])}
            b = (bench or {}).get((k, oc))
            r["vs_bench"] = compare_cells(ours[o], b) if b else None
            rows.append(r)
        cal = []
        for k in kit_names:
            b = (bench or {}).get((k, oc))
            if b:
                cal.append({"kit": k, **compare_cells(b, kit[k])})
        out.append({"corner": oc, "kit_corner": kc, "ours_lib": report._show(our_lib(oc, lib_dir)),
                    "kit_lib": report._show(kit_path(kc)), "pairs": rows, "calibration": cal})
    return {"slew_ns": SLEW_NS, "load_pf": LOAD_PF, "corners": out, "bench": bool(bench), "pairs": list(pairs)}


# ---------------------------------------------------------------- our benches on the kit cells


def bench_kit(kit_cells: list[str], corners=CORNERS, n_workers: int | None = None, progress=print) -> dict:
    """The kit cells characterised by our benches (exs.char.run) on their Magic-extracted layout, on the
    kit's own load axes at the matching kit corner; {(kit cell, our corner): cell_view}."""
    from exs import liberty, sim
    from exs import jobs as jobs_limit
    from exs.char import bench, kit, run
    model = sim.kit_model()
    nets = {c: kit.netlist(c) for c in kit_cells}
    jobs = []
    for oc, kc in corners:
        views = read_cells(kit_lib(kc).read_text(), kit_cells, report._show(kit_lib(kc)))
        for c in kit_cells:
            axes = {}
            for tg in views[c]["timing"]:
                axes.setdefault(tg["output"], [float(x) for x in tg["tables"]["cell_rise"][1]])
            jobs.append((c, oc, axes, views[c]["area"]))
    if n_workers:
        jobs_limit.set_limit(n_workers)
    n_workers = jobs_limit.limit()
    progress(f"compare: our benches on {len(kit_cells)} kit cells x {len(corners)} corners "
             f"(cached under build/char/), at most {n_workers} ngspice at once")

    def one(job):
        c, oc, axes, _ = job
        return run.characterize(c, nets[c], oc, step_div=bench.STEP_DIV, index_2=axes, model=model,
                                out=paths.build_dir("char", c) / f"{oc}.json", progress=progress)

    with ThreadPoolExecutor(max(1, min(len(jobs), 2 * n_workers))) as pool:
        results = list(pool.map(one, jobs))
    out = {}
    for (c, oc, _, area), r in zip(jobs, results):
        text = liberty.render(oc, [liberty.cell_data(r, area)])
        out[c, oc] = read_cells(text, [c], f"{c} {oc} (our benches)")[c]
    return out


# ---------------------------------------------------------------- rendering


def _r(x) -> str:
    return "—" if x is None else f"{x:.2f}"


def _ratio(a, b):
    return None if a is None or b is None or b == 0 else a / b


def _med(xs):
    xs = [x for x in xs if x is not None]
    return float(np.median(xs)) if xs else None


def _verdict(items: list[tuple[str, float]], lower: str, higher: str) -> list[str]:
    """'lower: a (0.91), b (0.95)' / 'higher: ...' / 'tie' lines from (label, ratio) pairs."""
    lo = [f"{n} ({r:.2f})" for n, r in items if r is not None and r < 1 - TIE]
    hi = [f"{n} ({r:.2f})" for n, r in items if r is not None and r > 1 + TIE]
    ti = [n for n, r in items if r is not None and abs(r - 1) <= TIE]
    out = []
    if lo:
        out.append(f"{lower}: " + ", ".join(lo))
    if hi:
        out.append(f"{higher}: " + ", ".join(hi))
    if ti:
        out.append(f"within {TIE * 100:.1f} %: " + ", ".join(ti))
    return out


def _count(ratios: list[float]) -> str:
    lo = sum(r < 1 - TIE for r in ratios)
    hi = sum(r > 1 + TIE for r in ratios)
    return f"{lo} lower, {hi} higher, {len(ratios) - lo - hi} tied, of {len(ratios)}"


def view(data: dict) -> dict:
    """Strings and rows for the template."""
    corners = []
    for k in data["corners"]:
        summary, pins, arcs, energy, wins = [], [], [], [], []
        for p in k["pairs"]:
            v, b = p["vs_kit"], p["vs_bench"]
            d_pt = [a["delay"]["ratio"] for a in v["arcs"]]
            d_grid = [a["delay"]["grid"]["median"] for a in v["arcs"] if a["delay"]["grid"]]
            t_pt = [a["transition"]["ratio"] for a in v["arcs"]]
            worst_o = max((a["delay"]["ours"] for a in v["arcs"]), default=None)
            worst_k = max((a["delay"]["kit"] for a in v["arcs"]), default=None)
            bd = [a["delay"]["ratio"] for a in b["arcs"]] if b else []
            bw = _ratio(max(a["delay"]["ours"] for a in b["arcs"]), max(a["delay"]["kit"] for a in b["arcs"])) \
                if b and b["arcs"] else None
            ol = b["over_load"] if b else None
            summary.append({"ours": p["ours"], "kit": p["kit"], "area": _r(_ratio(*v["area"])),
                            "bench_load": f"{_r(ol['worst'])} ({ol['n']}/{ol['of']})" if ol else "—",
                            "cap": _r(_med([x["ratio"] for x in v["pins"]])),
                            "worst_delay": _r(_ratio(worst_o, worst_k)), "delay_pt": _r(_med(d_pt)),
                            "delay_grid": _r(_med(d_grid)), "tr_pt": _r(_med(t_pt)),
                            "bench_worst": _r(bw), "bench_pt": _r(_med(bd)),
                            "bench_leak": _r(_ratio(*b["leakage"]["cell"])) if b else "—",
                            "leak": _r(_ratio(*v["leakage"]["cell"])), "leak_mean": _r(_ratio(*v["leakage"]["mean"])),
                            "area_um2": f"{v['area'][0]:.4f} / {v['area'][1]:.4f}",
                            "leak_pw": f"{v['leakage']['cell'][0] * 1000:.2f} / {v['leakage']['cell'][1] * 1000:.2f}",
                            "leak_mean_pw": f"{v['leakage']['mean'][0] * 1000:.2f} / {v['leakage']['mean'][1] * 1000:.2f}"})
            for x in v["pins"]:
                pins.append({"ours": p["ours"], "pin": x["pin"], "o": f"{x['ours'] * 1000:.3f}",
                             "k": f"{x['kit'] * 1000:.3f}", "ratio": _r(x["ratio"])})
            bmap = {(a["arc"], a["edge"]): a for a in b["arcs"]} if b else {}
            for a in v["arcs"]:
                ba = bmap.get((a["arc"], a["edge"]))
                g, gt = a["delay"]["grid"], a["transition"]["grid"]
                arcs.append({"ours": p["ours"], "arc": a["arc"], "edge": a["edge"],
                             "d": f"{a['delay']['ours'] * 1000:.1f}", "dk": f"{a['delay']['kit'] * 1000:.1f}",
                             "dr": _r(a["delay"]["ratio"]), "dgm": _r(g and g["median"]), "dgw": _r(g and g["worst"]),
                             "t": f"{a['transition']['ours'] * 1000:.1f}",
                             "tk": f"{a['transition']['kit'] * 1000:.1f}", "tr": _r(a["transition"]["ratio"]),
                             "tgm": _r(gt and gt["median"]), "tgw": _r(gt and gt["worst"]),
                             "n": g["n"] if g else 0,
                             "bd": _r(ba and ba["delay"]["ratio"]), "bt": _r(ba and ba["transition"]["ratio"])})
            bemap = {(e["arc"], e["edge"]): e for e in b["energy"]} if b else {}
            for e in v["energy"]:
                be = bemap.get((e["arc"], e["edge"]))
                energy.append({"ours": p["ours"], "arc": e["arc"], "edge": e["edge"],
                               "o": f"{e['ours'] * 1000:.2f}", "k": f"{e['kit'] * 1000:.2f}",
                               "kw": side(e["kit_when"]) if e["kit_when"] else "per pin",
                               "diff": f"{e['diff'] * 1000:+.2f}", "gm": f"{e['grid']['median'] * 1000:+.2f}",
                               "bk": f"{be['kit'] * 1000:.2f}" if be else "—",
                               "bdiff": f"{be['diff'] * 1000:+.2f}" if be else "—"})
        # where we win, where we lose: from the numbers above only
        P = k["pairs"]
        wins.append(("Area", _verdict([(p["ours"], _ratio(*p["vs_kit"]["area"])) for p in P], "smaller", "larger")))
        wins.append(("Input pin capacitance", _verdict(
            [(f"{p['ours']} {x['pin']}", x["ratio"]) for p in P for x in p["vs_kit"]["pins"]], "lower", "higher")))
        for src, key, label in (("vs_kit", "delay", "Delay at the stated point, against the kit Liberty"),
                                ("vs_bench", "delay", "Delay at the stated point, against the kit cell on our benches"),
                                ("vs_kit", "transition", "Output transition at the stated point, against the kit Liberty"),
                                ("vs_bench", "transition", "Output transition at the stated point, against the kit cell on our benches")):
            if src == "vs_bench" and not data["bench"]:
                continue
            lines = []
            for p in P:
                if not p[src]:
                    continue
                rs = [a[key]["ratio"] for a in p[src]["arcs"]]
                slow = [f"{a['arc']} {a['edge']} ({a[key]['ratio']:.2f})" for a in p[src]["arcs"]
                        if a[key]["ratio"] > 1 + TIE]
                lines.append(f"{p['ours']}: {_count(rs)} edges" + (f"; higher: {', '.join(slow)}" if slow and len(slow) < len(rs) else ""))
            wins.append((label, lines))
        wins.append(("Delay over the table (median ratio per edge), against the kit Liberty",
                     [f"{p['ours']}: {_count([a['delay']['grid']['median'] for a in p['vs_kit']['arcs'] if a['delay']['grid']])} edges"
                      for p in P]))
        wins.append(("Internal energy at the stated point (ours − kit)",
                     [f"{p['ours']}: {sum(e['diff'] < 0 for e in p['vs_kit']['energy'])} lower, "
                      f"{sum(e['diff'] > 0 for e in p['vs_kit']['energy'])} higher, of {len(p['vs_kit']['energy'])} "
                      f"(arc, edge) entries" for p in P]))
        wins.append(("Leakage (cell_leakage_power)", _verdict(
            [(p["ours"], _ratio(*p["vs_kit"]["leakage"]["cell"])) for p in P], "lower", "higher")))
        wins.append(("Leakage (mean of the per-state values)", _verdict(
            [(p["ours"], _ratio(*p["vs_kit"]["leakage"]["mean"])) for p in P], "lower", "higher")))
        if data["bench"]:
            wins.append(("Leakage (cell_leakage_power), against the kit cell on our benches", _verdict(
                [(p["ours"], _ratio(*p["vs_bench"]["leakage"]["cell"])) for p in P if p["vs_bench"]], "lower", "higher")))
        cal = []
        for c in k["calibration"]:
            row = {"kit": c["kit"]}
            for edge in ("rise", "fall"):
                for q in ("delay", "transition"):
                    row[f"{q}_{edge}"] = _r(_med([a[q]["ratio"] for a in c["arcs"] if a["edge"] == edge]))
            row["leak"] = _r(_ratio(*c["leakage"]["cell"]))
            cal.append(row)
        unmatched = [f"{p['ours']} vs {p['kit']}: {u}" for p in P for u in p["vs_kit"]["unmatched"]]
        corners.append({"corner": k["corner"], "kit_corner": k["kit_corner"], "ours_lib": k["ours_lib"],
                        "kit_lib": k["kit_lib"], "summary": summary, "pins": pins, "arcs": arcs,
                        "energy": energy, "wins": wins, "calibration": cal, "unmatched": unmatched,
                        "no_kit_corner": k["corner"] != k["kit_corner"]})
    return {"slew_ps": f"{data['slew_ns'] * 1000:g}", "load_ff": f"{data['load_pf'] * 1000:g}",
            "tie_pct": f"{TIE * 100:.1f}", "bench": data["bench"], "corners": corners,
            "calibration_md": report._show(CALIBRATION),
            "pairs": data["pairs"]}


def render(data: dict) -> str:
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(Path(__file__).parent / "templates"),
                             undefined=jinja2.StrictUndefined, trim_blocks=True, lstrip_blocks=True,
                             keep_trailing_newline=True, autoescape=False)
    return env.get_template(TEMPLATE).render(**view(data))


def write(lib_dir: Path = paths.ROOT / "lib", out: Path = OUT, kit_bench: bool = True,
          n_workers: int | None = None, progress=print) -> Path:
    bench = bench_kit(sorted({k for _, k in PAIRS}), CORNERS, n_workers, progress) if kit_bench else None
    text = render(gather(lib_dir, bench=bench))
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out


def main(argv=None) -> int:
    ap = cli.parser("compare", __doc__)
    ap.add_argument("--lib", type=cli.existing_dir, default=str(paths.ROOT / "lib"), help="folder of our Liberty files")
    ap.add_argument("--out", type=cli.out_file, default=OUT)
    ap.add_argument("--no-kit-bench", action="store_true",
                    help="skip characterising the kit cells with our benches (no ngspice)")
    ap.add_argument("--jobs", type=cli.positive_int, default=None, help="ngspice sessions at once (default: CPUs available)")
    a = ap.parse_args(argv)
    try:
        out = write(a.lib, a.out, not a.no_kit_bench, a.jobs)
    except (CompareError, tools.ToolError) as e:
        print(f"compare: ERROR {e}", file=sys.stderr)
        return 2
    print(f"compare: {report._show(out)}")
    return 0


if __name__ == "__main__":
    sys.exit(cli.run("compare", main, sys.argv[1:]))
