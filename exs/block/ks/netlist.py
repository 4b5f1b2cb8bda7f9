"""Structural Verilog of the 16-bit Kogge-Stone adders, generated from exs.block.ks.tree, and the
behavioural Verilog of the hd-only baseline.

Our three forms share the ends: exs_hd__pg_1 per bit (g, p), exs_hd__xor2_1 for s[0] = a[0] ^ b[0],
exs_hd__sum_1 for s[i] = p[i] ^ c[i], cout = G of the last grey node of column 15. The dot tree is:
  domino    exs_hd__dot_dom_1 / dotg_dom_1, CLK from a two-level tree of hd clock buffers (the paper's
            Fig. 6: a root buffer and one buffer per tree level, each driving that level's CLK pins)
  d3l       exs_hd__dot_d3l_1 / dotg_d3l_1
  oddeven   exs_hd__dot_oeo_1 / dotg_oeo_1 at odd levels, dot_oee_1 / dotg_oee_1 at even levels,
            GPRE, PPRE from the same column at level m-2 (tree.Node.pre)
Ports: a[15:0], b[15:0] (and clk for domino) -> s[15:0], cout.

Faults for the block checks (tests/test_ks16.py): ("pre_own", (m, i)) ties the precharge pins of
odd/even node (m, i) to its own outputs (GPRE = G, PPRE = P; a grey node's PPRE = G); ("swap_gi_gj",
(m, i)) swaps the nets on GI and GJ of node (m, i).
"""
from dataclasses import dataclass, field

from . import tree

FORMS = ("domino", "d3l", "oddeven")
HD_ONLY = ("hd_ks", "hd_plus")           # Yosys from the behavioural Kogge-Stone, and from a + b
CLK = "clk"
ROOT_BUF = "sky130_fd_sc_hd__clkbuf_2"
LEVEL_BUF = "sky130_fd_sc_hd__clkbuf_4"
PG, SUM, XOR = "exs_hd__pg_1", "exs_hd__sum_1", "exs_hd__xor2_1"
FAULTS = ("pre_own", "swap_gi_gj")


class NetlistError(ValueError):
    """A request the generator cannot honour (unknown form, fault or node)."""


@dataclass
class Inst:
    cell: str
    name: str
    pins: dict[str, str]


@dataclass
class Block:
    name: str
    form: str
    bits: int
    insts: list[Inst] = field(default_factory=list)

    @property
    def inputs(self) -> list[str]:
        return ([CLK] if self.form == "domino" else []) + [f"{v}[{i}]" for v in "ab" for i in range(self.bits)]

    @property
    def outputs(self) -> list[str]:
        return [f"s[{i}]" for i in range(self.bits)] + ["cout"]


def _cell(form: str, node: tree.Node) -> str:
    kind = {"domino": "dom", "d3l": "d3l", "oddeven": "oeo" if node.parity == "odd" else "oee"}[form]
    return f"exs_hd__dot{'' if node.black else 'g'}_{kind}_1"


def block_name(form: str, bits: int = tree.BITS) -> str:
    return f"ks{bits}_{form}"


def build(form: str, bits: int = tree.BITS, fault: tuple | None = None) -> Block:
    """The instance list of one adder."""
    if form not in FORMS:
        raise NetlistError(f"form {form!r} is not one of {FORMS}")
    nodes = tree.nodes(bits)
    tree.check(bits)
    if fault is not None:
        kind, where = fault
        if kind not in FAULTS:
            raise NetlistError(f"fault {kind!r} is not one of {FAULTS}")
        if where not in {(n.level, n.col) for n in nodes}:
            raise NetlistError(f"fault {kind}: no dot node at (level, column) {where}")
        if kind == "pre_own" and form != "oddeven":
            raise NetlistError("fault pre_own needs the oddeven form (precharge pins)")
    cout_at = tree.carry(bits - 1, bits)

    def g(ref):
        return "cout" if ref == cout_at else f"g{ref[0]}_{ref[1]}"

    def p(ref):
        return f"p{ref[0]}_{ref[1]}"

    b = Block(block_name(form, bits), form, bits)
    if form == "domino":
        b.insts.append(Inst(ROOT_BUF, "clkroot", {"A": CLK, "X": "clk_r"}))
        for m in range(1, tree.levels(bits) + 1):
            b.insts.append(Inst(LEVEL_BUF, f"clkbuf_l{m}", {"A": "clk_r", "X": f"clk_l{m}"}))
    for i in range(bits):
        b.insts.append(Inst(PG, f"pg_{i}", {"A": f"a[{i}]", "B": f"b[{i}]", "G": g((0, i)), "P": p((0, i))}))
    for n in nodes:
        me = (n.level, n.col)
        pins = {}
        if form == "domino":
            pins["CLK"] = f"clk_l{n.level}"
        if form == "oddeven":
            pins |= {"GPRE": g(n.pre), "PPRE": p(n.pre)}
        pins |= {"GI": g(n.hi), "PI": p(n.hi), "GJ": g(n.lo)}
        if n.black:
            pins["PJ"] = p(n.lo)
        pins["G"] = g(me)
        if n.black:
            pins["P"] = p(me)
        if fault is not None and fault[1] == me:
            pins = faulty(pins, fault[0])
        b.insts.append(Inst(_cell(form, n), f"dot_{n.level}_{n.col}", pins))
    b.insts.append(Inst(XOR, "sum_0", {"A": "a[0]", "B": "b[0]", "X": "s[0]"}))
    for i in range(1, bits):
        b.insts.append(Inst(SUM, f"sum_{i}", {"P": p((0, i)), "C": g(tree.carry(i - 1, bits)), "S": f"s[{i}]"}))
    return b


