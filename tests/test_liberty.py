"""Checks of the committed Liberty views lib/exs_hd__<corner>.lib (CI corners): they parse, carry the
right pg pins and functions, hd's conventions, and OpenSTA links every cell of ours in a chain with kit cells and
reports a path through each (the tables are re-simulated in tests/test_resim.py). Every check also gets
a damaged input it must catch."""
import math
import re
from pathlib import Path

import numpy as np
import pytest

from exs import liberty, paths, sim, tools
from exs.char import bench, check, corners, leakage
from conftest import CELLS

LIBS = {c: liberty.lib_path(c) for c in corners.CI}
CASES = Path(__file__).parent / "cases" / "liberty"


def _lib(corner):
    p = LIBS[corner]
    assert p.is_file(), f"{p} missing: run `python -m exs.liberty` and commit lib/"
    return p


@pytest.fixture(scope="module")
def netlists(built):
    return {c: liberty.netlist(c) for c in CELLS}


# ---------------------------------------------------------------- parse, pg pins, functions, cells


@pytest.mark.parametrize("corner", corners.CI)
def test_parses_with_every_cell(corner):
    lib = check.parse(_lib(corner))
    assert str(lib.args[0]).strip('"') == liberty.lib_name(corner)
    assert sorted(check.cells(lib)) == sorted(CELLS)


def test_parse_catches_a_syntax_error(tmp_path):
    with pytest.raises(Exception):
        check.parse(CASES / "broken.lib")
    bad = tmp_path / "dropped_brace.lib"
    text = _lib("tt_025C_1v80").read_text()
    bad.write_text(text[:text.rindex("}")])
    with pytest.raises(Exception):
        check.parse(bad)


@pytest.mark.parametrize("corner", corners.CI)
def test_pg_pins(corner):
    assert check.pg_problems(check.parse(_lib(corner))) == []


def test_pg_pins_catch_swapped_wells(tmp_path):
    text = _lib("tt_025C_1v80").read_text()
    swapped = re.sub(r'(pg_pin \("VPB"\) \{\s*pg_type : )"nwell"', r'\1"pwell"', text, count=1)
    assert swapped != text
    (tmp_path / "x.lib").write_text(swapped)
    assert check.pg_problems(check.parse(tmp_path / "x.lib"))


@pytest.mark.parametrize("corner", corners.CI)
def test_functions_match_verilog(corner):
    assert check.function_problems(check.parse(_lib(corner)), CELLS) == []


def test_functions_catch_a_wrong_function(tmp_path):
    text = _lib("tt_025C_1v80").read_text()
    m = re.search(r'\n\s+function : "([^"]+)";', text)
    bad = text[:m.start(1)] + "!(" + m.group(1) + ")" + text[m.end(1):]
    (tmp_path / "x.lib").write_text(bad)
    assert check.function_problems(check.parse(tmp_path / "x.lib"), CELLS)


@pytest.mark.parametrize("corner", corners.CI)
def test_hd_conventions(corner):
    """Units and thresholds as hd; areas from the 81/4 box; our own footprints; load axes end at
    max_capacitance; conditional arcs carry when and sdf_cond."""
    text = _lib(corner).read_text()
    for attr in ('time_unit : "1ns"', 'leakage_power_unit : "1nW"', 'capacitive_load_unit(1.0000000000, "pf")',
                 "slew_lower_threshold_pct_rise : 20", "slew_upper_threshold_pct_fall : 80",
                 "input_threshold_pct_rise : 50", "slew_derate_from_library : 1.0"):
        assert re.search(re.escape(attr).replace(r"\ :\ ", r"\s*:\s*"), text), attr
    lib = check.parse(_lib(corner))
    for name, c in check.cells(lib).items():
        assert abs(float(c["area"]) - liberty.area(name)) < 1e-6
        assert str(c["cell_footprint"]).strip('"') == liberty.footprint(name)
        assert not str(c["cell_footprint"]).strip('"').startswith("sky130")
        for p in c.get_groups("pin"):
            if str(p["direction"]).strip('"') != "output":
                continue
            for tg in p.get_groups("timing"):
                delay = next(g.group_name for g in tg.groups if g.group_name.startswith("cell_"))
                i2 = tg.get_group(delay).get_array("index_2").ravel()
                assert math.isclose(i2[-1], float(p["max_capacitance"]), rel_tol=1e-6)
                if tg.get("when") is not None:
                    assert tg.get("sdf_cond") is not None


