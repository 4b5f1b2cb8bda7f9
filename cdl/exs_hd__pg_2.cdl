* exs_hd__pg_2 -- pg generator, drive 2. Hand-written schematic, NOT derived from the layout.
* G = A & B, P = A ^ B, from one shared input stage:
*   n1 = NAND2(A, B)            shared input stage
*   G  = INV(n1)                generate
*   xn = OAI21(A, B, n1)        = ~((A | B) & n1) = XNOR(A, B)
*   P  = INV(xn)                propagate
* 18 transistors: as pg_1, with each output inverter in two fingers (twice the drive); nfets sky130_fd_pr__nfet_01v8, pfets sky130_fd_pr__pfet_01v8_hvt, L = 0.15 um.
.SUBCKT exs_hd__pg_2 A B VGND VNB VPB VPWR G P
* NAND2: series pull-down (A at the ground end), parallel pull-up
XNA m A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNB n1 B m VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPA n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XPB n1 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
* G inverter, two fingers
XNG0 G n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNG1 G n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPG0 G n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XPG1 G n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
* OAI21: (A || B) in series with n1 to ground; (A series B) || n1 to VPWR
XOA k A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XOB k B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XON xn n1 k VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XQB j B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XQA xn A j VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XQN xn n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
* P inverter, two fingers
XNP0 P xn VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNP1 P xn VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPP0 P xn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XPP1 P xn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ENDS
