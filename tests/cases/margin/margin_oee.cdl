* Test input for exs.margin (hand-written schematic, not a library cell): even (oee) dot operator G, P,
* keepers, pull-downs footed by nfets on the precharge inputs.
.SUBCKT margin_oee GPRE PPRE GI PI GJ PJ VGND VNB VPB VPWR G P
XU1 u GPRE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XU2 dg PPRE u VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XKG dg G VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN1 dg GI fg VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2 dg PI x VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
XN3 x GJ fg VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
XU3 dp PPRE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XKP dp P VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN4 dp PI y VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
XN5 y PJ fp VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
XF1 fg GPRE VGND VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
XF2 fg PPRE VGND VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
XF3 fp PPRE VGND VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
XIGN G dg VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XIGP G dg VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15
XIPN P dp VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XIPP P dp VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15
.ENDS
