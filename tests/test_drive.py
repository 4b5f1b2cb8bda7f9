"""exs.drive without tools: device roles and re-sizing of an extracted netlist (tests/cases/drive/, a
hand-written one in Magic's form), the per-load ratio against hand-computed tables, and the report's
table from given results. Each re-sizing rule has a damaged request it must refuse."""
import re
from pathlib import Path

import pytest

from exs import drive

NETLIST = (Path(__file__).parent / "cases" / "drive" / "buffered_rc.spice").read_text()
IN, OUT = {"A"}, {"Y"}


def params(text: str, name: str) -> dict:
    line = next(ln for ln in text.splitlines() if ln.startswith(name + " "))
    return {k: float(v) for k, v in re.findall(r"\b(w|ad|as|pd|ps)=([-+\d.eE]+)", line)}


def test_roles():
    r = drive.roles(drive.devices(NETLIST), IN, OUT)
    assert r == {"X0": "inv", "X1": "inv", "X2": "core", "X3": "core",
                 "X4": "out", "X5": "out", "X6": "out", "X7": "out"}


def test_one_role_resized():
    text = drive.scaled(NETLIST, {"core": 2.0}, IN, OUT)
    for name in ("X2", "X3"):
        assert params(text, name) == {k: pytest.approx(2 * v) for k, v in params(NETLIST, name).items()}
    for name in ("X0", "X1", "X4", "X7"):
        assert params(text, name) == params(NETLIST, name)
    assert "C0 Y VGND 0.5f" in text and "R0 Y Y.n0 20.5" in text      # wiring as drawn


def test_copies_in_parallel():
    text = drive.scaled(NETLIST, {"all": 4.0, "inv": 0.5}, IN, OUT)
    assert params(text, "X0")["w"] == pytest.approx(0.65 * 2)
    assert params(text, "X6")["ad"] == pytest.approx(0.135 * 4)
    assert "C0 Y VGND 2f" in text and "C1 An k 0.5f" in text
    assert "R0 Y Y.n0 5.125" in text and "R1 Y.n0 Y.t0 2.5" in text


def test_output_fingers_taken_out():
    text = drive.scaled(NETLIST, {"out_fingers": 0.5}, IN, OUT)
    names = [ln.split()[0] for ln in text.splitlines() if ln.startswith("X")]
    assert names == ["X0", "X1", "X2", "X3", "X4", "X6"]                 # one nfet and one pfet finger left
    assert params(text, "X4") == params(NETLIST, "X4")


def test_one_row_of_a_role():
    text = drive.scaled(NETLIST, {"out:n": 0.5}, IN, OUT)
    assert params(text, "X4")["w"] == pytest.approx(0.325) and params(text, "X5")["ad"] == pytest.approx(0.0845)
    assert params(text, "X6") == params(NETLIST, "X6")                   # the output pfets as drawn


@pytest.mark.parametrize("factors, why", [
    ({"core:x": 2.0}, "roles are"),               # a row is n or p
    ({"all:n": 2.0}, "roles are"),                # copies in parallel take every device
    ({"wires": 2.0}, "roles are"),                # no such role
    ({"core": 0.0}, "above 0"),                   # a device cannot vanish by re-sizing
    ({"out_fingers": 0.1}, "keeps 0 of 2"),       # every output finger taken out
])
def test_bad_requests_refused(factors, why):
    with pytest.raises(drive.DriveError, match=why):
        drive.scaled(NETLIST, factors, IN, OUT)


def test_role_absent_refused():
    # with no input named A there is no input inverter to re-size
    with pytest.raises(drive.DriveError, match=r"no device in role \['inv'\]"):
        drive.scaled(NETLIST, {"inv": 2.0}, {"B"}, OUT)
    with pytest.raises(drive.DriveError, match=r"no device in role \['inv:p'\]"):
        drive.scaled(NETLIST, {"inv:p": 2.0}, {"B"}, OUT)


def test_not_a_netlist_refused():
    with pytest.raises(drive.DriveError, match="no transistor"):
        drive.scaled("* empty\n.subckt cell A Y\n.ends\n", {"all": 2.0}, IN, OUT)


def _view(rise: list[list[float]], fall: list[list[float]]) -> dict:
    i1, i2 = [0.05, 0.2], [0.001, 0.01]
    return {"timing": [{"tables": {"cell_rise": (i1, i2, rise), "cell_fall": (i1, i2, fall)}}]}


def test_per_load_against_hand_numbers():
    # at 0.1 ns (a third of the way from 0.05 to 0.2): rise 0.10 + (0.16 - 0.10) / 3 = 0.12 at 1 fF,
    # fall 0.30 + (0.36 - 0.30) / 3 = 0.32 at 10 fF; the kit: 0.2 and 0.4 flat
    ours = _view([[0.10, 0.20], [0.16, 0.26]], [[0.05, 0.30], [0.08, 0.36]])
    kit = _view([[0.2, 0.2], [0.2, 0.2]], [[0.1, 0.4], [0.1, 0.4]])
    got = drive.per_load(ours, kit)
    assert [y for y, _, _ in got] == [0.001, 0.01]
    assert [a for _, a, _ in got] == pytest.approx([0.12, 0.32])
    assert [b for _, _, b in got] == pytest.approx([0.2, 0.4])


