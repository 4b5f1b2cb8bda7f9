* Test input for exs.margin (damaged): output G pulled by an nfet only, no inverter drives it.
.SUBCKT margin_nfet_out CLK GI VGND VNB VPB VPWR G
XPG dg CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN1 dg GI VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XO G dg VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS
