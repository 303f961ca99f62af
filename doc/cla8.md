# cla8 block

## 1. Design

cla8 is an 8-bit pipelined adder, {CO, S[7:0]} = A[7:0] + B[7:0], built from
the npp cells as the PLA-style carry-lookahead adder of sections II-D and
II-E of the paper "A Low Power High-Speed 8-Bit Pipelining CLA Design Using
Dual Threshold Voltage Domino Logic". Domino P and G cells make the inverted
propagate and generate of each bit, a first OR plane of domino ORs makes the
inverted product terms, static inverters turn them into the terms, a second
OR plane makes the carries, and a domino XNOR on both rails of P and of the
carry makes the sum. Each stage evaluates in one half of the clock, and the
stages alternate between CLK and CLKB, so every stage reads held outputs of
the other phase.

The first cla8 uses only the five central cells, npp_dp_1, npp_dg_1,
npp_dor4_1, npp_tspcdff_1 and npp_clkinv_2. Its gate netlist,
designs/cla8/cla8_gates.v, is written by the generator nipipe/block/cla.py
through `nipipe block cla8`, and the figures of this document are the
generator's output at commit 97327ab unless a section names another run.

## 2. Ports and timing

The ports are listed below. There is one clock and no reset.

| Port    | Direction | Width | Function                                   |
|---------|-----------|------:|--------------------------------------------|
| CLK     | input     |     1 | Clock, 1.0 ns in the specification         |
| A, B    | input     |     8 | Operands, sampled at the falling CLK edge  |
| S       | output    |     8 | Sum, from the result registers             |
| CO      | output    |     1 | Carry out, from its result register        |

Every data port has an npp_clkinv_2 as its buffer (DR-11). The operand
registers therefore store NOT A and NOT B, and static inverters on their Q
make the true rails. The sum stage computes NOT S, because its npp_dp_1 takes
P where the paper's takes the inverted P, and the inverter after each result
register turns it back into S.

The latency is three cycles, from the rising edge that starts the P and G
evaluation to the rising edge that latches the result. The operands are
sampled half a cycle before that edge, so a pair applied after rising edge k
is on S and CO after rising edge k + 4 and is read by the testbench at edge
k + 5. The behavioural rtl/cla8.v has the same ports and cycle timing: a
falling-edge operand register, three falling-edge stages and a rising-edge
result register.

## 3. Stages

The stages are listed below with the half cycle in which they evaluate,
counted from the P and G edge. An OR wider than four inputs is split over two
levels in alternating phases, so each OR plane takes two half cycles. An OR
with fewer inputs than four joins its spare inputs to one of its own, and a
pass stage is an npp_dor4_1 with its four inputs on one net. Equal parts of
different ORs are shared, because each level groups its inputs in aligned
blocks of four bit positions.

| Half | Clock         | Stage                                       | Cells |
|-----:|---------------|---------------------------------------------|-------|
|    0 | rising CLKB   | Operand registers                           | 16 npp_tspcdff_1, 16 npp_clkinv_2 for the true rails |
|    1 | CLK high      | Inverted P and G                            | 8 npp_dp_1, 8 npp_dg_1 |
|    2 | CLKB high     | First OR plane, level 1                     | 15 ORs (7 of two inputs, 5 of three, 3 of four), 16 pass stages |
|    3 | CLK high      | First OR plane, level 2                     | 16 ORs of two inputs, 28 pass stages, then 36 npp_clkinv_2 for the terms |
|    4 | CLKB high     | Second OR plane, level 1                    | 10 ORs (2 of two inputs, 2 of three, 6 of four), 10 pass stages |
|    5 | CLK high      | Second OR plane, level 2 (carries)          | 4 ORs of two inputs, 12 pass stages, then 8 npp_clkinv_2 for NOT C and 7 for P |
|    6 | CLKB high     | Sum                                         | 7 npp_dp_1, 2 pass stages (bit 0 and CO) |
|    6 | rising CLK    | Result registers                            | 9 npp_tspcdff_1, 9 npp_clkinv_2 at S and CO |

