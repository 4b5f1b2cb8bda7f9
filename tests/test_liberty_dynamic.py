"""The Liberty of the dynamic cells (exs.char.cell: one-way arcs from the stateful model along the tree's
input cycles): dont_use on exactly the dynamic cells (no dont_use or dont_touch line on the others), CLK a
clock pin, no output function but the model's statetable, exactly the model's arcs (combinational_rise =
evaluate, combinational_fall = precharge; from the domino CLK rising_edge / falling_edge) with only their
own tables (every table re-simulated: tests/test_resim.py), OpenSTA timing every arc in its own
direction and none against it, the domino outputs launched by the CLK edges of a real clock, and the
clock network ending at the domino CLK pins (OpenROAD). Each check catches damaged copies of the
committed lib/ and the hand-written case tests/cases/liberty/dyn_d3l_swapped.lib."""
import re
from pathlib import Path

import pytest

from exs import describe, lef, liberty, paths, sim, tools
from exs.char import cell as cellmod, check, corners, hdconv, run
from conftest import CELLS

CASES = Path(__file__).parent / "cases" / "liberty"
CASE_CELL = "exs_hd__case_d3l_1"
DYNAMIC = [c for c in CELLS if describe.form_of(c) != "static"]
FORMS = ("domino", "d3l", "oeo", "oee")


def _lib(corner):
    p = liberty.lib_path(corner)
    assert p.is_file(), f"{p} missing: run `python -m exs.liberty --out lib` and commit lib/"
    return p


@pytest.fixture(scope="module")
def infos():
    return check.infos(CELLS)


@pytest.fixture(scope="module")
def case_info(tmp_path_factory):
    return cellmod.load(CASE_CELL, CASES / "dyn_d3l.cdl", sim.Model((CASES / "dyn_d3l.v",)),
                        tmp_path_factory.mktemp("case"), "d3l")


def _first(form):
    cells = [c for c in DYNAMIC if describe.form_of(c) == form]
    if not cells:
        pytest.fail(f"no {form} cell in cells/: the library is to hold one")
    return cells[0]


# ---------------------------------------------------------------- the walk (no simulation)


def test_case_model_arcs(case_info):
    """The hand-written D3L case: every arc under every side state; the Liberty's one group per arc holds at
    each grid point the largest delay, transition and energy over the side states, each its own
    (exs.char.run._slowest_sides), named after the side slowest at the sizing points."""
    arcs = {(g.pin, g.output, g.timing_type) for g in case_info.groups}
    assert arcs == {("GI", "G", "combinational_rise"), ("GI", "G", "combinational_fall"),
                    ("PI", "G", "combinational_rise"), ("PI", "G", "combinational_fall"),
                    ("GJ", "G", "combinational_rise"), ("PI", "P", "combinational_rise"),
                    ("PI", "P", "combinational_fall"), ("PJ", "P", "combinational_rise")}
    gi = [g for g in case_info.groups if g.pin == "GI" and g.rise_edge]
    assert len(gi) > 1
    key = {g: f"{g.rise_edge or g.fall_edge}:{g.output}" for g in case_info.groups}
    n = run.N
    # side 0 of GI -> G rise is slower at rows i > 3, side 1 elsewhere and at the sizing points
    tables = {key[g]: {q: [[float(i) if g is gi[0] else 3.5 for j in range(n)] for i in range(n)] if q == "delay"
                       else [[float(gi.index(g)) if g in gi else 0.0] * n for _ in range(n)] for q in ("delay", "transition", "energy")}
              for g in case_info.groups}
    sized = {(g.rise_edge or g.fall_edge, g.output): [(2.0 if g is gi[1] else 1.0, 0.0)] for g in case_info.groups}
    groups = run._slowest_sides(case_info, tables, sized)
    assert {(g.pin, g.output, g.timing_type) for g in groups} == arcs and len(groups) == len(arcs)
    kept = next(g for g in groups if g.pin == "GI" and g.rise_edge)
    assert dict(kept.side) == dict(gi[1].side) and not any(g.conditional for g in groups)
    t = tables[key[gi[1]]]
    assert [row[0] for row in t["delay"]] == [3.5, 3.5, 3.5, 3.5, 4.0, 5.0, 6.0][:n]
    # each quantity its own largest: the last side's transition (len(gi) - 1), though no point's slowest delay
    assert [row[0] for row in t["transition"]] == [float(len(gi) - 1)] * n


