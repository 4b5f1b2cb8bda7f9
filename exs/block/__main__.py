"""make block: the every-cell block through the flow and sign-off; writes build/block/block.json,
reports/block.md and reports/exs_block.png (the routed block). Exit 1 if any check of issue 8 fails.

python -m exs.block [--no-report]"""
import json
import sys
import time

from .. import cli, paths, picture, tools
from . import flow, netlist, signoff

# the routed block's picture: nwell, li1 and metals 1-4, at 12 px/um
STYLE = [((64, 20), (225, 225, 190)), ((67, 20), (170, 150, 235)), ((68, 20), (60, 130, 220)),
         ((69, 20), (230, 120, 40)), ((70, 20), (60, 180, 90)), ((71, 20), (200, 60, 160))]


def report(m: dict, s: dict) -> str:
    counts = m["final_cells"]
    ours = {c: n for c, n in sorted(counts.items()) if c.startswith("exs_hd__")}
    kit = {c: n for c, n in sorted(counts.items()) if not c.startswith("exs_hd__")}
    rows = "\n".join(f"| `{c}` | {n} |" for c, n in ours.items())
    lvs = s["lvs"]
    return f"""# The every-cell block (`make block`, issue 8)

Measured by `python -m exs.block` ({m['cores']} cores, {m['seconds']} s for the flow): the generated
{netlist.BITS}-bit Kogge-Stone netlist (`exs/block/netlist.py`) through OpenROAD-flow-scripts sky130hd with
`exs/block/config.mk` (hd rows, kit taps and power grid, the flow's default detailed-routing iteration
limit and post-route antenna repair), then Magic, KLayout and netgen on the merged GDS.

| figure | value |
|---|---|
| our instances in the routed netlist (every cell at least twice) | {sum(ours.values())} of {len(ours)} cells |
| kit instances in the routed netlist (flops at the ports, CTS's clock tree) | {', '.join(f'{c.split("__")[1]} x{n}' for c, n in kit.items())} |
| core utilisation after the flow | {m['utilization_pct']} % ({m['design_area_um2']} um2 of {m['core_area_um2']:.0f} um2 core) |
| detailed-routing violations by iteration | {', '.join(map(str, m['drt_iterations']))} |
| post-route antenna checks (net violations) | {', '.join(map(str, m['antenna_checks']))} |
| nets CTS treated as clocks | {', '.join(m['cts_clock_nets'])} |
| Magic drc(full), flattened | {s['magic']['total']} |
| KLayout sky130A_mr (feol, beol, offgrid) | {s['klayout']['total']} |
| netgen LVS, Magic extraction vs routed netlist | {'match' if lvs['pass'] else 'FAIL: ' + '; '.join(lvs['reasons'])} ({lvs['nets'][0] if lvs['nets'] else '?'} nets, {lvs['instances'][0] if lvs['instances'] else '?'} instances) |

| our cell | instances |
|---|--:|
{rows}
"""


def main(argv: list[str]) -> int:
    ap = cli.parser("block", __doc__)
    ap.add_argument("--no-report", action="store_true", help="leave reports/block.md and the picture alone")
    a = ap.parse_args(argv)
    t0 = time.monotonic()
    work = flow.work_dir()
    print(f"block: flow ({flow.cores()} cores) ...", flush=True)
    try:
        verilog = netlist.generate()
        if missing := netlist.missing(verilog):
            print(f"block: cells placed fewer than twice: {missing}", file=sys.stderr)
            return 1
        m = flow.run(work, verilog)
        print(f"block: flow {m['seconds']} s, DRT {m['drt_iterations']}, {m['utilization_pct']} %, "
              f"clock nets {m['cts_clock_nets']}; sign-off ...", flush=True)
        s = signoff.check(flow.results(work) / "6_final.gds", flow.results(work) / "6_final.odb", flow.TOP, work / "signoff")
    except tools.ToolError as e:
        print(f"block: FAILED: {e}", file=sys.stderr)
        return 2
    (work / "block.json").write_text(json.dumps({"flow": m, "signoff": s}, indent=2, sort_keys=True) + "\n")
    bad = flow.problems(m) + ([] if s["clean"] else [f"sign-off: Magic {s['magic']['total']}, KLayout "
                                                       f"{s['klayout']['total']}, LVS {s['lvs']['reasons']}"])
    if not a.no_report:
        (paths.REPORTS / "block.md").write_text(report(m, s))
        picture.render(flow.results(work) / "6_final.gds", flow.TOP, paths.REPORTS / "exs_block.png", 12, STYLE)
    print(f"block: {'clean' if not bad else 'FAILED'} ({time.monotonic() - t0:.0f} s)")
    for b in bad:
        print(f"  {b}", file=sys.stderr)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(cli.run("block", main, sys.argv[1:]))
