// exs_hd__pg_1: pg generator, drive 1 -- functional model (no power pins)
`timescale 1ns / 1ps
module exs_hd__pg_1 (A, B, G, P);
    input  A, B;
    output G, P;
    assign G = A & B;
    assign P = A ^ B;
endmodule
