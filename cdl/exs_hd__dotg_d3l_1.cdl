* exs_hd__dotg_d3l_1 -- Kogge-Stone grey dot operator, data-driven dynamic logic (D3L), drive 1.
* Hand-written schematic, NOT derived from the layout. Gate of ../shared/seeds/000_4074d6591f30b051.txt
* Fig. 5(a) alone: G = GI + PI*GJ (no P output: the last node of a column needs only G). No clock: the
* pull-up is driven by the evaluation inputs GI, PI of the upper span, both low in precharge and never both
* low while the pull-down conducts.
*   xg: pull-up   VPWR-GI-ug-PI-xg, two parallel fingers (series pfets, on only while GI = PI = 0)
*       pull-down xg-GI-VGND || xg-PI-ng-GJ-VGND
*       keeper    VPWR-(gate G)-k-(gate G)-xg;  G = INV(xg)
* 11 transistors, the G half of exs_hd__dot_d3l_1 with its sizes (reports/sizing_d3l.md, issue 11): pull-down
* nfets 0.65; pull-up two fingers of 1.0 + 1.0 in series; keeper two 0.46 pfets in series; inverter 0.65 / 0.85.
* nfets sky130_fd_pr__nfet_01v8, pfets sky130_fd_pr__pfet_01v8_hvt, L = 0.15 um.
.SUBCKT exs_hd__dotg_d3l_1 GI PI GJ VGND VNB VPB VPWR G
* xg pull-up: GI at the rail, PI at the node; two fingers
XPG1 ug1 GI VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XPG2 xg PI ug1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XPG3 ug2 GI VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XPG4 xg PI ug2 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
* xg pull-down: GI || (PI series GJ), GJ at the ground end
XNGI xg GI VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNPI xg PI ng VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNGJ ng GJ VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* keeper (two in series) and G inverter
XKG1 k G VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.46 l=0.15
XKG2 xg G k VPB sky130_fd_pr__pfet_01v8_hvt w=0.46 l=0.15
XIGN G xg VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XIGP G xg VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.85 l=0.15
.ENDS
