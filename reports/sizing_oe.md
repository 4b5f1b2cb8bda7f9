# Sizing of the odd/even data-precharged dot operators

Cells: `exs_hd__dot_oeo_1` (odd), `exs_hd__dot_oee_1` (even), and their G-only ("grey") forms
`exs_hd__dotg_oeo_1`, `exs_hd__dotg_oee_1`. Topology: the CDL headers (`cdl/<cell>.cdl`), after
../shared/seeds/000_4074d6591f30b051.txt section IV and Fig. 7. The paper's sizes (Wn = 0.3 um for the
pull-down path, W''p = 0.5 um for the pull-up, 90 nm) were the starting point only.

## Bench

- ngspice, `sky130.lib.spice` tt (27 C, 1.8 V), ss 125 C 1.6 V and ss -40 C 1.6 V, `num_threads=1`.
- 5 fF on each output, 100 ps (20-80 %) input ramps, one input at a time in tree order (as
  `exs.dynamic`): odd: precharge inputs rise first and fall last; even: they rise first and fall first.
- Three cycles from all-low and back: Gs (PPRE, PI, GJ up; G through the PI-GJ stack), Gd (GPRE, GI up;
  G through GI) and Ps (PPRE, PI, PJ up; P). "eval" = the slowest of GJ↑→G↑, GI↑→G↑, PJ↑→P↑;
  "pre" = the slowest of PPRE↓→G↓, GPRE↓→G↓, PPRE↓→P↓ (50 %-50 %). E = energy per cycle from VPWR and
  from the input sources (so input pin charge counts), Gs cycle at tt unless stated.
- Schematic runs use the hand netlist without source/drain areas (ad = as = 0: no junction
  capacitance); the post-layout runs use the Magic R+C extraction, which has them (see "After layout").
- The kit's ngspice bins start at W = 0.42 um for both `nfet_01v8` and `pfet_01v8_hvt` at L = 0.15:
  W = 0.36-0.41 stops ngspice with "could not find a valid modelname". Every device here is >= 0.42.

## Criterion

In the odd/even tree the precharge of a node at level m is started by the outputs of level m-2
(section IV), so a column's precharge wave crosses half as many cells as its evaluation wave. The tree
precharge is no slower than the tree evaluation when, per cell, **pre <= 2 x eval** at every corner.
A D3L node, whose precharge inputs come from level m-1, needs pre <= eval. The pull-up W is the
smallest that meets the criterion with margin after layout; the other devices are sized for the
evaluation delay.

## Schematic study

Base: pull-down 0.65, foot 0.65 (even), pull-ups 0.5 (both nodes), keepers 0.42, inverters 0.42/1.0;
one parameter changed per row. Delays in ps.

Pull-up W (the G node's series pair and the P node's single pfet together):

| form | Wp | tt eval | tt pre | ss125 eval | ss125 pre | ss-40 eval | ss-40 pre | pre/eval worst | E tt (fJ) |
|---|---|--:|--:|--:|--:|--:|--:|--:|--:|
| oeo | 0.42 | 128 | 260 | 182 | 418 | 195 | 471 | 2.42 | 39.4 |
| oeo | 0.5 | 128 | 234 | 183 | 351 | 195 | 429 | 2.20 | 39.6 |
| oeo | 0.6 | 128 | 211 | 184 | 307 | 196 | 396 | 2.03 | 39.9 |
| oeo | 0.7 | 128 | 194 | 184 | 279 | 196 | 348 | 1.78 | 40.1 |
| oeo | 0.84 | 129 | 178 | 185 | 253 | 197 | 307 | 1.56 | 40.4 |
| oeo | 1.0 | 129 | 166 | 186 | 235 | 197 | 278 | 1.41 | 40.7 |
| oee | 0.42 | 158 | 342 | 239 | 552 | 233 | 626 | 2.68 | 43.6 |
| oee | 0.5 | 158 | 302 | 240 | 452 | 234 | 562 | 2.40 | 43.8 |
| oee | 0.6 | 159 | 266 | 241 | 386 | 235 | 512 | 2.18 | 43.9 |
| oee | 0.7 | 159 | 240 | 242 | 344 | 235 | 441 | 1.88 | 44.1 |
| oee | 0.84 | 160 | 216 | 243 | 305 | 236 | 380 | 1.61 | 44.4 |
| oee | 1.0 | 161 | 197 | 244 | 277 | 237 | 338 | 1.42 | 44.6 |

