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
[routed] block, and `signoff run signoff/cla8.toml` judges cla8 whole. The
stage times below come from the script's own stage table, on two clean
clones of commit 31709cd made on 2026-12-20 under /work, each run as
`HOME=$(mktemp -d) CI=true bash .ci/run`. The two runs went side by side, one
under `taskset -c 0,1` and one under `taskset -c 2-7`, so neither had the
machine to itself. Both exited 0 with the verdicts SIGNOFF OPEN for npp and
for cla8, and pytest gave 834 passed, 0 failed and 4 listed misses.

The stage times are listed below in seconds. The last row is the sum of the
set-up and `make test`, since the script does not time itself as a whole.

| Stage                                          | 6 cores | 2 cores |
|------------------------------------------------|--------:|--------:|
| setup (venv and pinned packages)               |      46 |      45 |
| cells (eight cells and the library LEF)        |      64 |     114 |
| lib (`nipipe char` of five cells, specify)     |     411 |     998 |
| cla8-flow (`nipipe.block.flow cla8 --util 0.70`) |    73 |      72 |
| cla8-sim (Icarus, three delay selections)      |      32 |      41 |
| pytest (838 tests)                             |     393 |     499 |
| signoff run signoff/npp.toml                   |     177 |     446 |
| signoff run signoff/cla8.toml                  |      34 |      93 |
| make test as a whole                           |    1184 |    2262 |
| setup and make test                            |    1230 |    2307 |

pytest rebuilds cells in copies of the project, runs OpenROAD's pin access
twice, runs second simulations of the characterised figures and of the margin
benches, and runs the slow-clock bench six times through `signoff sim` with a
50 ns period, at and past the clock slew limit of npp_tspcdff_1 at each
corner. Those six runs take about 35 s each and run side by side on the cores
there are. It also runs the 4-bit cla8 exhaustively in Icarus for two sets of
OR widths and one ngspice run of a clock leaf. The signoff stage runs the
nine margin benches of the domino cells (the keeper benches at two
temperatures per corner), the five planted faults, three of which rebuild
npp_dor4_1 and rerun one margin row, the rebuilt check of the LEF, Liberty
and Verilog views, and DRC and LVS of the routed cla8. The cla8 run builds
the testbench in Verilator, runs it on the RTL and on the generated and the
routed netlist, draws the mutants, and judges the routed layout and its
timing at three corners.

The lib stage took 998 s on 2 cores here, against 768 s at commit 06c9f0d
and 887 s at commit fd5b798, with the same characteriser and the same
transient counts. Each 2-core run shared the machine with a whole CI run on
the other six cores, so the differences are not a change of the method.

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
below sets the 2-core figures beside them. Stages that do not exist yet are
marked as such, and they are on signoff/pending.

| Work                                           | Target on 2 cores | Measured on 2 cores                 |
|------------------------------------------------|------------------:|-------------------------------------|
| Set-up and build of all cells                  |             4 min | 159 s (setup and cells)             |
| Characterisation at three corners              |            12 min | 998 s, the five central cells       |
| One cla8 flow run                              |             6 min | 72 s in CI, 63 s alone (section 2)  |
| `make test` tests (pytest, the Icarus test)    |             4 min | 540 s (pytest 499, cla8-sim 41)     |
| signoff run signoff/npp.toml                   |            16 min | 446 s                               |
| signoff run signoff/cla8.toml                  |            10 min | 93 s                                |

pytest and the Icarus test run 300 s over their 4-minute target on 2 cores,
and the characterisation of five cells 278 s over its 12 minutes, which are
meant for the whole library. Both overruns are rows of signoff/pending
(budget:pytest, budget:lib) with their figures. The whole CI run took 38
minutes on 2 cores, inside its 60. The sweep, the comparison with
sky130_fd_sc_hd, the path runs and the all-SVT variant are not built, so CI
runs none of them.

## 4. Characterisation

`nipipe char` runs one ngspice process per cell and corner with one thread,
the slowest corner first, as many side by side as there are cores. The
transients and seconds of each session in the 8-core run at commit e15f239
are listed below, with fifteen sessions sharing eight cores. The
characteriser has not changed since.

| Cell          | Transients per corner (tt / ss / ff) | Seconds (tt / ss / ff) |
|---------------|--------------------------------------|------------------------|
| npp_clkinv_2  | 67 / 67 / 67                         | 5.5 / 5.8 / 5.9        |
| npp_dor4_1    | 633 / 633 / 631                      | 116.5 / 129.7 / 128.9  |
| npp_dp_1      | 621 / 621 / 619                      | 113.7 / 118.7 / 130.0  |
| npp_dg_1      | 351 / 351 / 351                      | 56.2 / 54.8 / 69.7     |
| npp_tspcdff_1 | 367 / 368 / 367                      | 98.3 / 94.1 / 111.6    |

The 633 transients of npp_dor4_1 at tt_025C_1v80 split as follows: 432 for
the constraints (four pins, four constraints and four points, each a search of
six transients, and a reference run for three of the four constraints), 150
for the six 5 by 5 delay tables, 20 to find the slowest side states, 16 for
max_capacitance and 15 for the pin capacitance and the energy of CLK. Leakage
is taken from operating points, which are not counted.

The 367 transients of npp_tspcdff_1 at tt_025C_1v80 split about as follows:
208 for setup and hold (two constraints, two edges and four points, each two
searches of six transients, one for each stored value of Q, and a reference
run), 56 for the pulse widths, 50 for the two 5 by 5 clock to Q tables, 20
for the clock slew limit (ten for each stored value), up to 16 for
max_capacitance, 17 for the pins and 2 for the leakage of the two states that
the DC operating point loses. Its transients are longer than those of the
domino cells, because each passes a whole clock cycle before the edge it
measures, the slew runs use clock ramps of up to 27 ns and the last table
row ramps of up to 14 ns.

The single-core run of DR-4 was made in the clean clone of that 8-core run,
with nothing else running on the machine:

    taskset -c 0 .venv/bin/nipipe char npp_dor4_1 --corners ss_75 --out build/dr4

It ran 633 transients in 116.8 s (118.1 s wall time, 99% of one core), and
its Liberty file equals the one of that 8-core run. npp_dor9_1, the cell that
DR-4 names, is not drawn yet, so its figure (at most about 1,100 transients in
under 3 minutes) is still to be shown. At this cell's 0.18 s per transient,
1,100 transients would take about 200 s, over the 3 minutes, and that
projection is a row of signoff/pending.
