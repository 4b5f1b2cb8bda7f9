* exs_hd__dot_dom_1 -- Kogge-Stone dot operator, clocked domino (footed), drive 1.
* Hand-written schematic, NOT derived from the layout.
* G = GI + PI*GJ, P = PI*PJ; CLK low precharges, CLK high evaluates. 19 transistors:
*   xg: precharge pfet (CLK) from VPWR; pull-down GI || (PI over GJ) to f; keeper: two pfets (gate G) in series
*   xp: precharge pfet (CLK) from VPWR; pull-down PI over PJ to f;        keeper: two pfets (gate P) in series
*       (G's keeper pfets are 0.46, P's 0.42: xg has less junction than before and a 0.6 VDD glitch on GI
*       took G to 0.11 VDD at ff 125 C with 2 x 0.42; see reports/sizing_dom.md)
*       ("over": the first is at the dynamic node; PI is at the dynamic node in both stacks)
*   f : ONE foot shared by both nodes, two footer nfets (CLK) in parallel to VGND. Sound because a
*       tree never discharges both nodes in one cycle (G and P of a span are never both 1), so the
*       foot carries one node's current at a time; see reports/sizing_dom.md.
*   G = INV(xg), P = INV(xp): static output inverters, nfet 0.42, pfet two fingers of 0.84 (skew 4).
* nfets sky130_fd_pr__nfet_01v8, pfets sky130_fd_pr__pfet_01v8_hvt, L = 0.15 um.
.SUBCKT exs_hd__dot_dom_1 CLK GI PI GJ PJ VGND VNB VPB VPWR G P
* shared foot: two footers
XF0 f CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XF1 f CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* G node
XPCG xg CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNGI xg GI f VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNPI xg PI mg VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNGJ mg GJ f VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XKG0 kg G VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.46 l=0.15
XKG1 xg G kg VPB sky130_fd_pr__pfet_01v8_hvt w=0.46 l=0.15
XIGN G xg VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XIGP0 G xg VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XIGP1 G xg VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
* P node
XPCP xp CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNPP xp PI mp VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNPJ mp PJ f VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XKP0 kp P VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XKP1 xp P kp VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XIPN P xp VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XIPP0 P xp VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XIPP1 P xp VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
.ENDS
