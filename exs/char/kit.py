"""A kit cell for calibration: Magic-extracted ('rc') from the kit GDS (exs.extract.extract_kit)."""
from pathlib import Path

from exs import extract


def netlist(kit_cell: str) -> Path:
    return extract.extract_kit(kit_cell, "rc")
