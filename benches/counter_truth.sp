counter_truth: cnt73_mv through all 128 input patterns, then a slow sweep of the sum up and down

.param in_swing=0.30
.param hold=200n
.param edge=50p
.param ramp=2u
.param load=5f
.param read_min=0.125
.param half_step=0.020
.csparam vsupply={vdd}
.csparam hold={hold}
.csparam ramp={ramp}
.csparam read_min={read_min}
.csparam half_step={half_step}

VDD vdd 0 {vdd}

* Input i is a square wave of period 2^(i + 1) holds, so the inputs count through the
* patterns 0 to 127, one each hold. Four holds after the count the sum ramps from 0 to 7
* and back, one unit each ramp time, and input i follows it between i and i + 1.
VW0 w0 0 PULSE(0 1 {1*hold} {edge} {edge} {1*hold-edge} {2*hold} 64)
VW1 w1 0 PULSE(0 1 {2*hold} {edge} {edge} {2*hold-edge} {4*hold} 32)
VW2 w2 0 PULSE(0 1 {4*hold} {edge} {edge} {4*hold-edge} {8*hold} 16)
VW3 w3 0 PULSE(0 1 {8*hold} {edge} {edge} {8*hold-edge} {16*hold} 8)
VW4 w4 0 PULSE(0 1 {16*hold} {edge} {edge} {16*hold-edge} {32*hold} 4)
VW5 w5 0 PULSE(0 1 {32*hold} {edge} {edge} {32*hold-edge} {64*hold} 2)
VW6 w6 0 PULSE(0 1 {64*hold} {edge} {edge} {64*hold-edge} {128*hold} 1)
VSUM sum 0 PWL(0 0 {132*hold} 0 {132*hold+7*ramp} 7 {132*hold+14*ramp} 0)
BA0 a0 0 V = {vdd-in_swing} + {in_swing} * (v(w0) + min(max(v(sum) - 0, 0), 1))
BA1 a1 0 V = {vdd-in_swing} + {in_swing} * (v(w1) + min(max(v(sum) - 1, 0), 1))
BA2 a2 0 V = {vdd-in_swing} + {in_swing} * (v(w2) + min(max(v(sum) - 2, 0), 1))
BA3 a3 0 V = {vdd-in_swing} + {in_swing} * (v(w3) + min(max(v(sum) - 3, 0), 1))
BA4 a4 0 V = {vdd-in_swing} + {in_swing} * (v(w4) + min(max(v(sum) - 4, 0), 1))
BA5 a5 0 V = {vdd-in_swing} + {in_swing} * (v(w5) + min(max(v(sum) - 5, 0), 1))
BA6 a6 0 V = {vdd-in_swing} + {in_swing} * (v(w6) + min(max(v(sum) - 6, 0), 1))
BAN0 a0_n 0 V = {2*vdd-in_swing} - v(a0)
BAN1 a1_n 0 V = {2*vdd-in_swing} - v(a1)
BAN2 a2_n 0 V = {2*vdd-in_swing} - v(a2)
BAN3 a3_n 0 V = {2*vdd-in_swing} - v(a3)
BAN4 a4_n 0 V = {2*vdd-in_swing} - v(a4)
BAN5 a5_n 0 V = {2*vdd-in_swing} - v(a5)
BAN6 a6_n 0 V = {2*vdd-in_swing} - v(a6)

* drive the counter through scl_buf_x1, so that it sees the edges and source of an SCL gate
XBIASDRV vbd vdd 0 scl_bias
XDRV0 a0 a0_n x0 xn0 vbd vdd 0 scl_buf_x1
XDRV1 a1 a1_n x1 xn1 vbd vdd 0 scl_buf_x1
XDRV2 a2 a2_n x2 xn2 vbd vdd 0 scl_buf_x1
XDRV3 a3 a3_n x3 xn3 vbd vdd 0 scl_buf_x1
XDRV4 a4 a4_n x4 xn4 vbd vdd 0 scl_buf_x1
XDRV5 a5 a5_n x5 xn5 vbd vdd 0 scl_buf_x1
XDRV6 a6 a6_n x6 xn6 vbd vdd 0 scl_buf_x1

XDUT x0 x1 x2 x3 x4 x5 x6 xn0 xn1 xn2 xn3 xn4 xn5 xn6 s0 s1 s2 s0_n s1_n s2_n vdd 0 cnt73_mv

* a small load on every output
CS0 s0 0 {load}
CS1 s1 0 {load}
CS2 s2 0 {load}
CSN0 s0_n 0 {load}
CSN1 s1_n 0 {load}
CSN2 s2_n 0 {load}

* Integrate with backward Euler. The trapezoidal rule rings from point to point on the
* driver outputs after each edge, and both it and gear-2 stop with a step too small while
* scl_cmp_msb regenerates after a large change of the sum.
.option method=gear maxord=1

