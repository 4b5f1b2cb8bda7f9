"""DRC half of the proof of a cell: Magic drc(full) and the KLayout sky130A_mr deck on lone, wrapped and arrayed cells."""
import fcntl
import hashlib
import json
import os
import re
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.rdb as rdb

from . import arrays, cli, paths, tools

MAGICRC = "libs.tech/magic/sky130A.magicrc"
MR_DECK = "libs.tech/klayout/drc/sky130A_mr.drc"
MR_GROUPS = ("feol=1", "beol=1", "offgrid=1")
ARRAY_PARTS = 6      # abutment arrays per DRC run: 19 cells as one array took Magic 6.6 min on 2 cores, as six 1.2 min


def _work(gds: Path, tool: str, work: Path | None) -> Path:
    """The run dir: given, or '<gds stem>.<tool>' next to the GDS; one per run so runs can go in parallel."""
    d = Path(work) if work else gds.parent / f"{gds.stem}.{tool}"
    d.mkdir(parents=True, exist_ok=True)
    return d.resolve()


def _rule_name(why: str) -> str:
    """'Local interconnect spacing < 0.17um (li.3)' -> 'li.3'."""
    m = re.search(r"\(([^()]+)\)\s*$", why)
    return m.group(1) if m else why.strip()


def parse_magic(text: str) -> dict:
    """DRC_TOTAL / DRC_RULE lines of drc.tcl -> dict(total=error tiles, rules={rule: boxes})."""
    if err := re.search(r"^DRC_ERROR (.*)$", text, re.M):
        raise tools.ToolError(f"magic: {err.group(1)}")
    total = re.search(r"^DRC_TOTAL (\d+)$", text, re.M)
    if not total:
        raise tools.ToolError("magic printed no DRC_TOTAL line (tech or GDS not loaded?)")
    rules: dict[str, int] = {}
    for n, why in re.findall(r"^DRC_RULE (\d+) : (.*)$", text, re.M):
        rules[_rule_name(why)] = rules.get(_rule_name(why), 0) + int(n)
    return {"total": int(total.group(1)), "rules": rules}


def magic_drc(gds: Path, top: str, work: Path | None = None) -> dict:
    """Magic drc(full), euclidean, on top flattened: dict(total=error tiles, rules={rule: boxes})."""
    gds = Path(gds).resolve()
    arrays.require_cell(gds, top)
    d = _work(gds, "magic", work)
    cmd = [tools.require("magic"), "-dnull", "-noconsole", "-rcfile", str(tools.kit_file(MAGICRC)),
           str(paths.TCL / "drc.tcl")]
    return parse_magic(tools.run(cmd, d, "magic_drc.log", env={"GDS": str(gds), "TOP": top}))


def count_rdb(report: Path) -> dict:
    """Items of a KLayout report database: dict(total, rules={category: items})."""
    if not Path(report).is_file():
        raise tools.ToolError(f"KLayout wrote no report {report}")
    db = rdb.ReportDatabase("")
    db.load(str(report))
    rules: dict[str, int] = {}
    for item in db.each_item():
        name = db.category_by_id(item.category_id()).name()
        rules[name] = rules.get(name, 0) + 1
    return {"total": sum(rules.values()), "rules": rules}


def deck_rule(rule: str) -> tuple[tuple[int, int], str, float]:
    """A width or spacing rule of the kit KLayout deck, e.g. 'm4.2' -> ((71, 20), 'space', 0.3): the GDS layer
    it checks, the check and its limit (um)."""
    deck = tools.kit_file(MR_DECK).read_text()
    m = re.search(rf"^\s*(?:non_huge_)?(\w+)\.(width|space)\(([\d.]+), euclidian\)\.output\(\"{re.escape(rule)}\"",
                  deck, re.M)
    layer = m and re.search(rf'^{m[1]}_wildcard = "(\d+)/(\d+)"', deck, re.M)
    if not layer:
        raise tools.ToolError(f"{MR_DECK}: no width or spacing rule {rule} on a drawn layer")
    return (int(layer[1]), int(layer[2])), m[2], float(m[3])


def klayout_drc(gds: Path, top: str, work: Path | None = None) -> dict:
    """The kit sky130A_mr deck with FEOL, BEOL and off-grid groups on: dict(total, rules={rule: items})."""
    gds = Path(gds).resolve()
    arrays.require_cell(gds, top)
    d = _work(gds, "klayout", work)
    report = d / "drc.lyrdb"            # absolute: the deck resolves a relative path against the GDS dir
    report.unlink(missing_ok=True)
    cmd = [tools.require("klayout"), "-b", "-r", str(tools.kit_file(MR_DECK)),
           "-rd", f"input={gds}", "-rd", f"top_cell={top}", "-rd", f"report={report}"]
    for g in MR_GROUPS:
        cmd += ["-rd", g]
    tools.run(cmd, d, "klayout_drc.log")
    return count_rdb(report)


def array_cells() -> list[str]:
    """Every cell with a GDS in build/gds/."""
    return sorted(p.stem for p in paths.build_dir("gds").glob("*.gds"))


