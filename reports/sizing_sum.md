# Sizing: the sum cells `exs_hd__sum_1` and `exs_hd__sum_2`

Written by hand from measurements; the scratch benches ran under /tmp and are not part of the repository.
The cells are the last stage of a parallel-prefix adder, S = P xor C: P is the static propagate of the
pg cell (`exs_hd__pg_*`), settled early; C is the output inverter of a dynamic dot operator, low during
precharge, rising (at most once) during evaluate, and late: it is the critical input.

## The cells

| cell | topology | sites | width | transistors |
|---|---|--:|--:|--:|
| `exs_hd__sum_1` | complementary XOR, C and Cn next to S | 10 | 4.60 um | 12 |
| `exs_hd__sum_2` | XNOR core with C next to y, output inverter | 13 | 5.98 um | 14 |
| hd `xor2_1` (NOR2 + AOI21) | | 7 | 3.22 um | 10 |
| our `exs_hd__xor2_1` | complementary XOR | 10 | 4.60 um | 12 |
| hd `xor2_2`, our `exs_hd__xor2_2` | | 13, 13 | | |

`exs_hd__sum_1` (schematic and reasoning in `cdl/exs_hd__sum_1.cdl`):

- Pn = INV(P) (0.65 / 1.0, sharing diffusion with the P,C pair), Cn = INV(C), skewed 0.65 / 0.42 so
  that Cn falls fast when C rises; Cn rises only when C falls, in precharge.
- pull-down S-C-m-P-VGND || S-Cn-m2-Pn-VGND: C and Cn at S. With P = 1, m is already at ground when
  C arrives, so C rising discharges only S (one stage).
