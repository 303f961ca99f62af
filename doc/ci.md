# CI times

## 1. Runs

CI runs `.ci/run`, which makes the venv (`make setup`) and then runs `make
test`. Every cell is rebuilt from source through `nipipe build`, which also
runs the own QA, and `make cells` then merges build/lef/npp.lef. `make lib`
characterises npp_clkinv_2, npp_dor4_1, npp_dp_1, npp_dg_1 and npp_tspcdff_1
at three corners into build/lib/ and writes the Verilog models into
build/verilog/. `make cla8-flow` places and routes the committed cla8
netlist at 0.70 in build/cla8/. `make cla8-sim` runs the cla8 testbench on
the committed gate netlist in Icarus at the min, typ and max delays of the
cells' models, side by side. pytest runs next, `signoff run
signoff/npp.toml` judges the library whole with the routed cla8 as its
[routed] block, and `signoff run signoff/cla8.toml` judges cla8 whole.

The newest run was made on 2026-12-21 in a clean clone of commit a34a071
beside the shared folder, as `HOME=$(mktemp -d) CI=true taskset -c 0,1 bash
.ci/run`, on the domino cells with two pull-down stacks. Nothing else ran on
the machine. It exited with 0, with SIGNOFF OPEN for npp (13 passed, faults
open on the pending row npp:faults:keeper_from_y) and SIGNOFF OPEN for cla8
(29 passed, slack open), and pytest gave 975 passed, 0 failed and 9 listed
misses. The columns beside it are the 2-core run at commit f98f822, on the
one-stack output stage, and the one at commit 00eded6, on the first drawing.
The stage times come from the script's own stage table and are listed below
in seconds. The last row is the sum of the set-up and `make test`.

| Stage                                            | 2 cores, a34a071 | 2 cores, f98f822 | 2 cores, 00eded6 |
|--------------------------------------------------|-----------------:|-----------------:|-----------------:|
| setup (venv and pinned packages)                 |               25 |               43 |               34 |
| cells (eight cells and the library LEF)          |               92 |              109 |               86 |
| lib (`nipipe char` of five cells, specify)       |              199 |              216 |              199 |
| cla8-flow (`nipipe.block.flow cla8 --util 0.70`) |               48 |               69 |               82 |
| cla8-sim (Icarus, three delay selections)        |               28 |               34 |               45 |
| pytest                                           |              475 |              532 |              491 |
| signoff run signoff/npp.toml                     |              458 |              466 |              456 |
| signoff run signoff/cla8.toml                    |               83 |               98 |              107 |
| make test as a whole                             |             1383 |             1524 |             1467 |
| setup and make test                              |             1408 |             1567 |             1501 |

In the run at a34a071 the 15 sessions of the lib stage took 1.5 to 38.1 s
each, two at a time, and the domino cells took 529 to 619 transients a
corner (369 to 372 for npp_dg_1), of which 17 in each are the least CLK
pulse. The same commit ran in a clean clone on all 8 cores as `HOME=$(mktemp
-d) CI=true bash .ci/run` just before, alone on the machine, and exited with
0 in 755 s (setup 29 s, make test 726 s: cells 32, lib 69, cla8-flow 48,
cla8-sim 23, pytest 345, signoff 184 and signoff-cla8 25 s), with the same
verdicts and pytest counts. The lib stage fell from 998 s to 199 s with the
faster characteriser at 00eded6.

pytest rebuilds cells in copies of the project, runs OpenROAD's pin access
twice, runs second simulations of the characterised figures and of the margin
benches, and runs the slow-clock bench six times through `signoff sim` with a
50 ns period, at and past the clock slew limit of npp_tspcdff_1 at each
corner. Those six runs take about 35 s each and run side by side on the cores
there are. It also runs the 4-bit cla8 exhaustively in Icarus for two sets of
OR widths, one ngspice run of a clock leaf, and the comparison of the new
Liberty with the characteriser of commit 7485c21. The signoff stage runs the
nine margin benches of the domino cells (the keeper benches at two
temperatures per corner), the five planted faults, three of which rebuild
npp_dor4_1 and rerun one margin row, the rebuilt check of the LEF, Liberty
and Verilog views, and DRC and LVS of the routed cla8. The cla8 run builds
the testbench in Verilator, runs it on the RTL and on the generated and the
routed netlist, draws the mutants, and judges the routed layout and its
timing at three corners.

## 2. Flow and sign-off runs

The flow and the two sign-off runs were timed alone on the machine at commit
ec3662d, first with all 8 cores and then under `taskset -c 0,1`. The flow
run is `nipipe block cla8 --util 0.70 --no-signoff`, which writes the
netlist and runs every flow step with as many threads as the process has
cores. Both flow runs gave the same layout, and signoff's record check passed
on each. The times are listed below in seconds.

| Run                                                  | 8 cores | 2 cores |
|------------------------------------------------------|--------:|--------:|
| nipipe block cla8 --util 0.70 --no-signoff           |      64 |      63 |
| signoff run signoff/cla8.toml                        |      39 |      80 |
| signoff run signoff/npp.toml                         |     173 |     392 |

The flow hardly gains from more cores, because the block is small and most
steps run on one thread. Both sign-off runs ended with SIGNOFF OPEN, cla8 with
29 items passed and slack open, npp with 13 passed and spec open.

## 3. Budgets

The targets of *nipipe architecture*, section 13, are for 2 cores. The table
below sets the figures of the 2-core run at commit a34a071 (section 1)
beside them. Stages that do not exist yet are on signoff/pending.

| Work                                           | Target on 2 cores | Measured on 2 cores                                   |
|------------------------------------------------|------------------:|-------------------------------------------------------|
| Set-up and build of all cells                  |             4 min | 117 s (setup and cells)                               |
| Characterisation at three corners              |            12 min | 199 s for the five central cells; 1,408 s projected for the planned library at 1113b03 (section 4.3) |
| One cla8 flow run                              |             6 min | 48 s in CI, 63 s alone at ec3662d (section 2)         |
| `make test` tests (pytest, the Icarus test)    |             4 min | 503 s (pytest 475, cla8-sim 28)                       |
| signoff run signoff/npp.toml                   |            16 min | 458 s                                                 |
| signoff run signoff/cla8.toml                  |            10 min | 83 s                                                  |

The characterisation of the five cells fits its 12 minutes, but the planned
library with its _svt cells was projected at 1,408 s, 688 s over, so
budget:lib stays on signoff/pending with that figure. The projection was made
on the first drawing and was not made again on the later output stages.
On the two-stack stage a domino session takes up to 10% more transients than
on the one-stack stage (npp_dp_1 at ss_075C_1v80, 563 to 619). pytest and the Icarus test run 263 s over their 4-minute target
(budget:pytest). The whole CI run took 24 minutes on 2 cores, inside its 60.
The sweep, the comparison with sky130_fd_sc_hd, the path runs and the
all-SVT variant are not built, so CI runs none of them, and `make
bench-char` is a benchmark that CI does not run.

## 4. Characterisation

`nipipe char` runs one ngspice process per cell and corner with one thread,
the slowest corner first, as many side by side as there are cores. Each
process reads its deck once and runs every transient of the cell at that
corner through ngspice's pipe.

### 4.1 Profile

One corner of npp_dor4_1 was profiled on one core by
doc/studies/char_profile.py, which times every ngspice command by kind and
counts the time points of each transient. Both runs below were made on
core 0 with nothing else running, `taskset -c 0 .venv/bin/python
doc/studies/char_profile.py npp_dor4_1 tt_025C_1v80` at commit 1113b03 and
the same with `--commit 7485c21`, the characteriser before this change. The
profile sends each command alone, which adds about half a millisecond to
each, so the small kinds weigh more than in a normal run.

| Kind                      | 7485c21 (s) | Share | 1113b03 (s) | Share |
|---------------------------|------------:|------:|------------:|------:|
| tran                      |      130.12 | 78.5% |       22.63 | 76.3% |
| reset                     |       27.17 | 16.4% |        1.27 |  4.3% |
| meas                      |        2.15 |  1.3% |        1.62 |  5.5% |
| alterparam and alter      |        2.09 |  1.3% |        0.88 |  3.0% |
| echo                      |        1.73 |  1.0% |        1.32 |  4.4% |
| destroy                   |        0.52 |  0.3% |        0.35 |  1.2% |
| Deck and models (source)  |        0.39 |  0.2% |        0.46 |  1.6% |
| op (leakage)              |        0.08 |  0.0% |        0.07 |  0.2% |
| Whole session             |       165.7 |       |        29.7 |       |
| Transients                |         633 |       |         504 |       |
| Time points a transient   |        1600 |       |         269 |       |
| Python (CPU)              |         2.0 |       |         1.2 |       |

Before the change, the transient itself took four fifths of the time. Its
largest step was 1 ps (the larger of 1 ps and 1/2000 of the run), so a run
of about 2 ns had 1,600 time points, while ngspice's step control, with the
default chgtol of 1e-14 C, never asked for such steps. The other sixth went
to `reset`, which reloads the deck, with its model library, before every
transient because every edge was a parameter of the deck. Starting ngspice
and reading the models took 0.4 s a session, and Python well under 2%.

### 4.2 Changes

The changes below follow the profile. The datasheet, section 3.6, gives the
method and its reasons.

| Change | Effect on npp_dor4_1, one corner |
|---|---|
| Input edges and the load are changed with `alter` in place, and the deck is reloaded only when a start level (.ic, .nodeset) changes; the leakage states are run with the guess of X changing once | 665 reloads become 33 |
| ngspice takes its own steps, with chgtol 1e-17 C and trtol 2, up to 30 ps or 1/200 of a run longer than 6 ns; only the measured vectors are kept | 1,600 time points a run become 269, at the same figures within 1% or 1 ps |
| Constraint searches bisect to a 2 ps bracket; later pins start from a 2 ps bracket about the earlier pin's crossing; a flip-flop's second starting value is tried once at the first's failing end; references without a data edge are shared | 432 constraint transients become 314 at tt_025C_1v80 (288 search runs and 26 references, from the brackets of the CI run at 00eded6), with brackets of 2 ps against 16 ps in the median |
| The slowest true state is sought among the least true states only | 15 candidates become 4 |

### 4.3 Benchmark

`make bench-char` characterises npp_dor4_1, npp_dp_1, npp_tspcdff_1 and
npp_clkinv_2 at the three corners one after the other on core 0. npp_clkinv_2
is included because the projection needs a static cell. The run at commit
1113b03, on core 0 with nothing else running, gave the figures below.

| Cell          | Transients, 3 corners | Seconds | ms a transient |
|---------------|----------------------:|--------:|---------------:|
| npp_dor4_1    |                 1,501 |    92.6 |           61.7 |
| npp_dp_1      |                 1,619 |   115.8 |           71.5 |
| npp_tspcdff_1 |                   921 |   133.2 |          144.7 |
| npp_clkinv_2  |                   201 |     6.7 |           33.3 |

Against the 0.18 s a transient of the earlier method (1,897 transients of
npp_dor4_1 at three corners, 341 s), npp_dor4_1 is 3.69 times faster, short
of the four times that the issue asks for (budget:char_rate on
signoff/pending). The machine was slower that day than when the 0.18 s was
measured, and its speed drifted. The earlier characteriser, run on core 1
about ten minutes after the benchmark by `doc/studies/char_profile.py
npp_dor4_1 ss_075C_1v80,tt_025C_1v80,ff_000C_1v80 --commit 7485c21 --plain`,
took 410.0 s for the same three corners (216.1 ms a transient), 4.4 times
the new time. A scratch run of the same code half an hour earlier, not kept,
took 530.3 s. The session times of one code also moved by up to 20% between
runs (89.4 s for npp_dor4_1 in a benchmark at commit be07442), so the
factors above hold to about that much.

The projection for the planned library of *nipipe architecture*, section 4,
with every domino cell also as _svt, scales the measured sessions: an OR of n
inputs costs the fixed part of npp_dor4_1, its first pin and n - 1 times the
mean of its later pins, at npp_dor4_1's time a transient scaled by the device
count (8 + n against 12), npp_dg_1 is taken as an OR of two, npp_dp_1 as
measured, the static cells as npp_clkinv_2 and npp_tspcdff_2 as
npp_tspcdff_1. At three corners this gives 37,721 transients and 2,816
core-seconds, 1,408 s on 2 cores against the 12 minutes of section 13
(budget:lib). npp_dor9_1 alone at ss_075C_1v80 is projected at 912
transients and 77 s on one core, inside DR-4's 1,100 transients and 3
minutes, but it is not drawn yet (review:dr4_rate).
