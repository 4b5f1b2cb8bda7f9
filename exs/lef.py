"""The library LEF, lef/exs_hd.lef, read off the layouts (build/gds) with klayout.db; and its checks.

Per cell (MACRO, CLASS CORE, ORIGIN 0 0, SITE unithd, SYMMETRY X Y, SIZE = the areaid.standardc box):
- signal pins: the whole merged li1 polygon under each pin label, DIRECTION from the Verilog model,
  ANTENNAGATEAREA (inputs) = poly & diff of every gate on the pin's net, ANTENNADIFFAREA (outputs) =
  the source/drain diffusion on the pin's net; the net is traced through poly, licon, li1, mcon and
  met1 (klayout.db LayoutToNetlist);
- VPWR / VGND: the met1 rail polygon under the label, SHAPE ABUTMENT; VPB: the nwell polygon under
  its label; VNB on pwell: the cell's p-substrate (cell box less nwell) with the pwell pin shape;
- OBS: every li1 shape in no signal pin, every met1 shape that is not a rail.

Checks (each returns a list of problems; empty = pass):
- check_against_layout: the LEF (as written, parsed back) equals what the layout gives: every pin
  and OBS polygon, SIZE, directions, antenna areas;
- check_reachable: each signal pin covers an hd track crossing where an mcon fits inside the pin and
  its met1 pad keeps m1.2 from every other met1 shape of the macro.

python -m exs.lef [--install]   writes build/lef/exs_hd.lef (and lef/exs_hd.lef with --install)
"""
import re
import sys
from dataclasses import dataclass, field
from decimal import Decimal
from pathlib import Path

import jinja2
import klayout.db as db

from . import cli, describe, paths, rules, views
from .rules import Rules

LIBRARY = "exs_hd.lef"
REPO_LEF = paths.ROOT / "lef" / LIBRARY
TEMPLATES = Path(__file__).resolve().parent / "templates"
SIGNAL_LAYER = "li1"
POWER = {"VPWR": ("met1", "POWER"), "VGND": ("met1", "GROUND"), "VPB": ("nwell", "POWER"), "VNB": ("pwell", "GROUND")}
LABELS = {"li1": "li1_label", "met1": "met1_label", "nwell": "nwell_label", "pwell": "pwell_label"}
OBS_LAYERS = ("li1", "met1")


class LefError(ValueError):
    """A layout cannot be written as a LEF macro, or a LEF text cannot be read."""


@dataclass
class Pin:
    name: str
    direction: str                      # INPUT | OUTPUT | INOUT
    use: str                            # SIGNAL | POWER | GROUND
    shape: str | None = None            # ABUTMENT for the rails
    ports: dict = field(default_factory=dict)     # LEF layer -> db.Region (dbu)
    gate_area: int | None = None        # dbu^2
    diff_area: int | None = None


@dataclass
class Macro:
    name: str
    width: int
    height: int
    pins: dict                          # name -> Pin
    obs: dict                           # LEF layer -> db.Region


# ----------------------------------------------------------------------------- units

def db_unit(R: Rules | None = None) -> Decimal:
    return Decimal(str((R or rules.load()).dbu))


def _places(unit: Decimal) -> int:
    return -unit.normalize().as_tuple().exponent


def um(v: int, unit: Decimal) -> str:
    """dbu -> micron text, exact."""
    return f"{Decimal(v) * unit:.{_places(unit)}f}"


def um2(a: int, unit: Decimal) -> str:
    """dbu^2 -> um^2 text, exact."""
    return f"{Decimal(a) * unit * unit:.{2 * _places(unit)}f}"


def to_dbu(text: str, unit: Decimal, square: bool = False) -> int:
    q = Decimal(text) / (unit * unit if square else unit)
    if q != q.to_integral_value():
        raise LefError(f"{text} is not a whole number of database units")
    return int(q)


# ----------------------------------------------------------------------------- from the layout

def _model_directions(cell: str) -> dict:
    m = views.model_pins(cell)
    return {n: d.upper() for n, d in m.signals.items()}


