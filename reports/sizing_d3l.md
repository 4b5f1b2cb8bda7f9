# Sizing: the D3L dot operator `exs_hd__dot_d3l_1` and its grey form `exs_hd__dotg_d3l_1`

Written by hand from measurements. The scratch benches are not part of the repository.
The circuit is the D3L gate of `../shared/seeds/000_4074d6591f30b051.txt` (Fig. 2(a), Fig. 5(a)/(b),
section III). It has no clock. The pull-up of xg is GI and PI in series, and the pull-up of xp is PI.
The pull-downs are GI || PI·GJ and PI·PJ. Each node has a keeper pfet and an output inverter.
The topology is stated in `cdl/exs_hd__dot_d3l_1.cdl`. The paper's 90 nm values ("W'p = 1.4 µm",
"skew ratio of 4", keeper 0.12 µm) were a starting point, not the answer. The section "Issue 11:
re-sized after extraction" is the current design; the sections after it record how the first design
(19 and 11 sites) was reached.

## The cells

| cell | function | sites | width | transistors |
|---|---|--:|--:|--:|
| `exs_hd__dot_d3l_1` | G = GI + PI·GJ, P = PI·PJ | 20 (first design: 19) | 9.20 um | 17 |
| `exs_hd__dotg_d3l_1` | G = GI + PI·GJ | 12 (first design: 11) | 5.52 um | 11 |

All devices have L = 0.15. W is in um.

| device | dot_d3l_1 | dotg_d3l_1 |
|---|---|---|
| xg pull-up: GI pfet (rail side) in series with PI pfet (node side), 2 parallel fingers | 2 × (1.0 + 1.0) | same |
| xg pull-down: GI; PI (node side) in series with GJ | 0.65 each | same |
| xp pull-up: PI pfet | 1.0 | – |
| xp pull-down: PI (node side) in series with PJ | 0.65 each | – |
| G keeper (gate = G): two pfets in series | 2 × 0.46 (first design: one 0.42) | same |
| P keeper (gate = P) | 0.42 | – |
| G inverter n / p | 0.65 / 0.85 (first design: 0.65 / 0.8) | same |
| P inverter n / p | 0.65 / 1.0 | – |

Limits in an hd row:

- One finger is at most 0.65 (nfet) or 1.0 (pfet).
- The hvt pfet models have no bin below W = 0.42, so no keeper can be narrower than 0.42.
- The generator draws every gate at L = 0.15 (no gate-length field in the cell description), so a keeper
  is made weaker by stacking two in series, not by lengthening it. The models themselves bin L from 0.15
  to 20 um at W >= 0.42 (`../shared/notes/dynamic.md`, "After extraction"; W 0.42 with L 0.40-0.60 aborts
  ngspice at ss).

## Issue 11: re-sized after extraction

Bench: `exs.compare_dot.bench` (the bench of `reports/compare_dot.md`: every tree vector, 100 ps ramps,
5 fF; "eval" the worst evaluate arc of G, the worst over P is given where it matters), the margin code's
glitch check (`exs.margin.glitch`: one 600 ps triangle of 0.6 VDD per case at ff 125 C; the column is the
highest output level over all cases, limit 0.10 VDD), and the proof's per-input arcs (`exs.sim`, CI
corners) for the rule that each input's precharge arc is no slower than its evaluate arc. hd a21o_1 on
the same bench: 160 / 234 / 123 ps (tt 27 C, ss 125 C, ff -40 C); a21o_1 + and2_1 45.5 / 36.4 / 53.0 fJ a
cycle. The goal (issue 11): worst evaluate <= 0.90 x a21o_1 at all three, <= 15 sites (grey <= 9),
energy <= 1.2 x a21o_1 + and2_1.

### Levers on edited copies of the extracted `dotg_d3l_1` (the G half; first design)

Edits of the extracted netlist, wiring parasitics kept: "2f" doubles W, AD, AS, PD, PS of the PI and GJ
pull-down nfets (PI 2f / GJ 2f: only that one); "share" gives the two xg pull-up drains one shared
junction (AD/AS of a contacted slot split between two devices, 0.135 each, in place of 0.39 and 0.26);
"stacked keeper" replaces the keeper by two in series (of 0.42 unless stated); "inv p" / "inv n" set
the inverter's pfet / nfet width. GI rule: GI rise → G rise against GI fall → G fall at ss -40 C, the
tightest corner (precharge must not be slower).

