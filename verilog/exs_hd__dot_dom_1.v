// exs_hd__dot_dom_1: Kogge-Stone dot operator, clocked domino -- functional model (no power pins)
// Stateful: a dynamic node holds when neither its precharge nor its pull-down conducts.
// CLK low precharges (G = P = 0); CLK high evaluates (G = GI | PI & GJ, P = PI & PJ, monotone rising).
`timescale 1ns / 1ps
module exs_hd__dot_dom_1 (CLK, GI, PI, GJ, PJ, G, P);
    input  CLK, GI, PI, GJ, PJ;
    output reg G, P;
    always @* if (!CLK) G = 1'b0; else if (GI | PI & GJ) G = 1'b1;
    always @* if (!CLK) P = 1'b0; else if (PI & PJ) P = 1'b1;
endmodule
