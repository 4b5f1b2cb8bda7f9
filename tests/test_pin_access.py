"""OpenROAD's pin access is the judge (issue 8): every signal pin of every cell, placed in N and FS rows
at every x track phase of the flow, gets access points from the detailed router; a pin boxed in by
foreign met1 (damaged LEF) must fail with DRT-0073."""
import re
from pathlib import Path

import pytest

from exs import lef, rules
from exs.block import pinaccess
from conftest import CELLS

CASES = Path(__file__).parent / "cases"


def test_every_pin_has_access_points(tmp_path):
    r = pinaccess.run(CELLS, lef.REPO_LEF, tmp_path)
    assert r.problems == [], "\n".join(r.problems)
    sigs = sum(len([p for p in m.pins if p not in pinaccess.POWER])
               for m in lef.parse(lef.REPO_LEF.read_text(), lef.db_unit()).values())
    assert r.phases == pinaccess.x_phases() >= 17          # met1 (0.34) and met3 (0.68) against the 0.46 site
    assert r.instances == len(CELLS) * 2 * r.phases
    assert r.pins == sigs * 2 * r.phases
    assert r.unique == 2 * len(CELLS)                       # the router analysed every cell in both orientations


def test_sweep_visits_every_phase():
    sw = pinaccess.sweep(CELLS[:1], lef.REPO_LEF, 34)
    for orient in pinaccess.ORIENTS:
        phases = {ph for c, o, _, ph in sw.instances.values() if o == orient}
        assert phases == set(range(34))


def _box_in(text: str, cell: str, pin: str) -> str:
    """The LEF with an OBS met1 ring (0.14 wide) around the pin's li1 at 0.07 (< m1.2) from any via pad."""
    i, j = text.index(f"MACRO {cell}\n"), text.index(f"END {cell}\n")
    m = text[i:j]
    body = m[m.index(f"  PIN {pin}\n"):m.index(f"  END {pin}\n")]
    rects = [[float(v) for v in r] for r in re.findall(r"RECT ([\d.]+) ([\d.]+) ([\d.]+) ([\d.]+)", body)]
    x0, y0 = min(r[0] for r in rects), min(r[1] for r in rects)
    x1, y1 = max(r[2] for r in rects), max(r[3] for r in rects)
    ring = [(x0 - 0.21, y0 - 0.21, x1 + 0.21, y0 - 0.07), (x0 - 0.21, y1 + 0.07, x1 + 0.21, y1 + 0.21),
            (x0 - 0.21, y0 - 0.21, x0 - 0.07, y1 + 0.21), (x1 + 0.07, y0 - 0.21, x1 + 0.21, y1 + 0.21)]
    obs = "      LAYER met1 ;\n" + "".join(f"        RECT {a:.3f} {b:.3f} {c:.3f} {d:.3f} ;\n" for a, b, c, d in ring)
    if "  OBS\n" in m:
        k = m.index("  OBS\n") + len("  OBS\n")
        return text[:i] + m[:k] + obs + m[k:] + text[j:]
    return text[:i] + m + "  OBS\n" + obs + "  END\n" + text[j:]


def test_a_boxed_in_pin_fails(tmp_path):
    cell = CELLS[0]
    m = lef.parse(lef.REPO_LEF.read_text(), lef.db_unit())[cell]
    # the smallest li1-only pin: a gate pad, whose every via pad the ring comes within m1.2 of
    pin = min((p for p in m.pins if p not in pinaccess.POWER and "met1" not in m.pins[p].ports),
              key=lambda p: m.pins[p].ports["li1"].bbox().area())
    bad = tmp_path / "boxed.lef"
    bad.write_text(_box_in(lef.REPO_LEF.read_text(), cell, pin))
    r = pinaccess.run([cell], bad, tmp_path / "run")
    assert any(p.startswith(f"DRT-0073 {cell}.{pin} ") for p in r.problems), r.problems


def test_the_reported_gpre_u_fails(tmp_path):
    """Issue 8's case (tests/cases/dot_oee_1_gpre_u.lef: dot_oee_1's GPRE as it was, li1 only inside the
    PPRE met1 U and the fg bar) must give DRT-0073 on GPRE, though the library's own model passes it."""
    cell, bad = "exs_hd__dot_oee_1", CASES / "dot_oee_1_gpre_u.lef"
    macro = lef.parse(bad.read_text(), lef.db_unit())[cell]
    assert "met1" not in macro.pins["GPRE"].ports
    assert lef.check_reachable(macro, rules.load()) == []
    r = pinaccess.run([cell], bad, tmp_path / "run")
    assert r.problems and all(p.startswith(f"DRT-0073 {cell}.GPRE ") for p in r.problems), r.problems