# ---------------------------------------------------------------- flags and arcs of the committed libs


def test_library_has_dynamic_cells():
    assert DYNAMIC, "no dynamic cell (form in cells/*.toml) yet"


@pytest.mark.parametrize("corner", corners.CI)
def test_flags_and_arcs(infos, corner):
    lib = check.parse(_lib(corner))
    assert check.dynamic_problems(lib, infos) == []
    flags = {n: c.get("dont_use") for n, c in check.cells(lib).items()}
    assert all(str(flags[c]) == "true" for c in DYNAMIC) and all(flags[c] is None for c in CELLS if c not in DYNAMIC)
    assert all(c.get("dont_touch") is None for c in check.cells(lib).values())


def _turn(body: str, kind: str, to: str, edges: tuple[str, str]) -> str:
    """body with its first timing group of type kind made type `to`, its tables of the other edge."""
    m = re.search(rf'timing \(\) \{{(?:(?!timing \(\)).)*?timing_type : "{kind}";', body, re.S)
    a, b = edges
    group = m.group().replace(f"cell_{a}", f"cell_{b}").replace(f"{a}_transition", f"{b}_transition").replace(kind, to)
    return body[:m.start()] + group + body[m.end():]


def _damage(kind: str, text: str, cell: str) -> str:
    start = text.index(f'cell ("{cell}")')
    end = text.find("\n    cell (", start + 1)
    end = len(text) if end < 0 else end
    body = text[start:end]
    if kind == "dont_use missing":
        new = body.replace("        dont_use : true;\n", "")
    elif kind == "dont_use false":
        new = body.replace("dont_use : true;", "dont_use : false;")
    elif kind == "function added":
        new = re.sub(r'(direction : "output";\n)', r'\1            function : "GI";\n', body, count=1)
    elif kind == "clock dropped":
        new = body.replace('clock : "true";', 'clock : "false";')
    elif kind == "clock arcs combinational":     # CLK -> G, P modelled as combinational again
        new = body
        for edge, kind_ in (("rising", "rise"), ("falling", "fall")):
            new = new.replace(f'timing_sense : "non_unate";\n                timing_type : "{edge}_edge";',
                              f'timing_sense : "positive_unate";\n                timing_type : "combinational_{kind_}";')
    elif kind == "statetable dropped":
        new = re.sub(r"\n        statetable \([^)]*\) \{\n[^}]*\}", "", body)
    elif kind == "statetable row changed":     # the first row's next state turned round
        new = re.sub(r'(table : "[^,]*: )L', r"\1H", body, count=1)
    elif kind == "state_function dropped":
        new = body.replace('            state_function : "IG";\n', "", 1)
    elif kind == "dont_touch added":
        new = body.replace("        dont_use : true;\n", "        dont_touch : false;\n        dont_use : true;\n")
    elif kind == "static dont_use false":   # cell: a static one
        new = body.replace("        cell_leakage_power", "        dont_use : false;\n        cell_leakage_power", 1)
    elif kind == "data arc swapped":   # the first evaluate arc from a data input turned round
        new = _turn(body, "combinational_rise", "combinational_fall", ("rise", "fall"))
    else:   # the first precharge arc (falling_edge from CLK) turned round: type and tables
        new = _turn(body, "falling_edge", "rising_edge", ("fall", "rise"))
    assert new != body, kind
    return text[:start] + new + text[end:]


DAMAGE = ["dont_use missing", "dont_use false", "function added", "clock dropped", "arc swapped", "data arc swapped",
          "clock arcs combinational", "statetable dropped", "statetable row changed", "state_function dropped",
          "dont_touch added", "static dont_use false"]


@pytest.mark.parametrize("kind", DAMAGE)
def test_flags_and_arcs_catch_damage(infos, kind, tmp_path):
    cell = next(c for c in CELLS if c not in DYNAMIC) if kind.startswith("static") else _first("domino")
    bad = tmp_path / "bad.lib"
    bad.write_text(_damage(kind, _lib("tt_025C_1v80").read_text(), cell))
    problems = check.dynamic_problems(check.parse(bad), infos)
    assert problems and all(p.startswith(cell) for p in problems), problems


def test_function_check_refuses_a_dynamic_function(tmp_path):
    bad = tmp_path / "bad.lib"
    bad.write_text(_damage("function added", _lib("tt_025C_1v80").read_text(), _first("domino")))
    assert check.function_problems(check.parse(bad), [_first("domino")])


