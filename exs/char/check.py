"""Checks of the Liberty views: parse, pg pins, functions against the Verilog model, dynamic flags and arcs,
each output's slowest edge at max_capacitance against hd's max_transition (and the grid's point there
against the search's), and OpenSTA linking our cells with the kit's in a chain. Each returns a list of
problems (empty: pass). The tables are re-simulated by exs.resim, an independent bench; the parsing here
is shared with it."""
import itertools
import math
import re
from pathlib import Path

import numpy as np

from exs import describe, dynamic, paths, sim, tools
from exs.char import cell as cellmod, hdconv

PG_TYPES = {"VPWR": "primary_power", "VGND": "primary_ground", "VPB": "nwell", "VNB": "pwell"}
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def parse(path: Path):
    """The library group (liberty-parser); raises on a syntax error."""
    return parse_text(Path(path).read_text())


def parse_text(text: str):
    from liberty.parser import parse_liberty
    return parse_liberty(text)


def _s(x) -> str:
    return str(x).strip('"')


def cells(lib) -> dict:
    return {_s(c.args[0]): c for c in lib.get_groups("cell")}


def pg_problems(lib) -> list[str]:
    out = []
    for name, c in cells(lib).items():
        got = {_s(p.args[0]): _s(p["pg_type"]) for p in c.get_groups("pg_pin")}
        if got != PG_TYPES:
            out.append(f"{name}: pg pins {got}, expected {PG_TYPES}")
    return out


def eval_function(expr: str, values: dict[str, int]) -> int:
    """A Liberty function string evaluated at values: ! (also a trailing '), &, space or * as AND,
    ^, | or + as OR, parentheses; precedence ! > & > ^ > |."""
    toks = re.findall(r"[A-Za-z_]\w*|[!&|^()*+']", expr)
    pos = 0

    def peek():
        return toks[pos] if pos < len(toks) else None

    def take():
        nonlocal pos
        pos += 1
        return toks[pos - 1]

    def primary():
        t = take()
        if t == "!":
            return 1 - primary()
        if t == "(":
            v = orx()
            if take() != ")":
                raise ValueError(f"unbalanced parentheses in {expr!r}")
        elif t in values:
            v = values[t]
        elif t in ("0", "1"):
            v = int(t)
        else:
            raise ValueError(f"unknown name {t!r} in {expr!r}")
        while peek() == "'":
            take()
            v = 1 - v
        return v

    def andx():
        v = primary()
        while peek() in ("&", "*") or (peek() not in (None, ")", "|", "+", "^")):
            if peek() in ("&", "*"):
                take()
            v &= primary()
        return v

    def xorx():
        v = andx()
        while peek() == "^":
            take()
            v ^= andx()
        return v

    def orx():
        v = xorx()
        while peek() in ("|", "+"):
            take()
            v |= xorx()
        return v

    v = orx()
    if pos != len(toks):
        raise ValueError(f"trailing tokens in {expr!r}")
    return v


def function_problems(lib, cell_names: list[str]) -> list[str]:
    """Every output function against the cell's Verilog model (iverilog), over every input state."""
    out = []
    cs = cells(lib)
    for name in cell_names:
        if name not in cs:
            out.append(f"{name}: not in the Liberty")
            continue
        pins = sim.pins(paths.CDL / f"{name}.cdl", name)
        states = list(itertools.product((0, 1), repeat=len(pins.inputs)))
        work = paths.build_dir("char", name) / "check"
        work.mkdir(parents=True, exist_ok=True)
        if describe.form_of(name) != "static":    # no function: see dynamic_problems
            out += [f"{name}: dynamic output {_s(p.args[0])} has a function" for p in cs[name].get_groups("pin")
                    if p.get("function") is not None]
            continue
        levels = sim.expected(name, states, pins, None, work)
        for p in cs[name].get_groups("pin"):
            if _s(p["direction"]) != "output":
                continue
            o, f = _s(p.args[0]), _s(p["function"])
            for st, lv in zip(states, levels):
                if eval_function(f, dict(zip(pins.inputs, st))) != lv[o]:
                    out.append(f"{name}: {o} = {f} gives the wrong value at {dict(zip(pins.inputs, st))}")
                    break
    return out


