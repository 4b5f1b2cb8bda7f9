* exs_hd__dotg_oeo_1 -- odd data-precharged grey dot operator (G only), drive 1. Hand-written schematic,
* NOT derived from the layout. The G half of exs_hd__dot_oeo_1 (see its header and
* ../shared/seeds/000_4074d6591f30b051.txt section IV, Fig. 7), for the tree's last levels where
* only G is used: G = GI | PI & GJ, precharged by GPRE, PPRE = (G, P) of level m-2.
*   xg: pull-up   VPWR-GPRE-ug-PPRE-xg
*       pull-down xg-GI-VGND || xg-PI-mg-GJ-VGND
*       keeper    VPWR-(gate G)-xg;  G = INV(xg)
* No clock, no footer (odd node: precharge and evaluation inputs equally deep; a sequence that
* turns both networks on gives X in the model).
* 9 transistors. Sizes as the G half of exs_hd__dot_oeo_1 (reports/sizing_oe.md): pull-down nfets 0.65,
* pull-up pfets 1.0, keeper 0.42, inverter 0.42 / 2 x 0.84 (skew 4); nfets sky130_fd_pr__nfet_01v8,
* pfets sky130_fd_pr__pfet_01v8_hvt, L = 0.15 um.
.SUBCKT exs_hd__dotg_oeo_1 GPRE PPRE GI PI GJ VGND VNB VPB VPWR G
XPG1 ug GPRE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XPG2 xg PPRE ug VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XNGI xg GI VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNPI xg PI mg VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNGJ mg GJ VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XKG xg G VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XIGN G xg VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XIGP0 G xg VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XIGP1 G xg VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
.ENDS
