* exs_hd__tst_1: test input for the report (two inverters, one with m=2)
.SUBCKT exs_hd__tst_1 A B VGND VNB VPB VPWR G P
XN1 G A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP1 G A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XN2 P B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=2
XP2 P B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ENDS
