# nipipe

nipipe draws SKY130 standard cells for the critical path of cla8, an 8-bit
pipelined dual-threshold domino carry-lookahead adder, writes their views and
signs them off with the machine's `signoff` command. The circuits follow the
paper "A Low Power High-Speed 8-Bit Pipelining CLA Design Using Dual Threshold
Voltage Domino Logic", sections II-B, II-D, II-E and III. The cells are drawn
with klayout.db from the schematics in cells/.

The library is not released while signoff/pending holds a row.

## 1. Tools

The following tools must be on the machine.

| Tool                                       | Use                                                   |
|--------------------------------------------|-------------------------------------------------------|
| KLayout and its Python module (klayout.db) | Cell layout                                           |
| Magic                                      | LEF views, plus DRC and extraction run by `signoff`   |
| Netgen                                     | LVS run by `signoff`                                  |
| OpenROAD                                   | Pin access, compared with the own pin check in pytest |
| OpenROAD-flow-scripts at $FLOW_HOME        | Placement and routing of cla8 on the platform flow/npp |
| ngspice 45                                 | Characterisation and margin benches                   |
| Icarus Verilog                             | Gate-level run of cla8 with the cells' models         |
| Verilator                                  | Builds cla8's testbench in `signoff`                  |
| Python 3.11                                | nipipe itself, in the venv .venv, with liberty-parser |
| sky130A kit at $PDK_ROOT                   | Design rules, device models and kit cells             |
| `signoff`                                  | Sign-off of the cells and of cla8                     |

The last line printed by `signoff` is its verdict. Only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that every failing item is listed in signoff/pending.

## 2. Use

On a fresh machine two commands set up and run everything.

| Command     | Action                                                          |
|-------------|-----------------------------------------------------------------|
| `make`      | Creates the venv, builds and characterises every cell, places and routes cla8 and signs off the library and cla8 |
| `make test` | Builds and characterises every cell, places and routes cla8, runs the cla8 gate-level test and pytest, and signs off the library and cla8 (CI) |
| `make views`| Copies the rebuilt LEF, Liberty and Verilog views over the committed ones        |
| `make bench-char` | Times the characteriser on core 0 and projects the whole library         |
| `make block`| Writes the cla8 gate netlist again from the generator and the committed Liberty |
| `make cla8-flow` | Places and routes the committed cla8 netlist at 0.70 in build/cla8/ |
| `make cla8-sim` | Runs the cla8 testbench on the gate netlist in Icarus at ff, tt and ss delays |

Both install nipipe and its pinned Python packages into .venv first, using
`python3.11`. `make -j` builds the cells side by side once npp_tap_1 is done,
because every other cell is judged beside the tap cell.

A single cell is built and checked with

    .venv/bin/nipipe build CELL

which writes build/gds/CELL.gds, build/lef/CELL.lef and build/lef/npp_site.lef, runs the
own QA on them, runs `signoff extract signoff/npp.toml CELL` (which writes
build/extracted/CELL.spice) and then runs the drawn checks of that cell beside
the tap cell through signoff/cell.toml. The output and exit code of that last
`signoff` run are passed through unchanged, except that a cell which fails the
own QA is still extracted and judged and the build then exits with 1.

The own QA checks what `signoff` does not judge, and `nipipe qa CELL ...` runs
it on cells already built. The template check holds the nwell, nsdm, psdm,
npc, lvtn and hvtp pieces, the height, the width on the site grid and the
areaid.standardc cover of build/gds/CELL.gds to the rule table. The pin check
finds the met1 access points of every signal pin of build/lef/CELL.lef on the track
grid and requires two that are not on adjacent tracks at the same x. It exits
with 0 when clean, 1 on a finding and 2 when an input is missing or cannot be
read.

A cell with a Liberty model is characterised with

    .venv/bin/nipipe char CELL ... --corners tt_25,ss_75,ff_0 [--out DIR]

which reads only build/extracted/CELL.spice, runs one ngspice process with one
thread per cell and corner, the slowest corner first, and writes
DIR/CORNER/CELL.lib (DIR is lib/ unless given). An unknown cell or corner is a
one-line error with exit code 2. A run that fails or does not converge leaves
the earlier file in place and exits with 1. Each session also writes the last
bracket of every constraint search to build/char/CELL/CORNER/brackets.csv.
Two characterisations are compared entry by entry with

    .venv/bin/python -m nipipe.char.compare --before DIR --after DIR \
        --before-brackets CSV ... --after-brackets CSV ... --corners C1,C2 CELL ...

which prints the largest difference of each kind and every entry past its
limit (datasheet, section 3.6.1), and exits with 0 when all are within
their limits, 1 when one is not and 2 when an input is missing or cannot be
read. `make bench-char` characterises npp_dor4_1, npp_dp_1, npp_tspcdff_1
and npp_clkinv_2 at the three corners one after the other on core 0, prints
the transients and seconds of each session and projects the time of the
planned library on 2 cores. It is a benchmark and not part of `make test`.

The specify block of each Verilog model is written from the three corners'
Liberty by

    .venv/bin/python -m nipipe.views.verilog [--lib DIR] [--models DIR] CELL ...

