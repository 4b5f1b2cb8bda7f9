# Sizing: the clocked-domino dot operator `exs_hd__dot_dom_1` and its grey form `exs_hd__dotg_dom_1`

Written by hand from measurements; the scratch benches are not part of the repository.
The circuit is the domino dot operator of `../shared/seeds/000_4074d6591f30b051.txt` (its Fig. 4 and
section III). Its 90 nm values were the starting point, not the answer (section "What the paper's sizes
become"). The section "Issue 11: re-sized after extraction" is the current design; the sections after it
record the first design (17 and 11 sites) and how it was reached.

## The cells

| cell | function | sites | width | transistors |
|---|---|--:|--:|--:|
| `exs_hd__dot_dom_1` | G = GI + PI·GJ, P = PI·PJ | 20 (first design: 17) | 9.20 um | 19 |
| `exs_hd__dotg_dom_1` | G = GI + PI·GJ | 12 (first design: 11) | 5.52 um | 12 |
| hd `a21o_1` + `and2_1` (static G and P) | the same | 6 + 5 | 5.06 um | 8 + 6 |

Devices, all L = 0.15 um (nfet `sky130_fd_pr__nfet_01v8`, pfet `sky130_fd_pr__pfet_01v8_hvt`), W in um:

| device | dot_dom_1 | dotg_dom_1 |
|---|---|---|
| footer nfets (CLK), drains on the shared foot f | 2 × 0.65 | 2 × 0.65 |
| precharge pfets (CLK) | 0.42 on xg, 0.42 on xp | 2 × 0.42 on xg |
| G pull-down: GI (xg to f), PI (xg to mg), GJ (mg to f) | 0.65 each | 0.65 each |
| P pull-down: PI (xp to mp), PJ (mp to f) | 0.65 each | – |
| keepers (gate = output, drain = dynamic node): two pfets in series | 2 × 0.46 on xg, 2 × 0.42 on xp | 2 × 0.42 on xg |
| output inverters n / p (skew p/n) | 0.42 / 2 × 0.84 (4.0), G and P | 0.42 / 2 × 0.84 (4.0) |

Why these are the limits in an hd row: one finger of nfet is at most 0.65 um wide and one finger of
pfet at most 1.0 um (`ndiff_y1_max`, `pdiff_y0_min` in the rule table). The narrowest device the kit
models accept at L = 0.15 is 0.42 um. Below that ngspice finds no model bin (`nshort_model` and
`phighvt_model` bins start at `wmin = 4.2e-7`), so the rule minimum of 0.36 cannot be simulated.
Every extra finger costs a gate column, about one site.

## Issue 11: re-sized after extraction

The levers of `../shared/notes/dynamic.md` ("After extraction") were measured again here, each with the
margins it must keep, on the bench of `reports/compare_dot.md` (`exs.compare_dot.bench`: every tree vector,
data before and after CLK rises, 100 ps ramps, 5 fF; "eval" is the worst evaluate arc of G and P) and the
margin code's own glitch check (`exs.margin.glitch`, one 600 ps triangle of 0.6 VDD per case; the column is
the highest output level over all cases, limit 0.10 VDD). hd a21o_1 on the same bench: G eval 160 ps (tt),
234 ps (ss 125 C), 123 ps (ff -40 C); a21o_1 + and2_1 energy per cycle 45.5, 36.4, 53.0 fJ.

### Levers on edited copies of the first design's extracted netlist (tt eval, glitch at ff 125 C)

Edits: "2f" doubles W, AD, AS, PD, PS of every series pull-down device (PI, GJ, PJ: two fingers); "skew 4"
sets both inverter pfets to 1.68; "stacked keeper" replaces each keeper by two in series of its size;
"keeper L" sets the keepers' L; "footers 1.5x" widens both footers; "footless" shorts the foot to VGND.

