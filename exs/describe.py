"""Cell descriptions: cells/<name>.toml read and checked before any layout is drawn.

A description is a stick diagram: stacks of shared diffusion (gate nets, and the net of every
source/drain slot in the nfet and pfet rows), then routes on li1/met1 between named points, and
pins at hd track crossings. Slots and gates are numbered left to right across the whole cell.

Dense forms: wn/wp may give one width per gate (a notched strip); a slot written net<k or net>k keeps
only its k lowest or highest licons so li1 can run over the rest (net<1s / net>1s: its one licon's li1
takes li.5 on the left and right, so the strap ends flush with the licon) of the transistor; with li5 = "auto"
gate contacts may be offset from their gates ('pad', a poly jog along the contact row), their li1 takes
li.5 on whichever pair of sides is narrower, and gates are placed by their contacts' real extents;
join = "n" or "p" runs that row's strip on from the previous stack (only the other row breaks);
raise = [gate indices] puts those gates' contacts in a second, staggered row above the first (where the
facing pfets are narrow: licon.14, and licon.9 + psd.5a to pdiff), so neighbouring contacted gates need
not stand a pad pitch apart; npc grows over them and psdm steps back from them.
"""
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import dynamic, paths

POWER = {"n": "VGND", "p": "VPWR"}
CELL_NAME = re.compile(r"^exs_hd__[a-z][a-z0-9]*(?:_[a-z][a-z0-9]*)*_[0-9]+$")   # function words, then the drive
NUM = r"\d+(?:\.\d+)?"
SLOT = re.compile(r"^(?P<net>[A-Za-z_][A-Za-z0-9_]*)(?:(?P<keep>[<>])(?P<k>\d+)(?P<sides>s)?)?$")
# s3.n / s3.p (a slot's contact strap), g2 (a gate's contact), or X@Y where X is a slot, gate or track
# with an optional offset (g3+0.42), or a number; all in um
POINT = re.compile(rf"^(?:(?P<slot>s\d+)\.(?P<row>[np])|(?P<gate>g\d+)|"
                   rf"(?:(?P<ref>[sgt]\d+)(?P<off>[+-]{NUM})?|(?P<x>-?{NUM}))@(?P<y>-?{NUM}))$")


class DescriptionError(ValueError):
    """A cell description is malformed."""


@dataclass
class Stack:
    gates: list[str]
    n: list[str]          # slot nets, nfet row; '_x' marks an uncontacted internal node; [] = no nfets
    p: list[str]          # the same for the pfet row ([] = no pfets: a one-row stack)
    wn: list[float] | None   # per gate; a stack of mixed widths has a notched diffusion strip
    wp: list[float] | None
    space: list[float]    # extra room (um) on each slot's gate side (inner slots: on the left), beyond the minimum
    pad: list[float] = field(default_factory=list)   # per gate: its contact's x offset from the gate (poly jog)
    keep: dict = field(default_factory=dict)   # (row, slot) -> ('<' or '>', k, sides): the k lowest/highest licons
    join: str | None = None   # 'n' or 'p': that row's diffusion runs on from the previous stack (one-row break)


@dataclass
class Route:
    net: str
    layer: str            # poly (gate-contact row only), li1 or met1
    path: list[str]
    mcon: list[str] = field(default_factory=list)


@dataclass
class Cell:
    name: str
    inputs: list[str]
    outputs: list[str]
    stacks: list[Stack]
    routes: list[Route]
    pins: dict            # pin -> [track_x index, track_y index]
    sites: int | None = None
    bare: list[int] = field(default_factory=list)   # gates without a contact (joined by a poly route)
    form: str = "static"  # static, or the dynamic form whose input discipline the cell needs (exs.dynamic)
    li5: str = "sides"    # li1 over gate contacts: li.5 on the left/right sides, or "auto": on whichever
                          # pair of sides is narrower, with gates placed by their contacts' real extents
    tall: list[int] = field(default_factory=list)   # gates whose contact li1 takes li.5 top and bottom anyway
    wide: list[int] = field(default_factory=list)   # gates whose contact li1 keeps li.5 left and right anyway
    raised: list[int] = field(default_factory=list)  # gates whose contact sits in the second (raised) row


def _need(d: dict, key: str, where: str):
    if key not in d:
        raise DescriptionError(f"{where}: missing '{key}'")
    return d[key]


