// exs_hd__dotg_oeo_1: odd data-precharged grey dot operator (G only), drive 1 -- functional model.
// Stateful: precharge (G = 0) while the pull-up conducts, evaluate (G = 1) while the pull-down does,
// hold otherwise; both at once is a VPWR-VGND short: X.
`timescale 1ns / 1ps
module exs_hd__dotg_oeo_1 (GPRE, PPRE, GI, PI, GJ, G);
    input  GPRE, PPRE, GI, PI, GJ;
    output reg G;
    wire g_up = !GPRE & !PPRE, g_dn = GI | PI & GJ;
    always @* if (g_up & g_dn) G = 1'bx; else if (g_up) G = 1'b0; else if (g_dn) G = 1'b1;
endmodule