def test_hand_written_case(case_info):
    ok = check.dynamic_problems(check.parse(CASES / "dyn_d3l_ok.lib"), {CASE_CELL: case_info})
    bad = check.dynamic_problems(check.parse(CASES / "dyn_d3l_swapped.lib"), {CASE_CELL: case_info})
    assert ok == [] and any("GJ" in p for p in bad), (ok, bad)


# ---------------------------------------------------------------- OpenSTA


@pytest.mark.parametrize("corner", corners.CI)
def test_opensta_times_every_arc_one_way(infos, corner, tmp_path):
    problems = []
    for c in DYNAMIC:
        problems += check.sta_arcs(_lib(corner), corners.get(corner).kit, infos[c], tmp_path / c)[0]
    assert DYNAMIC and not problems, problems


def test_opensta_domino_clock(infos, tmp_path):
    """With CLK a real clock, OpenSTA times the domino outputs from it (precharge and evaluate arcs)."""
    cell = _first("domino")
    problems, log = check.sta_arcs(_lib("tt_025C_1v80"), "tt_025C_1v80", infos[cell], tmp_path, clock=True)
    assert not problems, problems + [log[-2000:]]


@pytest.mark.parametrize("kind", ["arc swapped", "clock arcs combinational"])
def test_opensta_domino_clock_catches_damage(infos, kind, tmp_path):
    """A precharge arc turned into an evaluate one, or CLK -> G, P combinational again: the clock edges
    no longer launch the outputs as the model says."""
    cell = _first("domino")
    bad = tmp_path / "bad.lib"
    bad.write_text(_damage(kind, _lib("tt_025C_1v80").read_text(), cell))
    assert check.sta_arcs(bad, "tt_025C_1v80", infos[cell], tmp_path / "w", clock=True)[0]


def test_clock_network_ends_at_clk(infos, tmp_path):
    """OpenROAD: a kit buffer drives every domino CLK, each cell's G feeds the next dynamic cell and a
    flop: only the two clock nets are in OpenSTA's clock network, every domino CLK is a register clock
    pin, and TritonCTS on the placed chain builds no clock tree on a data net."""
    problems, log = check.clock_network(_lib("tt_025C_1v80"), lef.REPO_LEF, {c: infos[c] for c in DYNAMIC}, tmp_path)
    assert not problems, problems + [log[-2000:]]


def test_clock_network_catches_combinational_clock_arcs(infos, tmp_path):
    """CLK -> G, P combinational again (the issue's model): the clock runs into the G and P nets, in
    OpenSTA's clock network and in TritonCTS's clock trees."""
    text = _lib("tt_025C_1v80").read_text()
    for c in DYNAMIC:
        if describe.form_of(c) == "domino":
            text = _damage("clock arcs combinational", text, c)
    bad = tmp_path / "bad.lib"
    bad.write_text(text)
    problems, _ = check.clock_network(bad, lef.REPO_LEF, {c: infos[c] for c in DYNAMIC}, tmp_path / "w")
    assert any(p.startswith("clock network") for p in problems) and any(p.startswith("TritonCTS") for p in problems), problems


def test_opensta_catches_a_swapped_arc(infos, case_info, tmp_path):
    cell = _first("domino")
    bad = tmp_path / "bad.lib"
    bad.write_text(_damage("data arc swapped", _lib("tt_025C_1v80").read_text(), cell))
    assert check.sta_arcs(bad, "tt_025C_1v80", infos[cell], tmp_path / "lib")[0]
    bad.write_text(_damage("clock arcs combinational", _lib("tt_025C_1v80").read_text(), cell))
    assert check.sta_arcs(bad, "tt_025C_1v80", infos[cell], tmp_path / "comb")[0]
    assert check.sta_arcs(CASES / "dyn_d3l_ok.lib", "tt_025C_1v80", case_info, tmp_path / "ok")[0] == []
    assert check.sta_arcs(CASES / "dyn_d3l_swapped.lib", "tt_025C_1v80", case_info, tmp_path / "case")[0]


