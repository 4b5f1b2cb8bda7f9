* Test input for exs.margin: a domino G stage written the way Magic writes R+C extraction (net.tN / net.nN
* nodes joined by resistors, coupling capacitors); hand-written, not extracted.
.subckt margin_rc CLK GI VGND VNB VPB VPWR G
X0 a_10_20.t0 CLK.t0 VPWR.t0 VPB.t0 sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X1 a_10_20.t1 G.t2 VPWR.t1 VPB.t1 sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X2 a_10_20.t2 GI.t0 a_30_40.t0 VNB.t0 sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
X3 a_30_40.t1 CLK.t1 VGND.t0 VNB.t1 sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
X4 G.t0 a_10_20.t3 VGND.t1 VNB.t2 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X5 G.t1 a_10_20.t4 VPWR.t2 VPB.t2 sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15
R0 a_10_20.t0 a_10_20.n0 12.5
R1 a_10_20.t1 a_10_20.n0 3.1
R2 a_10_20.n0 a_10_20.t2 20.0
R3 a_10_20.n0 a_10_20.t3 7.7
R4 a_10_20.t4 a_10_20.t3 4.2
R5 a_30_40.t0 a_30_40.t1 9.0
R6 VGND VGND.t0 1.0
R7 VGND.t1 VGND 1.0
R8 VPWR VPWR.t0 1.0
R9 VPWR.t1 VPWR 1.0
R10 VPWR.t2 VPWR.n1 1.0
R11 VPWR.n1 VPWR 1.0
R12 G G.t0 2.0
R13 G.t1 G 2.0
R14 G.t2 G.n0 2.0
R15 G.n0 G 2.0
R16 CLK CLK.t0 5.0
R17 CLK.t1 CLK 5.0
R18 GI GI.t0 5.0
R19 VPB VPB.t0 1.0
R20 VPB.t1 VPB 1.0
R21 VPB.t2 VPB 1.0
R22 VNB VNB.t0 1.0
R23 VNB.t1 VNB 1.0
R24 VNB.t2 VNB 1.0
C0 a_10_20.n0 VGND 0.8f
C1 a_30_40.t0 VGND 0.3f
C2 G a_10_20.n0 0.2f
.ends
