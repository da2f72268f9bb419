sum_levels_rppd: VI and VI_N of mv_sum7_rppd at sums 0 to 7, VBR from scl_bias_rppd

.param in_swing=0.30
.csparam vsupply={vdd}
.csparam in_swing={in_swing}

* bias the summing stage from scl_bias_rppd, as in a row
* No device in either cell uses VBN, so a scl_bias drives it as it would in a row.
VDD vdd 0 {vdd}
XBIAS vbr vbn vdd 0 scl_bias_rppd
XROW vbn vdd 0 scl_bias

* start at sum 0, every input one input swing below its complement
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

* sense the stage's current in its ground pin
XSUM x0 x1 x2 x3 x4 x5 x6 x0_n x1_n x2_n x3_n x4_n x5_n x6_n vi vi_n vbr vbn vdd vss_sum mv_sum7_rppd
VSENSE vss_sum 0 0

.control
set num_threads=1

* read the levels at sum 0
op
let level = v(vi)
set vi_0 = $&level
let level = v(vi_n)
set vi_n_0 = $&level
let replica_drop = vsupply - v(xbias.rep)
let current = i(vsense) * 1e6
echo "sum 0: VI $&v(vi) V, VI_N $&v(vi_n) V, stage current $&current uA"
echo "replica drop $&replica_drop V, VBR $&v(vbr) V"

* raise one more input at each sum, X0 first
foreach sum 1 2 3 4 5 6 7
  let input = $sum - 1
  alter vx$&input dc = vsupply
  alter vxn$&input dc = vsupply - in_swing
  op
  let level = v(vi)
  set vi_$sum = $&level
  let level = v(vi_n)
  set vi_n_$sum = $&level
  let current = i(vsense) * 1e6
  echo "sum $sum: VI $&v(vi) V, VI_N $&v(vi_n) V, stage current $&current uA"
end

* print every step of each load from 0 to 4 I0, so that each one is judged
* Both loads are judged, because the level comparators read VI_N as well as VI.
compose vi values $vi_0 $vi_1 $vi_2 $vi_3 $vi_4 $vi_5 $vi_6 $vi_7
compose vi_n values $vi_n_0 $vi_n_1 $vi_n_2 $vi_n_3 $vi_n_4 $vi_n_5 $vi_n_6 $vi_n_7
foreach units 1 2 3 4
  let below = $units - 1
  let above = 8 - $units
  let under = 7 - $units
  let step = (vi[below] - vi[$units]) * 1e3
  echo "VI from sum $&below to $units"
  echo "step_min_mv = $&step"
  let step = (vi_n[above] - vi_n[under]) * 1e3
  echo "VI_N from sum $&above to $&under"
  echo "step_min_mv = $&step"
end

* take each load's drop at 7 I0
let drop = vsupply - vi[7]
echo "VI at sum 7"
echo "drop_max_v = $&drop"
let drop = vsupply - vi_n[0]
echo "VI_N at sum 0"
echo "drop_max_v = $&drop"
echo "current_ua = $&current"
.endc

.end