Each value is a min:typ:max triple of the ff, tt and ss Liberty. A path delay
is the middle entry of its table, and a timing check ($setuphold, $setup,
$hold, $width) is the largest entry of its table, so that the window it flags
covers every slew in the tables. The rest of each model, its function, is a
committed source like the schematics. `make lib` writes the Liberty to build/lib/ and the models to
build/verilog/, as `make cells` writes the LEF to build/lef/. The library run
judges the committed lef/, lib/ and cells/*.v, and its rebuilt check requires
them to equal the rebuilt views, so `make views` follows any change that moves
them. The whole library is judged by `signoff run signoff/npp.toml` (`make
signoff`).

The margin benches of built cells are shown with

    .venv/bin/nipipe margin CELL ... [--corners tt_25,ss_75,ff_0] [--at NAME=VALUE ...]

which finds every bench of signoff/npp.toml whose deck places one of the
cells and runs `signoff sim signoff/npp.toml BENCH --corner CORNER` for each
bench and corner in turn. The output of each run is printed unchanged under a
line that names the bench and the corner. Every `--at` is passed on to
`signoff sim`, which takes one parameter per `--at` (`--at slew=4.5n --at
period=50n`), because it reads `slew=4.5n,period=50n` as two values of slew.
The command exits with 0 when every run passes and with 1 when any run fails,
after the others have run. An unknown cell or corner, a cell without a bench,
a missing deck and a missing `signoff` are a one-line error with exit code 2.

The margin benches of the domino cells (output hold, keeper noise margin and
charge sharing, one deck each per cell) are plain ngspice decks in benches/,
judged by the rows of signoff/npp.toml and signoff/npp.limits.toml. The
charge-sharing decks, which place one copy of the cell for every input move,
are generated by `python3 benches/share.py`, and the slow-clock bench
benches/slowclock_npp_tspcdff_1.sp, with its random bits, by `python3
benches/slowclock.py`. pytest requires the committed decks to equal the
generators' output.

The gate netlist of cla8 is written by

    .venv/bin/nipipe block cla8 [--bits 8] [--or-widths 4] [--lib lib] [--out designs/cla8]

which generates the PLA-style adder of sections II-D and II-E of the paper from
the library's cells, sizes its clock tree of npp_clkinv_2 from the Liberty in
lib/, checks the phase rule and the clock rules, writes
designs/cla8/cla8_gates.v and designs/cla8/cla8_hold.v and prints the instance
count of each cell and the clock tree's figures. A tree or netlist that breaks
a rule is refused with exit code 1 and the leaf or pin named, and a missing
or unreadable Liberty or limits file gives exit code 2. The committed netlist
must equal the generator's output, which pytest checks. `make cla8-sim` runs
the testbench on the gate netlist in Icarus, and `signoff run
signoff/cla8.toml` (`make signoff-cla8`) judges the block against the
behavioural rtl/cla8.v.

`make cells` also merges the cell LEFs into build/lef/npp.lef with

    .venv/bin/python -m nipipe.views.library --lef DIR --out FILE CELL ...

which puts npp_site first and copies each macro as written, and refuses a
missing, unreadable or repeated cell. The committed lef/npp.lef is the
library LEF that the flow and signoff read.

cla8 is placed and routed by

    .venv/bin/nipipe block cla8 --util 0.70 [--threads N] [--no-signoff]

which writes the netlist, runs OpenROAD-flow-scripts on the platform flow/npp
in build/cla8/util_70/ (one folder for each utilisation, emptied first),
copies the routed database, DEF and GDS, merged with the cells' GDS, to
build/cla8/cla8.odb, cla8.def and cla8.gds, then runs `signoff run
signoff/cla8.toml` and writes reports/cla8.md and doc/pictures/cla8.png from
signoff's figures. The platform keeps every cell of the generated netlist:
the stages that would buffer, resize, clone or swap are switched off, and the
resize and clock tree stages are replaced by flow/npp/resize.tcl and
flow/npp/cts.tcl, which only report and propagate the generated clock tree
(doc/cla8.md, section 7). Each step uses N threads, all the cores that the
process may run on unless given. A failed step ends the command with exit
code 1 and the end of build/cla8/util_70/flow.log, and a missing flow
installation or configuration with exit code 2. `make cla8-flow` runs the
flow alone on the committed netlist.

## 3. Repository

The repository is laid out as follows.

| Path          | Contents                                                                                              |
|---------------|-------------------------------------------------------------------------------------------------------|
| nipipe/       | The Python package and its `nipipe` command                                                           |
| template/     | npp.toml, the rule table                                                                              |
| cells/        | CELL.spice schematics and CELL.v models                                                               |
| lef/, lib/    | Committed LEF and Liberty views                                                                       |
| designs/cla8/ | The generated gate netlist and hold monitor, the testbench, the flow settings and the SDC             |
| rtl/          | The behavioural cla8                                                                                  |
| flow/npp/     | The OpenROAD-flow-scripts platform: settings, PDN, taps and the two own steps                        |
| reports/      | cla8.md, the report of the routed block                                                               |
| benches/      | ngspice decks for margins and paths                                                                   |
| signoff/      | Sign-off configurations, limits files and pending                                                     |
| tests/        | pytest cases, fixtures and planted faults                                                             |
| doc/          | Datasheet, design review and CI figures                                                               |
| .ci/run       | CI entry, which runs `make setup` and then `make test` and prints the stage times and signoff/pending |

Build output goes to build/ and is never committed.
