"""The DRC machinery on kit cells copied into tmp_path (nothing is written into the repo)."""
import time

import klayout.db as db
import pytest

from exs import arrays, drc, rules, tools

XOR2 = "sky130_fd_sc_hd__xor2_1"
NAND2 = "sky130_fd_sc_hd__nand2_1"
COPIES = {"kitcopy_xor2": XOR2, "kitcopy_nand2": NAND2}
# layer, min space (dbu), rule name in both decks
DAMAGES = {"li1": ((67, 20), 170, "li.3"), "poly": ((66, 20), 210, "poly.2")}
CUT = 60  # dbu the gap shrinks by


@pytest.fixture(scope="module")
def kitdir(tmp_path_factory):
    d = tmp_path_factory.mktemp("kit")
    for name, src in COPIES.items():
        ly, _ = arrays.load_cell(arrays.kit_gds(), src, name)
        ly.write(str(d / f"{name}.gds"))
    return d


def narrow_gap(cell: db.Cell, layer: tuple[int, int], space: int) -> db.Box:
    """Grow one shape of `layer` into a minimum-space gap between two shapes, leaving space-CUT; return the box."""
    ly = cell.layout()
    region = db.Region(cell.begin_shapes_rec(ly.layer(*layer))).merged()
    pairs = region.space_check(space + 1, False, db.Metrics.Projection)
    for ep in pairs.each():
        a, b = ep.first, ep.second
        if a.dx() == 0 and b.dx() == 0 and abs(a.x1 - b.x1) == space:
            lo, hi = max(min(a.y1, a.y2), min(b.y1, b.y2)), min(max(a.y1, a.y2), max(b.y1, b.y2))
            if hi - lo >= space:
                step = CUT if b.x1 > a.x1 else -CUT
                box = db.Box(min(a.x1, a.x1 + step), lo, max(a.x1, a.x1 + step), hi)
                cell.shapes(ly.layer(*layer)).insert(box)
                return box
    raise AssertionError(f"no vertical minimum gap on {layer} in {cell.name}")


@pytest.fixture(scope="module", params=sorted(DAMAGES))
def damaged(request, kitdir):
    layer, space, rule = DAMAGES[request.param]
    ly, cell = arrays.load_cell(kitdir / "kitcopy_xor2.gds", "kitcopy_xor2")
    box = narrow_gap(cell, layer, space)
    gds = kitdir / f"bad_{request.param}.gds"
    ly.write(str(gds))
    return gds, layer, space, rule, box


def test_damage_is_a_real_gap(damaged):
    """The added box touches one shape (no new island) and leaves a too-small gap to another."""
    gds, layer, space, _, box = damaged
    ly, cell = arrays.load_cell(gds, "kitcopy_xor2")
    region = db.Region(cell.begin_shapes_rec(ly.layer(*layer))).merged()
    _, clean = arrays.load_cell(arrays.kit_gds(), XOR2)
    assert region.count() == db.Region(clean.begin_shapes_rec(clean.layout().layer(*layer))).merged().count()
    assert region.space_check(space).count() > 0
    assert box.width() == CUT


def test_clean_wrap_and_array_pass_both_decks(kitdir, tmp_path):
    wrapped = arrays.wrap("kitcopy_xor2", kitdir / "kitcopy_xor2.gds", tmp_path / "wrap.gds")
    arrayed = arrays.abutment_array(["kitcopy_xor2"], sources={"kitcopy_xor2": kitdir / "kitcopy_xor2.gds"},
                                    out=tmp_path / "array.gds")
    assert drc.magic_drc(wrapped, "kitcopy_xor2_wrap") == {"total": 0, "rules": {}}
    assert drc.magic_drc(arrayed, arrays.ARRAY_TOP) == {"total": 0, "rules": {}}
    assert drc.klayout_drc(wrapped, "kitcopy_xor2_wrap") == {"total": 0, "rules": {}}


def test_lone_cell_fails_latchup_in_magic(kitdir):
    """Without taps Magic must report the latch-up rules that the wrap's taps fix."""
    r = drc.magic_drc(kitdir / "kitcopy_xor2.gds", "kitcopy_xor2")
    assert r["total"] > 0 and {"LU.2", "LU.3"} <= set(r["rules"])


