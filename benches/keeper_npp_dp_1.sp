* keeper_npp_dp_1: keeper noise margin from both held Y states and both rail pairs
*
* A legal input holds one rail of each pair high, so each stack has one
* device on and one at the noise level. The copies X1 hold A and B_N at the
* supply, the copies X2 hold A_N and B, and each pair of copies starts the
* noisy evaluation from a held high Y (H) and a held low Y (L). The first
* evaluation is A.B for X1H, A_N.B_N for X2H, and a false state for X1L and
* X2L. Sixteen halvings of the bracket from 0 V to the supply (steps of 27 uV)
* find the highest level at which X of all four copies stays within 10% of the
* supply through the second evaluation, and the last level that passed is
* printed. A search that never fails prints no figure. The held levels of Y
* are read in the last run of the search. The load is the largest of the
* Liberty tables at any corner.

.param noise = 0
.param slew  = 10p
.param ramp  = {slew / 0.6}
.param load  = 95.8f

VDD   vdd 0 {vdd}
VCLK  clk 0 PWL(0 0 1n 0 {1n + ramp} {vdd} 6n {vdd} {6n + ramp} 0 11n 0 {11n + ramp} {vdd}
+ 16n {vdd} {16n + ramp} 0)
VON   on  0 {vdd}

* rails held high from the precharge on, low before it or high before it
VRL   rl  0 PWL(0 0 6.5n 0 {6.5n + ramp} {vdd})
VNL   nl  0 PWL(0 0 6.5n 0 {6.5n + ramp} {noise})
VNH   nh  0 PWL(0 {vdd} 6.5n {vdd} {6.5n + ramp} {noise})

* A and B_N held high
X1H   on nl nh rl clk 0 0 vdd vdd y1h npp_dp_1
X1L   on nl nl on clk 0 0 vdd vdd y1l npp_dp_1

* A_N and B held high
X2H   nl on rl nh clk 0 0 vdd vdd y2h npp_dp_1
X2L   nl on on nl clk 0 0 vdd vdd y2l npp_dp_1

C1H   y1h 0 {load}
C1L   y1l 0 {load}
C2H   y2h 0 {load}
C2L   y2l 0 {load}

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
  meas tran x1h MIN v(x1h.x) from=11n to=16n
  meas tran x1l MIN v(x1l.x) from=11n to=16n
  meas tran x2h MIN v(x2h.x) from=11n to=16n
  meas tran x2l MIN v(x2l.x) from=11n to=16n
  let least = min(min(x1h, x1l), min(x2h, x2l))
  if least > 0.9 * supply
    set passed = $level
  else
    set failed = $level
  end
end
meas tran y1h_start FIND v(y1h) AT=11n
meas tran y2h_start FIND v(y2h) AT=11n
meas tran y1l_start FIND v(y1l) AT=11n
meas tran y2l_start FIND v(y2l) AT=11n
let noise_v = $passed
let held_high_pct = 100 * min(y1h_start, y2h_start) / supply
let held_low_pct = 100 * max(y1l_start, y2l_start) / supply
if $failed < $ceiling
  print noise_v held_high_pct held_low_pct
else
  echo no figure: X held at every level up to the supply, so the search found no margin
end
.endc
.end
