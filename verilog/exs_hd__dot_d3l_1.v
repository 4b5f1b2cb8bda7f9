// exs_hd__dot_d3l_1: Kogge-Stone dot operator, data-driven dynamic logic (D3L) -- functional model (no power pins).
// Stateful: each dynamic node precharges (output 0) while its pull-up conducts (xg: GI = PI = 0; xp: PI = 0),
// evaluates (output 1) while its pull-down conducts (G: GI | PI & GJ; P: PI & PJ), and holds otherwise.
// The pull-up and pull-down of a node never conduct together (each pull-down needs GI or PI high).
`timescale 1ns / 1ps
module exs_hd__dot_d3l_1 (GI, PI, GJ, PJ, G, P);
    input  GI, PI, GJ, PJ;
    output reg G, P;
    always @* if (!GI & !PI) G = 1'b0; else if (GI | PI & GJ) G = 1'b1;
    always @* if (!PI) P = 1'b0; else if (PI & PJ) P = 1'b1;
endmodule
