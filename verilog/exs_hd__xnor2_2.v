// exs_hd__xnor2_2: xnor2, drive 2 -- functional model (no power pins)
`timescale 1ns / 1ps
module exs_hd__xnor2_2 (A, B, Y);
    input  A, B;
    output Y;
    assign Y = ~(A ^ B);
endmodule
