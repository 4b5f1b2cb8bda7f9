"""python -m exs.block.ks {netlists,check,route,bench,report,all}

  netlists  build/ks/netlists/: the structural Verilog of ks16_domino, ks16_d3l, ks16_oddeven (from the
            tree description), the hd-only adders synthesised by Yosys (ks16_hd_ks, ks16_hd_plus) and the
            schematic-level SPICE of each
  check     iverilog: every netlist against Python a + b over the vector set
  route     each block through the block flow and its sign-off, then Magic-extracted with R and C
            (exs.block.ks.route) -> build/ks/routed/<block>/; exit 1 if any block is not clean
  bench     ngspice: every block at the corners over the vector set -> build/ks/results/<block>/<corner>.json;
            --netlist oddeven=path.spice swaps in another netlist (a Magic-extracted routed block) with
            --kind naming it (e.g. extracted-routed); --routed measures every block's routed extraction
  report    reports/ks16.md from build/ks/results (core area and routing figures from build/ks/routed)
  all       netlists, check, bench, report (with --routed: netlists, check, route, bench, report)
Vector sets: ci (exs.block.ks.operands.reduced), sample (every 4th operation of full, and the worst case),
full (exs.block.ks.operands.operands).
"""
import json
import re
import sys
import time
from pathlib import Path

from exs import cli, paths, picture, tools
from exs.block.__main__ import STYLE

from . import bench, check, netlist, operands, report, route, spice, synth, tree

BLOCKS = {"domino": "domino", "d3l": "d3l", "oddeven": "oddeven", "hd_ks": "static", "hd_plus": "static"}
SAMPLE_EVERY = 4
VECTOR_SETS = ("ci", "sample", "full")
PICTURE = paths.REPORTS / "ks16_oddeven.png"


def vector_set(name: str) -> tuple[list[operands.Op], str]:
    full = operands.operands()
    if name == "full":
        return full, (f"the full set, {len(full)} operations: every run family of `exs/block/ks/operands.py` for "
                      f"k = 0..16, the worst case a = 0xffff, b = 1, and {operands.FULL_RANDOM} random pairs "
                      f"(seed {operands.SEED})")
    if name == "sample":
        ops = full[::SAMPLE_EVERY]
        return ops, (f"the sample set, {len(ops)} operations: every {SAMPLE_EVERY}th operation of the full set "
                     f"({len(full)}, starting with the worst case a = 0xffff, b = 1)")
    if name == "ci":
        ops = operands.reduced()
        return ops, f"the CI set, {len(ops)} operations: {', '.join(o.label for o in ops)}"
    raise cli.BadValue(f"unknown vector set {name!r}: {', '.join(VECTOR_SETS)}")


def out_dir(*parts) -> Path:
    d = paths.BUILD.joinpath("ks", *parts)
    d.mkdir(parents=True, exist_ok=True)
    return d


def name(block: str) -> str:
    return f"ks{tree.BITS}_{block}"


def make_netlists(progress=print) -> dict[str, Path]:
    d = out_dir("netlists")
    out = {}
    for block, form in BLOCKS.items():
        v = d / f"{name(block)}.v"
        if form != "static":
            v.write_text(netlist.verilog(netlist.build(form)))
        else:
            rtl = d / f"{name(block)}_rtl.v"
            rtl.write_text(netlist.behavioural(plus=block == "hd_plus"))
            synth.synthesise(rtl, name(block), v, out_dir("synth", block))
        out[block] = spice.from_verilog(v, d / f"{name(block)}.spice")
        progress(f"netlist {block}: {v}, {out[block]}")
    return out


def run_check(ops, progress=print) -> bool:
    ok = True
    for block, form in BLOCKS.items():
        bad = check.run(out_dir("netlists") / f"{name(block)}.v", name(block), form, tree.BITS, ops, out_dir("check", block))
        ok &= not bad
        progress(f"check {block}: {'PASS' if not bad else 'FAIL'} ({len(ops)} operations){'' if not bad else ': ' + bad[0]}")
    return ok


def run_route(blocks, progress=print) -> bool:
    ok = True
    for block in blocks:
        r = route.route(block, out_dir("netlists") / f"{name(block)}.v", progress=progress)
        ok &= not r["problems"]
    return ok