def faulty(pins: dict[str, str], kind: str) -> dict[str, str]:
    """A dot node's pin -> net map with fault kind applied (see the module's docstring)."""
    out = dict(pins)
    if kind == "pre_own":
        out["GPRE"], out["PPRE"] = pins["G"], pins.get("P", pins["G"])
    elif kind == "swap_gi_gj":
        out["GI"], out["GJ"] = pins["GJ"], pins["GI"]
    else:
        raise NetlistError(f"fault {kind!r} is not one of {FAULTS}")
    return out


def verilog(b: Block) -> str:
    """Structural Verilog of a block (nets named g<m>_<i>, p<m>_<i>, clk_l<m>)."""
    ports = [CLK] * (b.form == "domino") + ["a", "b", "s", "cout"]
    nets = sorted({n for i in b.insts for n in i.pins.values()} - set(b.inputs) - set(b.outputs)
                  - {CLK}, key=lambda s: (s[0], len(s), s))
    hi = b.bits - 1
    lines = [f"// generated by python -m exs.block.ks netlist: {b.bits}-bit Kogge-Stone adder, {b.form} form",
             f"module {b.name} ({', '.join(ports)});"]
    if b.form == "domino":
        lines.append(f"  input {CLK};")
    lines += [f"  input [{hi}:0] a;", f"  input [{hi}:0] b;", f"  output [{hi}:0] s;", "  output cout;"]
    lines += [f"  wire {n};" for n in nets]
    for i in b.insts:
        lines.append(f"  {i.cell} {i.name} ({', '.join(f'.{k}({v})' for k, v in i.pins.items())});")
    return "\n".join(lines + ["endmodule", ""])


def behavioural(bits: int = tree.BITS, plus: bool = False) -> str:
    """The hd-only baseline's source: Yosys maps it to hd cells. plus: s = a + b; else the same
    Kogge-Stone tree as our blocks, written as Boolean equations over generate loops."""
    name = f"ks{bits}_{'hd_plus' if plus else 'hd_ks'}"
    hi = bits - 1
    head = [f"// generated by python -m exs.block.ks netlist: hd-only baseline, {'a + b' if plus else 'behavioural Kogge-Stone'}",
            f"module {name} (a, b, s, cout);", f"  input [{hi}:0] a;", f"  input [{hi}:0] b;",
            f"  output [{hi}:0] s;", "  output cout;"]
    if plus:
        return "\n".join(head + ["  assign {cout, s} = a + b;", "endmodule", ""])
    body = [f"  wire [{hi}:0] g0 = a & b;", f"  wire [{hi}:0] p0 = a ^ b;"]
    for m in range(1, tree.levels(bits) + 1):
        d = 2 ** (m - 1)
        body += [f"  wire [{hi}:0] g{m}, p{m};",
                 f"  assign g{m}[{d - 1}:0] = g{m - 1}[{d - 1}:0];",
                 f"  assign p{m}[{d - 1}:0] = p{m - 1}[{d - 1}:0];",
                 f"  assign g{m}[{hi}:{d}] = g{m - 1}[{hi}:{d}] | p{m - 1}[{hi}:{d}] & g{m - 1}[{hi - d}:0];",
                 f"  assign p{m}[{hi}:{d}] = p{m - 1}[{hi}:{d}] & p{m - 1}[{hi - d}:0];"]
    last = tree.levels(bits)
    body += [f"  assign s = p0 ^ {{g{last}[{hi - 1}:0], 1'b0}};", f"  assign cout = g{last}[{hi}];"]
    return "\n".join(head + body + ["endmodule", ""])