ONE_WAY = {"combinational_rise": {"cell_rise", "rise_transition"}, "combinational_fall": {"cell_fall", "fall_transition"},
           "rising_edge": {"cell_rise", "rise_transition"}, "falling_edge": {"cell_fall", "fall_transition"}}
POWER_OF = {"combinational_rise": "rise_power", "combinational_fall": "fall_power",
            "rising_edge": "rise_power", "falling_edge": "fall_power"}


def _flag(group, attr: str) -> str:
    return _s(group[attr]).lower() if group.get(attr) is not None else ""


def dynamic_problems(lib, infos: dict) -> list[str]:
    """infos: cell -> exs.char.cell.CellInfo. `dont_use : true` on exactly the dynamic cells and no
    dont_use or dont_touch line on any other (hd writes none; ABC skips a cell whose dont_use is there at
    all); clock true on exactly a domino cell's CLK; a dynamic output has no function but the
    state_function of its node in the cell's statetable, which equals the model's
    (exs.char.cell.statetable); its timing groups are exactly the model's one-way arcs (input, output,
    combinational_rise|fall or rising|falling_edge, sense), each once, with only its edge's delay and
    transition tables, and one internal_power per arc with only that edge's power."""
    out = []
    cs = cells(lib)
    for name, info in infos.items():
        if name not in cs:
            out.append(f"{name}: not in the Liberty")
            continue
        c = cs[name]
        want_use = "true" if info.dynamic else ""
        if _flag(c, "dont_use") != want_use:
            out.append(f"{name}: dont_use is {_flag(c, 'dont_use') or 'missing'}, expected {want_use or 'no dont_use line'}")
        if c.get("dont_touch") is not None:
            out.append(f"{name}: has a dont_touch line ({_flag(c, 'dont_touch')}); hd writes none")
        out += _statetable_problems(name, c, info)
        for p in c.get_groups("pin"):
            want = str(info.dynamic and _s(p.args[0]) == dynamic.CLOCK).lower()
            if _s(p["direction"]) == "input" and _flag(p, "clock") != want:
                out.append(f"{name}: pin {_s(p.args[0])} clock is {_flag(p, 'clock') or 'missing'}, expected {want}")
            if info.dynamic and _s(p["direction"]) == "output" and p.get("function") is not None:
                out.append(f"{name}: dynamic output {_s(p.args[0])} has a function")
        if not info.dynamic:
            continue
        model = {(g.pin, g.output, g.timing_type, g.sense) for g in info.groups}
        arcs = [(t["pin"], t["output"], t["type"], t["sense"]) for t in timing_groups(c)]
        if sorted(arcs) != sorted(model):
            out.append(f"{name}: timing arcs {sorted(set(arcs) - model)} not in the model, "
                       f"{sorted(model - set(arcs))} missing" + (" (some twice)" if len(arcs) != len(set(arcs)) else ""))
        for t in timing_groups(c):
            if set(t["tables"]) != ONE_WAY.get(t["type"]):
                out.append(f"{name}: {t['pin']}->{t['output']} {t['type']} has tables {sorted(t['tables'])}")
        powers = sorted((pg["pin"], pg["output"], k) for pg in power_groups(c) for k in pg["tables"])
        want_p = sorted((p, o, POWER_OF.get(k, k)) for p, o, k, _ in arcs)
        if powers != want_p:
            out.append(f"{name}: internal_power {powers} != one per timing arc {want_p}")
    return out