def test_damaged_wrap_is_caught_by_both_decks(damaged, tmp_path):
    gds, _, _, rule, _ = damaged
    wrapped = arrays.wrap("kitcopy_xor2", gds, tmp_path / "wrap.gds")
    for run in (drc.magic_drc, drc.klayout_drc):
        r = run(wrapped, "kitcopy_xor2_wrap", tmp_path / run.__name__)
        assert r["total"] > 0 and r["rules"].get(rule, 0) > 0, (run.__name__, r)


def _rows(gds):
    """Instances of the array top per row: (x, cell name, mirrored), left to right, and the row's y origin."""
    ly = db.Layout()
    ly.read(str(gds))
    rows: dict[float, list] = {}
    for inst in ly.top_cell().each_inst():
        t = inst.dcplx_trans
        assert t.angle == 0 and t.mag == 1
        rows.setdefault(t.disp.y, []).append((t.disp.x, inst.cell.name, t.is_mirror()))
    return ly, {y: sorted(r) for y, r in rows.items()}


def test_array_abuts_every_pair_in_both_orders_and_shares_the_rail(kitdir, tmp_path):
    new = sorted(COPIES)
    out = arrays.abutment_array(new, sources={n: kitdir / f"{n}.gds" for n in new}, out=tmp_path / "a.gds")
    ly, rows = _rows(out)
    assert ly.top_cell().name == arrays.ARRAY_TOP
    assert sorted(rows) == [0.0, 2 * arrays.ROW]
    assert all(not m for _, _, m in rows[0.0]) and all(m for _, _, m in rows[2 * arrays.ROW])
    widths = {c.name: arrays.width(c) for c in ly.each_cell() if c.name != arrays.ARRAY_TOP}
    wanted = {(a, b) for a in new for b in new}
    wanted |= {p for n in new for k in arrays.KIT_CELLS for p in ((n, k), (k, n))}
    for row in rows.values():
        assert row[0][1] == row[-1][1] == arrays.TAP and row[0][0] == 0
        pairs = set()
        for (x, a, _), (x2, b, _) in zip(row, row[1:]):
            assert x2 == pytest.approx(x + widths[a], abs=1e-6), (a, b)
            pairs.add((a, b))
        assert wanted <= pairs, wanted - pairs
        taps = [x for x, n, _ in row if n == arrays.TAP]
        assert max(b - a for a, b in zip(taps, taps[1:])) <= arrays.TAP_SPAN + widths[arrays.TAP]
    # the boundaries tile one 2-row rectangle without overlap: the mirrored row sits on row 0's VPWR edge
    std = db.Region(ly.top_cell().begin_shapes_rec(ly.layer(*arrays.STANDARDC)))
    merged = std.merged()
    assert merged.count() == 1 and merged.is_box() and merged.area() == std.area()
    assert merged.bbox().to_dtype(ly.dbu).height() == pytest.approx(2 * arrays.ROW)

def test_errors_are_clear(kitdir, tmp_path):
    with pytest.raises(tools.ToolError, match="GDS missing"):
        drc.magic_drc(tmp_path / "none.gds", "x")
    with pytest.raises(tools.ToolError, match="top cell 'nope' not found"):
        drc.klayout_drc(kitdir / "kitcopy_xor2.gds", "nope")
    with pytest.raises(tools.ToolError, match="DRC_TOTAL"):
        drc.parse_magic("Magic 8.3 loaded\n")
    with pytest.raises(tools.ToolError, match="not in"):
        drc.parse_magic("DRC_ERROR top cell x not in y.gds\nDRC_TOTAL 0\n")
    assert drc.parse_magic("DRC_TOTAL 3\nDRC_RULE 2 : a (li.3)\nDRC_RULE 1 : b (li.3)\n") == \
        {"total": 3, "rules": {"li.3": 3}}