def test_report_table():
    c = drive.Candidate("single stage", "2 copies", "exs_hd__xor2_1", (("all", 2.0),), 24, (2, 2, 2))
    b = drive.Candidate("buffered", "as drawn", "exs_hd__xor2_2", (), 16)
    s = drive.Candidate("buffered", "core x2", "exs_hd__xor2_2", (("core", 2.0),), 24)
    loads = [(0.001, 0.1, 0.2), (0.01, 0.3, 0.2)]
    res = {2: {"kit_area": 16.2656, "kit_t": 20, "results": {
        "as drawn": {"candidate": b, "area": 15.0144, "loads": loads, "ratios": [0.5, 1.5], "worst": 1.5, "bound": None},
        "core x2": {"candidate": s, "area": None, "loads": loads, "ratios": [0.4, 1.2], "worst": 1.2, "bound": None},
        "2 copies": {"candidate": c, "area": 22.5216, "loads": loads, "ratios": [0.9, 0.95], "worst": 0.95,
                     "bound": 14}}}}
    d = drive.Drive("xor2", 2, "exs_hd__xor2_2", "sky130_fd_sc_hd__xor2_2", [b, s, c])
    text = "\n".join(drive.render_topologies([d], res))
    assert "| as drawn | 16 | 12 | 0.92 | — | **1.50** | 0.50 | 1.50 |" in text
    assert "| core x2 (scaled netlist) | 24 | — | — | — | **1.20** | 0.40 | 1.20 |" in text
    assert "| 2 copies (scaled netlist) | 24 | 18 = 2 x 9 | 1.38 | 14 | **0.95** | 0.90 | 0.95 |" in text
    assert "against sky130_fd_sc_hd__xor2_2: 20 T, 13 sites, 16.27 um2" in text
    assert ("Fastest per topology: buffered: core x2 1.20; single stage: 2 copies 0.95. Drawn and within hd's "
            "area: as drawn 1.50. Order-search bound of the single stage: 14 sites against hd's 13.") in text
    assert "In cells/: exs_hd__xor2_2, the buffered form as drawn, 1.50 at 0.92 x hd's area." in text
    assert "The estimate against a layout" not in text      # no drawn twin of a scaled candidate here


def test_estimate_beside_its_layout():
    loads = [(0.001, 0.1, 0.2)]
    own = drive.Candidate("buffered", "as drawn", "exs_hd__xor2_4", (), 20)
    est = drive.Candidate("buffered", "output 2 fingers", "exs_hd__xor2_4", (("out_fingers", 0.5),), 16)
    two = drive.Candidate("buffered", "exs_hd__xor2_2 as drawn", "exs_hd__xor2_2", (), 16)
    row = lambda c, a, w: {"candidate": c, "area": a, "loads": loads, "ratios": [w], "worst": w, "bound": None}
    res = {4: {"kit_area": 27.5264, "kit_t": 40, "results": {
        "a": row(own, 17.5168, 1.73), "b": row(est, None, 1.45), "c": row(two, 15.0144, 1.41)}}}
    d = drive.Drive("xor2", 4, "exs_hd__xor2_4", "sky130_fd_sc_hd__xor2_4", [own, est, two])
    text = "\n".join(drive.render_topologies([d], res))
    assert ("The estimate against a layout: output 2 fingers (scaled netlist) 1.45, exs_hd__xor2_2 as drawn 1.41"
            in text)


def test_fingers_for_the_order_search():
    O = drive.order
    dev = [O.Device("XNIA", "n", "An", "A", "VGND", 0.65), O.Device("XPIA", "p", "An", "A", "VPWR", 1.0),
           O.Device("XN1", "n", "X", "A", "m", 0.65), O.Device("XN2", "n", "m", "An", "VGND", 0.65),
           O.Device("XP1", "p", "X", "An", "VPWR", 1.0)]
    ports = {"A", "X", "VGND", "VNB", "VPB", "VPWR"}
    got = drive.fingers(dev, ports, 2, 1, 2)
    assert sorted(d.name for d in got) == ["XN1_0", "XN1_1", "XN2_0", "XN2_1", "XNIA_0", "XP1_0", "XP1_1",
                                           "XPIA_0", "XPIA_1"]
    assert {(d.d, d.s) for d in got if d.name.startswith("XN1")} == {("X", "m_0"), ("X", "m_1")}   # own series node
    assert {d.d for d in got if d.name.startswith("XP1")} == {"X"}                                 # ports shared
    with pytest.raises(drive.DriveError, match="no input inverter"):
        drive.fingers(dev[2:], ports, 2, 1, 1)


def test_drive_check_alone_keeps_its_form():
    # pg and sum have no topology section: their report is the drive check as before
    check = {("exs_hd__pg_1", m): {"G": (100.0 * m, 50.0 * m)} for m in drive.MULTIPLES}
    text = drive.render("pg", ["exs_hd__pg_1"], check)
    assert text.startswith("# Drive check: pg\n")
    assert "| exs_hd__pg_1 | G | 100 / 50 | 200 / 100 | 400 / 200 |" in text
    assert "Topologies" not in text and text.endswith("stages before the output.\n")
