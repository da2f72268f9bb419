counter_static: settled operating point of cnt73_mv at each of its 128 input patterns

.param in_swing=0.30
.param hold=200n
.param edge=2n
.param read_min=0.125
.param settle_tol=0.001
.csparam hold={hold}
.csparam in_swing={in_swing}
.csparam read_min={read_min}
.csparam settle_tol={settle_tol}

VDD vdd 0 {vdd}

* Input i is a square wave of period 2^(i + 1) holds at SCL levels, so the inputs count
* through the patterns 0 to 127, one each hold.
VX0 x0 0 PULSE({vdd-in_swing} {vdd} {1*hold} {edge} {edge} {1*hold-edge} {2*hold} 64)
VX1 x1 0 PULSE({vdd-in_swing} {vdd} {2*hold} {edge} {edge} {2*hold-edge} {4*hold} 32)
VX2 x2 0 PULSE({vdd-in_swing} {vdd} {4*hold} {edge} {edge} {4*hold-edge} {8*hold} 16)
VX3 x3 0 PULSE({vdd-in_swing} {vdd} {8*hold} {edge} {edge} {8*hold-edge} {16*hold} 8)
VX4 x4 0 PULSE({vdd-in_swing} {vdd} {16*hold} {edge} {edge} {16*hold-edge} {32*hold} 4)
VX5 x5 0 PULSE({vdd-in_swing} {vdd} {32*hold} {edge} {edge} {32*hold-edge} {64*hold} 2)
VX6 x6 0 PULSE({vdd-in_swing} {vdd} {64*hold} {edge} {edge} {64*hold-edge} {128*hold} 1)
VXN0 xn0 0 PULSE({vdd} {vdd-in_swing} {1*hold} {edge} {edge} {1*hold-edge} {2*hold} 64)
VXN1 xn1 0 PULSE({vdd} {vdd-in_swing} {2*hold} {edge} {edge} {2*hold-edge} {4*hold} 32)
VXN2 xn2 0 PULSE({vdd} {vdd-in_swing} {4*hold} {edge} {edge} {4*hold-edge} {8*hold} 16)
VXN3 xn3 0 PULSE({vdd} {vdd-in_swing} {8*hold} {edge} {edge} {8*hold-edge} {16*hold} 8)
VXN4 xn4 0 PULSE({vdd} {vdd-in_swing} {16*hold} {edge} {edge} {16*hold-edge} {32*hold} 4)
VXN5 xn5 0 PULSE({vdd} {vdd-in_swing} {32*hold} {edge} {edge} {32*hold-edge} {64*hold} 2)
VXN6 xn6 0 PULSE({vdd} {vdd-in_swing} {64*hold} {edge} {edge} {64*hold-edge} {128*hold} 1)

XDUT x0 x1 x2 x3 x4 x5 x6 xn0 xn1 xn2 xn3 xn4 xn5 xn6 s0 s1 s2 s0_n s1_n s2_n vdd 0 cnt73_mv

* Take each operating point from a transient that holds every pattern until the block
* stops moving. A DC sweep from one pattern to the next fails to converge wherever the
* comparator chain switches, and each fallback to gmin and source stepping costs seconds.
* Integrate with backward Euler, because gear-2 and the trapezoidal rule stop with a step
* too small while scl_cmp_msb regenerates after a large change of the sum.
.option method=gear maxord=1

* start the first operating point near the bias and the references
.nodeset v(xdut.vbn)=0.5 v(xdut.v1)={vdd-0.03} v(xdut.v2)={vdd-0.08} v(xdut.v3)={vdd-0.13}

.control
set num_threads=1
let stop = 128 * hold
let largest_step = hold / 20
set stop = $&stop
set largest_step = $&largest_step
tran 0.1n $stop 0 $largest_step

* refuse a run that stopped short
let reached = time[length(time) - 1]
if reached lt stop * 0.999
  echo "counter_static: the transient stopped at $&reached s, short of $&stop s"
  quit 1
end

let split0 = v(s0) - v(s0_n)
let split1 = v(s1) - v(s1_n)
let split2 = v(s2) - v(s2_n)

* An output is read when it lies on the expected side by at least read_min, half the
* least legal swing, so that an SCL gate that takes it switches, and when it moved by less
* than settle_tol over the last quarter of the hold. Anything else counts as a miss.
let correct = 0
let settle_max = 0
let pattern = 0
while pattern < 128
  let sample = (pattern + 1) * hold - hold / 20
  let earlier = sample - hold / 4
  set sample = $&sample
  set earlier = $&earlier

  * count the ones from the input levels themselves
  let sum = 0
  let input = 0
  while input < 7
    meas tran level find v(x$&input) at=$sample
    meas tran level_n find v(xn$&input) at=$sample
    let sum = sum + (level gt level_n)
    let input = input + 1
  end

  * read the outputs, and how far they still moved
  meas tran value0 find split0 at=$sample
  meas tran value1 find split1 at=$sample
  meas tran value2 find split2 at=$sample
  meas tran before0 find split0 at=$earlier
  meas tran before1 find split1 at=$earlier
  meas tran before2 find split2 at=$earlier
  let moved = vector(3)
  let moved[0] = abs(value0 - before0)
  let moved[1] = abs(value1 - before1)
  let moved[2] = abs(value2 - before2)
  let moved_max = vecmax(moved)
  if moved_max gt settle_max
    let settle_max = moved_max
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
  echo "pattern $&pattern sum $&sum reads $&read2$&read1$&read0 S2 - S2_N $&value2 S1 - S1_N $&value1 S0 - S0_N $&value0 moved $&moved_max"

  * list every miss
  if least ge read_min & moved_max lt settle_tol
    let correct = correct + 1
  else
    echo "miss: pattern $&pattern sum $&sum expects $&want2$&want1$&want0, reads $&read2$&read1$&read0, S2 - S2_N $&value2 V, S1 - S1_N $&value1 V, S0 - S0_N $&value0 V, moved $&moved_max V in the last quarter of the hold"
  end
  let pattern = pattern + 1
end

echo "settle_max_v = $&settle_max"
echo "patterns_correct = $&correct"
.endc

.end