def _statetable_problems(name: str, c, info) -> list[str]:
    """A dynamic cell's statetable, internal node pins and output state_functions against the model's."""
    groups = c.get_groups("statetable")
    if not info.dynamic:
        return [f"{name}: a static cell with a statetable"] if groups else []
    want = cellmod.statetable(info)
    if len(groups) != 1:
        return [f"{name}: {len(groups)} statetable groups, expected 1"]
    g, out = groups[0], []
    args = tuple(tuple(_s(a).split()) for a in g.args)
    if args != (tuple(want["inputs"]), want["nodes"]):
        out.append(f"{name}: statetable {args}, expected ({want['inputs']}, {want['nodes']})")
    rows = [" ".join(r.split()) for r in _s(g["table"]).split(",")]
    if rows != want["rows"]:
        bad = sorted(set(rows) ^ set(want["rows"]))
        out.append(f"{name}: statetable rows differ from the model's: {bad[:4]}")
    pins = {_s(p.args[0]): p for p in c.get_groups("pin")}
    for node in want["nodes"]:
        if node not in pins or _s(pins[node]["direction"]) != "internal":
            out.append(f"{name}: no internal pin {node}")
    for o, node in zip(info.outputs, want["nodes"]):
        sf = pins[o].get("state_function") if o in pins else None
        if sf is None or _s(sf) != node:
            out.append(f"{name}: output {o} state_function is {_s(sf) if sf is not None else 'missing'}, expected {node}")
    return out


def infos(cell_names: list[str]) -> dict:
    """The CellInfo of each cell, from its CDL and Verilog model."""
    return {n: cellmod.load(n, paths.CDL / f"{n}.cdl", work=paths.build_dir("char", n) / "check") for n in cell_names}


# ---------------------------------------------------------------- tables


def interpolate(index_1, index_2, values, x: float, y: float) -> float:
    """Bilinear interpolation in a Liberty table (linear extrapolation outside, as STA tools do)."""
    i1, i2, v = np.asarray(index_1, float).ravel(), np.asarray(index_2, float).ravel(), np.asarray(values, float)
    i = int(np.clip(np.searchsorted(i1, x) - 1, 0, len(i1) - 2))
    j = int(np.clip(np.searchsorted(i2, y) - 1, 0, len(i2) - 2))
    a = (x - i1[i]) / (i1[i + 1] - i1[i])
    b = (y - i2[j]) / (i2[j + 1] - i2[j])
    return float((1 - a) * (1 - b) * v[i, j] + a * (1 - b) * v[i + 1, j] + (1 - a) * b * v[i, j + 1] + a * b * v[i + 1, j + 1])


def timing_groups(cell_group) -> list[dict]:
    """[{output, pin, sense, type, when, tables: {name: (index_1, index_2, values)}}] in Liberty order;
    tables holds the ones the group has (a one-way group has one delay and one transition table)."""
    out = []
    for p in cell_group.get_groups("pin"):
        for tg in p.get_groups("timing"):
            tabs = {}
            for t in TABLES:
                g = tg.get_group(t) if any(x.group_name == t for x in tg.groups) else None
                if g is not None:
                    tabs[t] = (g.get_array("index_1").ravel(), g.get_array("index_2").ravel(), g.get_array("values"))
            out.append({"output": _s(p.args[0]), "pin": _s(tg["related_pin"]), "sense": _s(tg["timing_sense"]),
                        "type": _s(tg["timing_type"]) if tg.get("timing_type") is not None else "combinational",
                        "when": _s(tg["when"]) if tg.get("when") is not None else "", "tables": tabs})
    return out


def slowest_at_max_capacitance(lib) -> dict:
    """(cell, output) -> (max_capacitance, ns): the largest rise/fall_transition over the output's timing
    groups at index_1[0] and the load column at max_capacitance (None when a table lacks that column)."""
    out = {}
    for name, c in cells(lib).items():
        groups = timing_groups(c)
        for p in c.get_groups("pin"):
            if _s(p["direction"]) != "output":
                continue
            o, cap, vals = _s(p.args[0]), float(p["max_capacitance"]), []
            for g in groups:
                for k, (_, i2, v) in g["tables"].items():
                    if g["output"] == o and k.endswith("_transition"):
                        col = np.nonzero(np.isclose(i2, cap, rtol=1e-9, atol=0))[0]
                        vals.append(float(v[0, col[0]]) if len(col) else None)
            out[name, o] = (cap, max(vals) if vals and None not in vals else None)
    return out


