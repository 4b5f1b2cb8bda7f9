"""exs.compare on hand-written Liberty inputs (tests/cases/compare/; no kit, no tools needed): the
bilinear interpolation against a hand-computed value, the rendered numbers, and a clear error when a
library is missing."""
from pathlib import Path

import pytest

from exs import compare

CASES = Path(__file__).parent / "cases" / "compare"
PAIRS = [("exs_hd__xor2_1", "sky130_fd_sc_hd__xor2_1")]
CORNERS = [("tt_025C_1v80", "tt_025C_1v80")]


def kit_path(corner):
    return CASES / f"kit_{corner}.lib"


def gather(lib_dir=CASES, kit=kit_path):
    return compare.gather(lib_dir, pairs=PAIRS, corners=CORNERS, kit_path=kit)


def rows(text, first):
    return [[c.strip() for c in ln.strip("|").split("|")] for ln in text.splitlines() if ln.startswith(f"| {first} ")]


def test_bilinear_hand_computed():
    # ours cell_rise A->X (!B): index_1 0.05, 0.2; index_2 0.0005, 0.0105; values 0.10 0.20 / 0.16 0.30.
    # at (0.1 ns, 0.005 pF): a = 1/3, b = 0.45:
    # (2/3)(0.55)(0.10) + (1/3)(0.55)(0.16) + (2/3)(0.45)(0.20) + (1/3)(0.45)(0.30) = 0.171 ns
    ours = compare.read_lib(CASES / "exs_hd__tt_025C_1v80.lib", ["exs_hd__xor2_1"], "")["exs_hd__xor2_1"]
    tg = next(t for t in ours["timing"] if t["pin"] == "A")
    assert compare.at(tg["tables"]["cell_rise"]) == pytest.approx(0.171, abs=1e-12)
    assert compare.at(tg["tables"]["cell_rise"], 0.05, 0.0105) == pytest.approx(0.20)   # a grid corner
    with pytest.raises(compare.CompareError, match="outside the table"):
        compare.at(tg["tables"]["cell_rise"], 1.0, 0.005)


def test_numbers():
    d = gather()
    v = d["corners"][0]["pairs"][0]["vs_kit"]
    rise = next(a for a in v["arcs"] if a["arc"] == "A→X (B=0)" and a["edge"] == "rise")
    assert rise["delay"]["ours"] == pytest.approx(0.171)
    assert rise["delay"]["kit"] == pytest.approx(0.150)          # on the kit's grid point
    assert rise["delay"]["ratio"] == pytest.approx(0.171 / 0.150)
    # ours onto the kit's grid: kit points inside our ranges are (0.1, 0.0005) and (0.1, 0.005)
    g = rise["delay"]["grid"]
    assert g["n"] == 2
    assert g["worst"] == pytest.approx(0.12 / 0.10)
    assert g["median"] == pytest.approx((0.12 / 0.10 + 0.171 / 0.150) / 2)
    assert rise["transition"]["ratio"] == pytest.approx(0.06 / 0.04)
    fall = next(a for a in v["arcs"] if a["arc"] == "A→X (B=0)" and a["edge"] == "fall")
    assert fall["delay"]["ratio"] == pytest.approx(0.8)
    assert v["unmatched"] == ["B→X (A=0)"]                       # the stand-in kit has no B arc
    e = {x["edge"]: x for x in v["energy"]}
    assert e["rise"]["ours"] == pytest.approx(0.0245) and e["rise"]["diff"] == pytest.approx(0.0045)
    assert e["fall"]["diff"] == pytest.approx(0.015)
    assert v["leakage"]["cell"] == (pytest.approx(0.005), pytest.approx(0.0025))
    assert v["leakage"]["mean"] == (pytest.approx(0.005), pytest.approx(0.004))
    assert [(p["pin"], round(p["ratio"], 6)) for p in v["pins"]] == [("A", 1.25), ("B", 0.8)]


