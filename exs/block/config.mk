# OpenROAD-flow-scripts config of our blocks (the every-cell block of issue 8, the adders of issue 12); run by
# exs.block.flow, which sets EXS_ROOT (the repo), EXS_TOP (the module) and EXS_BLOCK_V (its netlist), and
# EXS_KEEP (masters or instances kept as generated, Tcl globs) to the block's.  Never put comments on variable lines.
export PLATFORM = sky130hd
export DESIGN_NAME = $(EXS_TOP)
export DESIGN_NICKNAME = $(EXS_TOP)
export EXS_KEEP ?= exs_hd__*
export SYNTH_NETLIST_FILES = $(EXS_BLOCK_V)
export VERILOG_FILES = $(EXS_BLOCK_V)
export SDC_FILE = $(EXS_ROOT)/exs/block/constraint.sdc
export EXS_CLOCK_PERIOD ?= 10
export ADDITIONAL_LEFS = $(EXS_ROOT)/lef/exs_hd.lef
export ADDITIONAL_LIBS = $(EXS_ROOT)/lib/exs_hd__tt_025C_1v80.lib
export ADDITIONAL_GDS = $(sort $(wildcard $(EXS_ROOT)/build/gds/exs_hd__*.gds))
export CORE_UTILIZATION = 55
export PLACE_DENSITY = 0.70
export DONT_BUFFER_PORTS = 1
export PRE_FLOORPLAN_TCL = $(EXS_ROOT)/exs/block/keep.tcl
export POST_PDN_TCL = $(EXS_ROOT)/exs/block/connect.tcl
export PRE_CTS_TCL = $(EXS_ROOT)/exs/block/release.tcl
export POST_CTS_TCL = $(EXS_ROOT)/exs/block/keep.tcl