def max_capacitance_problems(lib, max_transition_ns: float, accuracy: float) -> list[str]:
    """Every output's slowest edge at index_1[0] and max_capacitance within [1 - accuracy, 1] x the
    kit's max_transition (the rule of exs.char.sizing): above it a router that keeps max_capacitance
    builds a max_transition violation, below it the search stopped short."""
    lo = max_transition_ns * (1 - accuracy)
    out = []
    for (name, o), (cap, ns) in slowest_at_max_capacitance(lib).items():
        if ns is None:
            out.append(f"{name} {o}: a transition table has no load column at max_capacitance {cap}")
        elif ns > max_transition_ns:
            out.append(f"{name} {o}: {ns:.4f} ns at max_capacitance {cap} pF exceeds max_transition {max_transition_ns} ns")
        elif ns < lo:
            out.append(f"{name} {o}: {ns:.4f} ns at max_capacitance {cap} pF is below {lo:.4f} ns "
                       f"({accuracy:.1%} under max_transition {max_transition_ns} ns)")
    return out


def search_problems(result: dict) -> list[str]:
    """A characterisation result (exs.char.run) whose grid point [0][6] is not the max_capacitance search's
    last session: the same loads and the same slowest transition of every output."""
    where = f"{result['cell']} {result['corner']}"
    if not result["search"]:
        return [f"{where}: no max_capacitance search"]
    last, out = result["search"][-1], []
    for o in result["outputs"]:
        grid = max(t["transition"][0][-1] * 1000 for k, t in result["tables"].items() if k.endswith(f":{o}"))
        if not last["loads_pf"][o] == result["max_capacitance"][o] == result["index_2"][o][-1]:
            out.append(f"{where} {o}: searched at {last['loads_pf'][o]} pF, max_capacitance "
                       f"{result['max_capacitance'][o]} pF, last load column {result['index_2'][o][-1]} pF")
        if not math.isclose(grid, last["transition_ps"][o], rel_tol=1e-9):
            out.append(f"{where} {o}: the grid reads {grid:.3f} ps at [0][6], the search {last['transition_ps'][o]:.3f} ps")
    return out


def power_groups(cell_group) -> list[dict]:
    out = []
    for p in cell_group.get_groups("pin"):
        for ip in p.get_groups("internal_power"):
            tabs = {}
            for t in ("rise_power", "fall_power"):
                if any(x.group_name == t for x in ip.groups):
                    g = ip.get_group(t)
                    tabs[t] = (g.get_array("index_1").ravel(), g.get_array("index_2").ravel(), g.get_array("values"))
            out.append({"output": _s(p.args[0]), "pin": _s(ip["related_pin"]),
                        "when": _s(ip["when"]) if ip.get("when") is not None else "", "tables": tabs})
    return out


# ---------------------------------------------------------------- OpenSTA


KIT_BUF, KIT_INV = "sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__inv_1"


def chain_verilog(cell_pins: dict[str, tuple[tuple[str, ...], tuple[str, ...]]]) -> tuple[str, list[str]]:
    """A netlist 'top' chaining every cell of ours between kit cells: the first input of each cell
    comes through a kit buf_1 from the previous cell's first output (the first from a primary input),
    its other inputs from primary inputs, and each output drives a kit inv_1 to a primary output.
    Returns the Verilog and the pins (inst/pin) a path must pass through."""
    ports, body, through = ["in0"], [], []
    prev = "in0"
    for k, (name, (ins, outs)) in enumerate(sorted(cell_pins.items())):
        conns = []
        body.append(f"  wire b{k};\n  {KIT_BUF} kb{k} (.A({prev}), .X(b{k}));")
        for j, p in enumerate(ins):
            if j == 0:
                conns.append(f".{p}(b{k})")
            else:
                ports.append(f"i{k}_{p}")
                conns.append(f".{p}(i{k}_{p})")
        for o in outs:
            body.append(f"  wire u{k}_{o};")
            conns.append(f".{o}(u{k}_{o})")
            ports.append(f"o{k}_{o}")
            body.append(f"  {KIT_INV} ki{k}_{o} (.A(u{k}_{o}), .Y(o{k}_{o}));")
            through.append(f"u{k}/{o}")
        body.append(f"  {name} u{k} ({', '.join(conns)});")
        prev = f"u{k}_{outs[0]}"
    decl = [f"  input {p};" if not p.startswith("o") else f"  output {p};" for p in ports]
    return "module top (" + ", ".join(ports) + ");\n" + "\n".join(decl) + "\n" + "\n".join(body) + "\nendmodule\n", through


