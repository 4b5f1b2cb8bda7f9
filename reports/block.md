# The every-cell block (`make block`, issue 8)

Measured by `python -m exs.block` (2 cores, 95 s for the flow): the generated
9-bit Kogge-Stone netlist (`exs/block/netlist.py`) through OpenROAD-flow-scripts sky130hd with
`exs/block/config.mk` (hd rows, kit taps and power grid, the flow's default detailed-routing iteration
limit and post-route antenna repair), then Magic, KLayout and netgen on the merged GDS.

| figure | value |
|---|---|
| our instances in the routed netlist (every cell at least twice) | 53 of 19 cells |
| kit instances in the routed netlist (flops at the ports, CTS's clock tree) | clkbuf_1 x1, clkbuf_4 x5, clkinv_1 x1, clkinvlp_4 x1, dfxtp_1 x30 |
| core utilisation after the flow | 63 % (1602 um2 of 2545 um2 core) |
| detailed-routing violations by iteration | 40, 49, 35, 0 |
| post-route antenna checks (net violations) | 0, 0 |
| nets CTS treated as clocks | clk |
| Magic drc(full), flattened | 0 |
| KLayout sky130A_mr (feol, beol, offgrid) | 0 |
| netgen LVS, Magic extraction vs routed netlist | match (134 nets, 91 instances) |

| our cell | instances |
|---|--:|
| `exs_hd__dot_d3l_1` | 4 |
| `exs_hd__dot_dom_1` | 5 |
| `exs_hd__dot_oee_1` | 2 |
| `exs_hd__dot_oeo_1` | 2 |
| `exs_hd__dotg_d3l_1` | 2 |
| `exs_hd__dotg_dom_1` | 2 |
| `exs_hd__dotg_oee_1` | 2 |
| `exs_hd__dotg_oeo_1` | 2 |
| `exs_hd__pg_1` | 5 |
| `exs_hd__pg_2` | 4 |
| `exs_hd__sum_1` | 4 |
| `exs_hd__sum_2` | 4 |
| `exs_hd__xnor2_1` | 3 |
| `exs_hd__xnor2_2` | 2 |
| `exs_hd__xnor2_4` | 2 |
| `exs_hd__xor2_1` | 2 |
| `exs_hd__xor2_2` | 2 |
| `exs_hd__xor2_4` | 2 |
| `exs_hd__xor2tg_1` | 2 |
