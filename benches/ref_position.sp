ref_position: V1 to V3 of mv_ref3 between the levels of mv_sum7, both on one VBN from scl_bias

.param in_swing=0.30
.csparam vsupply={vdd}
.csparam in_swing={in_swing}

* bias both cells from one scl_bias, as in a row
VDD vdd 0 {vdd}
XBIAS vbn vdd 0 scl_bias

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
XSUM x0 x1 x2 x3 x4 x5 x6 x0_n x1_n x2_n x3_n x4_n x5_n x6_n vi vi_n vbn vdd 0 mv_sum7

* references, with their current sensed in their ground pin
XREF v1 v2 v3 vbn vdd vss_ref mv_ref3
VSENSE vss_ref 0 0

.control
set num_threads=1

* read the references and the levels at sum 0
op
let level = v(vi)
set vi_0 = $&level
let level = v(vi_n)
set vi_n_0 = $&level
let level = v(v1)
set ref_1 = $&level
let level = v(v2)
set ref_2 = $&level
let level = v(v3)
set ref_3 = $&level
let current = i(vsense) * 1e6
set current = $&current
echo "V1 $&v(v1) V, V2 $&v(v2) V, V3 $&v(v3) V, reference current $current uA"
echo "sum 0: VI $&v(vi) V, VI_N $&v(vi_n) V"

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
  echo "sum $sum: VI $&v(vi) V, VI_N $&v(vi_n) V"
end

* place each V(k) in steps below VI at k - 1 I0, on VI at sums k - 1 and k and on
* VI_N at sums 8 - k and 7 - k
compose vi values $vi_0 $vi_1 $vi_2 $vi_3 $vi_4 $vi_5 $vi_6 $vi_7
compose vi_n values $vi_n_0 $vi_n_1 $vi_n_2 $vi_n_3 $vi_n_4 $vi_n_5 $vi_n_6 $vi_n_7
compose refs values $ref_1 $ref_2 $ref_3
foreach k 1 2 3
  let ref = refs[$k - 1]
  let below = $k - 1
  let above = 8 - $k
  let under = 7 - $k
  let position = (vi[below] - ref) / (vi[below] - vi[$k])
  echo "V$k against VI at sums $&below and $k"
  echo "position_steps = $&position"
  let position = (vi_n[above] - ref) / (vi_n[above] - vi_n[under])
  echo "V$k against VI_N at sums $&above and $&under"
  echo "position_steps = $&position"
end
echo "current_ua = $current"
.endc

.end
