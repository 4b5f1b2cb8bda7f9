"""Liberty views of the cells, one file per corner: lib/exs_hd__<corner>.lib.

python -m exs.liberty [--corners ci|extra|all|LIST] [--out DIR] [--jobs N] [CELL ...]

Every cell in cells/ (or the cells named) is rebuilt, Magic-extracted with R and C, characterised by
exs.char at each corner (a bounded pool of ngspice sessions, progress printed) and rendered with
jinja2 into DIR (default build/lib/). The output is deterministic: fixed number formatting, no dates,
so a test can compare build/lib/ with the committed lib/. `--corners ci` gives the CI corners
(exs.char.corners.CI); `--corners extra` the others (make corners).

A dynamic cell (a form in its description) gets one-way arcs: combinational_rise from the inputs that
evaluate its node (its output rises), combinational_fall from those that precharge it, and from the
domino CLK (a clock pin) the clock-edge arcs rising_edge (evaluate) and falling_edge (precharge), so the
clock ends at CLK; `dont_use : true`; no function (its output holds: it is no Boolean function of the
inputs) but a statetable of its state (exs.char.cell.statetable), so synthesis reads it as a
sequential cell, not a combinational box. A static cell carries no dont_use or dont_touch line, as hd
(README: Liberty and Verilog for dynamic cells).
"""
import sys
import time
from pathlib import Path

import jinja2

from exs import build, cli, describe, extract, paths, report, rules, tools
from exs.dynamic import CLOCK
from exs.char import cell as cellmod, corners as cornermod, hdconv, run

TEMPLATE = "liberty.lib.j2"
COMMITTED = paths.ROOT / "lib"
DEFAULT_OUT = paths.BUILD / "lib"


def lib_name(corner: str) -> str:
    return f"exs_hd__{corner}"


def lib_path(corner: str, folder: Path = COMMITTED) -> Path:
    return Path(folder) / f"{lib_name(corner)}.lib"


def footprint(cell: str) -> str:
    """Our own footprint (exs_hd__<function>), so no tool swaps our cells for kit cells."""
    return cell.rsplit("_", 1)[0]


def num(x: float) -> str:
    s = f"{x:.7f}"
    return "0.0000000" if s == "-0.0000000" else s


def _table(values, index_1, index_2) -> str:
    ind = " " * 20
    rows = [", ".join(num(v) for v in row) for row in values]
    body = (", \\\n" + ind + "    ").join(f'"{r}"' for r in rows)
    return (f'{ind}index_1("{", ".join(num(x) for x in index_1)}");\n'
            f'{ind}index_2("{", ".join(num(x) for x in index_2)}");\n'
            f'{ind}values({body});')


def cell_data(r: dict, area_um2: float, table: dict | None = None) -> dict:
    """What the template shows of one characterised cell (a run.characterize result). A dynamic cell
    (one-way groups, exs.char.cell) has dont_use, no output function but a state_function of its
    statetable's node (table: exs.char.cell.statetable), CLK as a clock pin, and per group only the
    tables of its output edge."""
    dynamic = r.get("form", "static") != "static"
    if dynamic != (table is not None):
        raise ValueError(f"{r['cell']}: a statetable is for a dynamic cell, and a dynamic cell needs one")
    leak = [{"when": lk["when"], "value": num(lk["nw"])} for lk in r["leakage"]]
    inputs = []
    for p in r["inputs"]:
        c = r["pin_capacitance"][p]
        inputs.append({"name": p, "rise": num(c["rise"]), "fall": num(c["fall"]),
                       "cap": num((c["rise"] + c["fall"]) / 2), "clock": str(dynamic and p == CLOCK).lower()})
    outputs = []
    for o in r["outputs"]:
        groups, tmax = [], 0.0
        for g in r["groups"]:
            if g["output"] != o:
                continue
            d = {"pin": g["pin"], "sense": g["sense"], "type": g.get("timing_type", "combinational"),
                 "when": g["when"] if g["conditional"] else "", "sdf_cond": g["sdf_cond"]}
            for kind in ("rise", "fall"):
                t = r["tables"][f"{g[kind + '_edge']}:{o}"] if g[kind + "_edge"] is not None else None
                if t:
                    tmax = max(tmax, max(map(max, t["transition"])))
                d |= {f"cell_{kind}": t and t["delay"], f"{kind}_transition": t and t["transition"],
                      f"{kind}_power": t and t["energy"]}
            groups.append(d)
        outputs.append({"name": o, "function": r["functions"][o], "index_2": r["index_2"][o],
                        "state_function": table and table["nodes"][r["outputs"].index(o)],
                        "max_cap": num(r["max_capacitance"][o]), "max_transition": num(tmax), "groups": groups})
    return {"name": r["cell"], "area": num(area_um2), "footprint": footprint(r["cell"]),
            "dont_use": dynamic, "statetable": table and {"inputs": " ".join(table["inputs"]),
                                                         "nodes": " ".join(table["nodes"]), "table": ",".join(table["rows"])},
            "cell_leakage": num(sum(lk["nw"] for lk in r["leakage"]) / len(r["leakage"])),
            "leakage": leak, "inputs": inputs, "outputs": outputs}