def merge_counts(results: list[dict]) -> dict:
    """The DRC counts of several runs (the parts of the abutment array) as one: totals and rules summed."""
    rules: dict[str, int] = {}
    for r in results:
        for k, n in r["rules"].items():
            rules[k] = rules.get(k, 0) + n
    return {"total": sum(r["total"] for r in results), "rules": rules}


def _array_runs(pool: ThreadPoolExecutor) -> dict:
    """Both decks on the abutment arrays of every built cell (the pair chunks dealt into ARRAY_PARTS arrays,
    counts summed). The arrays are the same for every cell of a session, so their result is kept in
    build/drc/array/<sha256 of the array GDS files and the decks>.json and each set is checked once,
    also by concurrent processes (a lock per set)."""
    d = paths.build_dir("drc", "array")
    cells = array_cells()
    parts = arrays.split_chunks(arrays.pair_chunks(cells, arrays.KIT_CELLS), ARRAY_PARTS)
    tmps = []
    try:
        h = hashlib.sha256()
        for chunks in parts:
            fd, tmp = tempfile.mkstemp(suffix=".gds", dir=d)
            os.close(fd)
            tmps.append(tmp)
            arrays.abutment_array(cells, out=Path(tmp), chunks=chunks)
            h.update(Path(tmp).read_bytes())
        for f in (paths.TCL / "drc.tcl", tools.kit_file(MR_DECK)):
            h.update(Path(f).read_bytes())
        h.update(" ".join(MR_GROUPS).encode())
        key = h.hexdigest()[:16]
        cached = d / f"{key}.json"
        # one process checks a set; the others (pytest-xdist workers) wait for its result
        with open(d / f"{key}.lock", "a") as lock:
            fcntl.flock(lock, fcntl.LOCK_EX)
            if cached.is_file():
                return json.loads(cached.read_text())
            gds = [d / f"{key}_{i}.gds" for i in range(len(parts))]
            for tmp, g in zip(tmps, gds):
                os.replace(tmp, g)
            futures = {tool: [pool.submit(run, g, arrays.ARRAY_TOP, d / f"{g.stem}.{tool}") for g in gds]
                       for tool, run in (("magic", magic_drc), ("klayout", klayout_drc))}
            runs = {f"{tool}/array": merge_counts([f.result() for f in fs]) for tool, fs in futures.items()}
            part = cached.with_suffix(f".{os.getpid()}.tmp")
            part.write_text(json.dumps(runs, indent=2, sort_keys=True) + "\n")
            os.replace(part, cached)
            return runs
    finally:
        for tmp in tmps:
            if os.path.exists(tmp):
                os.unlink(tmp)


def check_cell(cell: str) -> dict:
    """Wrap the cell and array every built cell, run both decks (KLayout also on the lone cell), write
    build/drc/<cell>/drc.json."""
    lone = paths.gds(cell)
    arrays.require_cell(lone, cell)
    d = paths.build_dir("drc", cell)
    wrapped = arrays.wrap(cell, lone, d / f"{cell}_wrap.gds")
    jobs = {
        "magic/wrap": (magic_drc, wrapped, f"{cell}_wrap", d / "wrap.magic"),
        "klayout/lone": (klayout_drc, lone, cell, d / "lone.klayout"),
        "klayout/wrap": (klayout_drc, wrapped, f"{cell}_wrap", d / "wrap.klayout"),
    }
    with ThreadPoolExecutor(len(jobs) + 2 * ARRAY_PARTS) as pool:
        futures = {k: pool.submit(*job) for k, job in jobs.items()}
        runs = _array_runs(pool) | {k: f.result() for k, f in futures.items()}
    result = {"cell": cell, "clean": all(r["total"] == 0 for r in runs.values()), "runs": runs}
    (d / "drc.json").write_text(json.dumps(result, indent=2, sort_keys=True) + "\n")
    return result


def _summary(name: str, r: dict) -> str:
    rules = ", ".join(f"{k}×{n}" for k, n in sorted(r["rules"].items()))
    return f"  {name:14s} {r['total']:4d}" + (f"  ({rules})" if rules else "")


def main(argv: list[str] | None = None) -> int:
    ap = cli.parser("drc", __doc__)
    ap.add_argument("cells", nargs="+", metavar="CELL")
    dirty = []
    for cell in cli.built(cli.cells(ap.parse_args(argv).cells)):
        print(f"{cell}: DRC (magic wrap/array, klayout lone/wrap/array) ...", flush=True)
        result = check_cell(cell)
        for name, r in result["runs"].items():
            print(_summary(name, r))
        print(f"{cell}: {'clean' if result['clean'] else 'DRC ERRORS'} -> {paths.build_dir('drc', cell) / 'drc.json'}")
        if not result["clean"]:
            dirty.append(cell)
    if dirty:
        print(f"DRC errors in: {' '.join(dirty)}", file=sys.stderr)
    return 1 if dirty else 0


if __name__ == "__main__":
    sys.exit(cli.run("drc", main, sys.argv[1:]))
