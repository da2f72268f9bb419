scl_buf_x1 sizing bench with a stand-in 20 uA tail bias

.include corner.inc
.csparam vsupply={vdd}

* cell under test
.subckt scl_buf_x1 A A_N Y Y_N VBN VDD VSS
XMP0 Y VSS VDD VDD sg13_lv_pmos w=0.52u l=0.5u ng=1 m=1
XMP1 Y_N VSS VDD VDD sg13_lv_pmos w=0.52u l=0.5u ng=1 m=1
XMN0 Y_N A TAIL VSS sg13_lv_nmos w=1.6u l=0.13u ng=1 m=1
XMN1 Y A_N TAIL VSS sg13_lv_nmos w=1.6u l=0.13u ng=1 m=1
XMN2 TAIL VBN VSS VSS sg13_lv_nmos w=1.6u l=1.0u ng=1 m=1
.ends

* supply
VDD vdd 0 {vdd}

* stand-in bias until scl_bias exists
* The diode device must stay equal to XMN2 so that the tail copies 20 uA.
IBIAS vdd vbn 20u
XMBIAS vbn vbn 0 0 sg13_lv_nmos w=1.6u l=1.0u ng=1 m=1

* inputs, one rising edge of A for the transient
VA a 0 dc {vdd} pwl(0 {vdd-0.30} 100p {vdd-0.30} 120p {vdd})
VAN a_n 0 dc {vdd-0.30} pwl(0 {vdd} 100p {vdd} 120p {vdd-0.30})

* cell with its ground current sensed
VSENSE vss 0 0
XDUT a a_n y y_n vbn vdd vss scl_buf_x1
CY y 0 5f
CYN y_n 0 5f

.control
set num_threads=1

* A high, A_N low
alter va dc = vsupply
alter van dc = vsupply - 0.30
op
let high = v(y)
let low = v(y_n)
let tail = i(vsense) * 1e6
set high1 = $&high
set low1 = $&low
set tail1 = $&tail

* A low, A_N high
alter va dc = vsupply - 0.30
alter van dc = vsupply
op
let high = v(y_n)
let low = v(y)
set high2 = $&high
set low2 = $&low

* off device at 0.25 V of input swing
alter va dc = vsupply
alter van dc = vsupply - 0.25
op
let share = 100 * @n.xdut.xmn1.nsg13_lv_nmos[ids] / i(vsense)
set share1 = $&share

* rising edge into 5 fF per output
tran 0.5p 800p
let input_diff = v(a) - v(a_n)
let output_diff = v(y) - v(y_n)
meas tran rise_delay trig input_diff val=0 rise=1 targ output_diff val=0 rise=1

* take the worse of the two states
compose swings values ($high1 - $low1) ($high2 - $low2)
compose highs values $high1 $high2
compose lows values $low1 $low2
let swing_v = vecmin(swings)
let voh_v = vecmin(highs)
let vol_v = vecmax(lows)
let tail_ua = $tail1
let off_share_pct = $share1
let delay_ps = rise_delay * 1e12

echo "swing_v = $&swing_v"
echo "voh_v = $&voh_v"
echo "vol_v = $&vol_v"
echo "tail_ua = $&tail_ua"
echo "off_share_pct = $&off_share_pct"
echo "delay_ps = $&delay_ps"
.endc

.end