- pull-up VPWR-(C || P)-k-(Cn || Pn)-S: Cn and Pn at S. With P = 0, k is already at VPWR, so Cn
  falling charges only S (two stages: Cn's inverter, then the Cn pfet).
- C's pfet sits at the rail side: it only acts when C falls (precharge). The Cn,Pn nfets are 0.42
  (they serve C falling and the P arcs only), which takes load off S and Cn. The pfets are at the
  1.0 um limit of one finger in an hd row, the C and P nfets at the 0.65 um limit.
- Layout: the network's inner nodes m, m2 have no contact; C reaches its inverter by poly and Cn its
  network gate on li1 (both a few hundred nm); Pn is the one long net (met1), off the critical path.

`exs_hd__sum_2` (`cdl/exs_hd__sum_2.cdl`): the same layout pattern with C and Cn swapped in the core,
so the core gives y = XNOR(P, C) with C next to y, and an output inverter 0.65 / 1.0 drives S. C rising
with P = 0 reaches S in two stages (y falls through the C nfet); C rising with P = 1 takes three
(Cn's inverter, the Cn pfet, the output inverter). That is the cost of the buffer: the one-stage
fall of `sum_1` is lost. A doubled `sum_1` network keeps it, but needs P, C, Pn and Cn at two places
each; with one gate-contact row and four met1 lanes (nfet row, gate row, 1.8 um, 2.2 um) every
arrangement tried left a pin under a foreign met1 lane or two long nets on one lane.

## What S does in precharge, and why it matters

During precharge C = 0, so S = P (a valid sum for a zero carry). In every evaluate where C rises S
flips to ~P, and the next precharge flips it back: a sum bit whose carry evaluates high toggles twice
per clock cycle even when its value does not change from one cycle to the next, and the sum glitches
to P at the start of every cycle (whatever samples S must do so at the end of evaluate). Energy drawn
from VPWR per 4 ns cycle, P held, C pulsed high for 1.8 ns (tt, 27 C, 5 fF on S, extracted netlists):

| cell | P = 0 | P = 1 | C held low |
|---|--:|--:|--:|
| `exs_hd__sum_1` | 39.3 fJ | 41.8 fJ | 0.0 fJ |
| `exs_hd__sum_2` | 50.1 fJ | 63.9 fJ | 0.0 fJ |
| hd `xor2_1` (extracted from the kit GDS), C on B | 42.2 fJ | 31.2 fJ | 0.0 fJ |

A static adder's sum draws this only when its value changes; here every cycle whose carry evaluates
high pays it (plus the C driver's energy, not counted here).

## Delays

The proof's simulation step (`pytest tests/test_proof.py -k sum`, `build/sim/<cell>/<corner>.json`):
Magic-extracted R+C netlists, 100 ps input slew (20-80 %), 5 fF, 50-50 % delay in ps. hd `xor2_1`
with C on its faster pin (B) twice: from the kit's spice netlist (`python -m exs.sim
sky130_fd_sc_hd__xor2_1 --kit`, which has no junction areas or wiring), and Magic-extracted from the
kit GDS the same way as our cells (`exs.extract.extract_kit`, then `exs.sim.run_corners`). The
evaluate arcs are the first two columns; C falls only in precharge.

| cell | corner | C^ S^ (P=0) | C^ Sv (P=1) | Cv S^ | Cv Sv | worst P->S |
|---|---|--:|--:|--:|--:|--:|
| exs_hd__sum_1 | tt_027C_1v80 | 201 | 102 | 227 | 228 | 247 |
| exs_hd__sum_1 | ss_n40C_1v60 | 387 | 123 | 417 | 362 | 452 |
| exs_hd__sum_1 | ss_125C_1v60 | 281 | 154 | 304 | 363 | 328 |
| exs_hd__sum_2 | tt_027C_1v80 | 155 | 260 | 297 | 186 | 268 |
| exs_hd__sum_2 | ss_n40C_1v60 | 243 | 458 | 479 | 347 | 473 |
| exs_hd__sum_2 | ss_125C_1v60 | 223 | 380 | 449 | 260 | 376 |
| hd xor2_1, kit netlist, C on B | tt_027C_1v80 | 153 | 80 | 155 | 139 | 172 |
| hd xor2_1, kit netlist, C on B | ss_n40C_1v60 | 292 | 98 | 285 | 230 | 318 |
| hd xor2_1, kit netlist, C on B | ss_125C_1v60 | 218 | 116 | 204 | 188 | 226 |
| hd xor2_1, extracted, C on B | tt_027C_1v80 | 210 | 96 | 213 | 181 | 227 |
| hd xor2_1, extracted, C on B | ss_n40C_1v60 | 394 | 118 | 390 | 313 | 420 |
| hd xor2_1, extracted, C on B | ss_125C_1v60 | 295 | 143 | 282 | 251 | 302 |

Read against the extracted hd xor2_1 (same extraction, same bench): `sum_1`'s evaluate arcs are
within a few percent of hd's faster pin (C^ S^ 4 % and 2 % faster at tt and ss -40 C, C^ Sv 6 % and
4 % slower), in 10 sites instead of 7. Tuning the sum cell for a late monotonic C did not buy a
measurable C->S gain over hd xor2_1 at drive 1: both are two-stage rising and one-stage falling
behind two series pfets of 1.0 um. What it did buy is that C is the faster input of the cell (the worst P->S
arc is 17-23 % slower than C's slower evaluate arc). Against the kit's own netlist (no parasitics)
the kit's arcs look 17-30 % faster than extracted; that row is not comparable. `sum_2` is faster
on C^ S^ (155 ps) and slower on C^ Sv (260 ps) than `sum_1`, for the reason above.

## Drive

`python -m exs.drive sum` writes `reports/drive_sum.md` (worst delay / worst transition over all
arcs, tt). Measured: `sum_1` at 5 fF gives a 220 ps transition; `sum_2` gives 137 ps at 10 fF and
248 ps at 20 fF, so its output is stronger than twice `sum_1`'s (nearer four times on the transition):
one 1.0 um pfet against `sum_1`'s two in series. Its worst delay at 5 fF (297 ps) is longer than
`sum_1`'s (247 ps): the extra stage.
