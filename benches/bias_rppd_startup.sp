bias_rppd_startup: VBR and the replica drop of scl_bias_rppd after supply ramps of 1 ns and 1 ms

.param ramp=1n

* supply ramp from 0 V, with every node starting at 0 V
* No device in either cell uses VBN, so a scl_bias drives it as it would in a row.
VDD vdd 0 pwl(0 0 {ramp} {vdd})
XBIAS vbr vbn vdd 0 scl_bias_rppd
XROW vbn vdd 0 scl_bias

* one summing stage on VBR at sum 7, its inputs riding on the supply, its current sensed
XSUM vdd vdd vdd vdd vdd vdd vdd x_n x_n x_n x_n x_n x_n x_n vi vi_n vbr vbn vdd vss_sum mv_sum7_rppd
EXN x_n 0 vdd 0 0.75
VSENSE vss_sum 0 0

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
  save v(vdd) v(vbr) v(xbias.rep) i(vsense)
  let step = 1e-9 + 99e-9 * ($ramp gt 1e-6)
  let stop = $ramp + 10e-6
  tran $&step $&stop 0 $&step

  * final values at the end of the run
  let drop = v(vdd) - v(xbias.rep)
  let stage = i(vsense) * 1e6
  let last = length(time) - 1
  let vbr_final = v(vbr)[last]
  let drop_final = drop[last]
  let stage_final = stage[last]
  let drop_target = 0.35 * v(vdd)[last]

  * settle time, at the first sample after the last one outside 1 % of the final value
  let vbr_out = abs(v(vbr) - vbr_final) gt 0.01 * abs(vbr_final)
  let drop_out = abs(drop - drop_final) gt 0.01 * abs(drop_final)
  let vbr_leave = vecmax(vbr_out * time)
  let drop_leave = vecmax(drop_out * time)
  let vbr_settle = (vecmin(time + (time le vbr_leave)) - $ramp) * 1e6
  let drop_settle = (vecmin(time + (time le drop_leave)) - $ramp) * 1e6
  if vbr_settle lt 0
    let vbr_settle = 0
  end
  if drop_settle lt 0
    let drop_settle = 0
  end

  * A stage current under 7 uA means the bias never left the zero-current state.
  if stage_final lt 7
    echo "ramp $tag: the summing stage stays in the zero-current state"
    let vbr_settle = -1
    let drop_settle = -1
  end

  * A value still moving in the last microsecond of the run has not settled.
  if vbr_leave gt stop - 1e-6
    echo "ramp $tag: VBR does not settle within the run"
    let vbr_settle = -1
  end
  if drop_leave gt stop - 1e-6
    echo "ramp $tag: the replica drop does not settle within the run"
    let drop_settle = -1
  end

  echo "ramp $tag: VBR ends at $&vbr_final V and the stage current at $&stage_final uA"
  echo "ramp $tag: the replica drop ends at $&drop_final V against 0.35 VDD = $&drop_target V"
  echo "vbr_settle_us = $&vbr_settle"
  echo "replica_drop_settle_us = $&drop_settle"
end
.endc

.end