The carry into bit i + 1 is the OR of the terms T(i, j) = G(j) P(j+1) ...
P(i) for j from 0 to i. There is no C0 column, because C0 = 0 makes its
terms false, so the widest OR has eight inputs. The inverted P of each bit
reaches the sum stage through four pass stages, and the inverted P of bit 0
and the carry out pass through the sum phase too, so that every result
register samples a held output of the CLKB phase.

The phase rule is checked by nipipe/block/phase.py on the written netlist,
which traces every clock pin to the CLK port through the tree. Every data
input of a domino cell must come from a held output of the other phase, or
from a register clocked by the other phase, directly or through static
inverters. Every register that samples a domino output must take a CLKB held
output directly on a rising CLK, and every output port must come from a
register. The generator refuses a netlist that breaks the rule and names the
pin.

## 4. Instance count

The instance count of each cell in the netlist of `make block` at d1ff93b is
listed below.

| Cell          | Instances | Use |
|---------------|----------:|-----|
| npp_clkinv_2  |       148 | 56 in the clock tree, 25 at the data ports, 67 for complement rails and between the planes |
| npp_dor4_1    |       113 | ORs of the two planes and pass stages |
| npp_dp_1      |        15 | 8 inverted P, 7 sums |
| npp_dg_1      |         8 | Inverted G |
| npp_tspcdff_1 |        25 | 16 operand registers, 9 result registers |
| Total         |       309 | |

The specification plans 250 cells, and signoff's size item allows 1.5 times
that in the synthesised netlist. The pass stages (68 of the 136 domino
cells) and the clock tree are the cost of the three-cycle build.

## 5. Clock tree

The clock tree is built by the generator from npp_clkinv_2 and sized from
the Liberty in lib/, before any flow runs (*nipipe architecture*, section
7.2, and DR-10). Each leaf drives the clock pins of one phase. The wire of
every net is estimated as 1.5 fF per pin, the figure of DR-10, until routed
parasitics replace it. The rules are listed below with the generator's figure
for the tree of `nipipe block cla8` at 24cb130, on the Liberty of the domino
cells with low-Vt output stacks.

| Rule | Limit | Generated tree |
|------|-------|----------------|
| Slew at every clock pin, tt_025C_1v80 | at most 150 ps | 110.9 ps at a CLKB inner level |
| Load of any clkinv_2, ss_075C_1v80 | at most max_capacitance, 149.7 fF | 28.8 fF at a CLK and a CLKB inner level |
| CLK/CLKB leaf skew, ff_000C_1v80 | under delta | 46.5 ps against 119.3 ps |
| Port registers' clock arrival, every corner | within 300 ps of the mean (the larger of 2% of the period and 300 ps) | 49.0 ps at most (ss_075C_1v80), from signoff's clocks item on the routed block of section 7 |

The generator loads each inverter only up to a slew of 135 ps at tt_025C_1v80
(TREE_SLEW in nipipe/block/clock.py), 15 ps under the rule, because a leaf's
routed wire can run well past the estimate. In the route of the tree sized to
150 ps (commit 53acbcc) a leaf of six domino clock pins carried 14.8 fF of
wire and reached 156.5 ps where the generator showed 142 ps.

delta is the shortest launch into a domino reader of the other phase, less
the largest hold_falling constraint of the domino cells and the hold
uncertainty of the specification (20 ps), all at ff_000C_1v80. The shortest
launch is 81.3 ps, CLK to Y of dom_y3_6 into dom_y4_3/A1, and the largest
hold constraint is -58.0 ps. A launch through a
complement inverter counts as the falling CLK to Y plus the inverter's rising
delay, and the operand registers' CLK to Q counts as a launch too. The skew
is the largest distance between any CLK leaf and any CLKB leaf for either
edge of the port.

