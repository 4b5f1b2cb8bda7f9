"""KLayout Region XOR of each of our cells against every kit hd cell of the same width.

A new cell must not be a kit cell in disguise: for every kit cell of the same width (areaid.standardc
box, same origin) the merged diff, poly, li1 and met1 are XORed; a pair whose four XORs are all empty
is "equal" and fails the check. The per-layer XOR areas are kept for the report.

python -m exs.kitxor [CELL ...]
"""
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from . import arrays, cli, describe, paths, rules, tools
from .rules import Rules

LAYERS = ("diff", "poly", "li1", "met1")


@dataclass
class Pair:
    cell: str
    kit: str
    xor: dict          # layer -> XOR area in dbu^2

    @property
    def equal(self) -> bool:
        return not any(self.xor.values())


def _width(ly: db.Layout, cell: db.Cell, R: Rules) -> int | None:
    """The areaid.standardc width of a single-height cell at the origin, else None (the kit has double-height cells)."""
    li = ly.find_layer(*R.layer("areaid_sc"))
    if li is None:
        return None
    b = cell.bbox_per_layer(li)
    if b.empty() or b.left != 0 or b.bottom != 0 or b.height() != R.t("height"):
        return None
    return b.width()


def _regions(ly: db.Layout, cell: db.Cell, R: Rules) -> dict[str, db.Region]:
    out = {}
    for name in LAYERS:
        li = ly.find_layer(*R.layer(name))
        out[name] = db.Region() if li is None else db.Region(cell.begin_shapes_rec(li)).merged()
    return out


def _read(gds: Path) -> db.Layout:
    ly = db.Layout()
    ly.read(str(gds))
    return ly


def compare(cells: dict[str, Path], kit: Path | None = None, R: Rules | None = None,
            kit_names: list[str] | None = None) -> list[Pair]:
    """cells: name -> GDS holding it. Each against every kit cell (or the kit_names only) of the same width."""
    R = R or rules.load()
    kly = _read(kit or arrays.kit_gds())
    if kly.dbu != R.dbu:
        raise tools.ToolError(f"kit GDS dbu {kly.dbu} != rule table dbu {R.dbu}")
    by_width = {}
    for c in kly.each_cell():
        if kit_names is not None and c.name not in kit_names:
            continue
        w = _width(kly, c, R)
        if w is not None:
            by_width.setdefault(w, []).append(c)
    pairs = []
    for name, gds in cells.items():
        ly = _read(gds)
        if not ly.has_cell(name):
            raise tools.ToolError(f"{gds}: no cell {name}")
        if ly.dbu != R.dbu:
            raise tools.ToolError(f"{gds}: dbu {ly.dbu} != rule table dbu {R.dbu}")
        cell = ly.cell(name)
        w = _width(ly, cell, R)
        if w is None:
            raise tools.ToolError(f"{name}: no single-height areaid.standardc box at the origin")
        ours = _regions(ly, cell, R)
        for k in sorted(by_width.get(w, []), key=lambda c: c.name):
            theirs = _regions(kly, k, R)
            pairs.append(Pair(name, k.name, {n: (ours[n] ^ theirs[n]).area() for n in LAYERS}))
    return pairs


def check(pairs: list[Pair]) -> list[str]:
    return [f"{p.cell} equals kit cell {p.kit} on {', '.join(LAYERS)}" for p in pairs if p.equal]


def main(argv: list[str]) -> int:
    R = rules.load()
    names = argv or describe.all_cells()
    pairs = compare({n: paths.BUILD / "gds" / f"{n}.gds" for n in names}, R=R)
    um2 = R.dbu ** 2
    for n in names:
        mine = [p for p in pairs if p.cell == n]
        if not mine:
            print(f"{n}: no kit cell of the same width")
            continue
        least = min(mine, key=lambda p: sum(p.xor.values()))
        print(f"{n}: {len(mine)} kit cells of the same width; closest {least.kit} "
              + " ".join(f"{k}={v * um2:.4f}" for k, v in least.xor.items()) + " um2 XOR")
    problems = check(pairs)
    for p in problems:
        print(p, file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(cli.run("kitxor", main, sys.argv[1:]))
