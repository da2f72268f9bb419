scl_swing: SCL output levels and tail current of scl_buf_x1 on VBN from scl_bias

.param in_swing=0.30
.csparam vsupply={vdd}
.csparam in_swing={in_swing}

* bias the buffer from scl_bias, as in a row
VDD vdd 0 {vdd}
XBIAS vbn vdd 0 scl_bias

* drive the buffer at SCL levels and sense its tail in its ground pin
VA a 0 dc {vdd}
VAN a_n 0 dc {vdd-in_swing}
XBUF a a_n y y_n vbn vdd vss_buf scl_buf_x1
VSENSE vss_buf 0 0

.control
set num_threads=1

* Every figure is printed for both input states, so each state is judged on its own.
foreach state 1 2

  * set A high then A_N high, the other input one input swing below VDD
  if $state eq 1
    echo "A high, A_N $&in_swing V below VDD"
    alter va dc = vsupply
    alter van dc = vsupply - in_swing
  else
    echo "A_N high, A $&in_swing V below VDD"
    alter va dc = vsupply - in_swing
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
.endc

.end
