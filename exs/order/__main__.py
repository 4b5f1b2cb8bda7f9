"""python -m exs.order CELL [CELL ...]   the best column order of each cell's hand CDL and its width
python -m exs.order --report            reports/density.md over every described cell"""
import sys

from .. import cli, rules
from . import Pitches, independent, read_cdl, search
from .report import write


def show(cell: str, R) -> None:
    P = Pitches.of(R)
    devices, ports = read_cdl(cell)
    best = search(devices, ports, P)
    alone = independent(devices, ports, P)
    print(f"{cell}: {best.sites} sites aligned ({best.width * R.dbu:.2f} um), "
          f"rows alone n {alone['n']} / p {alone['p']} sites")
    for gate, n, p, nn, pn in best.columns:
        fmt = lambda e, name: f"{e[0]}|{name}|{e[1]}" if e else "-"
        print(f"  {gate:6s} n {fmt(n, nn):24s} p {fmt(p, pn)}")


def main(argv: list[str]) -> int:
    ap = cli.parser("order", __doc__)
    ap.add_argument("cells", nargs="*", metavar="CELL")
    ap.add_argument("--report", action="store_true", help="write reports/density.md over every described cell")
    a = ap.parse_args(argv)
    if a.report and a.cells:
        raise cli.UsageError("--report takes no cell names")
    cells = cli.cells(a.cells)
    R = rules.load()
    if a.report:
        print(f"wrote {write(R)}")
        return 0
    for cell in cells:
        show(cell, R)
    return 0


if __name__ == "__main__":
    sys.exit(cli.run("order", main, sys.argv[1:]))
