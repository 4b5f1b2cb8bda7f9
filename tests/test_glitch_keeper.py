"""The checker's case c-glitch-keeper: exs_hd__dot_dom_1 with its G keeper at 2 x 0.42 um instead of 2 x 0.46
(the second stack's wp in a copy of the description, XKG0 and XKG1 in a copy of the CDL), rebuilt, DRC and LVS
clean, Magic R+C extracted. The landing glitch check of tests/test_margins.py (0.6 VDD, 600 ps on GI, GJ, PI,
PJ) must fail it at ff 125 C, where the glitch margin binds, and pass the landed cell there: a simulated pair
on both sides of the 0.1 VDD limit. At the CI corners the same glitch barely moves G, so a check run only
there passed this keeper (issue 17)."""
import re

import pytest

from exs import arrays, describe, drc, extract, generate, lvs, margin, paths, rules, sim
from test_damage import parallel
from test_margins import REPORT, landing_glitch

DOT = "exs_hd__dot_dom_1"
FF = "ff_125C_1v95"
CI = list(sim.CI_CORNERS)


def weaken(toml: str, cdl: str) -> tuple[str, str]:
    """The case's edit: the stacked G keeper from 2 x 0.46 to 2 x 0.42 in the description and the CDL."""
    toml, n = re.subn(r"^wp = \[0\.84, 0\.46, 0\.46\]", "wp = [0.84, 0.42, 0.42]", toml, flags=re.M)
    cdl, k = re.subn(r"^(XKG[01] .* w=)0\.46\b", r"\g<1>0.42", cdl, flags=re.M)
    assert (n, k) == (1, 2), "the landed G keeper is no longer 2 x 0.46: re-state the case"
    return toml, cdl


@pytest.fixture(scope="module")
def weak(built, tmp_path_factory):
    d = tmp_path_factory.mktemp("glitch_keeper")
    toml, cdl = (paths.CELLS / f"{DOT}.toml").read_text(), (paths.CDL / f"{DOT}.cdl").read_text()
    wtoml, wcdl = weaken(toml, cdl)
    (d / "cells").mkdir()
    (d / "cells" / f"{DOT}.toml").write_text(wtoml)
    cdl_path = d / f"{DOT}.cdl"
    cdl_path.write_text(wcdl)
    gds = d / f"{DOT}.gds"
    generate.generate(describe.load(DOT, d / "cells"), rules.load()).write(str(gds))
    wrapped = arrays.wrap(DOT, gds, d / "drc" / f"{DOT}_wrap.gds")        # between two kit taps, as the proof
    rc, sp, magic = parallel((extract.extract, DOT, "rc", gds, cdl_path, None, d / "ext"),
                             (extract.extract, DOT, "lvs", gds, cdl_path, None, d / "ext"),
                             (drc.magic_drc, wrapped, f"{DOT}_wrap", d / "drc"))
    changed = [(a, b) for x, y in ((toml, wtoml), (cdl, wcdl)) for a, b in zip(x.splitlines(), y.splitlines()) if a != b]
    return {"cell": margin.Cell(DOT, "domino", rc), "lvs": lvs.lvs(DOT, sp, cdl_path, d / "lvs"), "drc": magic,
            "changed": changed, "work": d}


def g_at_limit(rows: list[dict], corner: str) -> float:
    """The highest G level (/ VDD) over the glitch cases at GLITCH_OK."""
    return max(r["out_max"] for r in rows if r["peak"] == margin.GLITCH_OK and r["output"] == "G") / sim.CORNERS[corner].vdd


def test_weak_copy_is_a_clean_cell(weak):
    """Only the keeper widths differ (one description line, two CDL lines); the copy is DRC clean and
    matches its CDL, so what fails below is the keeper's strength."""
    assert len(weak["changed"]) == 3 and all("0.42" in b for _, b in weak["changed"])
    assert weak["drc"]["total"] == 0, weak["drc"]
    assert weak["lvs"]["pass"], weak["lvs"]["reasons"]


@pytest.mark.case("c-glitch-keeper")
def test_weak_keeper_fails_the_glitch_where_it_binds(weak):
    """ff 125 C: the weak keeper lets G rise past 0.1 VDD (the checker: 0.112) and the landing check fails,
    also against the committed report; the landed keeper stays under (0.084) and passes."""
    rows, v = landing_glitch(weak["cell"], FF, weak["work"] / "glitch" / FF)
    landed = margin.Cell(DOT, "domino", extract.extract(DOT, "rc", cdl=paths.CDL / f"{DOT}.cdl"))
    lrows, lv = landing_glitch(landed, FF, paths.build_dir("margin_test", DOT) / "case_landed" / FF)
    weak_g, landed_g = g_at_limit(rows, FF), g_at_limit(lrows, FF)
    assert not v["pass"] and 0.1 < weak_g < 0.13, weak_g
    assert lv["pass"] and 0.07 < landed_g < 0.1, landed_g
    assert margin.report.disagreements(REPORT, DOT, FF, {"glitch": rows})


@pytest.mark.case("c-glitch-keeper")
def test_weak_keeper_passes_at_the_ci_corners(weak):
    """At tt 27 C, ss -40 C and ss 125 C the glitch moves G by a few mV of VDD only (the checker: 0.003, 0.001,
    0.001): the corners where the check cannot fail, the cause of issue 17."""
    res = margin.at_corners(lambda c: landing_glitch(weak["cell"], c, weak["work"] / "glitch" / c), CI)
    for corner, (rows, v) in res.items():
        assert v["pass"] and g_at_limit(rows, corner) < 0.01, (corner, g_at_limit(rows, corner))