def _place_script(cells: list[str], lib: Path) -> tuple[str, str]:
    """A chain of every given cell (first output into the next cell's first input, other inputs from
    ports) and an OpenROAD script reading hd's tech LEF, our LEF, the kit and our Liberty, then
    floorplanning, placing and legalising it."""
    ports, body, prev = ["i0"], [], "i0"
    for k, c in enumerate(cells):
        info = sim.pins(paths.CDL / f"{c}.cdl", c)
        conns = [f".{info.inputs[0]}({prev})"] + [f".{p}(i{k}_{p})" for p in info.inputs[1:]]
        ports += [f"i{k}_{p}" for p in info.inputs[1:]]
        conns += [f".{o}(n{k}_{o})" for o in info.outputs]
        body += [f"  wire n{k}_{o};" for o in info.outputs] + [f"  {c} u{k} ({', '.join(conns)});"]
        prev = f"n{k}_{info.outputs[0]}"
    verilog = (f"module top ({', '.join(ports + ['out'])});\n" + "".join(f"  input {p};\n" for p in ports)
               + "  output out;\n" + "\n".join(body) + f"\n  assign out = {prev};\nendmodule\n")
    tlef = tools.kit_file(f"{tools.HD}/techlef/sky130_fd_sc_hd__nom.tlef")
    kit = tools.kit_file(hdconv.KIT_LIB.format(corner="tt_025C_1v80"))
    script = (f"read_lef {tlef}\nread_lef {lef.REPO_LEF}\nread_liberty {kit}\nread_liberty {lib}\n"
              "read_verilog top.v\nlink_design top\n"
              'initialize_floorplan -die_area "0 0 40 40" -core_area "5 5 35 35" -site unithd\n'
              "make_tracks\nplace_pins -hor_layers met3 -ver_layers met2\n"
              "global_placement -skip_io -density 0.5\ndetailed_placement\ncheck_placement -verbose\n"
              "foreach i [[ord::get_db_block] getInsts] "
              "{ puts \"EXS_INST [$i getName] [[$i getMaster] getName] [$i getPlacementStatus]\" }\n")
    return verilog, script


def test_openroad_places_the_dynamic_cells(tmp_path):
    """OpenROAD reads our LEF and Liberty (dont_use cells included), places and legalises a chain of
    every dynamic cell; every instance ends PLACED and check_placement passes."""
    verilog, script = _place_script(DYNAMIC, liberty.lib_path("tt_025C_1v80"))
    (tmp_path / "top.v").write_text(verilog)
    (tmp_path / "place.tcl").write_text(script)
    out = tools.run(["openroad", "-no_init", "-exit", "place.tcl"], tmp_path, "openroad.log", timeout=300)
    placed = {l.split()[2]: l.split()[3] for l in out.splitlines() if l.startswith("EXS_INST ")}
    assert DYNAMIC and sorted(placed) == sorted(DYNAMIC) and set(placed.values()) == {"PLACED"}, out[-3000:]
    assert "ERROR" not in out, out[-3000:]


def test_openroad_place_catches_a_missing_macro(tmp_path):
    """The same flow with a LEF lacking one dynamic cell's macro (renamed) must fail."""
    bad = tmp_path / "bad.lef"
    bad.write_text(lef.REPO_LEF.read_text().replace(f"MACRO {DYNAMIC[0]}\n", f"MACRO {DYNAMIC[0]}_gone\n"))
    verilog, script = _place_script(DYNAMIC, liberty.lib_path("tt_025C_1v80"))
    (tmp_path / "top.v").write_text(verilog)
    (tmp_path / "place.tcl").write_text(script.replace(str(lef.REPO_LEF), str(bad)))
    with pytest.raises(tools.ToolError):
        tools.run(["openroad", "-no_init", "-exit", "place.tcl"], tmp_path, "openroad.log", timeout=300)


def test_dynamic_nodes_are_the_output_inverters_inputs(tmp_path):
    """The held-leakage operating points are guessed at the dynamic node too (exs.char.run.inverter_inputs):
    the gates of the devices drawn from the output, in Magic's terminal names; not a keeper's gate."""
    net = tmp_path / "dot.spice"
    net.write_text(".subckt c A VGND VNB VPB VPWR G\n"
                   "X0 VGND.t1 x_1.t4 G.t1 VNB.t0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
                   "X1 G.t0 x_1.t5 VPWR.t2 VPB.t1 sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n"
                   "X2 x_1.t0 G.t2 VPWR.t0 VPB.t2 sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15\n"
                   "X3 x_1.t1 A.t0 VGND.t0 VNB.t1 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
                   "R0 G.t1 G.t0 10\n.ends\n")
    assert run.inverter_inputs(net, ["G"]) == {"G": ["xdut.x_1.t4", "xdut.x_1.t5"]}
