"""Issue 12, the parts without place-and-route: the Kogge-Stone tree description, the generated netlists
(iverilog against Python a + b, and the two block faults against it), the critical operands and the
report. The ngspice bench of the odd/even block runs on its routed netlist (tests/test_ks16_route.py: the
CI vector set on the extraction, the two faults on the routed netlist). The measurement is checked for
soundness, never for who wins."""
import dataclasses
import math

import pytest

from exs.block.ks import bench, check, netlist, operands, report, spice, synth, tree

BITS = 16
CI_CORNERS = ("tt_027C_1v80", "ss_125C_1v60")
PRE_OWN = ("pre_own", (3, 11))        # an odd node on the path of the CI set's long runs
SWAP = ("swap_gi_gj", (2, 5))


@pytest.fixture(scope="module")
def nets(tmp_path_factory):
    """Verilog and schematic-level SPICE of every block and of the two faulty odd/even blocks."""
    d = tmp_path_factory.mktemp("ks16")
    out = {}
    for form in netlist.FORMS:
        out[form] = d / f"{form}.v"
        out[form].write_text(netlist.verilog(netlist.build(form)))
    for fault in (PRE_OWN, SWAP):
        out[fault[0]] = d / f"{fault[0]}.v"
        out[fault[0]].write_text(netlist.verilog(netlist.build("oddeven", fault=fault)))
    for plus in (False, True):
        key = "hd_plus" if plus else "hd_ks"
        rtl = d / f"{key}_rtl.v"
        rtl.write_text(netlist.behavioural(BITS, plus))
        out[key] = synth.synthesise(rtl, f"ks16_{key}", d / f"{key}.v", d / f"syn_{key}")
    for key in list(out):
        out[key + ".spice"] = spice.from_verilog(out[key], d / f"{key}.spice")
    return out


# ---------------------------------------------------------------- tree and operands


def test_tree_counts_and_spans():
    tree.check(BITS)
    nodes = tree.nodes(BITS)
    assert len(nodes) == 49 and sum(n.black for n in nodes) == 34          # 15 + 14 + 12 + 8 nodes
    assert all(n.span[1] == 0 for n in nodes if not n.black)
    odd = [n for n in nodes if n.parity == "odd"]
    assert {n.level for n in odd} == {1, 3} and all(n.pre == (n.level - 2 if n.level > 1 else 0, n.col) for n in odd)
    for b in (2, 4, 8, 32, 64):
        tree.check(b)


@pytest.mark.parametrize("damage", ["lo", "pre", "black"])
def test_tree_check_catches_damage(damage):
    nodes = tree.nodes(BITS)
    k = next(i for i, n in enumerate(nodes) if n.level == 3 and n.black)
    n = nodes[k]
    nodes[k] = {"lo": dataclasses.replace(n, lo=(n.lo[0], n.lo[1] - 1)),
                "pre": dataclasses.replace(n, pre=(n.level - 1, n.col)),
                "black": dataclasses.replace(n, black=False)}[damage]
    with pytest.raises(AssertionError):
        tree.check(BITS, nodes)


def test_operands_are_what_they_claim():
    ops = operands.operands()
    operands.check_claims(ops, BITS)
    assert len({(o.a, o.b) for o in ops}) == len(ops)
    ks = {int(o.label.split(":")[1]) for o in ops if o.label.count(":") == 2}
    assert ks == set(range(BITS + 1))
    assert ops[0] == operands.Op(0xFFFF, 1, "worst")
    assert sum(o.label.startswith("random:") for o in ops) == operands.FULL_RANDOM
    # every start of every run length, in each family, is there (the worst case is also carry:15:1)
    runs = operands.runs(BITS)
    for fam in ("carry", "swap", "nocarry"):
        for k in range(1, BITS + 1):
            assert {int(o.label.split(":")[2]) for o in runs if o.label.startswith(f"{fam}:{k}:")} == set(range(BITS - k + 1))
    assert {(o.a, o.b) for o in runs} <= {(o.a, o.b) for o in ops}
    red = operands.reduced()
    operands.check_claims(red, BITS)
    assert red[0].label == "worst" and set(red) <= set(ops)


