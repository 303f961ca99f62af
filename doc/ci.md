# CI times

## 1. Runs

CI runs `.ci/run`, which makes the venv (`make setup`) and then runs `make
test`. Every cell is rebuilt from source through `nipipe build`, which also
runs the own QA. `make lib` then characterises npp_clkinv_2, npp_dor4_1,
npp_dp_1 and npp_dg_1 at three corners into build/lib/ and writes the Verilog
models into build/verilog/. pytest runs next, and `signoff run
signoff/npp.toml` judges the library whole. The stage times below come from
the script's own stage table, on clean clones of commit 45a6f7a made on
2026-12-20 under /work, each run as `HOME=$(mktemp -d) CI=true bash .ci/run`.
The 8-core run had the machine to itself. The 2-core run was made under
`taskset -c 0,1`, and nothing else ran on those cores. Both runs exited 0 with
the verdict SIGNOFF OPEN, and pytest gave 294 passed, 0 failed and 2 listed
misses.

The stage times are listed below in seconds. The last row is the sum of the
set-up and `make test`, since the script does not time itself as a whole.

| Stage                                          | 8 cores | 2 cores |
|------------------------------------------------|--------:|--------:|
| setup (venv and pinned packages)               |      23 |      29 |
| cells (eight cells, `make -j cells`)           |      22 |      82 |
| lib (`nipipe char` of four cells, specify)     |     151 |     492 |
| pytest (296 tests)                             |     106 |     164 |
| signoff run signoff/npp.toml                   |      27 |      80 |
| make test as a whole                           |     305 |     818 |
| setup and make test                            |     328 |     847 |

pytest rebuilds cells in copies of the project, runs OpenROAD's pin access
twice and runs second simulations of the characterised figures, of which the
two constraint sweeps take about 20 s each. The signoff stage includes the
three planted faults and the rebuilt check of the LEF, Liberty and Verilog
views.

## 2. Budgets

The targets of *nipipe architecture*, section 13, are for 2 cores. The table
below sets the 2-core figures beside them. Stages that do not exist yet are
marked as such, and they are on signoff/pending.

| Work                                           | Target on 2 cores | Measured on 2 cores                 |
|------------------------------------------------|------------------:|-------------------------------------|
| Set-up and build of all cells                  |             4 min | 111 s (setup and cells)             |
| Characterisation at three corners              |            12 min | 492 s, four of the five central cells |
| One cla8 flow run                              |             6 min | not built yet                       |
| `make test` tests (pytest, the Icarus test)    |             4 min | 164 s (pytest, no Icarus test yet)  |
| signoff run signoff/npp.toml                   |            20 min | 80 s                                |
| signoff run signoff/cla8.toml                  |            10 min | not built yet                       |

The characterisation of npp_tspcdff_1 is not built, so the 492 s leaves out
the fifth central cell. The sweep, the comparison with sky130_fd_sc_hd, the
path runs and the all-SVT variant are not built, so CI runs none of them.

## 3. Characterisation

`nipipe char` runs one ngspice process per cell and corner with one thread,
the slowest corner first, as many side by side as there are cores. The
transients and seconds of each session in the 8-core run are listed below,
with twelve sessions sharing eight cores.

| Cell         | Transients per corner (tt / ss / ff) | Seconds (tt / ss / ff) |
|--------------|--------------------------------------|------------------------|
| npp_clkinv_2 | 67 / 67 / 67                         | 5.1 / 5.0 / 4.5        |
| npp_dor4_1   | 633 / 633 / 631                      | 135.6 / 138.9 / 138.4  |
| npp_dp_1     | 621 / 621 / 619                      | 138.7 / 136.1 / 140.0  |
| npp_dg_1     | 351 / 351 / 351                      | 60.8 / 68.5 / 79.1     |

The 633 transients of npp_dor4_1 at tt_025C_1v80 split as follows: 432 for
the constraints (four pins, four constraints and four points, each a search of
six transients, and a reference run for three of the four constraints), 150
for the six 5 by 5 delay tables, 20 to find the slowest side states, 16 for
max_capacitance and 15 for the pin capacitance and the energy of CLK. Leakage
is taken from operating points, which are not counted.

The single-core run of DR-4 was made in the clean clone of the 8-core run,
with nothing else running on the machine:

    taskset -c 0 .venv/bin/nipipe char npp_dor4_1 --corners ss_75 --out build/dr4

It ran 633 transients in 116.8 s (118.1 s wall time, 99% of one core), and
its Liberty file equals the one of the 8-core run. npp_dor9_1, the cell that
DR-4 names, is not drawn yet, so its figure (at most about 1,100 transients in
under 3 minutes) is still to be shown. At this cell's 0.18 s per transient,
1,100 transients would take about 200 s, over the 3 minutes, and that
projection is a row of signoff/pending.
