"""Our blocks through OpenROAD-flow-scripts (sky130hd): a structural netlist (the every-cell block of
exs.block.netlist by default; the Kogge-Stone adders of exs.block.ks give theirs and their top) placed,
clock-tree synthesised, routed and merged to GDS with exs/block/config.mk, then the flow's own logs read
for what issues 8 and 12 ask: detailed-routing violations per iteration, utilisation, the nets CTS
treated as clocks, and the post-route antenna check.

The work folder is removed first: ORFS' make is incremental, and a stale result must never pass."""
import os
import re
import shutil
import time
from pathlib import Path

from .. import paths, tools
from . import netlist
from .pinaccess import flow_home

CONFIG = Path(__file__).resolve().parent / "config.mk"
TOP = netlist.TOP
CLOCKS = {"clk"}             # the block's real clock nets: the one clock port
MIN_UTIL_PCT = 50            # the floor of core utilisation after the flow (issue 8), in whole per cent
# what the flow must run with its defaults (issue 8: default iteration limit, antenna repair left on)
DEFAULTS_KEPT = ("DETAILED_ROUTE_END_ITERATION", "DETAILED_ROUTE_ARGS", "SKIP_ANTENNA_REPAIR_POST_DRT",
                 "MAX_REPAIR_ANTENNAS_ITER_DRT", "SKIP_ANTENNA_REPAIR")


def work_dir() -> Path:
    return paths.build_dir("block")


def results(work: Path, top: str = TOP) -> Path:
    return work / "flow" / "results" / "sky130hd" / top / "base"


def logs(work: Path, top: str = TOP) -> Path:
    return work / "flow" / "logs" / "sky130hd" / top / "base"


def cores() -> int:
    return len(os.sched_getaffinity(0))


def run(work: Path | None = None, verilog: str | None = None, extra: dict | None = None, top: str = TOP,
        keep: str | None = None) -> dict:
    """Run the flow on verilog (default: the every-cell block's), module top, in work (default build/block);
    keep: the masters kept as generated (Tcl globs, config.mk's default: our cells). Return the measured
    dict (see measure)."""
    work = Path(work) if work else work_dir()
    for var in DEFAULTS_KEPT:
        if var in CONFIG.read_text() or var in (extra or {}):
            raise tools.ToolError(f"{CONFIG} must leave {var} at the flow's default")
    shutil.rmtree(work / "flow", ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)
    v = work / f"{top}.v"
    v.write_text(verilog if verilog is not None else netlist.generate())
    args = [f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={(work / 'flow').resolve()}", f"EXS_ROOT={paths.ROOT}",
            f"EXS_TOP={top}",
            f"EXS_BLOCK_V={v.resolve()}", f"NUM_CORES={cores()}"] + ([f"EXS_KEEP={keep}"] if keep else []) + [f"{k}={val}" for k, val in (extra or {}).items()]
    t0 = time.monotonic()
    # the flow's make must run serially (ORFS fails under -j): no jobserver flags from a calling make
    tools.run(["make", "-C", str(flow_home()), *args], work, "flow.log", timeout=3600,
              env={"MAKEFLAGS": "", "MFLAGS": "", "MAKELEVEL": ""})
    m = measure(work, top)
    m["seconds"] = round(time.monotonic() - t0)
    m["cores"] = cores()
    return m


def measure(work: Path, top: str = TOP) -> dict:
    """From the flow's logs and reports: DRT violations per iteration, utilisation, CTS clock nets, antenna."""
    lg = logs(work, top)
    route = (lg / "5_2_route.log").read_text()
    viols = [int(n) for n in re.findall(r"Number of violations = (\d+)", route)]
    drc_rpt = work / "flow" / "reports" / "sky130hd" / top / "base" / "5_route_drc.rpt"
    report_viols = drc_rpt.read_text().count("violation type:") if drc_rpt.is_file() else None
    util = re.findall(r"Design area (\d+) um\^2 (\d+)% utilization", (lg / "6_report.log").read_text())
    floor = re.search(r"Core area:\s+([\d.]+) um\^2", (lg / "2_1_floorplan.log").read_text())
    cts = (lg / "4_1_cts.log").read_text()
    clock_nets = sorted(set(re.findall(r'Clock net "([^"]+)"', cts)))
    antenna = re.findall(r"Found (\d+) net violations", route)
    final_v = results(work, top) / "6_final.v"
    final = netlist.counts(final_v.read_text()) if final_v.is_file() else {}
    return {"drt_iterations": viols, "drt_final": viols[-1] if viols else None, "drc_report_items": report_viols,
            "utilization_pct": int(util[-1][1]) if util else None, "design_area_um2": int(util[-1][0]) if util else None,
            "core_area_um2": float(floor.group(1)) if floor else None,
            "cts_clock_nets": clock_nets, "antenna_checks": [int(a) for a in antenna],
            "final_cells": dict(sorted(final.items())), "final_missing": netlist.missing_from(final),
            "gds": str(results(work, top) / "6_final.gds"), "odb": str(results(work, top) / "6_final.odb")}


def problems(m: dict, clocks: set[str] = CLOCKS, every_cell: bool = True) -> list[str]:
    """What the flow's results lack against issue 8 (clocks: the block's real clock nets, none for a
    combinational block; every_cell: the routed netlist must hold every cell of the library twice)."""
    out = []
    if m["drt_final"] != 0 or m["drc_report_items"]:
        out.append(f"detailed routing ends with {m['drt_final']} violations ({m['drc_report_items']} in the report)")
    if m["utilization_pct"] is None or m["utilization_pct"] < MIN_UTIL_PCT:
        out.append(f"utilisation {m['utilization_pct']} % < {MIN_UTIL_PCT} %")
    if (clocks and not m["cts_clock_nets"]) or set(m["cts_clock_nets"]) - clocks:
        out.append(f"CTS treats {sorted(set(m['cts_clock_nets']) - clocks) or 'no net'} as clock nets (only {sorted(clocks)})")
    if every_cell and m["final_missing"]:
        out.append(f"the routed netlist holds fewer than two of {m['final_missing']}")
    if not m["antenna_checks"] or m["antenna_checks"][-1]:       # the repair may fix what the first check finds
        out.append(f"post-route antenna check: {m['antenna_checks'] or 'did not run'}")
    return out
