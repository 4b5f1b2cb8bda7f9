"""Sign-off of the routed block's merged GDS: Magic drc(full), the kit KLayout deck (feol, beol, offgrid),
and Magic extraction + netgen LVS against the routed netlist (kit spice for hd cells, our CDL for ours).
The steps are the cell proof's own (exs.drc, exs.extract, exs.lvs); what is block-specific is here:
the flow's pin shapes copied to drawing for KLayout, the powered netlist from the ODB, and netgen
reading three netlists as one reference."""
import json
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as db

from .. import drc, extract, lvs, paths, tools

PIN, DRAWING = 16, 20
PHYSICAL = r"__(fill|tapvpwrvgnd|decap)"      # cells with no devices to compare, left out of the reference


def pins_drawn(gds: Path, top: str, out: Path) -> Path:
    """The GDS with the top cell's pin shapes (datatype 16, the flow's IO pins) also on drawing (20):
    the kit deck checks drawing only, and ORFS writes the IO pins' metal on 16 alone."""
    ly = db.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    if cell is None:
        raise tools.ToolError(f"{gds}: no cell {top}")
    for li in list(ly.layer_indexes()):
        info = ly.get_info(li)
        if info.datatype == PIN and not cell.shapes(li).is_empty():
            cell.shapes(ly.layer(info.layer, DRAWING)).insert(cell.shapes(li))
    ly.write(str(out))
    return out


def powered_netlist(odb: Path, work: Path) -> Path:
    """The routed netlist with supply pins (OpenROAD write_verilog), fill/tap/decap left out."""
    out = work / "routed_pwr.v"
    (work / "pwr.tcl").write_text(
        f"read_db {Path(odb).resolve()}\nset phys {{}}\n"
        "foreach lib [[ord::get_db] getLibs] { foreach m [$lib getMasters] {\n"
        f"  if {{[regexp {{{PHYSICAL}}} [$m getName]]}} {{ lappend phys [$m getName] }} }} }}\n"
        f"write_verilog -include_pwr_gnd -remove_cells $phys {out.name}\n")
    tools.run([tools.require("openroad"), "-no_init", "-exit", "pwr.tcl"], work, "pwr.log", timeout=300)
    if not out.is_file():
        raise tools.ToolError(f"OpenROAD wrote no {out}")
    return out


def verilog_ports(verilog: Path, top: str) -> list[str]:
    """Port names of module top, buses expanded to name[i] as the GDS labels them."""
    text = Path(verilog).read_text()
    body = text[text.index(f"module {top}"):]
    body = body[:body.index("endmodule")]
    ports = []
    for kind, rng, names in re.findall(r"^\s*(input|output|inout)\s*(\[\d+:\d+\])?\s*([^;]+);", body, re.M):
        for n in (x.strip() for x in names.split(",")):
            if rng:
                hi, lo = map(int, rng[1:-1].split(":"))
                ports += [f"{n}[{i}]" for i in range(min(hi, lo), max(hi, lo) + 1)]
            else:
                ports.append(n)
    return ports


def netgen(layout: Path, verilog: Path, top: str, work: Path) -> tuple[str, list]:
    """netgen LVS of the extracted layout against kit spice + our CDL + the routed Verilog."""
    ref = [tools.kit_file(tools.HD_SPICE)] + sorted(paths.CDL.glob("*.cdl"))
    lines = [f"set c1 [readnet spice {Path(layout).resolve()}]", f"set c2 [readnet spice {ref[0]}]"]
    lines += [f"readnet spice {f} $c2" for f in ref[1:]]
    lines += [f"readnet verilog {Path(verilog).resolve()} $c2",
              f'lvs "$c1 {top}" "$c2 {top}" {tools.kit_file(lvs.SETUP)} {work / "netgen.out"} -json']
    (work / "lvs.tcl").write_text("\n".join(lines) + "\n")
    for f in ("netgen.out", "netgen.json"):
        (work / f).unlink(missing_ok=True)
    tools.run([tools.require("netgen"), "-batch", "source", "lvs.tcl"], work, "netgen.log", timeout=600)
    out, js = work / "netgen.out", work / "netgen.json"
    return (out.read_text() if out.is_file() else ""), (json.loads(js.read_text()) if js.is_file() else [])


def lvs_check(gds: Path, verilog: Path, top: str, work: Path) -> dict:
    """Magic extraction of gds (ports named as verilog's) and netgen against verilog: dict(pass, reasons, nets)."""
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    ports = work / "ports.cdl"
    ports.write_text(f"* ports of {top}, from {Path(verilog).name}\n.subckt {top} {' '.join(verilog_ports(verilog, top))}\n.ends\n")
    layout = extract.extract(top, "lvs", gds=gds, cdl=ports, workdir=work / "extract")
    text, circuits = netgen(layout, verilog, top, work)
    reasons = lvs.judge_netgen(top, text, circuits)
    named = [c for c in circuits if "name" in c]
    return {"pass": not reasons, "reasons": reasons, "nets": named[-1].get("nets") if named else None,
            "instances": [sum(n for _, n in side) for side in named[-1].get("devices", [])] if named else None}


def drc_check(gds: Path, top: str, work: Path) -> dict:
    """Magic drc(full) and the kit KLayout deck on gds, side by side: dict(magic, klayout), each dict(total, rules)."""
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(2) as pool:
        magic = pool.submit(drc.magic_drc, gds, top, work / "magic")
        klayout = pool.submit(drc.klayout_drc, pins_drawn(gds, top, work / f"{top}_pins_drawn.gds"), top,
                              work / "klayout")
        return {"magic": magic.result(), "klayout": klayout.result()}


def check(gds: Path, odb: Path, top: str, work: Path) -> dict:
    """Every sign-off step on gds, the merged GDS of the flow run that wrote odb."""
    work = Path(work).resolve()
    out = drc_check(gds, top, work)
    out["lvs"] = lvs_check(gds, powered_netlist(odb, work), top, work / "lvs")
    out["clean"] = out["magic"]["total"] == 0 and out["klayout"]["total"] == 0 and out["lvs"]["pass"]
    (work / "signoff.json").write_text(json.dumps(out, indent=2, sort_keys=True) + "\n")
    return out
