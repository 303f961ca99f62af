* settle_npp_dor4_1: evaluations after a held 0 and a held 1 at the heaviest load of cla8
*
* The writer is loaded as the heaviest domino output of the routed cla8,
* dom_y2_6: four pass stages of the other phase with all four inputs on Y
* (16 pins) and its wire, 13.2 fF (6_final.spef of nipipe block cla8 --util
* 0.70 at 4d1cbd7). CLK comes from an npp_clkinv_2 that drives 22 fF, and the
* readers' phase from a second npp_clkinv_2 after it, as in the generated
* tree, at the 1.0 ns clock of cla8.
*
* The writer evaluates false, then true, so Y is held high, and then false
* again, so Y must fall within that evaluation. The level of Y at the falling
* CLK (fall_pct) and its largest distance from ground from that edge to the
* next rising CLK (low_pct) are printed as shares of the supply. The true
* evaluation follows a held 0 and must raise Y before its own CLK falls, and
* high_pct is the largest distance of Y from the supply over the precharge
* after it.

.param period = 1n
.param ramp = 80p

VDD   vdd 0 {vdd}
VIN   cin 0 PULSE({vdd} 0 0.5n {ramp} {ramp} {period / 2 - ramp} {period})
VA1   a1  0 PWL(0 0 1.2n 0 1.24n {vdd} 2.2n {vdd} 2.24n 0)
VA2   a2  0 0

* clock phases
XCK   cin  0 0 vdd vdd clk  npp_clkinv_2
CCK   clk  0 22f
XCKB  clk  0 0 vdd vdd clkb npp_clkinv_2
CCKB  clkb 0 8f

* writer, wire and readers
XW    a1 a2 a2 a2 clk 0 0 vdd vdd y npp_dor4_1
CW    y 0 13.2f
XR1   y y y y clkb 0 0 vdd vdd r1 npp_dor4_1
XR2   y y y y clkb 0 0 vdd vdd r2 npp_dor4_1
XR3   y y y y clkb 0 0 vdd vdd r3 npp_dor4_1
XR4   y y y y clkb 0 0 vdd vdd r4 npp_dor4_1
CR1   r1 0 5f
CR2   r2 0 5f
CR3   r3 0 5f
CR4   r4 0 5f

.control
set num_threads=1
tran 1p 3.8n
meas tran supply AVG v(vdd) from=0 to=0.4n
meas tran true_fall WHEN v(clk)=0.9 FALL=2
meas tran true_next WHEN v(clk)=0.9 RISE=3
meas tran high_max MAX v(y) from=true_fall to=true_next
meas tran high_min MIN v(y) from=true_fall to=true_next
meas tran clk_fall WHEN v(clk)=0.9 FALL=3
meas tran clk_rise WHEN v(clk)=0.9 RISE=4
meas tran at_fall FIND v(y) AT=clk_fall
meas tran held_max MAX v(y) from=clk_fall to=clk_rise
meas tran held_min MIN v(y) from=clk_fall to=clk_rise
let fall_pct = 100 * at_fall / supply
let low_pct = 100 * max(held_max, -held_min) / supply
let high_pct = 100 * max(supply - high_min, high_max - supply) / supply
print fall_pct low_pct high_pct
.endc
.end
