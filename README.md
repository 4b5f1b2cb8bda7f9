# exor-strip

An add-on standard-cell library for SKY130 that drops into `sky130_fd_sc_hd` rows: the XOR-heavy
ends of a parallel-prefix adder and the prefix node itself, as clocked domino, data-driven dynamic
(D3L) and the odd/even data-precharged form of `../shared/seeds/000_4074d6591f30b051.txt`. Every layout is generated from a
short cell description by klayout.db Python that reads one rule table; every schematic is written
by hand; every cell is proven clean in DRC and LVS and simulated after extraction.

Cells so far (sites of 0.46 um; hd's nearest cell in brackets):

| cell | function | sites | transistors |
|---|---|--:|--:|
| `exs_hd__pg_1` | G = A & B, P = A ^ B | 10 (ha_1: 10) | 14 |
| `exs_hd__pg_2` | the same, twice the output drive | 12 (ha_2: 12) | 18 |
| `exs_hd__xor2_1` | X = A ^ B, 12T complementary | 9 (7) | 12 |
| `exs_hd__xor2_2`, `_4` | XNOR core + 2/4-finger output inverter | 12, 14 (13, 22) | 16, 20 |
| `exs_hd__xnor2_1` | Y = !(A ^ B), 12T complementary | 9 (7) | 12 |
| `exs_hd__xnor2_2`, `_4` | XOR core + 2/4-finger output inverter | 13, 15 (13, 22) | 16, 20 |
| `exs_hd__xor2tg_1` | X = A ^ B, transmission gates, not buffered | 8 (7) | 8 |
| `exs_hd__sum_1` | S = P ^ C, C (late, monotonic) next to S | 9 (xor2_1: 7) | 12 |
| `exs_hd__sum_2` | the same as XNOR core + output inverter | 11 | 14 |
| `exs_hd__dot_dom_1` | G = GI + PI GJ, P = PI PJ, clocked domino (CLK) | 20 (a21o_1 + and2_1: 11) | 19 |
| `exs_hd__dot_d3l_1` | the same, D3L (pull-ups driven by GI, PI) | 20 | 17 |
| `exs_hd__dot_oeo_1` | the same, odd node (pull-ups driven by GPRE, PPRE) | 21 | 15 |
| `exs_hd__dot_oee_1` | the same, even node (+ nmos on GPRE, PPRE in the pull-downs) | 22 | 21 |
| `exs_hd__dotg_{dom,d3l,oeo,oee}_1` | grey forms: G only | 12, 12, 12, 15 (a21o_1: 6) | 12, 11, 9, 15 |

The topology of each cell is stated in its CDL header. `exs_hd__xor2tg_1` passes B (or its complement)
through a transmission gate, so its output is not restored: in simulation it swings rail to rail at every
corner from ideal sources; its drive is that of B's driver plus the gate's resistance, and A and B are
not interchangeable.

![exs_hd__pg_1](reports/exs_hd__pg_1.png)

*exs_hd__pg_1 (rendered by `python -m exs.build` into `build/png/`): nwell (tan), diff (green),
poly (red), li1 (violet), met1 (blue), contacts dark.*

## The dynamic cells

The dot operator `(G, P) = (GI + PI GJ, PI PJ)` of a Kogge-Stone tree in the three forms of the paper's
sections II-IV, each with a keeper on every dynamic node and a skewed static output inverter, so G and P
are low while precharged and rise at most once per evaluation. Pins: `CLK` (domino), `GPRE`, `PPRE` (the
odd/even precharge inputs, the group of tree level m-2), `GI`, `PI`, `GJ`, `PJ` (level m-1). The topology
of each is in its CDL header; the sizes and the alternatives measured in `reports/sizing_dom.md`,
`reports/sizing_d3l.md`, `reports/sizing_oe.md` (the paper's 90 nm sizes were a start: the kit's models
have no bin below W = 0.42 um, one finger in an hd row is at most 0.65 um n / 1.0 um p).

- **Domino**: precharge pmos 0.42 on CLK, one foot shared by the G and P pull-downs (sound because a tree
  never raises G and P of one span together) with two 0.65 um CLK footers under the precharge pfets,
  pull-downs 0.65, output inverters 0.42 / 2 x 0.84 (the paper's skew 4, two pfet fingers), each keeper
  two pfets in series (2 x 0.46 on G, 2 x 0.42 on P and in the grey form). Re-sized after extraction
  (issue 11, `reports/sizing_dom.md`): skew 4 and the stacked keeper take the worst evaluate from 1.32-1.41x
  hd a21o_1 to 1.05-1.20x (tt, ss 125 C, ff -40 C) for 3 more sites and 2 fJ more a cycle; two fingers on
  the series pull-downs were faster still (1.02-1.11x) but cost 40 % more energy and 5 sites, and every
  weaker keeper with them flips on the 0.6 VDD glitch at ff 125 C. The nfets are one strip
  (f-GI-xg-PI-mg-GJ-f, footers, f-PJ-mp-PI-xp), so each dynamic node has one pull-down junction.
- **D3L**: no clock; the G node's pull-up is GI and PI in series (two fingers of 1.0 + 1.0), the P node's
  PI, sized so that each input's precharge arc is no slower than its evaluate arc at 100 ps / 5 fF at the
  three CI corners (tightest: GI at ss -40 C, 279 against 286 ps). Since issue 11 (`reports/sizing_d3l.md`)
  the G keeper is two 0.46 pfets in series (2 x 0.42 flips on the 0.6 VDD glitch) and the G inverter
  0.65 / 0.85: worst evaluate 1.30-1.32x a21o_1 instead of 1.34-1.41x, 20 sites (19), grey form 12 (11).
- **Odd / even**: pull-ups driven by GPRE, PPRE from level m-2, which halves a column's precharge path, so
  each cell needs precharge <= 2x evaluate (pull-ups 0.7 um odd, 0.84 um even; `dot_oeo_1`'s G node since
  issue 11: inverter 0.42 / 2 x 0.84 and pull-up 1.0, worst evaluate 1.04-1.07x a21o_1 instead of 1.11-1.13x,
  `reports/sizing_oe.md`; `dotg_oeo_1` the same G half, 1.00-1.07x, 12 sites; `dot_oee_1` a second PPRE foot
  finger and stacked keepers, 1.26-1.29x instead of 1.40-1.58x at 22 sites (21); `dotg_oee_1` a two-finger
  foot under a split pull-up and a stacked keeper, 1.24-1.26x instead of 1.40-1.58x at 15 sites (12)).
  The even form has
  `(GPRE || PPRE)` in series with the G pull-down and `PPRE` with the P pull-down: its precharge inputs
  fall before its evaluation inputs, and the same edge that opens its pull-up cuts its pull-down.
- **The sum cell** `S = P ^ C` takes C from a dot operator's output inverter. During precharge C = 0, so
  **S = P**: a sum bit whose carry evaluates high toggles twice per cycle (energy in
  `reports/sizing_sum.md`), and S is valid only at the end of evaluate. C drives the devices next to S.

**Input discipline.** `form` in a description names the form; `exs/dynamic.py` states the sequences a tree
can give (G and P of one span never both 1; domino data settle while CLK is low or rise while it is high,
CLK falls before data fall; odd/even precharge inputs rise first and fall first (even) or last (odd)).
The proof simulates every dynamic cell along those sequences (every input of every tree vector once the
last to rise), against a stateful Verilog model (a node holds when neither network conducts; the odd model
gives X on a pull-up/pull-down overlap, so a wrong order cannot pass).

**Margins** (`exs/margin/`, `tests/test_margins.py`, `reports/margins.md` at all nine corners: tt at
-40/27/125 C, ss and ff at -40/125 C, sf and fs at 27 C). CI runs, for every dynamic cell, the glitch at all
nine corners (about 1 s of ngspice per cell and corner), the keeper at the CI corners and ff 125 C (about
3 s; each cell's lowest held node over the nine corners lies at one of these four or within 0.005 VDD, which
a test checks on the committed report), the deleted keeper at ff 125 C, overlap at the CI corners, the wrong
order and the full charge-sharing search at tt 27 C. Each of these tests also fails where the committed
`reports/margins.md` says otherwise or states other limits than `exs/margin/limits.py` (a fresh report takes
about 14 min of ngspice, so CI compares what it measures instead of writing it). Each verdict
(`exs/margin/verdict.py`) is tried just past its limit on both sides, the limits typed in the test:
- keeper: every tree vector that leaves an output low holds 100 us of evaluate (a 5 kHz clock's half
  period), node >= 0.9 VDD and output <= 0.1 VDD (lowest node 0.944 VDD, `dot_oee_1` at ss -40 C); with the
  keeper deleted from the domino netlist the node crosses 0.9 VDD after about 6 us at ff 125 C, and the test
  fails (shown by a test: a window 5 % shorter than that time passes, one 5 % longer fails);
- glitch: a 600 ps triangle of 0.6 VDD on an evaluation input keeps every output <= 0.1 VDD; a full-VDD one
  flips one. It binds at ff 125 C for every cell (outputs up to 0.076-0.086 VDD there, the least margin
  `dotg_dom_1`'s 0.014 VDD; 0.013-0.036 at ff -40 C, <= 0.007 elsewhere). `dot_dom_1` with its G keeper at
  2 x 0.42 instead of 2 x 0.46 (the checker's case, `tests/test_glitch_keeper.py`: a rebuilt, DRC- and
  LVS-clean copy) reaches 0.113 VDD at ff 125 C and fails, the landed cell 0.084; at the CI corners it moves
  G by 0.004 VDD at most, so a glitch check at those alone passed it;
- overlap: charge through the pull-down's ground while the inputs return to zero in tree order <= 2 fC
  (the odd cell with its precharge inputs falling 500 ps first must exceed it; at tt 27 C 110 ps first gives
  1.76-1.78 fC and passes, 120 ps 2.27-2.30 fC and fails);
- charge sharing: the worst order found (a pull-down internal node discharged in the previous cycle, then
  the device above it opened onto the floating node, e.g. PI rising with GJ low) keeps the output <= 0.1 VDD.

**Against hd** (`reports/compare_dot.md`, same bench on Magic-extracted netlists, 100 ps / 5 fF): at this
cell level the dynamic forms are larger and, except for the odd node against a21o's fall, slower than
a21o_1 (+ and2_1), and spend more energy per cycle (dot_dom_1: worst evaluate 180 / 280 / 129 ps against
a21o_1's 160 / 234 / 123 at tt, ss 125 C, ff -40 C, 58.6 / 46.2 / 68.9 fJ a cycle against a21o_1 + and2_1's
45.5 / 36.4 / 53.0, 20 sites against 11); the paper's gains are whole-tree claims (clock
distribution, precharge path) that a cell table does not test. Faults that must fail: GI and GJ swapped in
the layout labels or the schematic (LVS, and simulation: `tests/test_damage_dot.py`); the keeper deleted
(the 125 C hold test).

## Liberty and Verilog for dynamic cells

A dynamic output holds its value, so it is no Boolean function of the inputs: the Liberty is built from the
stateful model along the form's tree cycles (`exs.dynamic.cycles`, `exs/char/cell.py`):
- every arc from a data input is one way and `positive_unate`: `combinational_rise` (evaluate: GI, PI,
  GJ -> G and PI, PJ -> P) with rise tables only, and `combinational_fall` (precharge: GI, PI -> G and
  PI -> P for D3L, whose node precharges when GI and PI are both low; GPRE, PPRE -> G and PPRE -> P for
  odd/even) with fall tables only. OpenSTA then finds a path for every arc and none against one, which a
  `combinational` arc would invent. Each table holds at each point the largest value over the side states of its arc (no `when`), so
  timing is conservative;
- the domino `CLK` is `clock : true` and its arcs are clock edges, as a flop's CK->Q: `rising_edge`
  (evaluate: CLK -> G, P rise) with rise tables and `falling_edge` (precharge: CLK -> G, P fall) with
  fall tables, `timing_sense : non_unate` as hd writes it. The clock ends at CLK: OpenSTA's clock network
  holds only the nets to CLK pins, TritonCTS builds trees on those alone, the domino CLK pins are
  register clock pins (`all_registers -clock_pins`), and G, P are data launched by the clock edge (a path starts at the cell, "rising/falling edge-triggered"). With `combinational_rise`/
  `_fall` from CLK the clock ran through G and P: on the test's placed chain of every dynamic cell (G
  feeding the next cell and a flop) 9 data nets were in OpenSTA's clock network and TritonCTS found 10
  clock nets instead of 3, building clock trees on 7 G nets (29 clock buffers instead of 8). No setup/hold arcs: data may rise before or after CLK, and
  data falling while CLK is high is outside the discipline, which no timing window would repair;
- every dynamic cell is `dont_use : true`, its outputs carry no `function` but a `state_function` of an
  internal node, and a `statetable` gives that node's next state per input vector the tree gives (L or H
  where the model's output never depends on history, N where it holds; `exs.char.cell.statetable`), as
  hd does for its function-less dlclkp. Yosys then reads them as state-holding cells (not as
  `abc9_box` modules without timing, which stopped ORFS's abc9 path), and ABC skips them for
  `dont_use`. The static cells carry no `dont_use` or `dont_touch` line, as hd: ABC skips a cell whose
  `dont_use` is present at all, even `false`;
- leakage only for the input states whose outputs do not depend on history (each output pattern its own
  operating point with a `.nodeset`, checked against the model).
`tests/test_liberty_dynamic.py` checks flags, statetables and arcs against damaged copies, runs OpenSTA
through every arc and from a real clock on CLK, checks the clock network in OpenROAD and TritonCTS (a kit
buffer driving every domino CLK, G feeding the next dot cell; it fails on CLK -> G modelled as
combinational again), and has OpenROAD place a chain of every dynamic cell. `exs.resim` (The views)
re-simulates every evaluate and precharge group along the tree's cycles, with the output levels the
Liberty's own statetable gives, against the largest delay, transition and energy over the side states at
each point. The blackbox carries the
pins; the models `verilog/<cell>.v` are the simulation view.

## Set-up and use

Needs the machine's tools on PATH (magic, netgen, ngspice, klayout, openroad, sta, yosys, iverilog)
and `PDK_ROOT` pointing at the folder holding `sky130A`; Python 3.11. Two commands:

```sh
make            # creates .venv, installs the pinned Python deps, rebuilds every cell (build/gds, build/png)
                # and its views (lef/, verilog/exs_hd.blackbox.v, lib/)
make test       # everything CI runs (.ci/run calls exactly this)
```

Other targets, each a step of the proof that pytest drives: `make drc`, `make lvs`, `make sim`
(tt 27 C, ss -40 C, ss 125 C), `make corners` (ff, sf, fs and tt at -40/125 C, Liberty at the
extra corners and `reports/margins.md` at all nine corners; outside CI), `make lef`, `make blackbox`, `make views` (cross-view pin check), `make lib`,
`make calibrate`, `make compare`, `make compare-dot` (`reports/compare_dot.md`), `make synth` (`reports/synth.md`), `make margins` (the margin
tests), `make kitxor` (KLayout XOR of every cell against every kit cell of its width, as drawn and
mirrored: a cell whose diff and poly equal a kit cell's, its transistors and gates, is a copy whatever its
li1 and met1 say, and fails), `make order` (`reports/density.md`), `make report` (runs the checks, then writes
`reports/cells.md`, the drive reports, `reports/density.md` and the figures), `make figures` (`reports/open_figures.md`), `make clean`.
Build outputs go under `build/` and are never committed.

**Bad input.** Every step (`python -m exs.<step>`, which the make targets call) stops on a missing tool,
a missing or wrong `PDK_ROOT`, a malformed cell description, a rule missing from the table, a cell name
that does not exist, a cell whose layout is not built (in the steps that read layouts: lvs, drc, kitxor,
margin), an argument it does not take, an option value outside its domain (an unknown corner,
a non-positive `--jobs`, a missing input file, ...), a wrong `EXS_JOBS` or a CDL whose ports differ from the
description with one line, `<step>: ERROR ...` and exit 2, no traceback (`exs/cli.py`: one argument parser
for every step, which checks each option's value and then the kit and `EXS_JOBS`, cell names checked
before anything is written; `--help` prints the usage); outputs are written whole or not at all
(`tests/test_bad_input.py` runs each case in a copy of the checkout, and runs every step it finds in
`exs/` with an unknown cell name, an unknown option, `--help`, `PDK_ROOT=/nokit` and `EXS_JOBS=0`, every
option of every step with a value outside its domain, and every step that reads layouts with a cell not built).

## Figures not yet met

`reports/open_figures.md` is the one list of goals the issues set (area, delay, energy, CI time) that are
not met today, or not yet measured: the goal, the measured value, the report it is read from and the make
target that measures it. The goals are stated once in `exs/figures/goals.toml`; `make figures`
(`python -m exs.figures`) reads every value from the committed reports and views, never a typed number, and
a test checks the committed list equals a fresh one. `.ci/run` prints it at the end of every run. Nothing
else is set aside: a skipped, xfailed or deselected test fails the run (`tests/conftest.py`), no source
may skip, and no release is tagged on a commit whose list holds a row (`tests/test_figures.py`).

CI time (`make test` from a fresh clone, venv included), per stage, written by `make ci-times` from a
real run (`taskset -c 0,1 make ci-times` gives the 2-core figure):

<!-- ci-times -->
Measured 2026-12-17 20:01 UTC by `make ci-times`: a fresh clone, `make venv` then `make test`, on 2 cores (`taskset`): **50 min 31 s** in all (venv 28 s, tests 50 min 03 s, 1224 passed).

| stage | tests | worker time | wall span (from start) |
|---|--:|--:|--:|
| Liberty rebuild, compared with lib/ | 14 | 37 min 00 s | 3 s to 37 min 03 s |
| Liberty checks (parse, flags, OpenSTA) | 68 | 7 min 16 s | 39 min 21 s to 46 min 00 s |
| Liberty re-simulation (exs.resim) | 25 | 7 min 22 s | 39 min 58 s to 47 min 21 s |
| proof DRC (lone, wrap, abutment array) | 19 | 7 min 39 s | 19 min 47 s to 27 min 26 s |
| proof LVS | 19 | 2 min 53 s | 27 min 26 s to 30 min 19 s |
| proof sim (3 corners) | 19 | 6 min 51 s | 30 min 19 s to 37 min 08 s |
| margins | 149 | 4 min 37 s | 37 min 05 s to 48 min 04 s |
| damage | 20 | 25 s | 47 min 05 s to 47 min 31 s |
| views (LEF, Verilog, kit XOR) | 246 | 27 s | 48 min 07 s to 49 min 38 s |
| pin access (OpenROAD) | 4 | 40 s | 48 min 36 s to 49 min 17 s |
| synthesis (ORFS) | 10 | 36 s | 49 min 25 s to 50 min 01 s |
| every-cell block (flow, sign-off) | 33 | 3 min 41 s | 16 min 07 s to 47 min 01 s |
| Kogge-Stone blocks | 32 | 16 min 07 s | 3 s to 48 min 12 s |
| other | 566 | 3 min 54 s | 46 min 00 s to 49 min 25 s |

| Liberty corner | cells | ngspice time |
|---|--:|--:|
| tt_025C_1v80 | 19 | 8 min 09 s |
| ss_n40C_1v60 | 19 | 8 min 48 s |
| ss_125C_1v60 | 19 | 8 min 18 s |
| ff_n40C_1v95 | 19 | 8 min 09 s |
| ss_100C_1v60 | 19 | 7 min 53 s |
<!-- /ci-times -->

The goal is 30 min on 2 cores (issue 10): not met (`reports/open_figures.md`). The landing check's
limit, 60 min on 2 cores, is held: the table is the run of commit 350ef28 on 2 cores while each of the
machine's other 6 cores ran a busy loop (as issue 25's run, which measured 67 min 51 s for 40e453b with
the other cores busy); on an otherwise quiet machine 8411dcd took 41 min 08 s (1218 passed; our quiet
run of 6b0b26d had taken 60 min 30 s). What took the time out, every check still in CI (exs.resim now at all
five committed corners, two more than then):
- The characteriser's transient steps follow ngspice's truncation error (trtol 0.1) under a max step of
  four expected output transitions, where a max step of a quarter transition (trtol 1) had cut each
  long input ramp of the slow rows into hundreds of steps: Liberty ngspice time 53 -> 32 min, tables
  within 1 % of the earlier ones (median 0.06 % delay), the same error against a 16x finer step.
- exs.resim and every cell bench read only the kit's MOSFET models (`exs/models.py`): the whole combined
  library had been about 40 % of exs.resim's ngspice time.
- The proof simulation steps by truncation error under 5 ps (was a 2 ps max step at the defaults):
  0.23-0.32x the ngspice time, every arc within 0.5 % of a 1 ps step.
The routed adder's bench was tried with the same step control (13 % less time at the same figures) and
left as it was. Earlier steps, from the 36 min 25 s before issue 10's gains: the odd/even adder's CI
operands run on its routed extraction only (not also on the schematic), the routed benches step at 20 ps
(bounded by the step; within 0.04 % of 2.5 ps), and the adder's ss phase is 3 ns.

Worker time is a stage's tests' durations summed; they wait for job slots while other stages run, so it
is more than the CPU they used. A Liberty corner's ngspice time is summed over its cells' sessions (each
holds one slot); the corners run interleaved. Before issue 10 (three Liberty corners, one test at a time,
max step transition/8, proof sims on the whole model library, 2 ns per vector): 47 min 21 s on 2 cores,
30 min 43 s on 8.

`make check` spreads the tests over pytest-xdist workers, one per CPU it may use (`JOBS=N` or
`EXS_JOBS=N` to choose); every tool run (ngspice, Magic, KLayout, netgen, ...) of every worker and of
the pools inside them first takes one of that many job slots (`exs/jobs.py`), so the cores are never
oversubscribed and the Liberty rebuild, the proof runs and the abutment-array DRC share them. A test
module whose fixtures run tools goes to one worker whole; the longest units start first. Results do not
depend on the number of cores or workers (each Liberty session is a fixed deck; the lib/ byte compare
holds at any job count). Every ngspice runs with one thread (`set num_threads=1`: with more ngspice
processes than cores its second thread made each run 10-40x slower), the KLU solver (11-30 % less
ngspice time than the default solver, one cell, one core) and only the MOSFET part of the kit's model
library (`exs/models.py`, read by every bench of the cells and by `exs.resim`: 0.1 s to load instead of
3.8 s or more, bit-identical waveforms at the tt, ss and ff sections, `tests/test_liberty.py`). `make check` prints the
25 slowest tests.

## Using the library in OpenROAD-flow-scripts next to hd

```make
# config.mk of a sky130hd design
export ADDITIONAL_LEFS = $(EXS)/lef/exs_hd.lef
export ADDITIONAL_LIBS = $(EXS)/lib/exs_hd__tt_025C_1v80.lib
export ADDITIONAL_GDS  = $(wildcard $(EXS)/build/gds/exs_hd__*.gds)
```

`$(EXS)` is this checkout after `make`. The GDS files are rebuilt by `make`, never committed. Nothing
else is needed: `make synth` (in CI, `tests/test_synth.py`) runs ORFS's sky130hd `make synth` of a small
arithmetic design (`exs/synth/arith.v`) with exactly these lines, in the flow's default (abc) and abc9
(`SWAP_ARITH_OPERATORS=1`) paths, and writes `reports/synth.md`: which of our static cells ABC picked
and, for the others, the hd cell of the same function that won and by what (area, delay). The dynamic
cells are `dont_use` in their Liberty, so synthesis never maps logic onto them; instantiate them by hand.
Our cells carry footprints of their own (`exs_hd__pg`, `exs_hd__xor2`, ...), so the resizer never swaps
them for kit cells; put the static ones in `DONT_USE_CELLS` if synthesis must not pick them.

For multi-corner timing give each of our Liberty files beside the kit's of its corner
(`$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/`): `lib/exs_hd__tt_025C_1v80.lib` with
`sky130_fd_sc_hd__tt_025C_1v80.lib`, `lib/exs_hd__ff_n40C_1v95.lib` with `..._ff_n40C_1v95.lib`,
`lib/exs_hd__ss_100C_1v60.lib` with `..._ss_100C_1v60.lib` (these three are the kit's sign-off set, the
corners OpenROAD-flow-scripts' sky130hd platform pairs), `lib/exs_hd__ss_n40C_1v60.lib` with
`..._ss_n40C_1v60.lib`, and `lib/exs_hd__ss_125C_1v60.lib` with `..._ss_100C_1v60.lib` (the kit has no
125 C). `make corners` writes ours at the other corners into build/lib/. The synthesis blackbox is
`verilog/exs_hd.blackbox.v`; functional models are `verilog/<cell>.v`.

### The every-cell block (`make block`)

CI takes a generated block of every cell through the flow with this configuration (`tests/test_block.py`
checks that this snippet equals `exs/block/config.mk`; `EXS_ROOT` is this checkout, `EXS_BLOCK_V` the
netlist `python -m exs.block.netlist` writes):

```make
# exs/block/config.mk
# OpenROAD-flow-scripts config of our blocks (the every-cell block of issue 8, the adders of issue 12); run by
# exs.block.flow, which sets EXS_ROOT (the repo), EXS_TOP (the module) and EXS_BLOCK_V (its netlist), and
# EXS_KEEP (masters or instances kept as generated, Tcl globs) to the block's.  Never put comments on variable lines.
export PLATFORM = sky130hd
export DESIGN_NAME = $(EXS_TOP)
export DESIGN_NICKNAME = $(EXS_TOP)
export EXS_KEEP ?= exs_hd__*
export SYNTH_NETLIST_FILES = $(EXS_BLOCK_V)
export VERILOG_FILES = $(EXS_BLOCK_V)
export SDC_FILE = $(EXS_ROOT)/exs/block/constraint.sdc
export EXS_CLOCK_PERIOD ?= 10
export ADDITIONAL_LEFS = $(EXS_ROOT)/lef/exs_hd.lef
export ADDITIONAL_LIBS = $(EXS_ROOT)/lib/exs_hd__tt_025C_1v80.lib
export ADDITIONAL_GDS = $(sort $(wildcard $(EXS_ROOT)/build/gds/exs_hd__*.gds))
export CORE_UTILIZATION = 55
export PLACE_DENSITY = 0.70
export DONT_BUFFER_PORTS = 1
export PRE_FLOORPLAN_TCL = $(EXS_ROOT)/exs/block/keep.tcl
export POST_PDN_TCL = $(EXS_ROOT)/exs/block/connect.tcl
export PRE_CTS_TCL = $(EXS_ROOT)/exs/block/release.tcl
export POST_CTS_TCL = $(EXS_ROOT)/exs/block/keep.tcl
```

`keep.tcl` keeps every instance of ours as generated (the resizer may neither remove nor resize it),
`connect.tcl` connects the supplies of kept cells after the power grid (global_connect skips them),
`release.tcl` frees them for clock-tree synthesis, which reconnects the domino CLK pins.
`constraint.sdc` sets one clock, `clk` (on the `clk` port, virtual in a block without one), of period
`EXS_CLOCK_PERIOD` (10 ns for our blocks), 1 ns of input delay on every input but `clk` and 1 ns of output
delay on every output, and nothing else (`tests/test_block_timing.py` compares each value, and the hd-only
adders' clock below, with what the flow reads).

`make block` (`python -m exs.block`, in CI through `tests/test_block.py`) generates the netlist (a 9-bit
Kogge-Stone adder: kit flops at the ports, pg cells, a tree of every dot form, sum cells, two parity
trees of every XOR/XNOR; every cell at least twice, the domino CLK pins on the clock `clk`, buffered by
CTS), runs the flow and signs the merged GDS off: Magic drc(full) and the kit KLayout deck (feol, beol,
offgrid; the flow's IO pin shapes copied to drawing first), Magic extraction and netgen LVS against the
routed netlist (kit spice for hd cells, `cdl/` for ours). It fails on any DRT violation at the flow's
default iteration limit, utilisation < 50 %, a CTS clock net other than `clk`, a post-route antenna
violation, a cell of ours with fewer than two instances after the flow, or any sign-off error. Measured
in `reports/block.md` (63 % utilisation, 0 DRT violations after 4 iterations, 0 / 0 / match, about 2 min on
2 cores). Drawn into a copy of the routed GDS, met1 and met4 spacing and met3 width one grid step past the
kit deck's limits are each reported by both DRC tools of the sign-off (KLayout once each; copies at the
limits are clean). `make pinaccess` (`tests/test_pin_access.py`) places every cell in N and FS rows at all
170 x offsets against the flow's track patterns and fails on any pin to which OpenROAD's `pin_access` finds
no access point.

![the routed every-cell block](reports/exs_block.png)

*The routed block (`reports/exs_block.png`, rendered by `make block`): nwell (tan), li1 (violet), met1
(blue), met2 (orange), met3 (green), met4 (magenta).*

### The 16-bit Kogge-Stone adders, placed and routed (`make blocks`, issue 12)

`make blocks` (`python -m exs.block.ks all --routed --vectors full`, `exs/block/ks/`) generates three
16-bit Kogge-Stone adders of our cells from one tree description (domino, D3L, odd/even: pg cells, 49 dot
cells, sum cells; the domino clock from a clkbuf_2 root and one clkbuf_4 per tree level, the paper's
Fig. 6) and the hd-only baselines (Yosys and ABC from a behavioural Kogge-Stone Verilog and from `a + b`),
and takes each through the same flow code and configuration as the every-cell block (`exs/block/flow.py`,
`exs/block/config.mk`, with the block's top and netlist) and the same sign-off (`exs/block/signoff.py`):
hd rows, kit taps and power grid, the flow's default detailed-routing iteration limit and antenna repair.
Our three adders keep every cell of ours, and the domino adder its Fig. 6 buffers, as generated
(`EXS_KEEP` in `config.mk` names masters or instances; `keep.tcl` sets `dont_touch` on them before
floorplan and again after CTS, `release.tcl` frees them for CTS only; `exs/block/ks/route.py` checks the
routed netlist: same instance, same master, same nets off the clock). The hd-only adders are the flow's
to size and buffer, and are timed as a designer would time them: ABC maps them for delay, and the flow
runs them under a clock they cannot meet (`HD_CLOCK_NS` in `exs/block/ks/route.py`: 2.5 ns with 1 ns of
input and of output delay, `exs/block/constraint.sdc`), so its timing repair makes them as fast as it can
(measured at tt on the CI operands: 3782 ps and 0.75 pJ per operation under the 10 ns clock of our blocks,
2410 ps and 1.20 pJ timed). CTS sees only the domino clock's nets. Each routed block is then Magic-extracted as the cells are
(`extract.tcl` mode `rc`: device, wire and coupling capacitance, wire resistance) and driven by the whole-adder
ngspice bench (`exs/block/ks/bench.py`) at tt 27 C, ss 125 C and ff -40 C; `reports/ks16.md` has the
tables (one per corner, the paper's Table II ratios beside ours, cell and core area) and the routing and
sign-off figures. CI (`tests/test_ks16_route.py`) routes and signs off the odd/even adder and runs its
extraction at tt and ss over the CI operand set (below); the two block faults (a precharge pin tied to its
node's own output, GI and GJ swapped), applied to the routed netlist, fail the block simulation.

Post-layout, from `reports/ks16.md` (Magic RC extraction of each routed block; the committed numbers are
over the CI operand set, 10 operations, at every corner: the worst case, the longest runs with and without
a carry, a short run each way, all generate, 4 random pairs; `make blocks` runs the full 474-operation set,
40 to 60 CPU-hours at the measured 20-30 s of ngspice per operation, block and corner: not run yet). Ratios to the
better hd-only adder at that corner, both timed for speed (above); the issue's goals (eval delay <= 0.5x
hd-only, energy <= hd-only) are reported, never asserted: no form of ours meets either. D3L and odd/even
evaluate in 0.61-0.68x the hd-only adder's time, domino in 0.72-0.73x (its clock path: CTS's tree under
our Fig. 6 buffers), and every form spends 2.6 to 3.7 times its energy per operation (a precharge and an
evaluation of every dynamic node, and the domino clock).

| corner | block | eval delay [ps] | energy / op [pJ] | eval delay / hd-only | energy / hd-only | cell / core area [um2] |
|---|---|--:|--:|--:|--:|--:|
| tt_027C_1v80 | domino | 1736 | 4.417 | 0.72 | 3.67 | 1637.8 / 2522 |
| tt_027C_1v80 | d3l | 1526 | 3.199 | 0.63 | 2.66 | 1456.4 / 2500 |
| tt_027C_1v80 | odd/even | 1567 | 3.257 | 0.65 | 2.71 | 1551.5 / 2567 |
| tt_027C_1v80 | hd-only (Yosys, Kogge-Stone) | 2410 | 1.203 | 1.00 | 1.00 | 738.2 / 977 |
| tt_027C_1v80 | hd-only (Yosys, a + b) | 2634 | 1.353 | 1.09 | 1.12 | 732.0 / 950 |
| ss_125C_1v60 | domino | 2690 | 3.528 | 0.73 | 3.63 | 1637.8 / 2522 |
| ss_125C_1v60 | d3l | 2235 | 2.554 | 0.61 | 2.63 | 1456.4 / 2500 |
| ss_125C_1v60 | odd/even | 2281 | 2.592 | 0.62 | 2.67 | 1551.5 / 2567 |
| ss_125C_1v60 | hd-only (Yosys, Kogge-Stone) | 3688 | 0.971 | 1.00 | 1.00 | 738.2 / 977 |
| ss_125C_1v60 | hd-only (Yosys, a + b) | 4061 | 1.120 | 1.10 | 1.15 | 732.0 / 950 |
| ff_n40C_1v95 | domino | 1267 | 5.156 | 0.72 | 3.70 | 1637.8 / 2522 |
| ff_n40C_1v95 | d3l | 1174 | 3.750 | 0.66 | 2.69 | 1456.4 / 2500 |
| ff_n40C_1v95 | odd/even | 1211 | 3.818 | 0.68 | 2.74 | 1551.5 / 2567 |
| ff_n40C_1v95 | hd-only (Yosys, Kogge-Stone) | 1769 | 1.395 | 1.00 | 1.00 | 738.2 / 977 |
| ff_n40C_1v95 | hd-only (Yosys, a + b) | 1937 | 1.567 | 1.09 | 1.12 | 732.0 / 950 |

![the routed odd/even adder](reports/ks16_oddeven.png)

*The routed 16-bit odd/even Kogge-Stone adder (`reports/ks16_oddeven.png`, rendered by `make blocks`):
nwell (tan), li1 (violet), met1 (blue), met2 (orange), met3 (green), met4 (magenta).*

## The views

- `lef/exs_hd.lef` (`exs/lef.py`): read off the layout. SIZE from the 81/4 box, CLASS CORE, SITE
  unithd, SYMMETRY X Y; each signal pin is its whole li1 polygon plus the met1 of its own net; VPWR/VGND
  on met1 with SHAPE ABUTMENT, VPB on nwell, VNB on pwell; all other li1 and met1 in OBS;
  ANTENNAGATEAREA/ANTENNADIFFAREA from the layout's connectivity. A test checks that every signal pin
  takes a router via (mcon + met1 pad clear of foreign met1 by m1.2) on an hd track crossing.
- `lib/exs_hd__<corner>.lib` (`exs/liberty.py`, benches in `exs/char/`): hd's units, thresholds and
  index values (read from the kit's Liberty of the matching corner at run time), 7x7 tables up to each
  output's max_capacitance (the load, in 0.1 fF steps, where the slowest edge at the smallest input
  transition reads hd's max_transition or up to 0.5 % below it in the table itself: a secant search of
  one-point sessions, `exs/char/sizing.py`; `tests/test_maxcap.py`), internal power (energy from VPWR
  less 1/2 C V^2 of the load), pin capacitance, per-state leakage (DC operating points at the smallest gmin
  of 1e-15, 1e-14, 1e-13 S that converges, ngspice's transient fallback off: it had put -98.6 nW in
  dotg_oee_1's ff -40 C Liberty, `exs/char/leakage.py`), pg_pins with VPB nwell and VNB pwell.
  Characterised on the Magic-extracted R+C netlists; each step rests two slowest delays more than its
  output needs (xnor2_4's core node moved its tables up to 5 %), the steps follow ngspice's truncation
  error at trtol 0.1 under a max step of four fastest edges expected (delays within 0.37 % and
  transitions within 0.8 % of a 16x finer step, as the earlier fixed max step of a quarter edge, in
  0.43-0.66x the ngspice time of the slow-input rows, whose long ramps that max step had cut into a few
  hundred steps each), and a dynamic arc's delay, transition and energy tables each hold at each
  point the largest over its side states.
  `reports/calibration.md` runs the same benches on the kit's own xor2_1 against its tables.
  `python -m exs.resim` (`make resim`; `tests/test_resim.py` on every committed Liberty file, each at its
  own corner) re-simulates
  every timing group of every cell with a bench of its own (ramps from the Liberty's thresholds and
  derate, linear crossings, max step a tenth of the fastest edge at ngspice's default truncation error,
  the kit's MOSFET models of the corner's section, stimulus from `when` or the function) at
  index points (3,0), (6,0), (0,6): every delay and transition within 10 % (worst measured 0.78 % tt,
  0.72 % ss -40 C, 0.94 % ss 125 C, 0.90 % ss 100 C (the largest delay errors dot_d3l_1's GJ -> G
  evaluate, the Liberty the faster), 2.56 % ff -40 C (xor2tg_1's B -> X fall at the 1.5 ns input, 33.3 ps
  simulated, 34.2 ps in the table: its output follows the ramp through the transmission gate)),
  internal energy (up to 9.5 %, sum_1's P -> S fall_power at ss 100 C, dot_oeo_1's PI -> P 9.2 %) and
  pin capacitance (up to 3.8 %) too; the checker's ss 100 C Liberty characterised with the tt models
  (`tests/fixtures`, tables 12-26 % fast) fails for both its cells; a table scaled by 1.11 or 0.89 fails, 1.09 passes, and
  a dynamic cell characterised with the fastest side state in place of the slowest fails (dotg_d3l_1 at
  ff -40 C: PI -> G precharge 15 % fast at the 1.5 ns input). At
  (0,6), the last load, which must be max_capacitance, each output's slowest simulated edge against
  default_max_transition (within 0.5 % of 1.5 ns at every corner; the landed xor2_4 tables of issue 18 read
  1.72 ns there and fail); every leakage_power state as an operating point (outputs and dynamic nodes
  nodeset at the levels the state holds, checked; gmin as in the characteriser's ladder, written apart)
  and cell_leakage_power as their mean: within 0.13 %, but 5.4 % for the one state the characteriser
  reads at 1e-14 S (a factor of 2 on either fails). This check found that state's -98.6 nW. The input history matters: with the same input toggled
  just before (`--history toggle`) xor2_1 and xnor2_1 move up to 16 %, after a side input (`side`) up
  to 10 % (xnor2_1); the Liberty holds `exs.sim.vectors`' walk.
- `verilog/exs_hd.blackbox.v` (`exs/views.py`) and the hand-written models `verilog/<cell>.v`.
- `exs/views.py` checks that the description, model, blackbox, CDL, LEF and Liberty list the same pins.

`reports/compare_xor.md` sets the XOR family beside hd xor2/xnor2 from both Liberty sets, and beside
the kit cells re-characterised with our benches.

## How a cell is made

- `rules/sky130_hd.toml` is the one rule table: every width, spacing, enclosure and area keyed by
  its SKY130 rule name, the hd template constants (measured from the kit: rails, wells, implants,
  edge distances, tracks) and the layer map. `exs/rules.py` refuses a table with a rule missing,
  off grid or contradicting itself. No geometry number lives in the code (a test checks).
- `cells/<cell>.toml` is a stick diagram: stacks of shared diffusion (the gate nets, and the net of
  each source/drain slot in the nfet and pfet rows), routes on poly/li1/met1 between named points,
  and pins on hd li1 track crossings. A stack may leave one row empty (an nfet-only pull-down, a
  pfet-only keeper): its poly then stops at the gate-contact pad, and it may start over the other
  row's previous stack, since diffusion keeps its spacing only within a row. `exs/generate.py` places
  gates at the rule-minimum pitch, contacts every slot, draws the routes, and `exs/template.py` adds
  the hd frame. `form` names a dynamic cell's input discipline (`exs/dynamic.py`).
- Dense forms (issue 9, `tests/test_density.py` damages each): `wn`/`wp` may give one width per gate,
  and the strip is notched (gates of different W stand poly.4 + poly.7 apart); a slot `net<k` / `net>k`
  keeps only its k lowest / highest licons, so li1 runs over the rest of the transistor (`net<1s` /
  `net>1s`: the one licon's li1 takes li.5 on its sides, flush top and bottom); with
  `li5 = "auto"` a gate's contact may be offset from it (`pad`, a poly jog along the contact row),
  its li1 takes li.5 on whichever pair of sides is narrower (`tall` / `wide` force one form), and gates
  are placed by their contacts' real poly extents instead of a fixed contact pitch; `join = "n"` or
  `"p"` runs that row's strip on from the previous stack (one-row break: only the other row breaks);
  `raise = [gates]` puts those gates' contacts in a second, staggered row a pad plus poly.2 above the
  first (npc grown over them, psdm stepped back, the facing diffusion held to licon.14, licon.9 and
  psd.5a or the description is refused); a contact may stand closer than poly.2 to a gate or contact
  of its own net, the gap filled with pad-high poly, so one contact serves both (a poly bridge), and
  two contacted gates keep the 0.36 pitch across an uncontacted series node. With these `pg_1` is 10
  sites (hd ha_1's) and `pg_2` 12 (ha_2's). Not made: n and p gates of one net in different columns
  (a third level in the contact band, which fits only with narrow devices: it saved no cell a site).
- `python -m exs.order CELL` (`make order`) searches the hand CDL's column orders, n/p pairings and
  source/drain flips for the narrowest placement under the generator's pitches (routing not drawn);
  `reports/density.md` lists per cell the sites drawn, that bound and hd's sites.
- The hd template is matched: height 2.72, width a multiple of the 0.46 unithd site, met1 rails
  0.48 wide on y=0 and 2.72 with li1 under them, nwell/hvtp/nsdm/psdm edges where hd has them (so
  our cells abut hd cells in either order), areaid.standardc (81/4) exactly on the cell box, pins
  on the pin purpose with their labels (VPWR, VGND on met1; VPB on nwell; VNB on pwell). No taps in
  the cells: rows use the kit's `sky130_fd_sc_hd__tapvpwrvgnd_1`.
- Pull-ups are `sky130_fd_pr__pfet_01v8_hvt`, pull-downs `sky130_fd_pr__nfet_01v8`, W >= 0.36 um.
- `cdl/<cell>.cdl` is the hand-written schematic, `verilog/<cell>.v` the functional model.

### The pg generator

Topology (stated in `cdl/exs_hd__pg_1.cdl`): one shared input stage `n1 = NAND2(A, B)`; then
`G = INV(n1)`, and `xn = OAI21(A, B, n1) = ~((A | B) & n1)`, which is XNOR, so `P = INV(xn)`.
Both outputs are buffered by an inverter; drive 2 doubles both output inverters (two fingers).
`reports/drive_pg.md` shows that drive 2 at twice the load gives drive 1's output transition;
`reports/drive_xor2.md` and `reports/drive_xnor2.md` do the same for the XOR family (`make report`).

## The proof of a cell

All driven by pytest (`tests/test_proof.py`), parametrized over every cell in `cells/`:

1. The GDS is rebuilt from the description.
2. Magic `drc(full)` (count on the flattened top after `drc catchup`): 0 with the cell between two
   kit taps, and 0 on an abutment array of two rows, the second mirrored (FS) and sharing the VPWR
   rail, in which every new cell abuts itself, every other new cell and kit `inv_1`/`xor2_1` on
   both sides, with taps at the row ends (`exs/arrays.py`).
3. The kit's KLayout deck `sky130A_mr.drc` with feol, beol and offgrid on: 0 on the lone cell, the
   wrap and the array.
4. Magic extraction with the CDL's port order; netgen LVS against the hand CDL: "Circuits match
   uniquely" and no property errors and a clean json; plus the port names and order, compared
   separately since netgen matches pins by name. The kit setup's W and L tolerance (read from
   `sky130A_setup.tcl`, 1 %) is held on both sides (`tests/test_lvs_tools.py`): a pfet drawn one 5 nm step
   past it in a description copy (xor2_1 1.0 -> 0.990, dotg_d3l_1 0.85 -> 0.860), and a CDL copy's l one nm
   past it (0.148, 0.152), fail on that property alone; one step nearer passes.
5. ngspice on the Magic-extracted netlist with parasitic R and C, one session per corner running
   every input vector and every single-input transition; each output level is compared with the
   Verilog model run by iverilog on the same vectors, and must be within 10 % of VDD of its rail
   (`exs.sim.LEVEL_TOL`). Delay per arc goes to `reports/cells.md`. The transient's steps follow its
   truncation error (trtol 0.1) under a 5 ps max step: every arc within 0.5 % of a 1 ps step.
6. Damage tests (`tests/test_damage.py`), made at test time on copies of the real cells: a li1
   spacing cut below li.3 (caught by both decks), the only contact of a node removed (LVS), an
   inner met1 net cut (LVS and simulation).

`reports/cells.md` holds the pg per-cell table (area, sites, DRC counts, LVS, delay of every arc per
corner at 100 ps slew and 5 fF) with `sky130_fd_sc_hd__ha_1`, extracted and simulated the same way,
side by side.

## Layout of the tree

```
rules/sky130_hd.toml   the rule table          cells/*.toml   cell descriptions
exs/                   the package: rules, describe, generate, template, build, picture,
                       arrays + drc, extract + lvs, dynamic (tree input discipline), sim, lef, views,
                       liberty + char/, margin/ (dynamic margins), compare_dot, kitxor, report,
                       compare, drive, figures/ (figures not yet met), cli, tools, paths;
                       tcl/ for Magic, templates/ for jinja2
cdl/  verilog/         hand schematics, functional models (+ generated blackbox)
lef/  lib/             generated views, committed (tests check they equal a rebuild)
reports/               measured results (regenerated by make report / python -m exs.drive pg)
tests/                 pytest; tests/cases/ holds the inputs we wrote
```

The kit is read from `$PDK_ROOT` at run time; nothing of it is copied here.
