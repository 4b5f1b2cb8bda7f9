"""The hd-only baseline: Yosys maps a behavioural adder (exs.block.ks.netlist.behavioural) onto the kit's
hd cells with ABC for delay (abc -D) against the kit's tt Liberty (no cell of ours offered), constants from conb_1."""
from pathlib import Path

from exs import tools

LIB = "libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
# kit cells the flow never uses in logic (ORFS sky130hd DONT_USE_CELLS keeps the same kinds out)
DELAY_TARGET_PS = 100     # ABC maps for delay against an unreachable target: the fastest hd adder it finds
DONT_USE = ("sky130_fd_sc_hd__probe_p_8", "sky130_fd_sc_hd__probec_p_8", "sky130_fd_sc_hd__lpflow_*")


def synthesise(src: Path, top: str, out: Path, work: Path) -> Path:
    lib = tools.kit_file(LIB)
    dont = " ".join(f"-dont_use {c}" for c in DONT_USE)
    script = "\n".join([
        f"read_verilog {Path(src).resolve()}",
        f"synth -flatten -top {top}",
        f"abc -D {DELAY_TARGET_PS} -liberty {lib} {dont}",
        "hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO",
        "opt_clean -purge",
        f"stat -liberty {lib}",
        f"write_verilog -noattr -noexpr -nohex -nodec {Path(out).resolve()}", ""])
    work.mkdir(parents=True, exist_ok=True)
    (work / "synth.ys").write_text(script)
    tools.run(["yosys", "-q", "-l", "yosys.log", "-s", "synth.ys"], work, "yosys.out")
    return Path(out)