| variant | eval tt / ss 125 C / ff -40 C (ps) | / a21o_1 | GI eval / pre, ss -40 C | E tt (fJ) | glitch ff 125 C | candidate |
|---|--:|--:|--:|--:|--:|---|
| first design | 223 / 329 / 165 | 1.40 / 1.40 / 1.34 | 290 / 271 | 43.7 | 0.025 | - |
| 2f | 192 / 266 / 151 (GI) | 1.20 / 1.14 / 1.22 | 294 / 281 | 46.8 | 0.633 | no: glitch |
| PI 2f | 210 / 300 / 160 | 1.31 / 1.28 / 1.30 | 294 / 281 | 45.4 | 0.021 | yes (a column, see below) |
| PI 2f + inv p 0.85 | 206 / 293 / 158 | 1.29 / 1.25 / 1.28 | 285 / 282 | 45.5 | 0.022 | yes (a column) |
| PI 2f + inv p 0.9 | 202 / 288 / 156 | 1.26 / 1.23 / 1.27 | 277 / 284 | 45.5 | 0.024 | no: GI pre > eval |
| share | 217 / 318 / 161 | 1.36 / 1.36 / 1.31 | 286 / 261 | 43.0 | 0.028 | yes (a re-lay, see below) |
| share + PI 2f | 206 / 292 / 158 | 1.29 / 1.25 / 1.28 | 290 / 270 | 44.7 | 0.023 | yes |
| share + GJ 2f | 186 / 266 / 147 | 1.16 / 1.14 / 1.19 | 286 / 261 | 44.4 | 0.963 | no: glitch |
| share + 2f | 189 / 261 / 149 (GI) | 1.18 / 1.12 / 1.21 | 290 / 270 | 46.1 | 0.947 | no: glitch |
| share + 2f + inv p 1.68 (skew 2.6) | 156 / 213 / 125 (GI) | 0.97 / 0.91 / 1.02 | 216 / 296 | 47.9 | 0.987 | no: glitch, GI pre > eval |
| inv p 1.0 | 210 / 309 / 157 | 1.31 / 1.32 / 1.28 | 260 / 277 | 44.0 | 0.029 | no: GI pre > eval |
| inv p 1.68 | 189 / 279 / 142 | 1.18 / 1.19 / 1.15 | 217 / 297 | 45.6 | 0.028 | no: GI pre > eval |
| inv n 0.42 | 215 / 316 / 159 | 1.35 / 1.35 / 1.30 | 281 / 296 | 42.7 | 0.034 | no: GI pre > eval |
| stacked keeper 2 × 0.42 | 210 / 306 / 158 | 1.31 / 1.31 / 1.28 | 290 / 273 | 42.2 | 0.103 | no: glitch |
| stacked keeper 2 × 0.46 | 214 / 312 / 160 | 1.33 / 1.33 / 1.30 | 293 / 274 | 42.7 | 0.078 | yes |
| stacked keeper 2 × 0.50 | 217 / 319 / 162 | 1.35 / 1.36 / 1.32 | 295 / 274 | 43.1 | 0.062 | yes |
| stacked keeper 2 × 0.46 + inv p 0.85 | 209 / 306 / 158 | 1.31 / 1.31 / 1.28 | 283 / 275 | 42.8 | 0.082 | **yes: laid out** |

What binds:

- **The glitch at ff 125 C.** The D3L node has no foot: a glitch on an evaluation input meets the pull-down
  alone. A two-finger GJ (with PI on) or a two-finger pair flips the node at 0.6 VDD; a two-finger PI alone
  passes (GJ, in series, still limits the current). A 2 × 0.42 keeper stack leaves G at 0.103 VDD (over the
  0.10 limit); 2 × 0.46 holds it at 0.078.
- **The D3L precharge rule on the GI arc.** GI's evaluate (one 0.65 nfet) is already within 19 ps of its
  precharge at ss -40 C (290 / 271). Anything that speeds evaluation through the inverter (pfet 0.9 and
  wider, nfet 0.42) makes GI's precharge the slower arc; 0.85 keeps 8 ps. So skew, the lever that brings
  domino and the odd cell near a21o, is closed to D3L unless the precharge path (the series GI-PI pull-up,
  already two fingers of 1.0 + 1.0) grows too.
- Every variant that would reach 0.90 x a21o_1 fails both.

