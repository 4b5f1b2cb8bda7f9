"""Synthesis with our libraries added as the README says (exs.synth): ORFS's sky130hd `make synth` of
exs/synth/arith.v completes in the default (abc) and the abc9 path with nothing but the README snippet;
ABC reads every static cell of ours and skips exactly the dynamic ones (dont_use); the committed
reports/synth.md is what `python -m exs.synth` writes now. Damaged inputs: a Liberty whose static cells
carry `dont_use : false` (ABC skips them: caught), one whose dynamic cells lost their state model (the
abc9 path stops: caught), a README without the snippet."""
import re
import shutil
from pathlib import Path

import pytest

from exs import describe, lef, liberty, paths, tools
from exs.synth import flow, report

LIB = liberty.lib_path("tt_025C_1v80")
STATIC = report.static_cells()
DYNAMIC = [c for c in describe.all_cells() if c not in STATIC]


def _root(tmp: Path, text: str) -> Path:
    """A stand-in for this checkout (EXS) whose lib/ holds text as the tt Liberty, lef/ our LEF."""
    (tmp / "lib").mkdir(parents=True)
    (tmp / "lef").mkdir()
    (tmp / "lib" / LIB.name).write_text(text)
    shutil.copy(lef.REPO_LEF, tmp / "lef" / lef.REPO_LEF.name)
    return tmp


def abc_problems(read: dict) -> list[str]:
    """ABC must read every static cell of ours and skip exactly the dynamic ones, for dont_use."""
    out = []
    if read["cells"] != len(STATIC):
        out.append(f"ABC reads {read['cells']} cells, expected the {len(STATIC)} static ones")
    if sorted(read["skipped"]) != sorted(DYNAMIC) or read["dont_use"] != len(DYNAMIC):
        out.append(f"ABC skips {read['skipped']}, expected the dynamic cells {DYNAMIC} for dont_use")
    return out


def test_readme_holds_the_snippet():
    text = (paths.ROOT / "README.md").read_text()
    section = text[text.index("## Using the library in OpenROAD-flow-scripts"):]
    assert "```make\n" + flow.SNIPPET + "```" in section


def test_readme_check_catches_a_changed_snippet():
    text = (paths.ROOT / "README.md").read_text().replace("ADDITIONAL_LIBS = $(EXS)", "ADDITIONAL_LIBS = $(EXS)/x")
    assert "```make\n" + flow.SNIPPET + "```" not in text


def test_abc_reads_the_static_cells(tmp_path):
    assert STATIC and DYNAMIC
    assert abc_problems(report.abc_reads(LIB, tmp_path)) == []


def test_abc_check_catches_dont_use_false(tmp_path):
    text = LIB.read_text()
    bad = re.sub(r'(    cell \("exs_hd__(?:pg|xor2|xnor2|sum)\w*"\) \{\n)', r"\1        dont_use : false;\n", text)
    assert bad != text
    (tmp_path / "bad.lib").write_text(bad)
    problems = abc_problems(report.abc_reads(tmp_path / "bad.lib", tmp_path))
    assert problems and "exs_hd__xor2_1" in problems[-1], problems


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    return report.runs(paths.ROOT, tmp_path_factory.mktemp("synth"))


@pytest.mark.parametrize("run", list(flow.RUNS) + ["adder map off", "hd peers off"])
def test_orfs_synthesis_completes(runs, run):
    r = runs[run]
    assert "error" not in r, r.get("error")
    assert r["area"] > 0 and r["arrival_ns"] > 0 and sum(r["cells"].values()) > 20, r


def test_abc9_path_catches_a_missing_state_model(tmp_path):
    """The dynamic cells without statetable, internal node pins and state_function (function-less
    outputs, as the issue found them): Yosys makes them abc9 boxes without timing and the abc9 path stops."""
    text = LIB.read_text()
    bad = re.sub(r'\n        statetable \([^)]*\) \{\n[^}]*\}', "", text)
    bad = re.sub(r'\n        pin \("I\w+"\) \{\n            direction : "internal";\n[^}]*\}', "", bad)
    bad = re.sub(r'\n            state_function : "\w+";', "", bad)
    assert bad != text and not re.search(r"statetable|\"internal\"|state_function", bad)
    with pytest.raises(tools.ToolError, match="abc9_box"):
        flow.synth(tmp_path / "run", _root(tmp_path / "exs", bad), flags=flow.RUNS["abc9"])


def test_committed_report_is_current(runs):
    data = report.gather(progress=lambda s: None, measured=runs)
    committed = report.OUT.read_text()
    assert committed == report.render(data), "reports/synth.md is stale: run `make synth`"
