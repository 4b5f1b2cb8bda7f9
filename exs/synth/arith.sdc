# exs.synth: a virtual 5 ns clock around the combinational block arith.v (ports in, ports out)
create_clock -name clk -period 5
set_input_delay 0.5 -clock clk [all_inputs]
set_output_delay 0.5 -clock clk [all_outputs]