The generator tries 24 shapes of tree and keeps the one with the most hold
margin (delta less skew, in 5 ps steps), and among equals the one with the
fewest inverters. In the kept shape the CLK leaves are one level nearer the
port, and the CLKB leaves are sized to 60% of the leaf load with two of them
on each inverter before them, so that the CLKB path is fast enough to meet
the CLK leaves. A tree that breaks a rule is refused with the leaf or net
named. The Liberty of the faster characteriser (commit be07442) moved the
margins of the shapes by a few picoseconds, and the kept shape changed from
42 inverters with 25 leaves to 50 inverters with 34 leaves. The Liberty of
the domino cells with capacitors on Y (commit 026eb2d) changed it to 56
inverters with 30 leaves, and that of the two pull-down stacks (commit
e7e05cc) to 61 inverters with 34 leaves. With the inputs below the foot and
the 135 ps target the tree had 84 inverters and 53 leaves. The larger CLK
pins of the domino cells with low-Vt output stacks (5.15 to 5.97 fF at
tt_025C_1v80, against 4.77 to 4.83 fF) give 90 inverters and 48 leaves, with
the leaves of the other phase at 80% of the leaf load and one fanout before
them.

The tree is listed below by level. The arrival is the range over the level's
inverters, in ps from the edge of the port, for the port's rising and
falling edges.

| Level | Phase | Kind  | Inverters | Pins | Load (fF) | Slew at tt (ps) | Arrival at tt | Arrival at ss | Arrival at ff |
|------:|-------|-------|----------:|-----:|----------:|----------------:|---------------|---------------|---------------|
|     1 | CLKB  | inner |         1 |    3 |      21.6 |            83.1 | 56-56 / 69-69 | 69-69 / 78-78 | 46-46 / 66-66 |
|     2 | CLK   | inner |         3 |   12 |      28.8 |           109.3 | 154-154 / 156-156 | 181-181 / 183-183 | 138-138 / 138-138 |
|     3 | CLKB  | inner |        12 |   48 |      28.8 |           110.9 | 250-250 / 262-262 | 297-297 / 304-304 | 217-217 / 236-236 |
|     4 | CLK   | inner |        26 |   26 |       7.2 |            42.5 | 303-303 / 314-314 | 359-359 / 367-367 | 264-264 / 276-276 |
|     4 | CLK   | leaf  |        22 |   85 |      28.4 |           109.9 | 337-357 / 344-358 | 396-418 / 402-420 | 296-316 / 303-315 |
|     5 | CLKB  | leaf  |        26 |   76 |      22.4 |            86.1 | 349-364 / 369-391 | 415-434 / 429-453 | 302-315 / 329-350 |

tests/test_cla_slew.py compares the slew of the leaf with the largest slew
with one ngspice transient of the extracted npp_clkinv_2 loaded by the
extracted sink cells and the wire estimate at tt_025C_1v80. The test allows
10%, and the figures below are from its run at 068c653 on the tree of 5d1350f. That leaf
is clk_4_0, a CLK leaf of four domino clock pins (28.4 fF at tt_025C_1v80).

| Leaf output edge | Slew, generator (ps) | Slew, ngspice (ps) | Delay, generator (ps) | Delay, ngspice (ps) |
|------------------|---------------------:|-------------------:|----------------------:|--------------------:|
| Rising           |               109.89 |             108.16 |                106.87 |              107.88 |
| Falling          |                74.34 |              72.25 |                 95.80 |              96.11 |

A sweep of the same deck over all 25 leaves of the earlier tree (commit
f46c377), run once in a scratch folder and not kept, put the generator
between 8.6% under and 4.0% over ngspice. It was not run again on the later
trees (be07442, d1ff93b, 7360812, 64e27c7 and 5d1350f). The sinks' data state moves
the figures by up to about 9%, and the test holds one state only.

## 6. Proofs

