* settle_npp_dp_1: true evaluation after a held 0 at the heaviest P load of cla8
*
* The writer is loaded as dom_np_6 is in the routed cla8, the heaviest
* npp_dp_1 output: ten input pins of npp_dor4_1 stages of the other phase,
* four on one pass stage and one on each of six others, and its routed wire,
* 10.6 fF (6_final.spef of nipipe block cla8 --util 0.70 at 36d2276). CLK
* comes from an npp_clkinv_2 that drives 22 fF, and the readers' phase from a
* second npp_clkinv_2 after it, as in the generated tree, at the 1.0 ns clock
* of cla8.
*
* A_N is high. The first evaluation is false, so Y is held low, and B_N rises
* with B falling in the precharge after it, 350 ps before CLK rises again. That
* evaluation is true and must raise Y before CLK falls, because Y then floats
* through the precharge at the level it reached. high_pct is the largest
* distance of Y from the supply from that falling CLK to the next rising CLK,
* as a share of the supply.

.param period = 1n
.param ramp = 80p

VDD   vdd 0 {vdd}
VIN   cin 0 PULSE({vdd} 0 0.5n {ramp} {ramp} {period / 2 - ramp} {period})
VA    a   0 0
VAN   an  0 {vdd}
VB    b   0 PWL(0 {vdd} 1.2n {vdd} 1.24n 0)
VBN   bn  0 PWL(0 0 1.2n 0 1.24n {vdd})

* clock phases
XCK   cin  0 0 vdd vdd clk  npp_clkinv_2
CCK   clk  0 22f
XCKB  clk  0 0 vdd vdd clkb npp_clkinv_2
CCKB  clkb 0 8f

* writer, wire and readers
XW    a an b bn clk 0 0 vdd vdd y npp_dp_1
CW    y 0 10.6f
XR1   y y y y clkb 0 0 vdd vdd r1 npp_dor4_1
XR2   0 0 y 0 clkb 0 0 vdd vdd r2 npp_dor4_1
XR3   0 0 y 0 clkb 0 0 vdd vdd r3 npp_dor4_1
XR4   0 0 y 0 clkb 0 0 vdd vdd r4 npp_dor4_1
XR5   0 0 y 0 clkb 0 0 vdd vdd r5 npp_dor4_1
XR6   0 y 0 0 clkb 0 0 vdd vdd r6 npp_dor4_1
XR7   0 y 0 0 clkb 0 0 vdd vdd r7 npp_dor4_1
CR1   r1 0 5f
CR2   r2 0 5f
CR3   r3 0 5f
CR4   r4 0 5f
CR5   r5 0 5f
CR6   r6 0 5f
CR7   r7 0 5f

.control
set num_threads=1
tran 1p 2.8n
meas tran supply AVG v(vdd) from=0 to=0.4n
meas tran clk_fall WHEN v(clk)=0.9 FALL=2
meas tran clk_rise WHEN v(clk)=0.9 RISE=3
meas tran held_max MAX v(y) from=clk_fall to=clk_rise
meas tran held_min MIN v(y) from=clk_fall to=clk_rise
let high_pct = 100 * max(supply - held_min, held_max - supply) / supply
print high_pct
.endc
.end