Why "PI 2f" and "share" were not laid out: the D3L pull-down has PI in two places (series with GJ, and
the node-side device), so a second PI nfet always splits either ng or xg into two slots that the
dense generator's strips cannot join without a crossing: `ng` sits between the two PI fingers
(n strip VGND-GI-xg-PI-ng-PI-xg), and its route to GJ has to pass an xg strap; the only room for it is
met1, which the full cell uses for PI on its way to the P node. The shared pull-up drain needs the four
pull-up pfets in one strip (VPWR-GI-u1-PI-xg-PI-u2-GI-VPWR); a generator stack puts an nfet under every
gate of a two-row strip, which doubles GI's pull-down nfet (GI 2f fails the glitch, as 2f does), and a
pfet-only strip costs the three pull-down columns their own place (two more columns than today). Each
costs one to two sites for 0.02-0.05 of a21o_1 beyond the stacked keeper, which costs one. Measured on
the laid-out `dotg_d3l_1` (edited: PI nfet doubled): 203 / 289 / 157 ps (1.27 / 1.24 / 1.28 x), glitch
0.055 VDD, GI 290 / 287 at ss -40 C (3 ps of precharge margin left).

### Laid out

| cell | sites | eval tt / ss 125 C / ff -40 C (ps) | / a21o_1 | E tt / ss / ff (fJ) | / a21o_1 + and2_1 | glitch ff 125 C |
|---|--:|--:|--:|--:|--:|--:|
| `dot_d3l_1`, first design | 19 | 224 / 329 / 165 | 1.40 / 1.41 / 1.34 | 51.4 / 40.8 / 60.4 | 1.13 / 1.12 / 1.14 | 0.025 |
| **`dot_d3l_1` now** | 20 | 212 / 310 / 160 | 1.32 / 1.32 / 1.30 | 50.8 / 40.5 / 59.7 | 1.12 / 1.11 / 1.13 | 0.082 |
| `dotg_d3l_1`, first design | 11 | 223 / 329 / 165 | 1.40 / 1.40 / 1.34 | 43.7 / 34.7 / 51.4 | - | 0.025 |
| **`dotg_d3l_1` now** | 12 | 212 / 309 / 160 | 1.32 / 1.32 / 1.30 | 43.0 / 34.3 / 50.6 | - | 0.081 |

(`reports/compare_dot.md`; P of `dot_d3l_1` is unchanged: 184 / 269 / 140 ps.) The keeper stack adds one
bare gate fed by poly beside the contacted one (one site); the inverter pfet grows in place.

Per-input arcs of the proof's runs (`exs.sim`, extracted, evaluate / precharge in ps; GJ has no
precharge arc):

| corner | GI → G | PI → G | GJ → G | PJ rise / PI fall → P |
|---|--:|--:|--:|--:|
| tt 27 C | 187 / 168 | 215 / 160 | 211 | 184 / 143 |
| ss -40 C | 286 / 279 | 331 / 266 | 333 | 283 / 219 |
| ss 125 C | 257 / 232 | 309 / 219 | 310 | 269 / 188 |

Precharge is no slower than evaluate on every arc at every CI corner (tightest: GI at ss -40 C, 7 ps;
the grey form 286 / 278, 8 ps). Margins (`reports/margins.md`, nine corners): keeper hold >= 0.96
VDD, glitch at 0.6 VDD passes everywhere (threshold 0.65 VDD at ff and sf, 0.70 before), charge sharing
leaves the output <= 0.003 VDD, overlap <= 0.12 fC; without the keepers the nodes fall below 0.9 VDD.

Still open: 1.30-1.32 x a21o_1 against the goal of 0.90, 20 sites against 15 (grey 12 against 9). The
energy goal is met (1.11-1.13 x).

## The first design (before issue 11)

### What "precharge not slower than evaluate" means here

The bench is one cell at 100 ps input transition (20-80 %) with 5 fF on each output. Delays are 50-50.
The rule is that, **for each input, its precharge arc is no slower than its evaluate arc**, at each CI
corner (tt 27 C, ss -40 C, ss 125 C):

- GI fall → G fall ≤ GI rise → G rise (with PI = GJ = 0);
- PI fall (GI already 0) → G fall ≤ PI rise (GJ already 1) → G rise;
- PI fall → P fall ≤ PJ rise (PI already 1) → P rise.

A tree-level reading was also measured: a chain of cells, each driving the next cell's GI/PI and a
second cell's GJ/PJ plus 1 fF, with the delay taken per level. It is reported below, but the choice
was made on the one-cell rule.

### Schematic study (hand netlist, tt unless stated)

#### 1. Model netlists without junction areas (ad = as = 0)

Delays in ps. The inverter is 0.65 / 1.0, the keeper 0.42 and xp's pull-up 0.65.

