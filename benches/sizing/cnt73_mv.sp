cnt73_mv block currents, each block of the counter on its own ground sense

.include corner.inc
.include scl_bias.spice
.include mv_sum7.spice
.include mv_ref3.spice
.include scl_cmp_msb.spice
.include scl_cmp_level.spice
.include scl_ao21n.spice
.include scl_buf_x1.spice
.param in_swing=0.30
.csparam vsupply={vdd}
.csparam in_swing={in_swing}

VDD vdd 0 {vdd}

* inputs at SCL levels, all at 0 to begin with
VX0 x0 0 dc {vdd-in_swing}
VX1 x1 0 dc {vdd-in_swing}
VX2 x2 0 dc {vdd-in_swing}
VX3 x3 0 dc {vdd-in_swing}
VX4 x4 0 dc {vdd-in_swing}
VX5 x5 0 dc {vdd-in_swing}
VX6 x6 0 dc {vdd-in_swing}
VXN0 xn0 0 dc {vdd}
VXN1 xn1 0 dc {vdd}
VXN2 xn2 0 dc {vdd}
VXN3 xn3 0 dc {vdd}
VXN4 xn4 0 dc {vdd}
VXN5 xn5 0 dc {vdd}
VXN6 xn6 0 dc {vdd}

* the blocks of cnt73_mv wired as in its schematic, each with its own ground
XBIAS vbn vdd vss_bias scl_bias
XSUM x0 x1 x2 x3 x4 x5 x6 xn0 xn1 xn2 xn3 xn4 xn5 xn6 vi vi_n vbn vdd vss_sum mv_sum7
XREF v1 v2 v3 vbn vdd vss_ref mv_ref3
XMSB vi vi_n vo vo_n s s_n vbn vdd vss_msb scl_cmp_msb
XLEVEL1 vi vi_n v1 v3 s s_n vout1 vout1_n vbn vdd vss_level scl_cmp_level
XLEVEL2 vi vi_n v2 v2 s s_n vout2 vout2_n vbn vdd vss_level scl_cmp_level
XLEVEL3 vi vi_n v3 v1 s s_n vout3 vout3_n vbn vdd vss_level scl_cmp_level
XAO vout3 vout3_n vout1 vout1_n vout2 vout2_n f f_n vbn vdd vss_ao scl_ao21n
XOUT0 f f_n s0 s0_n vbn vdd vss_out scl_buf_x1
XOUT1 vout2 vout2_n s1 s1_n vbn vdd vss_out scl_buf_x1
XOUT2 vo vo_n s2 s2_n vbn vdd vss_out scl_buf_x1
VBIAS vss_bias 0 0
VSUM vss_sum 0 0
VREF vss_ref 0 0
VMSB vss_msb 0 0
VLEVEL vss_level 0 0
VAO vss_ao 0 0
VOUT vss_out 0 0

* one tail of scl_buf_x1 on VBN, with its drain at the output tail's level
XTAIL vtail vbn 0 0 sg13_lv_nmos w=1.6u l=1.0u ng=1 m=1
VTAIL vtail 0 dc 0.5

* start each operating point near the bias and the references
.nodeset v(vbn)=0.5 v(v1)={vdd-0.03} v(v2)={vdd-0.08} v(v3)={vdd-0.13}

.control
set num_threads=1
echo "vdd_v = $&vsupply"

* Sums 0, 3, 4 and 7 from patterns 0, 7, 15 and 127. The currents move a little with
* the state through the drain voltages of the tails.
set states = ( sum0 sum3 sum4 sum7 )
set patterns = ( 0 7 15 127 )
foreach index 1 2 3 4
  set state = $states[$index]
  set pattern = $patterns[$index]
  foreach input 0 1 2 3 4 5 6
    let bit = floor($pattern / 2^$input) - 2 * floor($pattern / 2^($input + 1))
    alter vx$input dc = vsupply - in_swing + in_swing * bit
    alter vxn$input dc = vsupply - in_swing * bit
  end
  op
  let s_split = v(s2) - v(s2_n)
  echo "s2_split_v_$state = $&s_split"
  foreach block bias sum ref msb level ao out
    let current = i(v$block) * 1e6
    echo "{$block}_ua_$state = $&current"
  end
  if $index eq 1
    let tail_ua = -i(vtail) * 1e6
    echo "tail_ua = $&tail_ua"
  end
end
.endc

.end
