"""The TG XOR is not symmetric in A and B (B is passed to X, A only selects): swapping the two inputs,
in the schematic or on the layout's pin labels, must fail LVS."""
import re

import klayout.db as db
import pytest

from exs import extract, lvs, paths, rules

TG = "exs_hd__xor2tg_1"


@pytest.fixture(scope="module")
def layout_spice(built, tmp_path_factory):
    return extract.extract(TG, "lvs", cdl=paths.CDL / f"{TG}.cdl", workdir=tmp_path_factory.mktemp("tg"))


def swap_ab(line: str) -> str:
    return re.sub(r"\b(A|B)\b", lambda m: "B" if m.group(1) == "A" else "A", line)


def test_real_pair_matches(layout_spice, tmp_path):
    cdl = paths.CDL / f"{TG}.cdl"
    assert lvs.lvs(TG, layout_spice, cdl, workdir=tmp_path)["pass"]


def test_inputs_swapped_in_schematic(layout_spice, tmp_path):
    lines = (paths.CDL / f"{TG}.cdl").read_text().splitlines()
    bad = [swap_ab(ln) if ln.startswith("X") else ln for ln in lines]     # devices only; header kept
    assert bad != lines
    cdl = tmp_path / f"{TG}.cdl"
    cdl.write_text("\n".join(bad) + "\n")
    v = lvs.lvs(TG, layout_spice, cdl, workdir=tmp_path)
    assert not v["pass"] and any("final result" in r or "netgen" in r for r in v["reasons"]), v["reasons"]


def test_inputs_swapped_on_layout(built, tmp_path):
    R = rules.load()
    ly = db.Layout()
    ly.read(str(paths.gds(TG)))
    top = ly.cell(TG)
    texts = top.shapes(ly.layer(*R.layer("li1_label")))
    pins = top.shapes(ly.layer(*R.layer("li1_pin")))
    at = {}
    for s in texts.each():
        if s.text_string in ("A", "B"):
            at[s.text_string] = s
    assert set(at) == {"A", "B"}
    a, b = at["A"].text_trans, at["B"].text_trans
    at["A"].text_trans, at["B"].text_trans = b, a     # each label moves onto the other's pin square
    assert pins.size() >= 2
    gds = tmp_path / f"{TG}.gds"
    ly.write(str(gds))
    cdl = paths.CDL / f"{TG}.cdl"
    spice = extract.extract(TG, "lvs", gds=gds, cdl=cdl, workdir=tmp_path / "ext")
    v = lvs.lvs(TG, spice, cdl, workdir=tmp_path)
    assert not v["pass"], v
