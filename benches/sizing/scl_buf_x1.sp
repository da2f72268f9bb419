scl_buf_x1 sizing bench with a stand-in 20 uA tail bias

.include corner.inc
.csparam vsupply={vdd}
.param wload=0.52u lload=0.5u

* cell under test
.subckt scl_buf_x1 A A_N Y Y_N VBN VDD VSS
XMP0 Y VSS VDD VDD sg13_lv_pmos w={wload} l={lload} ng=1 m=1
XMP1 Y_N VSS VDD VDD sg13_lv_pmos w={wload} l={lload} ng=1 m=1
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

* inputs
VA a 0 dc {vdd}
VAN a_n 0 dc {vdd-0.30}

* one load alone with its drain held at the measured output low, for the hand check
XLOAD vload 0 vdd vdd sg13_lv_pmos w={wload} l={lload} ng=1 m=1
VLOAD vload 0 dc 0.9

* cell with its ground current sensed
VSENSE vss 0 0
XDUT a a_n y y_n vbn vdd vss scl_buf_x1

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

* one load alone at the first state's output low
alter vload dc = $low1
op
let load = i(vload) * 1e6
set hand = $&load

* take the worse of the two states
.include worse_state.inc
let tail_ua = $tail1
let load_ua = $hand

echo "swing_v = $&worse_swing"
echo "voh_v = $&worse_high"
echo "vol_v = $&worse_low"
echo "tail_ua = $&tail_ua"
echo "load_ua = $&load_ua"
.endc

.end
