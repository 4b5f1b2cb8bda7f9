"""reports/ks16.md from the bench results (build/ks/results/<block>/<corner>.json): one table per corner
like Table II of ../shared/seeds/000_4074d6591f30b051.txt, our forms and the hd-only adders, with the
paper's ratios to its domino adder, read from that file's Table II at run time, beside ours."""
import json
import re
from collections import Counter
from pathlib import Path

from exs import paths, tools

from . import bench, netlist, route

SEED = "000_4074d6591f30b051.txt"
ROWS = (("domino", "domino"), ("d3l", "d3l"), ("oddeven", "odd/even"), ("hd_ks", "hd-only (Yosys, Kogge-Stone)"),
        ("hd_plus", "hd-only (Yosys, a + b)"))
PAPER_ROW = {"domino": "Domino", "d3l": "D3L", "oddeven": "New"}
PAPER_CORNER = {"tt_027C_1v80": 0, "ss_125C_1v60": 1, "ff_n40C_1v95": 2}   # Table II row groups, in order
PAPER_COLS = ("pre", "eval", "energy", "clock", "edp", "leak", "leak_clock", "area")


def seeds_dir() -> Path:
    """../shared/seeds as the guide names it: the first shared/seeds above the checkout (a clone anywhere)."""
    for d in [paths.ROOT, *paths.ROOT.parents]:
        if (d / "shared" / "seeds" / SEED).is_file():
            return d / "shared" / "seeds"
    raise tools.ToolError(f"cannot find shared/seeds/{SEED} above {paths.ROOT}")