def render(corner: str, cells: list[dict]) -> str:
    lc = cornermod.get(corner)
    conv = hdconv.conventions(lc.kit)
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(Path(__file__).parent / "templates"),
                             undefined=jinja2.StrictUndefined, trim_blocks=True, lstrip_blocks=True,
                             keep_trailing_newline=True, autoescape=False)
    return env.get_template(TEMPLATE).render(
        name=lib_name(corner), corner=corner, conv=conv, vdd=f"{lc.sim.vdd:.10f}", temp=f"{lc.sim.temp:.10f}",
        cells=sorted(cells, key=lambda c: c["name"]),
        table=lambda values, index_2: _table(values, conv["index_1"], index_2))


def netlist(cell: str, R=None) -> Path:
    """Rebuild the GDS from its description and extract it with R and C (CDL port order)."""
    build.build(cell, R or rules.load())
    return extract.extract(cell, "rc", cdl=paths.CDL / f"{cell}.cdl")


def area(cell: str) -> float:
    return report.geometry(paths.gds(cell), cell)["area_um2"]


def statetable(cell: str, net: Path) -> dict | None:
    """A dynamic cell's statetable from its model along the tree cycles; None for a static cell."""
    if describe.form_of(cell) == "static":
        return None
    return cellmod.statetable(cellmod.load(cell, net, work=paths.build_dir("char", cell) / "statetable"))


def generate(cells: list[str], corner_names: list[str], out: Path = DEFAULT_OUT, n_workers: int | None = None,
             progress=print) -> list[Path]:
    t0 = time.monotonic()
    R = rules.load()
    nets, tables = {}, {}
    for c in cells:
        nets[c] = netlist(c, R)
        tables[c] = statetable(c, nets[c])
        progress(f"liberty: {c} extracted ({time.monotonic() - t0:.0f} s)")
    results = run.characterize_all([(c, nets[c], k) for k in corner_names for c in cells], n_workers, progress)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for k in corner_names:
        text = render(k, [cell_data(results[c, k], area(c), tables[c]) for c in cells])
        p = lib_path(k, out)
        p.write_text(text)
        written.append(p)
        progress(f"liberty: {report._show(p)}")
    progress(f"liberty: {len(cells)} cells x {len(corner_names)} corners in {time.monotonic() - t0:.0f} s")
    return written


def main(argv=None) -> int:
    ap = cli.parser("liberty", __doc__)
    ap.add_argument("cells", nargs="*", metavar="CELL")
    ap.add_argument("--corners", type=cornermod.names, default="ci", help="ci, extra, all, or a comma list")
    ap.add_argument("--out", type=cli.out_dir, default=DEFAULT_OUT)
    ap.add_argument("--jobs", type=cli.positive_int, default=None, help="ngspice sessions at once (default: CPUs available)")
    a = ap.parse_args(argv)
    try:
        generate(cli.cells(a.cells), a.corners, a.out, a.jobs)
    except tools.ToolError as e:
        print(f"liberty: ERROR {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(cli.run("liberty", main, sys.argv[1:]))
