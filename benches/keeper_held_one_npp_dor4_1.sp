* keeper_held_one_npp_dor4_1: X droop when evaluation starts with Y held high
*
* The first cycle evaluates A1 high, so Y is held high through the next
* precharge. Every input then sits at 0.5 V, the keeper limit, for the second
* evaluation. Y starts at 1.8 V and falls through the clocked pull-down while X
* leaks into the evaluation network, so a keeper gated by Y would stay off.
* The load is 50 fF, above any net the cell drives in cla8.

.param noise = 0.5
.param load  = 50f

VDD   vdd 0 {vdd}
VCLK  clk 0 PWL(0 0 1n 0 1.05n {vdd} 6n {vdd} 6.05n 0 11n 0 11.05n {vdd} 16n {vdd} 16.05n 0)
VA1   a1  0 PWL(0 {vdd} 6.5n {vdd} 6.55n {noise})
VA2   a2  0 PWL(0 0 6.5n 0 6.55n {noise})
VA3   a3  0 PWL(0 0 6.5n 0 6.55n {noise})
VA4   a4  0 PWL(0 0 6.5n 0 6.55n {noise})
XDUT  a1 a2 a3 a4 clk 0 0 vdd vdd y npp_dor4_1
CLOAD y 0 {load}

.control
set num_threads=1
tran 2p 16n
meas tran supply AVG v(vdd) from=0 to=1n
meas tran y_start MAX v(y) from=10n to=11n
meas tran x_low MIN v(xdut.x) from=11n to=16n
let droop_pct = 100 * (supply - x_low) / supply
let y_start_pct = 100 * y_start / supply
print y_start_pct
print droop_pct
.endc
.end
