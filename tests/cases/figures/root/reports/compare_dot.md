# made up

## tt_027C_1v80

| cell | form | area (um2) | G eval (ps) | G pre (ps) | P eval (ps) | P pre (ps) | E cycle (fJ) |
|---|---|--:|--:|--:|--:|--:|--:|
| exs_hd__fast_1 | domino | 10.0 | 100 (CLK) | 200 (CLK) | 120 (CLK) | 200 (CLK) | 40.0 |
| exs_hd__slow_1 | domino | 10.0 | 100 (CLK) | 200 (CLK) | 190 (PJ) | 200 (CLK) | 40.0 |
| hd a21o_1 | static | 7.51 | 200 (GJ) | 170 (together) | - | - | 30.8 |
| hd a21o_1 + and2_1 | static | 13.76 | 200 (GJ) | 170 (together) | 156 (PJ) | 134 (together) | 45.5 |

## ss_125C_1v60

| cell | form | area (um2) | G eval (ps) | G pre (ps) | P eval (ps) | P pre (ps) | E cycle (fJ) |
|---|---|--:|--:|--:|--:|--:|--:|
| exs_hd__fast_1 | domino | 10.0 | 170 (CLK) | 200 (CLK) | 150 (CLK) | 200 (CLK) | 40.0 |
| exs_hd__slow_1 | domino | 10.0 | 150 (CLK) | 200 (CLK) | 150 (PJ) | 200 (CLK) | 40.0 |
| hd a21o_1 | static | 7.51 | 200 (GJ) | 170 (together) | - | - | 30.8 |
| hd a21o_1 + and2_1 | static | 13.76 | 200 (GJ) | 170 (together) | 156 (PJ) | 134 (together) | 45.5 |
