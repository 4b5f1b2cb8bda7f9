"""GI and GJ are not interchangeable in the domino dot operator (GJ is in series with PI, GI alone): swapped
on a copy of the layout's pin labels or in a copy of the schematic's devices, LVS must fail, and the
label-swapped layout's extracted netlist must fail the simulation against the Verilog model. The copies
are made at test time; the same flows pass the unswapped cell, so a failure here is the swap's."""
import re

import pytest

from exs import arrays, build, extract, lvs, paths, rules, sim, tools
from test_damage import TT, assert_only_output_wrong, layer_of, parallel, write

DOT = "exs_hd__dot_dom_1"
SWAP = ("GI", "GJ")



def swap_gi_gj(line: str) -> str:
    return re.sub(rf"\b({'|'.join(SWAP)})\b", lambda m: SWAP[1 - SWAP.index(m.group(1))], line)


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    R = rules.load()
    build.build(DOT, R)
    d = tmp_path_factory.mktemp("dot_swap")
    cdl = paths.CDL / f"{DOT}.cdl"

    ly, cell = arrays.load_cell(paths.gds(DOT), DOT)
    labels = {s.text_string: s for s in cell.shapes(layer_of(cell, R, "li1_label")).each() if s.text_string in SWAP}
    assert set(labels) == set(SWAP)
    before = {n: s.text_trans.disp for n, s in labels.items()}
    labels["GI"].text_trans, labels["GJ"].text_trans = labels["GJ"].text_trans, labels["GI"].text_trans
    after = {s.text_string: s.text_trans.disp for s in cell.shapes(layer_of(cell, R, "li1_label")).each()
             if s.text_string in SWAP}
    bad_gds = write(ly, d / "label" / f"{DOT}.gds")

    lines = cdl.read_text().splitlines()
    swapped = [swap_gi_gj(ln) if ln.startswith("X") else ln for ln in lines]    # devices only; ports kept
    bad_cdl = d / "schematic" / f"{DOT}.cdl"
    bad_cdl.parent.mkdir(parents=True)
    bad_cdl.write_text("\n".join(swapped) + "\n")

    good_sp, label_sp, good_rc, label_rc = parallel(
        (extract.extract, DOT, "lvs", paths.gds(DOT), cdl, None, d / "good" / "ext"),
        (extract.extract, DOT, "lvs", bad_gds, cdl, None, d / "label" / "ext"),
        (extract.extract, DOT, "rc", paths.gds(DOT), cdl, None, d / "good" / "ext"),
        (extract.extract, DOT, "rc", bad_gds, cdl, None, d / "label" / "ext"))
    good_lvs, label_lvs, schematic_lvs, good_sim, label_sim = parallel(
        (lvs.lvs, DOT, good_sp, cdl, d / "good" / "lvs"),
        (lvs.lvs, DOT, label_sp, cdl, d / "label" / "lvs"),
        (lvs.lvs, DOT, good_sp, bad_cdl, d / "schematic" / "lvs"),
        (sim.simulate, DOT, good_rc, TT, sim.LOAD_FF, sim.SLEW_PS, None, None, d / "good" / "sim"),
        (sim.simulate, DOT, label_rc, TT, sim.LOAD_FF, sim.SLEW_PS, None, None, d / "label" / "sim"))
    return {"before": before, "after": after, "lines": lines, "swapped": swapped, "good_lvs": good_lvs,
            "label_lvs": label_lvs, "schematic_lvs": schematic_lvs, "good_sim": good_sim, "label_sim": label_sim}


def test_labels_trade_places(runs):
    b, a = runs["before"], runs["after"]
    assert b["GI"] != b["GJ"] and a == {"GI": b["GJ"], "GJ": b["GI"]}


def test_schematic_swap_changes_gates_only(runs):
    diff = [(x, y) for x, y in zip(runs["lines"], runs["swapped"]) if x != y]
    assert len(diff) == 2 and all(x.startswith("X") for x, _ in diff)
    assert [ln for ln in runs["swapped"] if ln.upper().startswith(".SUBCKT")] == \
           [ln for ln in runs["lines"] if ln.upper().startswith(".SUBCKT")]


def test_unswapped_cell_passes_lvs_and_simulation(runs):
    assert runs["good_lvs"]["pass"], runs["good_lvs"]["reasons"]
    r = runs["good_sim"]
    assert r["pass"] and all(v["pass"] for v in r["vectors"])


@pytest.mark.parametrize("where", ["label_lvs", "schematic_lvs"])
def test_swap_fails_lvs(runs, where):
    v = runs[where]
    assert not v["pass"]
    assert any("final result" in r or "netgen" in r for r in v["reasons"]), v["reasons"]


def test_label_swap_fails_simulation(runs):
    """The labels name the GJ gate GI: G goes wrong where GI and GJ differ in effect, P (no GI, no GJ) stays right."""
    assert_only_output_wrong(runs["label_sim"], "G", "P")


def test_odd_model_flags_the_even_order(tmp_path):
    """The odd cell's model gives X (a VPWR-VGND short) when its precharge inputs fall before the
    evaluation inputs (the even order): sim.expected refuses the vectors, so a wrong order cannot pass."""
    cell = "exs_hd__dot_oeo_1"
    pins = sim.Pins(("GPRE", "PPRE", "GI", "PI", "GJ", "PJ"), ("G", "P"))
    up = [(0, 0, 0, 0, 0, 0), (1, 0, 0, 0, 0, 0), (1, 0, 1, 0, 0, 0)]
    assert sim.expected(cell, up + [(1, 0, 0, 0, 0, 0), (0, 0, 0, 0, 0, 0)], pins, work=tmp_path)
    with pytest.raises(tools.ToolError, match="x/z"):
        sim.expected(cell, up + [(0, 0, 1, 0, 0, 0)], pins, work=tmp_path)