The function of the gate netlist is shown by `make cla8-sim`, which runs
the testbench designs/cla8/tb/cla8_tb.v in Icarus with the cells' Verilog
models and their specify delays, at the min, typ and max selections (the ff,
tt and ss Liberty). It applies all 65,536 operand pairs back to back, one a
cycle, checks S and CO at the stated latency, checks that each output moves
at most once a cycle, and prints every failing vector. The hold monitor
designs/cla8/cla8_hold.v, written by the generator, watches the D pin of every
result register and fails the run if it moves while that register's CLK is
high. Icarus does not support the models' timing checks ($setuphold, $width),
so setup and hold are left to static timing. A domino model takes its
function when CLK rises, lets an input only raise Y while CLK is high, and
holds Y while CLK is low, as the circuit does. On the netlist of 343 cells of
commit 5d1350f and the cell models of commit dd0ed25, the command of `make
cla8-sim`, run as `python -m nipipe.block.sim -T min,typ,max` at 068c653,
checked 65,536 pairs at each selection at a latency of three cycles with no
failure, and the last output move came 0.650, 0.729 and 0.805 ns after the
clock edge at min, typ and max. With the earlier models, which let Y follow the function while
CLK was high, the typ and max runs failed: a false evaluation of dom_y5_8
fell 3 ps before the CLK of its reader dom_y6_0 fell and pulled that
reader's Y down. These delays come from the middle entries of the
models' tables with no wire, so they only point at the timing that the routed
block will show.

`signoff run signoff/cla8.toml` judges the block against the behavioural
RTL. In the run of `nipipe block cla8 --util 0.70` at b554d32 it ended with
SIGNOFF OPEN, 29 items passed and slack open. The gate simulation passed on
the generated and on the routed netlist from all four starts, and equiv
passed against the generated netlist. rtl passed against the RTL with 9 of
its 36 compare points (CO and S, behind the registers listed as retimed)
resting on 20,000 random cycles, as signoff notes. The layout, power and
timing items passed on the routed block (section 7). Its mutants item caught
every drawn mutant (mutants_percent and control_mutants_percent 100), but
signoff noted that the draw gave only 1 of 20 control mutants that are not
equivalent, because the RTL has no control logic. The domino cells are
latches and are allowed as such, and the RTL's pipeline registers are listed
as retimed, because the netlist replaces them with domino latches.

The generator's tests, tests/test_cla.py, run the 4-bit adder exhaustively in
Icarus for OR widths {4} and {2, ..., 9}, hold the planted cases of the
phase and clock rules and check that the committed netlist equals the
generator's output. The two timed runs of the 4-bit adder are listed misses.
On the domino cells with low-Vt output stacks they fail at min already, where
the hold monitor finds the D pin of reg_s_0 moving while its CLK is high, and
the cause was not looked into. On the stage before them they failed at typ
only, where the false evaluation of the sum stage dom_ns_3 dropped ns_3 3 ps
before the CLK leaf of reg_s_3 fell. The generator's delta rule judges the
leaf skew at ff_000C_1v80 only, and the 8-bit cla8 passes all three
selections.

## 7. Placement and routing

cla8 is placed and routed by OpenROAD-flow-scripts on the project's own
platform, flow/npp/config.mk, whose folder lies outside $FLOW_HOME. The
platform reads the kit's technology LEF as it is and lef/npp.lef, the library
LEF that nipipe.views.library merges from the cell LEFs with npp_site first.
It takes the three Liberty corners of lib/, places npp_tap_1 every 14 um in a
row (the rule table's tap reach of 15 um less the tap's width) and at both
ends of each row, fills with npp_fill_2 and npp_fill_1, and builds a met1
follow-pin grid on the 4.08 um rows with met4 and met5 straps. The SDC,
designs/cla8/cla8.sdc, gives the specification's clock of 1.0 ns with its
uncertainties, npp_clkinv_2 as the driver of every input, 5 fF on every
output, 5% derates, and port delays of 5% and 20% of the period on the inputs
and 0% and 40% on the outputs, counted from the mean clock arrival at the
registers.

No stage may change the generated netlist, because the generator sets the
phase of every domino input (DR-9). The flow runs with SKIP_REPAIR_TIE_FANOUT,
DONT_BUFFER_PORTS, SKIP_INCREMENTAL_REPAIR, SKIP_PIN_SWAP, SKIP_GATE_CLONING,
SKIP_BUFFER_REMOVAL and GPL_TIMING_DRIVEN set to keep every cell. Two stock
stages stop for want of a buffer cell (RSZ-0022) and are handled as follows.

| Stage | Stock step | In this flow |
|---|---|---|
| Floorplan | repair_timing | REMOVE_ABC_BUFFERS, so remove_buffers runs, which finds no buffer |
| Placement | resize.tcl, repair_design | flow/npp/resize.tcl reports slew, load and floating nets and writes the placement unchanged |
| Clock tree | cts.tcl, which clones clock inverters | flow/npp/cts.tcl propagates the generated tree's clocks, reads the SDC again for the port budgets and writes 4_cts.odb and 4_cts.sdc |

