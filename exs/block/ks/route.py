"""The 16-bit adders placed and routed (issue 12): each block's netlist (exs.block.ks.__main__.make_netlists)
through the block flow (exs.block.flow, exs/block/config.mk) and its sign-off (exs.block.signoff), then
the merged GDS Magic-extracted with parasitics (exs/tcl/extract.tcl mode rc, as the cells are: device,
wire and coupling C and wire R) as the bench's device under test.

What is kept as generated (config.mk's EXS_KEEP, exs/block/keep.tcl: dont_touch, released for CTS only):
every instance of our cells in our three blocks, and in the domino block also the hd clock buffers of the
paper's Fig. 6 tree (CTS builds on from them to the CLK pins with buffers of its own). The hd-only adders
are the flow's to resize and buffer. kept() checks the routed netlist: every kept instance of the
generated netlist is there by name with its master and, off the clock nets (which CTS rebuffers), the
same nets on its pins.
"""
import fnmatch
import json
import re
from pathlib import Path

from exs import extract, paths, tools

from .. import flow, signoff
from . import netlist, spice

# masters or instance names (Tcl globs) kept as generated: the domino clock tree's buffers by name, so the
# buffers CTS adds (hd clkbufs too) are left to the flow, which connects their supplies after CTS
KEEP = {"domino": "exs_hd__* clkroot " + " ".join(f"clkbuf_l{m}" for m in range(1, 5)), "d3l": "exs_hd__*",
        "oddeven": "exs_hd__*"}
# the real clock of each block: the domino clock net and its tree's nets; the others have none
CLOCKS = {"domino": {netlist.CLK, "clk_r"} | {f"clk_l{m}" for m in range(1, 5)}}


# The platform's power grid needs a core of about 29 um a side (met4 and met5 straps at a 27.2 um pitch,
# 13.6 um offset); at config.mk's 55 % the hd-only adders' cores are 27.2 um high and PDN fails. At 45 % they
# get one row more and end above 50 % once taps and the resizer's cells are counted (flow.problems checks).
UTILISATION = {"hd_ks": 45, "hd_plus": 45}
# The hd-only adders are the flow's to size and buffer, and are timed as a designer would time them: a clock
# they cannot meet (constraint.sdc: 1 ns of input and of output delay, so 0.5 ns for the adder), so the
# flow's timing repair makes them as fast as it can. Ours keep config.mk's 10 ns: the flow may not touch them.
HD_CLOCK_NS = 2.5


MODE = "rc"      # exs/tcl/extract.tcl: device, wire and coupling C and wire R (extresist), as for the cells
SUPPLIES = {"VDD": "VPWR", "VSS": "VGND"}    # the platform's pdn.tcl names the block's supplies VDD, VSS


def bench_supplies(spice_path: Path, top: str) -> Path:
    """Rename the top .subckt's supply nets to the bench's VPWR, VGND (whole tokens only), in place."""
    out, inside = [], False
    for line in Path(spice_path).read_text().splitlines():
        w = line.split()
        if w and w[0].lower() == ".subckt":
            inside = w[1] == top
        if inside:
            line = " ".join(SUPPLIES.get(t, t) for t in w)
        if w and w[0].lower() == ".ends":
            inside = False
        out.append(line)
    Path(spice_path).write_text("\n".join(out) + "\n")
    return Path(spice_path)


def extract_for_bench(gds: Path, verilog: Path, top: str, work: Path) -> Path:
    """The routed GDS Magic-extracted in MODE, ports in the netlist's order, supplies as the bench names them."""
    ports = work / "ports.cdl"
    sig = signoff.verilog_ports(verilog, top)
    ports.write_text(f"* ports of {top}\n.subckt {top} {' '.join(sig + list(SUPPLIES))}\n.ends\n")
    return bench_supplies(extract.extract(top, MODE, gds=gds, cdl=ports, workdir=work / "extract"), top)


def work_dir(block: str) -> Path:
    return paths.build_dir("ks", f"routed/{block}")


