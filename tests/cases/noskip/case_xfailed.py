"""Run alone by tests/test_figures.py: an xfailed test; the run must fail."""
import pytest


@pytest.mark.xfail(reason="an xfailed test must fail the run")
def test_xfailed():
    assert 1 + 1 == 3
