# npp cell library

## 1. Library

npp is a library of SKY130 standard cells for the critical path of cla8, an
8-bit pipelined carry-lookahead adder in dual-threshold domino logic. Its
domino cells follow the modified domino gate of section II-B of the paper "A
Low Power High-Speed 8-Bit Pipelining CLA Design Using Dual Threshold Voltage
Domino Logic". The precharge and keeper pfets on the dynamic node X are
high-Vt, the evaluation network, the clocked foot and the output pull-down
stacks are low-Vt, and a clocked nfet in series with the output pull-down
holds Y while CLK is low. The cells
are drawn by nipipe with klayout.db from the schematics in cells/ and are
judged by the machine's `signoff` command. Eight cells are drawn so far.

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
CI=true bash .ci/run`, made on 2026-12-20 in a clean clone at commit fd5b798
on 6 of the 8 cores of the machine (*CI times*, section 1). The run built
every cell with `nipipe build`,
which also ran the own QA, characterised five cells with `nipipe char`, and
then judged the library with `signoff run signoff/npp.toml` (signoff 1.6c),
which ended with the verdict line below. The CI run exited with 0.

    SIGNOFF OPEN npp (not signed off): 12 passed; open: routed, spec; not applicable: goals

The drawn cells are listed below. The area is the figure CELL.area_um2 of that
run, except for npp_dor4_1, npp_dp_1 and npp_dg_1, whose output stage was
redrawn (section 3.8). Their area is that of their LEF as built by `nipipe
build` at commit 964a300. The kit's nearest cell is from sky130_fd_sc_hd, with its area from the
SIZE of the kit's LEF, and the ratio is the npp area over the kit area. Pins
are given in the order of the `.subckt` line.

| Cell          | Function                                                          | Pins                                         | Sites | Width (um) | Area (um2) | Nearest kit cell          | Kit area (um2) | Ratio |
|---------------|-------------------------------------------------------------------|----------------------------------------------|------:|-----------:|-----------:|---------------------------|---------------:|------:|
| npp_clkinv_2  | Y = NOT A, clock inverter                                         | A, VGND, VNB, VPB, VPWR, Y                   |     4 |       1.84 |     7.5072 | sky130_fd_sc_hd__clkinv_2 |         5.0048 |  1.50 |
| npp_dor4_1    | Y = A1 OR A2 OR A3 OR A4 while CLK is high, held while CLK is low | A1, A2, A3, A4, CLK, VGND, VNB, VPB, VPWR, Y |    17 |       7.82 |     31.906 | sky130_fd_sc_hd__or4_1    |         7.5072 |  4.25 |
| npp_dp_1      | Y = A.B + A_N.B_N while CLK is high, held while CLK is low        | A, A_N, B, B_N, CLK, VGND, VNB, VPB, VPWR, Y |    18 |       8.28 |     33.782 | sky130_fd_sc_hd__xnor2_1  |         8.7584 |  3.86 |
| npp_dg_1      | Y = A_N + B_N while CLK is high, held while CLK is low            | A_N, B_N, CLK, VGND, VNB, VPB, VPWR, Y       |    15 |       6.90 |     28.152 | sky130_fd_sc_hd__nand2_1  |         3.7536 |  7.50 |
| npp_tspcdff_1 | Q = D at the rising edge of CLK                                   | CLK, D, VGND, VNB, VPB, VPWR, Q              |    11 |       5.06 |    20.6448 | sky130_fd_sc_hd__dfxtp_1  |        20.0192 |  1.03 |
| npp_tap_1     | Ties VPB to VPWR and VNB to VGND                                  | VGND, VNB, VPB, VPWR                         |     2 |       0.92 |     3.7536 |                           |                |       |
| npp_fill_1    | Row fill, no devices                                              | VGND, VNB, VPB, VPWR                         |     1 |       0.46 |     1.8768 |                           |                |       |
| npp_fill_2    | Row fill, no devices                                              | VGND, VNB, VPB, VPWR                         |     2 |       0.92 |     3.7536 |                           |                |       |

npp_clkinv_2 is one nfet of W = 1.28 um and one pfet of W = 2.32 um (L = 0.15
um), each drawn as two fingers. It has the width of the kit's clkinv_2 (four
sites, 1.84 um), so its ratio of 1.50 is the ratio of the row heights, 4.08 um
against the kit's 2.72 um.

### 3.1 npp_dor4_1

The keeper of npp_dor4_1 is gated by K, the output of a static inverter on
X, so it conducts whenever X is high, also at the start of an evaluation that
follows a held high Y. The clocked foot joins X to the node F, and the inputs
join F to ground. An input that is on therefore keeps its channel at ground
in both phases, and its gate charge is drawn while its driver drives it. A
domino reader that evaluates during the precharge of its driver then neither
draws charge from the held Y nor couples the fall of its X into it (section
3.5, bench readhold_npp_dor4_1). With the foot above F, X shares its charge
with F in a false evaluation after an input has grounded F, which the
precharge and keeper pfets of 1.0 um keep within the share row. The foot has
two fingers and the pull-up four, so that a true evaluation raises Y within
the shortest CLK phase (section 3.6.2). The devices of npp_dor4_1 are listed
below from its schematic, cells/npp_dor4_1.spice.

| Device       | Type                        | W/L (um)  | Role                                                  |
|--------------|-----------------------------|-----------|-------------------------------------------------------|
| XMPC         | sky130_fd_pr__pfet_01v8_hvt | 1.0/0.15  | Precharge of X, gated by CLK                          |
| XMPK         | sky130_fd_pr__pfet_01v8_hvt | 1.0/0.15  | Keeper of X, gated by K                               |
| XMN1 to XMN4 | sky130_fd_pr__nfet_01v8_lvt | 0.74/0.15 | Evaluation network, inputs A1 to A4, F to VGND        |
| XMNF         | sky130_fd_pr__nfet_01v8_lvt | 1.48/0.15 | Clocked foot, X to F, two fingers of 0.74             |
| XMPO         | sky130_fd_pr__pfet_01v8     | 4.64/0.15 | Output pull-up, gated by X, four fingers of 1.16      |
| XMNC, XMNC2  | sky130_fd_pr__nfet_01v8_lvt | 0.84/0.15 | Clocked output nfets, Y to M and to M2, hold Y while CLK is low |
| XMNO, XMNO2  | sky130_fd_pr__nfet_01v8_lvt | 0.84/0.15 | Output pull-downs, gated by X, M and M2 to VGND       |
| XMCP         | sky130_fd_pr__pfet_01v8     | 1.0/1.2   | Capacitor on Y, source and drain on VPWR, body VPB    |
| XMCN         | sky130_fd_pr__nfet_01v8     | 0.42/1.2  | Capacitor on Y, source and drain on VGND, body VNB    |
| XMPI         | sky130_fd_pr__pfet_01v8     | 1.16/0.15 | Keeper inverter pull-up, gated by X, K to VPWR        |
| XMNI         | sky130_fd_pr__nfet_01v8     | 0.74/0.15 | Keeper inverter pull-down, gated by X, K to VGND      |

npp_dor4_1 is 4.25 times the area of sky130_fd_sc_hd__or4_1. Its row is 4.08
um high against the kit's 2.72 um, and it is 17 sites wide against the kit
cell's 6 sites (2.76 um). The evaluation strip reads F, VGND, F, VGND, F,
X and F, with the gates A1 to A4, CLK and CLK between the columns, so X is
the shared drain of the two foot fingers and the strip's only X column. The
F columns along the top of the strip are joined in li1, the last one below
the X contact, and each VGND column has its own li1 strap down to the rail.
Beside the evaluation stack the cell holds a precharge pfet and a keeper
pfet on X, an output stage with two pull-down stacks, each a clocked nfet in
series with an X nfet, two MOS capacitors on Y, and the keeper inverter. The
output n diffusion reads VGND, M, Y, M2 and VGND, with the X nfets next to
VGND and the clocked nfets next to Y. M and M2 have no contact, so their
gates stand at the poly space. The output p diffusion reads VPWR, Y, VPWR, Y
and VPWR under the four pull-up fingers. The two inner fingers stand over the
clocked nfets, whose lines carry CLK below a poly bar, fed in li1 from the
CLK pad, and X above it, and the outer X lines rise from the X run beside
them. The CLK pin drops to track 3 on the two li1 tracks after the strip. The
capacitors stand between the last VGND or VPWR column and a second rail
column, which the keeper inverter shares with its drain K. One poly gate of
l = 1.2 um crosses both diffusions, so the nfet capacitor and the pfet
capacitor have the same gate, contacted in the npc band and joined to Y in
li1. Because the capacitor gate cuts the poly line that joined the X gates,
the keeper inverter's X gate has its own poly contact on the X strap in
met1, and K returns to the keeper gate on met1. The devices of three
thresholds stand in separate Vt regions. One lvtn piece covers the
evaluation stack and foot and a second one the output stacks, the hvtp piece
covers the precharge and keeper, and the capacitors, the pull-up and the
keeper inverter are standard-threshold and lie under no Vt layer. The rule
table asks for 0.18 um of Vt enclosure around a gate and 0.415 um from a gate
edge to a gate of another Vt across diffusion, which the capacitor gate keeps
from the outer X nfets.

### 3.2 npp_dp_1 and npp_dg_1

npp_dp_1 and npp_dg_1 make the inverted P and G of each bit. They are drawn
by the same PCell as npp_dor4_1 and differ only in the evaluation strip and,
in npp_dg_1, the keeper inverter nfet. Both are positive-unate in every pin and hold no
inverter, because a domino gate can only raise Y while CLK is high. They
therefore take the complement rails from static inverters outside the cell,
and npp_dp_1 declares the legal input pairs (A ^ A_N) & (B ^ B_N) in
signoff/npp.toml. The devices that differ from npp_dor4_1 are listed below
from the schematics cells/npp_dp_1.spice and cells/npp_dg_1.spice. The
precharge, keeper and keeper inverter pull-up are those of npp_dor4_1, and so
is the rest of the output stage of both cells. npp_dg_1 also has the
four-finger pull-up. Their evaluation devices and foot fingers are 0.84 um,
because their inputs come from the operand registers and at most one domino
pin per net, and only npp_dor4_1, whose outputs carry up to 16 of its own
input pins, needs the narrower ones. npp_dp_1 discharges X through a foot
and two devices in series, so it has three foot fingers and six pull-up
fingers to raise Y within the shortest CLK phase (section 3.6.2).

| Cell     | Device       | Type                        | W/L (um)  | Role                                             |
|----------|--------------|-----------------------------|-----------|--------------------------------------------------|
| npp_dp_1 | XMN1, XMN2   | sky130_fd_pr__nfet_01v8_lvt | 0.84/0.15 | Stack A.B, F to P1 to VGND                       |
| npp_dp_1 | XMN3, XMN4   | sky130_fd_pr__nfet_01v8_lvt | 0.84/0.15 | Stack A_N.B_N, F to P2 to VGND                   |
| npp_dp_1 | XMNF         | sky130_fd_pr__nfet_01v8_lvt | 2.52/0.15 | Clocked foot, X to F, three fingers of 0.84      |
| npp_dp_1 | XMPO         | sky130_fd_pr__pfet_01v8     | 6.96/0.15 | Output pull-up, gated by X, six fingers of 1.16  |
| npp_dp_1 | XMCN         | sky130_fd_pr__nfet_01v8     | 0.64/1.2  | Capacitor on Y, source and drain on VGND         |
| npp_dg_1 | XMN1, XMN2   | sky130_fd_pr__nfet_01v8_lvt | 0.84/0.15 | Evaluation network, inputs A_N and B_N, F to VGND |
| npp_dg_1 | XMNF         | sky130_fd_pr__nfet_01v8_lvt | 1.68/0.15 | Clocked foot, X to F, two fingers of 0.84        |
| npp_dg_1 | XMNI         | sky130_fd_pr__nfet_01v8     | 0.84/0.15 | Keeper inverter pull-down                        |

The evaluation strip of npp_dp_1 reads F, P1, VGND, P2, F, X, F and X from
left to right, with the gates A, B, B_N, A_N and three CLK gates between the
columns. The stack nodes P1 and P2 have no contact, the F columns are joined
in li1, and VGND sits in the middle, so both stacks share one ground
contact. The second X column joins the first in li1 above the F contact
between them. The six pull-up fingers stand in one p diffusion that starts at
the precharge's VPWR column, which saves a site, and npp_dp_1 is 18 sites
wide.

The inverted G of bit i drives one input of every product term that holds
it, up to 8 inputs of the first OR plane for bit 0. One input of npp_dor4_1
takes 1.13 to 1.25 fF at ss_075C_1v80 in the Liberty of section 3.6, so the
G net carries up to about 10 fF of gates, plus its wire. npp_dg_1 was therefore the first
cell with a second pull-up finger, drawn over the clocked nfet in the column
next to the precharge pfets, and every domino cell has at least four since the output
stage was redrawn. Its keeper inverter nfet is 0.84 um, and with its
shorter evaluation strip it is 15 sites wide. The table below
gives the CLK to Y rise of the extracted npp_dg_1 of the earlier drawing,
without capacitors, with both fingers and with one finger removed from the
netlist. It was made by doc/studies/dg_drive.py on 2026-12-20 from the build
of the run in this section, with a 50 ps clock edge, A_N rising during
precharge after a low Y, and 50% delay and 20 to 80% slew.

| Corner       | Load (fF) | Two fingers, delay (ps) | Two fingers, slew (ps) | One finger, delay (ps) | One finger, slew (ps) |
|--------------|----------:|------------------------:|-----------------------:|-----------------------:|----------------------:|
| tt_025C_1v80 |         5 |                     103 |                     39 |                    120 |                    60 |
| tt_025C_1v80 |        10 |                     118 |                     55 |                    145 |                    93 |
| tt_025C_1v80 |        20 |                     144 |                     88 |                    194 |                   161 |
| tt_025C_1v80 |        40 |                     193 |                    154 |                    289 |                   300 |
| ss_075C_1v80 |         5 |                     129 |                     47 |                    148 |                    70 |
| ss_075C_1v80 |        10 |                     146 |                     65 |                    176 |                   105 |
| ss_075C_1v80 |        20 |                     176 |                    100 |                    230 |                   179 |
| ss_075C_1v80 |        40 |                     230 |                    172 |                    334 |                   330 |

At 20 fF the second finger takes 50 ps off the delay at tt_025C_1v80 and 54
ps at ss_075C_1v80, and it halves the slew that the OR plane sees. These are
study figures from two corners on the earlier drawing, with the inputs still
above the foot, and the delays of the library come from characterisation.

### 3.3 npp_tspcdff_1

npp_tspcdff_1 is a rising-edge true-single-phase-clock D flip-flop. A p latch
passes the complement of D to node A while CLK is low, node B is precharged
while CLK is low and evaluates from A while CLK is high, a third stage makes
QB from B, and a static inverter drives Q. All devices are
standard-threshold. The devices are listed below from the schematic,
cells/npp_tspcdff_1.spice.

| Device     | Type                    | W/L (um)  | Nets (drain, gate, source) | Role                                     |
|------------|-------------------------|-----------|----------------------------|------------------------------------------|
| XMP1, XMP2 | sky130_fd_pr__pfet_01v8 | 0.64/0.15 | N1 D VPWR, A CLK N1        | p latch pull-up, open while CLK is low   |
| XMN1       | sky130_fd_pr__nfet_01v8 | 0.42/0.15 | A D VGND                   | p latch pull-down                        |
| XMP3       | sky130_fd_pr__pfet_01v8 | 0.64/0.15 | B CLK VPWR                 | Precharge of B                           |
| XMN2, XMN3 | sky130_fd_pr__nfet_01v8 | 0.84/0.15 | B A N2, N2 CLK VGND        | Evaluation of B while CLK is high        |
| XMPB       | sky130_fd_pr__pfet_01v8 | 0.64/0.24 | B QB VPWR                  | Weak keeper of a high B                  |
| XMP4       | sky130_fd_pr__pfet_01v8 | 0.64/0.15 | QB B VPWR                  | Third stage pull-up                      |
| XMPX, XMPK | sky130_fd_pr__pfet_01v8 | 0.64/0.15 | N4 CLK VPWR, QB Q N4       | Third stage pull-up while CLK and Q low  |
| XMN4, XMNK | sky130_fd_pr__nfet_01v8 | 0.64/0.15 | QB CLK N3, QB Q N3         | Third stage pull-down while CLK or Q high |
| XMN5       | sky130_fd_pr__nfet_01v8 | 0.64/0.15 | N3 B VGND                  | Third stage pull-down from B             |
| XMP7       | sky130_fd_pr__pfet_01v8 | 0.84/0.15 | Q QB VPWR                  | Output inverter                          |
| XMN7       | sky130_fd_pr__nfet_01v8 | 0.64/0.15 | Q QB VGND                  | Output inverter                          |

Two additions to the basic nine-device flip-flop make it tolerate a slow
clock edge. The third stage computes QB = NOT (B AND (CLK OR Q)), so QB is
driven while CLK is low and the precharge of B at a slow falling edge cannot
discharge it. The weak keeper XMPB holds a high B while a slow falling CLK
opens the p latch and the foot still conducts. In a schematic run without the
keeper, a held 1 on B was lost at ff_000C_1v80 from a clock slew of 1.4 ns
(deck not kept). The clock slew that the extracted cell accepts is stated in
its Liberty as max_transition on CLK, and section 3.7 gives it with the
cell's clock to Q, setup and hold.

The cell is 11 sites wide (5.06 um). The p devices share two diffusions and
the n devices three. QB is carried on met1 in a spine at x = 3.8 um with runs
on tracks 2, 4, 6 and 9, which the LEF lists under OBS, and every other net is
on li1 and poly.

### 3.4 Own QA

The own QA checks what `signoff` does not judge, and `nipipe build` runs it on
every cell. The template check reads build/gds/CELL.gds and holds the
prBoundary to the site height and to a whole number of site widths, the
areaid.standardc cover to the prBoundary, the nwell, nsdm, psdm and npc
pieces to their full-width bands, and each lvtn and hvtp piece to its band in
y and, in x, to the side edge or at least the Vt inset inside it, with lvtn
and hvtp at least the Vt spacing apart. The pin check reads lef/CELL.lef and
finds, for every signal pin, the points of the track grid where an mcon lies
inside the pin's li1 and its met1 pad, in one of its two orientations, keeps
the met1 spacing from the rails, from the OBS met1 and from every pad that
another pin could place. A pin passes with two such points that are not on
adjacent tracks at the same x. Both checks take every number from the rule
table and compare lengths in whole database units of 0.001 um.

The access points of the drawn cells are listed below, with x in um and the
met1 track number k in parentheses.

| Cell          | Pin             | Access points                                    |
|---------------|-----------------|--------------------------------------------------|
| npp_clkinv_2  | A               | x = 0.23, k = 2 to 9                             |
| npp_clkinv_2  | Y               | x = 1.15, k = 1 to 10                            |
| npp_dor4_1    | A1, A2, A3, A4  | two each, at x = 0.23 to 2.07 on k = 4 and 6     |
| npp_dor4_1    | CLK             | x = 2.99, k = 1, 2, 3                            |
| npp_dor4_1    | Y               | x = 3.45, k = 1, 2, 3 and x = 3.91, k = 8, 9     |
| npp_dp_1      | A, B, B_N, A_N  | two each, at x = 0.23 to 2.07 on k = 4 and 6     |
| npp_dp_1      | CLK, Y          | as npp_dor4_1                                    |
| npp_dg_1      | A_N, B_N        | two each, at x = 0.23 to 1.15 on k = 4 and 6     |
| npp_dg_1      | CLK             | x = 2.07, k = 1, 2, 3                            |
| npp_dg_1      | Y               | x = 2.53, k = 1, 2, 3 and x = 2.99, k = 8, 9     |
| npp_tspcdff_1 | D               | six points at x = 0.23 and 0.69                  |
| npp_tspcdff_1 | CLK             | (2.99, 5), (2.99, 7) and (3.45, 7)               |
| npp_tspcdff_1 | Q               | x = 4.83, k = 1 to 9                             |

The first drawing of npp_dor4_1 failed the pin check. Its CLK pin had points
on tracks 2 and 3 only, because the met1 strap of X on track 5 blocks track 4,
so the CLK pin now reaches down to track 1. Every input pin of the domino
cells has exactly two points on one track, so any met1 added beside them would
take a pin below the limit.

tests/test_qa_openroad.py compares the pin check with the pin access of
OpenROAD (`pin_access` of its detailed router) on the LEF of npp_clkinv_2 and
npp_dor4_1, placed alone on tracks made from the rule table. The on-grid
points of both agree for every pin. OpenROAD also adds off-grid points, which
are not compared. Two hand-written LEF cases give a different answer, and the
tests stay in as expected failures. OpenROAD still reaches a pin whose li1 is
5 nm off a track, because its via brings its own li1 over the gap, and it
judges each pin alone, so it keeps points whose pads are 0.11 um from a pad
that another pin could place.

### 3.5 Margins

The margins of the domino cells are measured by plain ngspice decks in
benches/, one per row and cell, which `signoff` runs on the extracted
netlists at every corner and judges by the locked rows of the specification
(*nipipe architecture*, section 6) and by the project's own rows. The keeper
rows also run at 0 C and 75 C at each corner. Every clock and input edge of
the hold, keeper and share decks has the fastest slew of the Liberty tables,
10 ps from 20% to 80%. The benches are listed below.

| Bench          | Copies of the cell                                                                     | Figure                                                                                                  |
|----------------|----------------------------------------------------------------------------------------|---------------------------------------------------------------------------------------------------------|
| hold_CELL      | Two, one at the largest Liberty load of any corner and one at one minimum inverter input | Largest move of a held Y, up or down from its level at the falling CLK edge, over one 5 ns precharge, held high and then held low |
| keeper_CELL    | Two, evaluating after a held high and a held low Y (four for npp_dp_1, one pair for each choice of rails held at the supply) | Highest DC level on the evaluation inputs at which X stays within 10% of the supply through one 5 ns evaluation, found by sixteen halvings of 0 V to the supply (27 uV) |
| share_CELL     | One per input move, 16 for npp_dp_1 and npp_dg_1 and 31 for npp_dor4_1, at the smallest Liberty load | Largest fall of X from the middle of the precharge to the end of a false evaluation, each move ending as CLK starts to rise |
| settle_npp_dor4_1 | One, loaded as the heaviest domino output of the routed cla8, with CLK and the readers' phase from two npp_clkinv_2 at 1.0 ns | Largest distance of Y from ground from the falling CLK to the next rising CLK, after a false evaluation that follows a held 1 (low_pct), and of Y from the supply after a true evaluation that follows a held 0 (high_pct) |
| settle_npp_dp_1 | One, loaded as the heaviest npp_dp_1 output of the routed cla8, with the clocks of settle_npp_dor4_1 | Largest distance of Y from the supply from the falling CLK to the next rising CLK, after a true evaluation that follows a held 0 |
| rise_CELL (npp_dor4_1, npp_dp_1) | One, at the max_capacitance, min_pulse_width_high and CLK max_transition of the ss_075C_1v80 Liberty, run at that corner only | The same distance from the supply after a true evaluation that follows a held 0 |
| limits_CELL (npp_dor4_1, npp_dp_1, npp_dg_1) | One, at the three limits of the ss_075C_1v80 Liberty, with CLK from npp_clkinv_2 and four pass stages of npp_dor4_1 on Y (section 3.6.2), run at that corner only | Largest distance of Y from the supply after a true evaluation that follows a held 0 (high_pct), and from ground after a false one that follows a held 1 on the supply (low_pct), up to the next rising CLK |
| readhold_npp_dor4_1 | One, read by six npp_dor4_1 of the other phase on 17 pins, with the clocks of the settle bench | Largest distance of a held Y from its rail from the falling CLK to the next rising CLK, while the readers evaluate true, held high and held low |

The largest Liberty loads are 93.4, 95.8 and 98.2 fF for npp_dor4_1, npp_dp_1
and npp_dg_1 (the last load index at ff_000C_1v80), and the smallest are
0.471, 0.376 and 0.475 fF (the first at ss_075C_1v80), in the Liberty of
commit e369666. The margin figures below that name an earlier run were made
on an earlier drawing at the loads of its own Liberty. The settle bench of
npp_dor4_1 loads Y with four pass stages of the other phase (16 input pins)
and 13.2 fF of wire, as dom_y2_6 is loaded in the routed cla8 of `nipipe
block cla8 --util 0.70` at 4d1cbd7, and that of npp_dp_1 loads Y as dom_np_6
is loaded in the route at 36d2276, with ten input pins of npp_dor4_1 and
10.6 fF of wire. Their writers evaluate false, true and false (npp_dor4_1) or
false and true (npp_dp_1), so the true evaluation follows a held 0. The rise
decks hold Y low through a long false evaluation before the measured pulse,
and move the data 300 ps before CLK rises. The limits decks evaluate false,
true, true and false, with the second and fourth pulses short. Their load is
max_capacitance, made of the four readers and a wire, and their clock
inverter's load and input pulses are written by benches/limits_cal.py, which
repeats `signoff sim` until the CLK rise stands within 3 ps under the CLK
max_transition and both short pulses within 2 ps over min_pulse_width_high.
The own rows limits_slew_CELL and limits_pulse_CELL hold the benches in
those windows. The readhold bench loads Y as dom_y2_8 is loaded in the
route at 4d1cbd7, the output with 16 reader pins and the least wire (9.9 fF): five pass
stages, one with four inputs on Y and four with three, and a sixth reader
with one pin more. Y is held high while every reader evaluates true through
it, and held low while the readers evaluate true through their other input.
Each hold begins on the rail, after a second evaluation to the same value.
The share decks are written by benches/share.py, whose header in each deck
gives the reason for its moves. The foot joins X to F at the start of every
evaluation, so a false evaluation after an input has grounded F shares the
charge of X with F, and in npp_dp_1 also with the middle node of a stack
whose upper device is on. The inputs that fall just before CLK rises pull F
below ground and add to the share.

The figures of every domino margin row are listed below, from `signoff run
signoff/npp.toml` on the tree of commit e369666, in which every spec row
passed (44 of 44). Each is the value at the corner named, with the keeper
rows at 0 C and 75 C. The rise and limits rows run at ss_075C_1v80 only. The
hold, share, settle, rise, limits and readhold figures are percentages of
the supply.

| Row                      | Temperature (C) | Limit          | tt_025C_1v80 | ss_075C_1v80 | ff_000C_1v80 | Result |
|--------------------------|-----------------|----------------|-------------:|-------------:|-------------:|--------|
| hold_npp_dor4_1          | of the corner   | at most 10 %   |         7.38 |         7.49 |         7.34 | met    |
| hold_npp_dp_1            | of the corner   | at most 10 %   |         7.16 |         7.26 |         7.17 | met    |
| hold_npp_dg_1            | of the corner   | at most 10 %   |         7.39 |         7.50 |         7.35 | met    |
| keeper_npp_dor4_1        | 0               | at least 0.5 V |        0.711 |        0.772 |        0.645 | met    |
| keeper_npp_dor4_1        | 75              | at least 0.5 V |        0.682 |        0.741 |        0.615 | met    |
| keeper_npp_dp_1          | 0               | at least 0.5 V |        0.758 |        0.816 |        0.693 | met    |
| keeper_npp_dp_1          | 75              | at least 0.5 V |        0.737 |        0.794 |        0.671 | met    |
| keeper_npp_dg_1          | 0               | at least 0.5 V |        0.750 |        0.809 |        0.685 | met    |
| keeper_npp_dg_1          | 75              | at least 0.5 V |        0.727 |        0.784 |        0.661 | met    |
| share_npp_dor4_1         | of the corner   | at most 10 %   |         8.03 |         8.53 |         7.64 | met    |
| share_npp_dp_1           | of the corner   | at most 10 %   |         7.17 |         7.06 |         7.16 | met    |
| share_npp_dg_1           | of the corner   | at most 10 %   |         5.02 |         5.15 |         4.77 | met    |
| settle_npp_dor4_1        | of the corner   | at most 10 %   |         5.98 |         5.85 |         6.42 | met    |
| settle_high_npp_dor4_1   | of the corner   | at most 10 %   |         3.34 |         3.22 |         3.23 | met    |
| settle_high_npp_dp_1     | of the corner   | at most 10 %   |         4.09 |         4.16 |         3.66 | met    |
| rise_npp_dor4_1          | of the corner   | at most 10 %   |              |         6.43 |              | met    |
| rise_npp_dp_1            | of the corner   | at most 10 %   |              |         6.11 |              | met    |
| limits_high_npp_dor4_1   | of the corner   | at most 10 %   |              |         8.11 |              | met    |
| limits_low_npp_dor4_1    | of the corner   | at most 10 %   |              |         9.52 |              | met    |
| limits_high_npp_dp_1     | of the corner   | at most 10 %   |              |         9.26 |              | met    |
| limits_low_npp_dp_1      | of the corner   | at most 10 %   |              |         7.68 |              | met    |
| limits_high_npp_dg_1     | of the corner   | at most 10 %   |              |         5.36 |              | met    |
| limits_low_npp_dg_1      | of the corner   | at most 10 %   |              |         9.48 |              | met    |
| readhold_high_npp_dor4_1 | of the corner   | at most 10 %   |         3.99 |         3.87 |         3.72 | met    |
| readhold_low_npp_dor4_1  | of the corner   | at most 10 %   |         1.95 |         1.94 |         1.95 | met    |

Every margin row passes at every corner and temperature. The least keeper
margin is 0.615 V, npp_dor4_1 at ff_000C_1v80 and 75 C, where the lvt stack
leaks most, with the keeper of 1.0 um. The share rows carry the charge that
X gives F through the foot in a false evaluation, and the precharge and
keeper pfets of 1.0 um hold npp_dor4_1 at 8.53% at ss_075C_1v80, against
7.70% before the output stage was redrawn. The first drawing with the inputs below the foot, with pfets of
0.64 um and evaluation devices of 0.84 um, gave 11.1% in `signoff sim` and
was not kept. In the settle bench at ss_075C_1v80, Y moves to 5.85% of the
supply from ground in the precharge after the false evaluation, and stays
within 3.22% of the supply after the true one. On the cells before the
four-finger pull-up, two feet and low-Vt stacks, the same benches at
ss_075C_1v80 left Y 21.3% (npp_dor4_1) and 29.6% (npp_dp_1) below the supply
after the true evaluation, and 45.8% and 64.7% in the rise decks at the
limits of their Liberty (signoff sim on the cells of 36d2276). The rise rows
run with straight CLK ramps and a capacitor on Y, which are kinder than the
clock inverter and readers with which the limits are found (section 3.6.2),
so they stand well inside their limit. The limits rows stand closest to it,
at up to 9.52%, because their decks run in that use at the limits. In the
readhold bench, the held high Y of the cells before the inputs moved below
the foot fell by 17.5% at ss_075C_1v80 (22.5% at ff_000C_1v80) and the held
low rose to 11.4% below ground at ff_000C_1v80, against 3.87% and 1.95% now.

The largest hold move is a held low Y at one minimum inverter input, pushed
below ground when CLK falls, 7.3% to 7.5% of the supply at ss_075C_1v80 in
the sweep of section 3.8. The move towards the other rail,
the one that could turn a held value, is judged by the own rows
hold_toward_CELL and stays at 3.03% or less, and the states the benches start from are
checked by the own rows hold_high_start_CELL, hold_low_start_CELL,
keeper_held_high_CELL and keeper_held_low_CELL, which all pass. Section 3.8
gives the output stage, the sweep that chose it and both moves at each load.

On the earlier drawing the hold rows failed for all three cells, with a held
low Y pushed to -0.30 V by the clocked nfet's channel charge and overlap. The
move depends on the clock edge, as the table below shows for that drawing.
It was made by doc/studies/hold_slew.py at commit fd5b798 through `signoff
sim` on the extracted netlists, with the slew of every edge of the hold decks
set as given (20% to 80%), and it was not run again on the redrawn cells.

| Cell       | Corner       | 10 ps | 40 ps | 120 ps | 300 ps | 600 ps |
|------------|--------------|------:|------:|-------:|-------:|-------:|
| npp_dor4_1 | tt_025C_1v80 | 16.20 | 10.89 |   8.05 |   6.78 |   6.15 |
| npp_dor4_1 | ss_075C_1v80 | 16.47 | 11.60 |   8.35 |   6.85 |   6.14 |
| npp_dor4_1 | ff_000C_1v80 | 15.99 | 10.40 |   7.88 |   6.76 |   6.19 |
| npp_dp_1   | tt_025C_1v80 | 16.34 | 11.25 |   8.40 |   7.14 |   6.50 |
| npp_dp_1   | ss_075C_1v80 | 16.53 | 11.94 |   8.69 |   7.19 |   6.47 |
| npp_dp_1   | ff_000C_1v80 | 16.15 | 10.82 |   8.30 |   7.18 |   6.60 |
| npp_dg_1   | tt_025C_1v80 | 16.65 | 10.67 |   8.36 |   8.42 |   7.27 |
| npp_dg_1   | ss_075C_1v80 | 17.00 | 11.28 |   8.10 |   8.04 |   7.50 |
| npp_dg_1   | ff_000C_1v80 | 16.44 | 10.31 |   8.99 |   8.83 |   7.24 |

On that drawing the rows passed from a clock slew of 120 ps, but the Liberty
tables reach down to 10 ps and the bench is run there. From 120 ps on, the largest move is a
held high Y pushed above the supply when X precharges, through the gate
overlap of the output pull-up, which is why npp_dg_1 with its two pull-up
fingers reads highest there. A repair was tried on the schematic only, in a
copy of the project by the same study: a pfet capacitor on Y (gate on Y,
source, drain and body on VPWR, w=1.16 l=0.5) took hold_npp_dor4_1 at 10 ps
from 18.91%, 20.09% and 18.01% to 6.66%, 6.76% and 6.61% at tt, ss and ff,
and slowed CLK to Y rise at 5 fF by 20.8, 23.4 and 19.8 ps (20% to 24%). That
trial led to the drawn capacitors of section 3.8, and the change of the
output stage is recorded in *Design review*, sections "Findings of the margin
benches" and "Review of the output stage".

The hold bench also shows a dip of Y that no row measures. A Y held high
that enters a true evaluation falls while X is still high, because the
clocked nfets conduct at once and X needs the foot and the stack to
discharge. With one minimum inverter input, Y fell to 0.44 V and stayed
below half the supply for 146 ps at ss_075C_1v80 in the run of the picture
below (at 1 ns, with the bench's 10 ps clock edge), and fell to 1.54 V at the
largest load, read from the waveforms of that run. With the 40 ps clock edge
of the sweep the lowest level is given in section 3.8. Whether a reader of
such a Y in cla8 can take the dip for a value depends on its phase and its
clock skew, and that is not checked yet.

The hold and keeper benches of npp_dor4_1 at ss_075C_1v80 are drawn below by
`make margin-plots` (doc/studies/margin_plots.py) at commit c3a53ae. The
generator reruns the deck that `signoff sim` wrote, with probes added, and
checks that its figures equal those of signoff. The hold picture shades the
two held phases. The keeper picture shows the 75 C run at the level the
search found, 0.745 V, where X of both copies stays above 90.07% of the
supply, and at 50 mV above it, where X falls to 81.6%.

![hold_npp_dor4_1](pictures/hold_npp_dor4_1.png)

![keeper_npp_dor4_1](pictures/keeper_npp_dor4_1.png)

The keeper costs delay, because it fights the evaluation until X falls past
the keeper inverter's threshold. The table below gives CLK to Y and A1 to Y
(rising Y, 50% points, 40 ps input slew) of the extracted npp_dor4_1 of the
earlier drawing, before the output stage was redrawn, with the keeper and
with the keeper pfet removed from a copy of the netlist, from
doc/studies/keeper_cost.py at commit fd5b798. It was not run again on the
redrawn cell. The removal also takes away the
keeper's drain capacitance on X and its gate on K.

| Corner       | Load (fF) | Arc      | With keeper (ps) | Without (ps) | Cost (ps) | Cost (%) |
|--------------|----------:|----------|-----------------:|-------------:|----------:|---------:|
| tt_025C_1v80 |         5 | CLK to Y |            123.0 |        108.8 |      14.2 |     13.0 |
| tt_025C_1v80 |         5 | A1 to Y  |            116.8 |        103.2 |      13.6 |     13.2 |
| tt_025C_1v80 |        20 | CLK to Y |            196.9 |        182.2 |      14.7 |      8.0 |
| tt_025C_1v80 |        20 | A1 to Y  |            190.7 |        176.5 |      14.2 |      8.0 |
| ss_075C_1v80 |         5 | CLK to Y |            151.7 |        132.4 |      19.3 |     14.6 |
| ss_075C_1v80 |         5 | A1 to Y  |            142.4 |        124.0 |      18.4 |     14.8 |
| ss_075C_1v80 |        20 | CLK to Y |            234.2 |        214.0 |      20.2 |      9.4 |
| ss_075C_1v80 |        20 | A1 to Y  |            224.8 |        205.6 |      19.3 |      9.4 |
| ff_000C_1v80 |         5 | CLK to Y |            104.5 |         93.3 |      11.2 |     12.0 |
| ff_000C_1v80 |         5 | A1 to Y  |            100.3 |         89.6 |      10.7 |     12.0 |
| ff_000C_1v80 |        20 | CLK to Y |            175.0 |        163.6 |      11.4 |      7.0 |
| ff_000C_1v80 |        20 | A1 to Y  |            170.9 |        159.8 |      11.1 |      6.9 |

The evaluation wins at every corner with the keeper as drawn then. At
ss_075C_1v80 the keeper of 0.64 um added 19 to 20 ps, and the CLK to Y delay
with it matched the Liberty of that drawing within 1.5 ps at 5 fF. The keeper
is now 1.0 um, sized with the precharge pfet for the share row, and the cost
was not measured again. It is sized for those margins and not for the
planted faults. The fault weak_keeper (w=0.42 l=0.5, about a fifth of the
drawn keeper's current at a gate drive of 1.8 V and 0.18 V across it, tt)
takes keeper_npp_dor4_1 to 0.5001 V at ff_000C_1v80 and 75 C with the
bench's load of 91.9 fF (`signoff sim` on a patched copy of 94787a5),
against 0.615 V for the drawn keeper, so it meets
the row and is not caught (npp:faults:weak_keeper, section 5). The row falls
by only 0.115 V for the weaker keeper, because with the inputs below the foot
the threshold of the lvt evaluation devices sets most of it and their
current rises steeply with the input level. No sizing that takes the fault
under the bar without weakening the drawn cell or enlarging the fault was
found, and the drawing is unchanged. The fault keeper_from_y, a keeper gated
by Y, gives 0.495 V at the same point and is caught (section 5).

Each bench has one figure compared with a second simulation in
tests/test_margins.py at tt_025C_1v80, within 10%, and a doubled or halved
figure fails the comparison. The values below are from a run of the test's
comparison at commit c3a53ae. The keeper level of npp_dor4_1 (0.715 V at 0
C, 0.686 V at 75 C) is set against the DC balance of the keeper and the
stack with X held at 90% of the supply (0.722 V and 0.692 V). The hold move
of npp_dor4_1 (7.61%) is set against a held state from an operating point
and one clock fall (7.63%), whose largest move is a held low Y at one
minimum inverter input (137 mV). At 5 ns the move is the charge injected at
the clock edge, and leakage moved Y back by only about 17 mV over the phase
on an earlier drawing, so an estimate of leakage current over capacitance
would not test it. The worst false move of npp_dp_1 (8.19%), B and B_N
flipping with A low and A_N high after a true evaluation through A_N and B_N
has grounded F and P2, is set against a second deck that reaches the same
state after a 1 ns precharge (8.20%).

The locked row slowclock_npp_tspcdff_1 stores 32 random bits (seed 1) in
npp_tspcdff_1 at a 100 MHz clock with a slew of 600 ps and 5 fF on Q, and
counts the cycles in which Q crosses half the supply between the end of one
rising clock ramp plus 1 ns and the start of the next. Each bit reaches D in
the middle of the high phase before the edge that stores it, which is where a
slow falling edge can lose a stored 0. The deck is written by
benches/slowclock.py. In the CI run it gave 0 errors at tt_025C_1v80,
ss_075C_1v80 and ff_000C_1v80, against a limit of 0.

`nipipe margin CELL` shows what `signoff sim` prints for each bench of the
cell at each corner.

### 3.6 Timing, energy and leakage

npp_clkinv_2, npp_dor4_1, npp_dp_1 and npp_dg_1 are characterised by `nipipe
char` at tt_025C_1v80, ss_075C_1v80 and ff_000C_1v80 on the netlists that
`signoff extract` wrote. The figures of this section are those of lib/ and
cells/*.v as written by `make lib` at commit 16f47a3 and committed at 24cb130,
on the netlists of the cells with low-Vt output stacks (sections 3.1 and
3.8), and the rebuilt check of a later CI run is given in *CI times*,
section 1. The Liberty of e369666 changed the limits of section 3.6.2,
the load indices of the domino cells, which follow max_capacitance, and the
entries at them, and moved eight constraint entries by 2 to 3 ps and two by
279 and 275 ps (section 3.6.1). doc/studies/kit_compare.py gives the same
delays on it as in the table below.

Every input is a straight ramp. A slew is the 20 to 80% time and a delay runs
from 50% to 50%, as the Liberty header states. The tables are 5 by 5, over
input slews of 10, 40, 120, 300 and 600 ps and loads of 1, 4, 12, 35 and 100%
of the output's max_capacitance. For npp_clkinv_2, max_capacitance is the
load at which the slower output edge reaches a transition of 600 ps at an
input slew of 600 ps, and 600 ps is also the max_transition of Y. A domino Y
takes the smaller of that load and the load at which both evaluations still
settle in the shortest CLK phase (section 3.6.2), and at every corner the
second is the smaller, by more than a factor of two. The table below gives
max_capacitance with the input capacitance at tt_025C_1v80 (charge over
swing, the larger of rise and fall).

| Cell         | max_capacitance tt / ss / ff (fF) | Input capacitance at tt (fF)                  |
|--------------|-----------------------------------|-----------------------------------------------|
| npp_clkinv_2 | 164.1 / 149.7 / 170.2             | A 5.70                                        |
| npp_dor4_1   | 72.2 / 47.1 / 93.4                | A1 1.14, A2 1.24, A3 1.16, A4 1.27, CLK 5.15  |
| npp_dp_1     | 69.2 / 37.6 / 95.8                | A 1.14, A_N 1.39, B 1.39, B_N 1.32, CLK 5.97  |
| npp_dg_1     | 72.9 / 47.5 / 98.2                | A_N 1.26, B_N 1.38, CLK 5.24                  |

The domino cells are latches enabled by CLK with data_in equal to the
function. CLK to Y rises from the slowest state in which the function is true,
with Y held low. CLK to Y falls from the slowest state in which it is false,
after an evaluation of the rising state has raised Y and a precharge has
moved the data, so the foot and stack nodes stand as they do in use. Each data
pin rises to Y during evaluation from the slowest side state in which it
controls the output. The slowest states are found at 120 ps and 5 fF, and the
pick of the larger of two delays is tested in both orders in
tests/test_char.py. Every domino cell is positive-unate, so raising one more
input can only add a path from F to ground. The slowest true state is
therefore sought only among the least true states, those whose high inputs
hold no smaller true state (the four one-hot states of npp_dor4_1, both true
states of npp_dp_1).

The constraints are 2 by 2 tables over clock and data slews of 40 and 300 ps,
with 2 fF on Y, the load of signoff's logic check. A falling input must come
before CLK rises (setup_rising) and may leave only after the evaluation has
taken it (hold_rising). A rising input must come early enough before CLK falls
to raise Y on time (setup_falling) and may come after it only so late that Y
stays low (hold_falling). Where Y must move, a point works while Y crosses
50% no more than 1% later than with the data edge far away and stays within 5%
of its rail once settled. Where Y must hold, a point works while the peak of Y
is at most 5% of the supply. The peak is a level above ground, not a move from
the level below ground to which the falling CLK first takes Y.

Each point is found by bisection until its bracket is at most 2 ps wide,
the search resolution, with at most sixteen transients. The first data pin
of a cell starts from a bracket about an estimate made from the delay
tables. Each later pin starts from a bracket of 2 ps about the crossing of
the pin before it at the same point, moved by the difference of the two pins
at the first point of the table. A bracket that holds no crossing is moved
toward it, doubling its width each time, but never more than the width of
the estimate's bracket past either of its ends. The working end is then moved
at least 0.5 ps further and rounded up to a whole picosecond, so a stated
constraint lies 0.5 to 3.5 ps above the crossing that the search found.
Without that guard a second simulation with other time steps put one setup
of npp_tspcdff_1 0.003 ps on the failing side. The reference run of
setup_rising and of hold_rising, with the data edge far away, depends on the
clock slew alone and is made once for both data slews.

Until commit 7485c21 each point was a search of six transients that
alternated bisection with steps along the figure, and the working end of its
last bracket was stated. In that characteriser's run on the netlists of
commit 64ec03f (tests/cases/char_before as committed before 7cb3f43) those
brackets were 11.9 ps wide in the median and up to 59.4 ps. That run has no
npp_dor4_1 at ss_075C_1v80, so 464 of the constraint entries of the five
cells could be set beside it. Counted from its Liberty and from lib/ of that time, 316 were then lower, by
up to 49 ps, 54 higher by 1 or 2 ps, one higher by 3 ps and 93 unchanged,
and every new bracket met the earlier one within the search resolution.

A search finds one crossing of its bracket, not the highest. On the earlier
drawing of the output stage, setup_rising of npp_dp_1 at tt_025C_1v80 with a
300 ps clock edge and a 40 ps data edge worked with the data falling 100 to
145 ps after CLK, was pushed out by just over 1% from 50 to 95 ps and worked
again from 45 ps (a sweep of 5 ps steps in a scratch run, not kept). Both
the search of 7485c21 and the present one stopped in the lower range there,
so the four entries of that point were about 100 ps more optimistic than the
push-out criterion allows. npp_dor4_1 had the same lower range at that
point. Both searches found its upper crossing, and a trial that seeded the
first pin from the delay-table estimates found the lower one instead. With
the inputs below the foot, X begins to fall as soon as CLK rises over an
input still high, and the Liberty of e369666 states -214, -214, -206 and
-206 ps at that point for A, A_N, B and B_N of npp_dp_1 and 7 ps for A1 of
npp_dor4_1. No sweep for a working range below those crossings was run on
these cells. The weakness is a listed miss
(tests/test_char.py::test_search_finds_the_top_crossing_above_a_working_pocket).

In npp_dp_1 a pin
switches with its complement, so in the states where it does not control the
output a flip during evaluation discharges X at any time. Its hold
constraints therefore carry the `when` of the state in which it controls, and
the pairs must move only while CLK is low.

Energy is given per output transition as the supply energy less leakage and
half the load's CV^2, so a falling output has a negative entry and rise plus
fall is the energy of a cycle less CV^2. CLK carries its own energy twice,
when the function is true and when it is false, with the output already at its
value, so the precharge of a discharged X is charged to CLK. Each is the
rise and fall of CLK at the table's slew in a second cycle, after one cycle
with 40 ps edges from the operating point of the precharge, so that the
measured cycle finds the nodes as the state leaves them. These CLK pin
energies of the three domino cells are those of lib/ as written by `nipipe
char npp_dor4_1 npp_dp_1 npp_dg_1` and committed at 5a723fa; the other
figures of the Liberty did not change in that run. With the function false,
F then stays charged, and rise plus fall is 0.74 to 1.01 fJ at 10 ps over
the three cells and corners (the rise returns 7.65 fJ to the supply and the
fall takes 8.43 fJ, npp_dor4_1 at ss_075C_1v80). From the third slew of the
table on the pair sums below zero, down to -0.94 fJ, because the measured
rise follows the prepared 40 ps fall, which pushes the floating low Y
further below ground than a slower measured fall does (-96 mV against
-42 mV at 600 ps, and -125 mV at 10 ps, npp_dor4_1 at ss_075C_1v80 in a
scratch deck, not kept), and the rise returns that charge. The charge that
the first false evaluation after a true one gives F through the foot, about
6.3 fJ for npp_dor4_1 at ss_075C_1v80 (the first cycle less the measured
one in tests/test_char_figures.py at 5a723fa), is a cost of the data
transition that made the function false, and is not in the Liberty
(lib:data_pin_energy, section 5). That test sets the figure with the
function false beside a deck of its own (-7.61 and 8.40 fJ against -7.65
and 8.43 fJ), and signoff's arcs item passes every energy item in the run
of section 5. Leakage is the supply power at the
DC operating point of each state, with X held high except where CLK is high
and the function is true.

The delays in picoseconds at one middle point, an input slew of 120 ps and a
load of 5 fF, are set beside the kit's nearest cell below, from
doc/studies/kit_compare.py run on the Liberty of commit 24cb130. The kit's
sequential-free cells have no clock arc, so that column is empty for the
clock rows.

| Cell | Arc | Edge | nipipe | Kit cell | Kit arc | Kit |
|---|---|---|---:|---|---|---:|
| npp_clkinv_2 | A to Y | rise | 58.5 | clkinv_2 | A to output | 70.6 |
| npp_clkinv_2 | A to Y | fall | 45.8 | clkinv_2 | A to output | 66.7 |
| npp_dor4_1 | CLK to Y | rise | 163.1 | or4_1 | none | none |
| npp_dor4_1 | CLK to Y | fall | 63.9 | or4_1 | none | none |
| npp_dor4_1 | A1 to Y | rise | 176.6 | or4_1 | A to output | 139.5 |
| npp_dp_1 | CLK to Y | rise | 202.2 | xnor2_1 | none | none |
| npp_dp_1 | CLK to Y | fall | 72.1 | xnor2_1 | none | none |
| npp_dp_1 | A to Y | rise | 219.1 | xnor2_1 | A to output | 143.1 |
| npp_dg_1 | CLK to Y | rise | 150.2 | nand2_1 | none | none |
| npp_dg_1 | CLK to Y | fall | 63.8 | nand2_1 | none | none |
| npp_dg_1 | A_N to Y | rise | 162.1 | nand2_1 | A to output | 100.2 |

npp_dor4_1, npp_dp_1 and npp_dg_1 are slower than or4_1, xnor2_1 and
nand2_1 at this point. The domino path is the clocked foot, the lvt stack, X
and an output stage whose pull-up is four standard-threshold pfet fingers of
1.16 um (six in npp_dp_1), and Y also carries the two MOS capacitors of the
output stage (section 3.8), whose pfet capacitor is inverted through the rise
of Y. npp_dor4_1 has evaluation devices of 0.74 um, so that the 16 input pins
that cla8 hangs on one of its outputs stay within its max_capacitance, and
npp_dp_1 and npp_dg_1 keep 0.84 um. The pull-up of or4_1 is one
pfet_01v8_hvt of 1.0 um in the kit's SPICE netlist. npp_dp_1 discharges X
through two devices in series below its foot, so its rise is the slowest and
its max_capacitance at ss_075C_1v80 the smallest despite its wider foot and
pull-up. The kit's
clkinv_2 pulls up through three pfet_01v8_hvt fingers, so it leaks about a
hundredth of npp_clkinv_2, whose pull-up is pfet_01v8.

The leakage of each state at tt_025C_1v80 is listed below.

| Cell         | State                                    | Leakage (nW) |
|--------------|------------------------------------------|-------------:|
| npp_clkinv_2 | !A                                       |        0.007 |
| npp_clkinv_2 | A                                        |        1.066 |
| npp_dor4_1   | !CLK, every input low                    |        0.555 |
| npp_dor4_1   | !CLK, any input high (15 states)         |        0.560 |
| npp_dor4_1   | CLK, every input low                     |        2.698 |
| npp_dor4_1   | CLK, any input high (15 states)          |        0.039 |
| npp_dp_1     | !CLK, A = B                              |        0.570 |
| npp_dp_1     | !CLK, A != B                             |        0.559 |
| npp_dp_1     | CLK, A = B                               |        0.039 |
| npp_dp_1     | CLK, A != B                              |        3.766 |
| npp_dg_1     | !CLK, A_N and B_N low                    |        0.554 |
| npp_dg_1     | !CLK, A_N or B_N high (3 states)         |        0.562 |
| npp_dg_1     | CLK, A_N and B_N low                     |        2.688 |
| npp_dg_1     | CLK, A_N or B_N high (3 states)          |        0.039 |

The means (cell_leakage_power) are 0.536 nW for npp_clkinv_2, 0.383 nW for
npp_dor4_1, 1.233 nW for npp_dp_1 and 0.631 nW for npp_dg_1, against 0.004,
0.001, 0.002 and 0.002 nW in the kit's Liberty of clkinv_2, or4_1, xnor2_1 and
nand2_1. A complement rail of npp_dp_1 is always the inverse of its rail, so
each state is named by A and B. With CLK high and the function false, X is
kept high, so the lvt stack and the pull-up fingers, off with Y low, leak
across the whole supply. That is the leakiest state of each domino cell, at
2.69 to 2.70 nW for the four fingers of npp_dor4_1 and npp_dg_1 and 3.77 nW
for the six of npp_dp_1.

The characterisation counts, per corner (tt / ss / ff), of the `make lib`
run committed at e369666 are 67 transients for npp_clkinv_2, 818 / 826 /
805 for npp_dor4_1, 857 / 870 / 847 for npp_dp_1 and 531 / 546 / 532 for
npp_dg_1. The domino counts hold a second session per corner, on the cell
with its clock inverter and readers (section 3.6.2), which evaluates the
settling level 18 times for the least pulse, as brackets.csv records. Each
evaluation runs every pair of states, eight transients for npp_dor4_1 and
npp_dp_1 and four for npp_dg_1, after the runs that set the clock
inverter's input pulse. In that run each domino session took 295 to 569 s,
eight sessions side by side on eight cores, and the whole stage 603 s.
Characterisation times are given in *CI times*, section 4.

#### 3.6.1 Simulation

Each cell and corner is one ngspice session on a deck that is read once.
Between runs the input edges and the load are changed in place with `alter`,
and only a change of the starting level of Y or of a node guess reloads the
deck. ngspice chooses its own time steps, with the settings below. Only the
output, the supply current, the input currents and the guessed inner nodes
are kept.

| Setting   | Value                           | Reason                                                                                          |
|-----------|---------------------------------|-------------------------------------------------------------------------------------------------|
| chgtol    | 1e-17 C                         | The default of 1e-14 C is some thousand times the charge of a cell's node and leaves the step control loose |
| trtol     | 2                               | The default of 7 put the 20 to 80% points of npp_clkinv_2 at a 600 ps input slew 1.4 ps late     |
| reltol    | 1e-4                            | As before                                                                                       |
| Largest step | 30 ps, or 1/200 of a run longer than 6 ns; 1 ps in the settling runs of section 3.6.2 | Quiet stretches need few points, and a Y still rising as CLK falls needs fine ones |

Until commit 7485c21 every run reloaded the deck and took steps of at most
1 ps, 1,600 time points a run on average against 269 now in the profiles of
*CI times*, section 4.1. The Liberty of the five cells is compared with that
characteriser's by tests/test_char_compare.py, whose reference
(tests/cases/char_before) was
made by doc/studies/char_before.py from commit 7485c21 on the same extracted
netlists, those of the cells drawn at commit 964a300. For the domino cells it takes
max_capacitance from lib/ in place of the old characteriser's own search,
which knows no settling load (section 3.6.2), so that both libraries have the
same load index, and it starts each setup_rising search from the present
first bracket, because the old start placed the CLK edge of npp_dp_1 before
time zero. Delays and transitions must
agree within 1% or 1 ps, whichever is larger, and energies within 1% of the
entry or of the largest entry of its table, since the falling edges carry
energies near zero. A constraint must have its new bracket meet the earlier
one within 2 ps, the search resolution, and each stated value must follow
from its own bracket. The clock slew limit of npp_tspcdff_1 is compared in
the same way, within 1% of the slew. A planted entry 2% off fails the
comparison.

The comparison was run as `.venv/bin/python -m pytest -q -s
tests/test_char_compare.py` on build/lib and build/char of the `make lib`
run committed at e369666, with the reference that
doc/studies/char_before.py made on the same netlists and with the
max_capacitance of that Liberty. The old characteriser finished every
session. It compared 1,480 delay, 1,480 transition, 1,750 energy and 540
constraint entries. Measured against its limit, the largest difference in a
delay was 0.43 ps in 140.6 ps (A to Y fall of npp_clkinv_2 at ss_075C_1v80)
and in a transition 0.93 ps in 28.3 ps (Q fall of npp_tspcdff_1 at
ff_000C_1v80). The CLK rise energies of the domino cells are not compared
(section 3.6), and every other energy agreed. One constraint is past its
limit, setup_rising of A1 of npp_dor4_1 at tt_025C_1v80 with a 40 ps clock
and 300 ps data edges, whose bracket ends 2.4 ps below the earlier one. It
is a listed miss (tests/test_char_compare.py::test_brackets_listed_apart_meet),
and its cause was not looked into. Every other constraint bracket met the
earlier one within 2 ps. At ss_075C_1v80 with 300 ps edges, setup_rising of
A and A_N of npp_dp_1 works with the data falling about 100 ps after CLK,
fails just past that and works again further out, as the comparison on the
Liberty of 8b1c401 found. Both characterisers now stop at the outer
crossing, and the Liberty states -0.380 ns there, where it stated -0.101 and
-0.105 ns before, so it lets the data fall later than the cell holds. The
search stops at any crossing, a listed miss
(tests/test_char.py::test_search_finds_the_top_crossing_above_a_working_pocket).
The last rows of the clock tables of npp_tspcdff_1 at tt_025C_1v80 and
ss_075C_1v80 are not compared, because their clock slew moved with
max_transition (section 3.7).

#### 3.6.2 CLK pulse and output load of the domino cells

A domino Y moves only while CLK is high. It falls through the clocked nfets
and the X nfets in series, and it rises through the pull-up while X is low.
When CLK falls, the clocked nfets turn off and X precharges, which turns the
pull-up off, so Y then floats through the precharge at the level it reached,
while the readers of the other phase evaluate on it. After a held 1, a false
evaluation must bring Y within 10% of ground, and after a held 0, a true
evaluation within 10% of the supply, and Y must stay there until CLK rises
again. The Liberty of each domino cell states the condition for a block's
timing as three limits, which OpenSTA checks: max_capacitance of Y,
min_pulse_width_high of CLK and a max_transition of 150 ps on CLK.

The condition is run as a block uses the cell. CLK comes from an
npp_clkinv_2 whose input edges have the clock slew, and whose output is
loaded so that the CLK rise at the pin has that slew (20 to 80%). The
readers' phase comes from a second npp_clkinv_2 on CLK with 8 fF of wire. Y
carries four pass stages of npp_dor4_1, each with every input on Y (16 pins,
the heaviest reader set of cla8) and 5 fF on its output, and a wire. A load
is the wire plus the readers' pin capacitance as the Liberty of npp_dor4_1
states it (19.0 fF at ss_075C_1v80), the sum that OpenSTA forms, which is
measured in each session by the pin runs of section 3.6. The CLK pulse is
set at the pin, from 50% to 50%. A short pulse falls before CLK has reached
the supply, so the input pulse of the clock inverter is found by a secant
search to 0.25 ps for each pulse and each sense of the function, and every
run must then land within 2 ps of the pulse asked for.

Each false state follows an evaluation of each least true state that has
raised Y to the supply, and each least true state follows an evaluation of
each false state that has held Y low, with a precharge in between that moves
the data 300 ps before CLK rises, so the foot and stack nodes stand as they
do in use. The state that ends furthest from its rail changes with the load,
and it need not be the state with the longest delay. A false evaluation is
judged by the largest distance of Y from ground from the point where the
falling CLK crosses 10% of the supply, where the clocked nfets are off, to
the 50% point of the next rising CLK of the 1.0 ns clock of cla8. A true one
is judged by the largest distance of Y from the supply from the 50% point of
the falling CLK, where the precharge of X turns the pull-up off, to the same
point. The readers lift a held low through the precharge, because their
clocked feet charge the nodes under their inputs, and the next rising CLK
lifts it again through the clocked nfets before it reaches 50%, by about
0.5% of the supply for npp_dor4_1 at ss_075C_1v80 in a scratch run, not
kept. Both runs take time steps of at most 1 ps.

With the clock inverter loaded for a 150 ps rise, the largest load at which
a CLK high pulse of 0.42 ns leaves Y within 10% of its rail in every pair is
found by bisection of the log load to 1%, down to the readers' own
capacitance, and max_capacitance is the smaller of that load and the
transition load of section 3.6. At max_capacitance the least pulse is then
found with 10 ps input edges on the unloaded inverter and with the 150 ps
clock, by bisection to 2 ps, and the larger, moved to the working side and
rounded up to a whole picosecond, is min_pulse_width_high. The phase of 0.42
ns is set by cla8, whose 1.0 ns clock reaches the domino CLK pins of the
routed block as a high phase of at least 0.490 ns at ss_075C_1v80 (*cla8
block*, section 7). The CLK max_transition of 150 ps lies above the 116.2 ps
of the slowest domino CLK pin of cla8 at ss_075C_1v80 and equals the clock
slew limit of signoff's clocks item at tt_025C_1v80.

The figures of the Liberty of the `make lib` run committed at e369666 are
listed below. In that run the loaded clock inverter rose in 150 ps and fell
in 110, 98 and 89 ps at ss, tt and ff, the unloaded one rose in 42 to 52 ps,
and every CLK pulse landed within 1.5 ps of the one asked for.

| Cell       | max_capacitance tt / ss / ff (fF) | min_pulse_width_high tt / ss / ff (ns) |
|------------|-----------------------------------|----------------------------------------|
| npp_dor4_1 | 72.2 / 47.1 / 93.4                | 0.420 / 0.420 / 0.420                  |
| npp_dp_1   | 69.2 / 37.6 / 95.8                | 0.420 / 0.421 / 0.421                  |
| npp_dg_1   | 72.9 / 47.5 / 98.2                | 0.421 / 0.421 / 0.420                  |

A scratch sweep of npp_dor4_1 at ss_075C_1v80 with an earlier form of these
decks (a 196 ps clock), not kept, put the largest held low between the
readers alone and max_capacitance at the two ends. With the readers alone
(19.0 fF and no wire), a pulse of 0.421 ns left a held low 9.55% of the
supply from ground for npp_dor4_1 and npp_dg_1 and 9.00% for npp_dp_1 at
ss_075C_1v80 with the 150 ps clock, in a run of the characteriser's own
evaluations at that load, not kept. The limits hold for at most 16 reader
pins on Y. In the same kind of run, five pass stages with every input on Y
and no wire (23.8 fF, inside max_capacitance) left the held low of
npp_dor4_1 11.0% from ground, and eight (38.0 fF) 14.5%, and no Liberty
attribute that OpenSTA checks bounds the number of reader pins
(review:reader_pins on signoff/pending).

`signoff`'s arcs check does not simulate a pin's min_pulse_width_high, which
it lists as not simulated. The rows limits_CELL of section 3.5 run each
domino cell at the three limits of the ss_075C_1v80 Liberty with the clock
inverter and the readers in benches of their own, and the rows
rise_npp_dor4_1 and rise_npp_dp_1 the rise with straight CLK ramps and a
capacitor. tests/test_char_pulse.py compares the stated pair at ss_075C_1v80
with ngspice decks of its own, built in the same way, for the fall of
npp_dor4_1 and for the rise of npp_dp_1. In its run on the Liberty of
e369666, the stated 420 ps at 47.1 fF left the Y of npp_dor4_1 at 6.4% and
9.9% of the supply with 10 ps and 150 ps clocks, 70% of it left Y at 18.2%
and 38.1%, and 0.42 ns at 1.3 times max_capacitance (61.2 fF) left Y at
17.2%. For npp_dp_1 the stated 421 ps at 37.6 fF left Y 4.9% and 9.6% of the
supply below it, 70% of it 49.4% and 80.6%, and 0.42 ns at 48.8 fF left it
16.3% below. tests/test_domino_sta.py times one npp_dor4_1 behind
npp_clkinv_2 (tests/cases/domino_stage.v and domino_stage.sdc) with OpenSTA
at ss_075C_1v80. It passes at a 1.0 ns clock and 95% of max_capacitance, and
OpenSTA reports a violation at 105% of max_capacitance, at a high phase of
95% of min_pulse_width_high, and at a CLK slew of 157.5 ps (33.8 fF on the
clock inverter), while 142.5 ps (29.9 fF) passes.

### 3.7 npp_tspcdff_1 timing

npp_tspcdff_1 is characterised by `nipipe char` at the three corners on its
extracted netlist, as an ff group clocked on CLK with next_state D. Every run
starts with CLK low and Q holding a value, and one whole clock cycle (a rise,
0.5 ns high, a fall) passes before the edge that is measured, so the inner
nodes stand as they do in use. The figures of this section are those of lib/
as written by `nipipe char` at commit 1113b03, which the CI run at commit
00eded6 rebuilt and its rebuilt check found equal.

A slow falling clock edge can lose a stored value. When the cell has stored
a 0 and D rises while CLK is high, node a falls and node b is held low only as
charge. A slow falling edge then precharges b while the clocked nfet of the
QB stage still conducts, so QB falls and Q turns to 1. For each stored value
the characteriser stores it at a rising edge of the slew under test, moves D
to the other value 1 ns after that edge, and lets a falling edge of the same
slew follow 2 ns after the rise. Q must stay on its side of half the supply
until 2 ns after the fall. A bisection on the logarithm of the slew, to 1%
of the slew and with at most twelve transients, gives the slowest edge at
which both values are kept, and that slew, rounded down to two digits, is
max_transition on CLK and the last clock slew of the tables. A stored 0 is
lost at the lower slew, so it is searched first, and a stored 1 is then
tried once at the slew where the 0 failed. The results are listed below.

| Corner       | Stores at (ns) | Fails at (ns) | max_transition on CLK (ns) |
|--------------|---------------:|--------------:|---------------------------:|
| tt_025C_1v80 |          7.140 |         7.179 |                        7.1 |
| ss_075C_1v80 |          8.445 |         8.491 |                        8.4 |
| ff_000C_1v80 |          4.223 |         4.246 |                        4.2 |

Before commit be07442 the search alternated bisection with steps along the
figure and stated 7.0, 8.3 and 4.2 ns from brackets of 7.068 to 7.166, 8.395
to 8.536 and 4.225 to 4.247 ns. The new slews lie inside those brackets.

These slews are far above the 1.5 ns that the kit states for its flip-flops
and above any clock tree of cla8. A clock of 100 MHz cannot carry them, since
a ramp of 4.2 ns at 20 to 80% lasts 7 ns, longer than a 5 ns phase.
tests/test_slew_limit.py therefore runs the slow-clock bench with a 50 ns
period, at max_transition and at 1.1 times it, at every corner.

The clock to Q tables are indexed by clock slews of 10, 40, 120 and 600 ps and
max_transition, and by loads of 1 to 100% of max_capacitance of Q (58.9 fF at
tt_025C_1v80, 52.0 fF at ss_075C_1v80 and 64.9 fF at ff_000C_1v80, where the
slower Q edge reaches a transition of 600 ps at a clock slew of 600 ps). The
setup and hold of D are 2 by 2 tables over clock slews of 40 and 600 ps and
data slews of 40 and 300 ps, with 2 fF on Q. A point works while Q crosses
50% no more than 1% later than with D settled long before, and stays within
5% of its rail once settled, from either stored value of Q. Where Q already
holds the value, it must not leave its rail by more than 5%. The larger of the
two starting values is stated, moved at least 0.5 ps to the working side and
rounded up to a whole picosecond, as every constraint of the library is. The
search whose estimate is larger runs first to a 2 ps bracket, and the other
starting value is tried once at that search's failing end and searched only
where it fails there too. The least high and low pulse widths of CLK
(min_pulse_width) are 1-D tables over clock slews of 40 and 600 ps. Near
max_transition a slow falling edge already upsets the stored value, so the
pulse widths are not taken there.

Energy is given per Q transition on the clock arc. CLK carries its own energy
with Q already at D (when D&Q and when !D&!Q), and D carries the energy of its
edges while CLK is low. The input capacitance at tt_025C_1v80 is 5.55 fF on
CLK and 2.11 fF on D.

The flip-flop is set beside sky130_fd_sc_hd__dfxtp_1 below, at a clock and
data slew of 120 ps and 5 fF on Q, tt_025C_1v80, from doc/studies/kit_compare.py
on the committed files. Constraints and pulse widths are interpolated
linearly in both tables, because the two grids differ.

| Figure               | Edge | npp_tspcdff_1 (ps) | dfxtp_1 (ps) |
|----------------------|------|-------------------:|-------------:|
| CLK to Q             | rise |              170.5 |        342.4 |
| CLK to Q             | fall |              240.0 |        328.3 |
| Setup of D           | rise |               60.4 |         60.4 |
| Setup of D           | fall |              202.6 |        125.8 |
| Hold of D            | rise |               99.7 |        -36.9 |
| Hold of D            | fall |             -113.2 |        -67.9 |
| Least pulse of CLK   | high |              205.0 |        317.9 |
| Least pulse of CLK   | low  |              211.7 |        348.6 |

The TSPC cell is faster from CLK to Q and needs shorter pulses, but its hold
for a rising D is 99.7 ps, because a rise of D during the high phase pulls
node a down and b must have discharged before that. This hold is the one that
the CLK to CLKB race of cla8 must meet at the fast corner. Its setup for a
falling D is 202.6 ps, because node a then rises through two series pfets.
The kit's constraint tables carry violation_delay_degrade_pct of 10, which
points to a 10% push-out of clock to Q, against 1% here, so the two columns
are not taken alike and the kit's setup and hold are shorter by that
definition.

Leakage is the supply power at the DC operating point of each state of CLK,
D and Q. With CLK high and D against Q, a node of the cell floats (b low with
D high, b high held by the keeper but a floating with D low), and the DC point
drifts to the state with Q equal to D. In those two states the leakage is
taken at the start of a transient whose .ic holds the floating nodes at their
levels, and signoff noted that it did not compare them. The figures at
tt_025C_1v80 are listed below.

| State        | Leakage (nW) | Taken from              |
|--------------|-------------:|-------------------------|
| !CLK&!D&!Q   |        0.402 | DC operating point      |
| !CLK&!D&Q    |        0.411 | DC operating point      |
| !CLK&D&!Q    |        0.505 | DC operating point      |
| !CLK&D&Q     |        0.514 | DC operating point      |
| CLK&!D&!Q    |        0.603 | DC operating point      |
| CLK&!D&Q     |        0.406 | nodes held by .ic       |
| CLK&D&!Q     |        0.596 | nodes held by .ic       |
| CLK&D&Q      |        0.227 | DC operating point      |

The mean is 0.458 nW against 0.008 nW for dfxtp_1. The kit's netlist of
dfxtp_1 has twelve pfet_01v8_hvt, while every device of npp_tspcdff_1 is
standard-threshold. The
characterisation takes 305 to 310 transients per corner, and its time is in
*CI times*, section 4.

### 3.8 Output stage of the domino cells

The output stage of every domino cell holds Y while CLK is low, so Y floats
through the precharge. It must do three things that pull apart. A held Y must
stay within 10% of its rail, although the falling clock edge pushes the
clocked nfets' channel and overlap charge into a held low Y and the rising X
pushes the pull-up's charge into a held high Y. After a held 1, a false
evaluation must bring Y within 10% of ground before CLK falls, through a
clocked nfet and an X nfet in series. After a held 0, a true evaluation must
bring Y within 10% of the supply before CLK falls, through the pull-up while
X is low (section 3.6.2). A wider clocked nfet speeds the fall and injects
more charge into a held low Y, so Y carries two MOS capacitors on one gate:
a pfet capacitor (source and drain on VPWR, body on VPB), which is large
while Y is low, and an nfet capacitor (source and drain on VGND, body on
VNB), which is large while Y is high. The pfet capacitor also slows the rise.
The domino readers of the other phase also evaluate while Y floats. Their
inputs stand below the foot (section 3.1), so they neither draw channel
charge from Y nor couple the fall of their X into it, and the output stage
is not sized for them.

All three domino cells have two pull-down stacks drawn as VGND, X, M, CLK,
Y, CLK, M2, X, VGND, so that each clocked nfet sits next to Y, with low-Vt
nfets of 0.84 um, and the capacitors on one gate of l = 1.2 um. The low-Vt
clocked nfets turn on earlier in a slow clock edge, which the fall needs.
npp_dor4_1 and npp_dg_1 have four pull-up fingers and two foot fingers, and
npp_dp_1, whose X falls through two stacked devices below its foot, six and
three. The keeper inverter is unchanged. The sizes are listed below.

| Cell       | Pull-up (um) | Foot (um) | Pull-down stacks, clocked and X nfet (um) | pfet capacitor W/L (um) | nfet capacitor W/L (um) | Keeper inverter nfet (um) | Sites |
|------------|--------------|-----------|-------------------------------------------|-------------------------|-------------------------|--------------------------:|------:|
| npp_dor4_1 | 4 x 1.16     | 2 x 0.74  | 2 x 0.84, low Vt                          | 1.0/1.2                 | 0.42/1.2                |                      0.74 |    17 |
| npp_dp_1   | 6 x 1.16     | 3 x 0.84  | 2 x 0.84, low Vt                          | 1.0/1.2                 | 0.64/1.2                |                      0.74 |    18 |
| npp_dg_1   | 4 x 1.16     | 2 x 0.84  | 2 x 0.84, low Vt                          | 1.0/1.2                 | 0.42/1.2                |                      0.84 |    15 |

The stacks, capacitors and keeper inverter were chosen by
doc/studies/output_stage.py at commit af9a33a, and the Vt of the stacks,
the pull-up fingers and the feet by the same study as committed at 8b3e49e,
whose tables are below (run in a clone whose commit 6ab750d holds the same
study and cells). It draws each variant with the domino PCell in a copy of
the project, runs the drawn checks (drc, abutment, lvs and lef of `signoff
run signoff/cell.toml`) and `signoff extract`, runs the hold bench through
`signoff sim` at every corner at 0 C and 75 C, and times CLK to Y with a 40
ps clock edge in its own ngspice deck. It also finds, in decks of its own,
the least CLK high pulse after which a false evaluation after a held 1
leaves Y within 10% of ground, and the least after which a true evaluation
after a held 0 leaves Y within 10% of the supply, at ss_075C_1v80 and 75 C
with 200 ps clock edges and 38.4 fF on Y. That load is the heaviest domino
output of the routed cla8 of `nipipe block cla8 --util 0.70` at b554d32,
dom_y2_6 with 16 input pins of npp_dor4_1 and 19.5 fF of wire, as
doc/studies/cla8_loads.py gave it. The rule of the choice is the least width
in sites, then the fastest rise at tt_025C_1v80 and 5 fF, among the swept
variants that pass the drawn checks, move a held Y by at most 8% of the
supply at every corner at 0 C and 75 C (2 points under the row), and settle
both pulses within 0.42 ns (section 3.6.2). The rule picks the stage drawn
now for all three cells. The variants are listed below, with the first drawn
stage, the former one-stack stage and the stage drawn now for reference, as
the study printed them. The tables of npp_dor4_1, npp_dp_1 and npp_dg_1
follow one another.

| Variant | Pull-up (um) | Foot (um) | Pull-down stacks (um) | Output stack Vt | Capacitors (um) | Keeper inverter nfet (um) | Sites | Drawn checks | High / low, ss 75 C | Worst hold, any corner, 0 and 75 C | Rise / fall, tt, 5 fF (ps) | Rise / fall, ss, 40 fF (ps) | Least CLK pulse after a held 1, ss 75 C, 38.4 fF (ps) | Least CLK pulse after a held 0, ss 75 C, 38.4 fF (ps) | Lowest level of the dip, ss (V) |
|---|---|---|---|---|---|---:|---:|---|---:|---:|---:|---:|---:|---:|---:|
| drawn before | 1 x 1.16 | 1 x 0.74 | 1 x 0.64 | svt | none | 0.64 | 12 | PASS | 6.6 / 16.7 | 17.1 | 134 / 58 | 359 / 326 | 746 | 718 | 0.41 |
| drawn now | 4 x 1.16 | 2 x 0.74 | 2 x 0.84 | lvt | p 1.0, n 0.42, l 1.2 | 0.74 | 17 | PASS | 6.1 / 7.5 | 7.8 | 138 / 45 | 232 / 136 | 364 | 386 | 0.59 |
| former | 2 x 1.16 | 1 x 0.74 | 1 x 0.74 | svt | p 0.84, n 0.42, l 0.5 | 0.74 | 14 | PASS | 7.3 / 7.7 | 8.2 | 145 / 74 | 290 / 307 | 708 | 522 | 0.89 |
| svt, fingers 2, feet 1 | 2 x 1.16 | 1 x 0.74 | 2 x 0.84 | svt | p 1.0, n 0.42, l 1.2 | 0.74 | 17 | PASS | 5.0 / 7.7 | 8.0 | 189 / 51 | 341 / 155 | 414 | 590 | 0.52 |
| svt, fingers 2, feet 2 | 2 x 1.16 | 2 x 0.74 | 2 x 0.84 | svt | p 1.0, n 0.42, l 1.2 | 0.74 | 17 | PASS | 5.0 / 7.8 | 8.1 | 157 / 51 | 292 / 155 | 414 | 528 | 0.80 |
| svt, fingers 4, feet 1 | 4 x 1.16 | 1 x 0.74 | 2 x 0.84 | svt | p 1.0, n 0.42, l 1.2 | 0.74 | 17 | PASS | 6.0 / 7.5 | 7.8 | 176 / 54 | 291 / 161 | 422 | 458 | 0.50 |
| svt, fingers 4, feet 2 | 4 x 1.16 | 2 x 0.74 | 2 x 0.84 | svt | p 1.0, n 0.42, l 1.2 | 0.74 | 17 | PASS | 6.0 / 7.5 | 7.9 | 139 / 54 | 234 / 161 | 422 | 386 | 0.79 |
| lvt, fingers 2, feet 1 | 2 x 1.16 | 1 x 0.74 | 2 x 0.84 | lvt | p 1.0, n 0.42, l 1.2 | 0.74 | 17 | PASS | 5.0 / 7.6 | 7.9 | 187 / 42 | 338 / 130 | 356 | 588 | 0.29 |
| lvt, fingers 2, feet 2 | 2 x 1.16 | 2 x 0.74 | 2 x 0.84 | lvt | p 1.0, n 0.42, l 1.2 | 0.74 | 17 | PASS | 5.0 / 7.7 | 8.0 | 155 / 42 | 289 / 131 | 356 | 526 | 0.60 |
| lvt, fingers 4, feet 1 | 4 x 1.16 | 1 x 0.74 | 2 x 0.84 | lvt | p 1.0, n 0.42, l 1.2 | 0.74 | 17 | PASS | 6.1 / 7.4 | 7.7 | 174 / 45 | 290 / 135 | 364 | 456 | 0.28 |
| lvt, fingers 4, feet 2 | 4 x 1.16 | 2 x 0.74 | 2 x 0.84 | lvt | p 1.0, n 0.42, l 1.2 | 0.74 | 17 | PASS | 6.1 / 7.5 | 7.8 | 138 / 45 | 232 / 136 | 364 | 386 | 0.59 |

| Variant | Pull-up (um) | Foot (um) | Pull-down stacks (um) | Output stack Vt | Capacitors (um) | Keeper inverter nfet (um) | Sites | Drawn checks | High / low, ss 75 C | Worst hold, any corner, 0 and 75 C | Rise / fall, tt, 5 fF (ps) | Rise / fall, ss, 40 fF (ps) | Least CLK pulse after a held 1, ss 75 C, 38.4 fF (ps) | Least CLK pulse after a held 0, ss 75 C, 38.4 fF (ps) | Lowest level of the dip, ss (V) |
|---|---|---|---|---|---|---:|---:|---|---:|---:|---:|---:|---:|---:|---:|
| drawn before | 1 x 1.16 | 1 x 0.84 | 1 x 0.64 | svt | none | 0.64 | 12 | PASS | 6.6 / 16.8 | 17.2 | 158 / 57 | 402 / 326 | 746 | 762 | 0.22 |
| drawn now | 6 x 1.16 | 3 x 0.84 | 2 x 0.84 | lvt | p 1.0, n 0.64, l 1.2 | 0.74 | 18 | PASS | 6.2 / 7.3 | 7.7 | 182 / 51 | 294 / 143 | 378 | 420 | 0.37 |
| former | 2 x 1.16 | 1 x 0.84 | 1 x 0.74 | svt | p 0.84, n 0.42, l 0.5 | 0.74 | 14 | PASS | 7.3 / 7.7 | 8.2 | 174 / 73 | 342 / 307 | 708 | 574 | 0.72 |
| svt, fingers 4, feet 2 | 4 x 1.16 | 2 x 0.84 | 2 x 0.84 | svt | p 1.0, n 0.64, l 1.2 | 0.74 | 17 | PASS | 5.6 / 7.3 | 7.7 | 182 / 58 | 305 / 166 | 432 | 462 | 0.62 |
| svt, fingers 4, feet 3 | 4 x 1.16 | 3 x 0.84 | 2 x 0.84 | svt | p 1.0, n 0.64, l 1.2 | 0.74 | 18 | PASS | 5.5 / 7.5 | 7.9 | 181 / 58 | 303 / 165 | 432 | 454 | 0.63 |
| svt, fingers 6, feet 2 | 6 x 1.16 | 2 x 0.84 | 2 x 0.84 | svt | p 1.0, n 0.64, l 1.2 | 0.74 | 18 | PASS | 6.2 / 7.1 | 7.5 | 185 / 61 | 301 / 171 | 440 | 436 | 0.59 |
| svt, fingers 6, feet 3 | 6 x 1.16 | 3 x 0.84 | 2 x 0.84 | svt | p 1.0, n 0.64, l 1.2 | 0.74 | 18 | PASS | 6.1 / 7.3 | 7.8 | 182 / 61 | 296 / 170 | 438 | 422 | 0.61 |
| lvt, fingers 4, feet 2 | 4 x 1.16 | 2 x 0.84 | 2 x 0.84 | lvt | p 1.0, n 0.64, l 1.2 | 0.74 | 17 | PASS | 5.6 / 7.3 | 7.6 | 181 / 48 | 303 / 140 | 372 | 462 | 0.38 |
| lvt, fingers 4, feet 3 | 4 x 1.16 | 3 x 0.84 | 2 x 0.84 | lvt | p 1.0, n 0.64, l 1.2 | 0.74 | 18 | PASS | 5.5 / 7.4 | 7.8 | 180 / 48 | 301 / 139 | 372 | 452 | 0.40 |
| lvt, fingers 6, feet 2 | 6 x 1.16 | 2 x 0.84 | 2 x 0.84 | lvt | p 1.0, n 0.64, l 1.2 | 0.74 | 18 | PASS | 6.2 / 7.0 | 7.4 | 184 / 51 | 300 / 144 | 378 | 434 | 0.35 |
| lvt, fingers 6, feet 3 | 6 x 1.16 | 3 x 0.84 | 2 x 0.84 | lvt | p 1.0, n 0.64, l 1.2 | 0.74 | 18 | PASS | 6.2 / 7.3 | 7.7 | 182 / 51 | 294 / 143 | 378 | 420 | 0.37 |

| Variant | Pull-up (um) | Foot (um) | Pull-down stacks (um) | Output stack Vt | Capacitors (um) | Keeper inverter nfet (um) | Sites | Drawn checks | High / low, ss 75 C | Worst hold, any corner, 0 and 75 C | Rise / fall, tt, 5 fF (ps) | Rise / fall, ss, 40 fF (ps) | Least CLK pulse after a held 1, ss 75 C, 38.4 fF (ps) | Least CLK pulse after a held 0, ss 75 C, 38.4 fF (ps) | Lowest level of the dip, ss (V) |
|---|---|---|---|---|---|---:|---:|---|---:|---:|---:|---:|---:|---:|---:|
| drawn before | 2 x 1.16 | 1 x 0.84 | 1 x 0.84 | svt | none | 0.84 | 10 | PASS | 9.2 / 17.3 | 17.9 | 114 / 49 | 247 / 243 | 572 | 462 | 0.28 |
| drawn now | 4 x 1.16 | 2 x 0.84 | 2 x 0.84 | lvt | p 1.0, n 0.42, l 1.2 | 0.84 | 15 | PASS | 6.0 / 7.5 | 7.9 | 126 / 45 | 212 / 135 | 364 | 362 | 0.68 |
| former | 2 x 1.16 | 1 x 0.84 | 1 x 0.84 | svt | p 1.0, n 0.64, l 0.5 | 0.84 | 12 | PASS | 6.6 / 7.5 | 7.9 | 136 / 70 | 270 / 270 | 634 | 504 | 0.99 |
| svt, fingers 2, feet 1 | 2 x 1.16 | 1 x 0.84 | 2 x 0.84 | svt | p 1.0, n 0.42, l 1.2 | 0.84 | 15 | PASS | 4.9 / 7.7 | 8.0 | 172 / 50 | 312 / 153 | 412 | 558 | 0.64 |
| svt, fingers 2, feet 2 | 2 x 1.16 | 2 x 0.84 | 2 x 0.84 | svt | p 1.0, n 0.42, l 1.2 | 0.84 | 15 | PASS | 4.9 / 7.8 | 8.1 | 146 / 50 | 274 / 154 | 412 | 506 | 0.88 |
| svt, fingers 4, feet 1 | 4 x 1.16 | 1 x 0.84 | 2 x 0.84 | svt | p 1.0, n 0.42, l 1.2 | 0.84 | 15 | PASS | 6.0 / 7.5 | 7.8 | 157 / 54 | 258 / 159 | 422 | 422 | 0.63 |
| svt, fingers 4, feet 2 | 4 x 1.16 | 2 x 0.84 | 2 x 0.84 | svt | p 1.0, n 0.42, l 1.2 | 0.84 | 15 | PASS | 6.0 / 7.5 | 8.0 | 127 / 54 | 213 / 160 | 422 | 362 | 0.88 |
| lvt, fingers 2, feet 1 | 2 x 1.16 | 1 x 0.84 | 2 x 0.84 | lvt | p 1.0, n 0.42, l 1.2 | 0.84 | 15 | PASS | 5.0 / 7.6 | 7.9 | 170 / 42 | 309 / 129 | 356 | 556 | 0.43 |
| lvt, fingers 2, feet 2 | 2 x 1.16 | 2 x 0.84 | 2 x 0.84 | lvt | p 1.0, n 0.42, l 1.2 | 0.84 | 15 | PASS | 5.0 / 7.7 | 8.0 | 144 / 42 | 271 / 130 | 356 | 504 | 0.70 |
| lvt, fingers 4, feet 1 | 4 x 1.16 | 1 x 0.84 | 2 x 0.84 | lvt | p 1.0, n 0.42, l 1.2 | 0.84 | 15 | PASS | 6.1 / 7.4 | 7.7 | 156 / 45 | 257 / 134 | 364 | 420 | 0.41 |
| lvt, fingers 4, feet 2 | 4 x 1.16 | 2 x 0.84 | 2 x 0.84 | lvt | p 1.0, n 0.42, l 1.2 | 0.84 | 15 | PASS | 6.0 / 7.5 | 7.9 | 126 / 45 | 212 / 135 | 364 | 362 | 0.68 |

With four fingers and two feet, the standard-threshold stacks miss only the
pulse after a held 1 at this load in npp_dor4_1 and npp_dg_1 (422 ps), and
in npp_dp_1 every standard-threshold variant also misses the pulse after a
held 0 (422 ps or more). The stage drawn in npp_dp_1 settles after a held 0
in exactly 420 ps, so its margin is nil at this load, and its max_capacitance
at ss_075C_1v80 (37.6 fF, section 3.6.2) is set by that rise. The margins of
the hold are thin as well: the worst move of a held Y at any corner at 0 C
and 75 C is 7.7% to 7.9% of the supply, against the rule's 8%.

The stage costs area, clock load and leakage, and buys speed. CLK to Y rise
of npp_dor4_1 at tt_025C_1v80, a 40 ps clock and 5 fF is 138 ps in the
sweep, and 137.4 ps interpolated in the Liberty of section 3.6, against 189
ps for the stage before it, and the first drawing as it was rose in 124 ps.
The pfet capacitor of l = 1.2 um is inverted through the rise of Y, and
review:output_stage_rise stays on signoff/pending with these figures.
npp_dp_1 is 18 sites, the CLK pin carries 5.15 to 5.97 fF at tt_025C_1v80
(section 3.6), and the leakiest state of each cell leaks 2.7 to 3.8 nW. The
held 1 dips at the next true evaluation, to 0.59, 0.37 and 0.68 V with one
minimum inverter input at ss_075C_1v80 for npp_dor4_1, npp_dp_1 and
npp_dg_1, because the clocked nfets pull Y down before X has fallen, and the
low-Vt clocked nfets pull harder than standard-threshold ones (0.79, 0.62
and 0.88 V in the sweep). Whether a reader in cla8 can take the dip for a
value is not checked, and review:evaluation_dip stays on signoff/pending
with these figures.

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

npp_dp_1 has the same frame, with the four input pins along tracks 4 and 6
over the evaluation strip and X in the middle of the strip.

![npp_dp_1](pictures/npp_dp_1.png)

npp_dg_1 has two inputs, and its output p diffusion carries the second
pull-up finger in the column next to the precharge pfets.

![npp_dg_1](pictures/npp_dg_1.png)

npp_tspcdff_1 has D at the left edge, CLK in the middle and Q at the right
edge, and its met1 spine carries QB.

![npp_tspcdff_1](pictures/npp_tspcdff_1.png)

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

On the cells with four pull-up fingers (six in npp_dp_1), two feet (three in
npp_dp_1) and low-Vt output stacks, `signoff run signoff/npp.toml` on the
tree of commit e369666, with the routed cla8 of `make cla8-flow` on the
same tree as its [routed] block, ended with SIGNOFF OPEN npp: 13 passed,
faults open, goals not applicable. liberty passed 92 of 92 items, arcs 412
of 412, rebuilt 33 of 33, routed 11 of 11, spec 44 of 44 and faults 4 of 5. The open faults
item is weak_keeper, which meets the keeper row (section 3.5, and the row
npp:faults:weak_keeper of signoff/pending). The faults were
reported as below.

    pin_off_grid: the command exited with 1 and printed 'pin A has no access point on the track grid'
    tspc_swap: caught by lvs:npp_tspcdff_1: in the layout, port CLK lacks 1 nfet_01v8 gate, 2 pfet_01v8 gate; in the layout, port D also has 1 nfet_01v8 gate, 2 pfet_01v8 gate
    output_hold: caught by spec:hold_npp_dor4_1: 100.0001 % (at most 10) at tt_025C_1v80; 3 values from 100 to 100, 3 outside
    keeper_from_y: caught by spec:keeper_npp_dor4_1: 0.494578 V (at least 0.5) at ff_000C_1v80 temp=75; 6 values from 0.49458 to 0.62809, 1 outside
    weak_keeper: no item of spec:keeper_npp_dor4_1 went from pass to fail; see build/signoff/npp/faults/weak_keeper

The rest of this section is the earlier run of section 3, on the first
drawing.

In the run of section 3 the eight cells passed the drc, abutment, lvs, pex,
lef and original checks, and the logic, lock, rebuilt and faults checks passed
as well. Every cell passed the own QA in its `nipipe build`. The liberty and
arcs checks passed for every item of the five cells with a Liberty at the
three corners. The checks of that run and their results are listed below.

| Check    | Result | Items passed | Note from the run                                                                                                                                                       |
|----------|--------|-------------:|-------------------------------------------------------------------------------------------------------------------------------------------------------------------------|
| drc      | PASS   |       8 of 8 | Antenna rules are not run                                                                                                                                               |
| abutment | PASS   |       1 of 1 | 136 side-by-side junctions in 15 rows. Each cell meets itself and a sample of the others above and below                                                                |
| lvs      | PASS   |     16 of 16 | npp_dp_1 matches in 12 devices and 10 ports, npp_dg_1 in 10 and 8, npp_tspcdff_1 in 15 and 7                                                                            |
| pex      | PASS   |       8 of 8 | npp_dp_1 has 7.449 fF of wiring, npp_dg_1 6.508 fF and npp_tspcdff_1 8.305 fF                                                                                           |
| lef      | PASS   |     24 of 24 | Every piece of metal is under a PIN or OBS                                                                                                                              |
| original | PASS   |       5 of 5 | Each cell with devices differs from all 1170 kit cells. Fill and tap cells hold no device and are not compared                                                          |
| logic    | PASS   |     31 of 31 | The domino cells were run with their configured precharge (!CLK), and npp_dp_1 with its legal pairs, at the three corners                                               |
| lock     | PASS   |       2 of 2 |                                                                                                                                                                         |
| faults   | PASS   |       5 of 5 | keeper_from_y, weak_keeper, output_hold, pin_off_grid and tspc_swap are caught                                                                                          |
| liberty  | PASS   |     92 of 92 | Every cell with outputs has its Liberty at the three corners                                                                                                            |
| arcs     | PASS   |   388 of 388 | The rise constraints of npp_dp_1 were not simulated, since no allowed sequence shows them, nor the leakage of npp_tspcdff_1 in states that the DC operating point loses |
| spec     | OPEN   |     22 of 25 | The keeper, charge-sharing, own and slow-clock rows pass. The three locked hold rows miss, each a row of signoff/pending                                                |
| routed   | OPEN   |       0 of 1 | cla8 is not placed and routed                                                                                                                                           |
| rebuilt  | PASS   |     32 of 32 | The committed LEF, Liberty and Verilog views equal those rebuilt by `make cells` and `make lib`                                                                         |
| goals    | N/A    |         none | No goal has a bound                                                                                                                                                     |

The five planted faults were reported by signoff as below. keeper_from_y
gates the keeper by Y again, weak_keeper draws the keeper of npp_dor4_1 at
w=0.42 l=0.5, output_hold deletes the clocked nfet of its output stage,
pin_off_grid moves the li1 of pin A of npp_clkinv_2 5 nm off its track so
that the own pin check must fail, and tspc_swap swaps the D and CLK labels of
npp_tspcdff_1.

    keeper_from_y: caught by spec:keeper_npp_dor4_1: 0.442968 V (at least 0.5) at ff_000C_1v80 temp=75; 6 values from 0.44297 to 0.60469, 3 outside
    weak_keeper: caught by spec:keeper_npp_dor4_1: 0.474609 V (at least 0.5) at ff_000C_1v80 temp=75; 6 values from 0.47461 to 0.66094, 1 outside
    output_hold: caught by spec:hold_toward_npp_dor4_1: 100.0634 % (at most 10) at ss_075C_1v80; 3 values from 100.05 to 100.06, 3 outside
    pin_off_grid: the command exited with 1 and printed 'pin A has no access point on the track grid'
    tspc_swap: caught by lvs:npp_tspcdff_1: in the layout, port CLK lacks 1 nfet_01v8 gate, 2 pfet_01v8 gate; in the layout, port D also has 1 nfet_01v8 gate, 2 pfet_01v8 gate

output_hold fails the own row of the move towards the other rail, because
the locked hold row of npp_dor4_1 already fails on the drawn cell. The spec
check also noted that the two load devices of each hold bench, one minimum
inverter, are kit devices in no layout.

The routed cla8 block does not meet setup yet, and its row and the rows of
the cells and steps of the plan not built yet are in signoff/pending. The
library is not released while that file holds a row. The data pins of the domino cells
carry no energy of their own in the Liberty, and that row
(lib:data_pin_energy) is on signoff/pending too; the charge that the first
false evaluation after a true one gives F, which CLK's energy does not hold,
belongs with them (section 3.6). The foot of npp_dor4_1 and the four nfets
of its output pull-down stacks are low-Vt, and its output pull-up is
standard-threshold. Section 3.8 gives the sweep of the stacks' threshold
that chose them; no foot of another threshold has been measured against the
low-Vt one.
