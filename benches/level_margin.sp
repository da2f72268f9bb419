level_margin: distance from each summing level to the trip point of the comparator that decides it, VBN from scl_bias

.param in_swing=0.30
.param window=0.04
.param resolution=0.001
.csparam window={window}
.csparam resolution={resolution}

* bias every cell from one scl_bias, as in cnt73_mv
VDD vdd 0 {vdd}
XBIAS vbn vdd 0 scl_bias

* summing stage: with SUM at s, inputs X0 to X(s - 1) are at 1 and the others at 0
* Between two sums one input moves linearly, so that a sweep of SUM converges point to point.
VSUM sum 0 dc 0
BX0 x0 0 V = {vdd-in_swing} + {in_swing} * min(max(v(sum) - 0, 0), 1)
BX1 x1 0 V = {vdd-in_swing} + {in_swing} * min(max(v(sum) - 1, 0), 1)
BX2 x2 0 V = {vdd-in_swing} + {in_swing} * min(max(v(sum) - 2, 0), 1)
BX3 x3 0 V = {vdd-in_swing} + {in_swing} * min(max(v(sum) - 3, 0), 1)
BX4 x4 0 V = {vdd-in_swing} + {in_swing} * min(max(v(sum) - 4, 0), 1)
BX5 x5 0 V = {vdd-in_swing} + {in_swing} * min(max(v(sum) - 5, 0), 1)
BX6 x6 0 V = {vdd-in_swing} + {in_swing} * min(max(v(sum) - 6, 0), 1)
BXN0 x0_n 0 V = {vdd} - {in_swing} * min(max(v(sum) - 0, 0), 1)
BXN1 x1_n 0 V = {vdd} - {in_swing} * min(max(v(sum) - 1, 0), 1)
BXN2 x2_n 0 V = {vdd} - {in_swing} * min(max(v(sum) - 2, 0), 1)
BXN3 x3_n 0 V = {vdd} - {in_swing} * min(max(v(sum) - 3, 0), 1)
BXN4 x4_n 0 V = {vdd} - {in_swing} * min(max(v(sum) - 4, 0), 1)
BXN5 x5_n 0 V = {vdd} - {in_swing} * min(max(v(sum) - 5, 0), 1)
BXN6 x6_n 0 V = {vdd} - {in_swing} * min(max(v(sum) - 6, 0), 1)
XSUM x0 x1 x2 x3 x4 x5 x6 x0_n x1_n x2_n x3_n x4_n x5_n x6_n vi vi_n vbn vdd 0 mv_sum7

* references V(1) to V(3)
XREF v1 v2 v3 vbn vdd 0 mv_ref3

* Start each analysis near the bias and the references, which its first operating point
* otherwise reaches only through source stepping.
.nodeset v(vbn)=0.5 v(v1)={vdd-0.03} v(v2)={vdd-0.08} v(v3)={vdd-0.13}

* A sweep of U runs RAMP from -window up to +window and back, so one sweep finds the trip
* point in both directions. LOW, HIGH and MSB choose the inputs that RAMP moves: VI of each
* level comparator about V(k), VI_N about V(4 - k), or VI of scl_cmp_msb about VI_N.
VU u 0 dc 0
BRAMP ramp 0 V = {window} - abs(v(u) - 2 * {window})
VLOW low 0 dc 0
VHIGH high 0 dc 0
VMSB msb 0 dc 0

* s2 comparator
BIM vim 0 V = v(vi) + v(msb) * (v(vi_n) + v(ramp) - v(vi))
XMSB vim vi_n y0 yn0 s s_n vbn vdd 0 scl_cmp_msb

* level comparators k = 1 to 3 with RLO = V(k) and RHI = V(4 - k)
BI1 vi1 0 V = v(vi) + v(low) * (v(v1) + v(ramp) - v(vi))
BN1 vin1 0 V = v(vi_n) + v(high) * (v(v3) + v(ramp) - v(vi_n))
XCMP1 vi1 vin1 v1 v3 s s_n y1 yn1 vbn vdd 0 scl_cmp_level
BI2 vi2 0 V = v(vi) + v(low) * (v(v2) + v(ramp) - v(vi))
BN2 vin2 0 V = v(vi_n) + v(high) * (v(v2) + v(ramp) - v(vi_n))
XCMP2 vi2 vin2 v2 v2 s s_n y2 yn2 vbn vdd 0 scl_cmp_level
BI3 vi3 0 V = v(vi) + v(low) * (v(v3) + v(ramp) - v(vi))
BN3 vin3 0 V = v(vi_n) + v(high) * (v(v1) + v(ramp) - v(vi_n))
XCMP3 vi3 vin3 v3 v1 s s_n y3 yn3 vbn vdd 0 scl_cmp_level

.control
set num_threads=1

* Results are kept in the constants plot, which later analyses leave in place.
setplot const
let vi_level = vector(8)
let vi_n_level = vector(8)
let ref_level = vector(4)
let low_up = vector(4)
let low_down = vector(4)
let high_up = vector(4)
let high_down = vector(4)
let msb_up = vector(2)
let msb_down = vector(2)
let margins = vector(8)
let hysteresis = vector(8)
let turn = 2 * window
let end = 4 * window
set turn = $&turn
set end = $&end

