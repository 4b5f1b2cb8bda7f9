"""The every-cell block (issue 8): a structural Verilog netlist, generated, that places every cell of the
library at least twice.

A 9-bit Kogge-Stone prefix adder: kit flops (dfxtp_1) register a, b at the inputs and the sum, carry
out and two parity bits at the outputs; pg cells make (g, p) per bit; a Kogge-Stone tree of dot
operators (black where a later level needs P, grey otherwise), its forms dealt in turn (domino and D3L
from level 1, odd/even from level 2, whose GPRE/PPRE are the same bit's group from level m-2); sum
cells make s[i] = p[i] ^ c[i]; a parity tree over a and one over the sum use every XOR/XNOR cell. The
domino CLK pins and the flops hang on the one clock `clk`, from which clock-tree synthesis builds the
kit buffer tree. The tree mixes forms for coverage, not for timing: the block proves placement,
routing and sign-off, not the adder's speed.

python -m exs.block.netlist [--out FILE.v]
"""
import re
import sys
from collections import Counter

from .. import cli, describe

TOP = "exs_block"
BITS = 9
FLOP = "sky130_fd_sc_hd__dfxtp_1"
BLACK = {1: ["dom", "d3l"], 2: ["oeo", "oee", "dom", "d3l"]}      # forms by level; later levels as level 2
GREY = {1: ["dom", "d3l"], 2: ["oeo", "oee", "d3l", "dom"]}
PG = ["exs_hd__pg_1", "exs_hd__pg_2"]
SUM = ["exs_hd__sum_1", "exs_hd__sum_2"]
XORS = ["exs_hd__xor2_1", "exs_hd__xnor2_1", "exs_hd__xor2_2", "exs_hd__xnor2_2", "exs_hd__xor2_4",
        "exs_hd__xnor2_4"]
XOR_OUT = {c: ("Y" if "xnor" in c else "X") for c in XORS + ["exs_hd__xor2tg_1"]}
TG = "exs_hd__xor2tg_1"          # not restoring: only in the first parity level, B from a flop


class Netlist:
    def __init__(self):
        self.lines, self.wires, self.n = [], [], Counter()

    def wire(self, name: str) -> str:
        self.wires.append(name)
        return name

    def inst(self, cell: str, pins: dict, name: str | None = None) -> None:
        self.n[cell] += 1
        name = name or f"u_{cell.split('__')[-1]}_{self.n[cell]}"
        self.lines.append(f"  {cell} {name} ({', '.join(f'.{p}({n})' for p, n in pins.items())});")


def _dot(nl: Netlist, form: str, black: bool, lvl: int, i: int, hi: tuple, lo: tuple, pre: tuple) -> tuple:
    """(G, P) of dot(hi, lo) at level lvl, bit i; P is None for a grey cell."""
    cell = f"exs_hd__dot{'' if black else 'g'}_{form}_1"
    g = nl.wire(f"g{lvl}_{i}")
    pins = {"CLK": "clk"} if form == "dom" else {"GPRE": pre[0], "PPRE": pre[1]} if form.startswith("oe") else {}
    pins |= {"GI": hi[0], "PI": hi[1], "GJ": lo[0]}
    if black:
        p = nl.wire(f"p{lvl}_{i}")
        pins |= {"PJ": lo[1], "G": g, "P": p}
        nl.inst(cell, pins)
        return g, p
    pins["G"] = g
    nl.inst(cell, pins)
    return g, None


def _parity(nl: Netlist, bits: list[str], tag: str, turn: list) -> str:
    """A balanced XOR tree over bits; the xor2tg_1 pairs two flop outputs in the first level only."""
    level, k = list(bits), 0
    while len(level) > 1:
        nxt = []
        for a, b in zip(level[0::2], level[1::2]):
            k += 1
            cell = turn.pop(0) if turn else XORS[k % len(XORS)]
            out = nl.wire(f"{tag}{k}")
            nl.inst(cell, {"A": a, "B": b, XOR_OUT[cell]: out})
            nxt.append(out)
        level = nxt + ([level[-1]] if len(level) % 2 else [])
    return level[0]


