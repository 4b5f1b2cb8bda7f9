"""Extraction + LVS machinery, proven on the kit cell sky130_fd_sc_hd__xor2_1 (clean and damaged), and the kit
setup's W and L tolerance held on our own cells just inside and just past it, on both sides."""
import dataclasses
import re

import klayout.db as db
import pytest

from exs import describe, generate, paths, rules, tools
from exs.extract import extract, subckt_block, subckt_ports
from exs.lvs import PROPERTY_ERRORS, differs, lvs, tolerances

CELL = "sky130_fd_sc_hd__xor2_1"
PORTS = ["A", "B", "VGND", "VNB", "VPB", "VPWR", "X"]



def _micron(m: re.Match) -> str:
    return f"{m.group(1)}={float(m.group(2)) * 1e-6:g}"


@pytest.fixture(scope="module")
def kit(tmp_path_factory):
    """The kit cell's GDS (alone, top = cell) and its schematic in our CDL style, in a tmp dir."""
    d = tmp_path_factory.mktemp("kit")
    src = db.Layout()
    src.read(str(tools.kit_file(f"{tools.HD}/gds/sky130_fd_sc_hd.gds")))
    ly = db.Layout()
    ly.dbu = src.dbu
    ly.create_cell(CELL).copy_tree(src.cell(CELL))
    ly.write(str(d / f"{CELL}.gds"))
    block = subckt_block(tools.kit_file(f"{tools.HD}/spice/sky130_fd_sc_hd.spice").read_text(), CELL)
    body = [re.sub(r"\b([wl])=([\d.e+-]+)u\b", _micron, line) for line in block]
    (d / f"{CELL}.cdl").write_text(f"* {CELL} from the kit spice\n" + "\n".join(body) + "\n")
    return d


@pytest.fixture(scope="module")
def layout(kit):
    return extract(CELL, "lvs", gds=kit / f"{CELL}.gds", cdl=kit / f"{CELL}.cdl", workdir=kit / "ext")


def _edit_cdl(kit, tmp_path, old: str, new: str):
    """A copy of the clean CDL with exactly one occurrence of old replaced."""
    text = (kit / f"{CELL}.cdl").read_text()
    assert text.count(old) == 1, old
    p = tmp_path / "damaged.cdl"
    p.write_text(text.replace(old, new))
    return p


def test_modes(kit, layout):
    assert subckt_ports(layout, CELL) == PORTS
    text = layout.read_text()
    assert len(re.findall(r"^X", text, re.M)) == 10 and not re.search(r"^[RC]", text, re.M)
    sim = extract(CELL, "sim", gds=kit / f"{CELL}.gds", cdl=kit / f"{CELL}.cdl", workdir=kit / "ext").read_text()
    assert re.search(r"^C", sim, re.M) and not re.search(r"^R", sim, re.M)
    rc = extract(CELL, "rc", gds=kit / f"{CELL}.gds", cdl=kit / f"{CELL}.cdl", workdir=kit / "ext").read_text()
    assert re.search(r"^C", rc, re.M) and re.search(r"^R", rc, re.M)


def test_extract_errors(kit, tmp_path):
    other = tmp_path / "nosuch.cdl"
    other.write_text("* t\n.subckt nosuch A\n.ends\n")
    with pytest.raises(tools.ToolError, match="top cell nosuch not in"):
        extract(CELL, "lvs", gds=kit / f"{CELL}.gds", cdl=other, top="nosuch", workdir=tmp_path)
    with pytest.raises(tools.ToolError, match="no .subckt nosuch"):
        extract(CELL, "lvs", gds=kit / f"{CELL}.gds", cdl=kit / f"{CELL}.cdl", top="nosuch", workdir=tmp_path)
    with pytest.raises(tools.ToolError, match="input missing"):
        extract(CELL, "lvs", gds=tmp_path / "none.gds", cdl=kit / f"{CELL}.cdl", workdir=tmp_path)
    with pytest.raises(ValueError):
        extract(CELL, "pex", gds=kit / f"{CELL}.gds", cdl=kit / f"{CELL}.cdl", workdir=tmp_path)


def test_subckt_ports_continuation(tmp_path):
    p = tmp_path / "c.spice"
    p.write_text("* t\n.subckt other Z\n.ends\n.SUBCKT c A B\n+ VGND VNB\n* note\n+ VPB VPWR Y w=1\nX1 a b c d n\n.ENDS\n")
    assert subckt_ports(p, "c") == ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]
    with pytest.raises(tools.ToolError):
        subckt_ports(p, "missing")