def kept(generated: str, routed: str, keep: str, clocks: set[str] = frozenset()) -> list[str]:
    """Kept instances (keep: globs on master or name) that the routed netlist lost, changed or rewired off
    the clock nets."""
    final = {name: (cell, pins) for cell, name, pins in spice.parse(routed)[3]}
    out = []
    for cell, name, pins in spice.parse(generated)[3]:
        if not any(fnmatch.fnmatchcase(cell, pat) or fnmatch.fnmatchcase(name, pat) for pat in keep.split()):
            continue
        got = final.get(name)
        if got is None or got[0] != cell:
            out.append(f"{name} ({cell}): {'gone' if got is None else 'now ' + got[0]}")
        elif any(got[1].get(p) != n for p, n in pins.items() if n not in clocks):
            out.append(f"{name} ({cell}): pins rewired")
    return out


def settings(block: str) -> dict[str, str]:
    """The flow variables the block's run sets over config.mk's: the hd-only adders' utilisation and clock."""
    extra = {"CORE_UTILIZATION": str(UTILISATION[block])} if block in UTILISATION else {}
    if block not in KEEP:
        extra["EXS_CLOCK_PERIOD"] = str(HD_CLOCK_NS)
    return extra


def route(block: str, verilog: Path, work: Path | None = None, progress=print) -> dict:
    """Flow, sign-off and C extraction of one block; the results (also work/route.json)."""
    top = f"ks16_{block}"
    work = Path(work or work_dir(block)).resolve()
    work.mkdir(parents=True, exist_ok=True)
    text = Path(verilog).read_text()
    m = flow.run(work, text, top=top, keep=KEEP.get(block), extra=settings(block))
    res = flow.results(work, top)
    progress(f"route {block}: flow {m['seconds']} s, DRT {m['drt_iterations']}, {m['utilization_pct']} %, "
             f"clock nets {m['cts_clock_nets']}; sign-off ...")
    s = signoff.check(res / "6_final.gds", res / "6_final.odb", top, work / "signoff")
    lost = kept(text, (res / "6_final.v").read_text(), KEEP[block], CLOCKS.get(block, set())) if block in KEEP else []
    ext = extract_for_bench(res / "6_final.gds", Path(verilog), top, work)
    bad = flow.problems(m, clocks=CLOCKS.get(block, set()), every_cell=False) + [f"not kept: {x}" for x in lost]
    if not s["clean"]:
        bad.append(f"sign-off: Magic {s['magic']['total']}, KLayout {s['klayout']['total']}, LVS {s['lvs']['reasons']}")
    out = {"block": block, "top": top, "flow": m, "signoff": s, "not_kept": lost, "extracted": str(ext),
           "problems": bad}
    (work / "route.json").write_text(json.dumps(out, indent=1, sort_keys=True) + "\n")
    progress(f"route {block}: {'clean' if not bad else 'FAILED: ' + '; '.join(bad)}")
    return out


def load(block: str) -> dict | None:
    f = work_dir(block) / "route.json"
    return json.loads(f.read_text()) if f.is_file() else None


def require_in(r: dict | None, block: str = "oddeven") -> Path:
    """The extracted netlist of r, a routed block's results, if it is clean (else: route first)."""
    if r is None or r["problems"] or not Path(r["extracted"]).is_file():
        raise tools.ToolError(f"block {block}: no clean routed extraction ({'; '.join(r['problems']) if r else 'not routed'}): "
                              f"run python -m exs.block.ks route --blocks {block}")
    return Path(r["extracted"])


def require(block: str) -> Path:
    return require_in(load(block), block)


def with_fault(routed: str, fault: tuple) -> str:
    """The routed netlist (the flow's 6_final.v) with fault (netlist.FAULTS, (level, column)) applied to
    that dot node's instance, as netlist.build applies it to the generated one."""
    kind, (m, i) = fault
    pat = re.compile(rf"^(\s*)(exs_hd__dotg?_oe[oe]_1)\s+dot_{m}_{i}\s*\((.*?)\);", re.M | re.S)
    hit = pat.search(routed)
    if hit is None:
        raise netlist.NetlistError(f"no odd/even dot instance dot_{m}_{i} in the routed netlist")
    pins = netlist.faulty(dict(re.findall(r"\.(\w+)\(\s*([^()]*?)\s*\)", hit.group(3))), kind)
    stmt = f"{hit.group(1)}{hit.group(2)} dot_{m}_{i} ({', '.join(f'.{p}({n})' for p, n in pins.items())});"
    return routed[:hit.start()] + stmt + routed[hit.end():]
