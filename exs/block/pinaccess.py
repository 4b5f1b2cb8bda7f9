"""OpenROAD's detailed router as the judge of pin access (issue 8).

Every cell of the library is placed in N and FS rows at every x offset against every layer's track
pattern of the flow (sky130hd make_tracks.tcl: the LCM of the x pitches, in sites), each signal pin on a
net of its own; the router's `pin_access` must give every signal pin of every instance an access point.
Fails on any DRT-0073 ("No access point"), any other OpenROAD error, or any signal pin left without a
preferred access point.

python -m exs.block.pinaccess [--lef PATH] [cell...]
"""
import math
import os
import re
import sys
import tempfile
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path

from .. import cli, describe, lef, paths, tools

SITE = Decimal("0.46")
ROW = Decimal("2.72")
ORIENTS = ("R0", "MX")             # OpenROAD's names for DEF N and FS; rows alternate R0, MX from the bottom
POWER = {"VPWR", "VGND", "VPB", "VNB"}


def flow_home() -> Path:
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "platforms" / "sky130hd").is_dir():
        raise tools.SetupError("FLOW_HOME is not set to an OpenROAD-flow-scripts flow folder with platforms/sky130hd")
    return Path(home)


def platform(rel: str) -> Path:
    p = flow_home() / "platforms" / "sky130hd" / rel
    if not p.exists():
        raise tools.SetupError(f"flow platform file missing: {p}")
    return p