class Reader:
    """One cell of a GDS, its merged layers and labels (all from the rule table's layer map)."""

    def __init__(self, gds: Path, name: str, R: Rules):
        gds = Path(gds)
        if not gds.is_file():
            raise LefError(f"{name}: layout {gds} missing (python -m exs.build {name})")
        self.ly = db.Layout()
        self.ly.read(str(gds))
        if not self.ly.has_cell(name):
            raise LefError(f"{gds}: no cell {name}")
        self.top, self.R, self.name = self.ly.cell(name), R, name

    def index(self, lname: str) -> int:
        return self.ly.layer(*self.R.layer(lname))

    def region(self, lname: str) -> db.Region:
        return db.Region(self.top.begin_shapes_rec(self.index(lname))).merged()

    def labels(self, lname: str) -> dict[str, list[db.Point]]:
        out = {}
        it = self.top.begin_shapes_rec(self.index(lname))
        while not it.at_end():
            s = it.shape()
            if s.is_text():
                t = s.text.transformed(it.trans())
                out.setdefault(t.string, []).append(db.Point(t.x, t.y))
            it.next()
        return out

    def box(self) -> db.Box:
        R = self.R
        sc = self.region("areaid_sc")
        b = sc.bbox()
        if sc.count() != 1 or not sc.is_box() or b.left != 0 or b.bottom != 0 or b.height() != R.t("height"):
            raise LefError(f"{self.name}: areaid.standardc is not one box at 0,0 of the row height: {sc}")
        if b.width() % R.t("site"):
            raise LefError(f"{self.name}: width {b.width()} is not a multiple of the site")
        return b


def under(region: db.Region, points: list[db.Point]) -> db.Region:
    """The polygons of region that hold (inside or on the edge) any of the points."""
    out = db.Region()
    for poly in region.each():
        if any(poly.inside(p) for p in points):
            out.insert(poly)
    return out


def _netlist(rd: Reader):
    """LayoutToNetlist over poly, source/drain diff (diff less poly), licon, li1, mcon, met1."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(rd.ly, rd.top, []))
    lay = {n: l2n.make_layer(rd.index(n), n) for n in ("diff", "poly", "licon", "li1", "mcon", "met1")}
    sd = lay["diff"] - lay["poly"]
    l2n.register(sd, "sd")
    for n in ("poly", "li1", "met1"):
        l2n.connect(lay[n])
    l2n.connect(sd)
    l2n.connect(sd, lay["licon"])
    l2n.connect(lay["poly"], lay["licon"])
    l2n.connect(lay["licon"], lay["li1"])
    l2n.connect(lay["li1"], lay["mcon"])
    l2n.connect(lay["mcon"], lay["met1"])
    l2n.extract_netlist()
    return l2n, lay, sd


def antenna(rd: Reader, at: dict[str, list[db.Point]]) -> dict[str, tuple[int, int, db.Region]]:
    """pin -> (gate area, diffusion area in dbu^2, met1 on the net) of the net under the pin's li1 label."""
    l2n, lay, sd = _netlist(rd)
    diff = rd.region("diff")
    out = {}
    for name, pts in at.items():
        net = l2n.probe_net(lay["li1"], pts[0])
        if net is None:
            raise LefError(f"{rd.name}: pin {name} label is on no li1 shape")
        for p in pts[1:]:
            other = l2n.probe_net(lay["li1"], p)
            if other is None or other.cluster_id != net.cluster_id:
                raise LefError(f"{rd.name}: the {name} labels are on different nets")
        gates = l2n.shapes_of_net(net, lay["poly"], True) & diff
        out[name] = (gates.area(), l2n.shapes_of_net(net, sd, True).area(),
                     l2n.shapes_of_net(net, lay["met1"], True).merged())
    return out


