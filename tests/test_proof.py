"""The proof of every cell: DRC (both decks, between taps and in the abutment array), LVS against
the hand CDL with the port order, and the extracted R+C netlist simulated at the CI corners
against the cell's Verilog model. Each step is also a make target (make drc / lvs / sim)."""
import pytest

from exs import drc, extract, lvs, paths, sim
from conftest import CELLS


@pytest.mark.drc
@pytest.mark.parametrize("cell", CELLS)
def test_drc_clean(built, cell):
    result = drc.check_cell(cell)
    assert set(result["runs"]) == {"magic/wrap", "magic/array", "klayout/lone", "klayout/wrap", "klayout/array"}
    dirty = {k: r for k, r in result["runs"].items() if r["total"]}
    assert not dirty, f"{cell}: DRC errors {dirty}"


@pytest.mark.lvs
@pytest.mark.parametrize("cell", CELLS)
def test_lvs_match(built, cell):
    cdl = paths.CDL / f"{cell}.cdl"
    verdict = lvs.lvs(cell, extract.extract(cell, "lvs", cdl=cdl), cdl)
    assert verdict["pass"], f"{cell}: {verdict['reasons']}"
    assert verdict["ports"]["layout"] == verdict["ports"]["schematic"]


@pytest.mark.sim
@pytest.mark.parametrize("cell", CELLS)
def test_sim_extracted(built, cell):
    netlist = extract.extract(cell, "rc", cdl=paths.CDL / f"{cell}.cdl")
    text = netlist.read_text()
    assert "\nC" in text and "\nR" in text, "extracted netlist carries no parasitic R and C"
    results = sim.run_corners(cell, netlist, list(sim.CI_CORNERS))
    for corner, r in results.items():
        bad = [v for v in r["vectors"] if not v["pass"]]
        assert r["pass"] and not bad, f"{cell} {corner}: vectors failing {bad}"
        assert all(a["delay_ps"] is not None for a in r["arcs"]), f"{cell} {corner}: an arc never switched"
