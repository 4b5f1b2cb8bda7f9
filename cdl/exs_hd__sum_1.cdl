* exs_hd__sum_1 -- prefix-adder sum cell, drive 1. Hand-written schematic, NOT derived from the layout.
* S = P ^ C. P is the static propagate of a pg cell (early); C is the carry from a dynamic dot
* operator's output inverter: low during precharge, it only rises during evaluate, and it is LATE.
* Static complementary CMOS, 12 transistors, arranged for the late rising C:
*   Pn = INV(P)   off the critical path (P settles long before C)
*   Cn = INV(C)   skewed (nfet 0.65, pfet 0.42): Cn FALLS fast when C rises
*   pull-down: S-C-m-P-VGND || S-Cn-m2-Pn-VGND    C and Cn at the output; with P = 1, m sits at
*                                                  ground before C rises, so C rising moves only S
*   pull-up:   VPWR-(C || P)-k-(Cn || Pn)-S        Cn and Pn at the output; with P = 0, k sits at
*                                                  VPWR before Cn falls, so Cn falling moves only S
* C rising with P = 1: S falls through one stage (the C nfet). C rising with P = 0: S rises through
* Cn's inverter and the Cn pfet (two stages). C falls only in precharge, which is not timing-critical.
* During precharge C = 0, so S = P. In every evaluate where C rises S flips to ~P, and the next
* precharge flips it back: such a sum bit toggles twice per clock cycle even when its value does not
* change, so S's load, Cn and the network's inner nodes are charged every cycle (energy).
* The Cn/Pn nfets are 0.42 (they serve only C falling and the P arcs): less load on S and Cn.
* nfets sky130_fd_pr__nfet_01v8, pfets sky130_fd_pr__pfet_01v8_hvt, L = 0.15 um.
.SUBCKT exs_hd__sum_1 P C VGND VNB VPB VPWR S
* P inverter
XNIP Pn P VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPIP Pn P VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
* C inverter (skewed for the Cn fall)
XNIC Cn C VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPIC Cn C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* pull-down: two series pairs, C / Cn at the output
XNP m P VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNC S C m VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNCN S Cn m2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNPN m2 Pn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* pull-up: (C || P) at VPWR, (Cn || Pn) at the output, joined at k
XPP k P VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XPC k C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XPCN S Cn k VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XPPN S Pn k VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ENDS
