"""One cell at one Liberty corner: a sizing session (three loads, then the leakage states), the
max_capacitance search (one-point sessions, exs.char.sizing.search), then the grid: one session per
input-transition row (7 points each, every edge of the walk in each point), all on the Magic-extracted
R+C netlist (its canonical copy, exs.char.canon). Sessions of many (cell, corner)
jobs run at once, as many ngspice processes as the job limit allows (exs.jobs: shared with every other
tool run of the checkout). The split into sessions is fixed, so results do not depend on the number of CPUs.
Results: build/char/<cell>/<corner>.json, reused while the netlist, the benches and the settings are
unchanged."""
import dataclasses
import hashlib
import json
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

from exs import describe, extract, jobs, models, paths, sim, tools
from exs.char import bench, canon, cell as cellmod, delay, hdconv, leakage, pincap, power, sizing

N = 7
FIRST_LOAD_PF = 0.0005       # hd's first load index
PINCAP_ROW = 3               # pin capacitance: at index_1[3] (0.1225 ns), the smallest load
SETTLE_TR = 4.0              # settle after the ramp: expected delay + SETTLE_TR x expected transition + margin
SETTLE_MARGIN_PS = 100.0     # + SETTLE_REST x the cell's slowest delay at the first load, so its internal nodes
SETTLE_REST = 2.0            # come to rest too: with the output settled alone, xnor2_4's tables at tt were up to
                             # 5.1 % from those after a rest of 8 delays (2: 0.55 %, dot_dom_1 0.71 %; 4: 0.68 %, 0.37 %)
DIGITS = 7                   # load axis rounding (pF)
RESULT_MODULES = ("bench", "canon", "cell", "corners", "delay", "hdconv", "leakage", "pincap", "power",
                  "run", "sizing")   # the code a result depends on (its cache key), with exs/models.py
SIZING_TRIES = 3             # sizing settle time doubles on each retry


def load_axis(max_cap_pf: float) -> list[float]:
    """7 loads, geometric from hd's first index to max_capacitance (as hd's axes)."""
    r = (max_cap_pf / FIRST_LOAD_PF) ** (1.0 / (N - 1))
    return [round(FIRST_LOAD_PF * r ** j, DIGITS) for j in range(N - 1)] + [round(max_cap_pf, DIGITS)]


def grid_point(info, slew_ns, loads, fits, step_div) -> bench.Point:
    """One grid point: max step from the fastest edge expected (exs.char.bench's step control), settle time
    from the slowest (sizing fits)."""
    tr = min(sizing.fastest_at(fits[o], loads[o]) for o in info.outputs)
    settle = max(sizing.delay_at(fits[o], loads[o]) + SETTLE_TR * sizing.transition_at(fits[o], loads[o])
                 for o in info.outputs) + SETTLE_MARGIN_PS \
        + SETTLE_REST * max(sizing.delay_at(fits[o], FIRST_LOAD_PF) for o in info.outputs)
    return bench.Point(slew_ns, loads, tr / step_div, settle, info.quiet())


def grid_row(info, slew_ns, index_2, fits, step_div) -> list[bench.Point]:
    return [grid_point(info, slew_ns, {o: index_2[o][j] for o in info.outputs}, fits, step_div) for j in range(N)]


def measure_points(info, pts, waves, vdd, where) -> list[dict]:
    """Per point: {edge index: {'energy_pj', 'cin_pf', 'out': {o: (delay_ps, tr_ps)}}}."""
    res = []
    for n, (pt, w) in enumerate(zip(pts, waves)):
        per = {}
        for e in info.edges:
            t0 = pt.edge_start(e.index)
            ramp = bench.ramp_ps(pt.slew_ns)
            win = bench.window(w, t0, t0 + pt.window(e.index))
            if e.index in pt.quiet:
                delay.held(win, info.levels[e.index], vdd, f"{where} slew {pt.slew_ns} point {n} edge {e.index}")
            out = {o: delay.measure(win, t0 + ramp / 2, o, rise, vdd, f"{where} slew {pt.slew_ns} point {n} edge {e.index}")
                   for o, rise in e.outputs}
            per[e.index] = {"energy_pj": power.energy_pj(win, vdd), "out": out,
                            "cin_pf": pincap.capacitance_pf(win, e.pin, t0, ramp, e.rise, vdd)}
        res.append(per)
    return res


