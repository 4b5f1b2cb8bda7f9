"""Liberty corners. Simulation corners come from exs.sim.CORNERS; the Liberty tt corner is 25 C like
the kit's (the sim step's tt is 27 C), so it is added here. Each corner names the kit Liberty that
OpenSTA reads beside ours (the kit has no 125 C: ss_125C_1v60 pairs with ss_100C_1v60)."""
from dataclasses import dataclass

from exs import cli
from exs.sim import CORNERS as SIM_CORNERS, Corner

_OWN = {c.name: c for c in (
    Corner("tt_025C_1v80", "tt", 25, 1.80),
    Corner("ss_100C_1v60", "ss", 100, 1.60),
    Corner("tt_100C_1v80", "tt", 100, 1.80),
    Corner("ff_100C_1v95", "ff", 100, 1.95),
)}
CORNERS: dict[str, Corner] = {**SIM_CORNERS, **_OWN}

# CI: ours at -40 and 125 C, and the kit's sign-off set (OpenROAD-flow-scripts' sky130hd platform pairs
# ff_n40C_1v95 and ss_100C_1v60 with tt for multi-corner timing)
CI = ("tt_025C_1v80", "ss_n40C_1v60", "ss_125C_1v60", "ff_n40C_1v95", "ss_100C_1v60")
EXTRA = ("ff_100C_1v95", "ff_125C_1v95", "tt_100C_1v80", "tt_n40C_1v80", "tt_125C_1v80")

# our Liberty corner -> the kit Liberty corner read with it (same name where the kit has it)
KIT_MATCH = {
    "tt_025C_1v80": "tt_025C_1v80", "ss_n40C_1v60": "ss_n40C_1v60", "ss_125C_1v60": "ss_100C_1v60",
    "ff_n40C_1v95": "ff_n40C_1v95", "ff_100C_1v95": "ff_100C_1v95", "ff_125C_1v95": "ff_100C_1v95",
    "ss_100C_1v60": "ss_100C_1v60", "tt_100C_1v80": "tt_100C_1v80", "tt_n40C_1v80": "tt_025C_1v80",
    "tt_125C_1v80": "tt_100C_1v80",
}


@dataclass(frozen=True)
class LibCorner:
    name: str
    sim: Corner
    kit: str            # kit Liberty corner read beside ours


def get(name: str) -> LibCorner:
    if name not in KIT_MATCH or name not in CORNERS:
        raise ValueError(f"unknown Liberty corner {name!r}; known: {', '.join(KIT_MATCH)}")
    return LibCorner(name, CORNERS[name], KIT_MATCH[name])


# 'ci', 'extra', 'all' or a comma list (the type= of exs.liberty's --corners)
names = cli.Names(KIT_MATCH, "Liberty corners", {"ci": CI, "extra": EXTRA, "all": CI + EXTRA})