# ---------------------------------------------------------------- models (the tables: tests/test_resim.py)


# one Liberty corner of each process section the libraries use (the benches and exs.resim read exs.models)
SECTIONS = {corners.get(n).sim.section: n for n in reversed(corners.CI + corners.EXTRA)}


@pytest.mark.parametrize("corner", sorted(SECTIONS.values()))
def test_reduced_models_give_identical_waveforms(netlists, tmp_path, corner):
    """exs.models (MOSFET models only) against the kit's full combined library: same waveform, at every
    process section."""
    cell = CELLS[0]
    pins = sim.pins(netlists[cell], cell)
    c = corners.get(corner).sim
    pt = bench.Point(0.1, {o: 0.005 for o in pins.outputs}, 2.0, 1000.0)
    vecs = sim.vectors(len(pins.inputs))
    out = []
    for reduced in (True, False):
        s = bench.Session(cell, netlists[cell], c, pins.inputs, pins.outputs, vecs, [pt], reduced_models=reduced)
        w, _, _ = bench.run(s, tmp_path / str(reduced))
        out.append(w[0])
    assert np.array_equal(out[0].t, out[1].t)
    for p in pins.inputs + pins.outputs:
        assert np.array_equal(out[0].v[p], out[1].v[p])


# ---------------------------------------------------------------- leakage operating points


def _leak_log(converged: dict[int, list[bool]]) -> str:
    """An ngspice log of the leakage ladder: state k at each gmin prints its currents when it converged."""
    out = []
    for k, oks in converged.items():
        for g, ok in zip(leakage.GMINS, oks):
            out.append(f"LEAK {k} {g:g}")
            if ok:
                out += [f"i(vpwr) = {-(k + 1) * (10 if g == leakage.GMINS[0] else 20)}e-12", "i(vpb) = 0",
                        "i(vin_a) = 0", "v(y) = 1.8"]
    return "\n".join(out) + "\n"


def test_leakage_takes_the_smallest_gmin_that_converged():
    """State 0 converges at 1e-15 S, state 1 only from 1e-14 S (as dotg_oee_1 at ff -40 C with PI high):
    each is read at its smallest; a state with no converged point at any gmin is an error, never a number."""
    log = _leak_log({0: [True, True, True], 1: [False, True, True]})
    assert leakage.parse(log, 2, ("A",), 1.8, [(0,), (0,)]) == pytest.approx([0.018, 0.072])
    leakage.check_levels(log, [{"Y": 1}, {"Y": 1}], 1.8, "case")
    with pytest.raises(tools.ToolError, match="leakage state 1: no DC operating point"):
        leakage.parse(_leak_log({0: [True] * 3, 1: [False] * 3}), 2, ("A",), 1.8, [(0,), (0,)])
    deck = "\n".join(leakage.setup_lines() + leakage.op_lines(0, ["i(VPWR)"]))
    assert "optran 1 1 1 0 0 0" in deck and deck.count("\nop\n") == len(leakage.GMINS)


# ---------------------------------------------------------------- OpenSTA


def _cell_pins():
    return {c: (sim.pins(paths.CDL / f"{c}.cdl", c).inputs, sim.pins(paths.CDL / f"{c}.cdl", c).outputs) for c in CELLS}


@pytest.mark.parametrize("corner", corners.CI)
def test_opensta_paths_through_every_cell(corner, tmp_path):
    problems, log = check.sta(_lib(corner), corners.get(corner).kit, _cell_pins(), tmp_path)
    assert not problems, problems + [log[-3000:]]


def test_opensta_catches_an_unknown_cell(tmp_path):
    """A Liberty lacking one of our cells (renamed) leaves a black box: caught."""
    text = _lib("tt_025C_1v80").read_text().replace(f'cell ("{CELLS[0]}")', f'cell ("{CELLS[0]}_gone")')
    bad = tmp_path / "renamed.lib"
    bad.write_text(text)
    problems, _ = check.sta(bad, "tt_025C_1v80", _cell_pins(), tmp_path / "w")
    assert problems
