"""Shared fixtures: every described cell is rebuilt once per session from its description.

`make check` spreads the tests over pytest-xdist workers (--dist loadgroup --no-loadscope-reorder).
A test module whose module or session fixtures run tools goes to one worker whole, so each fixture
runs once; the modules in SPLIT hold independent tests and are dealt out test by test. The longest
units go first (FIRST), so the run does not end on one long test. Tool runs of all workers share one
job limit (exs.jobs). The workers of one run build the cells once between them (a lock and a stamp
naming the run); a build writes each GDS beside it and renames it in place.
EXS_TIMES=<file>: each test's phases (start, stop, outcome) are appended there as JSON lines (exs.citimes).
A test marked `case(name)` runs the checker's case ../shared/cases/<name>/; the run ends with one line per
case and its tests' outcomes (tests/test_shared_cases.py checks every case there has such a test)."""
import fcntl
import json
import os

import pytest

from exs import build, describe, paths, rules

CELLS = describe.all_cells()
SPLIT = ("test_proof.py", "test_margins.py", "test_describe.py", "test_rules.py", "test_dynamic.py", "test_bad_input.py",
         "test_report.py", "test_compare.py")
FIRST = ("test_liberty_views.py", "test_ks16_route.py", "test_block.py", "test_proof.py", "test_margins.py", "test_liberty.py", "test_liberty_dynamic.py",
         "test_resim.py")


def _build_all():
    R = rules.load()
    for name in CELLS:
        build.build(name, R)


@pytest.fixture(scope="session")
def built():
    run = os.environ.get("PYTEST_XDIST_TESTRUNUID")
    if run is None:
        _build_all()
        return CELLS
    d = paths.build_dir("gds")
    stamp = d / ".built_by_run"
    with open(d / ".build.lock", "a") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if not (stamp.is_file() and stamp.read_text() == run):
            _build_all()
            tmp = stamp.with_suffix(f".{os.getpid()}")
            tmp.write_text(run)
            tmp.replace(stamp)
    return CELLS


def pytest_sessionfinish(session, exitstatus):
    """Nothing may be skipped: a skipped, xfailed, xpassed or deselected test fails the run (figures not
    yet met live in reports/open_figures.md, never in a skipped test)."""
    rep = session.config.pluginmanager.get_plugin("terminalreporter")
    if rep is None:
        return
    hidden = {k: len(rep.stats[k]) for k in ("skipped", "xfailed", "xpassed", "deselected") if rep.stats.get(k)}
    if hidden:
        rep.write_line(f"FAILED: no test may be skipped, xfailed or deselected: {hidden}", red=True)
        session.exitstatus = pytest.ExitCode.TESTS_FAILED


CASE_OUTCOMES: dict[str, dict[str, int]] = {}


def pytest_collection_modifyitems(config, items):
    for item in items:
        for m in item.iter_markers("case"):
            item.user_properties.append(("case", m.args[0]))
    rank = {m: i for i, m in enumerate(FIRST)}
    items.sort(key=lambda it: rank.get(it.path.name, len(FIRST)))      # stable: the rest keep their order
    if not config.pluginmanager.hasplugin("xdist"):
        return
    for item in items:
        if item.path.name not in SPLIT:
            item.add_marker(pytest.mark.xdist_group(item.path.name))


def pytest_runtest_logreport(report):
    if "PYTEST_XDIST_WORKER" not in os.environ and (report.when == "call" or report.outcome != "passed"):
        for k, v in report.user_properties:
            if k == "case":
                n = CASE_OUTCOMES.setdefault(v, {})
                n[report.outcome] = n.get(report.outcome, 0) + 1
    out = os.environ.get("EXS_TIMES")
    if out and "PYTEST_XDIST_WORKER" not in os.environ:     # the controller (or a run without xdist)
        with open(out, "a") as f:
            f.write(json.dumps({"test": report.nodeid, "when": report.when, "start": report.start,
                                "stop": report.stop, "outcome": report.outcome}) + "\n")


def pytest_terminal_summary(terminalreporter):
    if CASE_OUTCOMES:
        terminalreporter.section("the checker's cases (../shared/cases)")
        for name, n in sorted(CASE_OUTCOMES.items()):
            terminalreporter.write_line(f"{name}: " + ", ".join(f"{v} {k}" for k, v in sorted(n.items())))
