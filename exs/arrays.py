"""DRC test layouts: a cell between taps, and two-row abutment arrays with kit cells (klayout.db only)."""
from functools import lru_cache
from itertools import combinations
from pathlib import Path

import klayout.db as db

from . import paths, tools

TAP = "sky130_fd_sc_hd__tapvpwrvgnd_1"
KIT_CELLS = ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__xor2_1")
ROW = 2.72           # hd row height, um
TAP_SPAN = 14.0      # most cell width between two taps, um (Magic LU.2/LU.3 want diff < 15 um from a tap)
STANDARDC = (81, 4)  # areaid.standardc: the cell boundary
ARRAY_TOP = "exs_array"


def kit_gds() -> Path:
    return tools.kit_file(tools.HD_GDS)


def _read(gds: Path) -> db.Layout:
    if not gds.is_file():
        raise tools.ToolError(f"GDS missing: {gds}")
    return _read_version(gds, gds.stat().st_mtime_ns)


@lru_cache(maxsize=8)
def _read_version(gds: Path, mtime_ns: int) -> db.Layout:
    """A GDS read once per version (the kit GDS is 4 MB); callers copy from it, never change it."""
    ly = db.Layout()
    ly.read(str(gds))
    return ly


def _source(gds: Path, name: str) -> tuple[db.Layout, db.Cell]:
    """The cached layout of gds and its cell `name`. Hold the layout while the cell is used: the cache may
    drop it meanwhile (another thread's read), and a layout no one holds is destroyed with its cells."""
    src = _read(Path(gds).resolve())
    if not src.has_cell(name):
        raise tools.ToolError(f"top cell '{name}' not found in {gds}")
    return src, src.cell(name)


def require_cell(gds: Path, name: str) -> None:
    """Raise a clear ToolError unless gds exists and holds cell `name`."""
    _source(gds, name)


def _import(into: db.Layout, gds: Path, name: str, new_name: str | None = None) -> db.Cell:
    """Copy cell `name` (with its subcells) from gds into `into`."""
    if into.has_cell(new_name or name):
        raise tools.ToolError(f"cell name '{new_name or name}' used twice")
    cell = into.create_cell(new_name or name)
    src, source_cell = _source(gds, name)      # src held until the copy is done
    cell.copy_tree(source_cell)
    return cell


def load_cell(gds: Path, name: str, new_name: str | None = None) -> tuple[db.Layout, db.Cell]:
    """A fresh layout holding only `name` from gds (renamed to new_name if given): edit it, then write it."""
    ly = db.Layout()
    ly.dbu = 0.001
    return ly, _import(ly, gds, name, new_name)


def width(cell: db.Cell) -> float:
    """Cell width in um from its areaid.standardc box, which must start at 0,0 and be one row high."""
    ly = cell.layout()
    li = ly.find_layer(*STANDARDC)
    box = None if li is None else cell.bbox_per_layer(li)
    if box is None or box.empty():
        raise tools.ToolError(f"cell '{cell.name}' has no {STANDARDC[0]}/{STANDARDC[1]} boundary")
    if (box.left, box.bottom, box.height()) != (0, 0, round(ROW / ly.dbu)):
        raise tools.ToolError(f"cell '{cell.name}' boundary {box.to_dtype(ly.dbu)} is not at 0,0 with height {ROW}")
    return box.width() * ly.dbu


def _place(top: db.Cell, cell: db.Cell, x: float, row: int) -> None:
    """Row 0 as drawn at y=0; row 1 mirrored in y (DEF FS) with its origin at 2*ROW, sharing the VPWR rail."""
    trans = db.DCplxTrans(1, 0, False, x, 0) if row == 0 else db.DCplxTrans(1, 0, True, x, 2 * ROW)
    top.insert(db.DCellInstArray(cell.cell_index(), trans))


def _fill_row(top: db.Cell, row: int, names: list[str], cells: dict[str, db.Cell]) -> None:
    x = 0.0
    for n in names:
        _place(top, cells[n], x, row)
        x += width(cells[n])


