toggle_rate: highest toggle rate of scl_buf_x1 with a fanout of one, VBN from scl_bias

.param period=2n
.param in_swing=0.30

* bias both buffers from scl_bias, as in a row
VDD vdd 0 {vdd}
XBIAS vbn vdd 0 scl_bias

* drive the buffer with a square wave at SCL levels and 20 ps edges
VA a 0 pulse({vdd-in_swing} {vdd} 0 20p 20p {period/2-20p} {period})
VAN a_n 0 pulse({vdd} {vdd-in_swing} 0 20p 20p {period/2-20p} {period})

* load it with one more buffer
XBUF a a_n y y_n vbn vdd 0 scl_buf_x1
XLOAD y y_n z z_n vbn vdd 0 scl_buf_x1

.control
set num_threads=1

* Rates are tried from the lowest up and the list stops at the first miss, so a swing
* that recovers at a higher rate does not count. The interval between the last pass
* and the first miss is then halved a fixed number of times.
set rates = ( 0.25 0.5 0.75 1 1.25 1.5 1.75 2 2.5 3 4 6 8 )
set index = 1
set halvings = 0
set pass = 0
set miss = 0
while $halvings lt 6

  * take the next rate of the list, or the middle of the interval
  if $miss eq 0
    if $index gt $#rates
      break
    end
    set ghz = $rates[$index]
    let next = $index + 1
    set index = $&next
  else
    if $pass eq 0
      break
    end
    let middle = ($pass + $miss) / 2
    set ghz = $&middle
    let next = $halvings + 1
    set halvings = $&next
  end

  * run 20 periods and keep the last two on an even grid of 200 points a period
  let period = 1e-9 / $ghz
  let step = period / 200
  let stop = 20 * period
  let keep = stop - 2 * period
  alterparam period = $&period
  reset
  save v(y) v(y_n)
  tran $&step $&stop $&keep $&step
  linearize v(y) v(y_n)

  * sample Y - Y_N one point before each of the last four input edges
  * A rises at points 400 and 200 of the grid and falls at 300 and 100. Each sample is
  * taken positive when Y - Y_N has the sign of the input before the edge, so an output
  * that does not follow the input counts as a miss.
  let diff = v(y) - v(y_n)
  let levels = vector(4)
  let levels[0] = -diff[399]
  let levels[1] = diff[299]
  let levels[2] = -diff[199]
  let levels[3] = diff[99]
  let swing = vecmin(levels)
  echo "at $ghz GHz the settled swing is $&swing V"

  * keep the rate if the settled swing holds 0.25 V
  if swing ge 0.25
    set pass = $ghz
  else
    set miss = $ghz
  end
end

* print the last rate that held, only when a miss above it bounds the limit
if $pass eq 0
  echo "the settled swing misses 0.25 V at the lowest rate, so no toggle rate is given"
else
  if $miss eq 0
    echo "the settled swing holds 0.25 V at every rate of the list, so no toggle rate is given"
  else
    echo "the settled swing holds 0.25 V at $pass GHz and misses it at $miss GHz"
    echo "toggle_ghz = $pass"
  end
end
.endc

.end
