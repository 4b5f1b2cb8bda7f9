# Margins of the dynamic dot cells

Written by `python -m exs.margin` (exs/margin/) from ngspice runs on the Magic-extracted R+C netlists; every number below is measured. Loads 5 fF on each output, input ramps 100 ps (20-80 %). Stated limits:

- **keeper**: every tree vector that leaves an output at 0 is held for 100 us of evaluate (domino: CLK high, i.e. a clock of 5 kHz with half its period in evaluate); the dynamic node stays at or above 0.90 VDD and the output at or below 0.10 VDD. *keeperless* is the same run with the keeper deleted from the netlist (it must fail at ff_125C_1v95 for the domino cell): its lowest node level, and after how long the node first fell below 0.90 VDD.
- **glitch**: a triangle of base 600 ps on one evaluation input, from every tree vector that leaves the output at 0 and whose output that input alone would raise; a peak of 0.6 VDD must keep the output at or below 0.10 VDD (*out max*: the highest output level over those cases); a peak of 1 VDD must flip it in at least one case (the check can fail). *threshold*: the lowest peak of the scan 0.4..1 VDD (steps of 0.05, a run of its own) that disturbed the output, over all cases.
- **overlap** (not domino): the charge through the pull-down's ground (0 V sources in series with each pull-down device ending on VGND; positive current only) while the inputs return to zero in tree order (odd: all together; even: precharge inputs 200 ps first; D3L: together) must stay at or below 2 fC. *wrong order* (odd only): its precharge inputs fall 500 ps before the evaluation inputs, which must exceed the limit.
- **sharing**: every tree vector, back to zero, then every vector that leaves an output at 0 with its evaluation inputs arriving in every order (domino: before and after CLK rises); the output stays at or below 0.10 VDD. The worst sequence found is listed per corner.

