"""A canonical copy of an extracted netlist for the benches. Magic writes the coupling capacitors of a
cell in a different order from run to run (and now and then a value differs in its 5th digit); the
order alone changes ngspice's matrix and so the last digits of every result. The canonical copy has
the capacitor lines sorted (node pair in name order) and their values rounded to 0.001 fF (1 aF),
everything else as Magic wrote it, so the same layout gives the same Liberty."""
import os
import re
import threading
from pathlib import Path

from exs import paths, tools

CAP_ROUND_FF = 3          # decimals of fF kept


def _cap(line: str):
    w = line.split()
    a, b = sorted(w[1:3])
    m = re.fullmatch(r"([-+\d.eE]+)(f?)", w[3]) if len(w) == 4 else None
    if not m:
        raise tools.ToolError(f"unexpected capacitor line {line!r}")
    v = round(float(m.group(1)) * (1 if m.group(2) else 1e15), CAP_ROUND_FF)
    return a, b, v


def canonical(netlist: Path, out_dir: Path | None = None) -> Path:
    text = Path(netlist).read_text()
    lines = text.splitlines()
    caps = [i for i, ln in enumerate(lines) if re.match(r"C\d+\s", ln)]
    if caps and caps != list(range(caps[0], caps[0] + len(caps))):
        raise tools.ToolError(f"{netlist}: capacitor lines are not one block")
    merged: dict = {}
    for i in caps:
        a, b, v = _cap(lines[i])
        merged[a, b] = round(merged.get((a, b), 0.0) + v, CAP_ROUND_FF)
    block = [f"C{k} {a} {b} {v:.{CAP_ROUND_FF}f}f" for k, ((a, b), v) in enumerate(sorted(merged.items())) if v > 0]
    new = lines[:caps[0]] + block + lines[caps[-1] + 1:] if caps else lines
    new = [ln for ln in new if not ln.startswith("* NGSPICE file created")]
    out_dir = Path(out_dir) if out_dir else Path(netlist).parent
    out = out_dir / (Path(netlist).stem + "_canon.spice")
    body = f"* canonical copy of {Path(netlist).name} (exs.char.canon)\n" + "\n".join(new) + "\n"
    if not out.is_file() or out.read_text() != body:
        tmp = out.with_suffix(f".{os.getpid()}.{threading.get_ident()}.tmp")
        tmp.write_text(body)
        tmp.replace(out)
    return out