| variant | eval tt (ps) | precharge tt (ps) | E cycle tt (fJ) | glitch 0.6 VDD, ff 125 C (out / VDD) | candidate |
|---|--:|--:|--:|--:|---|
| first design | 211 (CLK) | 341 | 56.9 | 0.016 | - |
| 2f | 182 | 415 | 65.5 | 0.089 | yes |
| skew 4 | 192 | 367 | 58.5 | 0.013 | yes |
| 2f + skew 4 | 163 | 441 | 67.1 | 0.086 | yes |
| 2f + skew 4 + footers 1.5x | 148 | 453 | 71.0 | 0.191 | no: glitch |
| 2f + stacked keeper | 176 | 417 | 64.3 | 0.997 (flips) | no: glitch |
| 2f + keeper L 0.30 | 177 | 416 | 64.4 | 0.965 (flips) | no: glitch |
| 2f + keeper L 0.70 | 180 | 419 | 64.8 | 1.000 (flips) | no: glitch |
| 2f + skew 4 + keeper L 0.30 | 158 | 442 | 66.2 | 0.937 (flips) | no: glitch |
| skew 4 + stacked keeper | 177 | 370 | 57.3 | 0.080 | yes |
| skew 4 + keeper L 0.30 / 0.25 / 0.20 | 180 / 184 / 188 | 369 | 57.5-58.1 | 0.047 / 0.032 / 0.021 | yes (needs an L field) |
| 2f + skew 4, footless | - | - | - | 0.988 (flips) | no: glitch |
| footless alone | - | - | - | 0.037 | - |

Keeper lengths 0.20-0.30 and 0.70 ran at all nine corners (the ss abort of the note is at L 0.40-0.60).
Every keeper variant kept the 100 us hold at ff 125 C in the margin runs below. The footless rows' delays
are not shown: this bench raises data while CLK is low, which a footless cell must not see (see
"Footless domino" below).

With the two-finger pull-down the glitch margin, not the hold, limits the keeper: any weaker keeper flips
at 0.6 VDD at ff 125 C. Two candidates were laid out:

### Laid out

| layout | sites | eval tt / ss 125 C / ff -40 C (ps) | ratio to a21o_1 | E cycle tt / ss / ff (fJ) | ratio to a21o_1 + and2_1 | glitch ff 125 C |
|---|--:|--:|--:|--:|--:|--:|
| first design | 17 | 211 / 329 / 156 | 1.32 / 1.41 / 1.27 | 56.9 / 44.6 / 67.1 | 1.25 / 1.23 / 1.27 | 0.016 |
| A: 2f + skew 4, keepers 0.5 (G) / 0.55 (P) | 22 | 172 / 260 / 125 | 1.08 / 1.11 / 1.02 | 79.4 / 62.7 / 93.6 | 1.75 / 1.72 / 1.77 | 0.065 |
| B with G's keeper 2 × 0.5 | 20 | 183 / 286 / 131 | 1.14 / 1.22 / 1.07 | 58.9 / 46.5 / 69.3 | 1.29 / 1.28 / 1.31 | 0.065 |
| **B (kept)**: skew 4, stacked keepers 2 × 0.46 (G) / 2 × 0.42 (P) | 20 | 180 / 280 / 129 | 1.13 / 1.20 / 1.05 | 58.6 / 46.2 / 68.9 | 1.29 / 1.27 / 1.30 | 0.084 |
| B's grey form `dotg_dom_1` (keeper 2 × 0.42) | 12 (first: 11) | 183 / 284 / 131 | 1.14 / 1.21 / 1.07 | 51.1 / 40.2 / 60.0 | - | 0.086 |

(B and its grey form: `reports/compare_dot.md`; the others from the same bench on their extracted netlists.)

- **A** put the pull-downs and footers in one nfet strip and the precharge pfets beside the keepers, so
  CLK ran 5.3 um on li1 (3.1 fF against 1.0 fF before: 7 fJ a cycle); with the two-finger pull-downs that
  is 40 % more energy than the first design for 0.30 less of a21o's delay, and 5 more sites. Its keepers
  had to grow from 0.42: with 0.42 a 0.6 VDD glitch on PI took P to 0.18 VDD at ff 125 C (xp had one
  shared pull-down junction), with P's at 0.5 G reached 0.105 VDD.
- **B** keeps one finger per pull-down device and puts the footers under the precharge pfets (the CLK
  stack joins the nfet strip on both sides), so CLK stays short. Its nfets are one strip
  f-GI-xg-PI-mg-GJ-f | f-CLK-VGND-CLK-f | f-PJ-mp-PI-xp: xg has one pull-down junction, shared by GI and
  PI (the first design had two unshared ends), xp one. With the stacked keeper at 2 × 0.42 a glitch on GI
  took G to 0.113 VDD at ff 125 C (the lighter xg); with 2 × 0.5 0.065 VDD, with 2 × 0.46 (kept: faster,
  and 0.3 fJ less a cycle) 0.084 VDD. The grey form keeps 2 × 0.42 (0.086 VDD: its xg also carries the
  second precharge drain).
