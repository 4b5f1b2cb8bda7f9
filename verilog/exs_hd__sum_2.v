// exs_hd__sum_2: prefix-adder sum cell, drive 2 -- functional model (no power pins)
// S = P ^ C; C is the late, monotonic carry (low during precharge), P the early propagate.
`timescale 1ns / 1ps
module exs_hd__sum_2 (P, C, S);
    input  P, C;
    output S;
    assign S = P ^ C;
endmodule
