* exs_hd__xor2_4 -- xor2, drive 4. Hand-written schematic, NOT derived from the layout.
* X = A ^ B: XNOR core (12 T, static CMOS, as exs_hd__xnor2_1) -> xn; X = INV(xn), 4 fingers.
* 20 transistors. The output stage is a real inverter: X is restored and driven by
* 4 parallel nfet/pfet pairs, whatever the inputs.
* nfets sky130_fd_pr__nfet_01v8 W=0.65, pfets sky130_fd_pr__pfet_01v8_hvt W=1.0, L = 0.15 um.
.SUBCKT exs_hd__xor2_4 A B VGND VNB VPB VPWR X
* XNOR core (as exs_hd__xnor2_1): xn = ~(A ^ B)
*   An = INV(A), Bn = INV(B)
*   pull-down: xn-(An || Bn)-k2-(A || B)-VGND
*   pull-up:   VPWR-B-j-A-xn  ||  VPWR-Bn-j2-An-xn
XNIA An A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPIA An A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XNIB Bn B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPIB Bn B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XNA k2 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNB k2 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNAN xn An k2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNBN xn Bn k2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPB j B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XPA xn A j VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XPBN j2 Bn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XPAN xn An j2 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
* output inverter, 4 fingers: X = INV(xn)
XNO0 X xn VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPO0 X xn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XNO1 X xn VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPO1 X xn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XNO2 X xn VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPO2 X xn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XNO3 X xn VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPO3 X xn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ENDS