- B meets the energy goal at all three corners, at ff -40 C with no room (1.29x, 1.27x, 1.30x); A
  misses it everywhere. Neither meets the delay goal (0.85x) or the area goal (15 sites): the worst
  corner is ss 125 C, 1.20x for B. Precharge is slower than before (380 against 341 ps at tt, 602 at
  ss 125 C): the skew-4 inverter's 0.42 nfet pulls the output down.
- The remaining lever that keeps every margin is a longer keeper in place of the stack (L 0.20-0.30 holds
  the glitch with room; it does not change the area), which needs a gate-length field in the cell
  description (the generator draws every gate at L 0.15); not done here.

Margins of B (`reports/margins.md`, nine corners): keeper hold >= 0.999 VDD everywhere; without the
keepers the node crosses 0.9 VDD after 6.0 us at ff 125 C (grey: 9.8 us), so the hold test still fails
on the damaged netlist; glitch threshold 0.65 VDD at ff (first design 0.70), 0.75-0.85 elsewhere;
charge sharing leaves the output at <= 0.002 VDD (node >= 0.949 VDD).

### Weak spots of the current design

- Still slower than hd a21o_1 at every corner of the bench (1.05-1.20x) and 1.8x the area of
  a21o_1 + and2_1 (20 against 11 sites); the energy per cycle is at the goal's edge (1.27-1.30x).
- The skew-4 inverter costs precharge: 380 ps at tt, 602 ps at ss 125 C (bounds the CLK-low time).
- Still on met1: the foot f over the strip, PI just above the gate row, xg from the inverter gate and
  the keeper drain along the top track with its climb beside the keeper, xp from the keeper drain to the
  inverter gate. The pins are on li1: GI, PJ on their contacts, GJ and CLK on stubs along the contact
  row, PI on a stub at y 1.53 beside its via, G and P on stubs at y 0.51.
- The glitch margin is the binding one: G's keeper had to grow to 2 x 0.46 after the dense layout took
  junction capacitance off xg; any layout change that lightens xg or xp again must re-run it.

### Footless domino (`exs_hd__dot_domf_1`): not made

For tree levels whose inputs come from domino outputs the foot can go: those inputs are low through
precharge. Measured on B's extracted netlist with the foot shorted to VGND: a 0.6 VDD / 600 ps glitch on
GI lifts G to 0.21 VDD at ff 125 C (PJ lifts P to 0.20 VDD), so a footless B fails the glitch margin; it would need a stronger
keeper, which gives back the footer's share of the evaluate delay. With two-finger pull-downs footless
flips outright (0.988 VDD). A footless cell also needs its own form in `exs/dynamic.py` (data never high
while CLK is low), its Verilog model, and the margin and Liberty benches for that order; since no sizing
found here is faster than B with every margin kept, it was not made.

## The first design (before issue 11)

### Bench

- tt, 27 C, 1.8 V, kit `combined` models. Inputs are linear ramps with 100 ps 20-80 % transition.
  Every output carries 5 fF. Delays are measured 50 % to 50 %.
- One 4 ns cycle per case:
  - CLK→G evaluate: GI rises while CLK is low, then CLK rises.
  - CLK→G precharge: CLK falls with GI still high.
  - GJ→G: PI is high during precharge, and GJ rises while CLK is high (the late input).
  - PI→G: the same with GJ early and PI late.
  - CLK→P (evaluate and precharge): PI and PJ are high during precharge.
- Energy per cycle: the supply energy over the 4 ns window, plus VDD × the charge drawn from each
  input and clock source while it sources current (what a CMOS driver would take from its rail).
  - E G: one cycle in which G evaluates and P idles.
  - E clock: one cycle with all data low.
  - E P: one cycle in which P evaluates.
- Charge sharing: mg (or mp) is first discharged by GJ (or PJ) in a cycle of its own. Then PI rises
  alone with CLK high, so the dynamic node shares with that node. The table reports the lowest xg,
  and the output must not move.
- Static reference: hd `a21o_1` (A1 = PI, A2 = GJ, B1 = GI) and `and2_1` (PI, PJ), on the same
  bench. E G is a cycle in which GI pulses.

