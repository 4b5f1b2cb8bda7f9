* exs_hd__sum_2 -- prefix-adder sum cell, twice the output drive. Hand-written schematic, NOT derived
* from the layout.
* S = P ^ C, P early (pg cell), C late and monotonic (low during precharge, rises in evaluate).
* Static CMOS, 14 transistors: an XNOR core y = ~(P ^ C) with C next to y, then an output inverter
* S = INV(y) twice as strong as exs_hd__sum_1's two-deep networks:
*   Pn = INV(P), Cn = INV(C)   (Cn skewed: nfet 0.65, pfet 0.42)
*   pull-down of y: y-C-m2-Pn-VGND || y-Cn-m-P-VGND
*   pull-up of y:   VPWR-(Cn || P)-k-(C || Pn)-y
*   S = INV(y), nfet 0.65, pfet 1.0
* C rising with P = 0: y falls through the C nfet, S rises (two stages). C rising with P = 1: y rises
* through Cn's inverter and the Cn pfet, S falls (three stages). Compared with exs_hd__sum_1 (C to S
* in one stage falling, two rising), the buffer buys drive and a fast rise at the price of the fall.
* (A doubled exs_hd__sum_1 network would keep the one-stage fall, but needs P and C at two places
* each; the generator's single gate-contact row and four met1 lanes did not hold it.)
* During precharge C = 0, so S = P: S flips to ~P in every evaluate where C rises and back in the next
* precharge, so it toggles twice per cycle even when its value does not change (energy on S's load,
* y, Cn and the inner nodes every cycle).
* nfets sky130_fd_pr__nfet_01v8, pfets sky130_fd_pr__pfet_01v8_hvt, L = 0.15 um.
.SUBCKT exs_hd__sum_2 P C VGND VNB VPB VPWR S
* output inverter
XNO S y VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPO S y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
* P inverter
XNIP Pn P VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPIP Pn P VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
* C inverter (skewed for the Cn fall)
XNIC Cn C VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPIC Cn C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* pull-down of y: C / Cn at y
XNP m P VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNCN y Cn m VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNC y C m2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNPN m2 Pn VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* pull-up of y: (Cn || P) at VPWR, (C || Pn) at y
XPP k P VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XPCN k Cn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XPC y C k VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XPPN y Pn k VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ENDS
