* exs_hd__dotg_oee_1 -- even data-precharged grey dot operator (G only), drive 1. Hand-written schematic,
* NOT derived from the layout. The G half of exs_hd__dot_oee_1 (see its header and
* ../shared/seeds/000_4074d6591f30b051.txt section IV, Fig. 7), for the tree's last levels where
* only G is used: G = GI | PI & GJ, precharged by GPRE, PPRE = (G, P) of level m-2.
*   xg: pull-up   VPWR-GPRE-ug-PPRE-xg (two such pairs in parallel)
*       pull-down xg-GI-fg || xg-PI-mg-GJ-fg, then fg-(GPRE || PPRE)-VGND   (extra: XNFG*, XNFP*)
*       keeper    VPWR-(gate G)-k-(gate G)-xg;  G = INV(xg)
* The extra nfets: at an even level GPRE, PPRE fall while the evaluation inputs are still high; the
* foot (GPRE || PPRE) opens the pull-down in the same edge that turns the pull-up on.
* 15 transistors. Sizes (reports/sizing_oe.md, issue 11): pull-down nfets 0.65; foot two fingers of GPRE and
* two of PPRE, 0.65 each; pull-up two series pairs of 0.42 (the 0.84 pair split in two, sharing the xg drain);
* keeper two 0.42 pfets in series; inverter 0.42 / 1.0; nfets sky130_fd_pr__nfet_01v8,
* pfets sky130_fd_pr__pfet_01v8_hvt, L = 0.15 um.
.SUBCKT exs_hd__dotg_oee_1 GPRE PPRE GI PI GJ VGND VNB VPB VPWR G
* pull-up: two pairs, GPRE at the rail, PPRE at the node
XPG1 ug1 GPRE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPG2 xg PPRE ug1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPG3 ug2 GPRE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPG4 xg PPRE ug2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* pull-down: GI || (PI series GJ) down to the foot node fg
XNGI xg GI fg VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNPI xg PI mg VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNGJ mg GJ fg VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* foot: GPRE || PPRE, two fingers each
XNFG1 fg GPRE VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNFG2 fg GPRE VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNFP1 fg PPRE VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNFP2 fg PPRE VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* keeper: two in series; inverter
XKG1 k G VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XKG2 xg G k VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XIGN G xg VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XIGP G xg VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ENDS
