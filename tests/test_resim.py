"""The independent re-simulation of the Liberty (exs.resim): every committed Liberty file passes, at its own
corner; one characterised with the tt models under the ss 100 C header fails (c-corner-ss100); a table scaled by 1.11 or 0.89 fails and one scaled by 1.09 passes (c-resim-tol); a Liberty
characterised with the wrong ramp rule fails (c-slew-convention); the checker's reference values for xor2_1
agree with the committed tt Liberty; each entry type and convention the check reads has a damaged copy it
must catch."""
import ast
import re
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from exs import cli, liberty, paths, resim
from exs.char import bench, check, corners, run
from conftest import CELLS

LIBS = sorted((paths.ROOT / "lib").glob("exs_hd__*.lib"))    # every committed corner
FIXTURES = Path(__file__).parent / "fixtures"
TT = liberty.lib_path("tt_025C_1v80")
CELL = "exs_hd__xor2_1"


@pytest.fixture(scope="module")
def netlists(built):
    return {c: resim.netlist(c) for c in CELLS}


def _values(text: str, cell: str, table: str, nth: int = 0) -> re.Match:
    """The values(...) of the nth `table` group of `cell` in a Liberty text."""
    start = text.index(f'cell ("{cell}")')
    pat = re.compile(rf'({table} \("[\w]+"\) \{{.*?values\()(.*?)(\);)', re.S)
    m = None
    for _ in range(nth + 1):
        m = pat.search(text, m.end() if m else start)
    return m


def _scaled(text: str, cell: str, table: str, factor: float, nth: int = 0) -> str:
    m = _values(text, cell, table, nth)
    new = re.sub(r"-?\d+\.\d+", lambda x: f"{float(x.group()) * factor:.7f}", m.group(2))
    return text[:m.start(2)] + new + text[m.end(2):]


def _check(netlists, tmp_path, text: str, cell: str = CELL) -> list[str]:
    tmp_path.mkdir(parents=True, exist_ok=True)
    p = tmp_path / "copy.lib"
    p.write_text(text)
    return resim.problems(resim.resimulate(cell, p, netlists[cell], tmp_path / "w"))


# ---------------------------------------------------------------- the committed Liberty


def test_every_committed_corner_is_resimulated():
    assert [p.name for p in LIBS] == sorted(liberty.lib_path(c).name for c in corners.CI)


@pytest.mark.parametrize("path", LIBS, ids=lambda p: p.stem)
def test_committed_liberty_matches_resimulation(netlists, path, tmp_path):
    """Every timing group of every cell, each table at every point of resim.POINTS, every output's slowest
    edge at max_capacitance and every leakage state, within RESIM_TOL."""
    res = resim.run_cells(path, CELLS, netlists, tmp_path)
    problems = [f"{c}: {p}" for c, r in res.items() for p in resim.problems(r)]
    assert not problems, problems
    cells = check.cells(check.parse(path))
    for c, r in res.items():
        tables = sum(len(tg["tables"]) for tg in check.timing_groups(cells[c]))
        timed = [row for row in r["rows"] if re.search(r" (cell_(rise|fall)|(rise|fall)_transition)$", row.what)]
        assert tables and len(timed) == tables * len(resim.POINTS), c
        outputs = [p for p in cells[c].get_groups("pin") if check._s(p["direction"]) == "output"]
        assert len([row for row in r["rows"] if "max_capacitance" in row.what]) == len(outputs), c
        leaks = len(cells[c].get_groups("leakage_power"))
        assert leaks and len([row for row in r["rows"] if row.what.startswith("leakage_power")]) == leaks, c


def test_resim_shares_no_measurement_code():
    """exs.resim imports nothing of the characteriser but the Liberty parser in exs.char.check, and uses
    only its parsing functions."""
    text = Path(resim.__file__).read_text()
    tree = ast.parse(text)
    imported = {f"{n.module}.{a.name}" for n in ast.walk(tree) if isinstance(n, ast.ImportFrom) for a in n.names}
    imported |= {a.name for n in ast.walk(tree) if isinstance(n, ast.Import) for a in n.names}
    assert {m for m in imported if m.startswith("exs.char")} == {"exs.char.check"}
    used = set(re.findall(r"libread\.(\w+)", text))
    assert used <= {"parse", "cells", "timing_groups", "power_groups", "eval_function"}, used


