"""Shared fixtures: every described cell is rebuilt once per session from its description."""
import pytest

from exs import build, describe, rules

CELLS = describe.all_cells()


@pytest.fixture(scope="session")
def built():
    R = rules.load()
    for name in CELLS:
        build.build(name, R)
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