CI (`tests/test_margins.py`) measures again the glitch at every corner, the keeper at tt_027C_1v80, ss_n40C_1v60, ss_125C_1v60, ff_125C_1v95 (each cell's lowest keeper node below lies there or within 0.005 VDD of it), *keeperless* at ff_125C_1v95, overlap at the CI corners, *wrong order* and sharing at tt_027C_1v80, and fails where this file says otherwise; the glitch threshold, the keeper at the other corners and the other corners' overlap and sharing are not measured in CI.

## exs_hd__dot_d3l_1 (d3l)

| corner | keeper node min / VDD | keeperless node min / VDD (after us) | glitch 0.6 VDD: out max / VDD | glitch 1 VDD flips | glitch threshold / VDD | overlap (fC) / peak (uA) | wrong order (fC) | sharing node min / VDD | sharing out max / VDD |
|---|--:|--:|--:|--:|--:|--:|--:|--:|--:|
| tt_027C_1v80 | 0.971 PASS | 0.788 (0.0) | 0.004 PASS | yes | 0.70 | 0.08 / 2.2 PASS | - | 0.968 | 0.0016 PASS |
| ss_n40C_1v60 | 0.967 PASS | 0.818 (0.0) | 0.001 PASS | yes | 0.85 | 0.12 / 2.4 PASS | - | 0.958 | 0.0018 PASS |
| ss_125C_1v60 | 0.964 PASS | 0.556 (0.0) | 0.002 PASS | yes | 0.80 | 0.10 / 2.4 PASS | - | 0.958 | 0.0023 PASS |
| ff_n40C_1v95 | 0.977 PASS | 0.812 (0.0) | 0.036 PASS | yes | 0.65 | 0.09 / 1.8 PASS | - | 0.976 | 0.0012 PASS |
| ff_125C_1v95 | 0.981 PASS | 0.775 (0.0) | 0.082 PASS | yes | 0.65 | 0.07 / 1.6 PASS | - | 0.980 | 0.0016 PASS |
| tt_n40C_1v80 | 0.972 PASS | 0.804 (0.0) | 0.003 PASS | yes | 0.75 | 0.09 / 2.3 PASS | - | 0.967 | 0.0014 PASS |
| tt_125C_1v80 | 0.973 PASS | 0.588 (0.0) | 0.005 PASS | yes | 0.70 | 0.07 / 1.9 PASS | - | 0.971 | 0.0019 PASS |
| sf_027C_1v80 | 0.973 PASS | 0.804 (0.0) | 0.005 PASS | yes | 0.65 | 0.09 / 1.7 PASS | - | 0.971 | 0.0016 PASS |
| fs_027C_1v80 | 0.972 PASS | 0.779 (0.0) | 0.002 PASS | yes | 0.80 | 0.10 / 2.3 PASS | - | 0.966 | 0.0016 PASS |

- tt_027C_1v80: lowest glitch threshold: GI into G from GI=0 GJ=0 PI=1 PJ=0; charge sharing, worst per output of 48 (sequence, output) pairs:
  - G (node down to 0.976 VDD): GI=0 PI=1 GJ=1 PJ=0, back to zero, then PI rising in this order, to GI=0 PI=1 GJ=0 PJ=0
  - P (node down to 0.968 VDD): GI=0 PI=1 GJ=0 PJ=1, back to zero, then PI rising in this order, to GI=0 PI=1 GJ=0 PJ=0
- ss_n40C_1v60: lowest glitch threshold: GI into G from GI=0 GJ=0 PI=1 PJ=0; charge sharing, worst per output of 48 (sequence, output) pairs:
  - G (node down to 0.971 VDD): GI=0 PI=1 GJ=1 PJ=0, back to zero, then PI rising in this order, to GI=0 PI=1 GJ=0 PJ=0
  - P (node down to 0.958 VDD): GI=0 PI=1 GJ=0 PJ=1, back to zero, then PI rising in this order, to GI=0 PI=1 GJ=0 PJ=0
- ss_125C_1v60: lowest glitch threshold: GI into G from GI=0 GJ=0 PI=1 PJ=0; charge sharing, worst per output of 48 (sequence, output) pairs:
  - G (node down to 0.975 VDD): GI=0 PI=1 GJ=1 PJ=0, back to zero, then PI rising in this order, to GI=0 PI=1 GJ=0 PJ=0
  - P (node down to 0.958 VDD): GI=0 PI=1 GJ=0 PJ=1, back to zero, then PI rising in this order, to GI=0 PI=1 GJ=0 PJ=0
- ff_n40C_1v95: lowest glitch threshold: GI into G from GI=0 GJ=0 PI=0 PJ=0; charge sharing, worst per output of 48 (sequence, output) pairs:
  - G (node down to 0.981 VDD): GI=0 PI=1 GJ=1 PJ=0, back to zero, then PI rising in this order, to GI=0 PI=1 GJ=0 PJ=0
  - P (node down to 0.976 VDD): GI=0 PI=1 GJ=0 PJ=1, back to zero, then PI rising in this order, to GI=0 PI=1 GJ=0 PJ=0
- ff_125C_1v95: lowest glitch threshold: GI into G from GI=0 GJ=0 PI=1 PJ=0; charge sharing, worst per output of 48 (sequence, output) pairs:
  - G (node down to 0.989 VDD): GI=0 PI=1 GJ=1 PJ=0, back to zero, then PI rising in this order, to GI=0 PI=1 GJ=0 PJ=0
  - P (node down to 0.980 VDD): GI=0 PI=1 GJ=0 PJ=1, back to zero, then PI rising in this order, to GI=0 PI=1 GJ=0 PJ=0
- tt_n40C_1v80: lowest glitch threshold: GI into G from GI=0 GJ=0 PI=0 PJ=0; charge sharing, worst per output of 48 (sequence, output) pairs:
  - G (node down to 0.974 VDD): GI=0 PI=1 GJ=1 PJ=0, back to zero, then PI rising in this order, to GI=0 PI=1 GJ=0 PJ=0
  - P (node down to 0.967 VDD): GI=0 PI=1 GJ=0 PJ=1, back to zero, then PI rising in this order, to GI=0 PI=1 GJ=0 PJ=0
- tt_125C_1v80: lowest glitch threshold: GI into G from GI=0 GJ=0 PI=1 PJ=0; charge sharing, worst per output of 48 (sequence, output) pairs:
  - G (node down to 0.982 VDD): GI=0 PI=1 GJ=1 PJ=0, back to zero, then PI rising in this order, to GI=0 PI=1 GJ=0 PJ=0
  - P (node down to 0.971 VDD): GI=0 PI=1 GJ=0 PJ=1, back to zero, then PI rising in this order, to GI=0 PI=1 GJ=0 PJ=0
- sf_027C_1v80: lowest glitch threshold: GI into G from GI=0 GJ=0 PI=1 PJ=0; charge sharing, worst per output of 48 (sequence, output) pairs:
  - G (node down to 0.983 VDD): GI=0 PI=1 GJ=1 PJ=0, back to zero, then PI rising in this order, to GI=0 PI=1 GJ=0 PJ=0
  - P (node down to 0.971 VDD): GI=0 PI=1 GJ=0 PJ=1, back to zero, then PI rising in this order, to GI=0 PI=1 GJ=0 PJ=0
- fs_027C_1v80: lowest glitch threshold: GI into G from GI=0 GJ=0 PI=1 PJ=0; charge sharing, worst per output of 48 (sequence, output) pairs:
  - G (node down to 0.972 VDD): GI=0 PI=1 GJ=1 PJ=0, back to zero, then PI rising in this order, to GI=0 PI=1 GJ=0 PJ=0
  - P (node down to 0.966 VDD): GI=0 PI=1 GJ=0 PJ=1, back to zero, then PI rising in this order, to GI=0 PI=1 GJ=0 PJ=0

## exs_hd__dot_dom_1 (domino)

| corner | keeper node min / VDD | keeperless node min / VDD (after us) | glitch 0.6 VDD: out max / VDD | glitch 1 VDD flips | glitch threshold / VDD | overlap (fC) / peak (uA) | wrong order (fC) | sharing node min / VDD | sharing out max / VDD |
|---|--:|--:|--:|--:|--:|--:|--:|--:|--:|
| tt_027C_1v80 | 1.000 PASS | 0.921 (-) | 0.004 PASS | yes | 0.75 | - | - | 0.959 | 0.0014 PASS |
| ss_n40C_1v60 | 1.000 PASS | 0.926 (-) | 0.001 PASS | yes | 0.85 | - | - | 0.954 | 0.0015 PASS |
| ss_125C_1v60 | 0.999 PASS | 0.663 (23.0) | 0.002 PASS | yes | 0.85 | - | - | 0.949 | 0.0020 PASS |
| ff_n40C_1v95 | 1.000 PASS | 0.931 (-) | 0.014 PASS | yes | 0.65 | - | - | 0.970 | 0.0010 PASS |
| ff_125C_1v95 | 1.000 PASS | 0.524 (6.0) | 0.084 PASS | yes | 0.65 | - | - | 0.971 | 0.0013 PASS |
| tt_n40C_1v80 | 1.000 PASS | 0.929 (-) | 0.003 PASS | yes | 0.75 | - | - | 0.960 | 0.0012 PASS |
| tt_125C_1v80 | 0.999 PASS | 0.549 (14.7) | 0.005 PASS | yes | 0.70 | - | - | 0.960 | 0.0016 PASS |
| sf_027C_1v80 | 1.000 PASS | 0.899 (98.7) | 0.004 PASS | yes | 0.65 | - | - | 0.967 | 0.0012 PASS |
| fs_027C_1v80 | 1.000 PASS | 0.926 (-) | 0.002 PASS | yes | 0.80 | - | - | 0.955 | 0.0015 PASS |

- tt_027C_1v80: lowest glitch threshold: GI into G from GI=0 GJ=0 PI=0 PJ=0; charge sharing, worst per output of 104 (sequence, output) pairs:
  - G (node down to 0.967 VDD): GI=0 PI=0 GJ=1 PJ=0, back to zero, then CLK, PI rising in this order, to GI=0 PI=1 GJ=0 PJ=0
  - P (node down to 0.959 VDD): GI=0 PI=0 GJ=0 PJ=1, back to zero, then CLK, PI rising in this order, to GI=0 PI=1 GJ=0 PJ=0
- ss_n40C_1v60: lowest glitch threshold: GI into G from GI=0 GJ=0 PI=0 PJ=0; charge sharing, worst per output of 104 (sequence, output) pairs:
  - G (node down to 0.961 VDD): GI=0 PI=0 GJ=1 PJ=0, back to zero, then CLK, PI rising in this order, to GI=0 PI=1 GJ=0 PJ=0
  - P (node down to 0.954 VDD): GI=0 PI=0 GJ=0 PJ=1, back to zero, then CLK, PI rising in this order, to GI=0 PI=1 GJ=0 PJ=0
- ss_125C_1v60: lowest glitch threshold: GI into G from GI=0 GJ=0 PI=0 PJ=0; charge sharing, worst per output of 104 (sequence, output) pairs:
  - G (node down to 0.958 VDD): GI=0 PI=0 GJ=1 PJ=0, back to zero, then CLK, PI rising in this order, to GI=0 PI=1 GJ=0 PJ=0
  - P (node down to 0.949 VDD): GI=0 PI=0 GJ=0 PJ=1, back to zero, then CLK, PI rising in this order, to GI=0 PI=1 GJ=0 PJ=0
- ff_n40C_1v95: lowest glitch threshold: GI into G from GI=0 GJ=0 PI=0 PJ=0; charge sharing, worst per output of 104 (sequence, output) pairs:
  - G (node down to 0.975 VDD): GI=0 PI=0 GJ=1 PJ=0, back to zero, then CLK, PI rising in this order, to GI=0 PI=1 GJ=0 PJ=0
  - P (node down to 0.970 VDD): GI=0 PI=0 GJ=0 PJ=1, back to zero, then CLK, PI rising in this order, to GI=0 PI=1 GJ=0 PJ=0
- ff_125C_1v95: lowest glitch threshold: GI into G from GI=0 GJ=0 PI=0 PJ=0; charge sharing, worst per output of 104 (sequence, output) pairs:
  - G (node down to 0.976 VDD): GI=0 PI=0 GJ=1 PJ=0, back to zero, then CLK, PI rising in this order, to GI=0 PI=1 GJ=0 PJ=0
  - P (node down to 0.971 VDD): GI=0 PI=0 GJ=0 PJ=1, back to zero, then CLK, PI rising in this order, to GI=0 PI=1 GJ=0 PJ=0
- tt_n40C_1v80: lowest glitch threshold: GI into G from GI=0 GJ=0 PI=0 PJ=0; charge sharing, worst per output of 104 (sequence, output) pairs:
  - G (node down to 0.967 VDD): GI=0 PI=0 GJ=1 PJ=0, back to zero, then CLK, PI rising in this order, to GI=0 PI=1 GJ=0 PJ=0
  - P (node down to 0.960 VDD): GI=0 PI=0 GJ=0 PJ=1, back to zero, then CLK, PI rising in this order, to GI=0 PI=1 GJ=0 PJ=0
- tt_125C_1v80: lowest glitch threshold: GI into G from GI=0 GJ=0 PI=0 PJ=0; charge sharing, worst per output of 104 (sequence, output) pairs:
  - G (node down to 0.968 VDD): GI=0 PI=0 GJ=1 PJ=0, back to zero, then CLK, PI rising in this order, to GI=0 PI=1 GJ=0 PJ=0
  - P (node down to 0.960 VDD): GI=0 PI=0 GJ=0 PJ=1, back to zero, then CLK, PI rising in this order, to GI=0 PI=1 GJ=0 PJ=0
- sf_027C_1v80: lowest glitch threshold: GI into G from GI=0 GJ=0 PI=0 PJ=0; charge sharing, worst per output of 104 (sequence, output) pairs:
  - G (node down to 0.974 VDD): GI=0 PI=0 GJ=1 PJ=0, back to zero, then CLK, PI rising in this order, to GI=0 PI=1 GJ=0 PJ=0
  - P (node down to 0.967 VDD): GI=0 PI=0 GJ=0 PJ=1, back to zero, then CLK, PI rising in this order, to GI=0 PI=1 GJ=0 PJ=0
- fs_027C_1v80: lowest glitch threshold: GI into G from GI=0 GJ=0 PI=0 PJ=0; charge sharing, worst per output of 104 (sequence, output) pairs:
  - G (node down to 0.962 VDD): GI=0 PI=0 GJ=1 PJ=0, back to zero, then CLK, PI rising in this order, to GI=0 PI=1 GJ=0 PJ=0
  - P (node down to 0.955 VDD): GI=0 PI=0 GJ=0 PJ=1, back to zero, then CLK, PI rising in this order, to GI=0 PI=1 GJ=0 PJ=0

## exs_hd__dot_oee_1 (oee)

| corner | keeper node min / VDD | keeperless node min / VDD (after us) | glitch 0.6 VDD: out max / VDD | glitch 1 VDD flips | glitch threshold / VDD | overlap (fC) / peak (uA) | wrong order (fC) | sharing node min / VDD | sharing out max / VDD |
|---|--:|--:|--:|--:|--:|--:|--:|--:|--:|
| tt_027C_1v80 | 0.958 PASS | 0.821 (0.3) | 0.005 PASS | yes | 0.75 | 0.13 / 3.5 PASS | - | 0.958 | 0.0021 PASS |
| ss_n40C_1v60 | 0.944 PASS | 0.808 (0.0) | 0.001 PASS | yes | 0.85 | 0.15 / 3.0 PASS | - | 0.943 | 0.0023 PASS |
| ss_125C_1v60 | 0.945 PASS | 0.561 (0.0) | 0.002 PASS | yes | 0.85 | 0.13 / 3.2 PASS | - | 0.945 | 0.0032 PASS |
| ff_n40C_1v95 | 0.971 PASS | 0.853 (31.4) | 0.027 PASS | yes | 0.65 | 0.14 / 3.4 PASS | - | 0.970 | 0.0016 PASS |
| ff_125C_1v95 | 0.971 PASS | 0.673 (5.1) | 0.076 PASS | yes | 0.65 | 0.14 / 3.6 PASS | - | 0.971 | 0.0019 PASS |
| tt_n40C_1v80 | 0.959 PASS | 0.827 (0.2) | 0.004 PASS | yes | 0.75 | 0.13 / 3.4 PASS | - | 0.959 | 0.0018 PASS |
| tt_125C_1v80 | 0.959 PASS | 0.532 (0.4) | 0.006 PASS | yes | 0.70 | 0.12 / 3.7 PASS | - | 0.959 | 0.0024 PASS |
| sf_027C_1v80 | 0.967 PASS | 0.839 (27.2) | 0.006 PASS | yes | 0.65 | 0.10 / 2.6 PASS | - | 0.967 | 0.0019 PASS |
| fs_027C_1v80 | 0.951 PASS | 0.801 (0.0) | 0.003 PASS | yes | 0.80 | 0.16 / 4.5 PASS | - | 0.951 | 0.0021 PASS |

- tt_027C_1v80: lowest glitch threshold: GI into G from GI=0 GJ=0 GPRE=0 PI=0 PJ=0 PPRE=1; charge sharing, worst per output of 136 (sequence, output) pairs:
  - G (node down to 0.966 VDD): GPRE=0 PPRE=1 GI=0 PI=0 GJ=1 PJ=0, back to zero, then PPRE, PI rising in this order, to GPRE=0 PPRE=1 GI=0 PI=1 GJ=0 PJ=0
  - P (node down to 0.958 VDD): GPRE=0 PPRE=1 GI=0 PI=0 GJ=0 PJ=1, back to zero, then PPRE, PI rising in this order, to GPRE=0 PPRE=1 GI=0 PI=1 GJ=0 PJ=0
- ss_n40C_1v60: lowest glitch threshold: GI into G from GI=0 GJ=0 GPRE=0 PI=0 PJ=0 PPRE=1; charge sharing, worst per output of 136 (sequence, output) pairs:
  - G (node down to 0.960 VDD): GPRE=0 PPRE=0 GI=0 PI=0 GJ=1 PJ=0, back to zero, then PPRE, PI rising in this order, to GPRE=0 PPRE=1 GI=0 PI=1 GJ=0 PJ=0
  - P (node down to 0.943 VDD): GPRE=0 PPRE=1 GI=0 PI=0 GJ=0 PJ=1, back to zero, then PPRE, PI rising in this order, to GPRE=0 PPRE=1 GI=0 PI=1 GJ=0 PJ=0
- ss_125C_1v60: lowest glitch threshold: GI into G from GI=0 GJ=0 GPRE=0 PI=0 PJ=0 PPRE=1; charge sharing, worst per output of 136 (sequence, output) pairs:
  - G (node down to 0.958 VDD): GPRE=0 PPRE=1 GI=0 PI=0 GJ=1 PJ=0, back to zero, then PPRE, PI rising in this order, to GPRE=0 PPRE=1 GI=0 PI=1 GJ=0 PJ=0
  - P (node down to 0.945 VDD): GPRE=0 PPRE=1 GI=0 PI=0 GJ=0 PJ=1, back to zero, then PPRE, PI rising in this order, to GPRE=0 PPRE=1 GI=0 PI=1 GJ=0 PJ=0
- ff_n40C_1v95: lowest glitch threshold: GI into G from GI=0 GJ=0 GPRE=0 PI=0 PJ=0 PPRE=1; charge sharing, worst per output of 136 (sequence, output) pairs:
  - G (node down to 0.975 VDD): GPRE=0 PPRE=1 GI=0 PI=0 GJ=1 PJ=0, back to zero, then PPRE, PI rising in this order, to GPRE=0 PPRE=1 GI=0 PI=1 GJ=0 PJ=0
  - P (node down to 0.970 VDD): GPRE=0 PPRE=1 GI=0 PI=0 GJ=0 PJ=1, back to zero, then PPRE, PI rising in this order, to GPRE=0 PPRE=1 GI=0 PI=1 GJ=0 PJ=0
- ff_125C_1v95: lowest glitch threshold: GI into G from GI=0 GJ=0 GPRE=0 PI=0 PJ=0 PPRE=1; charge sharing, worst per output of 136 (sequence, output) pairs:
  - G (node down to 0.976 VDD): GPRE=0 PPRE=1 GI=0 PI=0 GJ=1 PJ=0, back to zero, then PPRE, PI rising in this order, to GPRE=0 PPRE=1 GI=0 PI=1 GJ=0 PJ=0
  - P (node down to 0.971 VDD): GPRE=0 PPRE=1 GI=0 PI=0 GJ=0 PJ=1, back to zero, then PPRE, PI rising in this order, to GPRE=0 PPRE=1 GI=0 PI=1 GJ=0 PJ=0
- tt_n40C_1v80: lowest glitch threshold: GI into G from GI=0 GJ=0 GPRE=0 PI=0 PJ=0 PPRE=1; charge sharing, worst per output of 136 (sequence, output) pairs:
  - G (node down to 0.967 VDD): GPRE=0 PPRE=1 GI=0 PI=0 GJ=1 PJ=0, back to zero, then PPRE, PI rising in this order, to GPRE=0 PPRE=1 GI=0 PI=1 GJ=0 PJ=0
  - P (node down to 0.959 VDD): GPRE=0 PPRE=1 GI=0 PI=0 GJ=0 PJ=1, back to zero, then PPRE, PI rising in this order, to GPRE=0 PPRE=1 GI=0 PI=1 GJ=0 PJ=0
- tt_125C_1v80: lowest glitch threshold: GI into G from GI=0 GJ=0 GPRE=0 PI=0 PJ=0 PPRE=1; charge sharing, worst per output of 136 (sequence, output) pairs:
  - G (node down to 0.967 VDD): GPRE=0 PPRE=1 GI=0 PI=0 GJ=1 PJ=0, back to zero, then PPRE, PI rising in this order, to GPRE=0 PPRE=1 GI=0 PI=1 GJ=0 PJ=0
  - P (node down to 0.959 VDD): GPRE=0 PPRE=1 GI=0 PI=0 GJ=0 PJ=1, back to zero, then PPRE, PI rising in this order, to GPRE=0 PPRE=1 GI=0 PI=1 GJ=0 PJ=0
- sf_027C_1v80: lowest glitch threshold: GI into G from GI=0 GJ=0 GPRE=0 PI=0 PJ=0 PPRE=1; charge sharing, worst per output of 136 (sequence, output) pairs:
  - G (node down to 0.973 VDD): GPRE=0 PPRE=1 GI=0 PI=0 GJ=1 PJ=0, back to zero, then PPRE, PI rising in this order, to GPRE=0 PPRE=1 GI=0 PI=1 GJ=0 PJ=0
  - P (node down to 0.967 VDD): GPRE=0 PPRE=1 GI=0 PI=0 GJ=0 PJ=1, back to zero, then PPRE, PI rising in this order, to GPRE=0 PPRE=1 GI=0 PI=1 GJ=0 PJ=0
- fs_027C_1v80: lowest glitch threshold: GI into G from GI=0 GJ=0 GPRE=0 PI=0 PJ=0 PPRE=1; charge sharing, worst per output of 136 (sequence, output) pairs:
  - G (node down to 0.962 VDD): GPRE=0 PPRE=0 GI=0 PI=0 GJ=1 PJ=0, back to zero, then PPRE, PI rising in this order, to GPRE=0 PPRE=1 GI=0 PI=1 GJ=0 PJ=0
  - P (node down to 0.951 VDD): GPRE=0 PPRE=1 GI=0 PI=0 GJ=0 PJ=1, back to zero, then PPRE, PI rising in this order, to GPRE=0 PPRE=1 GI=0 PI=1 GJ=0 PJ=0

## exs_hd__dot_oeo_1 (oeo)

| corner | keeper node min / VDD | keeperless node min / VDD (after us) | glitch 0.6 VDD: out max / VDD | glitch 1 VDD flips | glitch threshold / VDD | overlap (fC) / peak (uA) | wrong order (fC) | sharing node min / VDD | sharing out max / VDD |
|---|--:|--:|--:|--:|--:|--:|--:|--:|--:|
| tt_027C_1v80 | 0.972 PASS | 0.804 (0.3) | 0.005 PASS | yes | 0.75 | 0.11 / 2.5 PASS | 24.7 | 0.971 | 0.0014 PASS |
| ss_n40C_1v60 | 0.971 PASS | 0.824 (2.9) | 0.001 PASS | yes | 0.85 | 0.13 / 2.4 PASS | 9.8 | 0.960 | 0.0016 PASS |
| ss_125C_1v60 | 0.964 PASS | 0.538 (0.0) | 0.003 PASS | yes | 0.80 | 0.12 / 2.5 PASS | 15.2 | 0.956 | 0.0020 PASS |
| ff_n40C_1v95 | 0.979 PASS | 0.833 (20.1) | 0.014 PASS | yes | 0.65 | 0.10 / 2.2 PASS | 34.4 | 0.980 | 0.0011 PASS |
| ff_125C_1v95 | 0.979 PASS | 0.666 (1.0) | 0.076 PASS | yes | 0.65 | 0.10 / 2.0 PASS | 38.7 | 0.980 | 0.0014 PASS |
| tt_n40C_1v80 | 0.973 PASS | 0.822 (3.7) | 0.004 PASS | yes | 0.75 | 0.12 / 2.6 PASS | 21.9 | 0.972 | 0.0013 PASS |
| tt_125C_1v80 | 0.971 PASS | 0.517 (0.0) | 0.006 PASS | yes | 0.70 | 0.10 / 2.5 PASS | 28.5 | 0.971 | 0.0016 PASS |
| sf_027C_1v80 | 0.976 PASS | 0.812 (12.0) | 0.007 PASS | yes | 0.65 | 0.09 / 1.9 PASS | 20.4 | 0.975 | 0.0014 PASS |
| fs_027C_1v80 | 0.971 PASS | 0.800 (0.0) | 0.003 PASS | yes | 0.80 | 0.13 / 3.2 PASS | 29.7 | 0.968 | 0.0014 PASS |

- tt_027C_1v80: lowest glitch threshold: GI into G from GI=0 GJ=0 GPRE=0 PI=0 PJ=0 PPRE=1; charge sharing, worst per output of 136 (sequence, output) pairs:
  - G (node down to 0.975 VDD): GPRE=0 PPRE=1 GI=0 PI=1 GJ=1 PJ=0, back to zero, then PPRE, PI rising in this order, to GPRE=0 PPRE=1 GI=0 PI=1 GJ=0 PJ=0
  - P (node down to 0.971 VDD): GPRE=0 PPRE=1 GI=0 PI=1 GJ=0 PJ=1, back to zero, then PPRE, PI rising in this order, to GPRE=0 PPRE=1 GI=0 PI=1 GJ=0 PJ=0
- ss_n40C_1v60: lowest glitch threshold: GI into G from GI=0 GJ=0 GPRE=0 PI=0 PJ=0 PPRE=1; charge sharing, worst per output of 136 (sequence, output) pairs:
  - G (node down to 0.969 VDD): GPRE=0 PPRE=1 GI=0 PI=1 GJ=1 PJ=0, back to zero, then PPRE, PI rising in this order, to GPRE=0 PPRE=1 GI=0 PI=1 GJ=0 PJ=0
  - P (node down to 0.960 VDD): GPRE=0 PPRE=1 GI=0 PI=1 GJ=0 PJ=1, back to zero, then PPRE, PI rising in this order, to GPRE=0 PPRE=1 GI=0 PI=1 GJ=0 PJ=0
- ss_125C_1v60: lowest glitch threshold: GI into G from GI=0 GJ=0 GPRE=0 PI=0 PJ=0 PPRE=1; charge sharing, worst per output of 136 (sequence, output) pairs:
  - G (node down to 0.965 VDD): GPRE=0 PPRE=1 GI=0 PI=1 GJ=1 PJ=0, back to zero, then PPRE, PI rising in this order, to GPRE=0 PPRE=1 GI=0 PI=1 GJ=0 PJ=0
  - P (node down to 0.956 VDD): GPRE=0 PPRE=1 GI=0 PI=1 GJ=0 PJ=1, back to zero, then PPRE, PI rising in this order, to GPRE=0 PPRE=1 GI=0 PI=1 GJ=0 PJ=0
- ff_n40C_1v95: lowest glitch threshold: GI into G from GI=0 GJ=0 GPRE=0 PI=0 PJ=0 PPRE=1; charge sharing, worst per output of 136 (sequence, output) pairs:
  - G (node down to 0.982 VDD): GPRE=0 PPRE=1 GI=0 PI=1 GJ=1 PJ=0, back to zero, then PPRE, PI rising in this order, to GPRE=0 PPRE=1 GI=0 PI=1 GJ=0 PJ=0
  - P (node down to 0.980 VDD): GPRE=0 PPRE=1 GI=0 PI=1 GJ=0 PJ=1, back to zero, then PPRE, PI rising in this order, to GPRE=0 PPRE=1 GI=0 PI=1 GJ=0 PJ=0
- ff_125C_1v95: lowest glitch threshold: GI into G from GI=0 GJ=0 GPRE=0 PI=0 PJ=0 PPRE=1; charge sharing, worst per output of 136 (sequence, output) pairs:
  - G (node down to 0.982 VDD): GPRE=0 PPRE=1 GI=0 PI=1 GJ=1 PJ=0, back to zero, then PPRE, PI rising in this order, to GPRE=0 PPRE=1 GI=0 PI=1 GJ=0 PJ=0
  - P (node down to 0.980 VDD): GPRE=0 PPRE=1 GI=0 PI=1 GJ=0 PJ=1, back to zero, then PPRE, PI rising in this order, to GPRE=0 PPRE=1 GI=0 PI=1 GJ=0 PJ=0
- tt_n40C_1v80: lowest glitch threshold: GI into G from GI=0 GJ=0 GPRE=0 PI=0 PJ=0 PPRE=1; charge sharing, worst per output of 136 (sequence, output) pairs:
  - G (node down to 0.975 VDD): GPRE=0 PPRE=1 GI=0 PI=1 GJ=1 PJ=0, back to zero, then PPRE, PI rising in this order, to GPRE=0 PPRE=1 GI=0 PI=1 GJ=0 PJ=0
  - P (node down to 0.972 VDD): GPRE=0 PPRE=1 GI=0 PI=1 GJ=0 PJ=1, back to zero, then PPRE, PI rising in this order, to GPRE=0 PPRE=1 GI=0 PI=1 GJ=0 PJ=0
- tt_125C_1v80: lowest glitch threshold: GI into G from GI=0 GJ=0 GPRE=0 PI=0 PJ=0 PPRE=1; charge sharing, worst per output of 136 (sequence, output) pairs:
  - G (node down to 0.974 VDD): GPRE=0 PPRE=1 GI=0 PI=1 GJ=1 PJ=0, back to zero, then PPRE, PI rising in this order, to GPRE=0 PPRE=1 GI=0 PI=1 GJ=0 PJ=0
  - P (node down to 0.971 VDD): GPRE=0 PPRE=1 GI=0 PI=1 GJ=0 PJ=1, back to zero, then PPRE, PI rising in this order, to GPRE=0 PPRE=1 GI=0 PI=1 GJ=0 PJ=0
- sf_027C_1v80: lowest glitch threshold: GI into G from GI=0 GJ=0 GPRE=0 PI=0 PJ=0 PPRE=1; charge sharing, worst per output of 136 (sequence, output) pairs:
  - G (node down to 0.978 VDD): GPRE=0 PPRE=1 GI=0 PI=1 GJ=1 PJ=0, back to zero, then PPRE, PI rising in this order, to GPRE=0 PPRE=1 GI=0 PI=1 GJ=0 PJ=0
  - P (node down to 0.975 VDD): GPRE=0 PPRE=1 GI=0 PI=1 GJ=0 PJ=1, back to zero, then PPRE, PI rising in this order, to GPRE=0 PPRE=1 GI=0 PI=1 GJ=0 PJ=0
- fs_027C_1v80: lowest glitch threshold: GI into G from GI=0 GJ=0 GPRE=0 PI=0 PJ=0 PPRE=1; charge sharing, worst per output of 136 (sequence, output) pairs:
  - G (node down to 0.972 VDD): GPRE=0 PPRE=1 GI=0 PI=1 GJ=1 PJ=0, back to zero, then PPRE, PI rising in this order, to GPRE=0 PPRE=1 GI=0 PI=1 GJ=0 PJ=0
  - P (node down to 0.968 VDD): GPRE=0 PPRE=1 GI=0 PI=1 GJ=0 PJ=1, back to zero, then PPRE, PI rising in this order, to GPRE=0 PPRE=1 GI=0 PI=1 GJ=0 PJ=0

## exs_hd__dotg_d3l_1 (d3l)

| corner | keeper node min / VDD | keeperless node min / VDD (after us) | glitch 0.6 VDD: out max / VDD | glitch 1 VDD flips | glitch threshold / VDD | overlap (fC) / peak (uA) | wrong order (fC) | sharing node min / VDD | sharing out max / VDD |
|---|--:|--:|--:|--:|--:|--:|--:|--:|--:|
| tt_027C_1v80 | 0.981 PASS | 0.868 (49.1) | 0.004 PASS | yes | 0.75 | 0.08 / 2.4 PASS | - | 0.977 | 0.0016 PASS |
| ss_n40C_1v60 | 0.980 PASS | 0.878 (61.7) | 0.001 PASS | yes | 0.85 | 0.11 / 2.9 PASS | - | 0.971 | 0.0018 PASS |
| ss_125C_1v60 | 0.983 PASS | 0.746 (12.2) | 0.002 PASS | yes | 0.85 | 0.10 / 2.8 PASS | - | 0.975 | 0.0022 PASS |
| ff_n40C_1v95 | 0.982 PASS | 0.884 (75.5) | 0.034 PASS | yes | 0.65 | 0.09 / 2.0 PASS | - | 0.982 | 0.0012 PASS |
| ff_125C_1v95 | 0.990 PASS | 0.809 (6.3) | 0.081 PASS | yes | 0.65 | 0.07 / 1.6 PASS | - | 0.990 | 0.0015 PASS |
| tt_n40C_1v80 | 0.978 PASS | 0.875 (57.5) | 0.003 PASS | yes | 0.75 | 0.11 / 2.7 PASS | - | 0.974 | 0.0014 PASS |
| tt_125C_1v80 | 0.985 PASS | 0.701 (9.7) | 0.005 PASS | yes | 0.70 | 0.06 / 2.0 PASS | - | 0.982 | 0.0018 PASS |
| sf_027C_1v80 | 0.986 PASS | 0.869 (61.2) | 0.005 PASS | yes | 0.65 | 0.10 / 2.0 PASS | - | 0.984 | 0.0015 PASS |
| fs_027C_1v80 | 0.979 PASS | 0.861 (35.7) | 0.002 PASS | yes | 0.80 | 0.08 / 2.5 PASS | - | 0.972 | 0.0016 PASS |

- tt_027C_1v80: lowest glitch threshold: GI into G from GI=0 GJ=0 PI=0; charge sharing, worst per output of 12 (sequence, output) pairs:
  - G (node down to 0.977 VDD): GI=0 PI=1 GJ=1, back to zero, then PI rising in this order, to GI=0 PI=1 GJ=0
- ss_n40C_1v60: lowest glitch threshold: GI into G from GI=0 GJ=0 PI=1; charge sharing, worst per output of 12 (sequence, output) pairs:
  - G (node down to 0.971 VDD): GI=0 PI=1 GJ=1, back to zero, then PI rising in this order, to GI=0 PI=1 GJ=0
- ss_125C_1v60: lowest glitch threshold: GI into G from GI=0 GJ=0 PI=1; charge sharing, worst per output of 12 (sequence, output) pairs:
  - G (node down to 0.975 VDD): GI=0 PI=1 GJ=1, back to zero, then PI rising in this order, to GI=0 PI=1 GJ=0
- ff_n40C_1v95: lowest glitch threshold: GI into G from GI=0 GJ=0 PI=0; charge sharing, worst per output of 12 (sequence, output) pairs:
  - G (node down to 0.982 VDD): GI=0 PI=1 GJ=1, back to zero, then PI rising in this order, to GI=0 PI=1 GJ=0
- ff_125C_1v95: lowest glitch threshold: GI into G from GI=0 GJ=0 PI=1; charge sharing, worst per output of 12 (sequence, output) pairs:
  - G (node down to 0.990 VDD): GI=0 PI=1 GJ=1, back to zero, then PI rising in this order, to GI=0 PI=1 GJ=0
- tt_n40C_1v80: lowest glitch threshold: GI into G from GI=0 GJ=0 PI=0; charge sharing, worst per output of 12 (sequence, output) pairs:
  - G (node down to 0.974 VDD): GI=0 PI=1 GJ=1, back to zero, then PI rising in this order, to GI=0 PI=1 GJ=0
- tt_125C_1v80: lowest glitch threshold: GI into G from GI=0 GJ=0 PI=1; charge sharing, worst per output of 12 (sequence, output) pairs:
  - G (node down to 0.982 VDD): GI=0 PI=1 GJ=1, back to zero, then PI rising in this order, to GI=0 PI=1 GJ=0
- sf_027C_1v80: lowest glitch threshold: GI into G from GI=0 GJ=0 PI=1; charge sharing, worst per output of 12 (sequence, output) pairs:
  - G (node down to 0.984 VDD): GI=0 PI=1 GJ=1, back to zero, then PI rising in this order, to GI=0 PI=1 GJ=0
- fs_027C_1v80: lowest glitch threshold: GI into G from GI=0 GJ=0 PI=1; charge sharing, worst per output of 12 (sequence, output) pairs:
  - G (node down to 0.972 VDD): GI=0 PI=1 GJ=1, back to zero, then PI rising in this order, to GI=0 PI=1 GJ=0

## exs_hd__dotg_dom_1 (domino)

| corner | keeper node min / VDD | keeperless node min / VDD (after us) | glitch 0.6 VDD: out max / VDD | glitch 1 VDD flips | glitch threshold / VDD | overlap (fC) / peak (uA) | wrong order (fC) | sharing node min / VDD | sharing out max / VDD |
|---|--:|--:|--:|--:|--:|--:|--:|--:|--:|
| tt_027C_1v80 | 1.000 PASS | 0.948 (-) | 0.003 PASS | yes | 0.75 | - | - | 0.966 | 0.0008 PASS |
| ss_n40C_1v60 | 0.999 PASS | 0.952 (-) | 0.001 PASS | yes | 0.85 | - | - | 0.960 | 0.0010 PASS |
| ss_125C_1v60 | 0.999 PASS | 0.769 (38.1) | 0.001 PASS | yes | 0.85 | - | - | 0.958 | 0.0014 PASS |
| ff_n40C_1v95 | 1.000 PASS | 0.956 (-) | 0.014 PASS | yes | 0.65 | - | - | 0.975 | 0.0006 PASS |
| ff_125C_1v95 | 1.000 PASS | 0.719 (9.8) | 0.086 PASS | yes | 0.65 | - | - | 0.976 | 0.0008 PASS |
| tt_n40C_1v80 | 1.000 PASS | 0.954 (-) | 0.002 PASS | yes | 0.75 | - | - | 0.966 | 0.0008 PASS |
| tt_125C_1v80 | 0.999 PASS | 0.650 (21.6) | 0.005 PASS | yes | 0.70 | - | - | 0.968 | 0.0009 PASS |
| sf_027C_1v80 | 0.999 PASS | 0.929 (-) | 0.004 PASS | yes | 0.65 | - | - | 0.974 | 0.0008 PASS |
| fs_027C_1v80 | 1.000 PASS | 0.953 (-) | 0.002 PASS | yes | 0.80 | - | - | 0.961 | 0.0009 PASS |

- tt_027C_1v80: lowest glitch threshold: GI into G from GI=0 GJ=0 PI=0; charge sharing, worst per output of 36 (sequence, output) pairs:
  - G (node down to 0.966 VDD): GI=0 PI=0 GJ=1, back to zero, then CLK, PI rising in this order, to GI=0 PI=1 GJ=0
- ss_n40C_1v60: lowest glitch threshold: GI into G from GI=0 GJ=0 PI=0; charge sharing, worst per output of 36 (sequence, output) pairs:
  - G (node down to 0.960 VDD): GI=0 PI=0 GJ=1, back to zero, then CLK, PI rising in this order, to GI=0 PI=1 GJ=0
- ss_125C_1v60: lowest glitch threshold: GI into G from GI=0 GJ=0 PI=0; charge sharing, worst per output of 36 (sequence, output) pairs:
  - G (node down to 0.958 VDD): GI=0 PI=0 GJ=1, back to zero, then CLK, PI rising in this order, to GI=0 PI=1 GJ=0
- ff_n40C_1v95: lowest glitch threshold: GI into G from GI=0 GJ=0 PI=0; charge sharing, worst per output of 36 (sequence, output) pairs:
  - G (node down to 0.975 VDD): GI=0 PI=0 GJ=1, back to zero, then CLK, PI rising in this order, to GI=0 PI=1 GJ=0
- ff_125C_1v95: lowest glitch threshold: GI into G from GI=0 GJ=0 PI=0; charge sharing, worst per output of 36 (sequence, output) pairs:
  - G (node down to 0.976 VDD): GI=0 PI=0 GJ=1, back to zero, then CLK, PI rising in this order, to GI=0 PI=1 GJ=0
- tt_n40C_1v80: lowest glitch threshold: GI into G from GI=0 GJ=0 PI=0; charge sharing, worst per output of 36 (sequence, output) pairs:
  - G (node down to 0.966 VDD): GI=0 PI=0 GJ=1, back to zero, then CLK, PI rising in this order, to GI=0 PI=1 GJ=0
- tt_125C_1v80: lowest glitch threshold: GI into G from GI=0 GJ=0 PI=0; charge sharing, worst per output of 36 (sequence, output) pairs:
  - G (node down to 0.968 VDD): GI=0 PI=0 GJ=1, back to zero, then CLK, PI rising in this order, to GI=0 PI=1 GJ=0
- sf_027C_1v80: lowest glitch threshold: GI into G from GI=0 GJ=0 PI=0; charge sharing, worst per output of 36 (sequence, output) pairs:
  - G (node down to 0.974 VDD): GI=0 PI=0 GJ=1, back to zero, then CLK, PI rising in this order, to GI=0 PI=1 GJ=0
- fs_027C_1v80: lowest glitch threshold: GI into G from GI=0 GJ=0 PI=0; charge sharing, worst per output of 36 (sequence, output) pairs:
  - G (node down to 0.961 VDD): GI=0 PI=0 GJ=1, back to zero, then CLK, PI rising in this order, to GI=0 PI=1 GJ=0

## exs_hd__dotg_oee_1 (oee)

| corner | keeper node min / VDD | keeperless node min / VDD (after us) | glitch 0.6 VDD: out max / VDD | glitch 1 VDD flips | glitch threshold / VDD | overlap (fC) / peak (uA) | wrong order (fC) | sharing node min / VDD | sharing out max / VDD |
|---|--:|--:|--:|--:|--:|--:|--:|--:|--:|
| tt_027C_1v80 | 0.963 PASS | 0.857 (46.5) | 0.004 PASS | yes | 0.75 | 0.06 / 2.3 PASS | - | 0.962 | 0.0014 PASS |
| ss_n40C_1v60 | 0.960 PASS | 0.867 (53.9) | 0.001 PASS | yes | 0.85 | 0.07 / 2.1 PASS | - | 0.957 | 0.0015 PASS |
| ss_125C_1v60 | 0.953 PASS | 0.507 (4.3) | 0.002 PASS | yes | 0.80 | 0.07 / 2.0 PASS | - | 0.953 | 0.0022 PASS |
| ff_n40C_1v95 | 0.972 PASS | 0.879 (73.7) | 0.029 PASS | yes | 0.65 | 0.07 / 2.1 PASS | - | 0.971 | 0.0011 PASS |
| ff_125C_1v95 | 0.973 PASS | 0.675 (4.4) | 0.085 PASS | yes | 0.65 | 0.07 / 2.2 PASS | - | 0.973 | 0.0014 PASS |
| tt_n40C_1v80 | 0.964 PASS | 0.867 (56.2) | 0.003 PASS | yes | 0.75 | 0.06 / 2.2 PASS | - | 0.963 | 0.0013 PASS |
| tt_125C_1v80 | 0.964 PASS | 0.470 (5.0) | 0.005 PASS | yes | 0.70 | 0.06 / 2.3 PASS | - | 0.963 | 0.0017 PASS |
| sf_027C_1v80 | 0.970 PASS | 0.853 (55.0) | 0.006 PASS | yes | 0.65 | 0.05 / 1.7 PASS | - | 0.969 | 0.0014 PASS |
| fs_027C_1v80 | 0.960 PASS | 0.859 (41.6) | 0.003 PASS | yes | 0.80 | 0.08 / 2.9 PASS | - | 0.958 | 0.0014 PASS |

- tt_027C_1v80: lowest glitch threshold: GI into G from GI=0 GJ=0 GPRE=0 PI=0 PPRE=1; charge sharing, worst per output of 40 (sequence, output) pairs:
  - G (node down to 0.962 VDD): GPRE=0 PPRE=1 GI=0 PI=0 GJ=1, back to zero, then PPRE, PI rising in this order, to GPRE=0 PPRE=1 GI=0 PI=1 GJ=0
- ss_n40C_1v60: lowest glitch threshold: GI into G from GI=0 GJ=0 GPRE=0 PI=0 PPRE=1; charge sharing, worst per output of 40 (sequence, output) pairs:
  - G (node down to 0.957 VDD): GPRE=0 PPRE=1 GI=0 PI=0 GJ=1, back to zero, then PPRE, PI rising in this order, to GPRE=0 PPRE=1 GI=0 PI=1 GJ=0
- ss_125C_1v60: lowest glitch threshold: GI into G from GI=0 GJ=1 GPRE=0 PI=0 PPRE=1; charge sharing, worst per output of 40 (sequence, output) pairs:
  - G (node down to 0.953 VDD): GPRE=0 PPRE=1 GI=0 PI=0 GJ=1, back to zero, then PPRE, PI rising in this order, to GPRE=0 PPRE=1 GI=0 PI=1 GJ=0
- ff_n40C_1v95: lowest glitch threshold: GI into G from GI=0 GJ=0 GPRE=0 PI=0 PPRE=1; charge sharing, worst per output of 40 (sequence, output) pairs:
  - G (node down to 0.971 VDD): GPRE=0 PPRE=1 GI=0 PI=0 GJ=1, back to zero, then PPRE, PI rising in this order, to GPRE=0 PPRE=1 GI=0 PI=1 GJ=0
- ff_125C_1v95: lowest glitch threshold: GI into G from GI=0 GJ=0 GPRE=0 PI=0 PPRE=1; charge sharing, worst per output of 40 (sequence, output) pairs:
  - G (node down to 0.973 VDD): GPRE=0 PPRE=1 GI=0 PI=0 GJ=1, back to zero, then PPRE, PI rising in this order, to GPRE=0 PPRE=1 GI=0 PI=1 GJ=0
- tt_n40C_1v80: lowest glitch threshold: GI into G from GI=0 GJ=0 GPRE=0 PI=0 PPRE=1; charge sharing, worst per output of 40 (sequence, output) pairs:
  - G (node down to 0.963 VDD): GPRE=0 PPRE=1 GI=0 PI=0 GJ=1, back to zero, then PPRE, PI rising in this order, to GPRE=0 PPRE=1 GI=0 PI=1 GJ=0
- tt_125C_1v80: lowest glitch threshold: GI into G from GI=0 GJ=0 GPRE=0 PI=0 PPRE=1; charge sharing, worst per output of 40 (sequence, output) pairs:
  - G (node down to 0.963 VDD): GPRE=0 PPRE=1 GI=0 PI=0 GJ=1, back to zero, then PPRE, PI rising in this order, to GPRE=0 PPRE=1 GI=0 PI=1 GJ=0
- sf_027C_1v80: lowest glitch threshold: GI into G from GI=0 GJ=0 GPRE=0 PI=0 PPRE=1; charge sharing, worst per output of 40 (sequence, output) pairs:
  - G (node down to 0.969 VDD): GPRE=0 PPRE=1 GI=0 PI=0 GJ=1, back to zero, then PPRE, PI rising in this order, to GPRE=0 PPRE=1 GI=0 PI=1 GJ=0
- fs_027C_1v80: lowest glitch threshold: GI into G from GI=0 GJ=0 GPRE=0 PI=0 PPRE=1; charge sharing, worst per output of 40 (sequence, output) pairs:
  - G (node down to 0.958 VDD): GPRE=0 PPRE=1 GI=0 PI=0 GJ=1, back to zero, then PPRE, PI rising in this order, to GPRE=0 PPRE=1 GI=0 PI=1 GJ=0

## exs_hd__dotg_oeo_1 (oeo)

| corner | keeper node min / VDD | keeperless node min / VDD (after us) | glitch 0.6 VDD: out max / VDD | glitch 1 VDD flips | glitch threshold / VDD | overlap (fC) / peak (uA) | wrong order (fC) | sharing node min / VDD | sharing out max / VDD |
|---|--:|--:|--:|--:|--:|--:|--:|--:|--:|
| tt_027C_1v80 | 0.976 PASS | 0.903 (-) | 0.004 PASS | yes | 0.75 | 0.09 / 1.9 PASS | 24.9 | 0.974 | 0.0009 PASS |
| ss_n40C_1v60 | 0.976 PASS | 0.910 (-) | 0.001 PASS | yes | 0.85 | 0.11 / 2.0 PASS | 9.8 | 0.967 | 0.0010 PASS |
| ss_125C_1v60 | 0.970 PASS | 0.637 (16.2) | 0.002 PASS | yes | 0.80 | 0.09 / 2.0 PASS | 15.2 | 0.964 | 0.0012 PASS |
| ff_n40C_1v95 | 0.982 PASS | 0.919 (-) | 0.013 PASS | yes | 0.65 | 0.09 / 1.6 PASS | 34.6 | 0.982 | 0.0007 PASS |
| ff_125C_1v95 | 0.982 PASS | 0.666 (5.3) | 0.076 PASS | yes | 0.65 | 0.09 / 1.5 PASS | 39.0 | 0.982 | 0.0009 PASS |
| tt_n40C_1v80 | 0.978 PASS | 0.911 (-) | 0.003 PASS | yes | 0.75 | 0.09 / 2.0 PASS | 22.0 | 0.975 | 0.0008 PASS |
| tt_125C_1v80 | 0.976 PASS | 0.572 (11.9) | 0.006 PASS | yes | 0.70 | 0.09 / 1.8 PASS | 28.7 | 0.974 | 0.0010 PASS |
| sf_027C_1v80 | 0.980 PASS | 0.895 (95.2) | 0.006 PASS | yes | 0.65 | 0.09 / 1.5 PASS | 20.5 | 0.978 | 0.0009 PASS |
| fs_027C_1v80 | 0.975 PASS | 0.901 (-) | 0.003 PASS | yes | 0.80 | 0.10 / 2.3 PASS | 29.9 | 0.972 | 0.0009 PASS |

- tt_027C_1v80: lowest glitch threshold: GI into G from GI=0 GJ=0 GPRE=0 PI=0 PPRE=1; charge sharing, worst per output of 40 (sequence, output) pairs:
  - G (node down to 0.974 VDD): GPRE=0 PPRE=1 GI=0 PI=1 GJ=1, back to zero, then PPRE, PI rising in this order, to GPRE=0 PPRE=1 GI=0 PI=1 GJ=0
- ss_n40C_1v60: lowest glitch threshold: GI into G from GI=0 GJ=0 GPRE=0 PI=0 PPRE=1; charge sharing, worst per output of 40 (sequence, output) pairs:
  - G (node down to 0.967 VDD): GPRE=0 PPRE=1 GI=0 PI=1 GJ=1, back to zero, then PPRE, PI rising in this order, to GPRE=0 PPRE=1 GI=0 PI=1 GJ=0
- ss_125C_1v60: lowest glitch threshold: GI into G from GI=0 GJ=0 GPRE=0 PI=0 PPRE=1; charge sharing, worst per output of 40 (sequence, output) pairs:
  - G (node down to 0.964 VDD): GPRE=0 PPRE=1 GI=0 PI=1 GJ=1, back to zero, then PPRE, PI rising in this order, to GPRE=0 PPRE=1 GI=0 PI=1 GJ=0
- ff_n40C_1v95: lowest glitch threshold: GI into G from GI=0 GJ=0 GPRE=0 PI=0 PPRE=1; charge sharing, worst per output of 40 (sequence, output) pairs:
  - G (node down to 0.982 VDD): GPRE=0 PPRE=1 GI=0 PI=1 GJ=1, back to zero, then PPRE, PI rising in this order, to GPRE=0 PPRE=1 GI=0 PI=1 GJ=0
- ff_125C_1v95: lowest glitch threshold: GI into G from GI=0 GJ=0 GPRE=0 PI=0 PPRE=1; charge sharing, worst per output of 40 (sequence, output) pairs:
  - G (node down to 0.982 VDD): GPRE=0 PPRE=1 GI=0 PI=1 GJ=1, back to zero, then PPRE, PI rising in this order, to GPRE=0 PPRE=1 GI=0 PI=1 GJ=0
- tt_n40C_1v80: lowest glitch threshold: GI into G from GI=0 GJ=0 GPRE=0 PI=0 PPRE=1; charge sharing, worst per output of 40 (sequence, output) pairs:
  - G (node down to 0.975 VDD): GPRE=0 PPRE=1 GI=0 PI=1 GJ=1, back to zero, then PPRE, PI rising in this order, to GPRE=0 PPRE=1 GI=0 PI=1 GJ=0
- tt_125C_1v80: lowest glitch threshold: GI into G from GI=0 GJ=0 GPRE=0 PI=0 PPRE=1; charge sharing, worst per output of 40 (sequence, output) pairs:
  - G (node down to 0.974 VDD): GPRE=0 PPRE=1 GI=0 PI=1 GJ=1, back to zero, then PPRE, PI rising in this order, to GPRE=0 PPRE=1 GI=0 PI=1 GJ=0
- sf_027C_1v80: lowest glitch threshold: GI into G from GI=0 GJ=0 GPRE=0 PI=0 PPRE=1; charge sharing, worst per output of 40 (sequence, output) pairs:
  - G (node down to 0.978 VDD): GPRE=0 PPRE=1 GI=0 PI=1 GJ=1, back to zero, then PPRE, PI rising in this order, to GPRE=0 PPRE=1 GI=0 PI=1 GJ=0
- fs_027C_1v80: lowest glitch threshold: GI into G from GI=0 GJ=0 GPRE=0 PI=0 PPRE=1; charge sharing, worst per output of 40 (sequence, output) pairs:
  - G (node down to 0.972 VDD): GPRE=0 PPRE=1 GI=0 PI=1 GJ=1, back to zero, then PPRE, PI rising in this order, to GPRE=0 PPRE=1 GI=0 PI=1 GJ=0