def sta(lib: Path, kit_corner: str, cell_pins: dict, work: Path) -> tuple[list[str], str]:
    """OpenSTA reads the kit Liberty of kit_corner and ours, links the chain and reports a path through
    every output of every cell of ours. Returns (problems, log)."""
    work.mkdir(parents=True, exist_ok=True)
    v, through = chain_verilog(cell_pins)
    (work / "top.v").write_text(v)
    kit = tools.kit_file(hdconv.KIT_LIB.format(corner=kit_corner))
    lines = [f"read_liberty {kit}", f"read_liberty {Path(lib).resolve()}", "read_verilog top.v", "link_design top",
             "create_clock -name vclk -period 10", "set_input_delay 0 -clock vclk [all_inputs]",
             "set_output_delay 0 -clock vclk [all_outputs]", "set_input_transition 0.05 [all_inputs]",
             "set_load 0.005 [all_outputs]"]
    for p in through:
        lines += [f'puts "EXS_THROUGH {p}"', f"report_checks -through [get_pins {p}] -fields {{input_pins}} -digits 3"]
    (work / "sta.tcl").write_text("\n".join(lines) + "\n")
    log = tools.run(["sta", "-no_init", "-exit", "sta.tcl"], work, "sta.log")
    problems = []
    for bad in ("not found", "No paths found", "black box", "Error"):
        if bad.lower() in log.lower():
            problems.append(f"OpenSTA says '{bad}', see {work / 'sta.log'}")
    blocks = log.split("EXS_THROUGH ")[1:]
    if len(blocks) != len(through):
        problems.append(f"{len(blocks)} reports for {len(through)} pins")
    for b in blocks:
        pin = b.split()[0]
        inst = pin.split("/")[0]
        k = int(inst[1:])
        name = sorted(cell_pins)[k]
        if not re.search(rf"{re.escape(inst)}/\S+\s*\({re.escape(name)}\)", b):
            problems.append(f"no path through {pin} ({name})")
    return problems, log


