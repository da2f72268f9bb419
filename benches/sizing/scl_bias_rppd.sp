scl_bias_rppd sizing bench with mv_sum7_rppd on its VBR

.include corner.inc
.csparam vsupply={vdd}

* cells, from their schematics as the make target writes them for ngspice
.include scl_bias_rppd.spice
.include mv_sum7_rppd.spice

* supply, with the bias cell on its own sense source
* No device in either cell uses VBN, so it is tied to ground.
VDD vdd 0 {vdd}
VCELL vdd vdd_cell 0
XBIAS vbr 0 vdd_cell 0 scl_bias_rppd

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
XSUM x0 x1 x2 x3 x4 x5 x6 x0_n x1_n x2_n x3_n x4_n x5_n x6_n vi vi_n vbr 0 vdd vss_sum mv_sum7_rppd
VSENSE vss_sum 0 0

.control
set num_threads=1

* read the bias point and the levels at sum 0
op
let replica_drop_v = v(vdd) - v(xbias.rep)
let replica_ua = @n.xbias.xmn0p.nsg13_lv_nmos[ids] + @n.xbias.xmn1p.nsg13_lv_nmos[ids]
let replica_ua = replica_ua + @n.xbias.xmn2p.nsg13_lv_nmos[ids] + @n.xbias.xmn3p.nsg13_lv_nmos[ids]
let replica_ua = replica_ua + @n.xbias.xmn4p.nsg13_lv_nmos[ids] + @n.xbias.xmn5p.nsg13_lv_nmos[ids]
let replica_ua = (replica_ua + @n.xbias.xmn6p.nsg13_lv_nmos[ids]) * 1e6
let supply_ua = i(vsense) * 1e6
let cell_ua = i(vcell) * 1e6
echo "vdd_v = $&vsupply"
echo "vbr_v = $&v(vbr)"
echo "vref_v = $&v(xbias.vref)"
echo "replica_drop_v = $&replica_drop_v"
echo "replica_ua = $&replica_ua"
echo "supply_ua = $&supply_ua"
echo "cell_ua = $&cell_ua"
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
.endc

.end
