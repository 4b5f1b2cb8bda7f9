// exs_hd__xor2_2: xor2, drive 2 -- functional model (no power pins)
`timescale 1ns / 1ps
module exs_hd__xor2_2 (A, B, X);
    input  A, B;
    output X;
    assign X = A ^ B;
endmodule