| xg pull-up (W each pfet) | order | GI eval / pre | PI eval / pre | Cin GI / PI (fF) | chain GI eval / pre |
|---|---|--:|--:|--:|--:|
| 0.42 | GI at rail | 115 / 232 | 137 / 263 | 1.40 / 2.42 | 82 / 200 |
| 1.0 (one finger) | GI at rail | 121 / 153 | 140 / 159 | 1.99 / 3.02 | 96 / 121 |
| 1.0 | PI at rail | 114 / 142 | 150 / 169 | 2.03 / 2.93 | 89 / 109 |
| 2 × 0.65 | GI at rail | 124 / 140 | 141 / 143 | 2.31 / 3.35 | 104 / 109 |
| 2 × 0.8 | GI at rail | 127 / 131 | 142 / 132 | 2.61 / 3.65 | 111 / 101 |
| 2 × 1.0 | GI at rail | 131 / 124 | 144 / 122 | 3.00 / 4.05 | 120 / 96 |

What else was measured, with a 2 × 1.0 pull-up:

- **Inverter nfet 0.42** (skew 2.4, the nearest to the paper's 4 that an hd row allows): GI pre 135 >
  eval 127. P pre 130 > eval 125. It fails.
- **Inverter pfet 2 × 1.0** (two fingers): eval GI 112, but pre 139. It fails.
- **Series nfets 2 × 0.65** (PI·GJ path): PI eval 112, but PI pre 134. It fails, and it adds 2 columns.
- **No keeper**: PI eval 116 against 144. The keeper costs up to 30 ps. A keeper of two stacked 0.42
  pfets gets back 7 ps (PI eval 137) for 2 more transistors.
- **Order of the series pull-up**: GI at the rail keeps the internal node off xg while PI·GJ evaluates.
  With PI at the rail, PI eval goes from 144 to 165. GI at the rail is kept.

#### 2. Junction areas estimated (W × 0.29 um per source and drain)

Model netlists with ad = as = 0 were 25-35 % faster than the extracted cell. With this estimate the
bench lands within about 15 % of the extracted cell. Delays in ps, as eval / pre.

| variant (xg pull-up 2 × 1.0 unless stated) | tt GI | tt PI | ss -40 GI | ss -40 PI | ss 125 GI | E GI cycle tt (fJ) |
|---|--:|--:|--:|--:|--:|--:|
| inverter 0.65 / 1.0 | 146 / 144 | 162 / 135 | 213 / **236** | 242 / 222 | – | 54.7 |
| inverter 0.65 / 0.9 | 151 / 143 | 167 / 134 | 224 / **234** | 252 / 219 | 211 / 199 | 54.4 |
| inverter 0.65 / 0.85 | 154 / 142 | 170 / 133 | 231 / **232** | 259 / 218 | 216 / 197 | 54.2 |
| **inverter 0.65 / 0.8 (chosen)** | 157 / 141 | 173 / 132 | 239 / 231 | 267 / 216 | 221 / 196 | 54.1 |
| inverter 0.65 / 0.65 | 171 / 139 | 188 / 130 | 274 / 227 | 303 / 212 | – | 53.9 |
| inverter nfet 2 × 0.65, pfet 1.0 (+1 column) | 158 / 137 | 179 / 128 | 233 / 233 | 270 / 219 | – | 60.6 |
| pull-up 3 × 1.0, inverter 0.65 / 1.0 (+2 columns) | 158 / 132 | 170 / 121 | 226 / 211 | 253 / 192 | – | 61.9 |
| pull-up 2 × 0.8, inverter 0.65 / 0.8 | 153 / 149 | 171 / 142 | 234 / **253** | 263 / 241 | 213 / 210 | 51.5 |
| pull-up 1.0 (one finger), inverter 0.65 / 1.0 | 134 / **180** | 155 / **177** | 200 / **312** | 231 / **309** | – | 47.5 |

Bold marks a precharge slower than its evaluate. The P node, with inverter 0.65 / 1.0, gives PJ eval
/ PI pre as follows:

| xp pull-up | tt | ss -40 C |
|---|--:|--:|
| 0.65 | 144 / 133 | 222 / 216 |
| 0.8 | 145 / 124 | 223 / 193 |
| 1.0 (chosen) | 146 / 116 | 225 / 175 |

A wider xp pull-up costs 0.34 fF on PI and no area: it is one finger either way.

#### The choice

- **The xg pull-up: two fingers of 1.0.** It is the widest that two fingers allow. Anything narrower
  (one finger, 2 × 0.65, 2 × 0.8) precharges slower than it evaluates at ss -40 C. A third finger pair
  passes, but it costs 2 more columns and +1 fF on GI. With the inverter at 0.65 / 1.0 it still
  evaluates no faster than the inverter-0.8 choice.
- **The G inverter: 0.65 / 0.8.** This meets the rule at ss -40 C with a margin of 8 ps in the bench;
  0.85 ties and 0.9 fails. It is close to unskewed, against the paper's skew of 4: in this row the
  paper's skew is what makes precharge slow (the rows for inverter nfet 0.42 and pfet 2 × 1.0 fail).
- **The xp node: pull-up 1.0 and inverter 0.65 / 1.0.** P keeps its faster rise, and the wide
  single-finger pull-up gives the margin.
- **Pull-down nfets 0.65, keeper 0.42**, both at the row and model limits.

### After layout (Magic-extracted R+C, `exs.sim` arcs of the proof, 100 ps, 5 fF)

Delays in ps, given as evaluate / precharge. Both cells pass DRC (both decks, wrap and array), LVS and
the simulation at all three corners.

| corner | GI→G | PI→G | PJ rise / PI fall → P | dotg: GI→G | dotg: PI→G |
|---|--:|--:|--:|--:|--:|
| tt 27 C 1.80 V | 189 / 164 | 226 / 149 | 184 / 143 | 189 / 163 | 226 / 148 |
| ss -40 C 1.60 V | 290 / 273 | 347 / 247 | 283 / 219 | 290 / 271 | 348 / 247 |
| ss 125 C 1.60 V | 262 / 227 | 327 / 204 | 269 / 188 | 262 / 226 | 327 / 203 |

Precharge is no slower than evaluate on every arc at every CI corner. The tightest arc is GI at
ss -40 C: 273 against 290 (6 %).

The earlier layout had an xg inverter of 0.65 / 1.0 and an xp pull-up of 0.65. Its extracted delays
(eval / pre) were:

| corner | GI | PI | P |
|---|--:|--:|--:|
| tt | 174 / 167 | 210 / 152 | 181 / 170 |
| ss -40 C | 256 / **278** | 314 / 253 | 279 / **281** |

That layout failed the rule at ss -40 C, which is why the sizes above were changed.

Other measurements on the extracted `dot_d3l_1` at tt:

- Per-cycle energy (GI evaluate and precharge, 4 ns): 62 fJ.
- Input charge while each input ramps (Cin): GI 4.6 fF, PI 6.9 fF, GJ 1.3 fF.
- For comparison, the kit's `a21o_1` from the kit netlist on the same arcs: G rise 95-123 ps, fall
  122-172 ps. The extracted D3L evaluate is slower than a static a21o_1. This cell's per-cell speed
  does not reproduce the paper's tree-level claims.

Chain of extracted cells (per level, tt / ss -40 C / ss 125 C), given as eval / pre:

| path | tt | ss -40 C | ss 125 C |
|---|--:|--:|--:|
| GI | 236 / 155 | 399 / 268 | 346 / 235 |
| PI·GJ | 278 / 145 | 457 / 252 | 415 / 220 |
| P | 252 / 139 | 416 / 223 | 373 / 210 |

In a chain, precharge runs at 0.55-0.67 of evaluate. The slow rising edges of the previous level slow
the next level's evaluation, while precharge arrives on fast falling edges. Judged in a tree, 2 × 0.65
would already suffice: at schematic level its chain gives 104 / 109 on the GI path against 120 / 96 for
2 × 1.0. The one-cell rule at 5 fF is the stricter reading, and it sets the width.

### The cost of the pull-up width

- **Area.** One finger pair of 1.0 fits the G half in 17 sites (placement count). The second finger
  pair takes 19. Widening the two fingers from 0.65 to 1.0 costs no area. A third pair would take
  about 21 sites.
- **Input capacitance.** At schematic level GI goes 1.99 → 3.00 fF (one finger 1.0 → 2 × 1.0) and PI
  goes 3.02 → 4.05 fF. Extracted: GI 4.6 fF, PI 6.9 fF.
- **Energy per GI cycle**: 47.5 → 54.7 fJ, one finger 1.0 → 2 × 1.0 with the inverter at 0.65 / 1.0
  (junction-estimated bench, tt). That is +15 % for making precharge no slower than evaluate.

### Grey form

`exs_hd__dotg_d3l_1` is the G half with the same sizes. Its delays equal the full cell's within 2 ps.
Against the full cell it saves:

- 8 of 19 sites and 6 of 16 transistors;
- PI input capacitance, 6.9 → 3.7 fF extracted, so each PI cycle takes about 10 fJ less from its
  driver (C·V²);
- the P node's energy whenever P evaluates.

The energy of a GI cycle is the same (62 fJ), because the P node idles in that cycle.
