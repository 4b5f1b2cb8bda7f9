* exs_hd__inv2_1 -- test case for the one-row break (tests/cases/ok_join.toml). Hand-written.
* X = INV(A), Y = INV(B); the two pfets share VPWR diffusion.
.SUBCKT exs_hd__inv2_1 A B VGND VNB VPB VPWR X Y
XN1 X A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP1 X A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XN2 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP2 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ENDS
