// exs_hd__xnor2_4: xnor2, drive 4 -- functional model (no power pins)
`timescale 1ns / 1ps
module exs_hd__xnor2_4 (A, B, Y);
    input  A, B;
    output Y;
    assign Y = ~(A ^ B);
endmodule