### Schematic-level study

These runs use the hand netlist. Devices carry no junction areas (ad = as = 0), the same as the kit's
own spice netlists. Delays are in ps, energies in fJ. The row marked "final" holds the final sizes. Every
other row changes only what its name says.

| variant | CLK→G eval | CLK→G pre | GJ→G | PI→G | CLK→P eval | CLK→P pre | E G | E clock | E P | xg min, PI late (V) |
|---|--:|--:|--:|--:|--:|--:|--:|--:|--:|--:|
| **final**: footers 2×0.65 shared, pre 0.42, PDN 0.65, keeper 0.42, inv 0.42/1.0 (2.4) | 108.2 | 200.0 | 141.9 | 143.5 | 129.1 | 212.4 | 55.8 | 8.2 | 61.6 | 1.781 |
| paper sizes at the SKY130 minimum: all 0.42, one footer | 162.5 | 173.4 | 223.9 | 222.9 | 216.5 | 181.3 | 48.0 | 4.6 | 54.1 | 1.788 |
| one footer 0.65, shared | 130.5 | 191.9 | 158.0 | 157.1 | 153.1 | 204.8 | 51.9 | 5.6 | 57.7 | 1.781 |
| one footer 0.65 per node (feet split) | 129.2 | 187.2 | 158.1 | 157.1 | 150.4 | 196.3 | 53.2 | 8.2 | 57.5 | 1.781 |
| PDN 0.42 | 116.4 | 184.2 | 175.7 | 179.2 | 157.0 | 191.3 | 52.4 | 8.1 | 57.6 | 1.788 |
| GI 0.42 only | 118.5 | 189.9 | 140.6 | 142.1 | 128.8 | 210.9 | 54.0 | 8.2 | 61.1 | 1.781 |
| PDN series pairs 1.3 (2 fingers) | 112.5 | 216.4 | 117.4 | 112.2 | 118.1 | 267.6 | 60.1 | 8.4 | 75.2 | 1.762 |
| precharge 0.65 | 109.1 | 160.5 | 142.8 | 144.3 | 130.3 | 167.8 | 57.8 | 9.8 | 63.5 | 1.781 |
| precharge 1.0 | 110.2 | 135.8 | 144.1 | 145.6 | 132.0 | 140.0 | 60.5 | 12.0 | 66.4 | 1.781 |
| no keeper | 90.4 | 194.8 | 110.3 | 107.4 | 101.2 | 207.1 | 48.4 | 8.3 | 53.2 | 1.756 |
| G keeper 2 × 0.42 in series (P unchanged) | 106.5 | 201.3 | 132.5 | 131.7 | 129.1 | 212.4 | 54.8 | 8.2 | 61.6 | 1.768 |
| inv 0.42/0.42 (1.0) | 171.5 | 179.8 | 207.5 | 208.2 | 195.4 | 191.8 | 56.0 | 8.2 | 62.1 | 1.780 |
| inv 0.42/0.65 (1.5) | 131.5 | 188.2 | 165.4 | 166.6 | 152.8 | 200.4 | 55.3 | 8.2 | 61.1 | 1.781 |
| inv 0.42/0.84 (2.0) | 115.9 | 194.6 | 149.5 | 150.9 | 136.8 | 207.0 | 55.4 | 8.2 | 61.2 | 1.781 |
| inv 0.42/1.68 (4.0, 2 pfet fingers) | 93.9 | 223.8 | 128.4 | 130.1 | 115.7 | 236.6 | 58.4 | 8.2 | 64.2 | 1.781 |
| inv 0.42/2.0 (4.8, 2 pfet fingers) | 91.7 | 234.2 | 126.8 | 128.4 | 114.2 | 247.2 | 59.7 | 8.2 | 65.5 | 1.782 |
| inv 0.65/1.0 (1.5) | 112.9 | 192.2 | 148.2 | 149.7 | 135.5 | 204.9 | 57.6 | 8.2 | 63.4 | 1.781 |
| inv 0.65/1.68 (2.6, 2 pfet fingers) | 97.7 | 214.4 | 133.7 | 135.2 | 121.1 | 227.5 | 60.1 | 8.2 | 65.9 | 1.782 |

The static reference on the same bench (kit netlists) gave GI→G 95.1 ps, GJ→G 122.1 ps (the 123 ps
in `../shared/notes/dynamic.md`), PJ→P 120.1 ps, and E G 37.1 fJ.