- The paper's 0.5 misses the criterion at ss -40 C (2.20 odd, 2.40 even); 0.6 misses it too. 0.7 meets
  it (1.78 / 1.88), for +0.5 fJ per cycle over 0.5 and no measurable cost in eval.
- The D3L criterion (pre <= eval) is not met even at 1.0 um, the widest single finger in an hd row
  (1.22-1.42): the same node under D3L discipline would need two-finger pull-ups (> 1 um); the
  odd/even form meets its criterion at 0.7-0.84. This is the "smaller pull-up" of section IV, measured
  per cell on our bench; the tree-level gains of the paper are not measured here.
- The pull-up is the slow one on the G node only: the P node's single pfet at 0.42 precharges in
  166 ps tt / 261 ps ss -40 C against its 124 / 190 ps eval (P pull-up 0.5: 154 / 244 ps, +0.2 fJ).
- Order of the G pull-up pair: GPRE at the rail and PPRE at the node (chosen) against the swap, at
  Wp 0.7 tt: worst eval 128 / 136 ps, worst pre 194 / 205 ps, E 40.1 / 42.5 fJ. The swap is faster on
  the GI path (eval 108 against 113 ps, GPRE↓ pre 175 against 185 ps) and slower on the worst one.

Pull-down W (Wn of the evaluation nfets, and of the even foot with them):

| form | Wn | tt eval | tt pre | ss125 eval | ss125 pre | ss-40 eval | ss-40 pre | pre/eval worst | E tt (fJ) |
|---|---|--:|--:|--:|--:|--:|--:|--:|--:|
| oeo | 0.42 | 160 | 218 | 258 | 324 | 247 | 388 | 1.57 | 39.4 |
| oeo | 0.52 | 144 | 226 | 211 | 338 | 215 | 408 | 1.89 | 39.4 |
| oeo | 0.65 | 128 | 234 | 183 | 351 | 195 | 429 | 2.20 | 39.6 |
| oee | 0.42 | 225 | 256 | 442 | 380 | 342 | 462 | 1.35 | 44.4 |
| oee | 0.52 | 188 | 276 | 299 | 412 | 272 | 507 | 1.86 | 43.6 |
| oee | 0.65 | 158 | 302 | 240 | 452 | 234 | 562 | 2.40 | 43.8 |

0.65 (the widest nfet in the hd row) is the fastest at no energy cost; the wider pull-down raises
pre/eval, which the pull-up then pays for. The even form's three-high stack (PI-GJ-foot) gains most.
Foot alone (pull-down 0.65, even): 0.42 / 0.52 / 0.65 give 182 / 170 / 158 ps tt eval; 0.65 chosen.

Output inverter (skewed; Wn/Wp):

| form | Wn/Wp | tt eval | tt pre | ss125 eval | ss125 pre | ss-40 eval | ss-40 pre | pre/eval worst | E tt (fJ) |
|---|---|--:|--:|--:|--:|--:|--:|--:|--:|
| oeo | 0.42/0.84 | 135 | 223 | 193 | 335 | 212 | 408 | 1.92 | 39.2 |
| oeo | 0.42/1.0 | 128 | 234 | 183 | 351 | 195 | 429 | 2.20 | 39.6 |
| oeo | 0.52/1.0 | 130 | 232 | 187 | 340 | 199 | 423 | 2.13 | 40.5 |
| oeo | 0.65/1.0 | 133 | 230 | 192 | 335 | 203 | 422 | 2.08 | 41.5 |
| oeo | 2x 0.42/0.84 | 122 | 270 | 180 | 403 | 181 | 513 | 2.83 | 45.5 |
| oee | 0.42/0.84 | 166 | 293 | 250 | 439 | 251 | 545 | 2.18 | 43.4 |
| oee | 0.42/1.0 | 158 | 302 | 240 | 452 | 234 | 562 | 2.40 | 43.8 |
| oee | 0.52/1.0 | 162 | 298 | 245 | 440 | 239 | 554 | 2.32 | 44.6 |
| oee | 0.65/1.0 | 166 | 294 | 252 | 431 | 245 | 552 | 2.25 | 45.6 |
| oee | 2x 0.42/0.84 | 156 | 330 | 243 | 496 | 228 | 638 | 2.80 | 49.6 |

