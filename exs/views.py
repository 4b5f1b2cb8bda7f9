"""The pins of every view of a cell, read from each view's own file, and the check that they agree.

Views: the description (cells/<cell>.toml), the functional model (verilog/<cell>.v), the synthesis
blackbox (verilog/exs_hd.blackbox.v, generated here from the models), the hand CDL (cdl/<cell>.cdl),
the library LEF (lef/exs_hd.lef) and, once they exist, the Liberty files (lib/*.lib).

Every view must list the same signal pins with the same directions, and the same four supply pins
(VGND VNB VPB VPWR) where the view carries supplies. The CDL port order is fixed: inputs (in the
description's order), VGND VNB VPB VPWR, outputs (in the description's order).

python -m exs.views                 check every cell's views (Liberty only if lib/ has files)
python -m exs.views blackbox [--install]
                                    write build/verilog/exs_hd.blackbox.v (and verilog/ with --install)
"""
import json
import re
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import jinja2

from . import cli, describe, paths, tools

POWER_PINS = ("VGND", "VNB", "VPB", "VPWR")      # the CDL order (alphabetical, as netgen/Magic write it)
BLACKBOX_POWER = ("VPWR", "VGND", "VPB", "VNB")   # the hd blackbox/_pp order
SUPPLY = {"VPWR": "supply1", "VGND": "supply0", "VPB": "supply1", "VNB": "supply0"}
PG_TYPE = {"VPWR": "primary_power", "VGND": "primary_ground", "VPB": "nwell", "VNB": "pwell"}
LEF_USE = {"VPWR": "POWER", "VGND": "GROUND", "VPB": "POWER", "VNB": "GROUND"}
BLACKBOX = "exs_hd.blackbox.v"
LIB = paths.ROOT / "lib"
LEF = paths.ROOT / "lef" / "exs_hd.lef"
TEMPLATES = Path(__file__).resolve().parent / "templates"


class ViewError(ValueError):
    """A view is missing, unreadable, or disagrees with the others."""


@dataclass
class Pins:
    """The pins of one view of one cell. order: the port order where the view has one (else [])."""
    view: str
    signals: dict                       # name -> 'input' | 'output'
    power: set = field(default_factory=set)
    order: list = field(default_factory=list)


# ----------------------------------------------------------------------------- Verilog (via yosys)

def _yosys_ports(path: Path, defines: tuple[str, ...] = (), lib: bool = False) -> dict:
    """module -> {'ports': [(name, direction)], 'blackbox': bool} as yosys reads the file."""
    tools.require("yosys")
    with tempfile.TemporaryDirectory(prefix="exs_views_") as tmp:
        out = Path(tmp) / "ports.json"
        flags = " ".join([f"-D{d}" for d in defines] + (["-lib"] if lib else []))
        script = f"read_verilog {flags} {Path(path).resolve()}; proc; write_json {out}"
        tools.run(["yosys", "-q", "-p", script], Path(tmp), "yosys.log")
        data = json.loads(out.read_text())
    mods = {}
    for name, m in data["modules"].items():
        ports = []
        for pname, p in m["ports"].items():
            if len(p["bits"]) != 1:
                raise ViewError(f"{path}: {name}.{pname} is a bus; cells have scalar pins only")
            ports.append((pname, p["direction"]))
        attrs = m.get("attributes", {})
        mods[name] = {"ports": ports, "blackbox": _true(attrs.get("blackbox")) or lib}
    return mods


def _true(v) -> bool:
    return v is not None and str(v).strip("0") != ""


def model_pins(cell: str, folder: Path = paths.VERILOG) -> Pins:
    """The functional model verilog/<cell>.v: signal pins only (no power pins in the models)."""
    path = folder / f"{cell}.v"
    if not path.is_file():
        raise ViewError(f"{cell}: functional model {path} missing")
    mods = _yosys_ports(path)
    if cell not in mods:
        raise ViewError(f"{path}: no module {cell}")
    return _verilog_pins("verilog", cell, mods[cell]["ports"], path)


