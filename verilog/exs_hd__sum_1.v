// exs_hd__sum_1: prefix-adder sum cell, drive 1 -- functional model (no power pins)
// S = P ^ C; C is the late, monotonic carry (low during precharge), P the early propagate.
`timescale 1ns / 1ps
module exs_hd__sum_1 (P, C, S);
    input  P, C;
    output S;
    assign S = P ^ C;
endmodule
