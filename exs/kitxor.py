"""KLayout Region XOR of each of our cells against every kit hd cell of the same width.

A new cell must not be a kit cell in disguise: for every kit cell of the same width (areaid.standardc
box, same origin) the merged diff, poly, li1 and met1 are XORed, as drawn and with ours mirrored about
its vertical centre line (a flipped copy is still a copy). A pair whose diff and poly XORs are both
empty in either orientation is "equal" and fails the check: its transistors and gates are the kit
cell's, so it is a copy or a trace whatever its li1 or met1 say (the landing check's definition, equal
diffusion, poly and first metal, is the narrower case). The per-layer XOR areas of the nearer
orientation are kept for the report.

python -m exs.kitxor [CELL ...]
"""
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from . import arrays, cli, paths, rules, tools
from .rules import Rules

LAYERS = ("diff", "poly", "li1", "met1")
DEVICES = ("diff", "poly")    # equal on these: the kit cell's transistors and gates


@dataclass
class Pair:
    cell: str
    kit: str
    xor: dict          # layer -> XOR area in dbu^2, in the orientation nearer on DEVICES
    mirrored: bool = False

    @property
    def equal(self) -> bool:
        return not any(self.xor[n] for n in DEVICES)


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
        flipped = {n: r.transformed(db.Trans(db.Trans.M90, w, 0)) for n, r in ours.items()}
        for k in sorted(by_width.get(w, []), key=lambda c: c.name):
            theirs = _regions(kly, k, R)
            both = [(m, {n: (o[n] ^ theirs[n]).area() for n in LAYERS}) for m, o in ((False, ours), (True, flipped))]
            m, xor = min(both, key=lambda mx: (sum(mx[1][n] for n in DEVICES), mx[0]))
            pairs.append(Pair(name, k.name, xor, m))
    return pairs


def check(pairs: list[Pair]) -> list[str]:
    return [f"{p.cell} equals kit cell {p.kit}{' mirrored' if p.mirrored else ''} on {' and '.join(DEVICES)} "
            f"(its transistors and gates)" for p in pairs if p.equal]


def main(argv: list[str]) -> int:
    ap = cli.parser("kitxor", __doc__)
    ap.add_argument("cells", nargs="*", metavar="CELL")
    names = cli.built(cli.cells(ap.parse_args(argv).cells))
    R = rules.load()
    pairs = compare({n: paths.gds(n) for n in names}, R=R)
    um2 = R.dbu ** 2
    for n in names:
        mine = [p for p in pairs if p.cell == n]
        if not mine:
            print(f"{n}: no kit cell of the same width")
            continue
        least = min(mine, key=lambda p: sum(p.xor[k] for k in DEVICES))
        print(f"{n}: {len(mine)} kit cells of the same width; closest on {'+'.join(DEVICES)} {least.kit}"
              + (" mirrored " if least.mirrored else " ") + " ".join(f"{k}={v * um2:.4f}" for k, v in least.xor.items())
              + " um2 XOR")
    problems = check(pairs)
    for p in problems:
        print(p, file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(cli.run("kitxor", main, sys.argv[1:]))
