* hold_min_load_npp_dor4_1: held Y over a 5 ns precharge with the smallest real load
*
* Charge and leakage move a floating Y by Q/C, so the smallest load is the
* hardest case. The load is one minimum inverter input and no wire. The first
* evaluation holds Y high, the second holds it low, each through the
* precharge that follows.

VDD   vdd 0 {vdd}
VCLK  clk 0 PWL(0 0 1n 0 1.05n {vdd} 6n {vdd} 6.05n 0 11n 0 11.05n {vdd} 16n {vdd} 16.05n 0 21n 0)
VA1   a1  0 PWL(0 {vdd} 6.5n {vdd} 6.55n 0)
VA2   a2  0 0
VA3   a3  0 0
VA4   a4  0 0
XDUT  a1 a2 a3 a4 clk 0 0 vdd vdd y npp_dor4_1

* one minimum inverter input
XLN   yb y 0   0   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XLP   yb y vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

.control
set num_threads=1
tran 2p 21n
meas tran supply AVG v(vdd) from=0 to=1n
meas tran high_start MAX v(y) from=5n to=6n
meas tran high_least MIN v(y) from=6n to=11n
meas tran low_start MIN v(y) from=15n to=16n
meas tran low_most MAX v(y) from=16n to=21n
let high_pct = 100 * (high_start - high_least) / supply
let low_pct = 100 * (low_most - low_start) / supply
let droop_pct = max(high_pct, low_pct)
let high_start_pct = 100 * high_start / supply
let low_start_pct = 100 * low_start / supply
print high_pct low_pct droop_pct high_start_pct low_start_pct
.endc
.end
