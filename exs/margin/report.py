"""Every check of every dynamic cell at every corner, and reports/margins.md."""
import os
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from exs import cli, describe, extract, paths, sim
from exs.margin.bench import up
from exs.margin import verdict
from exs.margin.checks import Cell, glitch, keeper, overlap, sharing, threshold
from exs.margin.limits import (DROOP, EVEN_LEAD_PS, GLITCH_BAD, GLITCH_OK, GLITCH_PS, GLITCH_SCAN, HOLD_CORNER,
                               HOLD_US, KEEPER_CORNERS, KEEPER_SLACK, OVERLAP_FC, WRONG_LEAD_PS)

OUT = paths.REPORTS / "margins.md"
CI_SHARING = "tt_027C_1v80"   # the corner of the full sharing search in CI (tests/test_margins.py)


def dynamic_cells(names: list[str] | None = None) -> list[Cell]:
    """Every described cell with a dynamic form (or the named ones, which must be), on its Magic-extracted
    R+C netlist."""
    forms = {n: describe.load(n).form for n in names or describe.all_cells()}
    if static := [n for n in names or [] if forms[n] == "static"]:
        raise cli.UsageError(f"{static[0]} is no dynamic cell (no form in its description)")
    dynamic = cli.built([n for n, f in forms.items() if f != "static"])
    return [Cell(n, forms[n], extract.extract(n, "rc", cdl=paths.CDL / f"{n}.cdl")) for n in dynamic]


def plan(cell: Cell) -> dict:
    """The measurements of one cell at one corner: check name -> function(work) -> rows."""
    n = cell.load()
    p = {"keeper": lambda w, c: keeper(cell, c, w),
         "glitch": lambda w, c: glitch(cell, c, w),
         "glitch_scan": lambda w, c: glitch(cell, c, w, peaks=GLITCH_SCAN),
         "sharing": lambda w, c: sharing(cell, c, w)}
    if any(st.keeper for st in n.stages()):
        p["keeperless"] = lambda w, c: keeper(cell, c, w, with_keeper=False)
    if cell.form != "domino":
        p["overlap"] = lambda w, c: overlap(cell, c, w)
    if cell.form == "oeo":
        p["wrong_order"] = lambda w, c: overlap(cell, c, w, wrong=True)
    return p


def measure(cells: list[Cell], corners: list[str], progress=print, workers: int | None = None) -> dict:
    """{cell: {corner: {check: rows}}}, every (cell, corner, check) an ngspice run in a bounded pool."""
    t0, results, jobs = time.monotonic(), {}, []
    for cell in cells:
        for corner in corners:
            for check, fn in plan(cell).items():
                jobs.append((cell.name, corner, check, fn, paths.build_dir("margin", cell.name) / corner / check))
    with ThreadPoolExecutor(max_workers=workers or len(os.sched_getaffinity(0))) as pool:
        futs = {pool.submit(fn, work, corner): (name, corner, check) for name, corner, check, fn, work in jobs}
        for f, (name, corner, check) in futs.items():
            results.setdefault(name, {}).setdefault(corner, {})[check] = f.result()
            progress(f"{name} {corner} {check}: {time.monotonic() - t0:.0f} s")
    return results


