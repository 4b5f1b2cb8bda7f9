// exs_hd__xor2_4: xor2, drive 4 -- functional model (no power pins)
`timescale 1ns / 1ps
module exs_hd__xor2_4 (A, B, X);
    input  A, B;
    output X;
    assign X = A ^ B;
endmodule
