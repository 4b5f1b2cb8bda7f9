"""The blocks' timing set-up (issue 28) against the README's statements of it: the clock period of our blocks
(config.mk's EXS_CLOCK_PERIOD) and of the hd-only adders (exs.block.ks.route.HD_CLOCK_NS, through the variables
route() gives the flow), and constraint.sdc's input and output delays and nothing else, one check per value.
The SDC is read as the flow reads it: config.mk's SDC_FILE, evaluated as Tcl with each block's
EXS_CLOCK_PERIOD and ports, every command it runs accounted for. Damage: each value changed in a copy of
config.mk, the SDC or the README, HD_CLOCK_NS changed, delays on a subset of the ports, an added command."""
import re
import tkinter
from pathlib import Path

import pytest

from exs import paths
from exs.block import flow
from exs.block.ks import route
from exs.block.ks.__main__ import BLOCKS

pytestmark = pytest.mark.case("c-sdc-values")

README = paths.ROOT / "README.md"
DATA_IN, DATA_OUT = ["a", "b"], ["s", "cout"]    # the adders' data ports; a clocked block also has the input clk
# OpenSTA's port queries over ::inputs and ::outputs; any other command is recorded in ::calls as its words
STUBS = r"""
set ::calls {}
proc get_ports args {
  set out {}
  foreach pats [lsearch -all -inline -not -exact $args -quiet] {
    foreach p $pats { lappend out {*}[lsearch -all -inline -glob [concat $::inputs $::outputs] $p] }
  }
  return $out
}
proc all_inputs {} { return $::inputs }
proc all_outputs {} { return $::outputs }
proc delete_from_list {list objs} { lmap x $list { if {$x in $objs} continue; set x } }
proc unknown args { lappend ::calls $args; return {} }
"""


def sdc_sets(text: str, period: str, clocked: bool) -> dict:
    """What the SDC text sets in a block run with EXS_CLOCK_PERIOD = period (clocked: with a clk port): the
    periods of clocks clk on the clk port (virtual without one), input and output delays against clk per port,
    and every other command (a safe Tcl interpreter: no env, files or exec)."""
    tcl = tkinter.Tcl()
    child = tcl.eval("interp create -safe")
    ports = {"::inputs": ["clk"] * clocked + DATA_IN, "::outputs": DATA_OUT, "::env(EXS_CLOCK_PERIOD)": period}
    for var, value in ports.items():
        tcl.call(child, "eval", ("set", var, value))
    tcl.call(child, "eval", STUBS)
    tcl.call(child, "eval", text)
    out = {"clock": [], "input": {}, "output": {}, "other": []}
    for call in tcl.splitlist(tcl.eval(f"{child} eval {{set ::calls}}")):
        match words := list(tcl.splitlist(call)):
            case ["create_clock", "-name", "clk", "-period", p, *on] if on == ["clk"] * clocked:
                out["clock"].append(float(p))
            case ["set_input_delay" | "set_output_delay", d, "-clock", "clk", objs]:
                out[words[0].split("_")[1]].update(dict.fromkeys(tcl.splitlist(objs), float(d)))
            case _:
                out["other"].append(" ".join(words))
    return out


def flow_timing(config: Path = flow.CONFIG) -> dict[str, dict]:
    """sdc_sets of each block's flow run: config's variables, those route() sets for a 16-bit adder over them
    (the every-cell block, of exs.block.flow.run's default, runs with config's alone and has a clk port)."""
    base = dict(re.findall(r"^export (\w+) \??= (.*)$", config.read_text(), re.M))
    runs = {"every-cell": (True, {})} | {b: (b in route.CLOCKS, route.settings(b)) for b in BLOCKS}
    out = {}
    for block, (clocked, extra) in runs.items():
        v = base | extra
        sdc = Path(v["SDC_FILE"].replace("$(EXS_ROOT)", str(paths.ROOT)))
        out[block] = sdc_sets(sdc.read_text(), v["EXS_CLOCK_PERIOD"], clocked)
    return out


OURS = ["every-cell"] + [b for b in BLOCKS if b in route.KEEP]
HD = [b for b in BLOCKS if b not in route.KEEP]
# each value the README states: the blocks it holds in, the key of sdc_sets, what that must be for a stated
# value v, and the README's sentences that state it (v in group 1; each must be there)
STATED = {
    "clock period of our blocks": (OURS, "clock", lambda v: [float(v)], (
        r"one clock, `clk` \(on the `clk` port, virtual in a block without one\), of period `EXS_CLOCK_PERIOD` "
        r"\(([\d.]+) ns for our blocks\)", r"under the ([\d.]+) ns clock of our blocks")),
    "clock period of the hd-only adders": (HD, "clock", lambda v: [float(v)], (
        r"`HD_CLOCK_NS` in `exs/block/ks/route\.py`: ([\d.]+) ns",)),
    "input delay on every non-clock input": (OURS + HD, "input", lambda v: dict.fromkeys(DATA_IN, float(v)), (
        r"([\d.]+) ns of input delay on every input but `clk`", r"([\d.]+) ns of input and of output delay")),
    "output delay on every output": (OURS + HD, "output", lambda v: dict.fromkeys(DATA_OUT, float(v)), (
        r"([\d.]+) ns of output delay on every output", r"([\d.]+) ns of input and of output delay")),
    "no other SDC command": (OURS + HD, "other", lambda v: [], (r"delay on every output, and (nothing) else",)),
}