0.42/1.0 (skew 2.4, one finger): the two-finger inverter buys 3-14 ps of eval for +6 fJ per cycle, one
more column, and a slower precharge; a wider nfet only slows the eval.

Keeper (0.42/0.15, the least the models allow; the node must hold through a long evaluate phase,
see ../shared/notes/dynamic.md): without it, at Wp 0.7 tt, eval is 104 ps instead of 128 ps and
E 32.1 fJ instead of 40.1 fJ. Kept at the minimum.

## Choice

| device | odd (`oeo`) | even (`oee`) | why |
|---|--:|--:|---|
| pull-down nfets (GI, PI, GJ, PJ) | 0.65 | 0.65 | fastest eval, no energy cost; widest in the row |
| foot nfets (GPRE, PPRE on xg; PPRE on xp) | - | 0.65 | three-high stack; 0.42 costs 24 ps |
| xg pull-up pair (GPRE, PPRE) | 0.7 | 0.84 | least W with pre/eval < 2 after layout (below) |
| xp pull-up (PPRE) | 0.42 | 0.84 | odd: precharge already 1.4x eval at 0.42; even: shares its diffusion with the xg pair |
| keepers | 0.42 | 0.42 | minimum model width |
| inverters n/p | 0.42 / 1.0 | 0.42 / 1.0 | one finger, skew 2.4 |

Grey forms: the same sizes as their full forms (they are the G half).

Layout decided two of these. In the odd cells the xg node crosses over the GI and GPRE pin pads on li1
at y = 1.53 under the pull-up's straps; with 0.84 pull-ups the straps come down to that lane, so the
odd pull-up stays at 0.7. In the even cells the pull-up pfets sit over the foot nfets in one stack, the
xp pull-up included (one W per stack), and no lane passes under them; after layout 0.7 left the even
cell at pre/eval 1.94 (below), so it went to 0.84.

## Layout

| cell | sites | width (um) | area (um2) | transistors |
|---|--:|--:|--:|--:|
| `exs_hd__dot_oeo_1` | 21 (before issue 11: 20) | 9.66 | 26.3 | 15 |
| `exs_hd__dot_oee_1` | 21 | 9.66 | 26.3 | 17 |
| `exs_hd__dotg_oeo_1` | 11 | 5.06 | 13.8 | 8 |
| `exs_hd__dotg_oee_1` | 12 | 5.52 | 15.0 | 10 |

The odd cells' pull-downs are nfet-only stacks and their pull-ups pfet-only stacks, so each needs its
own column of the row (a column holds one gate net); the empty half-row above a pull-down (below a
pull-up) carries the node across on li1. The even cells put the pull-up pfets over their foot nfets
(both are gated by GPRE/PPRE), so the three extra nfets take no column of their own; the even cell is
one site wider because its nfet row breaks on both sides of that stack. Each inverter's output strap sits between its gate and the keeper gate; the node
reaches the inverter gate on met1 over that strap. The keeper is a stack of its own (0.42 beside 0.7
or 0.84 pull-ups), one diffusion break (+0.44 um) that a shared stack would have saved.

## After layout

Magic R+C extraction, the same bench (E in fJ per cycle at tt):

