* readhold_npp_dor4_1: a held Y while its domino readers evaluate
*
* The writer is loaded as dom_y2_8 is in the routed cla8, the domino output
* with the most reader pins and, among those, the least wire: five pass
* stages of the other phase, one with all four inputs on Y and four with
* three (16 pins), and its routed wire, 9.9 fF (6_final.spef of nipipe
* block cla8 --util 0.70 at 4d1cbd7). A sixth reader takes one pin more, so
* the set has 17 pins. CLK comes from an npp_clkinv_2 that drives 22 fF, and
* the readers' phase from a second npp_clkinv_2 after it, as in the
* generated tree, at the 1.0 ns clock of cla8.
*
* The writer evaluates false, true, true, false and false, so that each
* measured hold begins on the rail. Y is held high through the precharge after
* the second true evaluation, while every reader evaluates true through its
* pins on Y. Y is held low through the precharge after the second false
* evaluation, while every reader but the first evaluates true through its
* other input D. high_pct and low_pct are the largest distance of Y from its
* rail from the falling CLK to the next rising CLK, as shares of the supply.

.param period = 1n
.param ramp = 80p

VDD   vdd 0 {vdd}
VIN   cin 0 PULSE({vdd} 0 0.5n {ramp} {ramp} {period / 2 - ramp} {period})
VA1   a1  0 PWL(0 0 1.2n 0 1.24n {vdd} 3.2n {vdd} 3.24n 0)
VA2   a2  0 0
VD    d   0 PWL(0 0 4.6n 0 4.64n {vdd})

* clock phases
XCK   cin  0 0 vdd vdd clk  npp_clkinv_2
CCK   clk  0 22f
XCKB  clk  0 0 vdd vdd clkb npp_clkinv_2
CCKB  clkb 0 8f

* writer, wire and readers
XW    a1 a2 a2 a2 clk 0 0 vdd vdd y npp_dor4_1
CW    y 0 9.9f
XR1   y y y y clkb 0 0 vdd vdd r1 npp_dor4_1
XR2   y d y y clkb 0 0 vdd vdd r2 npp_dor4_1
XR3   y d y y clkb 0 0 vdd vdd r3 npp_dor4_1
XR4   y d y y clkb 0 0 vdd vdd r4 npp_dor4_1
XR5   y d y y clkb 0 0 vdd vdd r5 npp_dor4_1
XR6   y d d d clkb 0 0 vdd vdd r6 npp_dor4_1
CR1   r1 0 5f
CR2   r2 0 5f
CR3   r3 0 5f
CR4   r4 0 5f
CR5   r5 0 5f
CR6   r6 0 5f

.control
set num_threads=1
tran 1p 5.8n
meas tran supply AVG v(vdd) from=0 to=0.4n
meas tran hi_fall WHEN v(clk)=0.9 FALL=3
meas tran hi_rise WHEN v(clk)=0.9 RISE=4
meas tran lo_fall WHEN v(clk)=0.9 FALL=5
meas tran lo_rise WHEN v(clk)=0.9 RISE=6
meas tran hi_min MIN v(y) from=hi_fall to=hi_rise
meas tran hi_max MAX v(y) from=hi_fall to=hi_rise
meas tran lo_min MIN v(y) from=lo_fall to=lo_rise
meas tran lo_max MAX v(y) from=lo_fall to=lo_rise
let high_pct = 100 * max(supply - hi_min, hi_max - supply) / supply
let low_pct = 100 * max(lo_max, -lo_min) / supply
print high_pct low_pct
.endc
.end