* start the first operating point near the bias and the references
.nodeset v(vbd)=0.5 v(xdut.vbn)=0.5 v(xdut.v1)={vdd-0.03} v(xdut.v2)={vdd-0.08} v(xdut.v3)={vdd-0.13}

.control
set num_threads=1
let ramp_start = 132 * hold
let stop = ramp_start + 14 * ramp + 4 * hold
let largest_step = hold / 20
set stop = $&stop
set largest_step = $&largest_step
tran 0.1n $stop 0 $largest_step

* refuse a run that stopped short
let reached = time[length(time) - 1]
if reached lt stop * 0.999
  echo "counter_truth: the transient stopped at $&reached s, short of $&stop s"
  quit 1
end

* differences and the deciding inputs
let split0 = v(s0) - v(s0_n)
let split1 = v(s1) - v(s1_n)
let split2 = v(s2) - v(s2_n)
let split_msb = v(xdut.s) - v(xdut.s_n)
let out1 = v(xdut.vout1) - v(xdut.vout1_n)
let out2 = v(xdut.vout2) - v(xdut.vout2_n)
let out3 = v(xdut.vout3) - v(xdut.vout3_n)
let low1 = v(xdut.vi) - v(xdut.v1)
let low2 = v(xdut.vi) - v(xdut.v2)
let low3 = v(xdut.vi) - v(xdut.v3)
let high1 = v(xdut.vi_n) - v(xdut.v3)
let high2 = v(xdut.vi_n) - v(xdut.v2)
let high3 = v(xdut.vi_n) - v(xdut.v1)
let msb = v(xdut.vi) - v(xdut.vi_n)
let level_sum = v(sum)

* read every pattern just before the next edge
let correct = 0
let settle_max = 0
let settle_time_max = 0
let settle_pattern = 0
let swing_min = 1
let msb_split_min = 1
let pattern = 0
while pattern < 128
  let sample = (pattern + 1) * hold - hold / 20
  let earlier = sample - hold / 4
  set sample = $&sample
  set earlier = $&earlier

  * count the ones from the driven inputs themselves
  let sum = 0
  let input = 0
  while input < 7
    meas tran level find v(x$&input) at=$sample
    meas tran level_n find v(xn$&input) at=$sample
    let sum = sum + (level gt level_n)
    let input = input + 1
  end
  meas tran value0 find split0 at=$sample
  meas tran value1 find split1 at=$sample
  meas tran value2 find split2 at=$sample
  meas tran value_msb find split_msb at=$sample
  meas tran vout1 find out1 at=$sample
  meas tran vout2 find out2 at=$sample
  meas tran vout3 find out3 at=$sample

  * how far the outputs still moved over the last quarter of the hold
  meas tran before0 find split0 at=$earlier
  meas tran before1 find split1 at=$earlier
  meas tran before2 find split2 at=$earlier
  let moved = vector(3)
  let moved[0] = abs(value0 - before0)
  let moved[1] = abs(value1 - before1)
  let moved[2] = abs(value2 - before2)
  if vecmax(moved) gt settle_max
    let settle_max = vecmax(moved)
  end

  * time from the edge until every output that moves stays within 10 % of its final value
  if pattern gt 0
    let edge_time = pattern * hold
    set edge_time = $&edge_time
    foreach output 0 1 2
      meas tran start find split$output at=$edge_time
      let final = value$output
      if abs(start - final) gt 0.1 * abs(final)
        let band = final + 0.1 * abs(final) * (start - final) / abs(start - final)
        set band = $&band
        meas tran entered when split$output=$band cross=LAST from=$edge_time to=$sample
        if entered - edge_time gt settle_time_max
          let settle_time_max = entered - edge_time
          let settle_pattern = pattern
        end
      end
    end
  end

  * expected outputs from the sum
  let want2 = floor(sum / 4)
  let want1 = floor(sum / 2) - 2 * want2
  let want0 = sum - 2 * floor(sum / 2)
  let read2 = value2 gt 0
  let read1 = value1 gt 0
  let read0 = value0 gt 0
  let margins = vector(3)
  let margins[0] = (2 * want0 - 1) * value0
  let margins[1] = (2 * want1 - 1) * value1
  let margins[2] = (2 * want2 - 1) * value2
  let least = vecmin(margins)
  let smallest = vecmin(abs(margins))
  if smallest lt swing_min
    let swing_min = smallest
  end

  * S - S_N of scl_cmp_msb at sums 3 and 4, positive on the side that the sum asks for
  if sum eq 3 | sum eq 4
    let split = (2 * want2 - 1) * value_msb
    if split lt msb_split_min
      let msb_split_min = split
    end
  end
  echo "pattern $&pattern sum $&sum reads $&read2$&read1$&read0 S2 - S2_N $&value2 S1 - S1_N $&value1 S0 - S0_N $&value0 S - S_N $&value_msb Vout1 $&vout1 Vout2 $&vout2 Vout3 $&vout3"

  * list every miss
  if least ge read_min
    let correct = correct + 1
  else
    echo "miss: pattern $&pattern sum $&sum expects $&want2$&want1$&want0, reads $&read2$&read1$&read0, S2 - S2_N $&value2 V, S1 - S1_N $&value1 V, S0 - S0_N $&value0 V, Vout1 $&vout1 V, Vout2 $&vout2 V, Vout3 $&vout3 V"
  end
  let pattern = pattern + 1
