Design review
=============

The table below holds the findings DR-1 to DR-8 of *Design review of the
nipipe plan*, each with its failing case, its severity, the fix now in the
plan (*nipipe architecture*) and the test or run that covers it. A step named
in the last column is a step of the order of work (*nipipe architecture*,
section 14), and its checks are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 7 33 11 29 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - With CLK and B high, A rises on npp_dg_1 and Y should fall. The inner
       inverter had already let X discharge at the clock edge, so Y stays at
       1.8 V and logic fails at tt and ss (npp_dp_1 likewise with B low).
     - Blocks the mission
     - Every domino cell is positive-unate in every pin with no inverter
       inside. npp_dp_1 takes A, A_N, B and B_N with
       ``legal = "(A ^ A_N) & (B ^ B_N)"``, npp_dg_1 takes A_N and B_N, and
       static inverters outside make the complement rails.
     - The logic, liberty and arcs items of npp_dp_1 and npp_dg_1 in
       ``signoff run signoff/npp.toml``, run with the configured precharge
       and, for npp_dp_1, the configured legal pairs, at tt_025C_1v80,
       ss_075C_1v80 and ff_000C_1v80. All passed in the CI runs at 45a6f7a
       and e15f239.
   * - DR-2
     - The lvt stack at 0.18 V leaks under 1 nA into about 4 fF, a droop of
       under 1 mV in 5 ns even without a keeper, so the weakened-keeper fault
       could never fail the row. The leakiest corner, ff at 75 C, was not run.
     - Blocks the mission
     - The keeper row is the noise margin, the highest DC input level at
       which X stays within 10% of the supply through a 5 ns evaluation, at
       least 0.5 V at every corner at 0 C and 75 C. The keeper is sized with
       the OR width.
     - The locked rows keeper_npp_dor4_1, keeper_npp_dp_1 and keeper_npp_dg_1
       (benches/keeper_CELL.sp, a search of the input level from both
       held Y states at the largest Liberty load) at every corner at 0 C and
       75 C. The least margin was 0.570 V, npp_dor4_1 at ff_000C_1v80 and
       75 C, and the fault weak_keeper, a keeper of w=0.42 l=0.5 in a copy of
       npp_dor4_1 (0.29 of the drawn keeper's current), failed
       keeper_npp_dor4_1 with 0.476 V, in ``signoff run signoff/npp.toml`` at
       commit ebac437. On the present cells the fault meets the row
       (npp:faults:weak_keeper). tests/test_margins.py::
       test_keeper_noise_level_against_a_dc_balance compares the searched
       level with the DC balance of keeper and stack at tt_025C_1v80.
   * - DR-3
     - On a clean clone the first ``nipipe build`` ran the drawn checks of
       the whole library and failed on the cells not yet built, which stopped
       make. Parallel builds also shared one output folder.
     - Blocks the mission
     - ``nipipe build`` judges one cell beside npp_tap_1 through
       signoff/cell.toml with ``-D cell=CELL`` and its own output folder. CI
       judges the library once, after every cell is built and cla8 is routed.
     - ``make cells`` on a clean clone in .ci/run, which builds each cell
       through ``nipipe build`` and starts no library-wide run.
       tests/test_build.py::test_parallel_builds runs two ``nipipe build``
       calls in parallel.
   * - DR-4
     - npp_dor9_1 at one corner needed about 4,400 transients on the kit's
       grids, and the library at three corners about 149,000 (124 minutes on
       2 cores). Each ngspice process spent about 8 s loading the models
       through ``.lib``.
     - Blocks the mission
     - The models are loaded as the corner's .include lines. Delay tables are
       5 by 5 over the range the block sees, constraint tables 2 by 2 or 3 by
       3, and each constraint is a seeded bracketed search of at most six
       short transients from a saved precharged state. The longest sessions
       run first.
     - ``taskset -c 0 nipipe char npp_dor4_1 --corners ss_75``: 633
       transients in 116.8 s on one core, with the characteriser of that
       time. ``make bench-char`` at commit 1113b03 ran 499 transients for
       the same cell and corner in 29.7 s on core 0, and projects npp_dor9_1
       at ss_075C_1v80 at 912 transients and 77 s (*CI times*, section 4.3).
       npp_dor9_1 is not drawn yet (step 6), so review:dr4_rate stays on
       signoff/pending.
   * - DR-5
     - The 8-core stage targets of the plan added up to 42 minutes before
       tests, path runs and the variant. On 2 cores the estimates ran from 70
       to over 150 minutes against the 60-minute limit.
     - Breaks a requirement
     - Budgets are set and measured for 2 cores. The sweep, the comparison,
       the path runs and the all-SVT variant are make targets of their own
       that CI runs only while the budget allows, and an overrun is a pending
       row with its figure, never a thinned check.
     - The stage times of .ci/run, kept with the budgets of *nipipe
       architecture*, section 13.
   * - DR-6
     - Listed in signoff/npp.toml, every _svt cell fails ``[routed]``
       because the dual-Vt cla8 holds no instance of it. Left out,
       ``signoff extract`` refuses it, so it cannot be characterised.
     - Breaks a requirement
     - The _svt cells have a configuration of their own, signoff/npp_svt.toml,
       with its own ``[routed]`` block on the all-SVT cla8.
     - Step 10 (the all-SVT variant).
   * - DR-7
     - A tapless cell has no metal on its wells, so a VPB label with a pin
       shape lands on the VPWR rail. Magic merges VPB with VPWR, and LVS
       fails on every tapless cell.
     - Costs rework
     - VPB is labelled on 64/5 over the nwell and VNB on 64/59, with no
       metal pin. The LEF writes them as well pins.
     - The lvs item of npp_clkinv_2 in ``signoff run signoff/npp.toml``, and
       tests/test_bulk_label.py, which applies tests/cases/vpb_on_rail.patch
       to a copy and expects lvs to fail. On 2026-12-20 signoff reported
       "the ports VPB and VPWR are shorted" for the patched copy.
   * - DR-8
     - One pass of the dorN step needed about 94 minutes of tool time on 2
       cores (characterisation 51, sign-off 20, flow 13, sweep 10) before any
       drawing or debugging, and the all-SVT step about as much. Either is far
       larger than a three-hour issue.
     - Costs rework
     - The order of work splits them.
     - The split into steps 6 to 10.

Second review
-------------

The second review of the plan, filed as an issue, worked five further cases
through it. The table below gives each case and its state.

.. list-table::
   :header-rows: 1
   :widths: 5 45 50

   * - Case
     - Failing case
     - State
   * - 1
     - No run checks the coupling onto a held net that floats while the next
       stage evaluates.
     - Not built yet. The cla8 netlist exists, and its routed extraction
       comes with the issue "cla8 placed and routed by OpenROAD at 0.70".
       The check itself comes with the timing issue after it
       (review:coupling on signoff/pending).
   * - 2
     - After a held Y of 1 the keeper, gated by Y, is still off when
       evaluation starts, so X begins the phase without a keeper.
     - Fixed. The case held for the drawn npp_dor4_1 with the keeper gated by
       Y: with every input at 0.5 V and 50 fF on Y, X fell 17.3% at
       ff_000C_1v80 and 75 C, against 10%. The keeper is now gated by K, the
       output of a small static inverter on X, so it is on whenever X is
       high. The locked keeper row keeper_npp_dor4_1 starts one copy of the
       cell from a held high Y and one from a held low Y, at every corner
       at 0 C and 75 C. The fault keeper_from_y, the keeper gated by Y
       again in a copy, failed it until the output stage got two pull-down
       stacks, and now gives 0.508 V against 0.5 V
       (npp:faults:keeper_from_y on signoff/pending). The own row keeper_held_one_npp_dor4_1,
       which ran the case at a fixed 0.5 V, is replaced by that row.
   * - 3
     - The output hold row is measured only at the largest load.
     - Already handled in the drawing, and now a row. The clocked nfet of
       the output stage is drawn next to Y, so a held Y is cut off from the
       inner node during precharge. An ngspice run of the schematic with the
       clocked nfet moved to the ground side (tt_025C_1v80, drain areas taken
       as W times 0.29 um, deck not kept) showed the case: a held high Y fell
       12.6% at 0.5 fF, 6.6% at 2 fF and none at 50 fF, against 1.1% for the
       order as drawn. The locked rows hold_CELL now measure both loads, one
       minimum inverter input and the largest Liberty load, and both
       directions of the move. They fail on a new case, *Held low output
       below ground* below. The own rows hold_toward_CELL take the move
       towards the other rail alone, which this case threatens, and pass
       at 4.7% or less. The fault output_hold, the clocked nfets deleted in a
       copy of npp_dor4_1, fails hold_npp_dor4_1 with 100%.
   * - 4
     - The keeper row of npp_dp_1 with every input at the noise level tests
       an easier state than a legal one, in which one rail of each pair is
       high.
     - Fixed in the bench. keeper_npp_dp_1 holds A and B_N at the supply
       in two copies and A_N and B in two more, and sweeps the other two
       rails, from both held Y states. The least margin is 0.649 V at
       ff_000C_1v80 and 75 C.
   * - 5
     - Two Vt band endings that the plan allowed break the 0.38 um spacing
       when they meet, a piece stopping 0.19 um inside a side edge beside a
       neighbour's piece that reaches it.
     - Fixed. The rule table now requires a piece that stops short of a side
       edge to stop at least the Vt spacing, 0.38 um, inside it, and the
       reader refuses a smaller value (tests/test_template.py, the vt_inset
       cases). The own template check holds every drawn cell to it
       (tests/test_qa.py::test_drawn_cell_passes), and a piece 5 nm short of
       the inset or lvtn and hvtp 5 nm closer than the spacing fail it
       (test_vt_piece_stops_short, test_vt_spacing_at_and_past_the_limit).


Change to the plan
------------------

Case 2 changes the modified domino gate of *nipipe architecture*, section
4, which gates the keeper by Y. The table below records the change in the
form of the findings above.

.. list-table::
   :header-rows: 1
   :widths: 15 35 10 20 20

   * - Change
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Keeper gate
     - Y holds its last value through precharge. After a held 1 the keeper
       gated by Y is off at the start of evaluation, and a noisy input
       discharges X before Y falls. At ff_000C_1v80 and 75 C, inputs at
       0.5 V and 50 fF on Y, X fell 17.3%.
     - Breaks a requirement
     - The keeper pfet (pfet_01v8_hvt) is gated by K, the output of a static
       inverter on X (pfet_01v8 1.16/0.15, nfet_01v8 0.64/0.15), drawn in
       the output stage's diffusions. npp_dor4_1 grows from 11 to 12 sites.
     - The locked row keeper_npp_dor4_1, whose bench starts one copy from a
       held high Y. The fault keeper_from_y in signoff/npp.toml gave 0.443 V
       at ff_000C_1v80 and 75 C against at least 0.5 V on the first drawing
       and 0.508 V on the output stage with two pull-down stacks, where it is
       no longer caught (npp:faults:keeper_from_y on signoff/pending).
   * - Pair holds
     - In npp_dp_1 a pin flips with its complement. With A = 1 and B = 0 at
       the rising CLK, a later fall of A raises A_N and discharges X at any
       time in evaluation, so no hold_rising of A serves that state. signoff's
       arcs check reported "the cell still fails at 132.5 ps, from A=1 A_N=0
       B=0 B_N=1 CLK=0 Y=1: the limit must serve for storing either level"
       for a hold taken in the controlling state.
     - Breaks a requirement
     - The hold constraints of each pin of npp_dp_1 carry the ``when`` of
       the state in which the pin controls the output (A and A_N with
       B = 1 or B = 0, B and B_N likewise), and the Verilog model writes them
       as conditioned ``$hold`` checks. The pairs must move only while CLK
       is low, as section 4 of the plan already requires. No timing check
       holds the driver to that yet.
     - The hold items of npp_dp_1 in the arcs check, such as
       ``hold/CLK-A@B&!B_N/fall``.


Findings of the margin benches
------------------------------

The margin benches of step 4 found the first case below in the drawn cells,
and transistor-level runs of the routed cla8 the others. The first fix
changed the output stage of the modified domino gate (*nipipe architecture*,
section 4), and the review of that change is the next table.

.. list-table::
   :header-rows: 1
   :widths: 15 35 10 20 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Held low output below ground
     - A held low Y with one minimum inverter input as its load is pushed
       below ground when CLK falls, because the channel charge and the
       overlap of the clocked nfet next to Y couple the clock edge into the
       floating node. With a 10 ps clock slew the move was 16.5% to 17.0% of
       the supply at ss_075C_1v80 for npp_dor4_1, npp_dp_1 and npp_dg_1,
       against 10%. It fell below 10% only at clock slews of 120 ps and more.
     - Breaks a requirement
     - Y carries a pfet capacitor (gate on Y, source and drain on VPWR) and
       an nfet capacitor (gate on Y, source and drain on VGND), both of
       l=0.5 um, drawn between two rail columns beside the keeper inverter.
       The pull-up has two fingers and the clocked nfet of npp_dor4_1 and
       npp_dp_1 is 0.74 um. The sizes were chosen by
       doc/studies/output_stage.py at commit f3abebd on drawn and extracted
       variants (*npp cell library*, section 3.8). The cells grew by two
       sites.
     - The locked rows hold_npp_dor4_1, hold_npp_dp_1 and hold_npp_dg_1 at
       every corner in ``signoff run signoff/npp.toml`` (7.59%, 7.89% and
       7.36% at worst at commit 9bc1faf), and at 0 C and 75 C at every
       corner in the sweep study. The planted fault output_hold
       (the clocked nfets removed) fails hold_npp_dor4_1.
   * - False evaluation ends mid-rail
     - cla8 at ss_075C_1v80, 1.0 ns: dom_y2_6 to dom_y2_9 held Y at up to
       29% after a false evaluation.
     - Breaks a requirement
     - Two 0.84 um pull-down stacks; max_capacitance and
       min_pulse_width_high.
     - settle_npp_dor4_1; OpenSTA.
   * - Readers pull a held Y
     - cla8 at ss_075C_1v80: held high Y fell 15.8% while 17 reader pins
       evaluated.
     - Breaks a requirement
     - Foot between X and F, inputs to ground; precharge and keeper 1.0 um.
     - readhold_npp_dor4_1.
   * - True evaluation ends short of the supply
     - settle_npp_dp_1 at ss_075C_1v80 (dom_np_6 load, 1.0 ns): Y held
       29.6% below the supply.
     - Breaks a requirement
     - Wider pull-up and foot, low-Vt stacks; both edges set the Liberty
       limits.
     - settle_high_CELL, rise_CELL; OpenSTA.
   * - Two checks lost
     - weak_keeper met the keeper row by 0.1 mV (94787a5); false-state
       CLK energy 7.6 fJ against 0.81 fJ (bbfdd6e).
     - Breaks a requirement
     - 27 uV keeper search; CLK energy after a prepared cycle.
     - arcs; npp:faults:weak_keeper open.
   * - Liberty limits kinder than use
     - ss_075C_1v80 at the stated limits, CLK from npp_clkinv_2, four readers
       on Y: a held Y 16.6% from its rail (02deab1).
     - Breaks a requirement
     - Limits found in that use; CLK max_transition 150 ps.
     - limits_CELL; OpenSTA.

Review of the output stage
--------------------------

The plan's change of the output stage (*nipipe architecture*, section 4) was
reviewed, and the table below holds its findings DR-14 to DR-16 from *Design
review of the nipipe plan*, with the fix as drawn here.

.. list-table::
   :header-rows: 1
   :widths: 7 33 11 29 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-14
     - The first hold repair (clocked nfet 0.42 um, a pull-up of 1.74 or
       2.32 um and one pfet capacitor on Y) left a held high Y unguarded. As
       X rises in precharge, the channel and overlap charge of the pull-up go
       into the floating high Y, about 0.21 fC per 1.16 um finger, while a
       pfet capacitor is small with Y high. On the schematics the worst move
       reached 10.0% for npp_dor4_1 at ff_000C_1v80 and 0 C and 10.2% for
       npp_dg_1.
     - Breaks a requirement
     - Y carries an nfet capacitor as well as the pfet capacitor, the
       pull-up is not widened for the hold row, and the held high and held
       low moves are given apart.
     - The locked hold rows, and the own rows hold_toward_CELL, at every
       corner. The sweep gives both moves at each load for every variant
       (*npp cell library*, section 3.8). The _svt cells are not drawn yet,
       so their hold rows are not run.
   * - DR-15
     - With the clocked nfet at 0.42 um, CLK to Y fall of the extracted
       npp_dor4_1 at ss_075C_1v80 rose from 321 to 450 ps at 40 fF and from
       655 to 918 ps at 87.5 fF. After a held 1 a false evaluation must bring
       Y down before the reader's setup_rising check.
     - Degrades a figure
     - The clocked nfet is sized for the fall arc. On the drawn cells the
       sweep at commit f3abebd widened it from 0.64 to 0.74 um for npp_dor4_1 and npp_dp_1,
       because the capacitors slowed the fall at 40 fF by 12% at 0.64 um.
       npp_dg_1 keeps 0.84 um, the full n diffusion room.
     - The datasheet's output stage tables (*npp cell library*, section
       3.8), from the Liberty of the redrawn cells. The highest clock of
       cla8 is the subject of the timing issue and is not found here.
   * - DR-16
     - Every cell is tapless, so the body of a pfet is the n-well, VPB in the
       extraction. A schematic with the capacitor's body on VPWR fails LVS
       on every domino cell.
     - Breaks a requirement
     - The pfet capacitor has its body on VPB and the nfet capacitor on VNB.
     - The lvs items of the three cells in ``signoff run
       signoff/npp.toml`` and in every ``nipipe build`` of them.