def _key(cell, netlist, corner, step_div, index_2, model, form) -> str:
    h = hashlib.sha256()
    h.update(Path(netlist).read_bytes())
    for f in [Path(__file__).parent / f"{m}.py" for m in RESULT_MODULES] + [Path(models.__file__)]:
        h.update(f.read_bytes())
    for f in (model.sources if model else [paths.VERILOG / f"{cell}.v"]):
        h.update(Path(f).read_bytes())
    h.update(json.dumps([cell, corner, step_div, index_2] + ([form] if form != "static" else [])).encode())
    return h.hexdigest()


def _max_capacitance(info, cell, netlist, c, slew, fits, step_div, max_transition, work, where):
    """exs.char.sizing.search, each session the grid's point [0][6] at the candidate loads: {output: pF},
    the sessions, ngspice seconds."""
    def measure(loads):
        pt = grid_point(info, slew, {o: round(v, DIGITS) for o, v in loads.items()}, fits, step_div)
        waves, _, secs = bench.run(bench.Session(cell, netlist, c, info.inputs, info.outputs, info.vectors, [pt]),
                                   work / "maxcap")
        per = measure_points(info, [pt], waves, c.vdd, f"{where} max_capacitance")[0]
        return {o: max(m["out"][o][1] for m in per.values() if o in m["out"]) for o in info.outputs}, secs

    loads, sessions = sizing.search(fits, max_transition, measure, where)
    return loads, sessions, sum(s for *_, s in sessions)


def _sizing(info, cell, netlist, c, slew, work, where):
    """The sizing session (and a static cell's leakage states after it): fits, per-edge delays, leakage
    nW per state, ngspice seconds."""
    states = [] if info.dynamic else info.states()
    for attempt in range(SIZING_TRIES):
        spts = sizing.points(info, slew, 2 ** attempt)
        sess = bench.Session(cell, netlist, c, info.inputs, info.outputs, info.vectors, spts, states)
        waves, log, secs = bench.run(sess, work / "sizing")
        try:
            edges = sizing.edge_delays(info, spts, waves, c.vdd, where)
        except tools.ToolError as e:
            if "not settled" in str(e) and attempt + 1 < SIZING_TRIES:
                continue
            raise
        if info.dynamic:
            leak, more = _held_leakage(info, cell, netlist, c, work, where)
            return sizing.measure(info, edges), edges, leak, secs + more
        leakage.check_levels(log, [info.state_levels(s) for s in states], c.vdd, where)
        return sizing.measure(info, edges), edges, leakage.parse(log, len(states), info.inputs, c.vdd, states), secs
    raise AssertionError("unreachable")


def inverter_inputs(netlist: Path, outputs) -> dict[str, list[str]]:
    """Per output, the nodes on the gates of the transistors whose drain or source is that output (its
    static inverter's input: a dynamic cell's dynamic node), as nodes of the bench's XDUT."""
    gates = extract.output_gates(Path(netlist).read_text(), outputs)
    return {o: [f"xdut.{n}" for n in ns] for o, ns in gates.items()}


def _held_leakage(info, cell, netlist, c, work, where) -> tuple[list[float], float]:
    """A dynamic cell's leakage states, one operating-point session per output pattern, with the outputs
    and the dynamic nodes (their inverters' inputs) nodeset at that pattern: a node its keeper holds has a
    second operating point (measured: at ss -40 C the one nearer the first guess is found; with the
    outputs alone, dot_oee_1's stacked G keeper let it fall), so every state's outputs are checked against
    the model."""
    states, nw, secs = info.states(), {}, 0.0
    patterns = sorted({tuple(sorted(info.state_levels(s).items())) for s in states})
    nodes = inverter_inputs(netlist, info.outputs)
    for k, pat in enumerate(patterns):
        group = [s for s in states if tuple(sorted(info.state_levels(s).items())) == pat]
        guess = {o: b * c.vdd for o, b in pat} | {n: (1 - b) * c.vdd for o, b in pat for n in nodes[o]}
        sess = bench.Session(cell, netlist, c, info.inputs, info.outputs, info.vectors, [], group, nodeset=guess)
        _, log, t = bench.run(sess, work / f"leakage{k}")
        leakage.check_levels(log, [info.state_levels(s) for s in group], c.vdd, where)
        nw |= dict(zip(group, leakage.parse(log, len(group), info.inputs, c.vdd, group)))
        secs += t
    return [nw[s] for s in states], secs


