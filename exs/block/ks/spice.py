"""A whole adder as one SPICE file, the bench's device under test: the structural Verilog (ours or
Yosys's) turned into a .subckt of cell instances, followed by the .subckt of every cell it uses, ours
from cdl/<cell>.cdl (hand-written schematics) and the kit's from its hd spice netlist.

Top .subckt ports, in our CDL order: inputs (clk for domino, a[0..n-1], b[0..n-1]), VGND VNB VPB VPWR,
outputs (s[0..n-1], cout). The bench reads the port list off the .subckt line, so a Magic-extracted
routed block with the same port names drops in (exs.block.ks.bench.ports; its VPB, VNB may be absent
and a VSUBS port is tied with VNB).
"""
import re
from pathlib import Path

from exs import paths, tools

POWER = ("VGND", "VNB", "VPB", "VPWR")


class VerilogError(ValueError):
    """A structural netlist this reader does not understand."""


def _bits(decl: str) -> list[str]:
    m = re.match(r"\s*(?:\[(\d+):(\d+)\])?\s*(.+)$", decl)
    names = [n.strip() for n in m.group(3).split(",") if n.strip()]
    if m.group(1) is None:
        return names
    hi, lo = int(m.group(1)), int(m.group(2))
    rng = range(lo, hi + 1) if hi >= lo else range(lo, hi - 1, -1)
    return [f"{n}[{i}]" for n in names for i in rng]


def parse(text: str) -> tuple[str, list[str], list[str], list[tuple[str, str, dict[str, str]]]]:
    """(module, inputs, outputs, instances) of a flat structural Verilog module; assigns are merged
    into the nets they name (the driven side takes the other's name), 1'b0 / 1'b1 become VGND / VPWR."""
    text = re.sub(r"//.*?$|/\*.*?\*/", "", text, flags=re.M | re.S)
    mod = re.search(r"\bmodule\s+(\S+)\s*\(", text)
    if not mod or text.count("endmodule") != 1:
        raise VerilogError("expected exactly one module")
    inputs, outputs, insts, alias = [], [], [], {}
    for stmt in text[mod.end():].split(";")[1:]:     # [0]: the port list
        s = " ".join(stmt.split())
        if not s or s.startswith(("wire ", "endmodule")):
            continue
        if s.startswith("input "):
            inputs += _bits(s[6:])
        elif s.startswith("output "):
            outputs += _bits(s[7:])
        elif s.startswith("assign "):
            lhs, rhs = (x.strip() for x in s[7:].split("="))
            alias[rhs] = lhs
        else:
            m = re.match(r"(\S+) (\S+) ?\((.*)\)$", s)
            if not m:
                raise VerilogError(f"cannot read statement: {s[:80]}")
            pins = dict(re.findall(r"\.(\w+)\(\s*([^()]*?)\s*\)", m.group(3)))
            insts.append((m.group(1), m.group(2), pins))
    const = {"1'b0": "VGND", "1'h0": "VGND", "1'b1": "VPWR", "1'h1": "VPWR"}

    def net(n):
        n = n.replace(" ", "").lstrip("\\")
        seen = set()
        while n in alias and n not in seen:
            seen.add(n)
            n = alias[n]
        return const.get(n, n)
    return mod.group(1), inputs, outputs, [(c, i, {p: net(n) for p, n in pins.items()}) for c, i, pins in insts]


def _subckts(text: str) -> dict[str, tuple[list[str], str]]:
    """name -> (ports, whole .subckt ... .ends text)."""
    out = {}
    text = re.sub(r"\n\+", " ", text)
    for m in re.finditer(r"^\.subckt\s+(\S+)\s+([^\n]*)\n(.*?)^\.ends[^\n]*", text, re.M | re.S | re.I):
        out[m.group(1)] = ([p for p in m.group(2).split() if "=" not in p], m.group(0))
    return out


def library(cells: set[str]) -> dict[str, tuple[list[str], str]]:
    """The .subckt of each cell: ours from cdl/, kit cells from the kit's hd spice netlist."""
    kit = None
    out = {}
    for c in sorted(cells):
        if c.startswith("exs_hd__"):
            f = paths.CDL / f"{c}.cdl"
            if not f.is_file():
                raise tools.ToolError(f"no schematic {f} for {c}")
            out[c] = _subckts(f.read_text())[c]
        else:
            kit = kit or _subckts(tools.kit_file(tools.HD_SPICE).read_text())
            if c not in kit:
                raise tools.ToolError(f"{c}: not in the kit's hd spice netlist")
            out[c] = kit[c]
    return out


def from_verilog(verilog: Path, out: Path) -> Path:
    """Write the schematic-level SPICE of a structural netlist; returns out."""
    top, inputs, outputs, insts = parse(Path(verilog).read_text())
    lib = library({c for c, _, _ in insts})
    lines = [f"* {top}: schematic-level netlist from {Path(verilog).name} (exs.block.ks.spice):",
             "* our cells from their hand-written CDL, kit cells from the kit's hd spice",
             f".subckt {top} {' '.join(inputs + list(POWER) + outputs)}"]
    for cell, name, pins in insts:
        ports = lib[cell][0]
        missing = [p for p in ports if p not in pins and p not in POWER]
        extra = set(pins) - set(ports)
        if missing or extra:
            raise VerilogError(f"{name} ({cell}): pins missing {missing}, unknown {sorted(extra)}")
        lines.append(f"X{name} {' '.join(pins.get(p, p) for p in ports)} {cell}")
    lines += [".ends", ""] + [lib[c][1] for c in sorted(lib)] + [""]
    tmp = Path(out).with_suffix(".tmp")
    tmp.write_text("\n".join(lines))
    tmp.replace(out)
    return Path(out)
