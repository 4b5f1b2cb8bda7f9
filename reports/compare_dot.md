# Dynamic dot cells beside hd a21o and a21o + and2

Written by `python -m exs.compare_dot` (exs/compare_dot.py); every number is measured by the same ngspice bench on Magic-extracted R+C netlists (ours from our GDS, the kit's from the kit GDS). Input ramps 100 ps (20-80 %), 5 fF on every output. Pins: a21o B1 = GI, A1 = PI, A2 = GJ, X = G; and2 A = PI, B = PJ, X = P.

- *eval*: worst over the tree vectors of the 50 %-50 % delay from the input edge that raised the output (that input in brackets); a domino cell is run twice per vector, data settling before CLK rises and data arriving while it is high.
- *pre*: worst delay from the first falling input of the return to zero (CLK, or the precharge inputs) to the output falling; for the static kit cells it is their fall delay when all inputs return to zero together.
- *E eval*, *E pre*: energy drawn from VDD in the rise phase and in the return to zero, mean over the runs (each tree vector is one cycle; a domino cell's two runs per vector both count): VPWR and VPB, plus every input pin (the clock included) as if a CMOS gate drove it, i.e. VDD times the charge pushed into the pin.
- *leak*: power delivered by all sources in a DC operating point, mean over the evaluated states, and in the all-low (precharged) state. These models leak far less than the kit's Liberty figures: compare leakage only within this table.
- Gains in the reference paper are whole-tree claims (clock distribution, precharge paths); a cell-level table does not test them.

## tt_027C_1v80

| cell | form | area (um2) | G eval (ps) | G pre (ps) | P eval (ps) | P pre (ps) | E eval (fJ) | E pre (fJ) | E cycle (fJ) | leak eval (pW) | leak pre (pW) |
|---|---|--:|--:|--:|--:|--:|--:|--:|--:|--:|--:|
| exs_hd__dot_d3l_1 | d3l | 25.02 | 212 (GJ) | 168 (together) | 184 (PJ) | 138 (together) | 32.5 | 18.3 | 50.8 | 7.4 | 5.7 |
| exs_hd__dot_dom_1 | domino | 25.02 | 180 (CLK) | 380 (CLK) | 174 (CLK) | 354 (CLK) | 36.2 | 22.3 | 58.6 | 12.3 | 10.7 |
| exs_hd__dot_oee_1 | oee | 27.53 | 198 (GJ) | 323 (GPRE) | 204 (PJ) | 198 (PPRE) | 35.2 | 19.3 | 54.5 | 7.5 | 5.5 |
| exs_hd__dot_oeo_1 | oeo | 26.28 | 167 (GJ) | 259 (together) | 167 (PJ) | 211 (together) | 31.0 | 14.8 | 45.9 | 8.9 | 8.3 |
| exs_hd__dotg_d3l_1 | d3l | 15.01 | 212 (GJ) | 167 (together) | - | - | 27.1 | 16.0 | 43.0 | 4.4 | 2.9 |
| exs_hd__dotg_dom_1 | domino | 15.01 | 183 (CLK) | 253 (CLK) | - | - | 31.6 | 19.4 | 51.1 | 8.9 | 5.3 |
| exs_hd__dotg_oee_1 | oee | 18.77 | 201 (GJ) | 334 (GPRE) | - | - | 28.5 | 16.1 | 44.6 | 6.1 | 2.8 |
| exs_hd__dotg_oeo_1 | oeo | 15.01 | 168 (GJ) | 262 (together) | - | - | 24.9 | 12.8 | 37.7 | 5.8 | 5.6 |
| hd a21o_1 | static | 7.51 | 160 (GJ) | 170 (together) | - | - | 19.7 | 11.1 | 30.8 | 2.6 | 3.0 |
| hd a21o_2 | static | 8.76 | 158 (GJ) | 195 (together) | - | - | 22.2 | 13.6 | 35.8 | 4.1 | 5.7 |
| hd a21o_1 + and2_1 | static | 13.76 | 160 (GJ) | 170 (together) | 156 (PJ) | 134 (together) | 29.6 | 15.9 | 45.5 | 6.8 | 5.7 |
| hd a21o_2 + and2_2 | static | 16.27 | 158 (GJ) | 195 (together) | 159 (PJ) | 147 (together) | 33.5 | 19.6 | 53.1 | 10.3 | 11.1 |

## ss_125C_1v60

| cell | form | area (um2) | G eval (ps) | G pre (ps) | P eval (ps) | P pre (ps) | E eval (fJ) | E pre (fJ) | E cycle (fJ) | leak eval (pW) | leak pre (pW) |
|---|---|--:|--:|--:|--:|--:|--:|--:|--:|--:|--:|
| exs_hd__dot_d3l_1 | d3l | 25.02 | 310 (GJ) | 232 (together) | 269 (PJ) | 182 (together) | 25.9 | 14.6 | 40.5 | 143.7 | 104.1 |
| exs_hd__dot_dom_1 | domino | 25.02 | 280 (CLK) | 602 (CLK) | 267 (CLK) | 559 (CLK) | 28.3 | 17.8 | 46.2 | 112.6 | 111.8 |
| exs_hd__dot_oee_1 | oee | 27.53 | 296 (GJ) | 451 (GPRE) | 303 (PJ) | 292 (PPRE) | 27.6 | 15.1 | 42.7 | 123.5 | 123.7 |
| exs_hd__dot_oeo_1 | oeo | 26.28 | 250 (GJ) | 382 (together) | 242 (PJ) | 325 (together) | 24.3 | 12.0 | 36.4 | 128.5 | 132.9 |
| exs_hd__dotg_d3l_1 | d3l | 15.01 | 309 (GJ) | 232 (together) | - | - | 21.6 | 12.7 | 34.3 | 86.7 | 56.1 |
| exs_hd__dotg_dom_1 | domino | 15.01 | 284 (CLK) | 387 (CLK) | - | - | 24.7 | 15.5 | 40.2 | 61.5 | 59.8 |
| exs_hd__dotg_oee_1 | oee | 18.77 | 296 (GJ) | 505 (GPRE) | - | - | 22.2 | 12.3 | 34.5 | 63.3 | 73.3 |
| exs_hd__dotg_oeo_1 | oeo | 15.01 | 251 (GJ) | 386 (together) | - | - | 19.5 | 10.4 | 29.9 | 73.2 | 81.8 |
| hd a21o_1 | static | 7.51 | 234 (GJ) | 235 (together) | - | - | 15.7 | 8.9 | 24.6 | 62.4 | 54.9 |
| hd a21o_2 | static | 8.76 | 235 (GJ) | 268 (together) | - | - | 17.7 | 10.9 | 28.6 | 68.5 | 56.3 |
| hd a21o_1 + and2_1 | static | 13.76 | 234 (GJ) | 235 (together) | 237 (PJ) | 188 (together) | 23.6 | 12.8 | 36.4 | 105.4 | 96.7 |
| hd a21o_2 + and2_2 | static | 16.27 | 235 (GJ) | 268 (together) | 251 (PJ) | 209 (together) | 26.6 | 15.7 | 42.4 | 107.2 | 87.9 |

## ff_n40C_1v95

| cell | form | area (um2) | G eval (ps) | G pre (ps) | P eval (ps) | P pre (ps) | E eval (fJ) | E pre (fJ) | E cycle (fJ) | leak eval (pW) | leak pre (pW) |
|---|---|--:|--:|--:|--:|--:|--:|--:|--:|--:|--:|
| exs_hd__dot_d3l_1 | d3l | 25.02 | 160 (GJ) | 132 (together) | 140 (PJ) | 112 (together) | 38.3 | 21.4 | 59.7 | 21.2 | 18.3 |
| exs_hd__dot_dom_1 | domino | 25.02 | 129 (GJ) | 276 (CLK) | 123 (PJ) | 258 (CLK) | 42.9 | 26.0 | 68.9 | 35.1 | 35.1 |
| exs_hd__dot_oee_1 | oee | 27.53 | 151 (GI) | 251 (GPRE) | 155 (PJ) | 151 (PPRE) | 41.8 | 23.0 | 64.8 | 21.8 | 18.9 |
| exs_hd__dot_oeo_1 | oeo | 26.28 | 122 (GJ) | 199 (together) | 129 (PJ) | 158 (together) | 36.7 | 17.1 | 53.8 | 26.3 | 27.0 |
| exs_hd__dotg_d3l_1 | d3l | 15.01 | 160 (GJ) | 131 (together) | - | - | 31.9 | 18.7 | 50.6 | 11.7 | 8.8 |
| exs_hd__dotg_dom_1 | domino | 15.01 | 131 (GJ) | 189 (CLK) | - | - | 37.3 | 22.7 | 60.0 | 22.7 | 17.5 |
| exs_hd__dotg_oee_1 | oee | 18.77 | 153 (GJ) | 248 (GPRE) | - | - | 34.1 | 19.5 | 53.6 | 15.1 | 9.5 |
| exs_hd__dotg_oeo_1 | oeo | 15.01 | 123 (GJ) | 200 (together) | - | - | 29.4 | 14.7 | 44.1 | 16.3 | 17.5 |
| hd a21o_1 | static | 7.51 | 123 (GJ) | 134 (together) | - | - | 22.9 | 12.9 | 35.8 | 8.0 | 9.5 |
| hd a21o_2 | static | 8.76 | 117 (GJ) | 154 (together) | - | - | 25.9 | 15.8 | 41.8 | 12.7 | 18.9 |
| hd a21o_1 + and2_1 | static | 13.76 | 123 (GJ) | 134 (together) | 118 (PJ) | 104 (together) | 34.4 | 18.6 | 53.0 | 19.7 | 18.9 |
| hd a21o_2 + and2_2 | static | 16.27 | 117 (GJ) | 154 (together) | 116 (PJ) | 114 (together) | 39.1 | 23.0 | 62.1 | 31.5 | 37.8 |
