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

The figures of this section come from one run of `signoff run
signoff/npp.toml` (signoff 1.6c), made in the repository root on 2026-12-20 at
commit 59b5959 on the cells then in build/gds. It took 13 s and ended with the
verdict line below.

    SIGNOFF OPEN npp (not signed off): 8 passed; open: routed, liberty, arcs, spec; not applicable: rebuilt, goals, faults

The drawn cells are listed below. The area is the figure CELL.area_um2 of that
run. The kit's nearest cell is from sky130_fd_sc_hd, with its area from the
SIZE of the kit's LEF, and the ratio is the npp area over the kit area. Pins
are given in the order of the `.subckt` line.

| Cell         | Function                                                          | Pins                                         | Sites | Width (um) | Area (um2) | Nearest kit cell          | Kit area (um2) | Ratio |
|--------------|-------------------------------------------------------------------|----------------------------------------------|------:|-----------:|-----------:|---------------------------|---------------:|------:|
| npp_clkinv_2 | Y = NOT A, clock inverter                                         | A, VGND, VNB, VPB, VPWR, Y                   |     4 |       1.84 |     7.5072 | sky130_fd_sc_hd__clkinv_2 |         5.0048 |  1.50 |
| npp_dor4_1   | Y = A1 OR A2 OR A3 OR A4 while CLK is high, held while CLK is low | A1, A2, A3, A4, CLK, VGND, VNB, VPB, VPWR, Y |    11 |       5.06 |     20.645 | sky130_fd_sc_hd__or4_1    |         7.5072 |  2.75 |
| npp_tap_1    | Ties VPB to VPWR and VNB to VGND                                  | VGND, VNB, VPB, VPWR                         |     2 |       0.92 |     3.7536 |                           |                |       |
| npp_fill_1   | Row fill, no devices                                              | VGND, VNB, VPB, VPWR                         |     1 |       0.46 |     1.8768 |                           |                |       |
| npp_fill_2   | Row fill, no devices                                              | VGND, VNB, VPB, VPWR                         |     2 |       0.92 |     3.7536 |                           |                |       |

npp_clkinv_2 is one nfet of W = 1.28 um and one pfet of W = 2.32 um (L = 0.15
um), each drawn as two fingers. It has the width of the kit's clkinv_2 (four
sites, 1.84 um), so its ratio of 1.50 is the ratio of the row heights, 4.08 um
against the kit's 2.72 um.

### 3.1 npp_dor4_1

The devices of npp_dor4_1 are listed below from its schematic,
cells/npp_dor4_1.spice.

| Device       | Type                        | W/L (um)  | Role                                                  |
|--------------|-----------------------------|-----------|-------------------------------------------------------|
| XMPC         | sky130_fd_pr__pfet_01v8_hvt | 0.64/0.15 | Precharge of X, gated by CLK                          |
| XMPK         | sky130_fd_pr__pfet_01v8_hvt | 0.64/0.15 | Keeper of X, gated by Y                               |
| XMN1 to XMN4 | sky130_fd_pr__nfet_01v8_lvt | 0.84/0.15 | Evaluation network, inputs A1 to A4, X to F           |
| XMNF         | sky130_fd_pr__nfet_01v8_lvt | 0.84/0.15 | Clocked foot, F to VGND                               |
| XMPO         | sky130_fd_pr__pfet_01v8     | 1.16/0.15 | Output pull-up, gated by X                            |
| XMNC         | sky130_fd_pr__nfet_01v8     | 0.64/0.15 | Clocked output nfet, Y to M, holds Y while CLK is low |
| XMNO         | sky130_fd_pr__nfet_01v8     | 0.64/0.15 | Output pull-down, gated by X, M to VGND               |

npp_dor4_1 is 2.75 times the area of sky130_fd_sc_hd__or4_1. Its row is 4.08
um high against the kit's 2.72 um, and it is 11 sites wide against the kit
cell's 6 sites (2.76 um). Beside the evaluation stack the cell holds a
clocked foot, a precharge pfet and a keeper pfet on X, and an output stage
with a clocked nfet in series with its pull-down, so the output n diffusion
carries three contacts (Y, M and VGND). The devices of three thresholds stand
in separate Vt regions. In the drawn cell the lvtn piece over the evaluation
stack and foot ends at x = 2.555 um, the hvtp piece over the precharge and
keeper spans x = 2.045 to 3.015 um, and the standard-threshold output stage
begins at x = 3.325 um, with its Y contact two sites past the VGND contact
of the foot. The rule table asks
for 0.18 um of Vt enclosure around a gate and 0.415 um from a gate edge to a
gate of another Vt across diffusion.

## 4. Pictures

The pictures below are drawn by `make pictures` (nipipe/views/picture.py)
from build/gds/CELL.gds of the build used in section 3. They show diffusion,
tap, poly, licon, li1, mcon, met1, nwell, the implants and the Vt layers with
the kit's KLayout colours, and the pin labels. Every picture is 400 pixels
high.

In npp_dor4_1 the evaluation stack and the foot lie at the lower left under
lvtn, the precharge and keeper pfets at the upper middle under hvtp, and the
output stage at the right.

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
original checks, and the logic and lock checks passed as well. The checks of
that run and their results are listed below.

| Check    | Result | Items passed | Note from the run                                                 |
|----------|--------|-------------:|-------------------------------------------------------------------|
| drc      | PASS   |       5 of 5 | Antenna rules are not run                                         |
| abutment | PASS   |       1 of 1 | Each cell meets itself and a sample of the others above and below |
| lvs      | PASS   |     10 of 10 | The tap's ties to the wells are not judged in its own cell        |
| pex      | PASS   |       5 of 5 |                                                                   |
| lef      | PASS   |     15 of 15 |                                                                   |
| original | PASS   |       2 of 2 | Fill and tap cells hold no device and are not compared            |
| logic    | PASS   |       7 of 7 | npp_dor4_1 was run with its configured precharge (!CLK)           |
| lock     | PASS   |       2 of 2 |                                                                   |
| liberty  | OPEN   |       0 of 1 | No corner has a Liberty file                                      |
| arcs     | OPEN   |       0 of 1 | No corner has a Liberty file                                      |
| spec     | OPEN   |      0 of 10 | No hold, keeper, charge-sharing or slow-clock bench exists        |
| routed   | OPEN   |       0 of 1 | cla8 is not placed and routed                                     |

The Liberty views, the Verilog timing (specify blocks), the margin benches and
the routed cla8 block are not built yet. Each has its rows in signoff/pending,
and the library is not released while that file holds a row. No delay, energy
or leakage figure exists for any cell yet, because no cell has been
characterised and no margin bench has been run. The foot of npp_dor4_1 is low-Vt and its output
stage is standard-threshold as drawn, and the delay and leakage of that
choice are still to be measured.
