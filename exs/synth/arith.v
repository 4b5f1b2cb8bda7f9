// A small arithmetic block for the synthesis check (exs.synth): two 8-bit adders, a subtractor,
// comparators and parities, all combinational between input and output ports.
module arith (
  input  [7:0] a, b, c,
  input        ci,
  output [8:0] sum,
  output [7:0] diff,
  output       lt, eq, gt,
  output       par_a, par_ab,
  output [7:0] x
);
  assign sum    = a + b + ci;
  assign diff   = a - c;
  assign lt     = a < b;
  assign eq     = a == b;
  assign gt     = b < c;
  assign par_a  = ^a;
  assign par_ab = ^(a ^ b ^ c);
  assign x      = (a ^ b) & ~c | (a ~^ c) & b;
endmodule
