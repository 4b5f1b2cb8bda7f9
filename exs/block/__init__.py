"""The library in a real flow: OpenROAD's pin access on every cell (pinaccess) and an every-cell block
taken through OpenROAD-flow-scripts to a routed, signed-off GDS (netlist, flow, signoff)."""