def extract(gds: Path, name: str, R: Rules, directions: dict | None = None) -> Macro:
    """The LEF macro of cell `name` in gds. directions: signal pin -> INPUT/OUTPUT (default: the Verilog model)."""
    rd = Reader(gds, name, R)
    box = rd.box()
    directions = _model_directions(name) if directions is None else directions
    li1, met1 = rd.region("li1"), rd.region("met1")
    # li1 labels of supplies (some hd cells carry them) are not signal pins
    sig_at = {n: p for n, p in rd.labels("li1_label").items() if n not in POWER}
    if set(sig_at) != set(directions):
        raise LefError(f"{name}: li1 pin labels {sorted(sig_at)} != model pins {sorted(directions)}")
    pins = {}
    ant = antenna(rd, sig_at)
    for pin, pts in sig_at.items():
        shape = under(li1, pts)
        if shape.is_empty():
            raise LefError(f"{name}: pin label {pin} is on no li1")
        gate, diff, pin_met1 = ant[pin]
        d = directions[pin]
        if d == "INPUT" and not gate:
            raise LefError(f"{name}: input {pin} drives no gate")
        if d == "OUTPUT" and not diff:
            raise LefError(f"{name}: output {pin} touches no diffusion")
        # met1 of the pin's own net belongs to the pin (as in hd), so the router may land on it
        ports = {"li1": shape, **({"met1": pin_met1} if not pin_met1.is_empty() else {})}
        pins[pin] = Pin(pin, d, "SIGNAL", None, ports,
                        gate if d == "INPUT" else None, diff if d == "OUTPUT" else None)
    pwell = (db.Region(box) - rd.region("nwell")) + rd.region("pwell_pin")
    sources = {"met1": met1, "nwell": rd.region("nwell"), "pwell": pwell.merged()}
    for pin, (layer, use) in POWER.items():
        pts = rd.labels(LABELS[layer]).get(pin)
        if not pts:
            raise LefError(f"{name}: no {pin} label on {LABELS[layer]}")
        shape = under(sources[layer], pts)
        if shape.is_empty():
            raise LefError(f"{name}: {pin} label is on no {layer}")
        pins[pin] = Pin(pin, "INOUT", use, "ABUTMENT" if layer == "met1" else None, {layer: shape})
    in_pins = {"li1": db.Region(), "met1": db.Region()}
    for p in pins.values():
        for layer in in_pins:
            in_pins[layer] += p.ports.get(layer, db.Region())
    obs = {layer: (region - in_pins[layer]).merged() for layer, region in (("li1", li1), ("met1", met1))}
    return Macro(name, box.width(), box.height(), dict(sorted(pins.items())), obs)


# ----------------------------------------------------------------------------- rendering

def _geometry(region: db.Region, unit: Decimal) -> list[str]:
    """A region as LEF RECT lines (horizontal slabs of each merged polygon), POLYGON where not Manhattan."""
    lines = []
    for poly in sorted(region.merged().each(), key=lambda p: (-p.bbox().top, p.bbox().left, p.bbox().bottom, p.bbox().right)):
        parts = poly.decompose_trapezoids(db.Polygon.TD_htrapezoids) if poly.is_rectilinear() else []
        if parts and all(p.is_box() for p in parts):
            for b in sorted((p.bbox() for p in parts), key=lambda b: (-b.top, b.left, b.bottom, b.right)):
                lines.append("RECT " + " ".join(um(v, unit) for v in (b.left, b.bottom, b.right, b.top)))
        else:
            pts = [c for pt in poly.each_point_hull() for c in (pt.x, pt.y)]
            lines.append("POLYGON " + " ".join(um(v, unit) for v in pts))
    return lines


def render(macros: list[Macro], unit: Decimal) -> str:
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                             trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)
    data = []
    for m in sorted(macros, key=lambda m: m.name):
        pins = []
        for p in m.pins.values():
            pins.append({"name": p.name, "direction": p.direction, "use": p.use, "shape": p.shape,
                         "gate_area": None if p.gate_area is None else um2(p.gate_area, unit),
                         "diff_area": None if p.diff_area is None else um2(p.diff_area, unit),
                         "ports": [(l, _geometry(r, unit)) for l, r in p.ports.items()]})
        obs = [(l, _geometry(r, unit)) for l, r in m.obs.items() if not r.is_empty()]
        data.append({"name": m.name, "width": um(m.width, unit), "height": um(m.height, unit), "pins": pins, "obs": obs})
    return env.get_template("lef.j2").render(macros=data)


def generate(cells: list[str] | None = None, R: Rules | None = None) -> str:
    R = R or rules.load()
    cells = describe.all_cells() if cells is None else cells
    return render([extract(paths.BUILD / "gds" / f"{c}.gds", c, R) for c in cells], db_unit(R))


# ----------------------------------------------------------------------------- reading a LEF back

TOKEN = re.compile(r"[^\s;]+|;")


