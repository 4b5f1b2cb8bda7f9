"""reports/cells.md from the results in build/: size, DRC, LVS and corner delays of each cell, beside
the kit cell with the same function (sky130_fd_sc_hd__ha_1 for the pg generators).

python -m exs.report [CELL ...]   (no names: every cell in cells/)

The report reads only files under build/ (and the cell CDLs); kit_reference() is the one step that
runs tools: it extracts the kit ha_1 from the kit GDS the same way ours are extracted ('rc': R and C)
and simulates it at our corners, slew and load, when those results are absent or stale.
"""
import json
import os
import re
import sys
from pathlib import Path

import jinja2

from . import cli, paths, rules, tools

KIT_CELL = "sky130_fd_sc_hd__ha_1"
KIT_RENAME = {"COUT": "G", "SUM": "P"}      # kit output names -> ours
KIT_GDS = tools.HD_GDS
KIT_SPICE = tools.HD_SPICE
DRC_RUNS = ("magic/wrap", "magic/array", "klayout/lone", "klayout/wrap", "klayout/array")
TEMPLATE = "cells.md.j2"
OUT = paths.REPORTS / "cells.md"

# what makes each kind of input, named in the error when it is missing
MAKE = {
    "gds": ("build", "python -m exs.build {cell}"),
    "drc": ("drc", "python -m exs.drc {cell}"),
    "lvs": ("lvs", "python -m exs.lvs {cell}"),
    "sim": ("sim", "python -m exs.sim {cell} --netlist build/extract/{cell}/{cell}_rc.spice --corners ci"),
    "kit": ("report", "python -m exs.report (kit_reference() extracts and simulates the kit cell)"),
    "cdl": (None, "write cdl/{cell}.cdl (hand-written schematic)"),
}


class ReportError(RuntimeError):
    """An input of the report is missing or inconsistent."""


def missing(kind: str, path: Path, cell: str) -> ReportError:
    target, cmd = MAKE[kind]
    how = (f"run `make {target}`" + f" (or: {cmd.format(cell=cell)})") if target else cmd.format(cell=cell)
    return ReportError(f"{cell}: {_show(path)} is missing: {how}")


def _show(p) -> str:
    """A path as the report prints it: relative to the repo, or under $PDK_ROOT; never machine-specific."""
    s = str(p)
    root = os.environ.get("PDK_ROOT")
    if root and s.startswith(str(Path(root)) + "/"):
        return "$PDK_ROOT/" + s[len(str(Path(root))) + 1:]
    try:
        return str(Path(s).resolve().relative_to(paths.ROOT))
    except ValueError:
        return s


def _json(path: Path, kind: str, cell: str):
    if not path.is_file():
        raise missing(kind, path, cell)
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as e:
        raise ReportError(f"{cell}: {_show(path)} is not valid JSON ({e}): rerun `make {MAKE[kind][0]}`") from None


# ---------------------------------------------------------------- measurements from files


def transistors(spice_text: str, cell: str) -> int:
    """Transistors (sky130_fd_pr fets, times m=) in '.subckt cell' of a CDL/spice text."""
    from .extract import subckt_block
    block = subckt_block(spice_text, cell)
    if not block:
        raise ReportError(f"no .subckt {cell} in the netlist")
    n = 0
    for line in block[1:]:
        words = line.split()
        if words[0][0].upper() in "XM" and any(re.match(r"sky130_fd_pr__[np]fet", w) for w in words):
            m = next((w.split("=", 1)[1] for w in words if w.lower().startswith("m=")), "1")
            n += int(float(m))
    return n