end

echo "patterns_correct = $&correct"
echo "swing_min_v = $&swing_min"
echo "msb_split_min_v = $&msb_split_min"
echo "settle_max_v = $&settle_max"
let settle_time_max_ns = settle_time_max * 1e9
echo "slowest pattern $&settle_pattern"
echo "settle_time_max_ns = $&settle_time_max_ns"

* Each threshold between two neighbouring sums, with every output that changes across it,
* the comparator input that decides it (VI - V(k) or VI_N - V(4 - k) of comparator k, or
* VI - VI_N of scl_cmp_msb) and how many half steps from its trip point that input is
* taken for the gain: one for a level comparator, and two for scl_cmp_msb, whose VI and
* VI_N then lie half a step each from their crossing.
set thresholds = ( 0 1 1 2 3 3 3 4 5 5 6 )
set outputs = ( 0 0 1 0 0 1 2 0 0 1 0 )
set inputs = ( low1 low2 low2 low3 msb msb msb high1 high2 high2 high3 )
set halves = ( 1 1 1 1 2 2 2 1 1 1 1 )
let gain_min = 1e3
let hysteresis_max = 0
let index = 1
while index le 11
  set threshold = $thresholds[$&index]
  set output = $outputs[$&index]
  set input = $inputs[$&index]
  set half = $halves[$&index]

  * windows of the up and down sweep: the output's crossing lies between the two sums,
  * and the decisive input is searched half a sum wider on each side
  let first = ramp_start + $threshold * ramp
  let last = ramp_start + ($threshold + 1) * ramp
  let lowest = $threshold - 0.5
  let lowest = lowest * (lowest gt 0)
  let highest = $threshold + 1.5
  let highest = highest - (highest - 7) * (highest gt 7)
  let wide_first = ramp_start + lowest * ramp
  let wide_last = ramp_start + highest * ramp
  let back_first = ramp_start + (13 - $threshold) * ramp
  let back_last = ramp_start + (14 - $threshold) * ramp
  let back_wide_first = ramp_start + (14 - highest) * ramp
  let back_wide_last = ramp_start + (14 - lowest) * ramp
  set first = $&first
  set last = $&last
  set wide_first = $&wide_first
  set wide_last = $&wide_last
  set back_first = $&back_first
  set back_last = $&back_last
  set back_wide_first = $&back_wide_first
  set back_wide_last = $&back_wide_last

  * trip point of the output in both directions, as the decisive input's value there
  meas tran trip_time when split$output=0 from=$first to=$last
  set at = $&trip_time
  meas tran trip_up find $input at=$at
  meas tran trip_time when split$output=0 from=$back_first to=$back_last
  set at = $&trip_time
  meas tran trip_down find $input at=$at
  meas tran below find $input at=$first
  meas tran above find $input at=$last
  let hysteresis = abs(trip_up - trip_down) / abs(above - below)
  if hysteresis gt hysteresis_max
    let hysteresis_max = hysteresis
  end

  * gain from half a step on either side of the trip point, up and down
  * Where the input never gets half a step past the trip point, at sum 0 or 7, the output
  * is taken at the end of the sweep and still divided by half a step.
  let trip = (trip_up + trip_down) / 2
  let gains = vector(4)
  let side = 0
  while side lt 4
    let target = trip + (2 * (side - 2 * floor(side / 2)) - 1) * $half * half_step
    set target = $&target
    if side lt 2
      set from = $wide_first
      set to = $wide_last
    else
      set from = $back_wide_first
      set to = $back_wide_last
    end
    meas tran at_from find $input at=$from
    meas tran at_to find $input at=$to
    if (target - at_from) * (target - at_to) lt 0
      meas tran at_time when $input=$target from=$from to=$to
      set at = $&at_time
    else
      if abs(target - at_from) lt abs(target - at_to)
        set at = $from
      else
        set at = $to
      end
    end
    meas tran value find split$output at=$at
    let gains[side] = abs(value) / half_step
    let side = side + 1
  end
  let least_gain = vecmin(gains)
  if least_gain lt gain_min
    let gain_min = least_gain
  end
  let trip_mv = trip * 1000
  let hysteresis_mv = abs(trip_up - trip_down) * 1000
  let upper = $threshold + 1
  echo "sums $threshold to $&upper: S$output decided by $input, trip $&trip_mv mV, hysteresis $&hysteresis_mv mV or $&hysteresis steps, least gain $&least_gain"
  let index = index + 1
end

echo "chain_gain_min = $&gain_min"
echo "hysteresis_steps = $&hysteresis_max"
.endc

.end