def parse(text: str, unit: Decimal) -> dict[str, Macro]:
    """The MACROs of a LEF text (the subset this library writes: pins, ports, OBS, RECT and POLYGON)."""
    toks = TOKEN.findall("\n".join(line.split("#")[0] for line in text.splitlines()))
    macros, i = {}, 0

    def stmt(i):
        """tokens up to the next ';' and the index after it"""
        j = toks.index(";", i)
        return toks[i:j], j + 1

    def geometry(i, into: dict, where: str):
        layer = None
        while toks[i] != "END":
            s, i = stmt(i)
            if s[0] == "LAYER":
                layer = s[1]
                into.setdefault(layer, db.Region())
            elif s[0] in ("RECT", "POLYGON"):
                if layer is None:
                    raise LefError(f"{where}: {s[0]} before LAYER")
                v = [to_dbu(x, unit) for x in s[1:]]
                if s[0] == "RECT":
                    if len(v) != len("xyxy"):
                        raise LefError(f"{where}: RECT needs four numbers: {s}")
                    into[layer].insert(db.Box(*v))
                else:
                    into[layer].insert(db.Polygon([db.Point(x, y) for x, y in zip(v[::2], v[1::2])]))
            else:
                raise LefError(f"{where}: unexpected {s}")
        return i + 1

    try:
        while i < len(toks):
            if toks[i] != "MACRO":
                i += 1
                continue
            name = toks[i + 1]
            i += 2
            m = Macro(name, 0, 0, {}, {})
            while not (toks[i] == "END" and toks[i + 1] == name):
                if toks[i] == "PIN":
                    p = Pin(toks[i + 1], "", "")
                    i += 2
                    while not (toks[i] == "END" and toks[i + 1] == p.name):
                        if toks[i] == "PORT":
                            i = geometry(i + 1, p.ports, f"{name}.{p.name}")
                            continue
                        s, i = stmt(i)
                        if s[0] == "DIRECTION":
                            p.direction = s[1]
                        elif s[0] == "USE":
                            p.use = s[1]
                        elif s[0] == "SHAPE":
                            p.shape = s[1]
                        elif s[0] == "ANTENNAGATEAREA":
                            p.gate_area = to_dbu(s[1], unit, square=True)
                        elif s[0] == "ANTENNADIFFAREA":
                            p.diff_area = to_dbu(s[1], unit, square=True)
                    i += 2
                    for r in p.ports.values():
                        r.merge()
                    m.pins[p.name] = p
                elif toks[i] == "OBS":
                    i = geometry(i + 1, m.obs, f"{name} OBS")
                    for r in m.obs.values():
                        r.merge()
                else:
                    s, i = stmt(i)
                    if s[0] == "SIZE":
                        m.width, m.height = to_dbu(s[1], unit), to_dbu(s[3], unit)
            i += 2
            macros[name] = m
    except (IndexError, ValueError) as e:
        if isinstance(e, LefError):
            raise
        raise LefError(f"LEF text ends early or is malformed: {e}") from None
    return macros


# ----------------------------------------------------------------------------- checks

def _same(a: db.Region, b: db.Region) -> bool:
    return (a.merged() ^ b.merged()).is_empty()


def check_against_layout(lef: Macro, layout: Macro, unit: Decimal) -> list[str]:
    """The LEF macro as written against the one read off the layout: every field and every shape."""
    n, problems = lef.name, []
    if (lef.width, lef.height) != (layout.width, layout.height):
        problems.append(f"{n}: SIZE {um(lef.width, unit)} BY {um(lef.height, unit)}, layout "
                        f"{um(layout.width, unit)} BY {um(layout.height, unit)}")
    if set(lef.pins) != set(layout.pins):
        problems.append(f"{n}: LEF pins {sorted(lef.pins)} != layout pins {sorted(layout.pins)}")
    for name in sorted(set(lef.pins) & set(layout.pins)):
        a, b = lef.pins[name], layout.pins[name]
        for attr in ("direction", "use", "shape", "gate_area", "diff_area"):
            if getattr(a, attr) != getattr(b, attr):
                problems.append(f"{n}.{name}: {attr} {getattr(a, attr)} in the LEF, {getattr(b, attr)} in the layout")
        if set(a.ports) != set(b.ports):
            problems.append(f"{n}.{name}: LEF port layers {sorted(a.ports)}, layout {sorted(b.ports)}")
        for layer in set(a.ports) & set(b.ports):
            if not _same(a.ports[layer], b.ports[layer]):
                x = (a.ports[layer] ^ b.ports[layer]).bbox()
                problems.append(f"{n}.{name}: {layer} port differs from the layout's pin polygon near "
                                f"{x.to_dtype(float(unit))}")
    for layer in sorted(set(lef.obs) | set(layout.obs)):
        a, b = lef.obs.get(layer, db.Region()), layout.obs.get(layer, db.Region())
        if not _same(a, b):
            problems.append(f"{n}: OBS {layer} differs from the layout near {(a ^ b).bbox().to_dtype(float(unit))}")
    return problems


