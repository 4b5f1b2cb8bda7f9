"""Our static cells beside the hd cells of the same function, as ABC sees them: area, input capacitance
and the worst delay over every arc at one point (input transition SLEW_NS, load LOAD_PF: the flow's
ABC_LOAD_IN_FF), each interpolated in its own Liberty tables (exs.char.check). A peer is any hd cell
whose outputs compute our cell's functions for some order of its inputs (truth tables compared)."""
import itertools
import re
from pathlib import Path

from exs.char import check

SLEW_NS = 0.1
LOAD_PF = 0.005
_CELL = re.compile(r'^    cell \("(\w+)"\) \{\n', re.M)
_PIN = re.compile(r'^        pin \("(\w+)"\) \{\n((?:^            .*\n|^\s*$\n|^                .*\n)*)', re.M)


def blocks(text: str) -> dict[str, str]:
    """Each cell group's text of a Liberty file, by cell name."""
    heads = list(_CELL.finditer(text))
    ends = [h.start() for h in heads[1:]] + [text.rindex("}")]
    return {h.group(1): text[h.start():e] for h, e in zip(heads, ends)}


def pins(block: str) -> tuple[list[str], dict[str, str]]:
    """Inputs (in order) and output functions of a cell group (pin-level attributes only)."""
    ins, outs = [], {}
    for m in _PIN.finditer(block):
        attrs = dict(re.findall(r'^            (\w+) : "?([^";]*)"?;', m.group(2), re.M))
        if attrs.get("direction") == "input":
            ins.append(m.group(1))
        elif attrs.get("direction") == "output" and "function" in attrs:
            outs[m.group(1)] = attrs["function"]
    return ins, outs


def _truth(ins: list[str], f: str) -> tuple[int, ...]:
    return tuple(check.eval_function(f, dict(zip(ins, v))) for v in itertools.product((0, 1), repeat=len(ins)))


def same_function(ours: tuple, kit: tuple) -> bool:
    """ours, kit: (inputs, {output: function}); equal for some order of kit's inputs and its outputs."""
    (ai, ao), (bi, bo) = ours, kit
    if len(ai) != len(bi) or len(ao) != len(bo) or not ao:
        return False
    want = sorted(_truth(ai, f) for f in ao.values())
    try:
        _truth(bi, next(iter(bo.values())))
    except ValueError:      # a function of internal state (a flop's IQ): no combinational peer
        return False
    return any(sorted(_truth(list(p), f) for f in bo.values()) == want for p in itertools.permutations(bi))


def figures(block: str, wrapper: str = "x") -> dict:
    """area, max input capacitance (pF) and worst arc delay (ns) at SLEW_NS / LOAD_PF of one cell group."""
    c = next(iter(check.cells(check.parse_text(f'library ("{wrapper}") {{\n{block}\n}}\n')).values()))
    delay = 0.0
    for t in check.timing_groups(c):
        for name in ("cell_rise", "cell_fall"):
            if name in t["tables"]:
                delay = max(delay, check.interpolate(*t["tables"][name], SLEW_NS, LOAD_PF))
    caps = [float(p["capacitance"]) for p in c.get_groups("pin") if check._s(p["direction"]) == "input"]
    return {"area": float(c["area"]), "cin_pf": max(caps), "delay_ns": delay}


def compare(ours_lib: Path, kit_lib: Path, names: list[str]) -> dict:
    """For each of our cells named: its figures and those of every hd peer."""
    ob, kb = blocks(Path(ours_lib).read_text()), blocks(Path(kit_lib).read_text())
    kit_pins = {k: pins(b) for k, b in kb.items()}
    out = {}
    for n in names:
        mine = pins(ob[n])
        peers = sorted(k for k, kp in kit_pins.items() if same_function(mine, kp))
        out[n] = {"figures": figures(ob[n]) | {"outputs": len(mine[1])}, "peers": {k: figures(kb[k]) for k in peers}}
    return out