### After layout: Magic-extracted R+C

#### Layout variants

Rows marked "layout variant" are the same description with widths changed, regenerated and extracted.
Those variants were not put through DRC or LVS. Rows marked "edited" are the final cell's extracted
netlist with devices removed or widened; the wiring parasitics are kept, and no layout exists for them.

| variant | CLK→G eval | CLK→G pre | GJ→G | PI→G | CLK→P eval | CLK→P pre | E G | E clock | E P |
|---|--:|--:|--:|--:|--:|--:|--:|--:|--:|
| **final layout** | 165.4 | 315.1 | 209.4 | 205.3 | 195.7 | 308.8 | 81.3 | 11.7 | 90.9 |
| layout variant: precharge 0.65 | 167.0 | 240.7 | 211.1 | 207.0 | 198.1 | 232.7 | 83.3 | 13.0 | 93.0 |
| layout variant: precharge 1.0 | 169.4 | 194.6 | 214.1 | 209.9 | 202.4 | 186.8 | 86.3 | 14.8 | 96.1 |
| layout variant: inverter n 0.65 (ratio 1.5) | 171.2 | 299.1 | 217.2 | 213.1 | 203.2 | 294.4 | 83.3 | 11.7 | 93.0 |
| layout variant: PDN 0.42 | 185.3 | 291.6 | 267.4 | 265.0 | 246.8 | 281.1 | 77.3 | 11.6 | 87.4 |
| layout variant: footers 2 × 0.42 | 186.6 | 306.4 | 227.2 | 220.3 | 218.7 | 301.3 | 78.1 | 9.9 | 87.9 |
| edited: no keepers | 137.9 | 306.1 | 163.2 | 159.1 | 150.5 | 299.4 | 71.4 | 11.8 | 79.7 |
| edited: inverter pfet 1.68 (ratio 4) | 146.5 | 341.0 | 190.4 | 186.2 | 177.6 | 335.6 | 84.2 | 11.7 | 93.8 |
| edited: inverter pfet 2.0 (ratio 4.8) | 143.3 | 353.1 | 187.5 | 183.3 | 175.1 | 348.0 | 85.8 | 11.7 | 95.4 |

Static reference, kit cells extracted the same way (`exs.extract.extract_kit`), same bench:

| load | a21o GI→G | a21o GJ→G | a21o GI↓→G↓ | and2 PJ→P | E G | dot_dom CLK→G eval | dot_dom GJ→G | dot_dom E G |
|--:|--:|--:|--:|--:|--:|--:|--:|--:|
| 2.5 fF | 101.2 | 137.6 | 141.1 | 134.3 | 38.2 | 141.8 | 182.7 | 71.9 |
| 5 fF | 121.7 | 159.4 | 154.0 | 155.6 | 46.5 | 165.4 | 209.4 | 81.3 |
| 10 fF | 162.2 | 200.8 | 175.9 | 196.4 | 63.0 | 210.5 | 258.9 | 99.7 |

The layout parasitics cost far more than the schematic suggested: +57 ps on CLK→G and +68 ps on GJ→G.
Most of that is junction capacitance on the dynamic node (xg carries the drains of two end slots of
the pull-down, the precharge pfet and the keeper) and on G. A probe of the final extracted netlist
splits the 165 ps evaluate delay into CLK→xg (50 %) 62 ps and xg→G 103 ps. Most of the time is in the
output inverter, which fights the keeper while xg falls.

#### The proof runs (extracted, every tree-order vector, `tests/test_proof.py`)

Delays are 50-50 in ps at 100 ps slew and 5 fF. Where a range is given, it spans the side inputs in the
sequence.

| cell | corner | CLK↑→G↑ evaluate | CLK↓→G↓ precharge | GI↑→G↑ (CLK high) | PI↑→G↑ (GJ high, CLK high) | CLK↑→P↑ | CLK↓→P↓ |
|---|---|--:|--:|--:|--:|--:|--:|
| dot_dom_1 | tt 27 C 1.8 V | 171 | 315-342 | 169 | 205 | 198 | 309 |
| dot_dom_1 | ss -40 C 1.6 V | 267 | 551-599 | 256 | 308 | 307 | 535 |
| dot_dom_1 | ss 125 C 1.6 V | 249 | 497-539 | 232-233 | 304 | 308 | 483 |
| dotg_dom_1 | tt 27 C 1.8 V | 168 | 214-227 | 172 | 210 | – | – |
| dotg_dom_1 | ss -40 C 1.6 V | 264 | 352-376 | 260 | 316 | – | – |
| dotg_dom_1 | ss 125 C 1.6 V | 246 | 325-346 | 237 | 313 | – | – |

