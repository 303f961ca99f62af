# npp cell library

## 1. Library

npp is a library of SKY130 standard cells for the critical path of cla8, an
8-bit pipelined carry-lookahead adder in dual-threshold domino logic. Its
domino cells follow the modified domino gate of section II-B of the paper "A
Low Power High-Speed 8-Bit Pipelining CLA Design Using Dual Threshold Voltage
Domino Logic". The precharge and keeper pfets on the dynamic node X are
high-Vt, the evaluation network and the clocked foot are low-Vt, and a clocked
nfet in series with the output pull-down holds Y while CLK is low. The cells
are drawn by nipipe with klayout.db from the schematics in cells/ and are
judged by the machine's `signoff` command. Five cells are drawn so far.

## 2. Template

Every cell is drawn on one template, which is fixed by the rule table
template/npp.toml. The rule table is the only place where a template number
is typed. The PCells and the LEF writer read it through nipipe/template.py,
and the values below are copied from it at the commit of the run in section
3. Lengths are in um, y is measured up from the VGND rail line and x from the
left side edge.

The template items are listed below with their keys in the rule table.

| Item                | Key                                | Value                                                                                |
|---------------------|------------------------------------|--------------------------------------------------------------------------------------|
| Site                | `site`                             | npp_site, 0.46 wide and 4.08 high                                                    |
| met1 tracks         | `tracks.met1_*`, `tracks.signal_*` | Horizontal at y = 0.17 + 0.34k, signal tracks k = 1 to 10                            |
| li1 and met2 tracks | `tracks.li1_*`                     | Vertical at x = 0.23 + 0.46i                                                         |
| Rails               | `rails`                            | VGND and VPWR centred on the bottom and top edges, met1 0.48 wide over li1 0.17 wide |
| nwell               | `bands.nwell`                      | y = 2.21 to 4.27, full width                                                         |
| nsdm                | `bands.nsdm`                       | y = -0.19 to 1.87, full width                                                        |
| psdm                | `bands.psdm`                       | y = 1.87 to 4.27, full width                                                         |
| lvtn                | `bands.lvtn`                       | y = 0.19 to 1.39                                                                     |
| hvtp                | `bands.hvtp`                       | y = 2.21 to 3.89                                                                     |
| Vt side edges       | `edges.vt_inset`                   | A Vt piece reaches the side edge exactly or stops at least 0.38 inside it            |
| npc                 | `bands.npc`                        | y = 1.30 to 2.46, where every poly contact is placed                                 |
| n diffusion         | `bands.ndiff`                      | y = 0.37 to 1.21                                                                     |
| p diffusion         | `bands.pdiff`                      | y = 2.55 to 3.71                                                                     |
| Gate clearance      | `edges.gate_clear`                 | No gate within 0.18 of a side edge                                                   |
| Diffusion clearance | `edges.diff_clear`                 | No diffusion within 0.135 of a side edge                                             |
| Tap cell width      | `bands.tap.sites`                  | 2 sites                                                                              |
| Tap cell nsdm       | `bands.tap.nsdm`                   | y = -0.19 to 0.19 and 3.11 to 3.89                                                   |
| Tap cell psdm       | `bands.tap.psdm`                   | y = 0.19 to 0.97 and 3.89 to 4.27                                                    |
| p tap               | `bands.tap.ptap`                   | y = 0.32 to 0.84                                                                     |
| n tap               | `bands.tap.ntap`                   | y = 3.24 to 3.76                                                                     |

The nwell, nsdm and psdm pieces that pass the bottom or top edge mirror about
the rail lines, so flipped rows merge. The tap cell is two sites wide because
its n tap must keep its nwell enclosure with no neighbour. The `rules` section
of the table holds the kit's design rules that the PCells draw to, such as the
minimum device size, the poly, licon and metal rules and the Vt spacing.

## 3. Cells

The figures of this section come from one whole CI run, `HOME=$(mktemp -d)
CI=true bash .ci/run`, made on 2026-12-20 in a clean clone at commit 7b5ae4d
on a machine with 8 cores. The run built every cell with `nipipe build` and
then judged the library with `signoff run signoff/npp.toml` (signoff 1.6c),
which ended with the verdict line below. The CI run exited with 0.

    SIGNOFF OPEN npp (not signed off): 9 passed; open: routed, liberty, arcs, spec; not applicable: rebuilt, goals