def characterize(cell: str, netlist: Path, corner: str, step_div: float = bench.STEP_DIV,
                 index_2: dict | None = None, model: sim.Model | None = None, out: Path | None = None,
                 progress=print, form: str | None = None) -> dict:
    """Characterise cell at corner; index_2 (output -> 7 loads, pF) overrides the max_capacitance axis;
    form overrides the description's (exs.char.cell.load).
    Writes and returns the result (out, default build/char/<cell>/<corner>.json).
    A dynamic cell's sizing session and grid run every arc under every side state; its tables hold, per
    (output, input, output edge) and grid point, the side state slowest there (_slowest_sides)."""
    from exs.char import corners
    lc = corners.get(corner)
    c = lc.sim
    out = Path(out) if out else paths.build_dir("char", cell) / f"{corner}.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    netlist = canon.canonical(netlist, out.parent)
    form = form or describe.form_of(cell)
    key = _key(cell, netlist, corner, step_div, index_2, model, form)
    if out.is_file():
        old = json.loads(out.read_text())
        if old.get("key") == key:
            return old
    t_start = time.monotonic()
    work = out.parent / out.stem
    conv = hdconv.conventions(lc.kit)
    info = cellmod.load(cell, netlist, model, work, form)
    where = f"{cell} {corner}"
    states = info.states()
    # 1. sizing + leakage
    fits, sized, leak, ng_seconds = _sizing(info, cell, netlist, c, conv["index_1"][0], work, where)
    sides = [{"output": g.output, "pin": g.pin, "timing_type": g.timing_type, "when": g.when,
              "delay_ps": [d for d, _ in sized[g.rise_edge or g.fall_edge, g.output]]}
             for g in info.groups] if info.dynamic else []
    if info.dynamic:
        progress(f"  {where}: {len(info.groups)} one-way arcs under their side states, "
                 f"grid walk of {len(info.vectors) - 1} edges")
    if index_2 is None:
        maxcap, search, secs = _max_capacitance(info, cell, netlist, c, conv["index_1"][0], fits, step_div,
                                                 conv["max_transition"], work, where)
        ng_seconds += secs
        index_2 = {o: load_axis(maxcap[o]) for o in info.outputs}
    else:
        maxcap, search = {o: index_2[o][-1] for o in info.outputs}, []
    # 2. the grid, one session per input-transition row
    rows = [grid_row(info, s, index_2, fits, step_div) for s in conv["index_1"]]

    def one_row(i):
        sess = bench.Session(cell, netlist, c, info.inputs, info.outputs, info.vectors, rows[i])
        waves, _, secs = bench.run(sess, work / f"row{i}")
        return measure_points(info, rows[i], waves, c.vdd, where), secs

    with ThreadPoolExecutor(N) as pool:
        done = list(pool.map(one_row, range(N)))
    meas = [p for m, _ in done for p in m]
    gpts = [p for r in rows for p in r]
    ng_seconds += sum(s for _, s in done)
    tables = {}
    for e in info.edges:
        for o, rise in e.outputs:
            d = [[meas[i * N + j][e.index]["out"][o][0] / 1000 for j in range(N)] for i in range(N)]
            t = [[meas[i * N + j][e.index]["out"][o][1] / 1000 for j in range(N)] for i in range(N)]
            en = [[power.internal_pj(meas[i * N + j][e.index]["energy_pj"], gpts[i * N + j].loads_pf,
                                     [x for x, _ in e.outputs], c.vdd) for j in range(N)] for i in range(N)]
            tables[f"{e.index}:{o}"] = {"delay": d, "transition": t, "energy": en}
    groups = _slowest_sides(info, tables, sized) if info.dynamic else info.groups
    pin = {}
    for e in info.edges:
        cin = meas[PINCAP_ROW * N][e.index]["cin_pf"]
        d = pin.setdefault(e.pin, {"rise": 0.0, "fall": 0.0})
        k = "rise" if e.rise else "fall"
        d[k] = max(d[k], cin)
    result = {
        "key": key, "cell": cell, "corner": corner, "sim_corner": {"section": c.section, "temp": c.temp, "vdd": c.vdd},
        "kit_corner": lc.kit, "netlist": str(netlist), "step_div": step_div, "form": form,
        "inputs": list(info.inputs), "outputs": list(info.outputs),
        "functions": {o: info.function(o) for o in info.outputs},
        "index_1": conv["index_1"], "index_2": index_2, "max_capacitance": maxcap, "sizing": fits,
        "search": [{"loads_pf": ld, "transition_ps": t, "ngspice_seconds": round(s, 1)} for ld, t, s in search],
        "edges": [{"index": e.index, "pin": e.pin, "rise": e.rise, "side": dict(e.side),
                   "outputs": dict(e.outputs)} for e in info.edges],
        "groups": [{"output": g.output, "pin": g.pin, "sense": g.sense, "side": dict(g.side),
                    "conditional": g.conditional, "when": g.when, "sdf_cond": g.sdf_cond,
                    "rise_edge": g.rise_edge, "fall_edge": g.fall_edge, "timing_type": g.timing_type}
                   for g in groups],
        "tables": tables, "pin_capacitance": pin,
        "leakage": [{"state": list(s), "when": info.when(s), "nw": p} for s, p in zip(states, leak)],
        "sides": sides,    # a dynamic cell's every side state at the sizing points (the grid runs them all; its tables keep the largest)
        "ngspice_seconds": round(ng_seconds, 1), "wall_seconds": round(time.monotonic() - t_start, 1),
    }
    out.write_text(json.dumps(result, indent=1))
    return result


