"""Damage on copies of the REAL exs_hd__pg_1 (build/gds), made in tmp_path: each flow must catch its damage,
and the same flow must pass the undamaged copy, so a pass here is not a flow that never fails."""
from concurrent.futures import ThreadPoolExecutor

import klayout.db as db
import pytest

from exs import arrays, build, describe, drc, generate, paths, rules, sim
from exs.extract import extract
from exs.lvs import lvs

PG = "exs_hd__pg_1"
TT = "tt_027C_1v80"
CUT = 60  # dbu a minimum gap shrinks by



@pytest.fixture(scope="session")
def R():
    return rules.load()


@pytest.fixture(scope="session")
def real_gds(R):
    """build/gds/exs_hd__pg_1.gds, built from its description if it is missing."""
    if not paths.gds(PG).is_file():
        build.build(PG, R)
    arrays.require_cell(paths.gds(PG), PG)
    return paths.gds(PG)


@pytest.fixture(scope="session")
def drawer(R):
    """The generator's placement and point resolver for pg_1: where the damage goes is found from these."""
    return generate.Drawer(describe.load(PG), R)


def copy(real_gds):
    return arrays.load_cell(real_gds, PG)


def layer_of(cell: db.Cell, R, name: str) -> int:
    return cell.layout().layer(*R.layer(name))


def merged(cell: db.Cell, R, name: str) -> db.Region:
    return db.Region(cell.begin_shapes_rec(layer_of(cell, R, name))).merged()


def write(ly: db.Layout, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(path))
    return path


def parallel(*jobs):
    """Run (fn, args...) jobs side by side (each is an external tool), results in order."""
    with ThreadPoolExecutor(len(jobs)) as pool:
        futures = [pool.submit(fn, *args) for fn, *args in jobs]
        return [f.result() for f in futures]


def route(drawer, net: str, layer: str):
    rs = [r for r in drawer.c.routes if r.net == net and r.layer == layer]
    assert len(rs) == 1, (net, layer)
    return rs[0]


# ------------------------------------------------------------------ (a) spacing cut below its rule


def narrow_gap(cell: db.Cell, R, layer: str, rule: str) -> db.Box:
    """Grow one shape of a pair at exactly the rule's minimum space so the gap is CUT short of it."""
    space = R.r(rule)
    region = merged(cell, R, layer)
    for ep in region.space_check(space + 1, False, db.Metrics.Projection).each():
        a, b = ep.first, ep.second
        if a.dx() == 0 and b.dx() == 0 and abs(a.x1 - b.x1) == space:
            lo = max(min(a.y1, a.y2), min(b.y1, b.y2))
            hi = min(max(a.y1, a.y2), max(b.y1, b.y2))
            if hi - lo >= space:
                step = CUT if b.x1 > a.x1 else -CUT
                box = db.Box(min(a.x1, a.x1 + step), lo, max(a.x1, a.x1 + step), hi)
                cell.shapes(layer_of(cell, R, layer)).insert(box)
                return box
    raise AssertionError(f"no vertical minimum-space pair on {layer} in {cell.name}")


@pytest.fixture(scope="module")
def spacing_runs(real_gds, R, tmp_path_factory):
    d = tmp_path_factory.mktemp("spacing")
    clean = arrays.wrap(PG, real_gds, d / "clean" / "wrap.gds")
    ly, cell = copy(real_gds)
    before = merged(cell, R, "li1")
    box = narrow_gap(cell, R, "li1", "li.3")
    after = merged(cell, R, "li1")
    bad = arrays.wrap(PG, write(ly, d / "bad" / f"{PG}.gds"), d / "bad" / "wrap.gds")
    top = f"{PG}_wrap"
    runs = parallel((drc.magic_drc, clean, top, d / "clean" / "magic"),
                    (drc.klayout_drc, clean, top, d / "clean" / "klayout"),
                    (drc.magic_drc, bad, top, d / "bad" / "magic"),
                    (drc.klayout_drc, bad, top, d / "bad" / "klayout"))
    return {"clean": runs[:2], "bad": runs[2:], "box": box, "before": before, "after": after}


