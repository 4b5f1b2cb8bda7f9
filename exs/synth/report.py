"""reports/synth.md: ORFS sky130hd synthesis of exs/synth/arith.v with our libraries added by the README
snippet, in the flow's default (abc) and abc9 (SWAP_ARITH_OPERATORS) paths, with the flow's adder map
off (ABC maps the adders), and with that and hd's cells of our functions dont_use (what ABC picks of ours
when it has to, and what that costs against the run before). Which of our static cells ABC picked, how ABC reads our Liberty (yosys-abc read_lib), and
each static cell beside its hd peers (exs.synth.peers).

python -m exs.synth [--out FILE]"""
import re
import sys
import time
from pathlib import Path

import jinja2

from exs import cli, describe, liberty, paths, report, tools
from exs.synth import flow, peers

OUT = paths.REPORTS / "synth.md"
LIB = liberty.lib_path("tt_025C_1v80")


def static_cells() -> list[str]:
    return [c for c in describe.all_cells() if describe.form_of(c) == "static"]


def abc_reads(lib: Path, work: Path) -> dict:
    """What ABC's Liberty reader (yosys-abc read_lib -w) takes of lib: {"cells": n read, "dont_use": n
    skipped for the attribute, "skipped": {cell: reason}}."""
    work.mkdir(parents=True, exist_ok=True)
    log = tools.run(["yosys-abc", "-c", f"read_lib -w {Path(lib).resolve()}"], work, "abc_read.log")
    m = re.search(r"has (\d+) cells \((\d+) skipped: .*?(\d+) dont_use", log)
    if not m:
        raise tools.ToolError(f"yosys-abc read no library from {lib}, see {work / 'abc_read.log'}")
    skipped = dict(re.findall(r'skipped cell "(\w+)" (.*?)\.?$', log, re.M))
    return {"cells": int(m.group(1)), "dont_use": int(m.group(3)), "skipped": skipped}


def runs(root: Path = paths.ROOT, work: Path | None = None, progress=print) -> dict:
    """Every synthesis run: name -> result (exs.synth.flow.synth) or {"error": text}."""
    work = work or paths.build_dir("synth")
    ours = static_cells()
    kit_peers = sorted({k for v in peers.compare(LIB, flow.flow_home() / flow.KIT_LIB, ours).values() for k in v["peers"]})
    todo = {name: ({}, flags) for name, flags in flow.RUNS.items()}
    # ADDER_MAP_FILE empty: ABC, not the flow's adder map (hd ha/fa), maps the adders;
    # DONT_USE_CELLS+: hd's cells of our functions added to the platform's list
    todo["adder map off"] = ({"ADDER_MAP_FILE": ""}, {})
    todo["hd peers off"] = ({"ADDER_MAP_FILE": "", "DONT_USE_CELLS+": " ".join(kit_peers)}, {})
    out = {}
    for name, (extra, flags) in todo.items():
        t0 = time.monotonic()
        try:
            out[name] = flow.synth(work / name.replace(" ", "_"), root, extra, flags)
        except tools.ToolError as e:
            out[name] = {"error": str(e)}
        progress(f"synth: {name} {'failed' if 'error' in out[name] else 'done'} ({time.monotonic() - t0:.0f} s)")
    return out


def verdicts(comp: dict, used: dict[str, int], free: dict[str, int]) -> list[dict]:
    """Per static cell: picked count (used: the default run's cells, free: the adder-map-off run's), and
    against the hd peer ABC used (else the smallest) the area and delay differences and which of them it
    lost on."""
    rows = []
    for cell, d in comp.items():
        f, ps = d["figures"], d["peers"]
        usedp = [k for k in ps if used.get(k)]
        best = min(usedp or ps, key=lambda k: (ps[k]["area"], ps[k]["delay_ns"])) if ps else None
        row = {"cell": cell, "picked": used.get(cell, 0), "picked_free": free.get(cell, 0), "area": f["area"], "delay_ps": f["delay_ns"] * 1000,
               "cin_ff": f["cin_pf"] * 1000, "peer": best, "peer_used": used.get(best, 0) if best else 0}
        if best:
            p = ps[best]
            lost = ", ".join(w for w, bad in (("area", f["area"] > p["area"] + 1e-9),
                                              ("delay", f["delay_ns"] > p["delay_ns"])) if bad) or "neither"
            if f["outputs"] > 1:     # ABC maps onto no multi-output cell (the report's adder-map-off run)
                lost = f"never mapped ({f['outputs']} outputs); {lost}"
            row |= {"peer_area": p["area"], "peer_delay_ps": p["delay_ns"] * 1000, "peer_cin_ff": p["cin_pf"] * 1000,
                    "lost_on": lost}
        rows.append(row)
    return rows


def gather(root: Path = paths.ROOT, progress=print, measured: dict | None = None) -> dict:
    """Everything the report shows; measured: runs() already made (else they run now)."""
    res = measured or runs(root, progress=progress)
    ours = static_cells()
    comp = peers.compare(LIB, flow.flow_home() / flow.KIT_LIB, ours)
    base = res["default"].get("cells", {})
    read = abc_reads(LIB, paths.build_dir("synth"))
    kit = sorted({k for v in comp.values() for k in v["peers"]})
    return {"runs": res, "ours": ours, "kit_peers": kit, "dynamic": [c for c in describe.all_cells() if c not in ours],
            "verdicts": verdicts(comp, base, res["adder map off"].get("cells", {})), "abc": read, "snippet": flow.SNIPPET,
            "lib": report._show(LIB), "slew_ps": peers.SLEW_NS * 1000, "load_ff": peers.LOAD_PF * 1000}


def render(data: dict) -> str:
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(Path(__file__).parent.parent / "templates"),
                             undefined=jinja2.StrictUndefined, trim_blocks=True, lstrip_blocks=True,
                             keep_trailing_newline=True)
    return env.get_template("synth.md.j2").render(**data)


def main(argv=None) -> int:
    ap = cli.parser("synth", __doc__)
    ap.add_argument("--out", type=cli.out_file, default=OUT)
    a = ap.parse_args(argv)
    try:
        text = render(gather())
    except (tools.ToolError, ValueError) as e:
        print(f"synth: ERROR {e}", file=sys.stderr)
        return 2
    tmp = a.out.with_suffix(".tmp")
    tmp.write_text(text)
    tmp.replace(a.out)
    print(f"synth: wrote {report._show(a.out)}")
    return 0