Every vector passes at all three corners for both cells, within 10 % of VDD of the Verilog model's
level. On the bench's charge-sharing cycle (PI rising alone while CLK is high, after mg and mp were
discharged), G stays at 0.001 V and P at 0.003 V after extraction.

### Choices and why

- **Pull-down 0.65 (one finger each).** It is the widest single finger in the row. PDN 0.42 saves about
  4 fJ per cycle, but costs 20 ps on evaluate and 58 ps on the late input after extraction. Two fingers
  on the series pairs save 25-30 ps (schematic). That means four more gate pads, about two sites. The
  paper equalises the series path to one Wn device, which here would need those fingers. I did not add
  them, for compactness.
- **The foot is shared, with two footers.** Sharing is sound. G and P of one span are never both 1
  (`exs/dynamic.py`, the tree's legal inputs), so G = 1 needs PJ = 0 (when GJ = 1) or PI = 0 (when
  GI = 1). Then the P stack is off in every cycle where G discharges, and the reverse. The foot
  therefore never carries both nodes' current, and neither node's stack joins the other's through f.
  - During evaluate the footers hold f at ground, so f adds no charge sharing.
  - During precharge f may float up through a conducting stack. It is pulled down at CLK rise, before
    the dynamic node can lose charge through the same stack.
  - The only charge sharing left is with mg and mp inside each stack. That exists with or without
    sharing, and is measured above.
  - What sharing buys: the second footer costs no area here (it sits under the second precharge pfet
    in the same CLK column), and with both footers on one foot each node sees 1.3 um of footer.
    - Versus one footer per node (split): CLK→G evaluate 108 vs 129 ps, GJ→G 142 vs 158 ps (schematic).
    - The same two-footer layout with the footers narrowed to 0.42 (extracted): 187 vs 165 ps.
    - The cost: clock energy 8.2 vs 5.6 fJ per cycle against one shared footer.
  - An illegal input with PI, PJ and GI all 1 is outside the tree's vectors. It would only discharge
    both nodes, as the logic says.
- **Precharge pfets 0.42 (the minimum).** This follows the paper's reasoning for its minimum clocked
  pfet: in a tree, every node precharges in parallel, so precharge is off the critical path. It only sets
  the shortest CLK-low time: 315-342 ps at tt, up to 599 ps at ss -40 C. Wider precharge (0.65 / 1.0)
  cuts that to 241 / 195 ps, but costs 2 / 4 ps on evaluate and 1.3 / 3.1 fJ of clock energy per cycle.
  Evaluate through a 6-level tree is about 6 × 200 ps, which is much longer than the precharge.
- **Keeper 0.42 / 0.15.** This is the strongest keeper of the choices, not the only one: I wrote here first
  that L is fixed at 0.15, which is wrong. The kit's `nshort`/`phighvt` bins cover L 0.15-20 um at W >= 0.42
  (`../shared/notes/dynamic.md`, "After extraction": pfet_01v8_hvt W 0.42 at tt gives 55.5 uA at L 0.15,
  18.9 uA at L 0.5, 9.5 uA at L 1.0), so a longer keeper is a weaker one; but at ss the W 0.42 bins with
  L about 0.40-0.60 abort ngspice, so every keeper length has to be run at every corner. The generator
  draws every gate at L 0.15 today, so a longer keeper also needs a gate-length field in the description.
  The keeper is the largest single cost after extraction: removing it gains 28 ps on CLK→G and 46 ps on
  GJ→G. A stacked keeper (2 × 0.42 in series) would gain 9 ps on GJ→G (schematic) for one more gate
  per node, which at the pad pitch costs about a site each. I kept the brief's single keeper.
