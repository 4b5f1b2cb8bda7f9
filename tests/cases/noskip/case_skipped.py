"""Run alone by tests/test_figures.py: one test passes, one is skipped; the run must fail."""
import pytest


def test_passes():
    assert 1 + 1 == 2


def test_skipped():
    pytest.skip("a skipped test must fail the run")