def crossings(m: Macro, R: Rules):
    """Every hd li1 track crossing inside the macro."""
    tx0, tp = R.t("track_x")
    ty0, tq = R.t("track_y")
    return [db.Point(x, y) for x in range(tx0, m.width, tp) for y in range(ty0, m.height, tq)]


def via_pads(p: db.Point, R: Rules) -> tuple[db.Box, list[db.Box]]:
    """The mcon at p, and its met1 pad in both orientations (m1.4 on two opposite sides, m1.5 on the others)."""
    h, e, f = R.r("ct.1") // 2, R.r("m1.4"), R.r("m1.5")
    cut = db.Box(p.x - h, p.y - h, p.x + h, p.y + h)
    return cut, [db.Box(p.x - h - e, p.y - h - f, p.x + h + e, p.y + h + f),
                 db.Box(p.x - h - f, p.y - h - e, p.x + h + f, p.y + h + e)]


def access_points(m: Macro, R: Rules) -> dict[str, tuple[list[db.Point], list[str]]]:
    """Per signal pin: the track crossings where the router can drop an mcon + met1 pad on it, and
    why each other crossing on the pin was refused."""
    every = db.Region()
    for p in m.pins.values():
        every += p.ports.get("met1", db.Region())
    every = (every + m.obs.get("met1", db.Region())).merged()
    space = R.r("m1.2")
    out = {}
    for name, p in m.pins.items():
        if p.use != "SIGNAL":
            continue
        met1 = every - p.ports.get("met1", db.Region())     # the pin's own met1 is no obstacle
        shape = p.ports.get(SIGNAL_LAYER, db.Region())
        good, why = [], []
        for pt in crossings(m, R):
            if not any(poly.inside(pt) for poly in shape.each()):
                continue
            at = f"({pt.to_dtype(float(db_unit(R)))})"
            cut, pads = via_pads(pt, R)
            if not (db.Region(cut) - shape).is_empty():
                why.append(f"{at}: the mcon would stick out of the pin's li1")
                continue
            reasons = []
            for pad in pads:
                pr = db.Region(pad)
                if not (pr & met1).is_empty():
                    reasons.append("its met1 pad overlaps other met1")
                elif not pr.separation_check(met1, space).is_empty():
                    reasons.append("its met1 pad is closer than m1.2 to other met1")
                else:
                    good.append(pt)
                    break
            else:
                why.append(f"{at}: " + " / ".join(dict.fromkeys(reasons)))
        out[name] = (good, why)
    return out


def check_reachable(m: Macro, R: Rules) -> list[str]:
    return [f"{m.name}.{pin}: no hd track crossing on the pin takes a via (mcon + met1 pad clear of other met1 by m1.2): "
            + ("; ".join(why) if why else "the pin covers no crossing")
            for pin, (good, why) in access_points(m, R).items() if not good]


def check_file(path: Path, cells: list[str] | None = None, R: Rules | None = None) -> list[str]:
    """A LEF file against the layouts (build/gds) of cells, plus pin access, plus no extra macros."""
    R = R or rules.load()
    unit = db_unit(R)
    cells = describe.all_cells() if cells is None else cells
    macros = parse(Path(path).read_text(), unit)
    problems = []
    if set(macros) != set(cells):
        problems.append(f"{path}: macros {sorted(macros)} != cells {sorted(cells)}")
    for c in cells:
        if c not in macros:
            continue
        problems += check_against_layout(macros[c], extract(paths.BUILD / "gds" / f"{c}.gds", c, R), unit)
        problems += check_reachable(macros[c], R)
    return problems


def write(install: bool = False) -> Path:
    text = generate()
    out = paths.build_dir("lef") / LIBRARY
    out.write_text(text)
    if install:
        REPO_LEF.parent.mkdir(parents=True, exist_ok=True)
        REPO_LEF.write_text(text)
    return out


def main(argv: list[str]) -> int:
    ap = cli.parser("lef", __doc__)
    ap.add_argument("--install", action="store_true", help=f"also write lef/{LIBRARY}")
    a = ap.parse_args(argv)
    out = write(install=a.install)
    problems = check_file(out)
    print(f"lef: {out.relative_to(paths.ROOT)}" + (f" and lef/{LIBRARY}" if a.install else "")
          + ("" if not problems else f": {len(problems)} problems"), flush=True)
    for p in problems:
        print(p, file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(cli.run("lef", main, sys.argv[1:]))
