// Hand-written for tests/test_liberty_dynamic.py: a D3L-form dot operator's stateful model (the G and P
// nodes precharge when their precharge inputs are low, evaluate on their pull-down, and hold otherwise).
module exs_hd__case_d3l_1 (GI, PI, GJ, PJ, G, P);
    input GI, PI, GJ, PJ;
    output reg G, P;
    always @* if (!GI & !PI) G = 1'b0; else if (GI | PI & GJ) G = 1'b1;
    always @* if (!PI) P = 1'b0; else if (PI & PJ) P = 1'b1;
endmodule
