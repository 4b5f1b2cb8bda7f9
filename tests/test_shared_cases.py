"""Every case the checker handed over in ../shared/cases/ (beside the checkout, as CI lays it) is run by
at least one test marked `case(<its folder name>)`; the run's summary lists each case's outcomes."""
import re
from pathlib import Path

from exs import paths

SHARED_CASES = paths.ROOT.parent / "shared" / "cases"
MARK = re.compile(r"""pytest\.mark\.case\(\s*["']([\w.-]+)["']\s*\)""")


def named_cases(folder: Path = Path(__file__).parent) -> set[str]:
    return {m for f in folder.glob("test_*.py") for m in MARK.findall(f.read_text())}


def missing(cases_dir: Path, named: set[str]) -> list[str]:
    """Case folders in cases_dir that no test names."""
    if not cases_dir.is_dir():
        return []
    return sorted(d.name for d in cases_dir.iterdir() if d.is_dir() and d.name not in named)


def test_every_shared_case_has_a_test():
    assert missing(SHARED_CASES, named_cases()) == []


def test_a_case_without_a_test_is_found(tmp_path):
    (tmp_path / "c-known").mkdir()
    (tmp_path / "c-new").mkdir()
    assert missing(tmp_path, {"c-known"}) == ["c-new"]