- **Skew ratio: started at 4, ended at 2.4 (0.42 / 1.0).** Ratio 4 with a 0.42 nfet needs a 1.68
  pfet, which is two fingers. In the schematic, ratio 4 gains 14 ps on evaluate and costs 24 ps on
  precharge and 2.6 fJ per cycle. In the extracted netlist with the inverter pfet widened, it gains 19 ps
  on both evaluate and the late input, and costs 26 ps of precharge and 3 fJ. Each extra finger needs a
  gate column, one per output: 17 sites would become 18 or 19.
  - Within one finger, 1.0 is the widest pfet, and the 0.42 nfet is the smallest that simulates.
    Ratios 2.0 and 1.5 are slower by 8 and 23 ps (schematic).
  - A wider inverter nfet (0.65, ratio 1.5) buys 16 ps of precharge and costs 6-8 ps of evaluate
    (extracted), so no.
  - So 2.4 is the highest ratio one finger gives, and two fingers are the area step I did not take.
- **The paper's 90 nm sizes.** They translate to all devices at the 0.42 minimum with one footer (the
  second row of the schematic table). That is 50 % slower on evaluate and 58 % slower on the late
  input, for 14 % less energy per cycle.

### Grey form

`exs_hd__dotg_dom_1` is the G half of the full cell with the same devices and routes, and 11 sites
instead of 17. It has the full cell's two footers (its evaluate delay matches the full cell's G). The
CLK column under the second footer needs a pfet, so it has two precharge pfets. I measured a
one-footer, one-precharge variant at 10 sites (8 transistors); it was not kept.

| extracted, tt, 5 fF | sites | T | CLK→G eval | CLK→G pre | GJ→G | PI→G | E G | E clock | E P (P cycle) |
|---|--:|--:|--:|--:|--:|--:|--:|--:|--:|
| full `dot_dom_1` | 17 | 15 | 165.4 | 315.1 | 209.4 | 205.3 | 81.3 | 11.7 | 90.9 |
| **`dotg_dom_1`** (2 footers, 2 precharge) | 11 | 10 | 167.3 | 213.5 | 213.8 | 209.8 | 79.2 | 11.1 | 14.4 |
| one footer, one precharge (not kept) | 10 | 8 | 190.6 | 282.5 | 233.7 | 226.0 | 69.2 | 5.8 | 9.2 |

- Against the full cell with P unused, the grey form saves 6 sites and 4 transistors. It saves energy
  in every cycle where the full cell's P would evaluate (14 vs 91 fJ). In a G-only cycle it saves
  little (79 vs 81 fJ), because the clock load is the same.
- The one-footer variant would save another site and 5-10 fJ, but it is 23 ps slower on evaluate and
  20 ps slower on the late input. Grey nodes make the carries, so I kept the speed.

### Weak spots of the first design

- **Against static hd cells this domino cell is slower and costs more energy per cycle on this bench,
  at every load measured.**
  - At 5 fF, extracted: CLK→G 165 ps and GJ→G 209 ps, against a21o_1's 122 ps and 159 ps. Energy
    81 fJ against 46.5 fJ per G cycle.
  - Its area is 17 sites against 11 for a21o_1 + and2_1.
  - What the paper gains is measured on whole trees: clock-distribution trade-offs, domino inputs that
    load only nfet gates, and parallel precharge. This cell-level bench does not reproduce those
    gains, and I assert none.
  - The levers that would close the gap each cost about a site per node: wider (fingered) pull-down
    series pairs, a ratio-4 inverter, or a weaker keeper.
- **Precharge is slow:** 315-342 ps at tt, 551-599 ps at ss -40 C. That is 1.9-2.2× the evaluate
  delay. It bounds the CLK-low time, not the critical path.
- **Tight layout.** The xg climb beside the footers has 0 nm of spare li1 spacing. Three pins (G, P
  and PI) sit on other than the gate row: G and P at y 0.51, PI on a li1 stub at y 1.53.
- **Keeper hold was checked once, after extraction, but is not a test.** The run: ff, 125 C, 1.95 V,
  5 fF, 200 us with CLK high, PI = 1 and GI = GJ = PJ = 0.
  - With the keepers, G and P stay below 6 uV.
  - With the keepers removed from the extracted netlist, G crosses VDD/2 at 116 us (P reaches 28 mV
    by 200 us).
  - Glitch (noise) margins were not re-derived after extraction.
- **PI drives two 0.65 nfet gates** in the full cell, one in each stack (GI, GJ and PJ drive one each).
  So PI has the largest pin capacitance of the inputs, and the upstream cell that drives PI sees that
  load.
