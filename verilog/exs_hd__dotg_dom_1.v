// exs_hd__dotg_dom_1: grey Kogge-Stone dot operator (G only), clocked domino -- functional model (no power pins)
// Stateful: the dynamic node holds when neither its precharge nor its pull-down conducts.
// CLK low precharges (G = 0); CLK high evaluates (G = GI | PI & GJ, monotone rising).
`timescale 1ns / 1ps
module exs_hd__dotg_dom_1 (CLK, GI, PI, GJ, G);
    input  CLK, GI, PI, GJ;
    output reg G;
    always @* if (!CLK) G = 1'b0; else if (GI | PI & GJ) G = 1'b1;
endmodule