def summary(check: str, rows: list[dict], vdd: float) -> dict:
    """The headline of one check: measured worst value, pass, and the case it came from."""
    if check in ("keeper", "keeperless"):
        w = min(rows, key=lambda r: r["node_min"])
        droops = [r["droop_us"] for r in rows if r["droop_us"] is not None]
        return {"pass": all(r["pass"] for r in rows), "node_min": w["node_min"] / vdd,
                "out_max": max(r["out_max"] for r in rows) / vdd, "droop_us": min(droops) if droops else None,
                "case": (w["output"], w["vector"])}
    if check in ("glitch", "glitch_scan"):
        thr = threshold(rows)
        known = {k: t for k, t in thr.items() if t is not None}
        worst = min(known, key=known.get) if known else None
        v = verdict.glitch(rows)
        at = [r["out_max"] for r in rows if r["peak"] == GLITCH_OK]
        return {"pass": v["pass"], "threshold": known.get(worst), "bad_flips": v["can_fail"],
                "at_limit": max(at) / vdd if at else None, "case": worst}
    if check in ("overlap", "wrong_order"):
        w = max(rows, key=lambda r: r["charge_fc"])
        return {"pass": all(r["pass"] for r in rows), "charge_fc": w["charge_fc"],
                "peak_ua": max(r["peak_ua"] for r in rows), "case": (w["output"], w["vector"])}
    if check == "sharing":
        w = min(rows, key=lambda r: r["node_min"])
        per = {o: min((r for r in rows if r["output"] == o), key=lambda r: r["node_min"])
               for o in sorted({r["output"] for r in rows})}
        return {"pass": all(r["pass"] for r in rows), "node_min": w["node_min"] / vdd,
                "out_max": max(r["out_max"] for r in rows) / vdd, "cases": len(rows),
                "worst": {o: (r["before"], r["vector"], r["order"], r["clock_last"], r["node_min"] / vdd)
                          for o, r in per.items()}}
    raise ValueError(check)


def _vec(v: dict) -> str:
    return "".join(f"{p}={b} " for p, b in v.items()).strip()


def _f(x, fmt="{:.2f}") -> str:
    return "-" if x is None else fmt.format(x)


def _mark(s: dict) -> str:
    return "PASS" if s["pass"] else "**FAIL**"


# The table: (header, check, text of that check's summary)
KEEPER = "keeper node min / VDD"
COLUMNS = (
    (KEEPER, "keeper", lambda s: f"{s['node_min']:.3f} {_mark(s)}"),
    ("keeperless node min / VDD (after us)", "keeperless",
     lambda s: f"{s['node_min']:.3f} ({_f(s['droop_us'], '{:.1f}')})"),
    (f"glitch {GLITCH_OK:g} VDD: out max / VDD", "glitch", lambda s: f"{_f(s['at_limit'], '{:.3f}')} {_mark(s)}"),
    (f"glitch {GLITCH_BAD:g} VDD flips", "glitch", lambda s: "yes" if s["bad_flips"] else "**no**"),
    ("glitch threshold / VDD", "glitch_scan", lambda s: _f(s["threshold"])),
    ("overlap (fC) / peak (uA)", "overlap", lambda s: f"{s['charge_fc']:.2f} / {s['peak_ua']:.1f} {_mark(s)}"),
    ("wrong order (fC)", "wrong_order", lambda s: f"{s['charge_fc']:.1f}"),
    ("sharing node min / VDD", "sharing", lambda s: f"{s['node_min']:.3f}"),
    ("sharing out max / VDD", "sharing", lambda s: f"{s['out_max']:.4f} {_mark(s)}"),
)


def columns(checks: dict[str, list[dict]], vdd: float) -> dict[str, str]:
    """The table cells the rows of these checks (one cell, one corner) measure: {header: text}."""
    s = {k: summary(k, rows, vdd) for k, rows in checks.items()}
    return {head: text(s[check]) for head, check, text in COLUMNS if check in s}