def _verilog_pins(view: str, cell: str, ports, path) -> Pins:
    sig, power = {}, set()
    for name, d in ports:
        if name in POWER_PINS:
            power.add(name)
        elif d in ("input", "output"):
            sig[name] = d
        else:
            raise ViewError(f"{path}: {cell}.{name} is {d}: signal pins are input or output")
    return Pins(view, sig, power, [n for n, _ in ports])


def blackbox_pins(cell: str, path: Path | None = None) -> tuple[Pins, Pins]:
    """The blackbox of cell: (without USE_POWER_PINS, with USE_POWER_PINS). Both must be (* blackbox *)."""
    path = Path(path or paths.VERILOG / BLACKBOX)
    if not path.is_file():
        raise ViewError(f"blackbox file {path} missing: run python -m exs.views blackbox --install")
    out = []
    for defines, view in (((), "blackbox"), (("USE_POWER_PINS",), "blackbox USE_POWER_PINS")):
        mods = _yosys_ports(path, defines)
        if cell not in mods:
            raise ViewError(f"{path}: no module {cell}")
        if not mods[cell]["blackbox"]:
            raise ViewError(f"{path}: module {cell} is not marked (* blackbox *)")
        out.append(_verilog_pins(view, cell, mods[cell]["ports"], path))
    return out[0], out[1]


def render_blackbox(cells: list[str] | None = None) -> str:
    """verilog/exs_hd.blackbox.v from the functional models: ports, directions, power pins under USE_POWER_PINS."""
    cells = describe.all_cells() if cells is None else cells
    mods = []
    for c in cells:
        m = model_pins(c)
        if m.power:
            raise ViewError(f"{c}: the functional model has power pins {sorted(m.power)}; models carry signals only")
        outs = [n for n in m.order if m.signals[n] == "output"]
        ins = [n for n in m.order if m.signals[n] == "input"]
        mods.append({"name": c, "outputs": outs, "inputs": ins})
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                             trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)
    return env.get_template("blackbox.v.j2").render(cells=mods, power=BLACKBOX_POWER, supply=SUPPLY)


def write_blackbox(install: bool = False) -> Path:
    text = render_blackbox()
    out = paths.build_dir("verilog") / BLACKBOX
    out.write_text(text)
    if install:
        (paths.VERILOG / BLACKBOX).write_text(text)
    return out


# ----------------------------------------------------------------------------- CDL

SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)\s*(.*)$", re.IGNORECASE)


def cdl_pins(cell: str, folder: Path = paths.CDL) -> Pins:
    path = folder / f"{cell}.cdl"
    if not path.is_file():
        raise ViewError(f"{cell}: CDL {path} missing")
    lines = path.read_text().splitlines()
    for i, line in enumerate(lines):
        m = SUBCKT.match(line)
        if m and m[1] == cell:
            ports = m[2].split()
            for cont in lines[i + 1:]:          # '+' continuation lines
                if not cont.startswith("+"):
                    break
                ports += cont[1:].split()
            ports = [p for p in ports if "=" not in p]   # subckt parameters are not ports
            return Pins("cdl", {p: None for p in ports if p not in POWER_PINS},
                        {p for p in ports if p in POWER_PINS}, ports)
    raise ViewError(f"{path}: no .SUBCKT {cell}")


# ----------------------------------------------------------------------------- LEF, Liberty, description

def lef_pins(cell: str, path: Path = LEF) -> Pins:
    from . import lef
    if not Path(path).is_file():
        raise ViewError(f"library LEF {path} missing: run python -m exs.lef --install")
    macros = lef.parse(Path(path).read_text(), lef.db_unit())
    if cell not in macros:
        raise ViewError(f"{path}: no MACRO {cell}")
    m = macros[cell]
    sig, power = {}, set()
    for name, p in m.pins.items():
        if p.use in ("POWER", "GROUND"):
            if LEF_USE.get(name) != p.use:
                raise ViewError(f"{path}: {cell} pin {name} has USE {p.use}")
            power.add(name)
        elif p.use == "SIGNAL" and p.direction in ("INPUT", "OUTPUT"):
            sig[name] = p.direction.lower()
        else:
            raise ViewError(f"{path}: {cell} pin {name}: USE {p.use} DIRECTION {p.direction}")
    return Pins("lef", sig, power)