* Take the summing levels at sums 7 down to 0, every fourth point, and the references.
* The sums at which each analysis starts are those whose first operating point converges
* fastest, and any sum of the half that a comparison needs gives the same trip point.
dc vsum 7 0 -0.25
foreach sum 0 1 2 3 4 5 6 7
  let const.vi_level[$sum] = v(vi)[28 - 4 * $sum]
  let const.vi_n_level[$sum] = v(vi_n)[28 - 4 * $sum]
end
let const.ref_level[1] = v(v1)[0]
let const.ref_level[2] = v(v2)[0]
let const.ref_level[3] = v(v3)[0]

* At sum 2, S is 0, so each level comparator compares VI with V(k).
alter vsum dc = 2
alter vlow dc = 1
dc vu 0 $end $&resolution
foreach k 1 2 3
  meas dc trip find v(vi$k) when v(y$k)=v(yn$k) from=0 to=$turn
  let const.low_up[$k] = trip
  meas dc trip find v(vi$k) when v(y$k)=v(yn$k) from=$turn to=$end
  let const.low_down[$k] = trip
end

* At sum 4, S is 1, so each level comparator compares VI_N with V(4 - k).
alter vsum dc = 4
alter vlow dc = 0
alter vhigh dc = 1
dc vu 0 $end $&resolution
foreach k 1 2 3
  meas dc trip find v(vin$k) when v(y$k)=v(yn$k) from=0 to=$turn
  let const.high_up[$k] = trip
  meas dc trip find v(vin$k) when v(y$k)=v(yn$k) from=$turn to=$end
  let const.high_down[$k] = trip
end

* At sums 3 and 4, scl_cmp_msb compares VI with VI_N, whose level it keeps.
alter vhigh dc = 0
alter vmsb dc = 1
foreach sum 3 4
  alter vsum dc = $sum
  dc vu 0 $end $&resolution
  meas dc trip find v(vim) when v(y0)=v(yn0) from=0 to=$turn
  let const.msb_up[$sum - 3] = trip - const.vi_n_level[$sum]
  meas dc trip find v(vim) when v(y0)=v(yn0) from=$turn to=$end
  let const.msb_down[$sum - 3] = trip - const.vi_n_level[$sum]
end

setplot const

* s2 at sums 0 to 3: VI - VI_N must lie above the trip point of scl_cmp_msb
let side_levels = vi_level[0,3] - vi_n_level[0,3]
let side_below = vector(4) * 0
let trip_up = msb_up[0]
let trip_down = msb_down[0]
.include sizing/margin_side.inc
let margins[0] = side_margin
let hysteresis[0] = side_hysteresis

* s2 at sums 4 to 7: VI - VI_N must lie below it
let side_levels = vi_level[4,7] - vi_n_level[4,7]
let side_below = vector(4) * 0 + 1
let trip_up = msb_up[1]
let trip_down = msb_down[1]
.include sizing/margin_side.inc
let margins[1] = side_margin
let hysteresis[1] = side_hysteresis

foreach k 1 2 3

  * Vout_k at sums 0 to 3: VI must lie below V(k) from sum k on
  let side_levels = vi_level[0,3]
  let side_below = vector(4) ge $k
  let trip_up = low_up[$k]
  let trip_down = low_down[$k]
  .include sizing/margin_side.inc
  let margins[2 * $k] = side_margin
  let hysteresis[2 * $k] = side_hysteresis

  * Vout_k at sums 4 to 7: VI_N must lie above V(4 - k) from sum k + 4 on
  let side_levels = vi_n_level[4,7]
  let side_below = vector(4) lt $k
  let trip_up = high_up[$k]
  let trip_down = high_down[$k]
  .include sizing/margin_side.inc
  let margins[2 * $k + 1] = side_margin
  let hysteresis[2 * $k + 1] = side_hysteresis
end

* print the levels and references, every side, then the least margin of the sample
foreach sum 0 1 2 3 4 5 6 7
  let level = vi_level[$sum]
  echo "vi_sum{$sum}_v = $&level"
  let level = vi_n_level[$sum]
  echo "vi_n_sum{$sum}_v = $&level"
end
foreach k 1 2 3
  let level = ref_level[$k]
  echo "ref{$k}_v = $&level"
end
let margins_mv = margins * 1000
let hysteresis_mv = hysteresis * 1000
set sides = ( s2_low s2_high k1_low k1_high k2_low k2_high k3_low k3_high )
let index = 0
foreach side $sides
  let side_mv = margins_mv[index]
  echo "margin_{$side}_mv = $&side_mv"
  let index = index + 1
end
let largest_hysteresis_mv = vecmax(hysteresis_mv)
let margin_mv = vecmin(margins_mv)
echo "hysteresis_max_mv = $&largest_hysteresis_mv"
echo "margin_mv = $&margin_mv"
.endc

.end
