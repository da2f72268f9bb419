cmos_drive: SCL output of scl_buf_x1 from full-swing CMOS inputs, VBN from scl_bias

.csparam vsupply={vdd}

* bias the buffer from scl_bias, as in a row
VDD vdd 0 {vdd}
XBIAS vbn vdd 0 scl_bias

* drive the buffer from CMOS levels with 50 ps edges
* The DC values serve the operating points, and the pulses serve the transient only.
VA a 0 dc {vdd} pulse(0 {vdd} 1n 50p 50p 1.95n 4n)
VAN a_n 0 dc 0 pulse({vdd} 0 1n 50p 50p 1.95n 4n)

* sense the tail current in the buffer's ground pin
XBUF a a_n y y_n vbn vdd vss_buf scl_buf_x1
VSENSE vss_buf 0 0

.control
set num_threads=1

* Every figure is printed for both static states and for both settled halves of the
* transient, so each of the four is judged on its own.
foreach state 1 2

  * set A at VDD and A_N at 0 V, then the reverse
  if $state eq 1
    echo "static: A at VDD, A_N at 0 V"
    alter va dc = vsupply
    alter van dc = 0
  else
    echo "static: A at 0 V, A_N at VDD"
    alter va dc = 0
    alter van dc = vsupply
  end
  op

  * take the levels from the output pair, whichever side is high
  let swing_v = abs(v(y) - v(y_n))
  let high_v = (v(y) + v(y_n) + swing_v) / 2
  let low_v = (v(y) + v(y_n) - swing_v) / 2
  let voh_drop_v = vsupply - high_v
  let vol_drop_v = vsupply - low_v
  let vol_v = low_v
  let tail_ua = i(vsense) * 1e6

  echo "swing_v = $&swing_v"
  echo "voh_drop_v = $&voh_drop_v"
  echo "vol_drop_v = $&vol_drop_v"
  echo "vol_v = $&vol_v"
  echo "tail_ua = $&tail_ua"
end

* run A low, high from 1 ns and low again from 3 ns
tran 5p 5n 0 5p

* average each half over its last 0.5 ns, once the edge has settled
foreach state 1 2
  if $state eq 1
    echo "transient: A high, 2.5 ns to 3.0 ns"
    let window = (time ge 2.5e-9) * (time le 3.0e-9)
  else
    echo "transient: A low, 4.5 ns to 5.0 ns"
    let window = (time ge 4.5e-9) * (time le 5.0e-9)
  end
  let y_v = mean(v(y) * window) / mean(window)
  let y_n_v = mean(v(y_n) * window) / mean(window)

  * take the levels as in the static states
  let swing_v = abs(y_v - y_n_v)
  let high_v = (y_v + y_n_v + swing_v) / 2
  let low_v = (y_v + y_n_v - swing_v) / 2
  let voh_drop_v = vsupply - high_v
  let vol_drop_v = vsupply - low_v
  let vol_v = low_v
  let tail_ua = mean(i(vsense) * window) / mean(window) * 1e6

  echo "swing_v = $&swing_v"
  echo "voh_drop_v = $&voh_drop_v"
  echo "vol_drop_v = $&vol_drop_v"
  echo "vol_v = $&vol_v"
  echo "tail_ua = $&tail_ua"
end

* report the extremes over the whole run, for reading only
let top_v = vecmax(v(y))
let bottom_v = vecmin(v(y))
echo "transient: Y moves between $&bottom_v V and $&top_v V"
let top_v = vecmax(v(y_n))
let bottom_v = vecmin(v(y_n))
echo "transient: Y_N moves between $&bottom_v V and $&top_v V"
.endc

.end