The drawn cells are listed below. The area is the figure CELL.area_um2 of that
run. The kit's nearest cell is from sky130_fd_sc_hd, with its area from the
SIZE of the kit's LEF, and the ratio is the npp area over the kit area. Pins
are given in the order of the `.subckt` line.

| Cell         | Function                                                          | Pins                                         | Sites | Width (um) | Area (um2) | Nearest kit cell          | Kit area (um2) | Ratio |
|--------------|-------------------------------------------------------------------|----------------------------------------------|------:|-----------:|-----------:|---------------------------|---------------:|------:|
| npp_clkinv_2 | Y = NOT A, clock inverter                                         | A, VGND, VNB, VPB, VPWR, Y                   |     4 |       1.84 |     7.5072 | sky130_fd_sc_hd__clkinv_2 |         5.0048 |  1.50 |
| npp_dor4_1   | Y = A1 OR A2 OR A3 OR A4 while CLK is high, held while CLK is low | A1, A2, A3, A4, CLK, VGND, VNB, VPB, VPWR, Y |    12 |       5.52 |    22.5216 | sky130_fd_sc_hd__or4_1    |         7.5072 |  3.00 |
| npp_tap_1    | Ties VPB to VPWR and VNB to VGND                                  | VGND, VNB, VPB, VPWR                         |     2 |       0.92 |     3.7536 |                           |                |       |
| npp_fill_1   | Row fill, no devices                                              | VGND, VNB, VPB, VPWR                         |     1 |       0.46 |     1.8768 |                           |                |       |
| npp_fill_2   | Row fill, no devices                                              | VGND, VNB, VPB, VPWR                         |     2 |       0.92 |     3.7536 |                           |                |       |

npp_clkinv_2 is one nfet of W = 1.28 um and one pfet of W = 2.32 um (L = 0.15
um), each drawn as two fingers. It has the width of the kit's clkinv_2 (four
sites, 1.84 um), so its ratio of 1.50 is the ratio of the row heights, 4.08 um
against the kit's 2.72 um.

### 3.1 npp_dor4_1

The keeper of npp_dor4_1 is gated by K, the output of a static inverter on
X, so it conducts whenever X is high, also at the start of an evaluation that
follows a held high Y. The devices of npp_dor4_1 are listed below from its
schematic, cells/npp_dor4_1.spice.

| Device       | Type                        | W/L (um)  | Role                                                  |
|--------------|-----------------------------|-----------|-------------------------------------------------------|
| XMPC         | sky130_fd_pr__pfet_01v8_hvt | 0.64/0.15 | Precharge of X, gated by CLK                          |
| XMPK         | sky130_fd_pr__pfet_01v8_hvt | 0.64/0.15 | Keeper of X, gated by K                               |
| XMN1 to XMN4 | sky130_fd_pr__nfet_01v8_lvt | 0.84/0.15 | Evaluation network, inputs A1 to A4, X to F           |
| XMNF         | sky130_fd_pr__nfet_01v8_lvt | 0.84/0.15 | Clocked foot, F to VGND                               |
| XMPO         | sky130_fd_pr__pfet_01v8     | 1.16/0.15 | Output pull-up, gated by X                            |
| XMNC         | sky130_fd_pr__nfet_01v8     | 0.64/0.15 | Clocked output nfet, Y to M, holds Y while CLK is low |
| XMNO         | sky130_fd_pr__nfet_01v8     | 0.64/0.15 | Output pull-down, gated by X, M to VGND               |
| XMPI         | sky130_fd_pr__pfet_01v8     | 1.16/0.15 | Keeper inverter pull-up, gated by X, K to VPWR        |
| XMNI         | sky130_fd_pr__nfet_01v8     | 0.64/0.15 | Keeper inverter pull-down, gated by X, K to VGND      |

