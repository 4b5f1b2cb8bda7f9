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