def test_spacing_damage_is_one_grown_shape(spacing_runs, R):
    """The added box joins an existing li1 shape (no new island) and leaves a gap below li.3."""
    before, after, box = spacing_runs["before"], spacing_runs["after"], spacing_runs["box"]
    assert box.width() == CUT and box.height() >= R.r("li.3")
    assert after.count() == before.count()
    assert before.space_check(R.r("li.3")).is_empty()
    gaps = after.space_check(R.r("li.3"))
    assert not gaps.is_empty()
    assert all(ep.distance() == R.r("li.3") - CUT for ep in gaps.each())


def test_undamaged_wrap_is_clean_in_both_decks(spacing_runs):
    for r in spacing_runs["clean"]:
        assert r == {"total": 0, "rules": {}}


def test_spacing_damage_caught_by_both_decks(spacing_runs):
    magic, klayout = spacing_runs["bad"]
    for name, r in (("magic", magic), ("klayout", klayout)):
        assert r["total"] > 0 and r["rules"].get("li.3", 0) > 0, (name, r)


# ------------------------------------------------------------------ (b) the only contact of a node removed


def only_contact(cell: db.Cell, R, contact: str, below: str, at: tuple[int, int]) -> db.Shape:
    """The contact shape at point `at`, asserted to be the only contact on its `below` shape."""
    li = layer_of(cell, R, contact)
    p = db.Point(*at)
    hit = [s for s in cell.shapes(li).each() if s.bbox().contains(p)]
    assert len(hit) == 1, (contact, at)
    pad = [q for q in merged(cell, R, below).each() if q.bbox().contains(p) and q.inside(p)]
    assert len(pad) == 1, (below, at)
    on_pad = db.Region(cell.begin_shapes_rec(li)).interacting(db.Region(pad[0]))
    assert on_pad.count() == 1, f"{below} under {contact} at {at} has {on_pad.count()} contacts"
    return hit[0]


def contact_a_mcon(drawer, cell, R):
    """First mcon of the A met1 route: the only mcon on the li1 of the NAND's A contact."""
    return only_contact(cell, R, "mcon", "li1", drawer.point(route(drawer, "A", "met1").mcon[0]))


def contact_xn_gate_licon(drawer, cell, R):
    """The licon of the P inverter's gate (net xn): the only contact to its poly."""
    g = drawer.pl.gate_net.index("xn")
    return only_contact(cell, R, "licon", "poly", drawer.point(f"g{g}"))


CONTACTS = {"a_mcon": (contact_a_mcon, "mcon"), "xn_gate_licon": (contact_xn_gate_licon, "licon")}


@pytest.fixture(scope="module")
def clean_lvs(real_gds, tmp_path_factory):
    d = tmp_path_factory.mktemp("clean_lvs")
    cdl = paths.CDL / f"{PG}.cdl"
    return lvs(PG, extract(PG, "lvs", gds=real_gds, cdl=cdl, workdir=d / "ext"), cdl, workdir=d)


def test_undamaged_copy_passes_lvs(clean_lvs):
    assert clean_lvs["pass"], clean_lvs["reasons"]


@pytest.mark.parametrize("which", sorted(CONTACTS))
def test_only_contact_removed_fails_lvs(which, real_gds, drawer, R, tmp_path):
    find, layer = CONTACTS[which]
    ly, cell = copy(real_gds)
    n = cell.shapes(layer_of(cell, R, layer)).size()
    cell.shapes(layer_of(cell, R, layer)).erase(find(drawer, cell, R))
    assert cell.shapes(layer_of(cell, R, layer)).size() == n - 1
    gds = write(ly, tmp_path / f"{PG}.gds")
    cdl = paths.CDL / f"{PG}.cdl"
    v = lvs(PG, extract(PG, "lvs", gds=gds, cdl=cdl, workdir=tmp_path / "ext"), cdl, workdir=tmp_path)
    assert not v["pass"]
    assert any("final result" in r for r in v["reasons"]), v["reasons"]


# ------------------------------------------------------------------ (c) an inner node cut


