"""LVS of one cell: netgen (devices, nets, properties) plus an exact port-name-and-order check."""
import json
import re
import sys
import time
from pathlib import Path

from exs import cli, paths, tools
from exs.extract import extract, subckt_ports

SETUP = "libs.tech/netgen/sky130A_setup.tcl"
MATCH = "Circuits match uniquely"
PROPERTY_ERRORS = "netgen: property errors (W/L/nf/m differ)"
PAIR = re.compile(r"^(\S+) vs\. (\S+):$")                                  # layout device vs. schematic device
MISMATCH = re.compile(r"^\s+(\w+) circuit1: (\S+)\s+circuit2: (\S+)")      # property, layout and schematic value


def tolerances(model: str, setup: str | None = None) -> dict[str, float]:
    """The relative tolerances the netgen setup (default: the kit's) gives model's properties, e.g. {'w': 0.01,
    'l': 0.01}: those of the 'set devices {}' block that lists model, the same for both circuits."""
    text = setup if setup is not None else tools.kit_file(SETUP).read_text()
    for block in text.split("set devices {}")[1:]:
        listed = {w for line in re.findall(r"^lappend devices (.*)$", block, re.M) for w in line.split()}
        if model in listed:
            found = {tuple(re.findall(r"\{(\w+) ([\d.eE+-]+)\}", t))
                     for t in re.findall(r"tolerance((?: \{\w+ [\d.eE+-]+\})+)", block)}
            if len(found) != 1:
                raise tools.ToolError(f"netgen setup: {len(found)} tolerance sets for {model}, expected one")
            return {k: float(v) for k, v in found.pop()}
    raise tools.ToolError(f"netgen setup lists no {model}")


def differs(layout: float, schematic: float, tolerance: float) -> bool:
    """netgen's property check: a mismatch when the difference exceeds tolerance times the two values' mean."""
    return 2 * abs(layout - schematic) > tolerance * (layout + schematic)


def property_errors(text: str) -> list[dict]:
    """The property mismatches of a netgen report: layout and schematic device, property, the two values."""
    out, pair = [], None
    for line in text.splitlines():
        if m := PAIR.match(line):
            pair = m.groups()
        elif (m := MISMATCH.match(line)) and pair:
            out.append({"layout": pair[0], "schematic": pair[1], "property": m[1],
                        "values": [float(m[2]), float(m[3])]})
    return out


def _netgen(cell: str, layout_spice: Path, cdl: Path, workdir: Path) -> tuple[str, list]:
    """Run netgen LVS in workdir; return the report text and the parsed json list."""
    for f in (workdir / "netgen.out", workdir / "netgen.json"):
        f.unlink(missing_ok=True)
    cmd = ["netgen", "-batch", "lvs", f"{Path(layout_spice).resolve()} {cell}",
           f"{Path(cdl).resolve()} {cell}", str(tools.kit_file(SETUP)), "netgen.out", "-json"]
    tools.run(cmd, workdir, "netgen.log", timeout=600)
    out, js = workdir / "netgen.out", workdir / "netgen.json"
    text = out.read_text() if out.is_file() else ""
    return text, json.loads(js.read_text()) if js.is_file() else []


def judge_netgen(cell: str, text: str, circuits: list) -> list[str]:
    """Reasons the netgen result is not a clean match (empty list = clean)."""
    reasons = []
    final = re.findall(r"^Final result:\s*(.*)$", text, re.M)
    if not final:
        reasons.append("netgen wrote no final result (netlist not read?)")
    elif not final[-1].startswith(MATCH):
        reasons.append(f"netgen final result: {final[-1].strip()}")
    if "Property errors were found" in text:
        reasons.append(PROPERTY_ERRORS)
    named = [c for c in circuits if "name" in c]
    if not named:
        return reasons + ["netgen json holds no circuit"]
    top = named[-1]
    if top["name"] != [cell, cell]:
        reasons.append(f"netgen json last circuit is {top['name']}, not {cell}")
    for key in ("badnets", "badelements"):
        if top.get(key):
            reasons.append(f"netgen {key}: {len(top[key])}")
    for key in ("devices", "nets", "pins"):
        layout, schem = top.get(key, [None, None])
        if layout != schem:
            reasons.append(f"netgen {key} differ: layout {layout} vs schematic {schem}")
    return reasons


def port_reasons(cell: str, layout_spice: Path, cdl: Path) -> tuple[list[str], dict]:
    """Exact name-and-order comparison of the two .subckt headers (netgen matches pins by name only)."""
    ports = {"layout": subckt_ports(layout_spice, cell), "schematic": subckt_ports(cdl, cell)}
    if ports["layout"] == ports["schematic"]:
        return [], ports
    return [f"port order differs: layout {ports['layout']} vs schematic {ports['schematic']}"], ports


def lvs(cell: str, layout_spice: Path, cdl: Path, workdir: Path | None = None) -> dict:
    """Compare layout_spice with cdl for cell; write <workdir>/lvs.json; return the verdict dict."""
    workdir = Path(workdir) if workdir else paths.build_dir("lvs", cell)
    workdir.mkdir(parents=True, exist_ok=True)
    text, circuits = _netgen(cell, layout_spice, cdl, workdir)
    reasons = judge_netgen(cell, text, circuits)
    try:
        more, ports = port_reasons(cell, layout_spice, cdl)
    except tools.ToolError as e:
        more, ports = [str(e)], {}
    verdict = {"cell": cell, "pass": not (reasons + more), "reasons": reasons + more, "ports": ports,
               "properties": property_errors(text),
               "layout": str(layout_spice), "schematic": str(cdl), "report": str(workdir / "netgen.out")}
    (workdir / "lvs.json").write_text(json.dumps(verdict, indent=2) + "\n")
    return verdict


def check_cell(cell: str) -> bool:
    """Extract (lvs mode), run netgen and the port check for one of our cells; print progress."""
    t0 = time.monotonic()
    cdl = paths.CDL / f"{cell}.cdl"
    try:
        spice = extract(cell, "lvs", cdl=cdl)
        verdict = lvs(cell, spice, cdl)
    except tools.ToolError as e:
        print(f"{cell}: LVS ERROR: {e}")
        return False
    word = "PASS" if verdict["pass"] else "FAIL"
    print(f"{cell}: LVS {word} ({time.monotonic() - t0:.1f} s)")
    for r in verdict["reasons"]:
        print(f"  {r}")
    return verdict["pass"]


def main(argv: list[str]) -> int:
    ap = cli.parser("lvs", __doc__)
    ap.add_argument("cells", nargs="+", metavar="CELL")
    results = [check_cell(c) for c in cli.built(cli.cells(ap.parse_args(argv).cells))]
    print(f"LVS: {sum(results)}/{len(results)} pass")
    return 0 if all(results) else 1


if __name__ == "__main__":
    sys.exit(cli.run("lvs", main, sys.argv[1:]))
