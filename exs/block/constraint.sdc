# One clock for the flops and the domino CLK pins; the block is judged on routing and sign-off, not speed.
# A block without a clk port (a combinational adder) gets the same clock as a virtual one for its IO delays.
set clk_port [get_ports -quiet clk]
if {[llength $clk_port]} { create_clock -name clk -period 10 $clk_port } else { create_clock -name clk -period 10 }
set_input_delay 1 -clock clk [delete_from_list [all_inputs] $clk_port]
set_output_delay 1 -clock clk [all_outputs]