def x_phases() -> int:
    """Placements (in sites) after which every layer's x track pattern repeats: LCM of pitch/gcd(pitch, site)."""
    pitches = re.findall(r"-x_pitch\s+([0-9.]+)", platform("make_tracks.tcl").read_text())
    if not pitches:
        raise tools.ToolError("make_tracks.tcl names no x pitch")
    n = 1
    for p in (Decimal(v) for v in pitches):
        a, b = int(p * 100), int(SITE * 100)
        n = math.lcm(n, a // math.gcd(a, b))
    return n


def _step(width_sites: int, phases: int) -> int:
    """A placement step (sites) of at least the cell width + 1 that is coprime with phases, so
    successive instances visit every phase once."""
    s = width_sites + 1
    while math.gcd(s, phases) != 1:
        s += 1
    return s


@dataclass
class Sweep:
    verilog: str
    script: str
    instances: dict          # inst -> (cell, orient, x um, phase)


def sweep(cells: list[str], lef_path: Path, phases: int | None = None) -> Sweep:
    """The netlist and OpenROAD script of the sweep: per cell one R0 row and one MX row of `phases` instances."""
    phases = x_phases() if phases is None else phases
    macros = lef.parse(Path(lef_path).read_text(), lef.db_unit())
    missing = [c for c in cells if c not in macros]
    if missing:
        raise tools.ToolError(f"{lef_path}: no MACRO for {missing}")
    body, places, insts, width = [], [], {}, 0
    for ci, cell in enumerate(cells):
        m = macros[cell]
        w = int(Decimal(lef.um(m.width, lef.db_unit())) / SITE)
        step = _step(w, phases)
        sig = [p for p in m.pins if p not in POWER]
        for oi, orient in enumerate(ORIENTS):
            row = 2 * ci + oi                  # even rows R0, odd rows MX
            for k in range(phases):
                name = f"u{ci}_{orient}_{k}"
                site = 1 + k * step
                conns = []
                for p in sig:
                    body.append(f"  wire {name}_{p};")
                    conns.append(f".{p}({name}_{p})")
                body.append(f"  {cell} {name} ({', '.join(conns)});")
                x, y = SITE * site, ROW * (row + 1)
                places.append(f"place_inst -name {name} -location {{{x} {y}}} -orientation {orient} -status FIRM")
                insts[name] = (cell, orient, x, site % phases)
            width = max(width, 1 + phases * step + 1)
    rows = 2 * len(cells)
    die_w, die_h = SITE * (width + 1), ROW * (rows + 2)
    verilog = "module sweep ();\n" + "\n".join(body) + "\nendmodule\n"
    script = "\n".join([
        f"read_lef {platform('lef/sky130_fd_sc_hd.tlef')}",
        f"read_lef {platform('lef/sky130_fd_sc_hd_merged.lef')}",
        f"read_lef {Path(lef_path).resolve()}",
        "read_verilog sweep.v", "link_design sweep",
        f'initialize_floorplan -die_area "0 0 {die_w} {die_h}" -core_area "{SITE} {ROW} {SITE * width} {ROW * (rows + 1)}" -site unithd',
        f"source {platform('make_tracks.tcl')}",
        *places,
        "if {[catch {pin_access} err]} { puts \"EXS_PA_FAILED $err\" }",
        "foreach i [[ord::get_db_block] getInsts] { foreach t [$i getITerms] {",
        "  if {[[$t getMTerm] getSigType] ne \"SIGNAL\"} continue",
        "  puts \"EXS_AP [$i getName] [[$t getMTerm] getName] [llength [$t getPrefAccessPoints]]\" } }",
        ""])
    return Sweep(verilog, script, insts)


@dataclass
class Result:
    problems: list           # text per failing pin / error
    pins: int                # signal pins checked
    instances: int
    unique: int | None       # the router's unique instances (master x orientation x track offsets)
    phases: int


def parse(log: str, sw: Sweep) -> Result:
    problems = []
    for inst, pin in re.findall(r"DRT-0073\] No access point for (\S+)/(\S+) \(", log):
        cell, orient, x, ph = sw.instances.get(inst, ("?", "?", "?", "?"))
        problems.append(f"DRT-0073 {cell}.{pin} ({orient}, x={x} um, phase {ph})")
    problems += [l.strip() for l in log.splitlines() if "[ERROR" in l and "DRT-0073" not in l]
    aps = re.findall(r"^EXS_AP (\S+) (\S+) (\d+)$", log, re.M)
    failed = re.search(r"^EXS_PA_FAILED (.*)$", log, re.M)
    if failed and not problems:
        problems.append(f"pin_access failed: {failed.group(1)}")
    if not aps:
        problems.append("OpenROAD listed no signal pins (the script did not run to the end)")
    if not failed:
        seen = set()
        for inst, pin, n in aps:
            cell, orient, _, _ = sw.instances[inst]
            if int(n) == 0 and (cell, pin, orient) not in seen:
                seen.add((cell, pin, orient))
                problems.append(f"{cell}.{pin} ({orient}): no access point")
        have = {i for i, _, _ in aps}
        if have != set(sw.instances):
            problems.append(f"{len(set(sw.instances) - have)} instances missing from OpenROAD's list")
    u = re.search(r"Number of unique instances = (\d+)", log)
    return Result(problems, len(aps), len(sw.instances), int(u.group(1)) if u else None, 0)


def run(cells: list[str] | None = None, lef_path: Path = lef.REPO_LEF, work: Path | None = None,
        phases: int | None = None) -> Result:
    cells = describe.all_cells() if cells is None else cells
    phases = x_phases() if phases is None else phases
    sw = sweep(cells, lef_path, phases)
    work = Path(work) if work else Path(tempfile.mkdtemp(prefix="pinaccess.", dir=paths.build_dir("pinaccess")))
    work.mkdir(parents=True, exist_ok=True)
    (work / "sweep.v").write_text(sw.verilog)
    (work / "sweep.tcl").write_text(sw.script)
    log = tools.run([tools.require("openroad"), "-no_init", "-exit", "sweep.tcl"], work, "openroad.log", timeout=900)
    r = parse(log, sw)
    r.phases = phases
    return r


def main(argv: list[str]) -> int:
    ap = cli.parser("block.pinaccess", __doc__)
    ap.add_argument("--lef", type=cli.existing_file, default=str(lef.REPO_LEF))
    ap.add_argument("cells", nargs="*", metavar="CELL")
    a = ap.parse_args(argv)
    cells = cli.cells(a.cells)
    print(f"pinaccess: {len(cells)} cells x N, FS x every track phase ...", flush=True)
    r = run(cells, a.lef, paths.build_dir("pinaccess") / "all")
    print(f"pinaccess: {r.instances} instances ({r.phases} x-phases per cell and orientation), {r.pins} signal pins, "
          f"{r.unique} unique to the router: " + ("every pin has access points" if not r.problems
                                                  else f"{len(r.problems)} problems"))
    for p in r.problems:
        print("  " + p)
    return 1 if r.problems else 0


if __name__ == "__main__":
    sys.exit(cli.run("block.pinaccess", main, sys.argv[1:]))
