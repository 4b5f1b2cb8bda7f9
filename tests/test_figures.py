"""The one list of figures not yet met (reports/open_figures.md), no release while it holds a row, and
nothing skipped: a generated list equal to the committed one, damaged inputs each caught."""
import os
import re
import shutil
import subprocess
import sys

import pytest

from exs import figures, paths

CASES = paths.ROOT / "tests" / "cases"


@pytest.fixture
def root(tmp_path):
    r = tmp_path / "root"
    shutil.copytree(CASES / "figures" / "root", r)
    (r / "rules").mkdir()
    shutil.copy(paths.RULES, r / "rules")
    return r


def test_committed_list_is_current():
    assert figures.LIST.read_text() == figures.render(figures.measure()), "reports/open_figures.md is stale"


def test_met_and_open_figures(root):
    got = {(f.item, f.what): f for f in figures.measure(root, root / "goals.toml")}
    assert len(got) == 8
    assert not got["exs_hd__met_1", "width"].open and got["exs_hd__met_1", "width"].measured == "8 sites"
    assert got["exs_hd__wide_1", "width"].open and got["exs_hd__wide_1", "width"].measured == "10 sites"
    assert got["exs_hd__absent_1", "width"].measured.startswith("not measured: no cell exs_hd__absent_1")
    fast, slow = got["exs_hd__fast_1", "worst evaluate delay"], got["exs_hd__slow_1", "worst evaluate delay"]
    assert not fast.open and fast.measured == "0.85 x a21o_1" and "ss_125C_1v60" in fast.where
    assert slow.open and slow.measured == "0.95 x a21o_1" and "tt_027C_1v80" in slow.where
    assert got["2 cores", "make test"].open and got["2 cores", "make test"].measured == "31.5 min"
    assert got["domino", "eval delay"].measured.startswith("not measured: domino measured on reports/ks16.md's "
                                                            "schematic netlists only")
    oe = got["odd/even", "eval delay"]
    assert not oe.open and oe.measured == "0.48 x hd-only" and "ss_125C_1v60" in oe.where
    text = figures.render(list(got.values()))
    assert figures.open_rows(text) == 5 and "5 open of 8" in text
    assert "exs_hd__met_1" not in text and "exs_hd__fast_1" not in text


def test_a_met_figure_leaves_the_list(root):
    readme = root / "README.md"
    readme.write_text(readme.read_text().replace("**31 min 30 s**", "**29 min 59 s**"))
    f = [f for f in figures.measure(root, root / "goals.toml") if f.item == "2 cores"]
    assert not f[0].open


def test_empty_list_says_so():
    text = figures.render([])
    assert figures.open_rows(text) == 0 and "every stated figure is met" in text


@pytest.mark.parametrize("case, message", [("goals_unknown_reader.toml", "unknown reader 'guess'"),
                                           ("goals_no_max.toml", "needs 'max'"),
                                           ("absent.toml", "No such file")])
def test_malformed_goals(case, message):
    with pytest.raises(figures.GoalError, match=message):
        figures.load(CASES / "figures" / case)


def _git(repo, *args):
    subprocess.run(["git", "-C", str(repo), "-c", "user.name=t", "-c", "user.email=t@t", *args],
                   check=True, capture_output=True)


def test_no_tag_on_a_commit_with_open_figures(tmp_path):
    repo = tmp_path / "repo"
    (repo / "reports").mkdir(parents=True)
    _git(repo, "init", "-q")
    (repo / "reports" / "open_figures.md").write_text(figures.render([]))
    _git(repo, "add", ".")
    _git(repo, "commit", "-qm", "met")
    _git(repo, "tag", "v1.0")
    assert figures.tags_with_open_figures(repo) == []
    open_one = figures.Figure(9, "exs_hd__xor2_1", "width", "<= 8 sites", "10 sites", "lef", "make lef", True)
    (repo / "reports" / "open_figures.md").write_text(figures.render([open_one]))
    _git(repo, "commit", "-qam", "open")
    _git(repo, "tag", "v1.1")
    assert figures.tags_with_open_figures(repo) == ["v1.1"]


def test_this_repo_has_no_tag_with_open_figures():
    assert figures.tags_with_open_figures(paths.ROOT) == []


SKIP = re.compile(r"pytest\.skip|\.xfail\b|skipif|importorskip")
DESELECT = re.compile(r"(?i)pytest\S*(?:\s+\S+)*?\s+(?:-k|-m(?!\s+pytest\b)|--deselect)\s")


def test_no_skip_in_the_sources():
    sources = [p for p in [*(paths.ROOT / "tests").glob("*.py"), *(paths.ROOT / "exs").rglob("*.py")]
               if p.name != "test_figures.py"]
    found = [f"{p.relative_to(paths.ROOT)}:{i}" for p in sources
             for i, line in enumerate(p.read_text().splitlines(), 1) if SKIP.search(line)]
    found += [f"{p.relative_to(paths.ROOT)}:{i}" for p in (paths.ROOT / "Makefile", paths.ROOT / ".ci" / "run")
              for i, line in enumerate(p.read_text().splitlines(), 1) if DESELECT.search(line)]
    assert not found, f"skip, xfail or deselection in {found}"


def test_the_source_scan_catches_each_form():
    assert all(SKIP.search(s) for s in ("pytest.skip('x')", "@pytest.mark.xfail", "pytest.mark.skipif(1)",
                                        "pytest.importorskip('numpy')"))
    assert all(DESELECT.search(s) for s in ("\t$(PYTEST) -m drc tests", "pytest -k pg tests",
                                            "pytest --deselect tests/test_proof.py::x"))
    assert not any(DESELECT.search(s) for s in ("\t$(PYTEST) tests/test_proof.py::test_drc_clean",
                                                 "PYTEST := $(PY) -m pytest"))


# damaged runs, written at test time: one test passes and the other is skipped, xfailed or deselected
PASSES = "def test_passes():\n    assert 1 + 1 == 2\n\n\n"
RUNS = {"skipped": (PASSES + "def test_other():\n    import pytest\n    pytest.skip('must fail the run')\n", []),
        "xfailed": (PASSES + "import pytest\n\n\n@pytest.mark.xfail(reason='must fail the run')\n"
                             "def test_other():\n    assert 1 + 1 == 3\n", []),
        "deselected": (PASSES + "def test_other():\n    assert True\n", ["--deselect", "test_case.py::test_other"])}


@pytest.mark.parametrize("kind", RUNS)
def test_a_skipped_test_fails_the_run(kind, tmp_path):
    body, args = RUNS[kind]
    (tmp_path / "test_case.py").write_text(body)
    shutil.copy(paths.ROOT / "tests" / "conftest.py", tmp_path)       # the hook under test, as the suite has it
    proc = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "test_case.py", *args],
                          cwd=tmp_path, capture_output=True, text=True,
                          env=dict(os.environ, PYTHONPATH=str(paths.ROOT)))
    assert proc.returncode == 1, proc.stdout
    assert "1 passed" in proc.stdout and f"1 {kind}" in proc.stdout, proc.stdout
    assert "no test may be skipped, xfailed or deselected" in proc.stdout
