"""python -m exs.figures [--check | --print]

Writes reports/open_figures.md from the measured reports (and prints it). --check: exit 1 when the
committed list differs from a fresh one. --print: print a fresh list, write nothing.
"""
import sys

from exs import cli, figures


def main(argv: list[str]) -> int:
    ap = cli.parser("figures", __doc__)
    how = ap.add_mutually_exclusive_group()
    how.add_argument("--check", action="store_true", help="exit 1 when the committed list differs from a fresh one")
    how.add_argument("--print", action="store_true", help="print a fresh list, write nothing")
    a = ap.parse_args(argv)
    try:
        text = figures.render(figures.measure())
    except figures.GoalError as e:
        print(f"figures: ERROR {e}", file=sys.stderr)
        return 2
    if a.check:
        if not figures.LIST.exists() or figures.LIST.read_text() != text:
            print(f"figures: {figures.LIST.relative_to(figures.paths.ROOT)} is stale: run `make figures`",
                  file=sys.stderr)
            return 1
        return 0
    if not a.print:
        figures.LIST.write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(cli.run("figures", main, sys.argv[1:]))
