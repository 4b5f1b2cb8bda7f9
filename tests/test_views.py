"""Every view of every cell lists the same pins: description, Verilog model, blackbox (with and without
USE_POWER_PINS), CDL (and its port order), LEF, and Liberty. The Liberty part is proven on a small
file written for this test (tests/cases/lef/pins_pg.lib) and runs on lib/*.lib as soon as they exist;
until then test_real_liberty fails on purpose. Each comparison is shown to catch a damaged copy."""
import shutil
import subprocess

import pytest

from exs import describe, paths, views
from conftest import CELLS

CASES = paths.ROOT / "tests" / "cases" / "lef"
CASE_LIB = CASES / "pins_pg.lib"
CASE_CELLS = ["exs_hd__pg_1", "exs_hd__pg_2"]      # the cells the case Liberty holds


@pytest.mark.parametrize("cell", CELLS)
def test_views_agree(cell):
    assert views.check_cell(cell) == []


def test_blackbox_committed_is_generated():
    bb = paths.VERILOG / views.BLACKBOX
    assert bb.is_file(), "verilog/exs_hd.blackbox.v missing: python -m exs.views blackbox --install"
    assert views.write_blackbox().read_text() == bb.read_text(), \
        "verilog/exs_hd.blackbox.v is stale: python -m exs.views blackbox --install"


def test_blackbox_holds_every_cell():
    text = (paths.VERILOG / views.BLACKBOX).read_text()
    assert sorted(l.split()[1] for l in text.splitlines() if l.startswith("module ")) == sorted(describe.all_cells())
    assert text.count("(* blackbox *)") == len(describe.all_cells())


@pytest.mark.parametrize("defines", [[], ["-DUSE_POWER_PINS"]])
def test_blackbox_parses_with_iverilog(tmp_path, defines):
    proc = subprocess.run(["iverilog", "-g2012", *defines, "-o", str(tmp_path / "bb.vvp"),
                           str(paths.VERILOG / views.BLACKBOX)], capture_output=True, text=True)
    assert proc.returncode == 0, proc.stdout + proc.stderr


@pytest.mark.parametrize("defines", ["", "-DUSE_POWER_PINS"])
def test_blackbox_reads_as_yosys_lib(tmp_path, defines):
    script = f"read_verilog -lib {defines} {paths.VERILOG / views.BLACKBOX}; hierarchy; stat"
    proc = subprocess.run(["yosys", "-p", script], capture_output=True, text=True, cwd=tmp_path)
    assert proc.returncode == 0, proc.stdout[-2000:] + proc.stderr


def test_blackbox_instantiated_in_a_design(tmp_path):
    """A netlist using every cell, with power pins, links against the blackboxes in yosys."""
    insts = []
    for i, c in enumerate(CELLS):
        m = views.model_pins(c)
        conns = ", ".join(f".{p}(n{i}_{p})" for p in m.order) + ", .VPWR(vdd), .VGND(gnd), .VPB(vdd), .VNB(gnd)"
        insts.append(f"  {c} u{i} ({conns});")
    top = tmp_path / "top.v"
    top.write_text("module top(input vdd, input gnd);\n" + "\n".join(insts) + "\nendmodule\n")
    script = (f"read_verilog -lib -DUSE_POWER_PINS {paths.VERILOG / views.BLACKBOX}; read_verilog {top}; "
              "hierarchy -check -top top")
    proc = subprocess.run(["yosys", "-p", script], capture_output=True, text=True, cwd=tmp_path)
    assert proc.returncode == 0, proc.stdout[-2000:] + proc.stderr


# ------------------------------------------------------------------ Liberty

def test_liberty_case_agrees():
    per_cell, problems = views.liberty_views(CASE_CELLS, [CASE_LIB])
    assert problems == []
    for c in CASE_CELLS:
        assert views.check_cell(c, liberty=per_cell[c]) == []


@pytest.mark.parametrize("edit, message", [
    (('pin ("G") { direction : "output"', 'pin ("G") { direction : "input"'), "directions differ"),
    (('pin ("B") { direction : "input" ; capacitance : 0.004 ; }', ''), "signal pins"),
    (('pg_pin ("VPB") { pg_type : "nwell" ; voltage_name : "VPB" ; }', ''), "power pins"),
    (('pin ("P")', 'pin ("Q")'), "signal pins"),
])
def test_liberty_damage(tmp_path, edit, message):
    text = CASE_LIB.read_text()
    assert edit[0] in text
    bad = tmp_path / "bad.lib"
    bad.write_text(text.replace(edit[0], edit[1], 1))
    per_cell, problems = views.liberty_views(CASE_CELLS, [bad])
    problems += [p for c in CASE_CELLS for p in views.check_cell(c, liberty=per_cell[c])]
    assert any(message in p for p in problems), problems