def cut_xn(drawer, cell: db.Cell, R) -> db.Box:
    """Cut the xn li1 wire that ends on the P inverter's gate contact (it comes from the OAI's pfet drains):
    a gap of li.3 across its vertical leg, midway between the gate contact and the wire's corner above it."""
    g = f"g{drawer.pl.gate_net.index('xn')}"
    rs = [r for r in drawer.c.routes if r.net == "xn" and r.layer == "li1" and g in r.path]
    assert len(rs) == 1, rs
    r = rs[0]
    gx, gy = drawer.point(g)
    corner = [drawer.point(p) for p in r.path if p.startswith(f"{g}@")]
    bend = min((xy for xy in corner if xy[1] != gy), key=lambda xy: abs(gy - xy[1]))
    assert bend[0] == gx
    y = (gy + bend[1]) // 2
    gap, half = R.r("li.3"), R.r("li.1") // 2 + R.r("li.3")
    box = db.Box(gx - half, y - gap // 2, gx + half, y + gap // 2)
    layer = layer_of(cell, R, "li1")
    li1 = merged(cell, R, "li1")
    touched = li1.interacting(db.Region(box))
    assert touched.count() == 1, "the cut must cross the xn wire only"
    assert (db.Region(box) - li1).area() > 0, "the cut must reach past both sides of the wire"
    rest = li1 - db.Region(box)
    cell.shapes(layer).clear()
    cell.shapes(layer).insert(rest)
    return box


@pytest.fixture(scope="module")
def cut_runs(real_gds, drawer, R, tmp_path_factory):
    d = tmp_path_factory.mktemp("cut")
    ly, cell = copy(real_gds)
    before = merged(cell, R, "li1")
    cut_xn(drawer, cell, R)
    after = merged(cell, R, "li1")
    gds = write(ly, d / "bad" / f"{PG}.gds")
    cdl = paths.CDL / f"{PG}.cdl"
    bad_lvs_spice, bad_rc, good_rc = parallel(
        (extract, PG, "lvs", gds, cdl, None, d / "bad" / "ext"),
        (extract, PG, "rc", gds, cdl, None, d / "bad" / "ext"),
        (extract, PG, "rc", real_gds, cdl, None, d / "good" / "ext"))
    verdict, bad_sim, good_sim = parallel(
        (lvs, PG, bad_lvs_spice, cdl, d / "bad" / "lvs"),
        (sim.simulate, PG, bad_rc, TT, sim.LOAD_FF, sim.SLEW_PS, None, None, d / "bad" / "sim"),
        (sim.simulate, PG, good_rc, TT, sim.LOAD_FF, sim.SLEW_PS, None, None, d / "good" / "sim"))
    return {"before": before, "after": after, "lvs": verdict, "bad_sim": bad_sim, "good_sim": good_sim,
            "licon": merged(cell, R, "licon")}


def test_cut_splits_one_wire_in_two(cut_runs):
    before, after, licon = cut_runs["before"], cut_runs["after"], cut_runs["licon"]
    assert after.count() == before.count() + 1
    old = {str(p) for p in before.each()}
    new = [p for p in after.each() if str(p) not in old]
    assert len(new) == 2
    for p in new:   # both halves still hold contacts: the node is cut, not a dangling stub removed
        assert licon.interacting(db.Region(p)).count() >= 1


def test_cut_fails_lvs(cut_runs):
    v = cut_runs["lvs"]
    assert not v["pass"]
    assert any("final result" in r for r in v["reasons"]), v["reasons"]


def test_undamaged_copy_passes_simulation(cut_runs):
    r = cut_runs["good_sim"]
    assert r["pass"] and all(v["pass"] for v in r["vectors"])


def assert_only_output_wrong(r: dict, wrong_out: str, right_out: str) -> None:
    """A failed simulation in which every failing vector has wrong_out off its rail and right_out is
    right in every vector."""
    assert not r["pass"]
    vdd, tol = r["corner"]["vdd"], r["level_tol"]
    wrong = [v for v in r["vectors"] if not v["pass"]]
    assert wrong
    for v in r["vectors"]:
        assert abs(v["levels"][right_out] - vdd * v["expected"][right_out]) <= tol * vdd
    assert all(abs(v["levels"][wrong_out] - vdd * v["expected"][wrong_out]) > tol * vdd for v in wrong)


def test_cut_fails_simulation(cut_runs):
    # the cut floats the P inverter's gate: P is wrong, G (which never sees xn) stays right
    assert_only_output_wrong(cut_runs["bad_sim"], "P", "G")
