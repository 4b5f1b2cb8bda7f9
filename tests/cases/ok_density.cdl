* exs_hd__buf_1 -- test case for the dense constructs (tests/cases/ok_density.toml). Hand-written.
* Y1 = INV(A) at 0.42 / 0.42, X = INV(Y1) at 0.65 / 1.0.
.SUBCKT exs_hd__buf_1 A VGND VNB VPB VPWR X
XN1 Y1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 Y1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN2 X Y1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP2 X Y1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ENDS