def test_liberty_damage_pg_type_and_missing_cell(tmp_path):
    text = CASE_LIB.read_text()
    bad = tmp_path / "bad.lib"
    bad.write_text(text.replace('pg_pin ("VNB") { pg_type : "pwell"', 'pg_pin ("VNB") { pg_type : "nwell"', 1))
    with pytest.raises(views.ViewError, match="pg_type nwell"):
        views.liberty_cells(bad)
    only_one = text[:text.index('  cell ("exs_hd__pg_2")')] + "}\n"
    bad.write_text(only_one)
    _, problems = views.liberty_views(CASE_CELLS, [bad])
    assert any("in none of the Liberty files" in p for p in problems)
    bad.write_text(text.replace("exs_hd__pg_2", "exs_hd__nope_1"))
    _, problems = views.liberty_views(CELLS, [bad])
    assert any("exs_hd__nope_1 is not one of ours" in p for p in problems)


def test_real_liberty():
    """lib/*.lib (written separately): fails until they exist, then checks them like the case above."""
    files = views.lib_files()
    assert files, f"no Liberty files in {views.LIB}: every cell needs its lib/*.lib view"
    assert views.check_all(require_liberty=True) == []


def test_require_liberty_reports_an_empty_folder(tmp_path):
    assert any("no Liberty files" in p for p in views.check_all(CELLS, lib_folder=tmp_path, require_liberty=True))


# ------------------------------------------------------------------ damage on copies of the other views

CELL = "exs_hd__pg_1"      # the damage edits below name its pins (A B ... G P)


def _with(tmp_path, folder, name, edit):
    dst = tmp_path / folder.name
    dst.mkdir(exist_ok=True)
    text = (folder / name).read_text()
    assert edit[0] in text
    (dst / name).write_text(text.replace(edit[0], edit[1], 1))
    return dst


def test_damage_cdl_order(tmp_path):
    ref = views.description_pins(CELL)
    folder = _with(tmp_path, paths.CDL, f"{CELL}.cdl", (f".SUBCKT {CELL} A B VGND VNB VPB VPWR G P",
                                                      f".SUBCKT {CELL} A B VGND VPWR VNB VPB G P"))
    assert views.cdl_order(CELL, ref, views.cdl_pins(CELL, folder))
    assert views.cdl_order(CELL, ref, views.cdl_pins(CELL)) == []


def test_damage_cdl_missing_supply(tmp_path):
    folder = _with(tmp_path, paths.CDL, f"{CELL}.cdl", (" VNB VPB ", " VPB "))
    problems = views.compare(CELL, views.description_pins(CELL), [views.cdl_pins(CELL, folder)], {"cdl"})
    assert any("power pins" in p for p in problems)


def test_damage_model_direction(tmp_path):
    folder = _with(tmp_path, paths.VERILOG, f"{CELL}.v", ("output G, P;", "output P;\n    input G;"))
    problems = views.compare(CELL, views.description_pins(CELL), [views.model_pins(CELL, folder)], set())
    assert any("directions differ" in p for p in problems)


def _in_module(*edits):
    """The blackbox file with each (old, new) made once inside CELL's own module (and its attribute)."""
    text = (paths.VERILOG / views.BLACKBOX).read_text()
    at = text.index(f"(* blackbox *)\nmodule {CELL} (")
    head, own = text[:at], text[at:]
    for old, new in edits:
        assert old in own
        own = own.replace(old, new, 1)
    return head + own


def test_damage_blackbox_not_marked(tmp_path):
    bb = tmp_path / views.BLACKBOX
    bb.write_text(_in_module(("(* blackbox *)\n", "")))
    with pytest.raises(views.ViewError, match="blackbox"):
        views.blackbox_pins(CELL, bb)


def test_damage_blackbox_port_order(tmp_path):
    bb = tmp_path / views.BLACKBOX
    bb.write_text(_in_module(("    G,\n    P,\n", "    P,\n    G,\n")))
    assert any("blackbox port order" in p for p in views.check_cell(CELL, blackbox=bb))


def test_damage_blackbox_supply_dropped(tmp_path):
    bb = tmp_path / views.BLACKBOX
    bb.write_text(_in_module(("    , VNB\n", "\n"), ("    input  VNB;\n", "")))
    assert any("power pins" in p for p in views.check_cell(CELL, blackbox=bb))


def test_damage_lef_pin_missing(tmp_path):
    lef_text = views.LEF.read_text()
    start = lef_text.index(f"MACRO {CELL}\n")
    a = lef_text.index("  PIN VPB\n", start)
    b = lef_text.index("  END VPB\n", a) + len("  END VPB\n")
    bad = tmp_path / "bad.lef"
    bad.write_text(lef_text[:a] + lef_text[b:])
    assert any("lef power pins" in p for p in views.check_cell(CELL, lef_path=bad))
