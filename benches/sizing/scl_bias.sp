scl_bias sizing bench with scl_buf_x1 on its VBN

.include corner.inc
.param in_swing=0.30
.csparam vsupply={vdd}
.csparam in_swing={in_swing}

* cells, from their schematics as the make target writes them for ngspice
.include scl_bias.spice
.include scl_buf_x1.spice

* supply, with the bias cell on its own sense source
VDD vdd 0 {vdd}
VCELL vdd vdd_cell 0
XBIAS vbn vdd_cell 0 scl_bias

* buffer on VBN, with its tail current sensed in its ground
VA a 0 dc {vdd}
VAN a_n 0 dc {vdd-in_swing}
VSENSE vss 0 0
XBUF a a_n y y_n vbn vdd vss scl_buf_x1

* one load alone, fed the measured replica tail current for the check
* This copy's tail is off, so its Y load, the load that MP0 replicates, carries all
* the current of ILOAD.
XLONE 0 0 vload vdd 0 vdd 0 scl_buf_x1
ILOAD vload 0 dc 20u

.control
set num_threads=1

* bias point, with A high and A_N low on the buffer
op
let vbn_v = v(vbn)
let vref_v = v(xbias.vref)
let replica_drop_v = v(vdd) - v(xbias.rep)
let vsw_target_v = 0.25 * v(vdd)
let tail_ua = @n.xbias.xmn1.nsg13_lv_nmos[ids] * 1e6
let supply_ua = i(vcell) * 1e6
let divider_ua = abs(@n.xbias.xr0.nr1[ibody]) * 1e6
let buffer_tail_ua = i(vsense) * 1e6
let startup_na = @n.xbias.xmn7a.nsg13_lv_nmos[ids] * 1e9
let high = v(y)
let low = v(y_n)
set high1 = $&high
set low1 = $&low
set tail = $&tail_ua
echo "vdd_v = $&vsupply"
echo "vbn_v = $&vbn_v"
echo "vref_v = $&vref_v"
echo "replica_drop_v = $&replica_drop_v"
echo "vsw_target_v = $&vsw_target_v"
echo "tail_ua = $&tail_ua"
echo "supply_ua = $&supply_ua"
echo "divider_ua = $&divider_ua"
echo "buffer_tail_ua = $&buffer_tail_ua"
echo "startup_na = $&startup_na"

* A low, A_N high
alter va dc = vsupply - in_swing
alter van dc = vsupply
op
let high = v(y_n)
let low = v(y)
set high2 = $&high
set low2 = $&low

* one load alone carrying the replica tail current
alter iload dc = $tail * 1e-6
op
let check_drop_v = v(vdd) - v(vload)

* take the worse of the two buffer states
.include worse_state.inc

echo "buffer_swing_v = $&worse_swing"
echo "buffer_voh_v = $&worse_high"
echo "buffer_vol_v = $&worse_low"
echo "check_drop_v = $&check_drop_v"
.endc

.end