# ---------------------------------------------------------------- c-resim-tol


@pytest.mark.case("c-resim-tol")
@pytest.mark.parametrize("factor, caught", [(1.11, True), (0.89, True), (1.09, False)])
def test_one_compared_table_scaled(netlists, tmp_path, factor, caught):
    """xor2_1's first cell_rise table (A->X when !B, compared at every point) scaled: 11 % off either way
    fails, 9 % passes, so the 10 % stated is what the check enforces (RESIM_TOL raised, 1.11 passes)."""
    problems = _check(netlists, tmp_path, _scaled(TT.read_text(), CELL, "cell_rise", factor))
    assert bool(problems) == caught, problems
    assert all("A->X !B cell_rise" in p for p in problems), problems


# ---------------------------------------------------------------- c-slew-convention


@pytest.mark.case("c-slew-convention")
def test_wrong_ramp_rule_is_caught(netlists, monkeypatch, tmp_path):
    """Two cells characterised at tt with the characteriser's ramp rule changed to slew / 0.8 and rendered
    as a Liberty: the re-simulation (its own ramp from the Liberty's thresholds) fails them, the
    characteriser's RAMP_FRACTION still patched while it runs."""
    monkeypatch.setattr(bench, "RAMP_FRACTION", 0.8)
    corner, cells = "tt_025C_1v80", ["exs_hd__xor2tg_1", "exs_hd__xnor2_1"]
    with ThreadPoolExecutor(len(cells)) as pool:
        results = list(pool.map(lambda c: run.characterize(c, netlists[c], corner, out=tmp_path / c / f"{corner}.json",
                                                           progress=lambda *a: None), cells))
    wrong = tmp_path / "wrong.lib"
    wrong.write_text(liberty.render(corner, [liberty.cell_data(r, liberty.area(r["cell"])) for r in results]))
    res = resim.run_cells(wrong, cells, netlists, tmp_path / "resim")
    for c in cells:
        bad = [row for row in res[c]["rows"] if row.bad]
        assert any("cell_fall" in row.what and row.point == (6, 0) for row in bad), (c, resim.problems(res[c]))


def test_fastest_side_for_the_slowest_is_caught(netlists, monkeypatch, tmp_path):
    """dotg_d3l_1 at ff -40 C characterised with each dynamic table holding the smallest value over its side
    states instead of the largest (min for max): the re-simulation, which takes the largest, fails it where
    the sides part most (PI -> G precharge at the 1.5 ns input: the side with GJ high still fights)."""
    largest, corner, cell = run._slowest_sides, "ff_n40C_1v95", "exs_hd__dotg_d3l_1"

    def smallest(info, tables, sized):
        arcs: dict = {}
        for g in info.groups:
            arcs.setdefault((g.output, g.pin, g.rise_edge is not None), []).append(f"{g.rise_edge or g.fall_edge}:{g.output}")
        low = {arc: {q: np.min([tables[k][q] for k in keys], axis=0).tolist() for q in ("delay", "transition", "energy")}
               for arc, keys in arcs.items()}
        groups = largest(info, tables, sized)
        for g in groups:
            tables[f"{g.rise_edge or g.fall_edge}:{g.output}"] = low[g.output, g.pin, g.rise_edge is not None]
        return groups

    monkeypatch.setattr(run, "_slowest_sides", smallest)
    r = run.characterize(cell, netlists[cell], corner, out=tmp_path / f"{corner}.json", progress=lambda *a: None)
    wrong = tmp_path / "min.lib"
    wrong.write_text(liberty.render(corner, [liberty.cell_data(r, liberty.area(cell), liberty.statetable(cell, netlists[cell]))]))
    res = resim.resimulate(cell, wrong, netlists[cell], tmp_path / "resim")
    bad = [(row.what, row.point) for row in res["rows"] if row.bad]   # measured: -15 % at the 1.5 ns input
    assert ("PI->G combinational_fall cell_fall", (6, 0)) in bad, resim.problems(res)


