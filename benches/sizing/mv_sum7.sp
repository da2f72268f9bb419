mv_sum7 sizing bench on VBN from scl_bias

.include corner.inc
.csparam vsupply={vdd}

* cells, from their schematics as the make target writes them for ngspice
.include scl_bias.spice
.include mv_sum7.spice

* supply and bias
VDD vdd 0 {vdd}
XBIAS vbn vdd 0 scl_bias

* start at sum 0, every input 0.30 V below its complement
VX0 x0 0 dc {vdd-0.30}
VX1 x1 0 dc {vdd-0.30}
VX2 x2 0 dc {vdd-0.30}
VX3 x3 0 dc {vdd-0.30}
VX4 x4 0 dc {vdd-0.30}
VX5 x5 0 dc {vdd-0.30}
VX6 x6 0 dc {vdd-0.30}
VXN0 x0_n 0 dc {vdd}
VXN1 x1_n 0 dc {vdd}
VXN2 x2_n 0 dc {vdd}
VXN3 x3_n 0 dc {vdd}
VXN4 x4_n 0 dc {vdd}
VXN5 x5_n 0 dc {vdd}
VXN6 x6_n 0 dc {vdd}

* stage under test, its current sensed in its ground pin
XSUM x0 x1 x2 x3 x4 x5 x6 x0_n x1_n x2_n x3_n x4_n x5_n x6_n vi vi_n vbn vdd vss_sum mv_sum7
VSENSE vss_sum 0 0

* a second stage with its tails off, whose VI load alone is fed from ICHECK
* Its pairs carry no current, so VI_C is the drop of one summing load at the
* current that ICHECK forces, without tails or pairs in the path.
XCHECK x0 x1 x2 x3 x4 x5 x6 x0_n x1_n x2_n x3_n x4_n x5_n x6_n vi_c vi_n_c 0 vdd 0 mv_sum7
ICHECK vi_c 0 dc 0

.control
set num_threads=1

* read the levels at sum 0
op
let replica_ua = @n.xbias.xmn1.nsg13_lv_nmos[ids] * 1e6
let supply_ua = i(vsense) * 1e6
let i0_ua = supply_ua / 7
set i0 = $&i0_ua
echo "vdd_v = $&vsupply"
echo "vbn_v = $&v(vbn)"
echo "replica_ua = $&replica_ua"
echo "i0_ua = $&i0_ua"
echo "supply_ua = $&supply_ua"
echo "vi_v_0 = $&v(vi)"
echo "vi_n_v_0 = $&v(vi_n)"

* raise one more input at each sum, X0 first
foreach sum 1 2 3 4 5 6 7
  let input = $sum - 1
  alter vx$&input dc = vsupply
  alter vxn$&input dc = vsupply - 0.30
  op
  echo "vi_v_$sum = $&v(vi)"
  echo "vi_n_v_$sum = $&v(vi_n)"
end

* feed one load alone with 0 to 7 times the measured I0
foreach sum 0 1 2 3 4 5 6 7
  alter icheck dc = $sum * $i0 * 1e-6
  op
  echo "check_v_$sum = $&v(vi_c)"
end
.endc

.end