def preamble() -> str:
    """The report's statement of its limits and benches, from exs.margin.limits."""
    return "\n".join([
        "# Margins of the dynamic dot cells", "",
        "Written by `python -m exs.margin` (exs/margin/) from ngspice runs on the Magic-extracted R+C "
        "netlists; every number below is measured. Loads "
        f"{sim.LOAD_FF:g} fF on each output, input ramps {sim.SLEW_PS:g} ps (20-80 %). Stated limits:", "",
        f"- **keeper**: every tree vector that leaves an output at 0 is held for {HOLD_US:g} us of evaluate "
        f"(domino: CLK high, i.e. a clock of {1e3 / (2 * HOLD_US):g} kHz with half its period in evaluate); the "
        f"dynamic node stays at or above {1 - DROOP:.2f} VDD and the output at or below {sim.LEVEL_TOL:.2f} VDD. "
        "*keeperless* is the same run with the keeper deleted from the netlist (it must fail at "
        f"{HOLD_CORNER} for the domino cell): its lowest node level, and after how long the node first fell "
        f"below {1 - DROOP:.2f} VDD.",
        f"- **glitch**: a triangle of base {GLITCH_PS:g} ps on one evaluation input, from every tree vector that "
        f"leaves the output at 0 and whose output that input alone would raise; a peak of {GLITCH_OK:g} VDD "
        f"must keep the output at or below {sim.LEVEL_TOL:.2f} VDD (*out max*: the highest output level over "
        f"those cases); a peak of {GLITCH_BAD:g} VDD must flip it in at least one case "
        f"(the check can fail). *threshold*: the lowest peak of the scan {GLITCH_SCAN[0]:g}..{GLITCH_SCAN[-1]:g} "
        "VDD (steps of 0.05, a run of its own) that disturbed the output, over all cases.",
        f"- **overlap** (not domino): the charge through the pull-down's ground (0 V sources in series with "
        "each pull-down device ending on VGND; positive current only) while the inputs return to zero in tree "
        f"order (odd: all together; even: precharge inputs {EVEN_LEAD_PS:g} ps first; D3L: together) must "
        f"stay at or below {OVERLAP_FC:g} fC. *wrong order* (odd only): its precharge inputs fall {WRONG_LEAD_PS:g} "
        "ps before the evaluation inputs, which must exceed the limit.",
        "- **sharing**: every tree vector, back to zero, then every vector that leaves an output at 0 with "
        "its evaluation inputs arriving in every order (domino: before and after CLK rises); the output "
        f"stays at or below {sim.LEVEL_TOL:.2f} VDD. The worst sequence found is listed per corner.", "",
        f"CI (`tests/test_margins.py`) measures again the glitch at every corner, the keeper at {', '.join(KEEPER_CORNERS)} "
        f"(each cell's lowest keeper node below lies there or within {KEEPER_SLACK:g} VDD of it), *keeperless* "
        f"at {HOLD_CORNER}, overlap at the CI corners, *wrong order* and sharing at {CI_SHARING}, and fails where "
        "this file says otherwise; the glitch threshold, the keeper at the other corners and the other corners' "
        "overlap and sharing are not measured in CI.", ""])


def render(results: dict, forms: dict[str, str]) -> str:
    lines = [preamble()]
    for cell in sorted(results):
        lines += [f"## {cell} ({forms[cell]})", "",
                  "| corner | " + " | ".join(h for h, _, _ in COLUMNS) + " |",
                  "|---|" + "--:|" * len(COLUMNS)]
        worst = []
        for corner in (c for c in sim.CORNERS if c in results[cell]):
            vdd = sim.CORNERS[corner].vdd
            cols = columns(results[cell][corner], vdd)
            lines.append(f"| {corner} | " + " | ".join(cols.get(h, "-") for h, _, _ in COLUMNS) + " |")
            s = {k: summary(k, results[cell][corner][k], vdd) for k in ("glitch_scan", "sharing")}
            g = s["glitch_scan"]["case"]
            worst.append(f"- {corner}: lowest glitch threshold: "
                         + (f"{g[1]} into {g[0]} from {_vec(dict(g[2]))}" if g else "none in the scan")
                         + f"; charge sharing, worst per output of {s['sharing']['cases']} (sequence, output) pairs:")
            for o, (u, v, order, last, node) in s["sharing"]["worst"].items():
                steps = ", ".join(next(iter(st)) for st in up(forms[cell], v, tuple(order), last))
                worst.append(f"  - {o} (node down to {node:.3f} VDD): {_vec(u)}, back to zero, then {steps} "
                             f"rising in this order, to {_vec(v)}")
        lines += [""] + worst + [""]
    return "\n".join(lines)