def test_reference_values_of_the_checker(tmp_path):
    """The checker's xor2_1 values at tt (tests/fixtures/c_slew_convention_xor2_1_tt.toml) against the
    committed tt Liberty interpolated at the stored slew and load: within 5 %."""
    ref = tomllib.loads((FIXTURES / "c_slew_convention_xor2_1_tt.toml").read_text())
    groups = check.timing_groups(check.cells(check.parse(liberty.lib_path(ref["corner"])))[ref["cell"]])
    seen = 0
    for arc in ref["arc"]:
        tg = next(t for t in groups if (t["pin"], t["when"]) == (arc["pin"], arc["when"]))
        for table in ("cell_rise", "cell_fall"):
            got = check.interpolate(*tg["tables"][table], ref["slew_ns"], ref["load_pf"])
            assert abs(got / arc[table] - 1) <= 0.05, (arc, table, got)
            seen += 1
    assert seen == 4


@pytest.mark.case("c-corner-ss100")
def test_liberty_of_the_wrong_process_is_caught(netlists, tmp_path):
    """The checker's ss 100 C Liberty of pg_1 and xor2_1 characterised with the tt model section (the header
    and every convention as the landed file; tables 12-26 % fast, tests/fixtures): both cells fail."""
    path = FIXTURES / "c-corner-ss100_pg_1-xor2_1_ss_100C_1v60.lib"
    res = resim.run_cells(path, ["exs_hd__pg_1", CELL], netlists, tmp_path)
    for cell, r in res.items():
        slow = [row for row in r["rows"] if row.bad and "cell_" in row.what and row.sim > row.lib]
        assert slow, (cell, resim.problems(r))


# ---------------------------------------------------------------- c-maxcap


@pytest.mark.case("c-maxcap")
def test_landed_max_capacitance_is_caught(netlists, tmp_path):
    """The tables issue 18 found (xor2_4 X at max_capacitance 0.5673 pF, tests/fixtures): simulated at that
    load with a 0.01 ns input its slowest edge is past max_transition by more than RESIM_TOL."""
    cell = "exs_hd__xor2_4"
    res = resim.resimulate(cell, FIXTURES / "c-maxcap_xor2_4_tt_025C_1v80.lib", netlists[cell], tmp_path)
    row = next(r for r in res["rows"] if "max_capacitance 0.5673 pF" in r.what)
    assert row.bad and row.sim > 1.65, (row, resim.problems(res))


def test_max_capacitance_too_small_or_apart_from_the_tables_is_caught(netlists, tmp_path):
    """xor2_1 X: max_capacitance and the tables' last load column both at 0.8 x (the slowest edge there
    falls short of max_transition), and max_capacitance alone changed (the last column is not it)."""
    text = TT.read_text()
    start = text.index(f'cell ("{CELL}")')
    end = text.index('cell ("', start + 1)
    cap = re.search(r"max_capacitance : ([\d.]+);", text[start:end]).group(1)
    low = f"{0.8 * float(cap):.7f}"
    both = text[:start] + re.sub(rf"\b{cap}0*\b", low, text[start:end]) + text[end:]
    assert both.count(low) > 2
    assert any("max_capacitance" in p for p in _check(netlists, tmp_path / "both", both))
    alone = text[:start] + text[start:end].replace(f"max_capacitance : {cap}", f"max_capacitance : {low}") + text[end:]
    problems = _check(netlists, tmp_path / "alone", alone)
    assert any("max_capacitance" in p and "last load" in p for p in problems), problems


# ---------------------------------------------------------------- damaged copies


def test_swapped_edge_is_caught(netlists, tmp_path):
    """A->X when !B with its cell_rise and cell_fall values swapped."""
    text = TT.read_text()
    r, f = _values(text, CELL, "cell_rise"), _values(text, CELL, "cell_fall")
    (a, va), (b, vb) = sorted([(r.span(2), f.group(2)), (f.span(2), r.group(2))])
    swapped = text[:a[0]] + va + text[a[1]:b[0]] + vb + text[b[1]:]
    problems = _check(netlists, tmp_path, swapped)
    assert any("cell_rise" in p for p in problems) and any("cell_fall" in p for p in problems), problems


def test_swapped_sense_and_when_are_caught(netlists, tmp_path):
    text = TT.read_text()
    start = text.index(f'cell ("{CELL}")')
    sense = text[:start] + text[start:].replace('timing_sense : "positive_unate"', 'timing_sense : "negative_unate"', 1)
    assert any("does not follow" in p for p in _check(netlists, tmp_path / "sense", sense))
    timing = text.index("timing () {", start)      # A->X when !B, then A->X when B: the two swapped
    seg = text[timing:].replace('when : "!B";', "@", 1).replace('when : "B";', 'when : "!B";', 1).replace("@", 'when : "B";', 1)
    assert any("A->X" in p for p in _check(netlists, tmp_path / "when", text[:timing] + seg))


