"""Magic extraction of one cell into a spice netlist, with the port order taken from its CDL."""
import re
import shutil
import tempfile
from pathlib import Path

from exs import paths, tools

MODES = ("lvs", "sim", "rc")
MAGICRC = "libs.tech/magic/sky130A.magicrc"
SCRIPT = paths.TCL / "extract.tcl"


def _logical_lines(text: str) -> list[str]:
    """Spice lines with '+' continuations joined and comments dropped."""
    lines: list[str] = []
    for raw in text.splitlines():
        s = raw.strip()
        if s.startswith("+") and lines:
            lines[-1] += " " + s[1:]
        elif s and not s.startswith("*"):
            lines.append(s)
    return lines


DEVICE = re.compile(r"^(X\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__\S+)(.*)$")


def net(node: str) -> str:
    """A Magic R+C node name without its split suffix: 'A.t2' -> 'A', 'a_297_47.n3' -> 'a_297_47'."""
    return re.sub(r"\.[tn]\d+$", "", node)


def devices(text: str) -> list[dict]:
    """The transistors of an extracted netlist: line index, name, drain, gate, source (nets, without the R+C
    split suffix), the gate's node as written (gate_node) and the model."""
    out = []
    for i, line in enumerate(text.splitlines()):
        m = DEVICE.match(line)
        if m:
            out.append({"line": i, "name": m[1], "d": net(m[2]), "g": net(m[3]), "s": net(m[4]),
                        "gate_node": m[3], "model": m[6]})
    return out


def output_gates(text: str, outputs, skip=()) -> dict[str, list[str]]:
    """Per output, the gate nodes (as written) of the transistors whose drain or source is that output,
    leaving out gates on the nets in skip: a static output stage's input, a dynamic cell's dynamic node."""
    out: dict[str, list[str]] = {o: [] for o in outputs}
    for d in devices(text):
        for o in outputs:
            if o in (d["d"], d["s"]) and d["g"] not in skip and d["gate_node"] not in out[o]:
                out[o].append(d["gate_node"])
    return out


def subckt_block(text: str, name: str) -> list[str]:
    """The logical lines of '.subckt name' up to its '.ends'; empty if absent."""
    block: list[str] = []
    for line in _logical_lines(text):
        words = line.split()
        if not block and len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            block.append(line)
        elif block:
            block.append(line)
            if words[0].lower() == ".ends":
                return block
    return block


def subckt_ports(spice_path: Path, name: str) -> list[str]:
    """Pin names of '.subckt name' in spice_path, in header order (parameters 'k=v' left out)."""
    block = subckt_block(Path(spice_path).read_text(), name)
    if not block:
        raise tools.ToolError(f"no .subckt {name} in {spice_path}")
    return [w for w in block[0].split()[2:] if "=" not in w]


def _ports_file(cdl: Path, top: str, workdir: Path) -> Path:
    """A file with only the .subckt of top from cdl, for Magic's readspice."""
    block = subckt_block(Path(cdl).read_text(), top)
    if not block:
        raise tools.ToolError(f"no .subckt {top} in {cdl}")
    p = workdir / "ports.cdl"
    p.write_text(f"* ports of {top} from {cdl}\n" + "\n".join(block) + "\n")
    return p


def extract(cell: str, mode: str, gds: Path | None = None, cdl: Path | None = None,
            top: str | None = None, workdir: Path | None = None) -> Path:
    """Extract top (default cell) from gds in mode lvs|sim|rc; return <workdir>/<cell>_<mode>.spice."""
    if mode not in MODES:
        raise ValueError(f"mode must be one of {MODES}, not {mode!r}")
    gds = Path(gds) if gds else paths.gds(cell)
    cdl = Path(cdl) if cdl else paths.CDL / f"{cell}.cdl"
    top = top or cell
    for f in (gds, cdl):
        if not f.is_file():
            raise tools.ToolError(f"{cell}: input missing: {f}")
    workdir = Path(workdir) if workdir else paths.build_dir("extract", cell)
    workdir.mkdir(parents=True, exist_ok=True)
    out = workdir / f"{cell}_{mode}.spice"
    with tempfile.TemporaryDirectory(prefix=f"{mode}_", dir=workdir) as tmp:
        run_dir = Path(tmp)
        env = {"GDS": str(gds.resolve()), "TOP": top, "MODE": mode,
               "PORTS": str(_ports_file(cdl, top, run_dir))}
        cmd = ["magic", "-dnull", "-noconsole", "-rcfile", str(tools.kit_file(MAGICRC)), str(SCRIPT)]
        text = tools.run(cmd, run_dir, "magic.log", env=env, timeout=600)
        shutil.copy(run_dir / "magic.log", workdir / f"{cell}_{mode}.log")
        err = re.search(r"^EXS_ERROR (.*)$", text, re.M)
        produced = run_dir / f"{top}_{mode}.spice"
        if err or not produced.is_file():
            why = err.group(1) if err else "no netlist written"
            raise tools.ToolError(f"{cell}: magic {mode} extraction failed: {why}, see {workdir / f'{cell}_{mode}.log'}")
        shutil.move(produced, out)
    return out


def extract_kit(kit_cell: str, mode: str = "rc") -> Path:
    """A sky130_fd_sc_hd cell Magic-extracted from the kit GDS, with the port order of its .subckt in the
    kit spice netlist: build/extract/<kit_cell>/<kit_cell>_<mode>.spice, extracted once."""
    d = paths.build_dir("extract", kit_cell)
    out = d / f"{kit_cell}_{mode}.spice"
    if out.is_file():
        return out
    block = subckt_block(tools.kit_file(tools.HD_SPICE).read_text(), kit_cell)
    if not block:
        raise tools.ToolError(f"no .subckt {kit_cell} in $PDK_ROOT/sky130A/{tools.HD_SPICE}")
    with tempfile.TemporaryDirectory(dir=d) as tmp:
        cdl = Path(tmp) / f"{kit_cell}.cdl"
        cdl.write_text(f"* {kit_cell} ports, from $PDK_ROOT/sky130A/{tools.HD_SPICE}\n" + "\n".join(block) + "\n")
        return extract(kit_cell, mode, gds=tools.kit_file(tools.HD_GDS), cdl=cdl, workdir=d)

