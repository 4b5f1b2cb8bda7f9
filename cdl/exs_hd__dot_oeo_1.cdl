* exs_hd__dot_oeo_1 -- odd data-precharged dot operator, drive 1. Hand-written schematic, NOT derived
* from the layout. Tree form of ../shared/seeds/000_4074d6591f30b051.txt section IV, Fig. 7 (odd node).
* (G, P) = (GI | PI & GJ, PI & PJ) of level m-1 spans; precharged by GPRE, PPRE = (G, P) of level m-2.
* Two dynamic nodes, each with a pull-up, a pull-down, a keeper and a skewed inverter:
*   xg: pull-up   VPWR-GPRE-ug-PPRE-xg (series pfets, on only while GPRE = PPRE = 0)
*       pull-down xg-GI-VGND || xg-PI-mg-GJ-VGND
*       keeper    VPWR-(gate G)-xg;  G = INV(xg)
*   xp: pull-up   VPWR-PPRE-xp
*       pull-down xp-PI-mp-PJ-VGND
*       keeper    VPWR-(gate P)-xp;  P = INV(xp)
* No clock and no footer: the odd node's precharge and evaluation inputs come through equally deep
* paths (m-2 levels), so the pull-up is off (GPRE or PPRE high) before any pull-down conducts, and the
* pull-downs are off (evaluation inputs low) before GPRE, PPRE fall. A sequence that breaks this
* shorts VPWR to VGND through the node; the model (verilog/exs_hd__dot_oeo_1.v) then gives X.
* 15 transistors. Sizes (reports/sizing_oe.md): pull-down nfets 0.65, xg pull-up pfets 1.0,
* xp pull-up 0.42, keepers 0.42, inverters 0.42 / 1.0 (P) and 0.42 / 2 x 0.84 (G, skew 4); nfets sky130_fd_pr__nfet_01v8,
* pfets sky130_fd_pr__pfet_01v8_hvt, L = 0.15 um.
.SUBCKT exs_hd__dot_oeo_1 GPRE PPRE GI PI GJ PJ VGND VNB VPB VPWR G P
* xg pull-up: GPRE at the rail, PPRE at the node
XPG1 ug GPRE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XPG2 xg PPRE ug VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
* xg pull-down: GI || (PI series GJ), GJ at the ground end
XNGI xg GI VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNPI xg PI mg VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNGJ mg GJ VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* xg keeper and G inverter
XKG xg G VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XIGN G xg VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XIGP0 G xg VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XIGP1 G xg VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
* xp pull-up, pull-down (PJ at the ground end), keeper, P inverter
XPP xp PPRE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNPP xp PI mp VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNPJ mp PJ VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XKP xp P VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XIPN P xp VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XIPP P xp VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ENDS