def test_deck_rule_is_the_kit_decks():
    """The deck's met1 width and spacing are the rule table's, on its met1 layer; a rule it lacks is refused."""
    R = rules.load()
    for rule, check in (("m1.1", "width"), ("m1.2", "space")):
        assert drc.deck_rule(rule) == (tuple(R.layer("met1")), check, R.rules[rule])
    with pytest.raises(tools.ToolError, match="no width or spacing rule m9.9"):
        drc.deck_rule("m9.9")


def test_wide_chunks_split_into_pairs_that_keep_every_joint():
    """Cells of 10 um: a chunk [n, m, n] is 30 um, its middle over 14 um from both taps (Magic LU.2)."""
    widths = {"n": 10.12, "m": 9.66, "k": 1.38, arrays.TAP: 0.46}
    names = arrays.row_names([["n", "m", "n"], ["n", "k", "n"], ["n", "n"]], widths)
    runs, run = [], []
    for n in names[1:]:
        if n == arrays.TAP:
            runs.append(run)
            run = []
        else:
            run.append(n)
    assert runs == [["n", "m"], ["m", "n"], ["n", "k", "n"], ["n", "n"]]
    assert max(sum(widths[n] for n in r) for r in runs) <= 2 * arrays.TAP_SPAN
    joints = {(a, b) for r in runs for a, b in zip(r, r[1:])}
    assert {("n", "m"), ("m", "n"), ("n", "k"), ("k", "n"), ("n", "n")} <= joints


def test_split_chunks_keeps_every_chunk_once():
    chunks = arrays.pair_chunks([f"c{i}" for i in range(7)], arrays.KIT_CELLS)
    parts = arrays.split_chunks(chunks, 6)
    assert len(parts) == 6 and sorted(map(tuple, sum(parts, []))) == sorted(map(tuple, chunks))
    assert max(map(len, parts)) - min(map(len, parts)) <= 1
    assert arrays.split_chunks(chunks[:2], 6) == [[chunks[0]], [chunks[1]]]


def test_array_bytes_do_not_depend_on_time(kitdir, tmp_path):
    """exs.drc checks each distinct array once, keyed by its bytes: no GDS timestamps in them."""
    src = {"kitcopy_xor2": kitdir / "kitcopy_xor2.gds"}
    a = arrays.abutment_array(["kitcopy_xor2"], sources=src, out=tmp_path / "a.gds").read_bytes()
    time.sleep(1.1)
    assert arrays.abutment_array(["kitcopy_xor2"], sources=src, out=tmp_path / "b.gds").read_bytes() == a


def test_array_parts_counts_are_summed():
    """An error in any one part of the split abutment array reaches the merged result."""
    clean, bad = {"total": 0, "rules": {}}, {"total": 3, "rules": {"li.3": 2, "poly.2": 1}}
    assert drc.merge_counts([clean, bad, clean]) == bad
    assert drc.merge_counts([bad, bad])["rules"] == {"li.3": 4, "poly.2": 2}
    assert drc.merge_counts([clean, clean]) == clean


def test_a_source_cell_outlives_its_gds_leaving_the_cache(tmp_path):
    """arrays._source hands out the layout with the cell: with more GDS read meanwhile than the cache holds
    (the DRC builds its arrays in parallel threads), the held cell still copies, where a cell whose layout
    only the cache held is destroyed (a clean-clone CI run failed so, mid-copy)."""
    files = []
    for k in range(arrays._read_version.cache_info().maxsize + 2):
        ly = db.Layout()
        ly.create_cell(f"c{k}").shapes(ly.layer(68, 20)).insert(db.Box(0, 0, 100 * (k + 1), 100))
        files.append(tmp_path / f"c{k}.gds")
        ly.write(str(files[-1]))
    layout, held = arrays._source(files[0], "c0")
    unheld = arrays._read(files[1]).cell("c1")
    for f in files[2:]:
        arrays._read(f)
    into = db.Layout()
    into.create_cell("copy").copy_tree(held)
    assert into.top_cell().bbox() == db.Box(0, 0, 100, 100) and layout.has_cell("c0")
    with pytest.raises(RuntimeError, match="destroyed"):
        into.create_cell("lost").copy_tree(unheld)
