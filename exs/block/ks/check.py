"""Functional check of a generated or synthesised adder netlist with iverilog: our cell models
(verilog/<cell>.v, stateful for the dynamic cells) and the kit's hd models, every operand pair checked
against Python integer addition.

Cycles per form (the same order as the ngspice bench, exs.block.ks.bench):
  domino    clk low (precharge; cout must be 0), operands change, clk high (evaluate), check
  d3l, oddeven  operands to zero (precharge; s and cout must be 0), operands to the pair, check
  static    operands to the pair, check
a and b change in one assignment (one 2n-bit register), as the bench drives them in one edge.
"""
from pathlib import Path

from exs import paths, sim, tools

from .operands import Op


def _tb(top: str, form: str, bits: int, ops: list[Op]) -> str:
    mask = (1 << bits) - 1
    clk = form == "domino"
    lines = ["`timescale 1ns/1ps", "module ks_tb;", f"  reg [{2 * bits - 1}:0] ab;", "  reg clk;",
             f"  wire [{bits - 1}:0] s;", "  wire cout;", "  integer bad;",
             f"  {top} dut ({'.clk(clk), ' if clk else ''}.a(ab[{2 * bits - 1}:{bits}]), .b(ab[{bits - 1}:0]), .s(s), .cout(cout));",
             "  initial begin", "    bad = 0; clk = 0; ab = 0; #10;"]
    for k, o in enumerate(ops):
        want = o.a + o.b
        if form == "domino":
            lines.append(f"    clk = 0; #5 if (cout !== 1'b0) begin bad = bad + 1; $display(\"PRE {k} %b\", cout); end")
            lines.append(f"    ab = {2 * bits}'h{(o.a << bits) | o.b:x}; #5 clk = 1; #5")
        elif form in ("d3l", "oddeven"):
            lines.append(f"    ab = 0; #5 if ({{cout, s}} !== 0) begin bad = bad + 1; $display(\"PRE {k} %b%b\", cout, s); end")
            lines.append(f"    ab = {2 * bits}'h{(o.a << bits) | o.b:x}; #5")
        else:
            lines.append(f"    ab = {2 * bits}'h{(o.a << bits) | o.b:x}; #5")
        lines.append(f"    if ({{cout, s}} !== {bits + 1}'h{want:x}) begin bad = bad + 1; "
                     f"$display(\"BAD {k} %h %b%b want {want & mask:x} {want >> bits}\", ab, cout, s); end")
    lines += ["    $display(\"DONE %0d\", bad);", "    $finish;", "  end", "endmodule", ""]
    return "\n".join(lines)


def cell_models(netlist: Path) -> list[Path]:
    """verilog/<cell>.v of every exs_hd cell the netlist instantiates."""
    text = Path(netlist).read_text()
    return [p for p in sorted(paths.VERILOG.glob("exs_hd__*.v")) if p.stem != "exs_hd.blackbox" and p.stem in text]


def run(netlist: Path, top: str, form: str, bits: int, ops: list[Op], work: Path) -> list[str]:
    """The failures (empty: every pair right, and precharge clean)."""
    work.mkdir(parents=True, exist_ok=True)
    (work / "tb.v").write_text(_tb(top, form, bits, ops))
    kit = sim.kit_model()
    cmd = ["iverilog", "-g2012", "-s", "ks_tb", "-o", "tb.vvp"] + [f"-D{d}" for d in kit.defines]
    cmd += [str(s) for s in kit.sources] + [str(p) for p in cell_models(netlist)] + [str(Path(netlist).resolve()), "tb.v"]
    tools.run(cmd, work, "iverilog.log")
    out = tools.run(["vvp", "-n", "tb.vvp"], work, "vvp.log").splitlines()
    done = [ln for ln in out if ln.startswith("DONE ")]
    if not done:
        raise tools.ToolError(f"iverilog bench of {top} did not finish, see {work}/vvp.log")
    bad = [ln for ln in out if ln.startswith(("BAD ", "PRE "))]
    if len(bad) != int(done[0].split()[1]):
        raise tools.ToolError(f"iverilog bench of {top}: failure count mismatch, see {work}/vvp.log")
    return bad