def generate(bits: int = BITS) -> str:
    nl = Netlist()
    q = {}
    for v in ("a", "b"):
        for i in range(bits):
            q[v, i] = nl.wire(f"{v}q_{i}")
            nl.inst(FLOP, {"CLK": "clk", "D": f"{v}[{i}]", "Q": q[v, i]}, f"ff_{v}{i}")
    gp = {}
    for i in range(bits):
        g, p = nl.wire(f"g0_{i}"), nl.wire(f"p0_{i}")
        nl.inst(PG[i % 2], {"A": q["a", i], "B": q["b", i], "G": g, "P": p})
        gp[0, i] = (g, p)
    black_turn, grey_turn, lvl, span = Counter(), Counter(), 1, 1
    while span < bits:
        for i in range(span, bits):
            black = i - 2 * span >= 0          # P is needed by the next level only if the span can still grow
            table = (BLACK if black else GREY)[min(lvl, 2)]
            turn = black_turn if black else grey_turn
            form = table[turn[min(lvl, 2)] % len(table)]
            turn[min(lvl, 2)] += 1
            pre = gp.get((lvl - 2, i), (None, None))
            if form.startswith("oe") and pre[1] is None:   # grey group of level m-2: no P, take the cell's own PI
                pre = (pre[0], gp[lvl - 1, i][1])
            gp[lvl, i] = _dot(nl, form, black, lvl, i, gp[lvl - 1, i], gp[lvl - 1, i - span], pre)
        for i in range(span):
            gp[lvl, i] = gp[lvl - 1, i]
        lvl, span = lvl + 1, span * 2
    carry = [gp[lvl - 1, i][0] for i in range(bits)]          # c[i+1] = G of bits i..0
    s = [gp[0, 0][1]]
    for i in range(1, bits):
        si = nl.wire(f"s_{i}")
        nl.inst(SUM[i % 2], {"P": gp[0, i][1], "C": carry[i - 1], "S": si})
        s.append(si)
    outs = {f"s[{i}]": s[i] for i in range(bits)} | {"cout": carry[-1]}
    # the transmission-gate XORs see flop outputs on B only (and A), in the a-parity tree's first level
    outs["par_a"] = _parity(nl, [q["a", i] for i in range(bits)], "pa", [TG, TG])
    outs["par_s"] = _parity(nl, s[1:], "ps", [])
    for port, net in outs.items():
        nl.inst(FLOP, {"CLK": "clk", "D": net, "Q": port}, f"ff_{port.replace('[', '').replace(']', '')}")
    head = [f"// generated by python -m exs.block.netlist: every exs_hd cell at least twice, {bits}-bit Kogge-Stone",
            f"module {TOP} (clk, a, b, s, cout, par_a, par_s);",
            "  input clk;", f"  input [{bits - 1}:0] a;", f"  input [{bits - 1}:0] b;",
            f"  output [{bits - 1}:0] s;", "  output cout;", "  output par_a;", "  output par_s;"]
    return "\n".join(head + [f"  wire {w};" for w in nl.wires] + nl.lines + ["endmodule", ""])


def counts(verilog: str) -> Counter:
    """Instances per cell in a structural netlist (ours, or the flow's 6_final.v)."""
    return Counter(re.findall(r"^\s*((?:exs|sky130)_\w+)\s+\S+\s*\(", verilog, re.M))


def missing_from(counts: dict) -> list[str]:
    """Cells of the library with fewer than two instances."""
    return [cell for cell in describe.all_cells() if counts.get(cell, 0) < 2]


def missing(verilog: str) -> list[str]:
    return missing_from(counts(verilog))


def main(argv: list[str]) -> int:
    ap = cli.parser("block.netlist", __doc__)
    ap.add_argument("--out", type=cli.out_file, help="the Verilog file (default: standard output)")
    out = ap.parse_args(argv).out
    text = generate()
    if m := missing(text):
        print(f"netlist: cells placed fewer than twice: {m}", file=sys.stderr)
        return 1
    if out:
        out.write_text(text)
    else:
        sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(cli.run("block.netlist", main, sys.argv[1:]))