def _stack(d: dict, where: str) -> Stack:
    gates, n, p = (list(_need(d, k, where)) for k in ("gates", "n", "p"))
    if not gates or not (n or p) or any(row and len(row) != len(gates) + 1 for row in (n, p)):
        raise DescriptionError(f"{where}: needs k gates and k+1 slots in each row (or [] for a row without "
                               f"devices), got {len(gates)} gates, {len(n)} n slots, {len(p)} p slots")
    keep = {}
    for name, row in (("n", n), ("p", p)):
        for j, net in enumerate(row):
            m = SLOT.match(net) if isinstance(net, str) else None
            if not m:
                raise DescriptionError(f"{where}: bad slot {net!r} (a net, '_x' uncontacted, or net<k / net>k: "
                                       f"only the k lowest / highest licons, so li1 can pass over the rest)")
            if m["keep"]:
                if net.startswith("_") or int(m["k"]) < 1:
                    raise DescriptionError(f"{where}: {net!r}: keep at least one licon of a contacted slot")
                if m["sides"] and int(m["k"]) != 1:
                    raise DescriptionError(f"{where}: {net!r}: li.5 on the sides ('s') holds one licon only")
                keep[(name, j)] = (m["keep"], int(m["k"]), bool(m["sides"]))
            row[j] = m["net"]
        if row and (row[0].startswith("_") or row[-1].startswith("_")):
            raise DescriptionError(f"{where}: the end slots of a stack must be contacted")
    space = d.get("space", [0.0] * (len(gates) + 1))
    if not isinstance(space, list) or len(space) != len(gates) + 1:
        raise DescriptionError(f"{where}: 'space' needs one value per slot")
    wn = _widths(_need(d, "wn", where), len(gates), f"{where} wn") if n else None
    wp = _widths(_need(d, "wp", where), len(gates), f"{where} wp") if p else None
    pad = d.get("pad", [0.0] * len(gates))
    if not isinstance(pad, list) or len(pad) != len(gates):
        raise DescriptionError(f"{where}: 'pad' needs one offset per gate")
    join = d.get("join")
    if join not in (None, "n", "p"):
        raise DescriptionError(f"{where}: join must be 'n' or 'p' (the row whose diffusion runs on), not {join!r}")
    return Stack(gates, n, p, wn, wp, [_number(s, f"{where} space") for s in space],
                 [_number(x, f"{where} pad") for x in pad], keep, join)


def _check_join(prev: Stack | None, st: Stack, where: str) -> None:
    """A joined row continues the previous stack's strip: same net and width where they meet, and the
    other row breaks (else the two are one stack)."""
    r = st.join
    if r is None:
        return
    other = "p" if r == "n" else "n"
    if prev is None or not getattr(prev, r) or not getattr(st, r):
        raise DescriptionError(f"{where}: join = '{r}' needs {r} devices in this stack and the one before")
    if getattr(prev, r)[-1] != getattr(st, r)[0]:
        raise DescriptionError(f"{where}: join = '{r}' needs the same net where the strips meet, "
                               f"not {getattr(prev, r)[-1]!r} and {getattr(st, r)[0]!r}")
    wa, wb = (prev.wn, st.wn) if r == "n" else (prev.wp, st.wp)
    if wa[-1] != wb[0]:
        raise DescriptionError(f"{where}: join = '{r}' needs one width where the strips meet")
    if getattr(prev, other) and getattr(st, other) and getattr(prev, other)[-1] == getattr(st, other)[0]:
        raise DescriptionError(f"{where}: both rows would run on: write the two as one stack")


def _widths(v, k: int, where: str) -> list[float]:
    """One width for the whole row, or one per gate."""
    if isinstance(v, list):
        if len(v) != k:
            raise DescriptionError(f"{where}: one width per gate ({k}), got {len(v)}")
        return [_number(x, where) for x in v]
    return [_number(v, where)] * k


def _number(v, where: str) -> float:
    if isinstance(v, bool) or not isinstance(v, (int, float)):
        raise DescriptionError(f"{where}: {v!r} is not a number (um)")
    return float(v)


def _route(d: dict, where: str) -> Route:
    layer = _need(d, "layer", where)
    if layer not in ("poly", "li1", "met1"):
        raise DescriptionError(f"{where}: layer must be poly, li1 or met1, not {layer!r}")
    r = Route(_need(d, "net", where), layer, list(_need(d, "path", where)), list(d.get("mcon", [])))
    for pt in r.path + r.mcon:
        if not POINT.match(pt):
            raise DescriptionError(f"{where}: bad point {pt!r} (use s3.n, s3.p, g2, s3@1.53, g2-0.21@0.51, t4@1.19, 1.2@0.85)")
    if len(r.path) < 1:
        raise DescriptionError(f"{where}: empty path")
    return r


