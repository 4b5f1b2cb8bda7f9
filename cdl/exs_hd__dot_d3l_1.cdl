* exs_hd__dot_d3l_1 -- Kogge-Stone dot operator, data-driven dynamic logic (D3L), drive 1.
* Hand-written schematic, NOT derived from the layout. Gate of ../shared/seeds/000_4074d6591f30b051.txt
* Fig. 5(a) and 5(b) in one cell: G = GI + PI*GJ, P = PI*PJ. No clock: the pull-ups are driven by the
* evaluation inputs of the upper span (GI, PI), which are both low in precharge and never both low while
* a pull-down conducts, so pull-up and pull-down never fight.
*   xg: pull-up   VPWR-GI-ug-PI-xg, two parallel fingers (series pfets, on only while GI = PI = 0)
*       pull-down xg-GI-VGND || xg-PI-ng-GJ-VGND
*       keeper    VPWR-(gate G)-k-(gate G)-xg;  G = INV(xg)
*   xp: pull-up   VPWR-PI-xp
*       pull-down xp-PI-np-PJ-VGND
*       keeper    VPWR-(gate P)-xp;  P = INV(xp)
* 17 transistors. Sizes (reports/sizing_d3l.md), chosen so that precharge is not slower than evaluate:
* pull-down nfets 0.65; xg pull-up two fingers of 1.0 + 1.0 in series; xp pull-up 1.0; G keeper two 0.46
* pfets in series (issue 11), P keeper 0.42; G inverter 0.65 / 0.85 (less skew than the paper's: a wider
* pfet slows precharge), P inverter 0.65 / 1.0.
* nfets sky130_fd_pr__nfet_01v8, pfets sky130_fd_pr__pfet_01v8_hvt, L = 0.15 um.
.SUBCKT exs_hd__dot_d3l_1 GI PI GJ PJ VGND VNB VPB VPWR G P
* xg pull-up: GI at the rail, PI at the node; two fingers
XPG1 ug1 GI VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XPG2 xg PI ug1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XPG3 ug2 GI VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XPG4 xg PI ug2 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
* xg pull-down: GI || (PI series GJ), GJ at the ground end
XNGI xg GI VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNPI xg PI ng VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNGJ ng GJ VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* xg keeper (two in series) and G inverter
XKG1 k G VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.46 l=0.15
XKG2 xg G k VPB sky130_fd_pr__pfet_01v8_hvt w=0.46 l=0.15
XIGN G xg VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XIGP G xg VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.85 l=0.15
* xp pull-up, pull-down (PJ at the ground end), keeper, P inverter
XPP xp PI VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XNPP xp PI np VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNPJ np PJ VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XKP xp P VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XIPN P xp VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XIPP P xp VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ENDS