def test_clean_pair_passes(kit, layout, tmp_path):
    v = lvs(CELL, layout, kit / f"{CELL}.cdl", workdir=tmp_path)
    assert v["pass"], v["reasons"]
    assert (tmp_path / "lvs.json").is_file()


@pytest.mark.parametrize("old,new,reason", [
    ("X0 a_35_297# A VGND", "X0 a_35_297# B VGND", "final result"),      # gate moved A -> B
    ("X9 VGND A a_285_47# VNB sky130_fd_pr__nfet_01v8 w=0.65",
     "X9 VGND A a_285_47# VNB sky130_fd_pr__nfet_01v8 w=0.42", "property errors"),
    (f"{CELL} A B VGND", f"{CELL} B A VGND", "port order"),                # header order only
])
def test_damaged_schematic_fails(kit, layout, tmp_path, old, new, reason):
    v = lvs(CELL, layout, _edit_cdl(kit, tmp_path, old, new), workdir=tmp_path)
    assert not v["pass"]
    assert any(reason in r for r in v["reasons"]), v["reasons"]


def test_port_order_is_invisible_to_netgen(kit, layout, tmp_path):
    """Why the separate port check exists: netgen alone accepts a reordered header."""
    v = lvs(CELL, layout, _edit_cdl(kit, tmp_path, f"{CELL} A B VGND", f"{CELL} B A VGND"), workdir=tmp_path)
    assert len(v["reasons"]) == 1 and v["reasons"][0].startswith("port order")


def _drop_lone_poly_contact(src, dst):
    """Copy src to dst without the licon of a poly gate that has only that one contact."""
    ly = db.Layout()
    ly.read(str(src))
    cell = ly.cell(CELL)
    licon, poly = ly.find_layer(66, 44), ly.find_layer(66, 20)
    polys = db.Region(cell.begin_shapes_rec(poly)).merged()
    lone = next(p for p in polys.each() if db.Region(cell.begin_shapes_rec(licon)).interacting(db.Region(p)).count() == 1)
    hit = [s for s in cell.shapes(licon).each() if db.Region(s.polygon).interacting(db.Region(lone)).count()]
    assert len(hit) == 1
    cell.shapes(licon).erase(hit[0])
    ly.write(str(dst))


def test_damaged_layout_fails(kit, tmp_path):
    gds = tmp_path / f"{CELL}.gds"
    _drop_lone_poly_contact(kit / f"{CELL}.gds", gds)
    spice = extract(CELL, "lvs", gds=gds, cdl=kit / f"{CELL}.cdl", workdir=tmp_path / "ext")
    v = lvs(CELL, spice, kit / f"{CELL}.cdl", workdir=tmp_path)
    assert not v["pass"]
    assert any("final result" in r for r in v["reasons"]), v["reasons"]


# ------------------------------------------------------------------ the setup's W and L tolerance, on our cells

OURS = "exs_hd__xor2_1"
# a device drawn narrower (-1) or wider (+1) in a copy of its cell's description: cell, stack, row, CDL instance;
# xor2_1's devices are as wide as the row allows, so the wider one is dotg_d3l_1's
W_CASES = [("exs_hd__xor2_1", 2, "p", "XPIB", -1),        # the B inverter's pfet, 1.0 um (the checker's case)
           ("exs_hd__dotg_d3l_1", 0, "p", "XIGP", +1)]   # the G inverter's pfet, 0.85 um


def cdl_device(cdl: str, name: str) -> tuple[str, float, float]:
    """Model, w and l of the CDL instance name."""
    m = re.search(rf"^{name} (?:\S+ ){{4}}(\S+) w=(\S+) l=(\S+)$", cdl, re.M)
    assert m, name
    return m[1], float(m[2]), float(m[3])


def just(value: float, tolerance: float, step: float, side: int) -> tuple[float, float]:
    """Going from value in steps towards side (+1 up, -1 down): the last value netgen's property check still
    matches with value and the first it does not, i.e. just inside and just past tolerance."""
    def at(k: int) -> float:
        return round(value + side * k * step, 6)
    k = 1
    while not differs(at(k), value, tolerance):
        k += 1
    assert k > 1, f"no step of {step} um from {value} um lies inside {tolerance}"
    return at(k - 1), at(k)


