"""The system tools and the process kit: found or a clear error, and run with logs kept."""
import os
import shutil
import subprocess
from pathlib import Path

from exs import jobs

TOOLS = ("magic", "netgen", "ngspice", "klayout", "openroad", "sta", "yosys", "iverilog", "vvp")


class ToolError(RuntimeError):
    """A tool run failed, or what it read or wrote is wrong."""


class SetupError(RuntimeError):
    """The machine is not set up: a tool, the kit (PDK_ROOT) or a kit file is missing. No ToolError, so a
    step's handler of one failed run or cell never takes it for one: it stops the step (exs.cli.run)."""


def require(name: str) -> str:
    path = shutil.which(name)
    if path is None:
        raise SetupError(f"'{name}' not found on PATH: install it or add it to PATH")
    return path


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SetupError("PDK_ROOT is not set: point it at the folder holding sky130A")
    p = Path(root) / "sky130A"
    if not p.is_dir():
        raise SetupError(f"PDK_ROOT={root} has no sky130A folder")
    return p


def kit_file(rel: str) -> Path:
    """A file of the kit, e.g. 'libs.tech/magic/sky130A.magicrc'; read in place, never copied into the repo."""
    p = pdk_root() / rel
    if not p.exists():
        raise SetupError(f"kit file missing: {p}")
    return p


HD = "libs.ref/sky130_fd_sc_hd"
HD_GDS = f"{HD}/gds/sky130_fd_sc_hd.gds"
HD_SPICE = f"{HD}/spice/sky130_fd_sc_hd.spice"


def run(cmd: list[str], cwd: Path, log: str, env: dict | None = None, timeout: int = 1800) -> str:
    """Run cmd in cwd, keep stdout+stderr in cwd/log, return the text; raise ToolError on a non-zero exit.
    The run waits for a slot of the checkout's job limit (exs.jobs)."""
    require(cmd[0])
    full_env = dict(os.environ, **(env or {}))
    with jobs.slot():
        proc = subprocess.run(cmd, cwd=cwd, env=full_env, stdin=subprocess.DEVNULL,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=timeout)
    (Path(cwd) / log).write_text(proc.stdout)
    if proc.returncode != 0:
        tail = "\n".join(proc.stdout.splitlines()[-15:])
        raise ToolError(f"{' '.join(cmd[:2])} failed (exit {proc.returncode}) in {cwd}, see {log}:\n{tail}")
    return proc.stdout


def check_all() -> list[str]:
    """Names of missing tools (empty when the machine has everything)."""
    missing = [t for t in TOOLS if shutil.which(t) is None]
    try:
        pdk_root()
    except SetupError as e:
        missing.append(str(e))
    return missing
