"""The order search (python -m exs.order): exact on small hand schematics, the known bounds on ours,
clear errors on a CDL it cannot read, and reports/density.md equal to a rebuild."""
import pytest

from exs import describe, order, paths, rules
from exs.order import Pitches, independent, read_cdl, search
from exs.order import report as density

NF, PF = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"


@pytest.fixture(scope="module")
def P():
    return Pitches.of(rules.load())


def cdl(tmp_path, name, body):
    (tmp_path / f"{name}.cdl").write_text(f"* {name}\n.SUBCKT {name} A B VGND VNB VPB VPWR Y\n{body}.ENDS\n")
    return read_cdl(name, tmp_path)


def test_pitches_from_the_rule_table(P):
    assert (P.shared, P.bare, P.brk, P.edge) == (420, 360, 940, 470)


def test_inverter_is_three_sites(tmp_path, P):
    devs, ports = cdl(tmp_path, "inv", f"XN Y A VGND VNB {NF} w=0.65 l=0.15\nXP Y A VPWR VPB {PF} w=1.0 l=0.15\n")
    best = search(devs, ports, P)
    assert best.width == 2 * P.edge and best.sites == 3


def test_nand2_shares_both_rows(tmp_path, P):
    """NAND2: the n series node is uncontacted (0.36) but the p row shares a contacted Y (0.42)."""
    devs, ports = cdl(tmp_path, "nand2", f"XN1 Y A m VNB {NF} w=0.65 l=0.15\nXN2 m B VGND VNB {NF} w=0.65 l=0.15\n"
                                         f"XP1 Y A VPWR VPB {PF} w=1.0 l=0.15\nXP2 Y B VPWR VPB {PF} w=1.0 l=0.15\n")
    assert order.series_nodes(devs, ports) == {"m"}
    best = search(devs, ports, P)
    assert best.width == 2 * P.edge + P.shared and best.sites == 3
    assert [c[0] for c in best.columns] in (["A", "B"], ["B", "A"])


def test_two_inverters_in_series_break_or_share(tmp_path, P):
    """Two inverters share the power slot (flipped); a break only if nothing can be shared."""
    devs, ports = cdl(tmp_path, "buf", f"XN1 m A VGND VNB {NF} w=0.65 l=0.15\nXP1 m A VPWR VPB {PF} w=1.0 l=0.15\n"
                                       f"XN2 Y m VGND VNB {NF} w=0.65 l=0.15\nXP2 Y m VPWR VPB {PF} w=1.0 l=0.15\n")
    assert search(devs, ports, P).width == 2 * P.edge + P.shared
    devs, ports = cdl(tmp_path, "two", f"XN1 m A VGND VNB {NF} w=0.65 l=0.15\nXP1 m A VPWR VPB {PF} w=1.0 l=0.15\n"
                                       f"XN2 Y B q VNB {NF} w=0.65 l=0.15\nXP2 Y B r VPB {PF} w=1.0 l=0.15\n")
    assert search(devs, ports, P).width == 2 * P.edge + P.brk


@pytest.mark.parametrize("cell,aligned,alone", [("exs_hd__xor2_1", 8, 7), ("exs_hd__pg_1", 10, 10),
                                                ("exs_hd__sum_1", 8, 7), ("exs_hd__xor2tg_1", 6, 5)])
def test_bounds_of_our_cells(cell, aligned, alone, P):
    devs, ports = read_cdl(cell)
    best = search(devs, ports, P)
    assert best.sites == aligned
    assert max(independent(devs, ports, P).values()) == alone
    used = sorted(n for c in best.columns for n in c[3:] if n)
    assert used == sorted(d.name for d in devs)          # every device placed once


def test_unreadable_cdl_is_refused(tmp_path):
    with pytest.raises(order.OrderError, match="no CDL"):
        read_cdl("exs_hd__none_1", tmp_path)
    (tmp_path / "x.cdl").write_text(".SUBCKT x A Y\nR1 A Y 1k\n.ENDS\n")
    with pytest.raises(order.OrderError, match="no .SUBCKT x with sky130_fd_pr__ devices"):
        read_cdl("x", tmp_path)
    (tmp_path / "y.cdl").write_text(f".SUBCKT y A Y\nXN Y A VGND VNB {NF} l=0.15\n.ENDS\n")
    with pytest.raises(order.OrderError, match="without w="):
        read_cdl("y", tmp_path)


def test_density_report_is_current(tmp_path):
    out = density.write(rules.load(), tmp_path / "density.md")
    assert out.read_text() == (paths.REPORTS / "density.md").read_text(), \
        "reports/density.md is stale: run python -m exs.order --report"
    assert all(f"| {c} |" in out.read_text() for c in describe.all_cells())