def parse(text: str, source: str) -> Cell:
    try:
        d = tomllib.loads(text)
    except tomllib.TOMLDecodeError as e:
        raise DescriptionError(f"{source}: not valid TOML: {e}") from None
    name = _need(d, "name", source)
    if not CELL_NAME.match(name):
        raise DescriptionError(f"{source}: cell name {name!r} is not exs_hd__<function>_<drive>")
    stacks = [_stack(s, f"{source} stack {i}") for i, s in enumerate(_need(d, "stack", source))]
    for i, st in enumerate(stacks):
        _check_join(stacks[i - 1] if i else None, st, f"{source} stack {i}")
    routes = [_route(r, f"{source} route {i}") for i, r in enumerate(d.get("route", []))]
    cell = Cell(name, list(_need(d, "inputs", source)), list(_need(d, "outputs", source)),
                stacks, routes, dict(_need(d, "pins", source)), d.get("sites"), d.get("bare", []),
                d.get("form", "static"), d.get("li5", "sides"), d.get("tall", []), d.get("wide", []),
                d.get("raise", []))
    if cell.li5 not in ("sides", "auto"):
        raise DescriptionError(f"{source}: li5 must be 'sides' or 'auto', not {cell.li5!r}")
    if cell.li5 == "sides" and any(x for s in stacks for x in s.pad):
        raise DescriptionError(f"{source}: contact offsets ('pad') need li5 = \"auto\"")
    if cell.li5 == "sides" and cell.raised:
        raise DescriptionError(f"{source}: a raised contact row ('raise') needs li5 = \"auto\"")
    try:
        dynamic.check_pins(cell.form, tuple(cell.inputs))
    except dynamic.FormError as e:
        raise DescriptionError(f"{source}: {e}") from None
    n_gates = sum(len(s.gates) for s in stacks)
    if set(cell.tall) & set(cell.wide):
        raise DescriptionError(f"{source}: gates {sorted(set(cell.tall) & set(cell.wide))} both 'tall' and 'wide'")
    for key, attr in (("bare", "bare"), ("tall", "tall"), ("wide", "wide"), ("raise", "raised")):
        if not all(isinstance(g, int) and 0 <= g < n_gates for g in getattr(cell, attr)):
            raise DescriptionError(f"{source}: '{key}' lists gate indices 0..{n_gates - 1}, got {getattr(cell, attr)}")
    if set(cell.raised) & set(cell.bare):
        raise DescriptionError(f"{source}: gates {sorted(set(cell.raised) & set(cell.bare))} are bare: nothing to raise")
    _check_nets(cell, source)
    return cell


def _check_nets(cell: Cell, source: str) -> None:
    for name, at in cell.pins.items():
        if not (isinstance(at, list) and len(at) == 2 and all(isinstance(i, int) and i >= 0 for i in at)):
            raise DescriptionError(f"{source}: pin {name} must be [track_x index, track_y index], not {at!r}")
    pins = set(cell.inputs) | set(cell.outputs)
    if set(cell.pins) != pins:
        raise DescriptionError(f"{source}: [pins] must place exactly the inputs and outputs {sorted(pins)}")
    nets = set()
    for s in cell.stacks:
        nets |= set(s.gates) | {x for x in s.n + s.p if not x.startswith("_")}
    missing = pins - nets
    if missing:
        raise DescriptionError(f"{source}: pins {sorted(missing)} touch no device")
    for r in cell.routes:
        if r.net not in nets:
            raise DescriptionError(f"{source}: route on net {r.net!r} that no device uses")


def load(name: str, folder: Path = paths.CELLS) -> Cell:
    path = folder / f"{name}.toml"
    if not path.exists():
        raise DescriptionError(f"no description for {name}: {path} missing")
    cell = parse(path.read_text(), str(path))
    if cell.name != name:
        raise DescriptionError(f"{path}: describes {cell.name}, not {name}")
    return cell


def all_cells(folder: Path = paths.CELLS) -> list[str]:
    return sorted(p.stem for p in folder.glob("exs_hd__*.toml"))


def form_of(cell: str) -> str:
    """The dynamic form of a cell described in cells/ (exs.dynamic); static for any other (kit cells)."""
    return load(cell).form if cell in all_cells() else "static"
