scl_bias sizing bench with scl_buf_x1 on its VBN

.include corner.inc
.csparam vsupply={vdd}

* cell under test, as in its schematic
.subckt scl_bias VBN VDD VSS
XRR0 VDD VREF VSS rppd w=0.5e-6 l=26.8e-6
XRR1 VREF DIV1 VSS rppd w=0.5e-6 l=26.8e-6
XRR2 DIV1 DIV2 VSS rppd w=0.5e-6 l=26.8e-6
XRR3 DIV2 VSS VSS rppd w=0.5e-6 l=26.8e-6
XMP0 REP VSS VDD VDD sg13_lv_pmos w=0.52u l=0.5u ng=1 m=1
XMN0 REP VDD TAIL VSS sg13_lv_nmos w=1.6u l=0.13u ng=1 m=1
XMN1 TAIL VBN VSS VSS sg13_lv_nmos w=1.6u l=1.0u ng=1 m=1
XMN2 DA REP COM VSS sg13_lv_nmos w=1.6u l=1.5u ng=1 m=1
XMN3 DB VREF COM VSS sg13_lv_nmos w=1.6u l=1.5u ng=1 m=1
XMN4 COM VBN VSS VSS sg13_lv_nmos w=0.3u l=3.0u ng=1 m=1
XMP1 DA DA VDD VDD sg13_lv_pmos w=0.5u l=1.0u ng=1 m=2
XMP2 DB DB VDD VDD sg13_lv_pmos w=0.5u l=1.0u ng=1 m=2
XMP3 VBN DA VDD VDD sg13_lv_pmos w=0.5u l=1.0u ng=1 m=1
XMP4 DM DB VDD VDD sg13_lv_pmos w=0.5u l=1.0u ng=1 m=1
XMN5 DM DM VSS VSS sg13_lv_nmos w=0.3u l=3.0u ng=1 m=1
XMN6 VBN DM VSS VSS sg13_lv_nmos w=0.3u l=3.0u ng=1 m=1
XMN7 VDD DA VBN VSS sg13_lv_nmos w=0.3u l=12.0u ng=1 m=1
XMN8 VSS VBN VSS VSS sg13_lv_nmos w=1.6u l=10.6u ng=1 m=1
.ends

* load, as in the scl_buf_x1 schematic
.subckt scl_buf_x1 A A_N Y Y_N VBN VDD VSS
XMP0 Y VSS VDD VDD sg13_lv_pmos w=0.52u l=0.5u ng=1 m=1
XMP1 Y_N VSS VDD VDD sg13_lv_pmos w=0.52u l=0.5u ng=1 m=1
XMN0 Y_N A TAIL VSS sg13_lv_nmos w=1.6u l=0.13u ng=1 m=1
XMN1 Y A_N TAIL VSS sg13_lv_nmos w=1.6u l=0.13u ng=1 m=1
XMN2 TAIL VBN VSS VSS sg13_lv_nmos w=1.6u l=1.0u ng=1 m=1
.ends

* supply, with the bias cell on its own sense source
VDD vdd 0 {vdd}
VCELL vdd vdd_cell 0
XBIAS vbn vdd_cell 0 scl_bias

* buffer on VBN, with its tail current sensed in its ground
VA a 0 dc {vdd}
VAN a_n 0 dc {vdd-0.30}
VSENSE vss 0 0
XBUF a a_n y y_n vbn vdd vss scl_buf_x1

* one load alone, fed the measured replica tail current for the check
XLOAD vload 0 vdd vdd sg13_lv_pmos w=0.52u l=0.5u ng=1 m=1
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
let divider_ua = abs(@n.xbias.xrr0.nr1[ibody]) * 1e6
let buffer_tail_ua = i(vsense) * 1e6
let startup_na = @n.xbias.xmn7.nsg13_lv_nmos[ids] * 1e9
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
alter va dc = vsupply - 0.30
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