def paper_table() -> list[dict[str, dict[str, float]]]:
    """Table II of the paper: per corner group (TT 25 C, SS 125 C, FF -55 C), per form, its columns."""
    text = (seeds_dir() / SEED).read_text()
    start = text.index("TABLE II")
    rows = re.findall(r"(Domino|D3L|New)((?:\t[\d.]+){8})", text[start:start + 3000])
    if len(rows) != 9:
        raise tools.ToolError(f"{SEED}: Table II has {len(rows)} rows, expected 9")
    groups = [{}, {}, {}]
    for k, (name, nums) in enumerate(rows):
        groups[k // 3][name] = dict(zip(PAPER_COLS, map(float, nums.split())))
    return groups


def _f(x, fmt="{:.0f}"):
    return "n/a" if x is None else fmt.format(x)


def _ratio(x, y):
    return None if x is None or y in (None, 0) else x / y


def load(results: Path) -> dict[str, dict[str, dict]]:
    out = {}
    for key, _ in ROWS:
        for corner in bench.CORNERS:
            f = results / key / f"{corner}.json"
            if f.is_file():
                out.setdefault(corner, {})[key] = json.loads(f.read_text())
    return out


FORMS = {"domino": "domino", "d3l": "d3l", "oddeven": "oddeven"}


def _added(key: str, final: dict[str, int]) -> str:
    """Instances in the routed netlist beyond the generated one (our forms; the hd-only adders: n/a)."""
    if key not in FORMS:
        return "n/a (the flow's to resize)"
    gen = Counter(i.cell for i in netlist.build(FORMS[key]).insts)
    extra = Counter(final) - gen
    return ", ".join(f"{c.split('__')[-1]} x{n}" for c, n in sorted(extra.items())) or "none"


def _routing(routed: dict[str, dict]) -> list[str]:
    """The place-and-route and sign-off table of the routed blocks (exs.block.ks.route)."""
    lines = ["## Place and route, sign-off", "",
             "Each block through the block flow (`exs/block/flow.py`, `exs/block/config.mk`: OpenROAD-flow-scripts "
             "sky130hd, hd rows, kit tap cells, the platform's power grid, the default detailed-routing iteration "
             "limit, post-route antenna repair on) and the block sign-off (`exs/block/signoff.py`) by "
             "`python -m exs.block.ks route` (`exs/block/ks/route.py`). Our blocks keep every instance of our cells "
             "(and the domino block its hd clock buffers) as generated: `dont_touch` from `exs/block/keep.tcl` on "
             "the masters or instances `EXS_KEEP` names, released for CTS only, checked on the routed netlist (same "
             "name, master, and nets off the clock); the hd-only adders are the flow's to resize and buffer. "
             "config.mk asks for 55 % utilisation; the hd-only adders are floorplanned at "
             f"{route.UTILISATION['hd_ks']} % (`route.UTILISATION`: at 55 % their core is 27.2 um high, too small "
             "for the platform's met4/met5 straps) and end above 50 % with the taps.", "",
             "| block | core utilisation | design area, taps included [um2] | core area [um2] | DRT violations by iteration | "
             "antenna checks | CTS clock nets | Magic drc(full) | KLayout (feol, beol, offgrid) | netgen LVS | "
             "kept as generated | cells the flow added | flow [s] |",
             "|---|--:|--:|--:|---|---|---|--:|--:|---|---|---|--:|"]
    for key, label in ROWS:
        if key not in routed:
            continue
        r = routed[key]
        m, s = r["flow"], r["signoff"]
        lvs = s["lvs"]
        lines.append("| " + " | ".join([
            label, f"{m['utilization_pct']} %", f"{m['design_area_um2']}", f"{m['core_area_um2']:.0f}",
            ", ".join(map(str, m["drt_iterations"])), ", ".join(map(str, m["antenna_checks"])),
            ", ".join(m["cts_clock_nets"]) or "none (no clock)", str(s["magic"]["total"]), str(s["klayout"]["total"]),
            ("match" if lvs["pass"] else "FAIL") + f" ({lvs['nets'][0] if lvs['nets'] else '?'} nets, "
            f"{lvs['instances'][0] if lvs['instances'] else '?'} instances)",
            ("yes" if not r["not_kept"] else f"NO ({len(r['not_kept'])})") if key in FORMS else "n/a",
            _added(key, m["final_cells"]), str(m["seconds"])]) + " |")
    return lines + [""]


def render(res: dict[str, dict[str, dict]], areas: dict[str, float], meta: dict, routed: dict | None = None) -> str:
    paper = paper_table()
    routed = routed or {}
    kinds = sorted({r["kind"] for c in res.values() for r in c.values()})
    lines = ["# 16-bit Kogge-Stone adders: our three dot forms against hd-only (issue 12)", "",
             "Generated by `python -m exs.block.ks report` (`make blocks`) from the ngspice bench results "
             "(`exs/block/ks/bench.py`); do not edit.", "",
             f"**Netlists measured: {', '.join(kinds)}.**" + (
                 " These are SCHEMATIC-LEVEL numbers: our hand-written CDL of each cell and the kit's hd spice, "
                 "flattened, no wiring parasitics, no placement or routing. They are not post-layout figures."
                 if kinds == ["schematic"] else ""), "",
             f"Operand sets: {meta['vectors']}. Every sum and cout is checked against Python `a + b` at the end of "
             "every evaluate phase, and every output at its precharged value at the end of every precharge phase.", "",
             "Method (`exs/block/ks/bench.py`): every output loaded with "
             f"{bench.LOAD_FF} fF (the paper's flip-flop load), input edges {bench.SLEW_PS:.0f} ps 20-80 % from ideal "
             f"sources, transient max step {bench.max_step_ps('schematic'):g} ps ({bench.max_step_ps('extracted'):g} ps on a "
             "routed extraction, whose phases are as much longer). Domino: the operands change while clk is low, delays from the clk edge at the block pin "
             "(clock tree included, pg stage not in the path); D3L and odd/even: operands return to zero to "
             "precharge, delays from the operand edge (pg stage included); hd-only: operands go from one pair "
             "to the next. Precharge and evaluation delay: the last 50 % crossing of any output (s, cout) after the "
             "edge, worst over the operations. Energy: charge from VPWR and VPB per operation (precharge + "
             "evaluate) times VDD, mean over the operations. Clock tree (domino): energy per clk cycle with the "
             "operands held at zero (clock buffers and the cells' CLK pins). Leakage: VPWR + VPB current at the "
             "all-low operating point. Cell area: the LEF sizes of the instances, of the routed netlist where the "
             "block is routed (tap, fill and decap cells not counted), else of the generated or synthesised one; "
             "core area: the routed block's core (the flow's floorplan).", "",
             "Blocks (`exs/block/ks/netlist.py`, from the one tree description `exs/block/ks/tree.py`): "
             "exs_hd__pg_1 per bit, 49 dot cells (34 black, 15 grey), exs_hd__sum_1 for s[1..15] and "
             "exs_hd__xor2_1 for s[0]; the odd/even block takes GPRE, PPRE from level m-2 of the same column "
             "(level 1 from g, p). The only hd cells in our blocks are the domino clock tree's (one clkbuf_2 "
             "root, one clkbuf_4 per tree level, as the paper's Fig. 6): we have no buffer of our own; the routed domino "
             "block also has the buffers and dummy loads CTS adds below them (the routing table). "
             "hd-only: Yosys `synth -flatten` and `abc -D` against the kit's tt Liberty "
             "(`exs/block/ks/synth.py`), from a behavioural Kogge-Stone Verilog and from `a + b`; routed, the flow "
             f"sizes and buffers it under a {route.HD_CLOCK_NS:g} ns clock it cannot meet (our adders: 10 ns, kept "
             "as generated), so the routed hd-only rows are timed for speed (the routing table's cells are the "
             "routed ones).", "",
             f"Paper figures: the ratios to the paper's domino adder are computed from Table II of "
             f"`../shared/seeds/{SEED}` (read at run time: its 64-bit adders in 90 nm; its corners TT 25 C, SS 125 C, "
             "FF -55 C beside ours tt 27 C, ss 125 C, ff -40 C). `eval delay / hd-only` and `energy / hd-only` "
             "divide by the better hd-only adder at that corner (the smaller delay, the smaller energy).", ""]
    for corner in bench.CORNERS:
        if corner not in res:
            continue
        r, pg = res[corner], paper[PAPER_CORNER[corner]]
        c = next(iter(r.values()))
        lines += [f"## {corner} (VDD {c['vdd']} V, {c['temp']} C)", ""]
        dom = r.get("domino", {})
        hd = [r[k] for k in ("hd_ks", "hd_plus") if k in r]
        hd_delay = min((h["eval_delay_ps"] for h in hd), default=None)
        hd_energy = min((h["energy_pj"] for h in hd), default=None)
        head = ["block", "netlist", "pass", "precharge delay [ps]", "eval delay [ps]", "energy / op [pJ]",
                "clock tree [pJ] (share)", "E*d [pJ*ps]", "leakage [nA]", "cell area [um2]", "core area [um2]",
                "eval delay / domino", "paper eval / domino", "energy / domino", "paper energy / domino",
                "E*d / domino", "paper E*d / domino", "eval delay / hd-only", "energy / hd-only"]
        lines += ["| " + " | ".join(head) + " |", "|" + "---|" * 2 + "---|" + "--:|" * (len(head) - 3)]
        for key, label in ROWS:
            if key not in r:
                continue
            x = r[key]
            pr = pg.get(PAPER_ROW.get(key, ""), None)
            pd = pg["Domino"]
            clock = (f"{x['clock_energy_pj']:.3f} ({100 * x['clock_share']:.0f} %)" if "clock_energy_pj" in x else "0")
            cells = [label, x["kind"], "yes" if x["pass"] else f"NO ({len(x['failed'])})",
                     _f(x.get("pre_delay_ps")), _f(x["eval_delay_ps"]), _f(x["energy_pj"], "{:.3f}"), clock,
                     _f(x["edp_pj_ps"], "{:.0f}"), _f(x["leakage_ua"] * 1e3, "{:.2f}"), _f(areas.get(key), "{:.1f}"),
                     _f(routed[key]["flow"]["core_area_um2"] if key in routed else None, "{:.0f}"),
                     _f(_ratio(x["eval_delay_ps"], dom.get("eval_delay_ps")), "{:.2f}"),
                     _f(pr and pr["eval"] / pd["eval"], "{:.2f}"),
                     _f(_ratio(x["energy_pj"], dom.get("energy_pj")), "{:.2f}"),
                     _f(pr and pr["energy"] / pd["energy"], "{:.2f}"),
                     _f(_ratio(x["edp_pj_ps"], dom.get("edp_pj_ps")), "{:.2f}"),
                     _f(pr and pr["edp"] / pd["edp"], "{:.2f}"),
                     _f(_ratio(x["eval_delay_ps"], hd_delay), "{:.2f}"), _f(_ratio(x["energy_pj"], hd_energy), "{:.2f}")]
            lines.append("| " + " | ".join(cells) + " |")
        sets = {r[k].get("vectors", "?") for k, _ in ROWS if k in r}
        lines += ["", "Operands at this corner: " + (next(iter(sets)) if len(sets) == 1 else "; ".join(
            f"{lab}: {r[k].get('vectors', '?')}" for k, lab in ROWS if k in r)) + "."]
        lines += ["Worst operations (evaluate): " + ", ".join(
            f"{lab}: `{r[k]['worst_eval_op']}`" for k, lab in ROWS if k in r) + ".",
            "Bench time (wall, this corner): " + ", ".join(
            f"{lab} {r[k]['seconds']:.0f} s" for k, lab in ROWS if k in r) + ".", ""]
    lines += _routing(routed) if routed else []
    lines += ["## Post-layout", "",
              "`make blocks` (`python -m exs.block.ks all --routed --vectors full`) measures every routed block: its "
              "merged GDS Magic-extracted with parasitics as the cells are (`exs/tcl/extract.tcl` mode rc: device, "
              "wire and coupling capacitance and wire resistance), the platform's VDD and VSS renamed VPWR and VGND, its phases "
              f"{bench.ROUTED_PHASES}x the schematic bench's (`bench.ROUTED_PHASES`). The bench takes any SPICE netlist "
              "whose top .subckt has the block's ports (a[i], b[i], clk for domino, s[i], cout, VPWR, VGND; VPB, VNB "
              "optional, VSUBS tied with VNB): `python -m exs.block.ks bench --netlist BLOCK=PATH --kind KIND` "
              "measures another one; the netlist column names the kind measured.", "",
              "## Goals of issue 12", "",
              "Eval delay <= 0.5x the hd-only adder's and energy per operation <= hd-only's: read from the "
              "`eval delay / hd-only` and `energy / hd-only` columns above; reported, never asserted.", ""]
    return "\n".join(lines)
