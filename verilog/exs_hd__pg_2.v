// exs_hd__pg_2: pg generator, drive 2 -- functional model (no power pins)
`timescale 1ns / 1ps
module exs_hd__pg_2 (A, B, G, P);
    input  A, B;
    output G, P;
    assign G = A & B;
    assign P = A ^ B;
endmodule