npp_dor4_1 is 3.00 times the area of sky130_fd_sc_hd__or4_1. Its row is 4.08
um high against the kit's 2.72 um, and it is 12 sites wide against the kit
cell's 6 sites (2.76 um). Beside the evaluation stack the cell holds a
clocked foot, a precharge pfet and a keeper pfet on X, an output stage with a
clocked nfet in series with its pull-down, and the keeper inverter. The
inverter is drawn as extra contacts of the output stage's diffusions, so the
output n diffusion carries four contacts (Y, M, VGND and K) and the output p
diffusion three (Y, VPWR and K). The inverter's gates are joined in poly to
the X gates of the output stage, and K returns to the keeper gate on met1. The
devices of three thresholds stand in separate Vt regions. In the drawn cell
the lvtn piece over the evaluation stack and foot runs from the left side edge
to x = 2.555 um, and the hvtp piece over the precharge and keeper spans x =
2.045 to 3.015 um. The output stage and the keeper inverter are
standard-threshold and lie under no Vt layer. Their n diffusion spans x =
3.325 to 4.955 um, with the Y contact two sites past the VGND contact of the
foot. With the 0.135 um diffusion clearance of the side edge the cell needs
5.09 um, so it is 12 sites wide. The rule table asks for 0.18 um of Vt
enclosure around a gate and 0.415 um from a gate edge to a gate of another Vt
across diffusion.

### 3.2 Margins measured so far

Two own rows of signoff/npp.toml cover cases 2 and 3 of the second review of
the plan (*Design review*, section "Second review"). Their benches ran in the
run above on the netlist of npp_dor4_1 extracted from the layout with its
wiring capacitance, and each figure is a percentage of the supply.

- keeper_held_one_npp_dor4_1 is the largest fall of X in an evaluation that
  starts from a held high Y, with every input at 0.5 V and 50 fF on Y, and it
  is run because a keeper gated by Y, as the plan first had it, is still off
  at that moment and lets a noisy input discharge X.
- hold_min_load_npp_dor4_1 is the larger move of a held Y, high over one 5 ns
  precharge phase and low over the next, with one minimum inverter input
  (nfet and pfet of 0.42/0.15) as its only load, and it is run because charge
  and leakage move a floating Y most when its load is smallest, while the
  locked hold row is measured only at the largest load.

The figures of both rows at every corner and temperature are listed below.

| Row                        | Corner       | Temperature (C) | Figure (%) | Limit (%)  |
|----------------------------|--------------|----------------:|-----------:|------------|
| keeper_held_one_npp_dor4_1 | tt_025C_1v80 |               0 |       0.71 | at most 10 |
| keeper_held_one_npp_dor4_1 | tt_025C_1v80 |              75 |       1.68 | at most 10 |
| keeper_held_one_npp_dor4_1 | ss_075C_1v80 |               0 |       0.37 | at most 10 |
| keeper_held_one_npp_dor4_1 | ss_075C_1v80 |              75 |       0.73 | at most 10 |
| keeper_held_one_npp_dor4_1 | ff_000C_1v80 |               0 |       2.08 | at most 10 |
| keeper_held_one_npp_dor4_1 | ff_000C_1v80 |              75 |       4.18 | at most 10 |
| hold_min_load_npp_dor4_1   | tt_025C_1v80 |              25 |       1.63 | at most 10 |
| hold_min_load_npp_dor4_1   | ss_075C_1v80 |              75 |       1.79 | at most 10 |
| hold_min_load_npp_dor4_1   | ff_000C_1v80 |               0 |       1.48 | at most 10 |

Both rows pass, at worst 4.18% at ff_000C_1v80 and 75 C and 1.79% at
ss_075C_1v80. Three further rows check that each bench reached the state it
names before the measured phase, and their worst figures are listed below. A
start figure above 100% means that Y stood slightly above the supply in the
last nanosecond of the precharge phase.

| Row                                 | State                                          | Worst (%) | Where             | Limit (%)   |
|-------------------------------------|------------------------------------------------|----------:|-------------------|-------------|
| keeper_held_one_start_npp_dor4_1    | Y is held high when the evaluation starts      |    100.54 | ss_075C_1v80, 0 C | at least 90 |
| hold_min_load_high_start_npp_dor4_1 | Y is high at the start of the first held phase |    99.999 | ss_075C_1v80      | at least 90 |
| hold_min_load_low_start_npp_dor4_1  | Y is low at the start of the second held phase |   0.00014 | ss_075C_1v80      | at most 10  |

