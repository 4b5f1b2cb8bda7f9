"""Liberty characterisation of the cells: our own ngspice benches on the Magic-extracted R+C netlists.

One module per procedure (like CharLib):
  corners   Liberty corners (ours, and which kit Liberty matches each)
  cell      pins (CDL header), function (Verilog model via iverilog), edges and timing groups;
            a dynamic cell's from the tree's input cycles and its stateful model (one-way arcs)
  hdconv    hd's conventions read from the kit Liberty at run time (units, thresholds, indices)
  bench     the ngspice session: one deck, many grid points via `alter`, waveforms back
  delay     50 % delay and 20-80 % transition of an output edge
  pincap    input capacitance from the input charge while the input ramps
  power     internal energy of an edge (VPWR energy minus 1/2 C V^2 of the switching loads)
  leakage   per-state leakage from DC operating points
  canon     the extracted netlist in a canonical order (same layout, same Liberty)
  models    the MOSFET part of the kit model library, loaded in 0.1 s
  sizing    max_capacitance: where the slowest output edge reaches hd's max transition, searched at
            the grid's own point
  run       one cell at one corner (sizing session, search, grid session), many in a bounded pool
  kit       the kit cell used for calibration, extracted from the kit GDS
  check     Liberty parsing, table interpolation and the view checks (the tables: exs.resim)
  calibrate reports/calibration.md (python -m exs.char.calibrate)
"""