def test_operand_claim_check_catches_a_false_label():
    with pytest.raises(AssertionError):
        operands.check_claims([operands.Op(0b0111_1000, 0, "carry:5:3")], BITS)     # a run of 4


# ---------------------------------------------------------------- netlists, functional


def test_netlists_use_our_cells(nets):
    for form, kinds in (("domino", {"dom"}), ("d3l", {"d3l"}), ("oddeven", {"oeo", "oee"})):
        _, _, _, insts = spice.parse(nets[form].read_text())
        cells = [c for c, _, _ in insts]
        dots = [c for c in cells if "__dot" in c]
        assert len(dots) == 49 and {c.split("_")[-2] for c in dots} == kinds
        assert cells.count("exs_hd__pg_1") == BITS and cells.count("exs_hd__sum_1") == BITS - 1
        hd = {c for c in cells if c.startswith("sky130_fd_sc_hd__")}
        assert hd == ({netlist.ROOT_BUF, netlist.LEVEL_BUF} if form == "domino" else set())
    _, _, _, insts = spice.parse(nets["oddeven"].read_text())
    pins = {name: p for _, name, p in insts}
    assert pins["dot_3_11"]["GPRE"] == "g1_11" and pins["dot_3_11"]["GI"] == "g2_11"   # level m-2 / m-1
    assert pins["dot_1_11"]["GPRE"] == pins["dot_1_11"]["GI"] == "g0_11"
    for key in ("hd_ks", "hd_plus"):
        _, _, _, insts = spice.parse(nets[key].read_text())
        assert insts and all(c.startswith("sky130_fd_sc_hd__") for c, _, _ in insts)


@pytest.mark.parametrize("block", ["domino", "d3l", "oddeven", "hd_ks", "hd_plus"])
def test_functional_full_set(nets, block, tmp_path):
    form = "static" if block.startswith("hd") else block
    top = f"ks16_{block}"
    assert check.run(nets[block], top, form, BITS, operands.operands(), tmp_path) == []


@pytest.mark.parametrize("fault", [PRE_OWN, SWAP])
def test_functional_faults_fail(nets, fault, tmp_path):
    for ops in (operands.reduced(), EXPOSE_PRE_OWN if fault == PRE_OWN else EXPOSE_SWAP):
        bad = check.run(nets[fault[0]], "ks16_oddeven", "oddeven", BITS, ops, tmp_path)
        assert bad, f"{fault} passed the functional check"


def test_netlist_bad_requests():
    with pytest.raises(netlist.NetlistError):
        netlist.build("pass-transistor")
    with pytest.raises(netlist.NetlistError):
        netlist.build("d3l", fault=PRE_OWN)                     # no precharge pins
    with pytest.raises(netlist.NetlistError):
        netlist.build("oddeven", fault=("swap_gi_gj", (1, 0)))  # no node there


def test_spice_refuses_unknown_pin(tmp_path):
    v = tmp_path / "bad.v"
    v.write_text("module t (a, s);\n input a;\n output s;\n exs_hd__xor2_1 x (.A(a), .Q(a), .X(s));\nendmodule\n")
    with pytest.raises(spice.VerilogError):
        spice.from_verilog(v, tmp_path / "bad.spice")


def test_bench_refuses_wrong_ports(nets):
    top, ps = bench.ports(nets["d3l.spice"])
    with pytest.raises(bench.BenchError):
        bench._check_ports(ps, "domino", BITS)                  # no clk


# ---------------------------------------------------------------- ngspice


def _sound(r, ops):
    assert len(r["rows"]) == len(ops)
    for key in ("eval_delay_ps", "pre_delay_ps", "energy_pj", "leakage_ua"):
        assert r[key] is not None and math.isfinite(r[key]) and r[key] > 0, key
    assert r["eval_delay_ps"] < r["phase_ps"] and r["pre_delay_ps"] < r["phase_ps"]
    for row in r["rows"]:
        assert row["eval"]["wrong"] == [] and row["eval"]["settled"]
        assert row["energy_j"] > 0
        d = row["eval"]["delay_ps"]
        assert d is None or (math.isfinite(d) and d > 0)


