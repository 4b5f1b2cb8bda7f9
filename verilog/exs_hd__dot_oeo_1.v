// exs_hd__dot_oeo_1: odd data-precharged dot operator, drive 1 -- functional model (no power pins).
// Stateful: each dynamic node precharges (output 0) while its pull-up conducts, evaluates (output 1)
// while its pull-down conducts, and holds otherwise; both at once is a VPWR-VGND short: X.
`timescale 1ns / 1ps
module exs_hd__dot_oeo_1 (GPRE, PPRE, GI, PI, GJ, PJ, G, P);
    input  GPRE, PPRE, GI, PI, GJ, PJ;
    output reg G, P;
    wire g_up = !GPRE & !PPRE, g_dn = GI | PI & GJ;
    wire p_up = !PPRE, p_dn = PI & PJ;
    always @* if (g_up & g_dn) G = 1'bx; else if (g_up) G = 1'b0; else if (g_dn) G = 1'b1;
    always @* if (p_up & p_dn) P = 1'bx; else if (p_up) P = 1'b0; else if (p_dn) P = 1'b1;
endmodule
