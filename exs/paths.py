"""Where things live: sources in the repo, rebuilt outputs under build/."""
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RULES = ROOT / "rules" / "sky130_hd.toml"
CELLS = ROOT / "cells"
CDL = ROOT / "cdl"
VERILOG = ROOT / "verilog"
REPORTS = ROOT / "reports"
TCL = Path(__file__).resolve().parent / "tcl"
BUILD = ROOT / "build"


def build_dir(kind: str, cell: str | None = None) -> Path:
    """build/<kind>/ or build/<kind>/<cell>/, created on demand."""
    d = BUILD / kind if cell is None else BUILD / kind / cell
    d.mkdir(parents=True, exist_ok=True)
    return d


def gds(cell: str) -> Path:
    return build_dir("gds") / f"{cell}.gds"
