"""KLayout XOR of each cell against every kit hd cell of the same width on diff, poly, li1 and met1:
none may be equal. The check is shown to find an equal pair (a kit cell against itself, and a renamed
copy of it in a GDS of ours) and to tell a one-shape change apart."""
import klayout.db as db
import pytest

from exs import arrays, kitxor, paths, rules
from conftest import CELLS

KIT = "sky130_fd_sc_hd__xor2_1"


@pytest.fixture(scope="session")
def R():
    return rules.load()


@pytest.fixture(scope="session")
def pairs(built, R):
    return kitxor.compare({c: paths.gds(c) for c in CELLS}, R=R)


@pytest.mark.parametrize("cell", CELLS)
def test_cell_differs_from_every_kit_cell_of_its_width(pairs, cell):
    mine = [p for p in pairs if p.cell == cell]
    assert kitxor.check(mine) == []
    for p in mine:
        assert set(p.xor) == set(kitxor.LAYERS)


def test_a_kit_cell_equals_itself(R):
    pairs = kitxor.compare({KIT: arrays.kit_gds()}, R=R)
    assert any(p.equal and p.kit == KIT for p in pairs)
    assert kitxor.check(pairs)
    assert not [p for p in pairs if p.kit == "sky130_fd_sc_hd__xnor2_1" and p.equal]


def _copy(tmp_path, name, damage=None, R=None):
    ly, c = arrays.load_cell(arrays.kit_gds(), KIT, name)
    c.flatten(True)
    if damage:
        damage(ly, c)
    out = tmp_path / f"{name}.gds"
    ly.write(str(out))
    return out


def test_a_renamed_kit_copy_is_caught(tmp_path, R):
    gds = _copy(tmp_path, "exs_hd__copy_1")
    problems = kitxor.check(kitxor.compare({"exs_hd__copy_1": gds}, R=R))
    assert any(f"equals kit cell {KIT}" in p for p in problems)


def test_one_li1_shape_removed_is_not_equal(tmp_path, R):
    def damage(ly, c):
        li = ly.layer(*R.layer("li1"))
        c.shapes(li).erase(next(iter(c.shapes(li).each())))
    gds = _copy(tmp_path, "exs_hd__near_1", damage)
    pairs = kitxor.compare({"exs_hd__near_1": gds}, R=R, kit_names=[KIT])
    assert len(pairs) == 1 and not pairs[0].equal
    assert pairs[0].xor["li1"] > 0 and not any(v for k, v in pairs[0].xor.items() if k != "li1")
