* Test input for exs.margin (hand-written schematic, not a library cell): domino dot operator G, P,
* keepers, one footer shared by both pull-downs.
.SUBCKT margin_dom CLK GI PI GJ PJ VGND VNB VPB VPWR G P
XPG dg CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XKG dg G VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN1 dg GI f VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
XN2 dg PI x VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
XN3 x GJ f VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
XPP dp CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XKP dp P VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN4 dp PI y VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
XN5 y PJ f VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
XNF f CLK VGND VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
XIGN G dg VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XIGP G dg VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15
XIPN P dp VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XIPP P dp VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15
.ENDS
