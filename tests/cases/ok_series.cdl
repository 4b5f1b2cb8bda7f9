* exs_hd__celem_1 -- test case for the 0.36 pitch between contacted gates and the poly bridge. Hand-written.
.SUBCKT exs_hd__celem_1 A B VGND VNB VPB VPWR Z
XN1 Y A m VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2 m B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP1 VPWR A j VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP2 j B Y VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XN3 Z Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN4 Z Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP3 Z Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP4 Z Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ENDS
