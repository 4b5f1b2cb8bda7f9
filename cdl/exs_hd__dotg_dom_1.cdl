* exs_hd__dotg_dom_1 -- grey Kogge-Stone dot operator (G only), clocked domino (footed), drive 1.
* Hand-written schematic, NOT derived from the layout.
* G = GI + PI*GJ; CLK low precharges, CLK high evaluates. 12 transistors:
*   xg: two precharge pfets (CLK) in parallel from VPWR; pull-down GI || (PI over GJ) to f ("over":
*       PI at the dynamic node); keeper: two 0.42 pfets (gate G) in series
*   f : two footer nfets (CLK) in parallel to VGND
*   G = INV(xg): static output inverter, nfet 0.42, pfet two fingers of 0.84 (skew 4).
* nfets sky130_fd_pr__nfet_01v8, pfets sky130_fd_pr__pfet_01v8_hvt, L = 0.15 um.
.SUBCKT exs_hd__dotg_dom_1 CLK GI PI GJ VGND VNB VPB VPWR G
XF0 f CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XF1 f CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPC0 xg CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPC1 xg CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNGI xg GI f VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNPI xg PI mg VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNGJ mg GJ f VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XKG0 kg G VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XKG1 xg G kg VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XIGN G xg VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XIGP0 G xg VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XIGP1 G xg VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
.ENDS
