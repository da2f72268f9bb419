mv_ref3 sizing bench beside mv_sum7, both on VBN from scl_bias

.include corner.inc
.csparam vsupply={vdd}

* cells, from their schematics as the make target writes them for ngspice
.include scl_bias.spice
.include mv_sum7.spice
.include mv_ref3.spice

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

* summing stage and references, their currents sensed in their ground pins
XSUM x0 x1 x2 x3 x4 x5 x6 x0_n x1_n x2_n x3_n x4_n x5_n x6_n vi vi_n vbn vdd vss_sum mv_sum7
VSUM vss_sum 0 0
XREF v1 v2 v3 vbn vdd vss_ref mv_ref3
VREF vss_ref 0 0

* a second summing stage with its tails off, whose VI load alone is fed from ICHECK
XCHECK x0 x1 x2 x3 x4 x5 x6 x0_n x1_n x2_n x3_n x4_n x5_n x6_n vi_c vi_n_c 0 vdd 0 mv_sum7
ICHECK vi_c 0 dc 0

.control
set num_threads=1

* read the references and the levels at sum 0
op
let i0_ua = i(vsum) * 1e6 / 7
let ref_ua = i(vref) * 1e6
set i0 = $&i0_ua
echo "vdd_v = $&vsupply"
echo "i0_ua = $&i0_ua"
echo "ref_ua = $&ref_ua"
echo "v1_v = $&v(v1)"
echo "v2_v = $&v(v2)"
echo "v3_v = $&v(v3)"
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

* feed one load alone with 0.5, 1.5 and 2.5 times the measured I0
foreach k 1 2 3
  alter icheck dc = ($k - 0.5) * $i0 * 1e-6
  op
  echo "check_v_$k = $&v(vi_c)"
end
.endc

.end