def mismatches(what: str, readme: str, timing: dict) -> list[str]:
    """Each README statement of what (STATED) that is missing or that the flow's timing (flow_timing) differs from."""
    blocks, key, want, patterns = STATED[what]
    text = " ".join(readme.split())
    got = {b: timing[b][key] for b in blocks}
    out = []
    for pat in patterns:
        found = re.findall(pat, text)
        out += [f"README has no {pat!r}"] * (not found)
        out += [f"README {v!r} ({pat!r}), flow {got}" for v in found if got != {b: want(v) for b in blocks}]
    return out


@pytest.mark.parametrize("what", STATED)
def test_the_flow_sets_the_readme_value(what):
    assert mismatches(what, README.read_text(), flow_timing()) == []


def fails(readme: str, timing: dict) -> set[str]:
    return {what for what in STATED if mismatches(what, readme, timing)}


# (what must fail, file of exs/block, its text, the damaged text)
FLOW_DAMAGE = {
    "our clock 20 ns": ({"clock period of our blocks"}, "config.mk", "EXS_CLOCK_PERIOD ?= 10", "EXS_CLOCK_PERIOD ?= 20"),
    "input delay 0": ({"input delay on every non-clock input"}, "constraint.sdc", "set_input_delay 1 ", "set_input_delay 0 "),
    "output delay 0": ({"output delay on every output"}, "constraint.sdc", "set_output_delay 1 ", "set_output_delay 0 "),
    "input delay on a only": ({"input delay on every non-clock input"}, "constraint.sdc",
                              "[delete_from_list [all_inputs] $clk_port]", "[get_ports a]"),
    "input delay on clk too": ({"input delay on every non-clock input"}, "constraint.sdc",
                               "[delete_from_list [all_inputs] $clk_port]", "[all_inputs]"),
    "output delay on s only": ({"output delay on every output"}, "constraint.sdc", "[all_outputs]", "[get_ports s]"),
    "virtual clock 10 ns": ({"clock period of the hd-only adders"}, "constraint.sdc", "-period $period }", "-period 10 }"),
    "no virtual clock": ({"clock period of our blocks", "clock period of the hd-only adders"}, "constraint.sdc",
                         " else { create_clock -name clk -period $period }", ""),
    "input delay -max": ({"input delay on every non-clock input", "no other SDC command"}, "constraint.sdc",
                         "set_input_delay 1 -clock", "set_input_delay 1 -max -clock"),
    "added set_max_delay": ({"no other SDC command"}, "constraint.sdc", "[all_outputs]\n",
                            "[all_outputs]\nset_max_delay 0.5 -from [all_inputs] -to [all_outputs]\n"),
    "added set_load": ({"no other SDC command"}, "constraint.sdc", "[all_outputs]\n", "[all_outputs]\nset_load 0.01 [all_outputs]\n"),
}


@pytest.mark.parametrize("damage", FLOW_DAMAGE)
def test_a_changed_flow_value_fails_alone(damage, tmp_path):
    """config.mk and the SDC copied (config's SDC_FILE the copy), one of them damaged."""
    what, name, old, new = FLOW_DAMAGE[damage]
    sdc, config = tmp_path / "constraint.sdc", tmp_path / "config.mk"
    sdc.write_text((flow.CONFIG.parent / "constraint.sdc").read_text())
    config.write_text(flow.CONFIG.read_text().replace("$(EXS_ROOT)/exs/block/constraint.sdc", str(sdc)))
    readme = README.read_text()
    assert fails(readme, flow_timing(config)) == set()
    damaged = tmp_path / name
    assert old in damaged.read_text()
    damaged.write_text(damaged.read_text().replace(old, new))
    assert fails(readme, flow_timing(config)) == what


def test_a_changed_hd_clock_fails_alone(monkeypatch):
    monkeypatch.setattr(route, "HD_CLOCK_NS", 5.0)
    assert fails(README.read_text(), flow_timing()) == {"clock period of the hd-only adders"}


@pytest.mark.parametrize("what, pattern", [pytest.param(w, p, id=f"{w}, statement {i + 1}")
                                           for w, s in STATED.items() for i, p in enumerate(s[3])])
def test_a_changed_readme_value_fails(what, pattern, tmp_path):
    """The README's statement (pattern) of what, its value changed in a copy."""
    text = " ".join(README.read_text().split())
    copy = tmp_path / "README.md"
    copy.write_text(re.sub(pattern, lambda m: text[m.start():m.start(1)] + "9" + text[m.end(1):m.end()], text, count=1))
    assert what in fails(copy.read_text(), flow_timing())
