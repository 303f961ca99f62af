* keeper_npp_dor4_1: keeper noise margin from both held Y states
*
* XHI evaluates A1 high and XLO every input low, so the second evaluation
* starts from a held high Y in XHI and a held low Y in XLO. Every input moves
* to the noise level in the precharge between. Sixteen halvings of the bracket
* from 0 V to the supply (steps of 27 uV) find the highest level at which X of
* both copies stays within 10% of the supply through the second evaluation,
* and the last level that passed is printed. A search that never fails prints no figure.
* The held levels of Y are read in the last run of the search. The load is
* the largest of the Liberty tables at any corner.

.param noise = 0
.param slew  = 10p
.param ramp  = {slew / 0.6}
.param load  = 93.4f

VDD   vdd 0 {vdd}
VCLK  clk 0 PWL(0 0 1n 0 {1n + ramp} {vdd} 6n {vdd} {6n + ramp} 0 11n 0 {11n + ramp} {vdd}
+ 16n {vdd} {16n + ramp} 0)

* held high Y
VHI   ahi 0 PWL(0 {vdd} 6.5n {vdd} {6.5n + ramp} {noise})
VHN   nhi 0 PWL(0 0 6.5n 0 {6.5n + ramp} {noise})
XHI   ahi nhi nhi nhi clk 0 0 vdd vdd yhi npp_dor4_1
CHI   yhi 0 {load}

* held low Y
VLO   alo 0 PWL(0 0 6.5n 0 {6.5n + ramp} {noise})
XLO   alo alo alo alo clk 0 0 vdd vdd ylo npp_dor4_1
CLO   ylo 0 {load}

.control
set num_threads=1
op
let top = v(vdd)
set passed = 0
set failed = "$&top"
set ceiling = "$&top"
repeat 16
  let middle = ($passed + $failed) / 2
  set level = "$&middle"
  alterparam noise = $level
  reset
  tran 10p 16n
  meas tran supply AVG v(vdd) from=0 to=1n
  meas tran hi_x MIN v(xhi.x) from=11n to=16n
  meas tran lo_x MIN v(xlo.x) from=11n to=16n
  if (hi_x > 0.9 * supply) & (lo_x > 0.9 * supply)
    set passed = $level
  else
    set failed = $level
  end
end
meas tran hi_y FIND v(yhi) AT=11n
meas tran lo_y FIND v(ylo) AT=11n
let noise_v = $passed
let held_high_pct = 100 * hi_y / supply
let held_low_pct = 100 * lo_y / supply
if $failed < $ceiling
  print noise_v held_high_pct held_low_pct
else
  echo no figure: X held at every level up to the supply, so the search found no margin
end
.endc
.end