def assert_inside_and_past(inside: dict, past: dict, device: str, prop: str, values: list[float]):
    """inside: a clean match; past: LVS fails on property errors alone, one, on device's prop (layout, schematic)."""
    assert inside["pass"] and not inside["properties"], inside["reasons"]
    assert past["reasons"] == [PROPERTY_ERRORS], past["reasons"]
    assert [(e["schematic"].split(":")[-1], e["property"], e["values"]) for e in past["properties"]] == \
        [(device[1:], prop, values)], past["properties"]


def test_setup_tolerances_are_read_per_device_block():
    def block(devices: str, tol: str) -> str:
        return (f"set devices {{}}\nlappend devices {devices}\nforeach dev $devices {{\n"
                + "".join(f' property "-circuit{i} $dev" tolerance {tol}\n' for i in (1, 2)) + "}\n")
    text = block("a b", "{w 0.01} {l 0.02}") + block("c", "{w 0.07} {l 0.01}")
    assert tolerances("b", text) == {"w": 0.01, "l": 0.02}
    assert tolerances("c", text) == {"w": 0.07, "l": 0.01}
    with pytest.raises(tools.ToolError, match="lists no d"):
        tolerances("d", text)
    with pytest.raises(tools.ToolError, match="2 tolerance sets"):
        tolerances("a", text.replace("{l 0.02}", "{l 0.03}", 1))


@pytest.mark.case("c-lvs-tolerance")
@pytest.mark.parametrize("cell,stack,row,device,side", W_CASES)
def test_layout_width_just_past_the_tolerance_fails(cell, stack, row, device, side, tmp_path):
    """One device of a description copy drawn just past the kit setup's W tolerance from its hand CDL (netgen:
    |a - b| > tol x their mean), rebuilt: LVS fails on that device's w alone; one 5 nm grid step nearer passes.
    xor2_1's B pfet: 0.990 fails, 0.995 passes (the checker's 0.985 is a step further); dotg_d3l_1's G pfet:
    0.860 fails, 0.855 passes."""
    R = rules.load()
    cdl = paths.CDL / f"{cell}.cdl"
    model, w, _ = cdl_device(cdl.read_text(), device)
    assert getattr(describe.load(cell).stacks[stack], f"w{row}") == [w]
    inside, past = just(w, tolerances(model)["w"], R.grid * R.dbu, side)
    verdicts = []
    for width in (inside, past):
        copy = describe.load(cell)
        copy.stacks[stack] = dataclasses.replace(copy.stacks[stack], **{f"w{row}": [width]})
        gds = tmp_path / f"{width}" / f"{cell}.gds"
        gds.parent.mkdir()
        generate.generate(copy, R).write(str(gds))
        verdicts.append(lvs(cell, extract(cell, "lvs", gds=gds, cdl=cdl, workdir=gds.parent), cdl, workdir=gds.parent))
    assert_inside_and_past(*verdicts, device, "w", [past, w])


@pytest.fixture(scope="module")
def ours(tmp_path_factory):
    """The landed exs_hd__xor2_1, generated from its description into a tmp dir and extracted."""
    gds = tmp_path_factory.mktemp("ours") / f"{OURS}.gds"
    generate.generate(describe.load(OURS), rules.load()).write(str(gds))
    return extract(OURS, "lvs", gds=gds, cdl=paths.CDL / f"{OURS}.cdl", workdir=gds.parent)


@pytest.mark.case("c-lvs-tolerance")
@pytest.mark.parametrize("side", (-1, +1))
def test_schematic_length_just_past_the_tolerance_fails(ours, side, tmp_path):
    """L = 0.15 um cannot move by about 1 % on the 5 nm grid (one step is 3.3 %), so here the copy of the hand
    CDL moves, in steps of the database unit (1 nm): the B pfet's l just past the kit setup's L tolerance from
    the landed layout fails LVS on that l alone, one step nearer passes (0.148 / 0.149 and 0.152 / 0.151)."""
    R = rules.load()
    text = (paths.CDL / f"{OURS}.cdl").read_text()
    model, _, length = cdl_device(text, "XPIB")
    inside, past = just(length, tolerances(model)["l"], R.dbu, side)
    verdicts = []
    for value in (inside, past):
        cdl = tmp_path / f"{value}" / f"{OURS}.cdl"
        cdl.parent.mkdir()
        cdl.write_text(re.sub(r"^(XPIB .* l=)\S+$", rf"\g<1>{value}", text, count=1, flags=re.M))
        verdicts.append(lvs(OURS, ours, cdl, workdir=cdl.parent))
    assert_inside_and_past(*verdicts, "XPIB", "l", [length, past])