def sta_arcs(lib: Path, kit_corner: str, info, work: Path, clock: bool = False) -> tuple[list[str], str]:
    """OpenSTA on one cell alone (ports in, ports out) beside the kit Liberty: for every input, output
    and output edge, a path must exist exactly where the model has a combinational arc (info:
    exs.char.cell.CellInfo), so a one-way arc is timed in its own direction and not against it; a clock
    edge arc (the domino CLK) launches no path from a data input. clock: a domino CLK is a real clock;
    from the cell's CLK pin each output edge must then be launched exactly where the model has an edge
    arc, by that clock edge as from a flop (rising_edge: the output rises, falling_edge: it falls).
    Returns (problems, log)."""
    work.mkdir(parents=True, exist_ok=True)
    ports = [f"i_{p}" for p in info.inputs] + [f"o_{o}" for o in info.outputs]
    conns = ", ".join([f".{p}(i_{p})" for p in info.inputs] + [f".{o}(o_{o})" for o in info.outputs])
    (work / "top.v").write_text(f"module top ({', '.join(ports)});\n" + "".join(f"  input i_{p};\n" for p in info.inputs)
                                + "".join(f"  output o_{o};\n" for o in info.outputs)
                                + f"  {info.name} u0 ({conns});\nendmodule\n")
    kit = tools.kit_file(hdconv.KIT_LIB.format(corner=kit_corner))
    lines = [f"read_liberty {kit}", f"read_liberty {Path(lib).resolve()}", "read_verilog top.v", "link_design top",
             "set_input_transition 0.05 [all_inputs]", "set_load 0.005 [all_outputs]"]
    arcs = {(g.pin, g.output, g.timing_type.split("_")[-1]) for g in info.groups if not g.timing_type.endswith("_edge")}
    edges = {(g.output, "rise" if g.timing_type == "rising_edge" else "fall") for g in info.groups
             if g.timing_type.endswith("_edge")}
    if clock:
        lines += [f"create_clock -name clk -period 10 [get_ports i_{dynamic.CLOCK}]",
                  "set_output_delay 0 -clock clk [all_outputs]"]
        for o in info.outputs:
            for edge in ("rise", "fall"):
                lines += [f'puts "EXS_ARC {dynamic.CLOCK} {o} {edge} clock"',
                          f"report_checks -from [get_pins u0/{dynamic.CLOCK}] -{edge}_to [get_ports o_{o}] -digits 3"]
    else:
        lines += ["create_clock -name vclk -period 10", "set_input_delay 0 -clock vclk [all_inputs]",
                  "set_output_delay 0 -clock vclk [all_outputs]"]
        for p in info.inputs:
            for o in info.outputs:
                for edge in ("rise", "fall"):
                    lines += [f'puts "EXS_ARC {p} {o} {edge}"',
                              f"report_checks -from [get_ports i_{p}] -{edge}_to [get_ports o_{o}] -digits 3"]
    (work / "sta.tcl").write_text("\n".join(lines) + "\n")
    log = tools.run(["sta", "-no_init", "-exit", "sta.tcl"], work, "sta.log")
    problems = [f"OpenSTA says '{bad}', see {work / 'sta.log'}" for bad in ("not found", "black box", "Error")
                if bad.lower() in log.lower().replace("no paths found", "")]
    for b in log.split("EXS_ARC ")[1:]:
        p, o, edge, kind = (b.split()[:4] + [""])[:4]
        found = "No paths found" not in b and f"Endpoint: o_{o}" in b
        if kind == "clock":
            launched = found and f"Startpoint: u0 ({'rising' if edge == 'rise' else 'falling'} edge-triggered" in b
            if launched != ((o, edge) in edges):
                problems.append(f"{info.name}: {o} {edge} is {'' if launched else 'not '}launched by the "
                                f"{'rising' if edge == 'rise' else 'falling'} {p} edge, the model "
                                f"{'has' if (o, edge) in edges else 'has no'} such edge arc")
        elif found != ((p, o, edge) in arcs):
            problems.append(f"{info.name}: OpenSTA {'finds' if found else 'lacks'} a path {p} -> {o} {edge}, "
                            f"the model {'has' if (p, o, edge) in arcs else 'has no'} such arc")
    n = len(info.outputs) * 2 * (1 if clock else len(info.inputs))
    if log.count("EXS_ARC") != n:
        problems.append(f"{log.count('EXS_ARC')} reports for {n} questions")
    return problems, log


KIT_CLKBUF, KIT_FLOP, KIT_CTS_BUF = "sky130_fd_sc_hd__clkbuf_1", "sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__clkbuf_4"


def clock_tree_verilog(infos: dict) -> tuple[str, list[str], list[str]]:
    """A netlist 'top' of every given dynamic cell in a chain (domino cells first): a kit clkbuf_1 drives
    net ck to every domino CLK, each cell's first output feeds the next cell's first data input and a
    kit flop (fanout 2, as in a tree), every other output and the last cell's first output feed kit
    flops; the flops are clocked by port clk. Returns the Verilog, the domino CLK pins (inst/pin) and
    the data nets the cells drive."""
    ports, body, clk_pins = ["clk"], [f"  {KIT_CLKBUF} cb (.A(clk), .X(ck));"], []
    prev, data = None, []
    for k, (name, info) in enumerate(sorted(infos.items(), key=lambda kv: (dynamic.CLOCK not in kv[1].inputs, kv[0]))):
        conns = []
        for p in info.inputs:
            if p == dynamic.CLOCK:
                conns.append(f".{p}(ck)")
                clk_pins.append(f"u{k}/{p}")
            elif prev and not any(c.endswith(f"({prev})") for c in conns):
                conns.append(f".{p}({prev})")
            else:
                ports.append(f"i{k}_{p}")
                conns.append(f".{p}(i{k}_{p})")
        outs = [f"n{k}_{o}" for o in info.outputs]
        conns += [f".{o}({n})" for o, n in zip(info.outputs, outs)]
        body.append(f"  {name} u{k} ({', '.join(conns)});")
        prev = outs[0]
        data += outs
    for j, n in enumerate(data):
        ports.append(f"q{j}")
        body.append(f"  {KIT_FLOP} f{j} (.CLK(clk), .D({n}), .Q(q{j}));")
    decl = [f"  {'output' if p.startswith('q') else 'input'} {p};" for p in ports] + [f"  wire {w};" for w in ["ck"] + data]
    return "module top (" + ", ".join(ports) + ");\n" + "\n".join(decl + body) + "\nendmodule\n", clk_pins, data