def _slowest_sides(info, tables: dict, sized: dict) -> list:
    """A dynamic cell's one unconditional group per (output, input, output edge): at each grid point each
    of its tables holds the largest value over the side states there (delay, transition and energy each
    its own worst, as a merged conditional arc is written), over the table of the side slowest at the
    sizing points, whose group it is. (One side per arc chosen
    at the sizing points left dot_d3l_1's PI -> G precharge 15 % fast at ff -40 C, 1.5 ns, where the side
    with GJ high, whose pull-down still fights the pull-up during a slow ramp, is the slower.)"""
    arcs: dict = {}
    for g in info.groups:
        arcs.setdefault((g.output, g.pin, g.rise_edge is not None), []).append(g)
    out = []
    for gs in arcs.values():
        keys = [f"{g.rise_edge or g.fall_edge}:{g.output}" for g in gs]
        rep = max(gs, key=lambda g: sum(d for d, _ in sized[g.rise_edge or g.fall_edge, g.output]))
        tables[f"{rep.rise_edge or rep.fall_edge}:{rep.output}"] = {
            q: [[max(tables[k][q][i][j] for k in keys) for j in range(N)] for i in range(N)]
            for q in ("delay", "transition", "energy")}
        out.append(dataclasses.replace(rep, conditional=False))
    return out


def characterize_all(todo: list[tuple], n_workers: int | None = None, progress=print, **kw) -> dict:
    """todo: (cell, netlist, corner); returns {(cell, corner): result}. At most n_workers ngspice
    processes at once (default: the job limit, exs.jobs); progress printed."""
    if n_workers:
        jobs.set_limit(n_workers)
    n_workers = jobs.limit()
    t0, done, results = time.monotonic(), 0, {}
    progress(f"characterising {len(todo)} cell-corners, at most {n_workers} ngspice at once")
    with ThreadPoolExecutor(max_workers=max(1, min(len(todo), 2 * n_workers))) as pool:
        futs = {pool.submit(characterize, cell, netlist, corner, progress=progress, **kw): (cell, corner)
                for cell, netlist, corner in todo}
        for f in as_completed(futs):
            cell, corner = futs[f]
            r = results[cell, corner] = f.result()
            done += 1
            progress(f"  [{done}/{len(todo)}] {cell} {corner}: ngspice {r['ngspice_seconds']} s "
                     f"(max_capacitance {', '.join(f'{o} {v:g} pF' for o, v in r['max_capacitance'].items())}, "
                     f"{len(r['search'])} search sessions) "
                     f"at {time.monotonic() - t0:.0f} s")
    return results
