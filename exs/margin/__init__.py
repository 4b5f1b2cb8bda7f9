"""Electrical margins of the dynamic dot cells (exs.dynamic forms) on their extracted netlists.

python -m exs.margin [--corners all|ci|LIST] [CELL ...]   -> reports/margins.md

Four checks (exs.margin.checks), each with a stated limit (exs.margin.limits) and a damaged input it
must catch (tests/test_margins.py):
  keeper    the output holds through HOLD_US of evaluate with its pull-down off (every tree vector
            whose output stays 0), in CI at KEEPER_CORNERS; the dynamic node may droop by at most DROOP.
            Damage: the keeper deleted from a copy of the netlist (at HOLD_CORNER).
  glitch    a triangular glitch of base width GLITCH_PS and peak GLITCH_OK * VDD on an evaluation input
            leaves the output within LEVEL_TOL of its rail, in CI at every corner; the scan up to VDD (a
            run of its own, for the report) gives the threshold.
            Damage: a glitch of peak GLITCH_BAD * VDD must flip the output; a weaker keeper
            (tests/test_glitch_keeper.py).
  overlap   while the inputs return to zero in tree order, the charge through the pull-down's ground
            (0 V sources put in series with each pull-down device that ends on VGND) stays below
            OVERLAP_FC. Damage: the odd cell driven in the wrong order (precharge inputs first).
  sharing   every tree-legal sequence that leaves a pull-down internal node discharged and then opens it
            onto the floating dynamic node (all previous vectors x all next vectors x all arrival orders,
            one per distinct case within each output's cone); the output stays within LEVEL_TOL.
            Damage: SHARE_DAMAGE_FF added on each internal node.
Modules: netlist (the cell's structure from its netlist: dynamic node, keeper, pull-down, internal nodes;
instrumented and damaged copies), bench (stimulus, one ngspice transient, tree-order steps), checks,
verdict (pure functions of the measured values against the limits), report (all cells x corners,
reports/margins.md, its comparison with what CI measures, the command line).

Step sizes, checked once on the extracted exs_hd__dot_dom_1 and exs_hd__dot_oeo_1 when written: a 20 ps max
step gave the same glitch thresholds and node levels within 1 mV of a 4 ps one (tt 27 C); the hold's
20 ns max step gave node levels within 1.1 mV of a 2 ns one (keeper deleted, ff 125 C).
"""
from exs.margin.bench import Run, Stim, down, simulate, up, value, wrong_down
from exs.margin.checks import (Cell, at_corners, glitch, glitch_cases, keeper, overlap, sharing, sharing_cases,
                               threshold, worst_sharing)
from exs.margin.limits import (DROOP, DWELL_PS, EVEN_LEAD_PS, GLITCH_BAD, GLITCH_OK, GLITCH_PS, GLITCH_SCAN,
                               HOLD_CORNER, HOLD_TMAX_PS, HOLD_US, KEEPER_CORNERS, KEEPER_SLACK, OVERLAP_FC, SHARE_CI_K,
                               SHARE_DAMAGE_FF, TMAX_PS, WRONG_LEAD_PS)
from exs.margin import verdict
from exs.margin.netlist import Netlist, NetlistError, Stage, load_netlist
from exs.margin.report import dynamic_cells, measure, render, summary, write
