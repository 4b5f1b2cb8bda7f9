"""16-bit Kogge-Stone adders from our cells (issue 12), the parts that need no place-and-route:
one description of the tree (tree.py), the structural netlists of the three dot forms and the hd-only
baseline's Verilog (netlist.py), the critical operands (operands.py), the functional check with iverilog
(check.py), the ngspice bench on a whole-adder SPICE netlist (spice.py, bench.py) and reports/ks16.md
(report.py). python -m exs.block.ks --help
"""
