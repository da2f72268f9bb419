toggle_rate: highest toggle rate of scl_buf_x1 with a fanout of one, VBN from scl_bias

.param period=2n

* bias both buffers from scl_bias, as in a row
VDD vdd 0 {vdd}
XBIAS vbn vdd 0 scl_bias

* drive the buffer with a square wave at SCL levels and 20 ps edges
VA a 0 pulse({vdd-0.30} {vdd} 0 20p 20p {period/2-20p} {period})
VAN a_n 0 pulse({vdd} {vdd-0.30} 0 20p 20p {period/2-20p} {period})

* load it with one more buffer
XBUF a a_n y y_n vbn vdd 0 scl_buf_x1
XLOAD y y_n z z_n vbn vdd 0 scl_buf_x1

.control
set num_threads=1

* Rates are tried from the lowest up, and the toggle rate is the last one before the
* first miss, so a swing that recovers at a higher rate does not count.
set toggle = -1
set missed = 0
foreach ghz 0.5 1 2 3 4 5 6 8

  * run 20 periods and keep the last two
  let period = 1e-9 / $ghz
  let step = period / 200
  let stop = 20 * period
  let keep = stop - 2 * period
  alterparam period = $&period
  reset
  save v(y) v(y_n)
  tran $&step $&stop $&keep $&step

  * take half the peak-to-peak of Y - Y_N as the swing
  let diff = v(y) - v(y_n)
  let swing = (vecmax(diff) - vecmin(diff)) / 2
  echo "at $ghz GHz the swing is $&swing V"

  * keep the rate while every lower rate has held 0.25 V
  if swing ge 0.25
    if $missed eq 0
      set toggle = $ghz
    end
  else
    set missed = 1
  end
end

if $toggle lt 0
  echo "the swing is under 0.25 V even at the lowest rate"
end
echo "toggle_ghz = $toggle"
.endc

.end