def test_thresholds_are_read_from_the_liberty(netlists, tmp_path):
    """The same tables under 10-90 % slew thresholds: the check ramps and measures by them, and fails."""
    text = re.sub(r"(slew_lower_threshold_pct_\w+ : )20\.0+", r"\g<1>10.0", TT.read_text())
    text = re.sub(r"(slew_upper_threshold_pct_\w+ : )80\.0+", r"\g<1>90.0", text)
    assert _check(netlists, tmp_path, text)


def test_halved_precharge_table_is_caught(netlists, tmp_path):
    """dotg_dom_1's CLK -> G falling_edge (precharge) delay table halved."""
    cell = "exs_hd__dotg_dom_1"
    problems = _check(netlists, tmp_path, _scaled(TT.read_text(), cell, "cell_fall", 0.5), cell)
    assert any("CLK->G falling_edge cell_fall" in p for p in problems), problems


def test_power_and_pin_capacitance_factors_of_two_are_caught(netlists, tmp_path):
    text = TT.read_text()
    halved = _scaled(text, CELL, "rise_power", 0.5)
    assert any("rise_power" in p for p in _check(netlists, tmp_path / "power", halved))
    start = text.index(f'cell ("{CELL}")')
    m = re.compile(r"(rise_capacitance : )([\d.]+)").search(text, start)
    doubled = text[:m.start(2)] + f"{2 * float(m.group(2)):.7f}" + text[m.end(2):]
    assert any("rise_capacitance" in p for p in _check(netlists, tmp_path / "cap", doubled))


@pytest.mark.parametrize("cell, when", [(CELL, "A&B"), ("exs_hd__dotg_dom_1", "CLK&!GI&!PI&!GJ")])
def test_leakage_factors_of_two_are_caught(netlists, tmp_path, cell, when):
    """One leakage state doubled (dotg_dom_1's, with CLK high and no data, holds its node by the keeper: a
    second operating point the re-simulation must not land on), and cell_leakage_power halved."""
    text = TT.read_text()
    start = text.index(f'cell ("{cell}")')
    m = re.compile(rf'(value : )([\d.]+)(;\s*when : "{re.escape(when)}";)').search(text, start)
    doubled = text[:m.start(2)] + f"{2 * float(m.group(2)):.7f}" + text[m.end(2):]
    problems = _check(netlists, tmp_path / "state", doubled, cell)
    assert problems and all(p.startswith(("leakage_power when " + when, "cell_leakage_power")) for p in problems), problems
    m = re.compile(r"(cell_leakage_power : )([\d.]+)").search(text, start)
    halved = text[:m.start(2)] + f"{0.5 * float(m.group(2)):.7f}" + text[m.end(2):]
    problems = _check(netlists, tmp_path / "cell", halved, cell)
    assert problems and all(p.startswith("cell_leakage_power") for p in problems), problems


def test_leakage_state_without_operating_point_is_a_problem(netlists, tmp_path, monkeypatch):
    """No gmin left to try: every state is reported, and no leakage number is made up."""
    monkeypatch.setattr(resim, "LEAK_GMINS", ())
    res = resim.resimulate(CELL, TT, netlists[CELL], tmp_path)
    assert not [r for r in res["rows"] if "leakage" in r.what]
    assert len([p for p in res["problems"] if "no DC operating point" in p]) == 4, res["problems"]


def test_bad_input_ends_in_one_line(tmp_path, capsys):
    nameless = tmp_path / "noprocess.lib"
    nameless.write_text(TT.read_text().replace("tt_025C_1v80", "xx_025C_1v80"))
    assert cli.run("resim", resim.main, ["--lib", str(nameless), CELL]) == 2
    assert "resim: ERROR no process corner" in capsys.readouterr().err
    assert cli.run("resim", resim.main, ["--lib", str(tmp_path / "missing.lib")]) == 2
    assert cli.run("resim", resim.main, ["--lib", str(TT), "exs_hd__nothing_1"]) == 2
