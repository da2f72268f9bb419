bias_startup bench of scl_bias with scl_buf_x1 on VBN, supply ramps of 1 ns and 1 ms

.include corner.inc
.param ramp=1n

* cells, from their schematics as the make target writes them for ngspice
.include scl_bias.spice
.include scl_buf_x1.spice

* supply ramp from 0 V, with every node starting at 0 V
VDD vdd 0 pwl(0 0 {ramp} {vdd})
XBIAS vbn vdd 0 scl_bias

* buffer on VBN, its inputs riding on the supply
XBUF vdd a_n y y_n vbn vdd 0 scl_buf_x1
EAN a_n 0 vdd 0 0.75

.control
set num_threads=1

* one run per ramp, each 10 us past the ramp's end
* The 1 ms run is held to 100 ns steps, so its settle times resolve to 0.1 us.
foreach ramp 1e-9 1e-3
  if $ramp lt 1e-6
    set tag = "1ns"
  else
    set tag = "1ms"
  end
  alterparam ramp = $ramp
  reset
  save v(vbn) @n.xbias.xmn1.nsg13_lv_nmos[ids]
  let step = 1e-9 + 99e-9 * ($ramp gt 1e-6)
  let stop = $ramp + 10e-6
  tran $&step $&stop 0 $&step

  * final values at the end of the run
  let tail = @n.xbias.xmn1.nsg13_lv_nmos[ids] * 1e6
  let last = length(time) - 1
  let vbn_final = v(vbn)[last]
  let tail_final = tail[last]

  * settle time, at the first sample after the last one outside 1 % of the final value
  let vbn_out = abs(v(vbn) - vbn_final) gt 0.01 * abs(vbn_final)
  let tail_out = abs(tail - tail_final) gt 0.01 * abs(tail_final)
  let vbn_leave = vecmax(vbn_out * time)
  let tail_leave = vecmax(tail_out * time)
  let vbn_settle = (vecmin(time + (time le vbn_leave)) - $ramp) * 1e6
  let tail_settle = (vecmin(time + (time le tail_leave)) - $ramp) * 1e6
  if vbn_settle lt 0
    let vbn_settle = 0
  end
  if tail_settle lt 0
    let tail_settle = 0
  end

  * A tail under 1 uA means the cell never left the zero-current state.
  if tail_final lt 1
    echo "ramp $tag: the replica tail stays in the zero-current state"
    let vbn_settle = -1
    let tail_settle = -1
  end

  * A value still moving in the last microsecond of the run has not settled.
  if vbn_leave gt stop - 1e-6
    echo "ramp $tag: VBN does not settle within the run"
    let vbn_settle = -1
  end
  if tail_leave gt stop - 1e-6
    echo "ramp $tag: the replica tail current does not settle within the run"
    let tail_settle = -1
  end

  echo "vbn_settle_us_$tag = $&vbn_settle"
  echo "tail_settle_us_$tag = $&tail_settle"
  echo "vbn_final_v_$tag = $&vbn_final"
  echo "tail_final_ua_$tag = $&tail_final"
end
.endc

.end
