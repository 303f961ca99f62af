* rise_npp_dor4_1: true evaluation after a held 0 at the Liberty limits of ss_075C_1v80
*
* Y carries the max_capacitance of lib/ss_075C_1v80/npp_dor4_1.lib, and the
* CLK high pulse of the measured evaluation is min_pulse_width_high of that
* file, with edges of its CLK max_transition (20 to 80%): the shortest pulse,
* the slowest edge and the largest load at which the Liberty lets a block use
* the cell. The period is the 1.0 ns of cla8.
*
* A first, long evaluation is false, so Y is held low. A3 rises in the
* precharge after it, 300 ps before CLK rises again. That evaluation is true
* and must raise Y before CLK falls, because Y then floats through the
* precharge at the level it reached. high_pct is the largest distance of Y
* from the supply from that falling CLK to the next rising CLK, as a share of
* the supply.

.param load = 47.1f
.param pulse = 420p
.param slew = 150p
.param ramp = {slew / 0.6}

VDD   vdd 0 {vdd}
VCLK  clk 0 PWL(0 0 {0.5n - ramp / 2} 0 {0.5n + ramp / 2} {vdd} {1.5n - ramp / 2} {vdd}
+ {1.5n + ramp / 2} 0 {2.3n - ramp / 2} 0 {2.3n + ramp / 2} {vdd} {2.3n + pulse - ramp / 2} {vdd}
+ {2.3n + pulse + ramp / 2} 0 {3.3n - ramp / 2} 0 {3.3n + ramp / 2} {vdd})
VA3   a3  0 PWL(0 0 1.98n 0 2.02n {vdd})
VA1   a1  0 0

XW    a1 a1 a3 a1 clk 0 0 vdd vdd y npp_dor4_1
CL    y 0 {load}

.control
set num_threads=1
tran 1p 3.5n
meas tran supply AVG v(vdd) from=0 to=0.4n
meas tran clk_fall WHEN v(clk)=0.9 FALL=2
meas tran clk_rise WHEN v(clk)=0.9 RISE=3
meas tran held_max MAX v(y) from=clk_fall to=clk_rise
meas tran held_min MIN v(y) from=clk_fall to=clk_rise
let high_pct = 100 * max(supply - held_min, held_max - supply) / supply
print high_pct
.endc
.end