| cell | netlist | tt eval | tt pre | ss125 eval | ss125 pre | ss-40 eval | ss-40 pre | pre/eval worst | E Gs | E Ps |
|---|---|--:|--:|--:|--:|--:|--:|--:|--:|--:|
| dot_oeo_1 | schematic | 128 | 194 | 184 | 279 | 196 | 348 | 1.78 | 40.1 | 38.7 |
| dot_oeo_1 | extracted | 180 | 273 | 265 | 405 | 279 | 524 | 1.88 | 54.7 | 50.8 |
| dot_oee_1 (0.7) | extracted | 236 | 349 | 367 | 519 | 358 | 694 | 1.94 | 63.6 | 57.9 |
| dot_oee_1 | schematic | 160 | 216 | 243 | 305 | 236 | 380 | 1.61 | 44.4 | 41.9 |
| dot_oee_1 | extracted | 237 | 309 | 370 | 454 | 360 | 591 | 1.64 | 64.0 | 58.3 |
| dotg_oeo_1 | extracted | 180 | 278 | 265 | 411 | 278 | 531 | 1.91 | 53.8 | 1.6 |
| dotg_oee_1 | extracted | 238 | 324 | 369 | 475 | 359 | 612 | 1.70 | 63.3 | 0.7 |

The last column for the grey cells is the Ps cycle, where a full cell's P node switches and the grey
cell has none.

- Extraction adds 40-55 % to the delays and 35-45 % to the energy. Split for `dot_oeo_1` tt, GJ↑→G↑:
  schematic 128 ps; extracted with the parasitic C removed and the junction areas set to 0: 139 ps
  (wire R, 20 % of the difference); junction areas back: 157 ps (35 %); parasitic C back: 180 ps
  (45 %). The schematic tables rank the choices; they do not give absolute delays.
- All four cells meet pre < 2 x eval after layout at all three corners; the tightest is the odd cell
  at ss -40 C (1.88, 1.91 grey).
- The proof's own runs (`tests/test_proof.py`, extracted, every tree-order step, 5 fF, 100 ps), range
  over all arcs:

| cell | corner | eval (ps) | precharge (ps) |
|---|---|--:|--:|
| dot_oeo_1 | tt 27 C | 147-180 | 226-267 |
| dot_oeo_1 | ss -40 C | 228-273 | 372-509 |
| dot_oeo_1 | ss 125 C | 198-259 | 344-401 |
| dot_oee_1 | tt 27 C | 189-238 | 196-327 |
| dot_oee_1 | ss -40 C | 287-361 | 320-621 |
| dot_oee_1 | ss 125 C | 268-371 | 275-483 |
| dotg_oeo_1 | tt 27 C | 147-181 | 256-270 |
| dotg_oeo_1 | ss -40 C | 228-274 | 488-513 |
| dotg_oeo_1 | ss 125 C | 198-261 | 382-405 |
| dotg_oee_1 | tt 27 C | 188-238 | 301-343 |
| dotg_oee_1 | ss -40 C | 286-360 | 564-643 |
| dotg_oee_1 | ss 125 C | 268-370 | 443-504 |

  In the same runs no output that the model holds moves more than 0.4 % of VDD (charge sharing into
  the pull-down's middle node included).

## Issue 11: `dot_oeo_1` re-sized after extraction

Measured on the bench of `reports/compare_dot.md` (`exs.compare_dot.bench`: every tree vector, 100 ps, 5 fF;
"eval" the worst evaluate arc of G and P, "pre" the worst precharge) and with the margin code's glitch check
(`exs.margin.glitch`, 0.6 VDD / 600 ps, highest output level over all cases, limit 0.10 VDD). hd a21o_1 on
this bench: 160 / 234 / 123 ps (tt, ss 125 C, ff -40 C); a21o_1 + and2_1 45.5 / 36.4 / 53.0 fJ a cycle.

Edited copies of the extracted netlist before issue 11 ("skew 4": both inverter pfets 1.68; "stacked
keeper": each keeper two in series; "2f": PI, GJ, PJ nfets doubled; "pull-up x1.43": GPRE/PPRE pfets):

| variant | eval tt (ps) | G pre tt (ps) | E tt (fJ) | glitch ff 125 C | pre / eval ss -40 C | candidate |
|---|--:|--:|--:|--:|--:|---|
| before issue 11 | 180 | 266 | 42.5 | 0.065 | 507 / 279 = 1.82 | - |
| skew 4 | 161 | 297 | 44.3 | 0.062 | 563 / 239 = 2.36 | no: pre > 2 x eval |
| skew 4 + pull-up x1.43 (1.0 on xg) | 163 | 253 | 46.2 | 0.058 | 448 / 241 = 1.86 | yes |
| stacked keeper | 171 | 268 | 41.5 | 0.982 (flips) | - | no: glitch |
| skew 4 + stacked keeper | 152 | 299 | 43.4 | 0.970 (flips) | - | no: glitch |
| 2f | 156 | 281 | 46.9 | 1.000 (flips) | - | no: glitch |
| 2f + stacked keeper | 153 | 283 | 46.0 | 1.000 (flips) | - | no: glitch |

Without a footer the odd node's pull-down meets the glitch alone, so neither a weaker keeper nor a
stronger pull-down survives 0.6 VDD at ff 125 C; skew 4 does, but it slows the precharge past 2 x eval at
ss -40 C unless the pull-up grows with it. G is the slow output, so only G was changed: its inverter is
0.42 / 2 x 0.84 (a second pfet finger beside the keeper, fed by poly) and the xg pull-up pair 1.0; the
VPWR slot of that pull-up keeps its two top licons so the xg lane on li1 still passes under it.

| `dot_oeo_1`, extracted | sites | eval tt / ss 125 C / ff -40 C (ps) | / a21o_1 | E tt / ss / ff (fJ) | / a21o_1 + and2_1 | pre / eval ss -40 C | glitch ff 125 C |
|---|--:|--:|--:|--:|--:|--:|--:|
| before issue 11 | 20 | 180 / 265 / 137 | 1.13 / 1.13 / 1.11 | 42.5 / 33.5 / 50.2 | 0.93 / 0.92 / 0.95 | 1.82 | 0.065 |
| **now** | 21 | 167 / 250 / 129 | 1.04 / 1.07 / 1.05 | 45.9 / 36.4 / 53.8 | 1.01 / 1.00 / 1.02 | 460 / 258 = 1.78 | 0.076 |

(one more site: the G inverter's output strap needs its 0.21 um beside the second finger). The worst
arc is now G's GJ at tt and ss 125 C and P's PJ at ff -40 C (P unchanged).

## Issue 11: `dotg_oeo_1`, `dotg_oee_1` and `dot_oee_1`

Same bench, same glitch check, same a21o_1 figures as the section above. Goal (issue 11): worst evaluate
<= 0.90 x a21o_1 at all three corners, <= 15 sites (grey forms <= 9), energy <= 1.2 x a21o_1 + and2_1
(full forms). Margins kept as stated: pre <= 2 x eval (the tightest corner is ss -40 C, given), the 0.6 VDD
/ 600 ps glitch at nine corners, the 100 us hold at ff 125 C, overlap <= 2 fC, charge sharing.

### `dotg_oeo_1`: the G half of `dot_oeo_1`'s issue-11 sizes

Edited copy of the extracted grey cell: inverter pfet 1.68, pull-up pair 1.0 (the `dot_oeo_1` recipe):
164 / 242 / 123 ps (1.02 / 1.03 / 1.00 x a21o_1), glitch 0.059 VDD, pre / eval at ss -40 C 1.88. Laid out
as `dot_oeo_1`'s G half: pull-up pair 1.0 (its drain lane on li1 runs right, so the VPWR slot keeps all
its licons), the second inverter pfet finger of 0.84 beside the keeper, fed by poly, inverter 0.42 / 0.84.

| `dotg_oeo_1`, extracted | sites | eval tt / ss 125 C / ff -40 C (ps) | / a21o_1 | E tt / ss / ff (fJ) | pre / eval ss -40 C | glitch ff 125 C |
|---|--:|--:|--:|--:|--:|--:|
| before issue 11 | 11 | 180 / 265 / 137 | 1.13 / 1.13 / 1.11 | 34.1 / 26.8 / 40.2 | 513 / 278 = 1.84 | 0.065 |
| **now** | 12 | 168 / 251 / 123 | 1.05 / 1.07 / 1.00 | 37.7 / 29.9 / 44.1 | 464 / 253 = 1.83 | 0.076 |

The first layout took 13 sites; 0.01 um less extra room before the pull-up (0.11 instead of 0.12) brought
the right edge from 5 nm past 12 sites to inside it, DRC clean. A contact offset (`li5 = "auto"`, `pad`)
on the inverter gate in place of its 0.21 um room reached 12 sites too, but moved the GI pad off its pin
track (LVS: GI unmatched) with li1 spacing errors around it, and was dropped. xg reaches the inverter gate
on the top met1 track (y 2.19): run at y 1.53 as in `dot_oeo_1`, its via beside the keeper left no hd
track crossing on the GI pin that takes a via (`exs.lef` refused the pin); the longer met1 costs 2-4 ps
(166 / 247 / 122 ps before the move).

### The even cells: levers on edited copies of the extracted netlists

"foot 2f": the foot nfets doubled (GPRE and PPRE under xg, PPRE under xp; "PPRE foot 2f" only the PPRE
ones); "2f": PI and GJ (and PI, PJ under xp) doubled; "stacked keeper": each keeper two 0.42 in series
(2 x 0.46 where stated); "skew 4": inverter pfet 1.68; "pull-up 1.0": the 0.84 pull-up pfets 1.0;
"inv n 0.65": inverter nfet 0.65. `dotg_oee_1` first, then `dot_oee_1` (eval: worst of G and P).

| cell: variant | eval tt / ss 125 C / ff -40 C (ps) | / a21o_1 | E tt (fJ) | pre / eval ss -40 C | glitch ff 125 C | candidate |
|---|--:|--:|--:|--:|--:|---|
| dotg: before issue 11 | 238 / 369 / 173 | 1.49 / 1.58 / 1.40 | 40.8 | 1.48 | 0.008 | - |
| dotg: skew 4 | 218 / 339 / 159 | 1.36 / 1.45 / 1.29 | 42.3 | 1.81 | 0.007 | yes (a finger, +1 site) |
| dotg: skew 4 + pull-up 1.0 | 220 / 342 / 160 | 1.37 / 1.46 / 1.30 | 43.2 | 1.62 | 0.007 | yes |
| dotg: foot 2f | 212 / 316 / 159 | 1.32 / 1.35 / 1.29 | 42.9 | 1.68 | 0.016 | yes |
| dotg: stacked keeper | 214 / 322 / 160 | 1.34 / 1.37 / 1.30 | 39.0 | 1.63 | 0.037 | yes |
| dotg: 2f | 207 / 304 / 159 (GI) | 1.30 / 1.30 / 1.29 | 44.6 | 1.94 | 0.018 | yes |
| dotg: 2f + foot 2f | 184 / 257 / 146 (GI) | 1.15 / 1.10 / 1.19 | 46.7 | 2.23 | 0.059 | no: pre > 2 x eval |
| dotg: 2f + foot 2f + pull-up 1.0 | 187 / 261 / 148 | 1.17 / 1.12 / 1.20 | 47.7 | 1.98 | 0.057 | yes (edge) |
| dotg: 2f + foot 2f + pull-up 1.0 + inv n 0.65 | 193 / 271 / 152 | 1.21 / 1.16 / 1.24 | 48.8 | 1.81 | 0.040 | yes |
| dotg: skew 4 + 2f + foot 2f | 165 / 229 / 131 (GI) | 1.03 / 0.98 / 1.06 | 48.2 | 2.82 | 0.055 | no: pre > 2 x eval |
| dotg: stacked keeper + foot 2f | 195 / 286 / 150 | 1.22 / 1.22 / 1.22 | 41.5 | 1.80 | 0.088 | **yes: laid out** |
| dotg: stacked keeper + foot 2f + 2f | 177 / 245 / 140 (GI) | 1.10 / 1.05 / 1.14 | 45.4 | 2.29 | 0.705 | no: glitch, pre |
| dotg: stacked keeper + foot 2f + PI 2f | 194 / 279 / 151 | 1.21 / 1.19 / 1.23 | 43.3 | 2.00 | 0.083 | no gain |
| full: before issue 11 | 237 / 370 / 172 | 1.48 / 1.58 / 1.40 | 52.6 | 1.47 | 0.008 | - |
| full: foot 2f | 211 / 316 / 158 | 1.32 / 1.35 / 1.29 | 56.4 | 1.68 | 0.016 | yes |
| full: stacked keeper | 213 / 321 / 159 | 1.33 / 1.37 / 1.29 | 50.7 | 1.62 | 0.038 | yes |
| full: stacked keeper + foot 2f | 195 / 285 / 149 | 1.22 / 1.22 / 1.21 | 54.9 | 1.80 | 0.087 | yes |
| full: stacked keeper + PPRE foot 2f | 195 / 286 / 149 | 1.22 / 1.22 / 1.21 | 54.2 | 1.77 | 0.087 | yes |
| full: stacked keeper + PPRE foot 2f on xg only | 207 / 309 / 156 (PJ) | 1.29 / 1.32 / 1.27 | 52.5 | 1.69 | 0.087 | yes |
| full: stacked keeper + foot 2f + 2f on xg, PJ 2f | 176 / 244 / 140 (GI) | 1.10 / 1.04 / 1.14 | 59.6 | 2.31 | 0.994 | no: glitch, pre |
| full: 2f + foot 2f + pull-up 1.0 + inv n 0.65 | 193 / 271 / 153 | 1.21 / 1.16 / 1.24 | 64.3 | 1.82 | 0.044 | no: energy 1.41 x |

What was learned:

- Unlike the odd cell, the even cell's foot stands between a glitching evaluation input and VGND only
  when its gate is high, and in the late-input arc (PI then GJ, GI = 0, so GPRE = 0) the foot is PPRE
  alone: a second PPRE finger on each foot buys the whole foot-doubling gain (195 against 195 ps) at less
  energy, and a stacked keeper survives the 0.6 VDD glitch (0.09 VDD against the 0.10 limit; the odd
  cell's flips).
- The precharge rule binds once the series pull-down is doubled too: every 2f variant that is fast
  enough to approach 0.90 x a21o_1 either flips at 0.6 VDD or has pre > 2 x eval at ss -40 C, and the
  pull-up 1.0 and inverter-nfet fixes that restore the ratio cost energy past 1.2 x a21o_1 + and2_1.

### Laid out: `dotg_oee_1` (adopted)

The four foot nfets need four gate columns; the pull-up pair over them is split into two series pairs of
0.42 (the 0.84 pair's strength) that share the xg drain: one strip VPWR-GPRE-u1-PPRE-xg-PPRE-u2-GPRE-VPWR
over fg-GPRE-VGND-PPRE-fg-PPRE-VGND-GPRE-fg, the second PPRE gate bare (poly), the GPRE pair joined on
met1. The keeper is two 0.42 pfets in series, the first gate bare.

| `dotg_oee_1`, extracted | sites | eval tt / ss 125 C / ff -40 C (ps) | / a21o_1 | E tt / ss / ff (fJ) | pre / eval ss -40 C | glitch ff 125 C |
|---|--:|--:|--:|--:|--:|--:|
| before issue 11 | 12 | 238 / 369 / 173 | 1.49 / 1.58 / 1.40 | 40.8 / 31.9 / 48.4 | 532 / 359 = 1.48 | 0.008 |
| **now** | 15 | 201 / 296 / 153 | 1.26 / 1.26 / 1.24 | 44.6 / 34.5 / 53.6 | 552 / 311 = 1.77 | 0.085 |

Three more sites (the two foot columns and the bare keeper gate) for 0.32 x a21o_1 less at ss 125 C. The
layout is 6 ps slower than its edited netlist (195 ps): the split pull-up's xg slot and the GPRE met1.

### `dot_oee_1`: re-laid at 22 sites

The full even cell's version of the same levers: a second PPRE foot finger on xg (the Euler strip
fp-PPRE-VGND-PPRE-fg-GPRE-VGND-PPRE-fg under VPWR-PPRE-xp-PPRE-VPWR-GPRE-ug-PPRE-xg, so the xp pull-up
becomes two 0.42 fingers, 0.84 as before), stacked keepers (G 2 x 0.46: with 2 x 0.42 a 0.6 VDD glitch on GI
lifted G to 0.104 VDD at ff 125 C; P 2 x 0.42), xp straight down from the keeper drain over the bare keeper
gate, clear of the PI pad. xp's foot stays one PPRE finger (a second needs a third xp pull-up finger in the
strip, or a dummy pfet), so P's PJ arc is the worst one. DRC (lone, wrapped) and LVS clean, and every margin at nine corners (glitch
threshold 0.65 VDD at ff, keeper hold >= 0.94 VDD, overlap <= 0.16 fC, sharing <= 0.004 VDD):

| `dot_oee_1`, extracted | sites | eval tt / ss 125 C / ff -40 C (ps) | / a21o_1 | E tt / ss / ff (fJ) | / a21o_1 + and2_1 | pre / eval ss -40 C | glitch ff 125 C |
|---|--:|--:|--:|--:|--:|--:|--:|
| before issue 11 | 21 | 237 / 370 / 172 | 1.48 / 1.58 / 1.40 | 52.6 / 41.3 / 62.3 | 1.16 / 1.13 / 1.18 | 530 / 360 = 1.47 | 0.008 |
| 22-site layout (the cell) | 22 | 204 / 303 / 155 (PJ) | 1.28 / 1.29 / 1.26 | 54.5 / 42.7 / 64.8 | 1.20 / 1.17 / 1.22 | 547 / 312 = 1.75 | 0.076 |

Adopted: the DRC abutment array first put the chunk [dot_oee_1, dot_oeo_1, dot_oee_1] between two taps,
and at 22 + 21 + 22 sites (29.9 um) Magic found diffusion more than 15 um from a tap (LU.2), though the cell
abuts and taps like any hd cell (a real row has a tap every ~14 um). The array now stands a chunk wider
than 2 x 14 um between taps as its overlapping pairs, the same joints (`exs/arrays.py`, `fit`); with it
the cell passes the whole proof, the array DRC, every margin at the CI corners and OpenROAD's pin access,
and the Kogge-Stone blocks route with it (reports/ks16.md). The energy goal (<= 1.2 x) is now missed at
ff -40 C (1.22 x; 1.18 x before): on the open-figures list.

## Grey forms

Against the full forms (after issue 11): 9 fewer sites for the odd cell (12 against 21), 6 for the even
(15 against 21), 6 / 2 fewer transistors (9 against 15, 15 against 17), no PJ pin. Before issue 11 the grey
cells matched the full cells' G paths within 1 ps (eval) and spent 1.6 / 0.7 fJ on a cycle where a full
cell's P node switches instead of 50.8 / 58.3 fJ (tt, extracted). After issue 11 `dotg_oeo_1` matches
`dot_oeo_1`'s G (168 / 251 ps against 167 / 250), and `dotg_oee_1` (201 / 296 ps) is faster than
`dot_oee_1` (237 / 370), whose re-sizing is not on this branch (above). They are worth having wherever a
tree's last levels need G only.

## Weak spots

- The odd cells' margin is the thinnest: pre/eval 1.88 (1.91 grey) at ss -40 C before issue 11, 1.78 /
  1.83 now. Both odd cells now have a 1.0 pull-up pair.
- None of the four meets issue 11's goals: worst evaluate 1.07 (dotg_oeo), 1.07 (dot_oeo), 1.26
  (dotg_oee) and 1.29 (dot_oee) x a21o_1 against 0.90; 12 / 21 / 15 / 22 sites against 9 / 15 / 9 / 15.
  Energy: dot_oeo 1.00-1.02 x a21o_1 + and2_1 (goal 1.2 x, met), dot_oee 1.17-1.22 x (missed at ff -40 C).
- The even cells' xp pull-up is 0.84 because it shares the stack: P precharges faster than it needs
  to and PPRE carries ~0.4 um more pfet gate than the circuit asks for.
- Keeper hold and glitch margins are measured after extraction at nine corners in `reports/margins.md`
  (`exs.margin`); the stacked keepers of `dotg_oee_1` keep the 0.6 VDD glitch (threshold 0.65 VDD at ff)
  and the 100 us hold (node >= 0.96 VDD).
- The bench drives every input from an ideal source with 100 ps ramps; in a tree the precharge inputs
  come from a cell two levels down whose own output slope sets the pull-up's turn-on.