def liberty_cells(path: Path) -> dict[str, Pins]:
    """cell -> Pins for every cell of a Liberty file (liberty-parser)."""
    from liberty.parser import parse_liberty
    try:
        lib = parse_liberty(Path(path).read_text())
    except Exception as e:     # the parser raises several unrelated types
        raise ViewError(f"{path}: not parsable Liberty: {e}") from None
    out = {}
    for c in lib.get_groups("cell"):
        name = _unquote(c.args[0])
        sig, power = {}, set()
        for p in c.get_groups("pin"):
            pname = _unquote(p.args[0])
            d = _unquote(p["direction"]) if p["direction"] is not None else None
            if d == "internal":     # a statetable's node (a dynamic cell's, as hd's dlclkp M0): no port
                continue
            if d not in ("input", "output"):
                raise ViewError(f"{path}: {name} pin {pname} has direction {d}")
            sig[pname] = d
        for p in c.get_groups("pg_pin"):
            pname = _unquote(p.args[0])
            t = _unquote(p["pg_type"]) if p["pg_type"] is not None else None
            if PG_TYPE.get(pname) != t:
                raise ViewError(f"{path}: {name} pg_pin {pname} has pg_type {t}, hd has {PG_TYPE.get(pname)}")
            power.add(pname)
        out[name] = Pins(f"liberty {Path(path).name}", sig, power)
    return out


def _unquote(v) -> str:
    return str(v).strip().strip('"')


def description_pins(cell: str) -> Pins:
    d = describe.load(cell)
    return Pins("description", {**{p: "input" for p in d.inputs}, **{p: "output" for p in d.outputs}},
                set(), list(d.inputs) + list(d.outputs))


def lib_files(folder: Path = LIB) -> list[Path]:
    return sorted(Path(folder).glob("*.lib"))


# ----------------------------------------------------------------------------- the check

def compare(cell: str, ref: Pins, views: list[Pins], with_power: set[str]) -> list[str]:
    """Problems (empty = the views agree). ref: the description. with_power: views that must carry
    all four supply pins (the others must carry none). Views with direction None (CDL) are compared by name."""
    problems = []
    for v in views:
        if set(v.signals) != set(ref.signals):
            problems.append(f"{cell}: {v.view} signal pins {sorted(v.signals)} != description {sorted(ref.signals)}")
        else:
            wrong = [n for n, d in v.signals.items() if d is not None and d != ref.signals[n]]
            if wrong:
                problems.append(f"{cell}: {v.view} directions differ on {wrong}: "
                                f"{ {n: v.signals[n] for n in wrong} } vs description { {n: ref.signals[n] for n in wrong} }")
        want = set(POWER_PINS) if v.view in with_power else set()
        if v.power != want:
            problems.append(f"{cell}: {v.view} power pins {sorted(v.power)}, expected {sorted(want)}")
    return problems


def cdl_order(cell: str, ref: Pins, cdl: Pins) -> list[str]:
    ins = [p for p in ref.order if ref.signals[p] == "input"]
    outs = [p for p in ref.order if ref.signals[p] == "output"]
    want = ins + list(POWER_PINS) + outs
    return [] if cdl.order == want else [f"{cell}: CDL port order {cdl.order}, expected {want}"]


def cdl_against_description(cell: str) -> list[str]:
    """The hand CDL's ports against the description: the same signals, in the library's port order."""
    ref, cdl = description_pins(cell), cdl_pins(cell)
    return compare(cell, ref, [cdl], {"cdl"}) + cdl_order(cell, ref, cdl)


