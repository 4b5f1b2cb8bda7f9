* exs_hd__dot_oee_1 -- even data-precharged dot operator, drive 1. Hand-written schematic, NOT derived
* from the layout. Tree form of ../shared/seeds/000_4074d6591f30b051.txt section IV, Fig. 7 (even node).
* (G, P) = (GI | PI & GJ, PI & PJ) of level m-1 spans; precharged by GPRE, PPRE = (G, P) of level m-2.
* As exs_hd__dot_oeo_1, plus one extra nfet stage at the ground end of each pull-down:
*   xg: pull-up   VPWR-GPRE-ug-PPRE-xg
*       pull-down xg-GI-fg || xg-PI-mg-GJ-fg, then fg-(GPRE || PPRE)-VGND   (extra: XNFG, XNFP)
*       keeper    VPWR-(gate G)-xg;  G = INV(xg)
*   xp: pull-up   VPWR-PPRE-xp
*       pull-down xp-PI-mp-PJ-fp, then fp-PPRE-VGND                          (extra: XNFPP)
*       keeper    VPWR-(gate P)-xp;  P = INV(xp)
* Why: at an even level the precharge inputs come through one level fewer than the evaluation inputs
* (m/2 - 1 against m/2 levels), so GPRE, PPRE fall while GI, PI, GJ, PJ are still high. The pull-up
* then turns on while the evaluation nfets still conduct; the extra nfets are driven by the same
* GPRE, PPRE and open the pull-down in the same edge, so VPWR never sees a path to VGND. On the way up
* GPRE or PPRE rises first (pull-up off, foot on) and the node evaluates through the foot.
* xg needs (GPRE || PPRE): its pull-up is off when either is high. xp needs PPRE only: its pull-up is
* PPRE alone. The extra nfets sit at the ground end, so the foot node is already low when the late
* evaluation inputs arrive.
* 21 transistors. Sizes (reports/sizing_oe.md, issue 11): pull-down and foot nfets 0.65, xg's foot with two
* PPRE fingers (the late-input arc, PI and GJ, runs through PPRE: GI = 0 there, so GPRE = 0), xg pull-up pfets
* 0.84, xp pull-up two 0.42 fingers, each keeper two pfets in series (G 0.46, P 0.42), inverters 0.42 / 1.0;
* nfets sky130_fd_pr__nfet_01v8, pfets sky130_fd_pr__pfet_01v8_hvt, L = 0.15 um.
.SUBCKT exs_hd__dot_oee_1 GPRE PPRE GI PI GJ PJ VGND VNB VPB VPWR G P
* xg pull-up: GPRE at the rail, PPRE at the node
XPG1 ug GPRE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XPG2 xg PPRE ug VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
* xg pull-down: GI || (PI series GJ) down to the foot node fg
XNGI xg GI fg VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNPI xg PI mg VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNGJ mg GJ fg VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* xg foot (extra): GPRE || PPRE, PPRE in two fingers
XNFG fg GPRE VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNFP1 fg PPRE VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNFP2 fg PPRE VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* xg keeper (two in series) and G inverter
XKG1 kg G VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.46 l=0.15
XKG2 xg G kg VPB sky130_fd_pr__pfet_01v8_hvt w=0.46 l=0.15
XIGN G xg VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XIGP G xg VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
* xp pull-up (two fingers), pull-down down to fp, foot (extra): PPRE, keeper (two in series), P inverter
XPP1 xp PPRE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPP2 xp PPRE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNPP xp PI mp VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNPJ mp PJ fp VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNFPP fp PPRE VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XKP1 kp P VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XKP2 xp P kp VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XIPN P xp VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XIPP P xp VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ENDS