def run_bench(ops, label, corners, blocks, swaps: dict[str, Path], kind: str, progress=print) -> bool:
    ok = True
    for block in blocks:
        net = swaps.get(block, out_dir("netlists") / f"{name(block)}.spice")
        for c in corners:
            r = bench.measure(net, BLOCKS[block], c, ops, out_dir("results", block),
                              kind=kind if block in swaps else "schematic", progress=progress)
            r["vectors"] = label
            (out_dir("results", block) / f"{c}.json").write_text(json.dumps(r, indent=1))
            ok &= r["pass"]
    return ok


def areas(routed: dict | None = None) -> dict[str, float]:
    """Sum of the LEF sizes of each block's instances (um2): the routed netlist's where the block is in
    routed (exs.block.ks.route results), else the generated or synthesised one."""
    size = {}
    for lef in (paths.ROOT / "lef" / "exs_hd.lef", tools.kit_file("libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef")):
        for m in re.finditer(r"^MACRO (\S+)\n(?:.*\n)*?\s*SIZE ([\d.]+) BY ([\d.]+)", lef.read_text(), re.M):
            size.setdefault(m.group(1), float(m.group(2)) * float(m.group(3)))
    out = {}
    for block in BLOCKS:
        v = out_dir("netlists") / f"{name(block)}.v"
        if block in (routed or {}):
            v = Path(routed[block]["flow"]["gds"]).with_name("6_final.v")
        if v.is_file():
            out[block] = sum(size[c] for c, _, _ in spice.parse(v.read_text())[3])
    return out


def write_report(progress=print) -> Path:
    res = report.load(out_dir("results"))
    if not res:
        raise tools.ToolError("no bench results in build/ks/results: run python -m exs.block.ks bench first")
    labels = sorted({r.get("vectors", "?") for c in res.values() for r in c.values()})
    measured = {b for c in res.values() for b, r in c.items() if r["kind"] != "schematic"}
    routed = {b: r for b in BLOCKS if b in measured and (r := route.load(b))}     # routed and measured so
    text = report.render(res, areas(routed), {"vectors": "; ".join(labels)}, routed)
    if "oddeven" in routed:       # the README's picture of a routed adder
        picture.render(Path(routed["oddeven"]["flow"]["gds"]), name("oddeven"), PICTURE, 8, STYLE)
        progress(f"wrote {PICTURE}")
    out = paths.REPORTS / "ks16.md"
    tmp = out.with_suffix(".tmp")
    tmp.write_text(text)
    tmp.replace(out)
    progress(f"wrote {out}")
    return out


def main(argv=None) -> int:
    ap = cli.parser("block.ks", __doc__)
    ap.add_argument("step", choices=("netlists", "check", "route", "bench", "report", "all"))
    ap.add_argument("--vectors", choices=VECTOR_SETS, default="ci")
    ap.add_argument("--corners", type=cli.Names(bench.CORNERS, "corners"), default=",".join(bench.CORNERS),
                    help="comma list")
    ap.add_argument("--blocks", type=cli.Names(BLOCKS, "blocks"), default=",".join(BLOCKS),
                    help="comma list of " + ", ".join(BLOCKS))
    ap.add_argument("--netlist", type=cli.Pairs(BLOCKS, cli.existing_file), action="append", default=[],
                    metavar="BLOCK=PATH", help="measure this SPICE netlist for BLOCK instead of the schematic-level one")
    ap.add_argument("--kind", type=cli.word, default="extracted-routed", help="what a --netlist is (named in the report)")
    ap.add_argument("--routed", action="store_true", help="route (all) and measure the routed extractions")
    a = ap.parse_args(argv)
    ops, label = vector_set(a.vectors)
    swaps = {b: p.resolve() for pairs in a.netlist for b, p in pairs.items()}
    t0 = time.monotonic()
    ok = True
    if a.step in ("netlists", "all"):
        make_netlists()
    if a.step in ("check", "all"):
        ok &= run_check(ops)
    if a.step == "route" or (a.step == "all" and a.routed):
        ok &= run_route(a.blocks)
    if a.routed and a.step in ("bench", "all"):
        swaps |= {b: route.require(b) for b in a.blocks}
    if a.step in ("bench", "all"):
        ok &= run_bench(ops, label, a.corners, a.blocks, swaps, a.kind)
    if a.step in ("report", "all"):
        write_report()
    print(f"{a.step}: {'PASS' if ok else 'FAIL'} in {time.monotonic() - t0:.0f} s")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(cli.run("block.ks", main, sys.argv[1:]))
