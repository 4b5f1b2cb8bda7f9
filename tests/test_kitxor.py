"""KLayout XOR of each cell against every kit hd cell of the same width on diff, poly, li1 and met1:
none may equal one on diff and poly (its transistors and gates), as drawn or mirrored. The check is shown
to find an equal pair (a kit cell against itself, a renamed copy of it in a GDS of ours, the copy with
its li1 or met1 edited, the copy mirrored) and to tell a change of the devices apart."""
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


def _erase_first(layer):
    def damage(ly, c):
        li = ly.layer(*rules.load().layer(layer))
        c.shapes(li).erase(next(iter(c.shapes(li).each())))
    return damage


def _near(tmp_path, R, *damages):
    gds = _copy(tmp_path, "exs_hd__near_1", lambda ly, c: [d(ly, c) for d in damages])
    return kitxor.compare({"exs_hd__near_1": gds}, R=R, kit_names=[KIT])


@pytest.mark.case("c-kitxor-li1")
def test_a_kit_copy_with_one_li1_shape_removed_is_equal(tmp_path, R):
    """The checker's case: the kit xor2_1 renamed, flattened, its first li1 shape erased."""
    pairs = _near(tmp_path, R, _erase_first("li1"))
    assert len(pairs) == 1 and pairs[0].equal and not pairs[0].mirrored
    assert pairs[0].xor["li1"] > 0 and not any(pairs[0].xor[k] for k in ("diff", "poly", "met1"))
    assert kitxor.check(pairs) == [f"exs_hd__near_1 equals kit cell {KIT} on diff and poly (its transistors and gates)"]


@pytest.mark.case("c-kitxor-li1")
@pytest.mark.parametrize("edit", ["all li1", "li1 and met1", "mirrored"])
def test_a_kit_copy_with_other_metal_edits_is_equal(tmp_path, R, edit):
    def all_li1(ly, c):
        c.shapes(ly.layer(*R.layer("li1"))).clear()

    def mirror(ly, c):
        c.transform(db.Trans(db.Trans.M90, round(arrays.width(c) / ly.dbu), 0))
    damages = {"all li1": [all_li1], "li1 and met1": [_erase_first("li1"), _erase_first("met1")],
               "mirrored": [mirror, _erase_first("li1")]}[edit]
    pairs = _near(tmp_path, R, *damages)
    assert len(pairs) == 1 and pairs[0].equal and pairs[0].mirrored == (edit == "mirrored")
    assert kitxor.check(pairs)


@pytest.mark.parametrize("layer", ["diff", "poly"])
def test_a_changed_device_layer_is_not_equal(tmp_path, R, layer):
    pairs = _near(tmp_path, R, _erase_first(layer))
    assert len(pairs) == 1 and not pairs[0].equal and pairs[0].xor[layer] > 0
    assert kitxor.check(pairs) == []
