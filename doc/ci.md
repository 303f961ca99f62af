# CI times

## 1. Runs

CI runs `.ci/run`, which makes the venv (`make setup`) and then runs `make
test`: every cell is rebuilt from source through `nipipe build`, pytest runs,
and `signoff run signoff/npp.toml` judges the library whole. The stage times
below come from the script's own stage table, on clean clones of commit
7b5ae4d made on 2026-12-20, each run as `HOME=$(mktemp -d) CI=true bash
.ci/run`. The 8-core run had the machine to itself. The 2-core run was made
under `taskset -c 0,1`, and for about 1.5 minutes of it a `make -j6` of the
same commit ran on cores 2 to 7 to try the README's `make` on a fresh clone.
Both runs exited 0 with the verdict SIGNOFF OPEN.

The stage times are listed below in seconds.

| Stage                                 | 8 cores | 2 cores |
|---------------------------------------|--------:|--------:|
| setup (venv and pinned packages)      |      18 |      20 |
| cells (five cells, `make -j cells`)   |      28 |      80 |
| pytest (60 tests)                     |      58 |      92 |
| signoff run signoff/npp.toml          |      33 |      52 |
| make test as a whole                  |     119 |     224 |
| .ci/run as a whole (wall clock)       |     136 |     245 |

pytest rebuilds cells in copies of the project (parallel builds, the VPB
label case), so it takes longer than the cells stage. The signoff stage
includes the planted fault keeper_from_y, which redraws and extracts
npp_dor4_1 in a copy and simulates one row at every corner.

## 2. Budgets

The targets of *nipipe architecture*, section 13, are for 2 cores. The table
below sets the 2-core figures beside them. Stages that do not exist yet are
marked as such, and they are on signoff/pending.

| Work                                           | Target on 2 cores | Measured on 2 cores       |
|------------------------------------------------|------------------:|---------------------------|
| Set-up and build of all cells                  |             4 min | 100 s (setup and cells)   |
| Characterisation at three corners              |            12 min | not built yet             |
| One cla8 flow run                              |             6 min | not built yet             |
| `make test` tests (pytest, the Icarus test)    |             4 min | 92 s (pytest, no Icarus test yet) |
| signoff run signoff/npp.toml                   |            20 min | 52 s                      |
| signoff run signoff/cla8.toml                  |            10 min | not built yet             |

The sweep, the comparison with sky130_fd_sc_hd, the path runs and the all-SVT
variant are not built, so CI runs none of them.
