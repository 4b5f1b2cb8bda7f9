"""The committed lib/ is what `python -m exs.liberty` regenerates: every CI-corner Liberty rebuilt into
build/lib/ (cells rebuilt, extracted, characterised) must equal lib/ byte for byte; and in the rebuild
each grid's point [0][6] is the max_capacitance search's last session (exs.char.sizing.search)."""
import json

import pytest

from exs import liberty, paths
from exs.char import check, corners
from conftest import CELLS

BUILT = paths.BUILD / "lib"


def differences(a: str, b: str) -> list[str]:
    """Lines that differ (first few), empty when identical."""
    if a == b:
        return []
    la, lb = a.splitlines(), b.splitlines()
    out = [f"line {i + 1}: committed {x!r} != rebuilt {y!r}" for i, (x, y) in enumerate(zip(la, lb)) if x != y]
    if len(la) != len(lb):
        out.append(f"{len(la)} committed lines, {len(lb)} rebuilt")
    return out[:10] or ["files differ"]


@pytest.fixture(scope="module")
def rebuilt(built):
    return liberty.generate(CELLS, list(corners.CI), BUILT)


@pytest.mark.parametrize("corner", corners.CI)
def test_committed_lib_equals_rebuilt(rebuilt, corner):
    committed, new = liberty.lib_path(corner), liberty.lib_path(corner, BUILT)
    assert committed.is_file(), f"{committed} missing: run `python -m exs.liberty --out lib`"
    diff = differences(committed.read_text(), new.read_text())
    assert not diff, [f"{committed.name} is stale (`python -m exs.liberty --out lib`):"] + diff


def test_comparison_catches_one_changed_digit():
    text = liberty.lib_path("tt_025C_1v80").read_text()
    i = text.index("values(") + 9
    digit = text[i]
    changed = text[:i] + ("1" if digit != "1" else "2") + text[i + 1:]
    assert differences(text, changed)


def result(cell: str, corner: str) -> dict:
    return json.loads((paths.build_dir("char", cell) / f"{corner}.json").read_text())


@pytest.mark.case("c-maxcap")
@pytest.mark.parametrize("corner", corners.CI)
def test_grid_reads_what_the_search_measured(rebuilt, corner):
    assert [p for c in CELLS for p in check.search_problems(result(c, corner))] == []


@pytest.mark.case("c-maxcap")
@pytest.mark.parametrize("damage", ["grid", "column", "no search"])
def test_search_check_catches_a_grid_apart_from_the_search(rebuilt, damage):
    r = result("exs_hd__xor2_4", "tt_025C_1v80")
    if damage == "grid":
        slowest = max((t for k, t in r["tables"].items() if k.endswith(":X")), key=lambda t: t["transition"][0][-1])
        slowest["transition"][0][-1] += 1e-6       # 1 fs
    elif damage == "column":
        r["index_2"]["X"][-1] += 1e-4
    else:
        r["search"] = []
    assert len(check.search_problems(r)) == 1
