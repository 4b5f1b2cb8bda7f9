* exs_hd__xnor2_4 -- xnor2, drive 4. Hand-written schematic, NOT derived from the layout.
* Y = ~(A ^ B): XOR core (12 T, static CMOS, as exs_hd__xor2_1) -> xc; Y = INV(xc), 4 fingers.
* 20 transistors. The output stage is a real inverter: Y is restored and driven by
* 4 parallel nfet/pfet pairs, whatever the inputs.
* nfets sky130_fd_pr__nfet_01v8 W=0.65, pfets sky130_fd_pr__pfet_01v8_hvt W=1.0, L = 0.15 um.
.SUBCKT exs_hd__xnor2_4 A B VGND VNB VPB VPWR Y
* XOR core (as exs_hd__xor2_1): xc = A ^ B
*   An = INV(A), Bn = INV(B)
*   pull-down: xc-A-m-B-VGND  ||  xc-An-m2-Bn-VGND
*   pull-up:   VPWR-(A || B)-k-(An || Bn)-xc
XNIA An A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPIA An A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XNIB Bn B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPIB Bn B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XNA xc A m VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNB m B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNAN xc An m2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNBN m2 Bn VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPA k A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XPB k B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XPAN xc An k VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XPBN xc Bn k VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
* output inverter, 4 fingers: Y = INV(xc)
XNO0 Y xc VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPO0 Y xc VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XNO1 Y xc VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPO1 Y xc VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XNO2 Y xc VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPO2 Y xc VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XNO3 Y xc VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPO3 Y xc VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ENDS
