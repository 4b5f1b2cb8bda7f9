"""The stated limits of the margin checks and the bench settings (reports/margins.md prints them)."""
from exs import sim

HOLD_CORNER = "ff_125C_1v95"   # where leakage is worst: the keeper test and its damage
# CI holds the keeper at these corners: the ss ones, where the held node dips lowest after an input step, and
# HOLD_CORNER; every cell's lowest node over all nine corners (reports/margins.md) lies at one of them or
# within KEEPER_SLACK * VDD of it (tests/test_margins.py checks the report). The glitch runs at every corner.
KEEPER_CORNERS = (*sim.CI_CORNERS, HOLD_CORNER)
KEEPER_SLACK = 0.005
HOLD_US = 100.0                # evaluate window (CLK high for domino: a clock of 5 kHz)
HOLD_TMAX_PS = 20000.0         # max step in the hold (nothing switches there)
DROOP = sim.LEVEL_TOL          # the held dynamic node stays above (1 - DROOP) * VDD
GLITCH_PS = 600.0              # glitch base width (triangle)
GLITCH_OK = 0.60               # peak / VDD that must not disturb the output
GLITCH_BAD = 1.00              # peak / VDD that must flip it (the check can fail)
GLITCH_SCAN = tuple(round(0.40 + 0.05 * k, 2) for k in range(13))   # 0.40 ... 1.00 of VDD
OVERLAP_FC = 2.0               # charge through the pull-down ground during one return to zero
WRONG_LEAD_PS = 500.0          # damage: the odd cell's precharge inputs fall this long before the rest
EVEN_LEAD_PS = 200.0           # the even cell's precharge inputs fall this long before the rest (tree)
SHARE_DAMAGE_FF = 20.0         # damage: extra capacitance on each pull-down internal node
DWELL_PS = 1000.0              # settle time after each input step
TMAX_PS = 20.0                 # transient max step (ngspice's default tolerances; PWL corners are breakpoints)
SHARE_CI_K = 2                 # sharing cases per output carried from the full search to the other CI corners