def check_cell(cell: str, lef_path: Path = LEF, blackbox: Path | None = None,
               liberty: dict[str, Pins] | None = None) -> list[str]:
    """Every view of cell against its description. liberty: this cell's Pins from each Liberty file
    (view name -> Pins), or None when no Liberty views are to be checked."""
    ref = description_pins(cell)
    bb, bb_pp = blackbox_pins(cell, blackbox)
    cdl = cdl_pins(cell)
    views = [model_pins(cell), bb, bb_pp, cdl, lef_pins(cell, lef_path)]
    power = {"blackbox USE_POWER_PINS", "cdl", "lef"}
    if liberty is not None:
        views += list(liberty.values())
        power |= set(liberty)
    problems = compare(cell, ref, views, power)
    problems += cdl_order(cell, ref, cdl)
    # the blackbox keeps the model's signal order, with the supplies after it (hd's _pp order)
    # the blackbox lists the model's outputs, then its inputs (hd's order), then the supplies
    model = views[0]
    outs_first = [p for p in model.order if model.signals.get(p) == "output"] + \
                 [p for p in model.order if model.signals.get(p) == "input"]
    if bb.order != outs_first:
        problems.append(f"{cell}: blackbox port order {bb.order}, expected {outs_first}")
    if bb_pp.order != outs_first + list(BLACKBOX_POWER):
        problems.append(f"{cell}: blackbox USE_POWER_PINS port order {bb_pp.order}, expected {outs_first + list(BLACKBOX_POWER)}")
    return problems


def liberty_views(cells: list[str], files: list[Path]) -> tuple[dict[str, dict[str, Pins]], list[str]]:
    """Per cell, its Pins in every Liberty file; problems: a file holding a cell we do not have, a cell in no file."""
    per_cell = {c: {} for c in cells}
    problems = []
    for f in files:
        for name, pins in liberty_cells(f).items():
            if name not in per_cell:
                problems.append(f"{f}: cell {name} is not one of ours {cells}")
                continue
            per_cell[name][pins.view] = pins
    for c, views in per_cell.items():
        if not views:
            problems.append(f"{c}: in none of the Liberty files {[str(f) for f in files]}")
    return per_cell, problems


def check_all(cells: list[str] | None = None, lib_folder: Path = LIB, require_liberty: bool = False) -> list[str]:
    cells = describe.all_cells() if cells is None else cells
    files = lib_files(lib_folder)
    problems = []
    if not files and require_liberty:
        problems.append(f"no Liberty files in {lib_folder}: every cell needs a lib/*.lib view")
    per_cell, p = liberty_views(cells, files) if files else ({c: None for c in cells}, [])
    problems += p
    for c in cells:
        problems += check_cell(c, liberty=per_cell[c] if files else None)
    return problems


def main(argv: list[str]) -> int:
    ap = cli.parser("views", __doc__)
    ap.add_argument("what", nargs="?", choices=["blackbox"], help="write the blackbox instead of checking")
    ap.add_argument("--install", action="store_true", help=f"blackbox: also write verilog/{BLACKBOX}")
    ap.add_argument("--liberty", action="store_true", help="check: require Liberty files in lib/")
    a = ap.parse_args(argv)
    if (a.install, a.liberty) != (a.what == "blackbox" and a.install, a.what is None and a.liberty):
        raise cli.UsageError("--install goes with blackbox, --liberty with the check")
    if a.what == "blackbox":
        out = write_blackbox(install=a.install)
        print(f"blackbox: {out.relative_to(paths.ROOT)}" + (f" and verilog/{BLACKBOX}" if a.install else ""))
        return 0
    problems = check_all(require_liberty=a.liberty)
    for p in problems:
        print(p, file=sys.stderr)
    print(f"views: {len(describe.all_cells())} cells, {'liberty ' + str(len(lib_files())) + ' files' if lib_files() else 'no liberty'}, "
          f"{len(problems)} problems")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(cli.run("views", main, sys.argv[1:]))
