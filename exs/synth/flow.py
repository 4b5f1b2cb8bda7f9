"""ORFS sky130hd synthesis of exs/synth/arith.v with our views added as the README says.

The config.mk is the design's lines, EXS (this checkout) and SNIPPET, the README's flow snippet, verbatim
(tests check the README holds it). `make synth` runs serially (ORFS fails with -j) with WORK_HOME under
build/synth/<run>/, so nothing is written into $FLOW_HOME. Each run: the cells of the netlist
(1_2_yosys.v) counted by type, and OpenSTA's worst arrival of the netlist under the design's SDC. A run
starts from an empty work folder: ORFS's make does not see a changed Liberty."""
import os
import re
import shutil
from pathlib import Path

from exs import paths, tools

HERE = Path(__file__).resolve().parent
DESIGN = "arith"
SNIPPET = """\
# config.mk of a sky130hd design
export ADDITIONAL_LEFS = $(EXS)/lef/exs_hd.lef
export ADDITIONAL_LIBS = $(EXS)/lib/exs_hd__tt_025C_1v80.lib
export ADDITIONAL_GDS  = $(wildcard $(EXS)/build/gds/exs_hd__*.gds)
"""
# the flow's own switches tried beside the default (abc): the abc9 path where function-less cells broke
RUNS = {"default": {}, "abc9": {"SWAP_ARITH_OPERATORS": "1", "OPENROAD_HIERARCHICAL": "1"}}
KIT_LIB = "platforms/sky130hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"


def flow_home() -> Path:
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise tools.SetupError("FLOW_HOME does not point at OpenROAD-flow-scripts' flow/ (its Makefile)")
    return Path(home)


def config(work: Path, root: Path = paths.ROOT, extra: dict | None = None) -> Path:
    """work/config.mk: the design, EXS = root, the README snippet, then extra variables (export X = v;
    a name ending in + is appended to: export X += v)."""
    work.mkdir(parents=True, exist_ok=True)
    lines = ["export PLATFORM        = sky130hd", f"export DESIGN_NAME     = {DESIGN}",
             f"export DESIGN_NICKNAME = {DESIGN}", f"export VERILOG_FILES   = {HERE / (DESIGN + '.v')}",
             f"export SDC_FILE        = {HERE / (DESIGN + '.sdc')}", f"EXS = {Path(root).resolve()}", ""]
    text = "\n".join(lines) + "\n" + SNIPPET + "".join(f"export {k.rstrip('+')} {'+=' if k.endswith('+') else '='} {v}\n"
                                   for k, v in (extra or {}).items())
    (work / "config.mk").write_text(text)
    return work / "config.mk"


def synth(work: Path, root: Path = paths.ROOT, extra: dict | None = None, flags: dict | None = None) -> dict:
    """`make synth` of the design in work/ (config(work, root, extra); flags: make variables, e.g.
    SWAP_ARITH_OPERATORS). Returns {"cells": {type: count}, "area": um2, "arrival_ns", "slack_ns": worst path};
    raises ToolError with the flow's error lines when synthesis stops."""
    work = Path(work).resolve()
    if work.exists():      # ORFS's make would keep results older than our Liberty
        shutil.rmtree(work)
    cfg = config(work, root, extra)
    args = ["make", "-C", str(flow_home()), f"DESIGN_CONFIG={cfg}", f"WORK_HOME={work}"]
    args += [f"{k}={v}" for k, v in (flags or {}).items()] + ["synth"]
    try:
        tools.run(args, work, "make.log", timeout=900)
    except tools.ToolError as e:
        logs = sorted((work / "logs").rglob("*.log")) if (work / "logs").is_dir() else []
        errs = list(dict.fromkeys(l.strip() for p in logs for l in p.read_text(errors="replace").splitlines()
                                  if l.startswith("ERROR")))
        raise tools.ToolError("ORFS synthesis stopped: " + ("; ".join(errs[:2]) or f"{str(e)[-800:]} ({work})")) from None
    res = work / "results" / "sky130hd" / DESIGN / "base"
    netlist = res / "1_2_yosys.v"
    cells = count_cells(netlist.read_text())
    stat = (work / "reports" / "sky130hd" / DESIGN / "base" / "synth_stat.txt").read_text()
    m = re.search(r"Chip area for module '\\?\w+': ([\d.]+)", stat)
    if not m:
        raise tools.ToolError(f"no chip area in {work}/reports/.../synth_stat.txt")
    arr, slack = timing(netlist, root, work)
    return {"cells": cells, "area": float(m.group(1)), "arrival_ns": arr, "slack_ns": slack}


def count_cells(verilog: str) -> dict[str, int]:
    """Library cell instances of a Yosys netlist by type (ours exs_hd__*, the kit's sky130_fd_sc_hd__*)."""
    out: dict[str, int] = {}
    for t in re.findall(r"^\s*((?:exs_hd|sky130_fd_sc_hd)__\w+)\s+\S+\s*\(", verilog, re.M):
        out[t] = out.get(t, 0) + 1
    return dict(sorted(out.items()))


def timing(netlist: Path, root: Path, work: Path) -> tuple[float, float]:
    """OpenSTA: the worst path's data arrival and slack (ns) of the synthesised netlist under the
    design's SDC (no wires)."""
    script = [f"read_liberty {flow_home() / KIT_LIB}", f"read_liberty {Path(root).resolve() / 'lib' / 'exs_hd__tt_025C_1v80.lib'}",
              f"read_verilog {netlist.resolve()}", f"link_design {DESIGN}", f"read_sdc {HERE / (DESIGN + '.sdc')}",
              "report_checks -digits 4"]
    (work / "sta.tcl").write_text("\n".join(script) + "\n")
    log = tools.run(["sta", "-no_init", "-exit", "sta.tcl"], work, "sta.log")
    m = re.search(r"([\d.]+)\s+data arrival time", log)
    sl = re.search(r"(-?[\d.]+)\s+slack \((?:MET|VIOLATED)\)", log)
    if not m or not sl or "Error" in log:
        raise tools.ToolError(f"OpenSTA gave no arrival for {netlist}, see {work / 'sta.log'}")
    return float(m.group(1)), float(sl.group(1))
