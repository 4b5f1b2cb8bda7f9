"""Rebuild cells from their descriptions: build/gds/<cell>.gds and build/png/<cell>.png.

python -m exs.build [CELL ...]   (no names: every cell in cells/)
"""
import os
import sys
import tempfile

from . import cli, describe, generate, paths, picture, rules, views


def build(name: str, R: rules.Rules) -> None:
    cell = describe.load(name)
    problems = views.cdl_against_description(name)
    if problems:
        raise views.ViewError(problems[0])
    ly = generate.generate(cell, R)
    out = paths.gds(name)
    # write beside the target and rename, so a failed run never leaves a half-written GDS
    fd, tmp = tempfile.mkstemp(suffix=".gds", dir=out.parent)
    os.close(fd)
    try:
        ly.write(tmp)
        os.replace(tmp, out)
    finally:
        if os.path.exists(tmp):
            os.unlink(tmp)
    picture.render(out, name, paths.build_dir("png") / f"{name}.png")


def main(argv: list[str]) -> int:
    ap = cli.parser("build", __doc__)
    ap.add_argument("cells", nargs="*", metavar="CELL")
    names = cli.cells(ap.parse_args(argv).cells)
    R = rules.load()
    for name in names:
        build(name, R)
        print(f"build {name}: {paths.gds(name).relative_to(paths.ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(cli.run("build", main, sys.argv[1:]))