def geometry(gds: Path, top: str) -> dict:
    """Width, height and area (um) of the areaid_sc (81/4) box of top in gds."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    if not ly.has_cell(top):
        raise ReportError(f"{_show(gds)} has no cell {top}")
    area_layer = rules.load().layer("areaid_sc")    # the cell's placement box, 81/4
    li = ly.find_layer(*area_layer)
    box = ly.cell(top).bbox_per_layer(li) if li is not None else db.Box()
    if box.empty():
        raise ReportError(f"{top} in {_show(gds)} has no {area_layer[0]}/{area_layer[1]} (areaid_sc) box")
    w, h = box.width() * ly.dbu, box.height() * ly.dbu
    return {"width_um": round(w, 3), "height_um": round(h, 3), "area_um2": round(w * h, 4)}


def netlist_kind(netlist: str) -> str:
    """How the netlist a sim JSON names was made, from its name."""
    name = Path(netlist).name
    if name.endswith("_rc.spice"):
        return "Magic-extracted from layout, with R and C ('rc')"
    if name.endswith("_sim.spice"):
        return "Magic-extracted from layout, C only ('sim')"
    if name.endswith("_lvs.spice"):
        return "Magic-extracted from layout, no parasitics ('lvs')"
    if name == Path(KIT_SPICE).name:
        return "kit spice netlist, no parasitics"
    return "unknown origin"


# ---------------------------------------------------------------- the kit reference (runs tools)


def kit_reference(corners: list[str], slew_ps: float, load_ff: float, progress=print) -> Path:
    """Extract the kit cell ('rc', from the kit GDS) and simulate it at corners unless build/ already holds
    results from that netlist at that slew and load; write build/kit/<kit>.json (size, transistors).
    Falls back to the kit spice netlist if the extraction fails; the report then says so."""
    from . import extract, sim
    try:
        netlist = extract.extract_kit(KIT_CELL, "rc")
    except tools.ToolError as e:
        progress(f"{KIT_CELL}: rc extraction failed, falling back to the kit spice netlist: {e}")
        netlist = tools.kit_file(KIT_SPICE)
    sim_dir = paths.build_dir("sim", KIT_CELL)
    stale = []
    for c in corners:
        f = sim_dir / f"{c}.json"
        try:
            r = json.loads(f.read_text())
            ok = (Path(r["netlist"]).resolve() == Path(netlist).resolve()
                  and r["slew_ps"] == slew_ps and r["load_ff"] == load_ff)
        except (OSError, ValueError, KeyError):
            ok = False
        if not ok:
            stale.append(c)
    if stale:
        progress(f"{KIT_CELL}: simulating {', '.join(stale)} from {_show(netlist)}")
        sim.run_corners(KIT_CELL, Path(netlist).resolve(), stale, progress=progress, model=sim.kit_model(),
                        rename=KIT_RENAME, slew_ps=slew_ps, load_ff=load_ff)
    facts = {"cell": KIT_CELL, "gds": str(tools.kit_file(KIT_GDS)), "rename": KIT_RENAME,
             "transistors": transistors(tools.kit_file(KIT_SPICE).read_text(), KIT_CELL),
             **geometry(tools.kit_file(KIT_GDS), KIT_CELL)}
    out = paths.build_dir("kit") / f"{KIT_CELL}.json"
    out.write_text(json.dumps(facts, indent=2, sort_keys=True) + "\n")
    return out


# ---------------------------------------------------------------- gathering


def load_sims(build: Path, cell: str, corners: list[str] | None, kind: str) -> dict[str, dict]:
    """corner -> sim JSON of cell; corners None: every JSON present (at least one)."""
    d = build / "sim" / cell
    if corners is None:
        from .sim import CORNERS
        found = {p.stem for p in d.glob("*.json")} if d.is_dir() else set()
        corners = [c for c in CORNERS if c in found] + sorted(found - set(CORNERS))
        if not corners:
            raise missing(kind, d / "<corner>.json", cell)
    return {c: _json(d / f"{c}.json", kind, cell) for c in corners}


def _sites(width_um: float) -> str:
    R = rules.load()
    n = width_um / (R.t("site") * R.dbu)
    return str(round(n)) if abs(n - round(n)) < 1e-6 else f"{n:.2f} (off-site!)"


def _arc_key(a: dict) -> tuple:
    return (a["input"], a["input_dir"], a["output"], a["output_dir"], tuple(sorted(a["when"].items())))


def _arc_name(key: tuple) -> str:
    src, sd, out, od, when = key
    arrow = {"rise": "↑", "fall": "↓"}
    cond = ", ".join(f"{k}={v}" for k, v in when)
    return f"{src}{arrow[sd]} → {out}{arrow[od]}" + (f" ({cond})" if cond else "")


def _fmt(x, nd=0) -> str:
    return "—" if x is None else f"{x:.{nd}f}"


def _worst(arcs: list[dict], output: str):
    ds = [a["delay_ps"] for a in arcs if a["output"] == output]
    if not ds or any(d is None for d in ds):
        return None
    return max(ds)


def gather_cell(cell: str, build: Path, cdl_dir: Path, kit: dict, kit_sims: dict[str, dict]) -> dict:
    cdl = cdl_dir / f"{cell}.cdl"
    if not cdl.is_file():
        raise missing("cdl", cdl, cell)
    gds = build / "gds" / f"{cell}.gds"
    if not gds.is_file():
        raise missing("gds", gds, cell)
    drc = _json(build / "drc" / cell / "drc.json", "drc", cell)
    lvs = _json(build / "lvs" / cell / "lvs.json", "lvs", cell)
    sims = load_sims(build, cell, None, "sim")
    corners = list(sims)
    geo = geometry(gds, cell)
    row = {"cell": cell, **geo, "sites": _sites(geo["width_um"]),
           "transistors": transistors(cdl.read_text(), cell),
           "drc": {r: _fmt(drc["runs"][r]["total"]) if r in drc.get("runs", {}) else "—" for r in DRC_RUNS},
           "drc_clean": drc.get("clean"),
           "lvs": "pass" if lvs.get("pass") else "FAIL",
           "lvs_reasons": lvs.get("reasons", []),
           "ports": ("same names and order" if lvs.get("ports") and lvs["ports"].get("layout") == lvs["ports"].get("schematic")
                     else "DIFFER" if lvs.get("ports") else "not checked"),
           "sim_pass": f"{sum(s['pass'] for s in sims.values())}/{len(sims)}",
           "netlists": sorted({s["netlist"] for s in sims.values()})}
    # kit sims at our corners
    missing_kit = [c for c in corners if c not in kit_sims]
    if missing_kit:
        raise missing("kit", build / "sim" / KIT_CELL / f"{missing_kit[0]}.json", KIT_CELL)
    # arcs: rows = arcs, columns = corner pairs (ours | kit)
    keys = []
    for c in corners:
        for a in sims[c]["arcs"] + kit_sims[c]["arcs"]:
            k = _arc_key(a)
            if k not in keys:
                keys.append(k)
    keys.sort(key=lambda k: (k[2], k[0], k[4], k[1]))
    idx = {c: ({_arc_key(a): a for a in sims[c]["arcs"]}, {_arc_key(a): a for a in kit_sims[c]["arcs"]})
           for c in corners}

    def cell_text(a):
        return "—" if a is None else f"{_fmt(a['delay_ps'])} / {_fmt(a['transition_ps'])}"

    arcs = [{"name": _arc_name(k),
             "cols": [x for c in corners for x in (cell_text(idx[c][0].get(k)), cell_text(idx[c][1].get(k)))]}
            for k in keys]
    outputs = sorted({a["output"] for c in corners for a in sims[c]["arcs"]})
    worst = []
    for o in outputs:
        cols = []
        for c in corners:
            ours, ref = _worst(sims[c]["arcs"], o), _worst(kit_sims[c]["arcs"], o)
            ratio = ours / ref if ours is not None and ref else None
            cols += [_fmt(ours), _fmt(ref), _fmt(ratio, 2)]
        worst.append({"output": o, "cols": cols})
    row.update(corners=corners, arcs=arcs, worst=worst)
    return row


def gather(cells: list[str], build: Path = paths.BUILD, cdl_dir: Path = paths.CDL) -> dict:
    """Everything the template shows, from the files under build/ and cdl_dir."""
    if not cells:
        raise ReportError("no cells to report (cells/ holds no exs_hd__*.toml)")
    kit = dict(_json(build / "kit" / f"{KIT_CELL}.json", "kit", KIT_CELL))
    kit["sites"] = _sites(kit["width_um"])
    ours = {c: load_sims(build, c, None, "sim") for c in cells}
    corners = []
    for s in ours.values():
        corners += [c for c in s if c not in corners]
    kit_sims = load_sims(build, KIT_CELL, corners, "kit")
    conds = {(s["slew_ps"], s["load_ff"]) for per in list(ours.values()) + [kit_sims] for s in per.values()}
    if len(conds) != 1:
        raise ReportError(f"sim results disagree on (slew ps, load fF): {sorted(conds)}: rerun `make sim` and `make report`")
    slew, load = conds.pop()
    kit_netlists = sorted({s["netlist"] for s in kit_sims.values()})
    kit["sim_pass"] = f"{sum(s['pass'] for s in kit_sims.values())}/{len(kit_sims)}"
    rows = [gather_cell(c, build, cdl_dir, kit, kit_sims) for c in cells]
    netlists = [{"cell": r["cell"], "path": _show(n), "kind": netlist_kind(n)} for r in rows for n in r["netlists"]]
    netlists += [{"cell": KIT_CELL, "path": _show(n), "kind": netlist_kind(n)} for n in kit_netlists]
    same_footing = all(n["kind"] == netlists[0]["kind"] for n in netlists)
    return {"cells": rows, "kit": kit, "kit_rename": ", ".join(f"{k}→{v}" for k, v in kit.get("rename", KIT_RENAME).items()),
            "corners": corners, "slew_ps": _fmt(slew, 1), "load_ff": _fmt(load, 2), "netlists": netlists,
            "same_footing": same_footing, "kit_gds": _show(kit.get("gds", "")), "drc_runs": DRC_RUNS}


def render(data: dict) -> str:
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(Path(__file__).parent / "templates"),
                             undefined=jinja2.StrictUndefined, trim_blocks=True, lstrip_blocks=True,
                             keep_trailing_newline=True)
    return env.get_template(TEMPLATE).render(**data)


def write(cells: list[str], build: Path = paths.BUILD, cdl_dir: Path = paths.CDL, out: Path = OUT) -> Path:
    text = render(gather(cells, build, cdl_dir))
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out


def main(argv: list[str] | None = None) -> int:
    ap = cli.parser("report", __doc__)
    ap.add_argument("cells", nargs="*", metavar="CELL")
    ap.add_argument("--no-kit-run", action="store_true", help="never run tools for the kit reference")
    a = ap.parse_args(argv)
    cells = cli.cells(a.cells)
    try:
        if not a.no_kit_run:
            sims = [s for c in cells for s in load_sims(paths.BUILD, c, None, "sim").values()]
            corners = list(dict.fromkeys(s["corner"]["name"] for s in sims))
            conds = {(s["slew_ps"], s["load_ff"]) for s in sims}
            if len(conds) != 1:
                raise ReportError(f"sim results disagree on (slew ps, load fF): {sorted(conds)}: rerun `make sim`")
            kit_reference(corners, *conds.pop())
        out = write(cells)
    except (ReportError, tools.ToolError) as e:
        print(f"report: ERROR {e}", file=sys.stderr)
        return 2
    print(f"report: {_show(out)}")
    return 0


if __name__ == "__main__":
    sys.exit(cli.run("report", main, sys.argv[1:]))