# Node (3, 11) covers bits 11..4. With its precharge pins on its own outputs, a G or P that went high stays
# high (its pull-up is gated by it). Its reader, the even node (4, 11), evaluates only while its foot
# G(2,11) | P(2,11) conducts, so the stuck value shows only when bits 11..8 propagate. Consecutive pairs
# (one ngspice chunk): P(3,11) high, then bits 11..8 propagate, 7..4 kill, c4 = 1 (a stuck P gives c12 = 1);
# G(3,11) high, then bits 11..8 propagate alone (a stuck G gives c12 = 1).
EXPOSE_PRE_OWN = [operands.Op(0x0FF0, 0, "P(3,11) high"), operands.Op(0x0F08, 0x0008, "P(3,11) low, c4"),
                  operands.Op(0x0800, 0x0800, "G(3,11) high"), operands.Op(0x0F00, 0, "G(3,11) low, P(2,11)")]


# Node (2, 5) is even (foot g5 | p5): bit 5 propagates, bit 4 kills, bits 3, 2 carry: G(1,3) = 1, P(1,5) = 0,
# so G(2,5) = 0 but GI and GJ swapped give 1, and c6 = 1 (s[6] wrong).
EXPOSE_SWAP = [operands.Op(0x2C, 0x04, "G(1,3) high, P(1,5) low, foot on")]


def test_expose_pairs_fit_one_chunk():
    assert len(EXPOSE_PRE_OWN) <= bench.CHUNK


# ---------------------------------------------------------------- report


def test_paper_table_read_from_the_seed():
    t = report.paper_table()
    assert len(t) == 3 and all(set(g) == {"Domino", "D3L", "New"} for g in t)
    assert all(g["New"]["energy"] < g["Domino"]["energy"] for g in t)       # the paper's own claim, read back


def test_report_columns(tmp_path):
    row = {"kind": "schematic", "pass": True, "failed": [], "eval_delay_ps": 700.0, "pre_delay_ps": 600.0,
           "energy_pj": 1.5, "edp_pj_ps": 1050.0, "leakage_ua": 0.001, "worst_eval_op": "worst", "seconds": 1.0,
           "vdd": 1.8, "temp": 27}
    res = {"tt_027C_1v80": {"domino": row | {"clock_energy_pj": 0.5, "clock_share": 0.33}, "d3l": row,
                            "oddeven": row, "hd_ks": row | {"eval_delay_ps": 1400.0, "energy_pj": 3.0}}}
    text = report.render(res, {}, {"vectors": "test"})
    assert "SCHEMATIC-LEVEL" in text and "## tt_027C_1v80" in text
    head = next(ln for ln in text.splitlines() if ln.startswith("| block |"))
    cols = [c.strip() for c in head.strip("|").split("|")]
    assert "eval delay / hd-only" in cols and "energy / hd-only" in cols
    body = [ln for ln in text.splitlines() if ln.startswith("| odd/even |")]
    cells = [c.strip() for c in body[0].strip("|").split("|")]
    assert cells[cols.index("eval delay / hd-only")] == "0.50" and cells[cols.index("energy / hd-only")] == "0.50"


def test_bench_ports_of_an_extracted_block():
    sig = [f"{v}[{i}]" for v in "abs" for i in range(BITS)] + ["cout", "VPWR", "VGND"]
    bench._check_ports(sig + ["VSUBS"], "oddeven", BITS)                 # bulk ports as Magic may name them
    with pytest.raises(bench.BenchError):
        bench._check_ports(sig + ["VSUBS", "net17"], "oddeven", BITS)    # a stray port
    with pytest.raises(bench.BenchError):
        bench._check_ports([p for p in sig if p != "s[3]"], "oddeven", BITS)


@pytest.mark.parametrize("args", [["bench", "--vectors", "nope"], ["bench", "--corners", "tt"],
                                  ["bench", "--netlist", "oddeven=/no/such.spice"]])
def test_cli_bad_input(args, capsys):
    from exs import cli
    from exs.block.ks import __main__ as ks_main
    assert cli.run("block.ks", ks_main.main, args) == 2
    assert capsys.readouterr().err.startswith("block.ks: ERROR ")