def clock_network(lib: Path, lef: Path, infos: dict, work: Path) -> tuple[list[str], str]:
    """OpenROAD reads hd's tech LEF and LEF, our LEF, the kit's tt Liberty and lib, links
    clock_tree_verilog(infos) and puts a clock on port clk. Its OpenSTA clock network
    (sta::find_all_clk_nets) must be exactly clk and ck, and every domino CLK a register clock pin
    (all_registers -clock_pins): the clock ends at CLK and G, P are data. Then the design is placed and
    TritonCTS run: it must name no data net as a clock net (the issue's tree got clock buffers on every
    G net). Returns (problems, log)."""
    work.mkdir(parents=True, exist_ok=True)
    v, clk_pins, data = clock_tree_verilog(infos)
    (work / "top.v").write_text(v)
    kit = tools.kit_file(hdconv.KIT_LIB.format(corner="tt_025C_1v80"))
    side = 20 + 6 * len(data)    # um: room for every cell and flop at low density
    lines = [f"read_lef {tools.kit_file(f'{tools.HD}/techlef/sky130_fd_sc_hd__nom.tlef')}",
             f"read_lef {tools.kit_file(f'{tools.HD}/lef/sky130_fd_sc_hd.lef')}", f"read_lef {Path(lef).resolve()}",
             f"read_liberty {kit}", f"read_liberty {Path(lib).resolve()}", "read_verilog top.v", "link_design top",
             "create_clock -name clk -period 10 [get_ports clk]",
             'foreach n [sta::find_all_clk_nets] { puts "EXS_CLOCK_NET [$n getName]" }',
             'foreach p [all_registers -clock_pins] { puts "EXS_REG_CLOCK [get_full_name $p]" }',
             f'initialize_floorplan -die_area "0 0 {side} {side}" -core_area "5 5 {side - 5} {side - 5}" -site unithd',
             "make_tracks", "place_pins -hor_layers met3 -ver_layers met2",
             "global_placement -skip_io -density 0.3", "detailed_placement",
             f"clock_tree_synthesis -buf_list {KIT_CTS_BUF} -root_buf {KIT_CTS_BUF}"]
    (work / "clock.tcl").write_text("\n".join(lines) + "\n")
    log = tools.run(["openroad", "-no_init", "-exit", "clock.tcl"], work, "openroad.log", timeout=300)
    nets = sorted(l.split()[1] for l in log.splitlines() if l.startswith("EXS_CLOCK_NET "))
    regs = {l.split()[1] for l in log.splitlines() if l.startswith("EXS_REG_CLOCK ")}
    cts = set(re.findall(r'CTS-00(?:10|11|41)\]\s+(?:Clock net|Net) "([^"]+)"', log))
    problems = [f"OpenROAD says '{bad}', see {work / 'openroad.log'}" for bad in ("[ERROR", "Error:") if bad in log]
    if not clk_pins:
        problems.append("no domino cell (CLK pin) among the cells given")
    if nets != ["ck", "clk"]:
        problems.append(f"clock network {nets}, expected ['ck', 'clk']: data nets {sorted(set(nets) - {'ck', 'clk'})}")
    if missing := sorted(set(clk_pins) - regs):
        problems.append(f"domino CLK pins that are no register clock pin: {missing}")
    if "ck" not in cts or cts & set(data):
        problems.append(f"TritonCTS clock nets {sorted(cts)}: data nets {sorted(cts & set(data))}"
                        + ("" if "ck" in cts else ", and not ck"))
    return problems, log
