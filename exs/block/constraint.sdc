# One clock for the flops and the domino CLK pins, of period EXS_CLOCK_PERIOD (ns, config.mk: 10, where a block is
# judged on routing and sign-off, not speed; exs.block.ks.route sets less for the hd-only adders, so that the
# flow sizes and buffers them for speed). A block without a clk port (a combinational adder) gets the same
# clock as a virtual one for its IO delays.
set period $::env(EXS_CLOCK_PERIOD)
set clk_port [get_ports -quiet clk]
if {[llength $clk_port]} { create_clock -name clk -period $period $clk_port } else { create_clock -name clk -period $period }
set_input_delay 1 -clock clk [delete_from_list [all_inputs] $clk_port]
set_output_delay 1 -clock clk [all_outputs]