Review of the first cla8
------------------------

The plan's section on the first cla8 (*nipipe architecture*, sections 7.1
and 7.2) changed when the five central cells were ordered to route in cla8
before any other cell is drawn. *Design review of the nipipe plan* gives the
findings on it as DR-9 to DR-13, and the table below holds them. A step named
in the last column is a step of the order of work, and an issue named there
is the one that will show the fix.

.. list-table::
   :header-rows: 1
   :widths: 7 33 11 29 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-9
     - With only GPL_TIMING_DRIVEN set, the stock floorplan, placement and
       clock tree stages look for a tie cell and a buffer that the library
       lacks, clone every clock inverter that drives registers and then stop,
       and later repair steps would rewire domino inputs whose phase the
       generator set.
     - Blocks the mission
     - The flow skips tie repair, port buffering, incremental repair, pin
       swaps and gate cloning, replaces the clock tree stage by a step that
       only propagates the generated tree's clocks, and a ``[frozen]`` entry
       keeps the generated netlist.
     - ``nipipe block cla8 --util 0.70`` at commit ec3662d, run on 8 cores
       and again under ``taskset -c 0,1``: signoff's frozen netlist item
       passed against the generated netlist, with no cell added, removed or
       resized (cells_added, cells_removed and cells_resized 0), and the
       routed block held all 295 instances. The floorplan's repair_timing and
       the placement's repair_design also stop with no buffer cell, so the
       floorplan runs remove_buffers (REMOVE_ABC_BUFFERS), which finds none,
       and flow/npp/resize.tcl stands in for the placement step.
   * - DR-10
     - A leaf of eight domino clock pins and 12 fF of wire is under
       max_capacitance but gives about 150 ps of slew at tt, and a CLKB
       stage one inverter below the CLK leaves closes after a P or G
       complement rail can rise at ff.
     - Breaks a requirement
     - The generator sizes every clock net by its slew at tt from the
       clkinv_2 tables, keeps every load under max_capacitance at ss, and
       balances the CLK and CLKB leaves within delta at ff, refusing a tree
       that breaks a rule and naming the leaf.
     - tests/test_cla.py: test_leaf_one_pin_past_the_slew_rule_is_refused
       (each kind of clock pin, at the limit and one pin past it),
       test_skew_just_past_delta_is_refused and
       test_load_over_max_capacitance_is_refused_naming_the_net.
       tests/test_cla_slew.py compares the generator's slew of the worst leaf
       with an ngspice run of the extracted clkinv_2 and its sinks (134.4 ps
       against 135.4 ps rising, in its run at commit f46c377). ``make
       cla8-sim`` with the hold monitor at the min, typ and max delays of the
       models passed in the CI runs at commits 97327ab, 06c9f0d and 76f94ff.
       On the routed block of ``nipipe block cla8 --util 0.70`` at commit
       ec3662d signoff's clocks item passed (clock slew 145.7 ps at tt,
       port skew 0.037 ns) and hold at ff_000C_1v80 passed with 0.070 ns of
       slack. Timing closure at three corners is the next issue's
       (cla8:slack on signoff/pending).
   * - DR-11
     - A and B went straight to the operand registers and S and CO came
       straight from the result registers, 25 ports without a buffer, so
       signoff's electrical item fails.
     - Breaks a requirement
     - An npp_clkinv_2 stands at every data port. The operand registers
       store the complements, and the sum stage computes NOT S, which the
       inverter after each result register turns back into S.
     - tests/test_cla.py::test_registers_and_port_inverters (3n + 1 port
       inverters for n bits) and test_adder_function_without_carry_in, and
       ``make cla8-sim`` (65,536 pairs at three delay selections, in the CI
       runs at commits 97327ab, 06c9f0d and 76f94ff). signoff's
       electrical item passed on the routed cla8 in the run of ``nipipe
       block cla8 --util 0.70`` at commit ec3662d.
   * - DR-12
     - At the plan's settings npp_dp_1, npp_dg_1 and npp_dor2_1 to
       npp_dor9_1 need about 6,550 transients per corner and the _svt cells
       as many again. At npp_dor9_1's bound of 164 ms a transient the
       dual-Vt cells alone take 27 minutes on 2 cores, against 12.
       npp_dor4_1 took 0.18 s a transient on an idle core and 0.30 s in CI.
     - Breaks a requirement
     - The budget is per transient (about 35 ms) or the counts fall, and the
       method changes before npp_dorN_1 is characterised.
     - ``make bench-char`` at commit 1113b03 on core 0: npp_dor4_1 at three
       corners in 92.6 s (61.7 ms a transient), 3.69 times faster than 0.18 s
       a transient, and 4.4 times faster than the characteriser of commit
       7485c21 run on the same machine ten minutes later (410.0 s). The planned library is projected
       at 1,408 s on 2 cores against 12 minutes (*CI times*, section 4.3).
       Both shortfalls are rows of signoff/pending (budget:char_rate,
       budget:lib).
   * - DR-13
     - gatesim, equivalence, structure and crossings read the final
       netlist, which exists only after routing, so a whole ``signoff run``
       of cla8 before routing fails them.
     - Costs rework
     - Until the block is routed, each such item is a pending row that names
       the routing issue, and CI still runs ``signoff run
       signoff/cla8.toml`` whole.
     - .ci/run at the netlist step ended the cla8 run with SIGNOFF OPEN and
       the cla8:* rows of signoff/pending, each naming the routing issue. On
       the routed block of ``nipipe block cla8 --util 0.70`` at commit
       ec3662d every one of those items passed except setup at
       ss_075C_1v80, which stays as cla8:slack with its measured slack, and
       the other rows were removed.
