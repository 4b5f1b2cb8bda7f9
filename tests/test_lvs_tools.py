"""Extraction + LVS machinery, proven on the kit cell sky130_fd_sc_hd__xor2_1 (clean and damaged)."""
import re

import klayout.db as db
import pytest

from exs import tools
from exs.extract import extract, subckt_block, subckt_ports
from exs.lvs import lvs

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
