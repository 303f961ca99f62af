* hold_npp_dor4_1: move of a held Y over one 5 ns precharge at two loads
*
* XBIG drives the largest load of the Liberty tables at any corner, and XMIN
* one minimum inverter input with no wire, the harder case for charge that
* reaches Y. A1 is high in the first evaluation and falls in the precharge after it,
* so Y is held high. The second evaluation is false, so Y is held low through
* the next precharge, in which A1 rises halfway and X shares its charge with
* the foot node that the evaluation grounded.
*
* The move of each held Y is its larger distance, up or down, from its level
* at the falling CLK edge, and the largest of the four moves is printed
* (droop_pct). The largest move towards the other rail is printed as well
* (toward_pct). The clock edges have the fastest slew of the Liberty tables,
* 10 ps from 20% to 80%, which injects the most charge through the clocked
* nfet.

.param slew = 10p
.param ramp = {slew / 0.6}
.param load = 93.4f

VDD   vdd 0 {vdd}
VCLK  clk 0 PWL(0 0 1n 0 {1n + ramp} {vdd} 6n {vdd} {6n + ramp} 0 11n 0 {11n + ramp} {vdd}
+ 16n {vdd} {16n + ramp} 0)
VA1   a1  0 PWL(0 {vdd} 6.5n {vdd} 6.55n 0 18.5n 0 18.55n {vdd})
VA2   a2  0 0

XBIG  a1 a2 a2 a2 clk 0 0 vdd vdd ybig npp_dor4_1
CBIG  ybig 0 {load}

* one minimum inverter input
XMIN  a1 a2 a2 a2 clk 0 0 vdd vdd ymin npp_dor4_1
XLN   yb ymin 0   0   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XLP   yb ymin vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

.control
set num_threads=1
tran 2p 21n
meas tran supply AVG v(vdd) from=0 to=1n
meas tran big_high FIND v(ybig) AT=6n
meas tran big_high_max MAX v(ybig) from=6n to=11n
meas tran big_high_min MIN v(ybig) from=6n to=11n
meas tran big_low FIND v(ybig) AT=16n
meas tran big_low_max MAX v(ybig) from=16n to=21n
meas tran big_low_min MIN v(ybig) from=16n to=21n
meas tran min_high FIND v(ymin) AT=6n
meas tran min_high_max MAX v(ymin) from=6n to=11n
meas tran min_high_min MIN v(ymin) from=6n to=11n
meas tran min_low FIND v(ymin) AT=16n
meas tran min_low_max MAX v(ymin) from=16n to=21n
meas tran min_low_min MIN v(ymin) from=16n to=21n
let big_high_move = max(big_high_max - big_high, big_high - big_high_min)
let big_low_move = max(big_low_max - big_low, big_low - big_low_min)
let min_high_move = max(min_high_max - min_high, min_high - min_high_min)
let min_low_move = max(min_low_max - min_low, min_low - min_low_min)
let move = max(max(big_high_move, big_low_move), max(min_high_move, min_low_move))
let droop_pct = 100 * move / supply
let toward = max(max(big_high - big_high_min, big_low_max - big_low), max(min_high - min_high_min, min_low_max - min_low))
let toward_pct = 100 * toward / supply
let high_start_pct = 100 * min(big_high, min_high) / supply
let low_start_pct = 100 * max(big_low, min_low) / supply
print droop_pct toward_pct high_start_pct low_start_pct
.endc
.end
