* exs_hd__xor2tg_1 -- xor2, transmission-gate form, drive 1. Hand-written schematic, NOT derived from the layout.
* X = A ^ B = A ? Bn : B, 8 transistors:
*   An = INV(A), Bn = INV(B)                    input inverters
*   TG_B  = nfet(gate An) || pfet(gate A)       passes B  to X while A = 0
*   TG_Bn = nfet(gate A)  || pfet(gate An)      passes Bn to X while A = 1
* Inputs are not symmetric: A only drives gates (select); B drives the gate of its inverter AND is
* passed to X through TG_B. No output buffer: while A = 0 the output is the B input passed through a
* full transmission gate (rail to rail, but not restored: its drive is that of B's driver plus
* the TG resistance); while A = 1 it is the Bn inverter through TG_Bn.
* nfets sky130_fd_pr__nfet_01v8 W=0.65, pfets sky130_fd_pr__pfet_01v8_hvt W=1.0, L = 0.15 um.
.SUBCKT exs_hd__xor2tg_1 A B VGND VNB VPB VPWR X
* input inverters
XNIA An A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPIA An A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XNIB Bn B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPIB Bn B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
* TG_B: B -> X while A = 0
XNTB X An B VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPTB X A B VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
* TG_Bn: Bn -> X while A = 1
XNTN X A Bn VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPTN X An Bn VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ENDS
