"""Rebuild cells from their descriptions: build/gds/<cell>.gds and build/png/<cell>.png.

python -m exs.build [CELL ...]   (no names: every cell in cells/)
"""
import os
import sys
import tempfile

from . import describe, generate, paths, picture, rules


def build(name: str, R: rules.Rules) -> None:
    cell = describe.load(name)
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
    R = rules.load()
    names = argv or describe.all_cells()
    for name in names:
        try:
            build(name, R)
        except (describe.DescriptionError, rules.RuleError) as e:
            print(f"build {name}: FAILED: {e}", file=sys.stderr)
            return 2
        print(f"build {name}: {paths.gds(name).relative_to(paths.ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
