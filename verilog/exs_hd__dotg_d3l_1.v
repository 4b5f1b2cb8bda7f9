// exs_hd__dotg_d3l_1: Kogge-Stone grey dot operator, data-driven dynamic logic (D3L) -- functional model
// (no power pins). Stateful: the dynamic node precharges (G = 0) while its pull-up conducts (GI = PI = 0),
// evaluates (G = 1) while its pull-down conducts (GI | PI & GJ), and holds otherwise; the two never conduct
// together (the pull-down needs GI or PI high).
`timescale 1ns / 1ps
module exs_hd__dotg_d3l_1 (GI, PI, GJ, G);
    input  GI, PI, GJ;
    output reg G;
    always @* if (!GI & !PI) G = 1'b0; else if (GI | PI & GJ) G = 1'b1;
endmodule
