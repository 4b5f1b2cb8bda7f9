* exs_hd__xor2_1 -- xor2, drive 1. Hand-written schematic, NOT derived from the layout.
* X = A ^ B, complementary static CMOS, 12 transistors:
*   An = INV(A), Bn = INV(B)                      input inverters
*   pull-down: X-A-m-B-VGND  ||  X-An-m2-Bn-VGND    (X low when A == B)
*   pull-up:   VPWR-(A || B)-k-(An || Bn)-X         (X high when A != B: (~A | ~B) & (A | B))
* No output buffer: X is driven by the complementary network itself (two series devices).
* nfets sky130_fd_pr__nfet_01v8 W=0.65, pfets sky130_fd_pr__pfet_01v8_hvt W=1.0, L = 0.15 um.
.SUBCKT exs_hd__xor2_1 A B VGND VNB VPB VPWR X
* input inverters
XNIA An A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPIA An A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XNIB Bn B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPIB Bn B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
* pull-down network
XNA X A m VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNB m B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNAN X An m2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNBN m2 Bn VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* pull-up network
XPA k A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XPB k B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XPAN X An k VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XPBN X Bn k VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ENDS
