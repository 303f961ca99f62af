* limits_npp_dp_1: held levels at the Liberty limits of ss_075C_1v80, driven and loaded as in cla8
*
* npp_dp_1 writes Y at the CLK max_transition, the CLK min_pulse_width_high
* and the Y max_capacitance of lib/ss_075C_1v80/npp_dp_1.lib, with the
* clock tree and readers of cla8. CLK comes from an npp_clkinv_2 whose input
* edges have max_transition as 20 to 80% slew, and cck loads it. The readers'
* phase comes from a second npp_clkinv_2 on CLK. Y carries four pass-stage
* npp_dor4_1 readers of that phase, with all four inputs on Y, and a wire.
* Their Liberty pin capacitance (readers) and the wire add up to
* max_capacitance (load). The period is the 1.0 ns of cla8.
*
* The writer evaluates false (long pulse), true (short), true (long) and
* false (short). The short true pulse follows a held 0, and the short false
* one a held 1 that starts on the supply. low_true and low_false are the
* clock input's low times, which set the CLK high pulses of the short
* evaluations. The data move 300 ps before CLK crosses 50% on its rise, with
* 40 ps edges, and delay is the lag of that crossing behind the input's 50%
* point. high_pct is the largest distance of Y from the supply from the
* falling CLK (50%) of the short true pulse to the next rising CLK (50%).
* low_pct is the largest distance of Y from ground from the point where the
* falling CLK of the short false pulse crosses 10% of the supply to the next
* rising CLK. Both are shares of the supply. slew_ps is the larger CLK rise
* slew (20 to 80%) and pulse_ps the shorter CLK high pulse (50 to 50%) of
* the two short evaluations, both at the writer's CLK pin.
*
* The true state is A_N and B_N high with A and B low, and the false state is
* A and B_N high. A falls and A_N rises where the data turn true, and the
* reverse where they turn false.
*
* benches/limits_cal.py writes slew, load and readers from the Liberty, and
* cck, low_true, low_false and delay from repeated signoff sim of this deck at
* ss_075C_1v80, until the larger CLK rise slew stands within 3 ps under
* max_transition and both CLK high pulses within 2 ps over
* min_pulse_width_high. Its last run, on the extracted netlists of the working
* tree at 02deab1, gave CLK rise slews of 148.50 and 145.51 ps and CLK high
* pulses of 422.06 and 422.07 ps in the short true and the short false
* evaluation, and CLK crossed 50% 159 ps after the input did.

.param period    = 1n
.param slew      = 150p
.param ramp      = {slew / 0.6}
.param long      = {period / 2}
.param cck       = 23.21f
.param low_true  = 446.19p
.param low_false = 444.89p
.param delay     = 159p
.param to_true   = {1.5n + ramp / 2 + delay - 300p}
.param to_false  = {3.5n + ramp / 2 + delay - 300p}
.param load      = 37.568f
.param readers   = 19.004f

* clock input and data
VDD   vdd 0 {vdd}
VIN   cin 0 PWL(0 {vdd}
+ 0.5n {vdd} {0.5n + ramp} 0 {0.5n + long} 0 {0.5n + long + ramp} {vdd}
+ 1.5n {vdd} {1.5n + ramp} 0 {1.5n + low_true} 0 {1.5n + low_true + ramp} {vdd}
+ 2.5n {vdd} {2.5n + ramp} 0 {2.5n + long} 0 {2.5n + long + ramp} {vdd}
+ 3.5n {vdd} {3.5n + ramp} 0 {3.5n + low_false} 0 {3.5n + low_false + ramp} {vdd}
+ 4.5n {vdd} {4.5n + ramp} 0)
VA    a   0 PWL(0 {vdd} {to_true} {vdd} {to_true + 40p} 0 {to_false} 0 {to_false + 40p} {vdd})
VAN   an  0 PWL(0 0 {to_true} 0 {to_true + 40p} {vdd} {to_false} {vdd} {to_false + 40p} 0)
VB    b   0 0
VBN   bn  0 {vdd}

* clock phases
XCK   cin  0 0 vdd vdd clk  npp_clkinv_2
CCK   clk  0 {cck}
XCKB  clk  0 0 vdd vdd clkb npp_clkinv_2
CCKB  clkb 0 8f

* writer, wire and readers
XW    a an b bn clk 0 0 vdd vdd y npp_dp_1
CW    y 0 {load - readers}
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
tran 1p 5n
meas tran supply AVG v(vdd) from=0 to=0.4n

* short true pulse and the hold after it
meas tran true_r20 WHEN v(clk)=0.36 RISE=2
meas tran true_r80 WHEN v(clk)=1.44 RISE=2
meas tran true_rise WHEN v(clk)=0.9 RISE=2
meas tran true_fall WHEN v(clk)=0.9 FALL=2
meas tran true_next WHEN v(clk)=0.9 RISE=3
meas tran high_min MIN v(y) from=true_fall to=true_next
meas tran high_max MAX v(y) from=true_fall to=true_next

* short false pulse and the hold after it
meas tran false_r20 WHEN v(clk)=0.36 RISE=4
meas tran false_r80 WHEN v(clk)=1.44 RISE=4
meas tran false_rise WHEN v(clk)=0.9 RISE=4
meas tran false_fall WHEN v(clk)=0.9 FALL=4
meas tran false_off WHEN v(clk)=0.18 FALL=4
meas tran false_next WHEN v(clk)=0.9 RISE=5
meas tran low_min MIN v(y) from=false_off to=false_next
meas tran low_max MAX v(y) from=false_off to=false_next

let high_pct = 100 * max(supply - high_min, high_max - supply) / supply
let low_pct = 100 * max(low_max, -low_min) / supply
let slew_ps = 1e12 * max(true_r80 - true_r20, false_r80 - false_r20)
let pulse_ps = 1e12 * min(true_fall - true_rise, false_fall - false_rise)
print high_pct low_pct slew_ps pulse_ps
.endc
.end
