"""exs.report renders reports/cells.md from build/ results: tried on hand-written results in
tests/cases/report/ (no tool or kit needed), and a missing result names the make target to run."""
import shutil
from pathlib import Path

import klayout.db as db
import pytest

from exs import report, rules

CASES = Path(__file__).parent / "cases" / "report"
CELL = "exs_hd__tst_1"


def draw_gds(path: Path, cell: str, sites: int) -> None:
    """A GDS holding only the areaid_sc box of cell: sites wide, one row high."""
    R = rules.load()
    ly = db.Layout()
    ly.dbu = R.dbu
    top = ly.create_cell(cell)
    top.shapes(ly.layer(*R.layer("areaid_sc"))).insert(db.Box(0, 0, sites * R.t("site"), R.t("height")))
    path.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(path))


@pytest.fixture
def build(tmp_path):
    b = tmp_path / "build"
    shutil.copytree(CASES / "results", b)
    # the kit cell's results are kept under a neutral name in the repo and take its name here
    (b / "kit" / "KITCELL.json").rename(b / "kit" / f"{report.KIT_CELL}.json")
    (b / "sim" / "KITCELL").rename(b / "sim" / report.KIT_CELL)
    draw_gds(b / "gds" / f"{CELL}.gds", CELL, 6)
    return b


def render(build):
    return report.render(report.gather([CELL], build=build, cdl_dir=CASES / "cdl"))


def row(text, first_cell):
    lines = [ln for ln in text.splitlines() if ln.startswith(f"| {first_cell} ")]
    assert len(lines) == 1, f"expected one row starting {first_cell!r}, got {lines}"
    return [c.strip() for c in lines[0].strip("|").split("|")]


def test_summary_row_holds_size_drc_lvs(build):
    size = render(build).split("## Size")[1].split("\n## ")[0]
    cols = row(size, CELL)
    # width 6 sites * 0.46, area * 2.72; 5 transistors (one has m=2); DRC per run; LVS fails on ports
    assert cols[:5] == [CELL, "2.76", "6", "7.5072", "5"]
    assert cols[5:10] == ["0", "3", "0", "0", "7"]
    assert cols[10:13] == ["FAIL", "DIFFER", "2/2"]
    kit = row(size, report.KIT_CELL)
    assert kit[:5] == [report.KIT_CELL, "4.60", "10", "12.5120", "14"]


def test_header_states_conditions_and_netlists(build):
    text = render(build)
    assert "input slew 100.0 ps" in text and "load 5.00 fF" in text
    assert "Corners: tt_027C_1v80, ss_n40C_1v60." in text
    assert "port order differs" in text
    assert text.count("Magic-extracted from layout, with R and C ('rc')") == 2
    assert "same footing" in text and "do not compare" not in text
    assert render(build) == text  # deterministic


def test_arcs_and_worst_delays_side_by_side(build):
    text = render(build)
    assert row(text, "A↑ → G↑ (B=1)")[1:] == ["111 / 41", "150 / 61", "333 / 83", "400 / 101"]
    assert row(text, "B↓ → P↓ (A=0)")[1:] == ["223 / 52", "300 / 71", "444 / 94", "555 / 111"]
    # worst per output: ours, kit, ours/kit per corner
    assert row(text, "G")[1:] == ["111", "150", "0.74", "333", "400", "0.83"]
    assert row(text, "P")[1:] == ["223", "300", "0.74", "444", "555", "0.80"]


def test_kit_from_spice_netlist_is_flagged(build):
    for f in (build / "sim" / report.KIT_CELL).glob("*.json"):
        f.write_text(f.read_text().replace(
            "build/extract/sky130_fd_sc_hd__ha_1/sky130_fd_sc_hd__ha_1_rc.spice", "/pdk/sky130_fd_sc_hd.spice"))
    text = render(build)
    assert "kit spice netlist, no parasitics" in text
    assert "do not compare on the same footing" in text


@pytest.mark.parametrize("rel, target", [
    (f"drc/{CELL}/drc.json", "make drc"),
    (f"lvs/{CELL}/lvs.json", "make lvs"),
    (f"gds/{CELL}.gds", "make build"),
    (f"kit/{report.KIT_CELL}.json", "make report"),
    (f"sim/{report.KIT_CELL}/ss_n40C_1v60.json", "make report"),
])
def test_missing_input_names_file_and_target(build, rel, target):
    (build / rel).unlink()
    with pytest.raises(report.ReportError) as e:
        render(build)
    assert Path(rel).name in str(e.value) and target in str(e.value)


def test_missing_sim_names_sim_target(build):
    shutil.rmtree(build / "sim" / CELL)
    with pytest.raises(report.ReportError, match=rf"{CELL}: .*<corner>.json is missing: run `make sim`"):
        render(build)


def test_slew_mismatch_is_refused(build):
    f = build / "sim" / report.KIT_CELL / "tt_027C_1v80.json"
    f.write_text(f.read_text().replace('"slew_ps": 100.0', '"slew_ps": 50.0'))
    with pytest.raises(report.ReportError, match="disagree"):
        render(build)
