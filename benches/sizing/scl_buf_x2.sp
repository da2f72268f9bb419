scl_buf_x2 sizing bench on VBN from scl_bias, beside scl_buf_x1

.include corner.inc
.include scl_bias.spice
.include scl_buf_x1.spice
.include scl_buf_x2.spice
.param in_swing=0.30
.csparam vsupply={vdd}
.csparam in_swing={in_swing}

* bias from scl_bias, as in a row
VDD vdd 0 {vdd}
XBIAS vbn vdd 0 scl_bias

* both buffers on the same inputs, each with its supply current sensed in its ground pin
VA a 0 dc {vdd}
VAN a_n 0 dc {vdd-in_swing}
VSENSE vss 0 0
XDUT a a_n y y_n vbn vdd vss scl_buf_x2
VSENSE1 vss1 0 0
XONE a a_n y1 y1_n vbn vdd vss1 scl_buf_x1

.control
set num_threads=1
echo "vdd_v = $&vsupply"

* A at 0 and then at 1, each input at VDD when high and one input swing below when low
set states = ( a0 a1 )
set a_bits = ( 0 1 )
foreach index 1 2
  set state = $states[$index]
  let a_bit = $a_bits[$index]
  let a_level = vsupply - in_swing * (1 - a_bit)
  let a_n_level = vsupply - in_swing * a_bit
  alter va dc = a_level
  alter van dc = a_n_level
  op

  * levels, whichever output is high, and the value read from the output pair
  let y_v = v(y)
  let y_n_v = v(y_n)
  let swing_v = abs(y_v - y_n_v)
  let high_v = (y_v + y_n_v + swing_v) / 2
  let low_v = (y_v + y_n_v - swing_v) / 2
  let voh_drop_v = vsupply - high_v
  let vol_drop_v = vsupply - low_v
  let vol_v = low_v
  let supply_ua = i(vsense) * 1e6
  let y_read = y_v gt y_n_v
  echo "y_v_$state = $&y_v"
  echo "y_n_v_$state = $&y_n_v"
  echo "swing_v_$state = $&swing_v"
  echo "voh_drop_v_$state = $&voh_drop_v"
  echo "vol_drop_v_$state = $&vol_drop_v"
  echo "vol_v_$state = $&vol_v"
  echo "supply_ua_$state = $&supply_ua"
  echo "y_$state = $&y_read"

  * scl_buf_x1 in the same state
  let x1_swing_v = abs(v(y1) - v(y1_n))
  let x1_supply_ua = i(vsense1) * 1e6
  echo "x1_swing_v_$state = $&x1_swing_v"
  echo "x1_supply_ua_$state = $&x1_supply_ua"
end
.endc

.end
