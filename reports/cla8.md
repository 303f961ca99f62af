# cla8 routed block

cla8 is the 8-bit carry-lookahead adder in dual-threshold domino logic after sections II-D and II-E of "A Low Power High-Speed 8-Bit Pipelining CLA Design Using Dual Threshold Voltage Domino Logic", here placed and routed by OpenROAD-flow-scripts on the project's npp platform from the generated netlist `designs/cla8/cla8_gates.v`. Every figure below is from the run "nipipe block cla8 --util 0.70 at b554d32 with uncommitted changes", and signoff's verdict on that run is SIGNOFF OPEN.

## 1. Floorplan and utilisation

Table 1 sets the flow's floorplan request against the floorplan that signoff measured in the run "nipipe block cla8 --util 0.70 at b554d32 with uncommitted changes".

| Quantity | Source | Value |
|---|---|---|
| Core utilisation requested | CORE_UTILIZATION | 70 % |
| Placement density requested | PLACE_DENSITY | 0.85 |
| Utilisation, the reported figure | utilisation_pct | 75.79 % |
| Logic cell area over core area | cell_area_um2 / core_area_um2 | 70.63 % |
| Die area | die_area_um2 | 10457.11 um2 |
| Core area | core_area_um2 | 8805.95 um2 |
| Core width | core_width_um | 93.84 um |
| Core height | core_height_um | 93.84 um |
| Logic cell area | cell_area_um2 | 6219.72 um2 |

The reported utilisation is signoff's utilisation_pct, not the CORE_UTILIZATION request. The flow sizes the core from the netlist's cell area before the core is snapped to whole rows and sites and before the taps are placed, while utilisation_pct counts the cells and the taps over the core that was built.

Table 2 gives signoff's state of the floorplan checks in the run "nipipe block cla8 --util 0.70 at b554d32 with uncommitted changes".

| Check | State | Detail |
|---|---|---|
| placement | passed | 4 items passed |
| goals | passed | 2 items passed |

## 2. Routing

Table 3 lists the routing figures of the run "nipipe block cla8 --util 0.70 at b554d32 with uncommitted changes" as signoff reports them.

| Quantity | Figure | Value |
|---|---|---|
| Detailed-route violations | router_violations | 0 |
| Wire length, all layers | wire_length_um | 5624.1 um |
| Wire length, li1 | wire_length_li1_um | 0.0 um |
| Wire length, met1 | wire_length_met1_um | 2851.9 um |
| Wire length, met2 | wire_length_met2_um | 2637.4 um |
| Wire length, met3 | wire_length_met3_um | 134.8 um |
| Wire length, met4 | wire_length_met4_um | 0.0 um |
| Wire length, met5 | wire_length_met5_um | 0.0 um |
| Vias | vias | 2099 |
| DRC violations | drc_violations | 0 |

Table 4 gives signoff's state of the routing, antenna, DRC and LVS checks in the run "nipipe block cla8 --util 0.70 at b554d32 with uncommitted changes".

| Check | State | Detail |
|---|---|---|
| routing | passed | 5 items passed |
| antenna | passed | 1 item passed |
| drc | passed | 3 items passed |
| lvs | passed | 13 items passed |

## 3. Cells

Table 5 counts the instances of the routed DEF of the run "nipipe block cla8 --util 0.70 at b554d32 with uncommitted changes" by cell master, against the generated netlist `designs/cla8/cla8_gates.v`.

| Cell | Kind | Routed | Netlist |
|---|---|---|---|
| npp_clkinv_2 | logic | 182 | 182 |
| npp_dg_1 | logic | 8 | 8 |
| npp_dor4_1 | logic | 113 | 113 |
| npp_dp_1 | logic | 15 | 15 |
| npp_tspcdff_1 | logic | 25 | 25 |
| All logic | logic | 343 | 343 |
| npp_tap_1 | tap | 121 | added by the flow |
| npp_fill_1 | fill | 124 | added by the flow |
| npp_fill_2 | fill | 506 | added by the flow |

The routed block holds the generated netlist's logic instances, master by master. The DEF holds 1094 components in all, and signoff counts 343 placed cells (placed_cells).

Table 6 gives signoff's state of the frozen netlist check in the run "nipipe block cla8 --util 0.70 at b554d32 with uncommitted changes".

| Check | State | Detail |
|---|---|---|
| frozen | passed | 1 item passed |

## 4. Timing

Table 7 gives the worst setup and hold slack of the run "nipipe block cla8 --util 0.70 at b554d32 with uncommitted changes" at each corner as signoff reports it. Timing closure belongs to the next issue, and every failing slack item stands as a pending row, so it is shown as open.

| Mode | Corner | Setup slack (ns) | Setup | Hold slack (ns) | Hold |
|---|---|---|---|---|---|
| func | ss_075C_1v80 | -0.007 | open | 0.133 | passed |
| func | tt_025C_1v80 | 0.000 | passed | 0.096 | passed |
| func | ff_000C_1v80 | 0.000 | passed | 0.073 | passed |

Table 8 lists the clock and power figures of the run "nipipe block cla8 --util 0.70 at b554d32 with uncommitted changes".

| Quantity | Figure | Value |
|---|---|---|
| Clock slew | clock_slew_ps | 103.5 ps |
| Clock skew | clock_skew_ns | 0.081 ns |
| Port clock skew | port_skew_ns | 0.049 ns |
| Power | power_mw | 25.13 mW |

Table 9 gives signoff's state of the timing checks in the run "nipipe block cla8 --util 0.70 at b554d32 with uncommitted changes".

| Check | State | Detail |
|---|---|---|
| slack | open | setup/func/ss_075C_1v80: pending, setup misses on the routed block by 0.007 ns at ss_075C_1v80 (B\[4\] through its port inverter to reg_b_4/D, half a cycle from the input delay to the CLKB edge; 8 of 553 endpoints miss, 0.032 ns in all) in nipipe block cla8 --util 0.70 at 24cb130, on the domino cells with low-Vt output stacks (343 cells, core 8806 um2, wire 5624 um); tt and ff meet setup, hold is met at all three corners, and the CLK pulse slack of the domino cells is 0.069, 0.065 and 0.059 ns at ss, tt and ff |
| clocks | passed | 5 items passed |
| electrical | passed | 7 items passed |

## 5. Layout

Figure 1 shows the routed cla8 of the run "nipipe block cla8 --util 0.70 at b554d32 with uncommitted changes", drawn by nipipe.views.picture from `build/cla8/cla8.gds`, the GDS that signoff judged. Cell outlines are grey, the routing layers from li1 to met5 take the kit's colours, and the run is named under the die.

![Routed cla8, run "nipipe block cla8 --util 0.70 at b554d32 with uncommitted changes"](../doc/pictures/cla8.png)
