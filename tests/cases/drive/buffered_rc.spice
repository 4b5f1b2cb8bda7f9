* hand-written, in the form Magic writes an R+C extraction: an input inverter (A -> An), a core
* device (gate An, ends k and VGND), a core device with its gate on A (ends n1 and k: no rail), an
* output inverter of two fingers (gate n1, output Y); nodes carry Magic's .t/.n split suffixes
.subckt cell A VGND VNB VPB VPWR Y
X0 An.t0 A.t1 VGND.t0 VNB.t0 sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15
X1 An.t1 A.t2 VPWR.t0 VPB.t0 sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
X2 k.t0 An.t2 VGND.t1 VNB.t1 sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.169 ps=1.82 w=0.65 l=0.15
X3 n1.t0 A.t3 k.t1 VNB.t2 sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15
X4 Y.t0 n1.t1 VGND.t2 VNB.t3 sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.169 ps=1.82 w=0.65 l=0.15
X5 VGND.t3 n1.t2 Y.t1 VNB.t4 sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.08775 ps=0.92 w=0.65 l=0.15
X6 Y.t2 n1.t3 VPWR.t1 VPB.t1 sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.26 ps=2.52 w=1 l=0.15
X7 VPWR.t2 n1.t4 Y.t3 VPB.t2 sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.135 ps=1.27 w=1 l=0.15
R0 Y Y.n0 20.5
R1 Y.n0 Y.t0 10
C0 Y VGND 0.5f
C1 An k 0.125f
.ends