The locked margin rows of npp_dor4_1 (hold_npp_dor4_1, keeper_npp_dor4_1 and
share_npp_dor4_1, for output hold, keeper noise margin and charge sharing)
are not run yet, because their benches come with step 4 of the order of work
(*nipipe architecture*, section 14). The locked keeper bench must start from
both held Y states, and the locked hold row must be measured at the smallest
real load as well as the largest.

## 4. Pictures

The pictures below are drawn by `make pictures` (nipipe/views/picture.py)
from build/gds/CELL.gds of a build whose shapes match those of the run in
section 3 on every layer. They show diffusion, tap, poly, licon, li1, mcon,
met1, nwell, the implants and the Vt layers with the kit's KLayout colours,
and the pin labels. Every picture is 400 pixels high.

In npp_dor4_1 the evaluation stack and the foot lie at the lower left under
lvtn, the precharge and keeper pfets at the upper middle under hvtp, and the
output stage with the keeper inverter at the right.

![npp_dor4_1](pictures/npp_dor4_1.png)

npp_clkinv_2 has its input pin A at the left edge and its output Y between
the two fingers.

![npp_clkinv_2](pictures/npp_clkinv_2.png)

npp_tap_1 has its p tap at the bottom and its n tap at the top.

![npp_tap_1](pictures/npp_tap_1.png)

The fill cells hold only the rails, the wells, the implants and the bulk
labels.

![npp_fill_1](pictures/npp_fill_1.png)
![npp_fill_2](pictures/npp_fill_2.png)

## 5. Status

In the run of section 3 the cells passed the drc, abutment, lvs, pex, lef and
original checks, and the logic, lock and faults checks passed as well. The
checks of that run and their results are listed below.

| Check    | Result | Items passed | Note from the run                                                                                         |
|----------|--------|-------------:|-----------------------------------------------------------------------------------------------------------|
| drc      | PASS   |       5 of 5 | Antenna rules are not run                                                                                 |
| abutment | PASS   |       1 of 1 | 55 junctions in 10 rows. Each cell meets itself and a sample of the others above and below                |
| lvs      | PASS   |     10 of 10 | npp_dor4_1 matches in 12 devices and 10 ports. The tap's ties to the wells are not judged in its own cell |
| pex      | PASS   |       5 of 5 | npp_dor4_1 has 7.455 fF of wiring                                                                         |
| lef      | PASS   |     15 of 15 | npp_dor4_1 is 5.52 by 4.08 um                                                                             |
| original | PASS   |       2 of 2 | Fill and tap cells hold no device and are not compared                                                    |
| logic    | PASS   |       7 of 7 | npp_dor4_1 was run with its configured precharge (!CLK)                                                   |
| lock     | PASS   |       2 of 2 |                                                                                                           |
| faults   | PASS   |       1 of 1 | keeper_from_y is caught by spec:keeper_held_one_npp_dor4_1                                                |
| liberty  | OPEN   |       0 of 1 | No corner has a Liberty file                                                                              |
| arcs     | OPEN   |       0 of 1 | No corner has a Liberty file                                                                              |
| spec     | OPEN   |      5 of 15 | The 5 own rows of npp_dor4_1 pass, and the 10 locked rows have no bench yet                               |
| routed   | OPEN   |       0 of 1 | cla8 is not placed and routed                                                                             |
| rebuilt  | N/A    |         none | No rebuilt view is listed                                                                                 |
| goals    | N/A    |         none | No goal has a bound                                                                                       |

The fault keeper_from_y gates the keeper by Y again in a patched copy of the
project, and signoff reported it as below.

    caught by spec:keeper_held_one_npp_dor4_1: 17.31178 % (at most 10) at ff_000C_1v80 temp=75; 6 values from 0.81333 to 17.312, 1 outside

The spec check also noted that the two load devices of the bench
hold_min_load_npp_dor4_1 are kit devices in no layout.

The Liberty views, the Verilog timing (specify blocks), the locked margin
benches and the routed cla8 block are not built yet. Each has its rows in
signoff/pending, and the library is not released while that file holds a row.
No delay, energy or leakage figure exists for any cell yet, because no cell
has been characterised. The foot of npp_dor4_1 is low-Vt and its output stage
is standard-threshold as drawn, and the delay and leakage of that choice are
still to be measured.
