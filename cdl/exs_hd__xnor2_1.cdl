* exs_hd__xnor2_1 -- xnor2, drive 1. Hand-written schematic, NOT derived from the layout.
* Y = ~(A ^ B), complementary static CMOS, 12 transistors:
*   An = INV(A), Bn = INV(B)                      input inverters
*   pull-down: Y-(An || Bn)-k2-(A || B)-VGND        (Y low when A != B: (A | B) & (An | Bn))
*   pull-up:   VPWR-B-j-A-Y  ||  VPWR-Bn-j2-An-Y    (Y high when A == B)
* No output buffer: Y is driven by the complementary network itself (two series devices).
* nfets sky130_fd_pr__nfet_01v8 W=0.65, pfets sky130_fd_pr__pfet_01v8_hvt W=1.0, L = 0.15 um.
.SUBCKT exs_hd__xnor2_1 A B VGND VNB VPB VPWR Y
* input inverters
XNIA An A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPIA An A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XNIB Bn B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPIB Bn B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
* pull-down network
XNA k2 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNB k2 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNAN Y An k2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNBN Y Bn k2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* pull-up network
XPB j B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XPA Y A j VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XPBN j2 Bn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XPAN Y An j2 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ENDS
