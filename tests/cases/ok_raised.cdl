* exs_hd__nand3_1 -- test case for the raised gate-contact row. Hand-written schematic.
.SUBCKT exs_hd__nand3_1 A B C VGND VNB VPB VPWR Y
XN1 Y A m1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2 m1 B m2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN3 m2 C VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP2 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP3 Y C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ENDS