def _out(path: Path | None, default: Path) -> Path:
    path = Path(path or default)
    path.parent.mkdir(parents=True, exist_ok=True)
    return path


def wrap(cell: str, gds: Path | None = None, out: Path | None = None) -> Path:
    """tap | cell | tap, abutted, top '<cell>_wrap'; written to out (default build/drc/<cell>/<cell>_wrap.gds)."""
    ly, c = load_cell(gds or paths.gds(cell), cell)
    cells = {cell: c, TAP: _import(ly, kit_gds(), TAP)}
    top = ly.create_cell(f"{cell}_wrap")
    _fill_row(top, 0, [TAP, cell, TAP], cells)
    path = _out(out, paths.build_dir("drc", cell) / f"{cell}_wrap.gds")
    ly.write(str(path))
    return path


def pair_chunks(cells: list[str], kit_cells: tuple[str, ...]) -> list[list[str]]:
    """Short runs whose inner joints give every new cell both neighbours: itself, each other new cell, each kit cell."""
    chunks = [[n, n] for n in cells]
    chunks += [[n, k, n] for n in cells for k in kit_cells]
    chunks += [[n, m, n] for n, m in combinations(cells, 2)]
    return chunks


def split_chunks(chunks: list[list[str]], parts: int) -> list[list[list[str]]]:
    """The chunks dealt into at most `parts` arrays of about equal length (each its own DRC run: Magic's
    flat DRC time grows faster than the array's area)."""
    return [p for p in (chunks[i::parts] for i in range(parts)) if p]


def fit(chunk: list[str], widths: dict[str, float]) -> list[list[str]]:
    """A chunk too wide to stand alone between two taps (more than 2 x TAP_SPAN: diffusion in its middle
    over TAP_SPAN from both) as its overlapping pairs, which keep every joint of it."""
    if len(chunk) < 3 or sum(widths[n] for n in chunk) <= 2 * TAP_SPAN:
        return [chunk]
    return [chunk[i:i + 2] for i in range(len(chunk) - 1)]


def row_names(chunks: list[list[str]], widths: dict[str, float]) -> list[str]:
    """Chunks in a row with taps at both ends and between chunks, at most TAP_SPAN of cells between two
    taps, or one chunk alone (split by fit where it is wider than 2 x TAP_SPAN)."""
    names, span = [TAP], 0.0
    for chunk in (part for c in chunks for part in fit(c, widths)):
        w = sum(widths[n] for n in chunk)
        if span and span + w > TAP_SPAN:
            names.append(TAP)
            span = 0.0
        names += chunk
        span += w
    return names + [TAP]


def abutment_array(cells: list[str], kit_cells: tuple[str, ...] = KIT_CELLS,
                   sources: dict[str, Path] | None = None, out: Path | None = None,
                   chunks: list[list[str]] | None = None) -> Path:
    """Two rows (the second mirrored, sharing VPWR) of abutment chunks (default: pair_chunks of cells); row 2
    runs in reverse order so that cells meet other cells across the shared rail. sources: cell -> GDS
    (default build/gds/<cell>.gds). Written to out (default build/drc/exs_array.gds), top 'exs_array'."""
    if not cells:
        raise tools.ToolError("abutment_array needs at least one cell")
    sources = sources or {}
    ly = db.Layout()
    ly.dbu = 0.001
    lib = {n: _import(ly, sources.get(n) or paths.gds(n), n) for n in cells}
    lib |= {n: _import(ly, kit_gds(), n) for n in (*kit_cells, TAP)}
    names = row_names(chunks or pair_chunks(list(cells), kit_cells), {n: width(c) for n, c in lib.items()})
    top = ly.create_cell(ARRAY_TOP)
    _fill_row(top, 0, names, lib)
    _fill_row(top, 1, names[::-1], lib)
    path = _out(out, paths.build_dir("drc") / f"{ARRAY_TOP}.gds")
    opts = db.SaveLayoutOptions()
    opts.gds2_write_timestamps = False      # the same array gives the same bytes (exs.drc caches by them)
    ly.write(str(path), opts)
    return path
