"""Measured values for exs.figures, read from the committed reports and views.

Each reader takes (root, goal, item) and returns (value, where): value None means the figure is not
measured yet, and `where` then says what is missing. Reports are read by their markdown tables.
"""
import re
from pathlib import Path

from exs import rules


def tables(text: str) -> list[tuple[list[str], list[str], list[list[str]]]]:
    """Every markdown table: (headings above it, outermost first; header cells; rows of cells)."""
    out, heads, lines = [], [], text.splitlines()
    i = 0
    while i < len(lines):
        s = lines[i].strip()
        m = re.match(r"^(#+)\s+(.*)$", s)
        if m:
            heads = heads[:len(m.group(1)) - 1] + [m.group(2)]
        elif s.startswith("|") and i + 1 < len(lines) and re.match(r"^\|[\s:|-]+\|$", lines[i + 1].strip()):
            header = _cells(s)
            rows = []
            i += 2
            while i < len(lines) and lines[i].strip().startswith("|"):
                rows.append(_cells(lines[i].strip()))
                i += 1
            out.append((list(heads), header, rows))
            continue
        i += 1
    return out


def _cells(line: str) -> list[str]:
    return [c.strip() for c in line.strip().strip("|").split("|")]


def _number(text: str) -> float | None:
    m = re.match(r"^-?\d+(?:\.\d+)?", text.strip())
    return float(m.group(0)) if m else None


def _read(root: Path, goal: dict) -> str | None:
    p = root / goal["report"]
    return p.read_text() if p.exists() else None


def sites(root: Path, goal: dict, cell: str):
    """Cell width in unithd sites: the SIZE of its MACRO in the LEF (read off the layout's 81/4 box)."""
    text = _read(root, goal)
    if text is None:
        return None, f"{goal['report']} missing"
    m = re.search(rf"^MACRO {re.escape(cell)}\s*$.*?^\s*SIZE\s+([\d.]+)\s+BY", text, re.M | re.S)
    if not m:
        return None, f"no cell {cell} in {goal['report']}"
    site = rules.load(root / "rules" / "sky130_hd.toml").template["site"]
    return round(float(m.group(1)) / site, 3), ""


def xor_bench(root: Path, goal: dict, cell: str):
    """A ratio column of the tt summary in reports/compare_xor.md (ours / kit)."""
    text = _read(root, goal)
    if text is None:
        return None, f"{goal['report']} missing"
    for heads, header, rows in tables(text):
        if heads[-2:] and heads[-1] == "Summary" and heads[-2].startswith("tt_") and header[0] == "ours":
            if goal["column"] not in header:
                return None, f"no column '{goal['column']}' in {goal['report']}"
            k = header.index(goal["column"])
            for r in rows:
                if r[0] == cell:
                    return _number(r[k]), "tt"
            return None, f"no row {cell} in {goal['report']}"
    return None, f"no tt summary in {goal['report']}"


def pg_delay(root: Path, goal: dict, cell: str):
    """Worst per-output delay ratio against ha_1 at tt (reports/cells.md)."""
    text = _read(root, goal)
    if text is None:
        return None, f"{goal['report']} missing"
    for heads, header, rows in tables(text):
        if heads and heads[-1].startswith(f"{cell} vs ") and header[0] == "output":
            k = next(i for i, h in enumerate(header) if h.startswith("tt_")) + 2
            worst = max(rows, key=lambda r: _number(r[k]))
            return _number(worst[k]), f"tt, output {worst[0]}"
    return None, f"no {cell} comparison in {goal['report']}"


def _dot_rows(root: Path, goal: dict):
    """compare_dot.md: {corner: {cell name: row as dict}}."""
    text = _read(root, goal)
    if text is None:
        return None
    out = {}
    for heads, header, rows in tables(text):
        if heads and header[0] == "cell":
            out[heads[-1]] = {r[0]: dict(zip(header, r)) for r in rows}
    return out


def _dot_worst(root, goal, cell, ratio):
    corners = _dot_rows(root, goal)
    if corners is None:
        return None, f"{goal['report']} missing"
    worst = None
    for corner, rows in corners.items():
        if cell not in rows:
            return None, f"no row {cell} in {goal['report']}"
        r = ratio(rows[cell], rows)
        if worst is None or r > worst[0]:
            worst = (r, corner)
    if worst is None:
        return None, f"no table in {goal['report']}"
    return round(worst[0], 3), worst[1]


def dot_eval(root: Path, goal: dict, cell: str):
    """Worst evaluate delay (G or P) / hd a21o_1's, worst corner."""
    def ratio(row, rows):
        mine = [_number(row[k]) for k in ("G eval (ps)", "P eval (ps)") if _number(row[k]) is not None]
        return max(mine) / _number(rows["hd a21o_1"]["G eval (ps)"])
    return _dot_worst(root, goal, cell, ratio)


def dot_energy(root: Path, goal: dict, cell: str):
    """Energy per cycle / hd a21o_1 + and2_1's, worst corner."""
    def ratio(row, rows):
        return _number(row["E cycle (fJ)"]) / _number(rows["hd a21o_1 + and2_1"]["E cycle (fJ)"])
    return _dot_worst(root, goal, cell, ratio)


def ci_minutes(root: Path, goal: dict, _item: str):
    """The fresh-clone `make test` wall time on N cores, from the line `make ci-times` writes in the README."""
    text = _read(root, goal)
    if text is None:
        return None, f"{goal['report']} missing"
    m = re.search(rf"Measured (\S+ \S+ UTC) by `make ci-times`.* on {goal['cores']} cores .*?\*\*(\d+) min (\d+) s\*\* in all",
                  text)
    if not m:
        return None, f"no {goal['cores']}-core `make ci-times` line in {goal['report']}"
    return round(int(m.group(2)) + int(m.group(3)) / 60, 1), f"measured {m.group(1)}"


def ks16(root: Path, goal: dict, block: str):
    """A ratio column of the Kogge-Stone block tables (reports/ks16.md), worst corner, from rows measured
    on the extracted routed blocks only (column `netlist`): schematic-level rows are no post-layout figure."""
    text = _read(root, goal)
    if text is None:
        return None, f"{goal['report']} missing"
    worst, schematic = None, False
    for heads, header, rows in tables(text):
        if header[:1] == ["block"] and goal["column"] in header and "netlist" in header:
            k, n = header.index(goal["column"]), header.index("netlist")
            for r in rows:
                if r[0] != block or _number(r[k]) is None:
                    continue
                if r[n] != "extracted-routed":
                    schematic = True
                elif worst is None or _number(r[k]) > worst[0]:
                    worst = (_number(r[k]), heads[-1] if heads else "")
    if worst is None:
        return None, (f"{block} measured on {goal['report']}'s schematic netlists only, not post-layout" if schematic
                      else f"no '{goal['column']}' of {block} in {goal['report']}")
    return worst


READERS = {f.__name__: f for f in (sites, xor_bench, pg_delay, dot_eval, dot_energy, ci_minutes, ks16)}
