scl_swing: SCL output levels and currents of scl_buf_x1, scl_buf_x2, scl_ao21n and scl_cmp_msb on VBN from scl_bias

.param in_swing=0.30
.param sum_common=0.19
.param sum_step=0.040
.csparam vsupply={vdd}
.csparam in_swing={in_swing}
.csparam sum_common={sum_common}
.csparam sum_step={sum_step}

* bias every cell from scl_bias, as in a row
VDD vdd 0 {vdd}
XBIAS vbn vdd 0 scl_bias

* input pairs at SCL levels, A shared by every cell
VA a 0 dc {vdd}
VAN a_n 0 dc {vdd-in_swing}
VB b 0 dc {vdd}
VBB b_n 0 dc {vdd-in_swing}
VC c 0 dc {vdd}
VCN c_n 0 dc {vdd-in_swing}

* summing levels of scl_cmp_msb, one step apart about VDD - sum_common as at sums 3 and 4
VVI vi 0 dc {vdd-sum_common}
VVIN vi_n 0 dc {vdd-sum_common}

* cells, each with its current sensed in its ground pin
XBUF a a_n y y_n vbn vdd vss_buf scl_buf_x1
VSENSE vss_buf 0 0
XBUF2 a a_n y2 y2_n vbn vdd vss_buf2 scl_buf_x2
VSENSE2 vss_buf2 0 0
XAO a a_n b b_n c c_n y3 y3_n vbn vdd vss_ao scl_ao21n
VSENSE3 vss_ao 0 0
XCMP vi vi_n y4 y4_n s4 s4_n vbn vdd vss_cmp scl_cmp_msb
VSENSE4 vss_cmp 0 0

.control
set num_threads=1

* Each row sets A, B and C, reads one cell and names the value its function gives.
* scl_ao21n starts at A = 0, B = 1, C = 0 (design review DR-4) and then takes its seven
* other vectors. scl_cmp_msb takes VI one step above VI_N (sum 3, Y at 0) and one step
* below (sum 4, Y at 1), the smallest input it must decide. Every figure is printed in
* every row, so each row is judged on its own.
set cells       = ( scl_buf_x1 scl_buf_x1 scl_buf_x2 scl_buf_x2 scl_ao21n scl_ao21n scl_ao21n scl_ao21n scl_ao21n scl_ao21n scl_ao21n scl_ao21n scl_cmp_msb scl_cmp_msb )
set trues       = ( y          y          y2         y2         y3        y3        y3        y3        y3        y3        y3        y3        y4          y4 )
set complements = ( y_n        y_n        y2_n       y2_n       y3_n      y3_n      y3_n      y3_n      y3_n      y3_n      y3_n      y3_n      y4_n        y4_n )
set senses      = ( vsense     vsense     vsense2    vsense2    vsense3   vsense3   vsense3   vsense3   vsense3   vsense3   vsense3   vsense3   vsense4     vsense4 )
set currents    = ( tail_ua    tail_ua    x2_tail_ua x2_tail_ua ao21n_ua  ao21n_ua  ao21n_ua  ao21n_ua  ao21n_ua  ao21n_ua  ao21n_ua  ao21n_ua  cmp_msb_ua  cmp_msb_ua )
set a_bits      = ( 1          0          1          0          0         0         0         0         1         1         1         1         0           0 )
set b_bits      = ( 0          0          0          0          1         0         0         1         0         0         1         1         0           0 )
set c_bits      = ( 0          0          0          0          0         0         1         1         0         1         0         1         0           0 )
set vi_bits     = ( 0          0          0          0          0         0         0         0         0         0         0         0         1           0 )
set wants       = ( 1          0          1          0          1         0         0         0         1         1         1         1         0           1 )

foreach row 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  set cell = $cells[$row]
  set true = $trues[$row]
  set complement = $complements[$row]
  set sense = $senses[$row]
  set current = $currents[$row]
  let a_bit = $a_bits[$row]
  let b_bit = $b_bits[$row]
  let c_bit = $c_bits[$row]
  let vi_bit = $vi_bits[$row]
  let want = $wants[$row]
  echo "$cell with A at $a_bits[$row], B at $b_bits[$row], C at $c_bits[$row] and VI at $vi_bits[$row] must give Y at $wants[$row]"

  * put each input at VDD when it is 1 and one input swing below when it is 0
  let a_level = vsupply - in_swing * (1 - a_bit)
  let a_n_level = vsupply - in_swing * a_bit
  let b_level = vsupply - in_swing * (1 - b_bit)
  let b_n_level = vsupply - in_swing * b_bit
  let c_level = vsupply - in_swing * (1 - c_bit)
  let c_n_level = vsupply - in_swing * c_bit
  alter va dc = a_level
  alter van dc = a_n_level
  alter vb dc = b_level
  alter vbb dc = b_n_level
  alter vc dc = c_level
  alter vcn dc = c_n_level

  * put VI half a step above the common level when it is 1, and VI_N half a step below
  let vi_level = vsupply - sum_common - sum_step / 2 + sum_step * vi_bit
  let vi_n_level = vsupply - sum_common + sum_step / 2 - sum_step * vi_bit
  alter vvi dc = vi_level
  alter vvin dc = vi_n_level
  op

  * take each output on the side where the function puts it, so a wrong output gives
  * a negative swing
  let level_true = v($true)
  let level_complement = v($complement)
  let swing_v = (2 * want - 1) * (level_true - level_complement)
  let high_v = want * level_true + (1 - want) * level_complement
  let low_v = want * level_complement + (1 - want) * level_true
  let voh_drop_v = vsupply - high_v
  let vol_drop_v = vsupply - low_v
  let vol_v = low_v
  let current_ua = i($sense) * 1e6

  echo "swing_v = $&swing_v"
  echo "voh_drop_v = $&voh_drop_v"
  echo "vol_drop_v = $&vol_drop_v"
  echo "vol_v = $&vol_v"
  echo "$current = $&current_ua"
end
.endc

.end
