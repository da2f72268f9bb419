level_margin: distance from each summing level to the trip point of the comparator that decides it, VBN from scl_bias

.param in_swing=0.30
.param window=0.06
.csparam vsupply={vdd}
.csparam in_swing={in_swing}
.csparam window={window}

* bias every cell from one scl_bias, as in cnt73_mv
VDD vdd 0 {vdd}
XBIAS vbn vdd 0 scl_bias

* summing stage, every input at 0 to begin with
VX0 x0 0 dc {vdd-in_swing}
VX1 x1 0 dc {vdd-in_swing}
VX2 x2 0 dc {vdd-in_swing}
VX3 x3 0 dc {vdd-in_swing}
VX4 x4 0 dc {vdd-in_swing}
VX5 x5 0 dc {vdd-in_swing}
VX6 x6 0 dc {vdd-in_swing}
VXN0 x0_n 0 dc {vdd}
VXN1 x1_n 0 dc {vdd}
VXN2 x2_n 0 dc {vdd}
VXN3 x3_n 0 dc {vdd}
VXN4 x4_n 0 dc {vdd}
VXN5 x5_n 0 dc {vdd}
VXN6 x6_n 0 dc {vdd}
XSUM x0 x1 x2 x3 x4 x5 x6 x0_n x1_n x2_n x3_n x4_n x5_n x6_n vi vi_n vbn vdd 0 mv_sum7

* references V(1) to V(3)
XREF v1 v2 v3 vbn vdd 0 mv_ref3

* s2 comparator, its VI moved by a source in series for the sweep
VSM vim vi dc 0
XMSB vim vi_n y0 yn0 s s_n vbn vdd 0 scl_cmp_msb

* level comparators k = 1 to 3 with RLO = V(k) and RHI = V(4 - k), each input moved by a source in series
VSI1 vi1 vi dc 0
VSN1 vin1 vi_n dc 0
XCMP1 vi1 vin1 v1 v3 s s_n y1 yn1 vbn vdd 0 scl_cmp_level
VSI2 vi2 vi dc 0
VSN2 vin2 vi_n dc 0
XCMP2 vi2 vin2 v2 v2 s s_n y2 yn2 vbn vdd 0 scl_cmp_level
VSI3 vi3 vi dc 0
VSN3 vin3 vi_n dc 0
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

foreach sum 0 1 2 3 4 5 6 7

  * set X0 to X(sum - 1) at 1 and the others at 0
  foreach input 0 1 2 3 4 5 6
    if $input lt $sum
      alter vx$input dc = vsupply
      alter vxn$input dc = vsupply - in_swing
    else
      alter vx$input dc = vsupply - in_swing
      alter vxn$input dc = vsupply
    end
  end

  * take the summing levels and the references
  op
  let const.vi_level[$sum] = v(vi)
  let const.vi_n_level[$sum] = v(vi_n)
  let const.ref_level[1] = v(v1)
  let const.ref_level[2] = v(v2)
  let const.ref_level[3] = v(v3)

  * At sum 0, S is 0, so each level comparator compares VI with V(k).
  if $sum eq 0
    foreach k 1 2 3
      let start = const.ref_level[$k] - window - const.vi_level[0]
      let stop = const.ref_level[$k] + window - const.vi_level[0]
      set start = $&start
      set stop = $&stop
      dc vsi$k $start $stop 0.0005
      meas dc trip find v(vi$k) when v(y$k)=v(yn$k)
      let const.low_up[$k] = trip
      dc vsi$k $stop $start -0.0005
      meas dc trip find v(vi$k) when v(y$k)=v(yn$k)
      let const.low_down[$k] = trip
    end
  end

  * At sums 3 and 4, scl_cmp_msb compares VI with VI_N, whose level it keeps.
  if ($sum eq 3) or ($sum eq 4)
    let start = const.vi_n_level[$sum] - window - const.vi_level[$sum]
    let stop = const.vi_n_level[$sum] + window - const.vi_level[$sum]
    set start = $&start
    set stop = $&stop
    dc vsm $start $stop 0.0005
    meas dc trip find v(vim) when v(y0)=v(yn0)
    let const.msb_up[$sum - 3] = trip - const.vi_n_level[$sum]
    dc vsm $stop $start -0.0005
    meas dc trip find v(vim) when v(y0)=v(yn0)
    let const.msb_down[$sum - 3] = trip - const.vi_n_level[$sum]
  end

  * At sum 7, S is 1, so each level comparator compares VI_N with V(4 - k).
  if $sum eq 7
    foreach k 1 2 3
      let start = const.ref_level[4 - $k] - window - const.vi_n_level[7]
      let stop = const.ref_level[4 - $k] + window - const.vi_n_level[7]
      set start = $&start
      set stop = $&stop
      dc vsn$k $start $stop 0.0005
      meas dc trip find v(vin$k) when v(y$k)=v(yn$k)
      let const.high_up[$k] = trip
      dc vsn$k $stop $start -0.0005
      meas dc trip find v(vin$k) when v(y$k)=v(yn$k)
      let const.high_down[$k] = trip
    end
  end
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

* print every side, then the least margin of the sample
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