The driver, nipipe/block/flow.py, runs the stock stages through the flow's
do- targets, which do not check dependencies, and the two own steps through
its run target. Each step uses a thread count, and the detailed router stops
after 64 iterations. Two findings of the first runs changed the cell views.
npp_clkinv_2 marked A and Y as clock pins, and with a clock pin driving each
data port, OpenROAD's eliminate_dead_logic removed all 295 instances, so
both pins are now signal pins as in the kit's clkinv_2. Signoff's placement
check and Magic's well rules need the tap cell to be a CORE WELLTAP and a row
end that keeps the nwell enclosure of p diffusion, so npp_tap_1 is a CORE
WELLTAP that also closes every row, and the fill cells are CORE SPACER.

The routed block of `nipipe block cla8 --util 0.70` at commit b554d32, on the
netlist of 343 cells that the Liberty of the domino cells with low-Vt output
stacks gave, is summarised in reports/cla8.md, from signoff's figures of
that run. The request of 70% sizes the core from the netlist's cell area
before the rows are snapped and the taps placed, and signoff's
utilisation_pct, the reported figure, counts cells and taps over the core
that was built. In that run it was 75.8%, with zero detailed-route
violations, and every item of `signoff run signoff/cla8.toml` passed except
setup, which misses by 0.007 ns at ss_075C_1v80 on 8 of 553 endpoints (B[4]
through its port inverter to reg_b_4/D, cla8:slack on signoff/pending). The
frozen netlist item passed with no cell added, removed or resized, and
runs/signoff.csv was recorded from the same route at 24cb130.

Each domino Y stays within the max_capacitance of its Liberty, and each
domino CLK pin within its max_transition and min_pulse_width_high
(*npp cell library*, section 3.6.2), which signoff's electrical and slack
items check at every corner. Their worst figures are listed below, from
`make cla8-flow` and `signoff run signoff/cla8.toml` on the Liberty of
e369666 (29 items passed, setup open as above), with the largest loads
from doc/studies/cla8_loads.py on the same route.

| Check | ss_075C_1v80 | tt_025C_1v80 | ff_000C_1v80 |
|---|---|---|---|
| Largest domino Y load, against max_capacitance | 38.38 fF (dom_y2_6) against 47.10 fF | 37.04 fF (dom_y2_6) against 72.21 fF | 35.59 fF (dom_y2_6) against 93.42 fF |
| Largest npp_dp_1 load, against max_capacitance | 27.68 fF (dom_np_5) against 37.57 fF | | |
| Largest domino CLK slew, against 150 ps | 116.2 ps (dom_y5_0) | 103.5 ps (dom_y5_0) | 96.8 ps (dom_y5_0) |
| Least CLK pulse slack (dom_y4_3) | 0.070 ns | 0.066 ns | 0.060 ns |

## 8. Not in the first cla8

The parts of the planned block that the first cla8 leaves out are listed
below with their rows on signoff/pending.

| Part of the planned block | In the first cla8 | Pending row |
|---|---|---|
| Two-cycle latency with npp_dor5_1 to npp_dor9_1 | Three cycles, each OR plane over two levels of npp_dor4_1 | plan:block:two_cycle |
| C0 column tied low by npp_conb_1, widest OR 9 | No C0 column, widest OR 8 | plan:block:carry_in, plan:cell:npp_conb_1 |
| npp_inv_1 between the planes and for the rails | npp_clkinv_2 | plan:cell:npp_inv_1 |
| npp_tspcdff_2 as result registers | npp_tspcdff_1 | plan:cell:npp_tspcdff_2 |
| npp_buf_2 at the ports and in the tree | npp_clkinv_2 | plan:cell:npp_buf_2 |
| Utilisation sweep to the highest that routes | Only 0.70 | plan:block:sweep |
| Timing closed at three corners and the coupling on held nets | Setup at ss and tt misses | cla8:slack, review:coupling |