def committed(text: str) -> dict[str, dict[str, dict[str, str]]]:
    """The tables of a margins report: {cell: {corner: {header: text}}}."""
    out, cell, heads = {}, None, None
    for ln in text.splitlines():
        if ln.startswith("## "):
            cell, heads = ln.split()[1], None
        elif cell and ln.startswith("| corner |"):
            heads = [h.strip() for h in ln.strip("|").split("|")][1:]
        elif cell and heads and ln.startswith("| ") and not ln.startswith("|---"):
            row = [x.strip() for x in ln.strip("|").split("|")]
            out.setdefault(cell, {})[row[0]] = dict(zip(heads, row[1:]))
    return out


def keeper_uncovered(text: str) -> list[str]:
    """Cells of a report whose lowest keeper node lies more than KEEPER_SLACK VDD below their lowest at
    KEEPER_CORNERS (CI's keeper corners then miss where the keeper binds)."""
    out = []
    for cell, rows in committed(text).items():
        node = {k: float(r[KEEPER].split()[0]) for k, r in rows.items()}
        low, ci = min(node, key=node.get), min(node[k] for k in KEEPER_CORNERS)
        if ci - node[low] > KEEPER_SLACK:
            out.append(f"{cell}: keeper node {node[low]:.3f} VDD at {low}, {ci:.3f} at the CI keeper corners")
    return out


def disagreements(text: str, cell: str, corner: str, checks: dict[str, list[dict]]) -> list[str]:
    """Where the report text says otherwise than these measured rows of cell at corner (its statement of
    the limits included): one line per differing table cell."""
    bad = [] if text.startswith(preamble()) else ["the stated limits differ from exs.margin.limits"]
    row = committed(text).get(cell, {}).get(corner, {})
    for head, t in columns(checks, sim.CORNERS[corner].vdd).items():
        if row.get(head) != t:
            bad.append(f"{cell} {corner} {head}: report {row.get(head)!r}, measured {t!r}")
    return bad


def write(results: dict, forms: dict[str, str], out: Path = OUT) -> Path:
    out.write_text(render(results, forms))
    return out


def verdicts(results: dict, forms: dict[str, str]) -> list[str]:
    """What failed: a check above its limit, a glitch of GLITCH_BAD that flipped nothing, a domino cell
    whose keeperless hold survived at HOLD_CORNER."""
    bad = []
    for cell, r in results.items():
        for corner, checks in r.items():
            s = {k: summary(k, rows, sim.CORNERS[corner].vdd) for k, rows in checks.items()}
            bad += [f"{cell} {corner} {k}" for k, x in s.items() if k not in ("keeperless", "wrong_order") and not x["pass"]]
            if not s["glitch"]["bad_flips"]:
                bad.append(f"{cell} {corner} glitch: {GLITCH_BAD} VDD flips nothing")
            if forms[cell] == "domino" and corner == HOLD_CORNER and s["keeperless"]["pass"]:
                bad.append(f"{cell} {corner}: the hold passes without the keeper")
    return bad


def main(argv=None) -> int:
    import exs.margin
    ap = cli.parser("margin", exs.margin.__doc__)
    ap.add_argument("cells", nargs="*", help="dynamic cells (default: every cell in cells/ with a form)")
    ap.add_argument("--corners", type=sim.corner_names, default="all", help="ci, all, or a comma list of corner names")
    ap.add_argument("--out", type=cli.out_file, default=OUT)
    a = ap.parse_args(argv)
    cells = dynamic_cells(cli.cells(a.cells, default_all=False))
    forms = {c.name: c.form for c in cells}
    results = measure(cells, a.corners)
    print(write(results, forms, a.out))
    bad = verdicts(results, forms)
    for b in bad:
        print("FAIL", b)
    return 1 if bad else 0