def test_render():
    text = compare.render(gather())
    assert text == compare.render(gather())                       # deterministic
    assert "ngspice" in text and "Magic-extracted" in text and "reports/calibration.md" in text
    assert "slower rise edges" in text
    summary = rows(text, "exs_hd__xor2_1")[0]
    # area, pin cap (median of 1.25, 0.80), worst delay (171/150), delay at point (median 1.14, 0.80),
    # delay over table, transition at point, cell_leakage_power, mean state leakage
    assert summary[2:10] == ["1.43", "1.02", "1.14", "0.97", "0.98", "1.25", "2.00", "1.25"]
    arc = [r for r in rows(text, "exs_hd__xor2_1") if r[1] == "A→X (B=0)" and r[2] == "rise"][0]
    assert arc[3:14] == ["171.0", "150.0", "1.14", "1.17", "1.20", "60.0", "40.0", "1.50", "1.50", "1.50", "2"]
    en = [r for r in rows(text, "exs_hd__xor2_1") if r[1] == "A→X (B=0)" and r[3] == "24.50"][0]
    assert en[4:7] == ["20.00", "per pin", "+4.50"]
    assert "- exs_hd__xor2_1 vs sky130_fd_sc_hd__xor2_1: B→X (A=0)" in text
    wins = text[text.index("### Where we win"):]
    assert "larger: exs_hd__xor2_1 (1.43)" in wins
    assert "lower: exs_hd__xor2_1 B (0.80)" in wins and "higher: exs_hd__xor2_1 A (1.25)" in wins
    assert "exs_hd__xor2_1: 1 lower, 1 higher, 0 tied, of 2 edges" in wins


def test_ss_125_names_the_missing_kit_corner(tmp_path):
    (tmp_path / "exs_hd__ss_125C_1v60.lib").write_text((CASES / "exs_hd__tt_025C_1v80.lib").read_text())
    d = compare.gather(tmp_path, pairs=PAIRS, corners=[("ss_125C_1v60", "ss_100C_1v60")],
                       kit_path=lambda c: CASES / "kit_tt_025C_1v80.lib")
    assert "the kit has no ss_125C_1v60 Liberty (no ss 125 C at all)" in compare.render(d)


def test_missing_ours(tmp_path):
    with pytest.raises(compare.CompareError, match=r"exs_hd__tt_025C_1v80\.lib is missing: run `python -m exs.liberty"):
        gather(lib_dir=tmp_path)


def test_missing_kit(tmp_path):
    with pytest.raises(compare.CompareError, match=r"kit_nothing\.lib is missing"):
        gather(kit=lambda c: tmp_path / "kit_nothing.lib")


def test_missing_cell(tmp_path):
    with pytest.raises(compare.CompareError, match="has no cell exs_hd__xor2_2"):
        compare.gather(CASES, pairs=[("exs_hd__xor2_2", "sky130_fd_sc_hd__xor2_1")], corners=CORNERS, kit_path=kit_path)


def test_main_missing_lib(tmp_path, capsys):
    assert compare.main(["--lib", str(tmp_path), "--no-kit-bench", "--out", str(tmp_path / "x.md")]) == 2
    err = capsys.readouterr().err
    assert "compare: ERROR" in err and "is missing" in err
    assert not (tmp_path / "x.md").exists()


def _timing(pin, delays_rise, delays_fall, loads):
    """One arc of a made-up cell view: delay tables constant in input transition."""
    slews = [0.01, 0.5]
    tab = lambda ds: (slews, loads, [list(ds), list(ds)])
    return {"output": "X", "pin": pin, "when": "", "sense": "positive_unate",
            "tables": {"cell_rise": tab(delays_rise), "cell_fall": tab(delays_fall)}}


def test_worst_over_the_kits_load_axis():
    kit_loads = [0.001, 0.01, 0.1]
    kit = {"timing": [_timing("A", [1, 2, 4], [1, 1, 1], kit_loads), _timing("B", [1, 1, 1], [1, 3, 2], kit_loads)]}
    # ours reaches the first two of the kit's loads only; at 0.01 pF its slowest edge (B fall) is
    # 1 + 6 * 9/19 against the kit's 3, at 0.001 pF 1 against 1
    ours = {"timing": [_timing("A", [1, 2], [1, 1], [0.001, 0.02]), _timing("B", [1, 1], [1, 7], [0.001, 0.02])]}
    r = compare.worst_over_load(ours, kit)
    assert (r["n"], r["of"]) == (2, 3)
    assert r["worst"] == pytest.approx((1 + 6 * 9 / 19) / 3)
    ours["timing"][1]["tables"]["cell_fall"] = ([0.01, 0.5], [0.001, 0.02], [[1, 2], [1, 2]])
    assert compare.worst_over_load(ours, kit)["worst"] == pytest.approx(1.0)
