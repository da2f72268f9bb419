scl_buf_x1 sizing bench with a stand-in 20 uA tail bias

.include corner.inc
.param in_swing=0.30
.csparam vsupply={vdd}
.csparam in_swing={in_swing}

* cell, from its schematic as the make target writes it for ngspice
.include scl_buf_x1.spice

* supply
VDD vdd 0 {vdd}

* stand-in bias: 20 uA into the tail of a second scl_buf_x1
* A is high, so its pair device on Y_N passes the current to the tail, whose gate and
* drain side both sit on VBN. Y, Y_N and VDD of this copy are tied to VBN as well, so its
* loads carry nothing and the diode is exactly the cell's own tail.
IBIAS vdd vbn 20u
XREF vdd 0 vbn vbn vbn vbn 0 scl_buf_x1

* inputs
VA a 0 dc {vdd}
VAN a_n 0 dc {vdd-in_swing}

* one load alone, held at the measured output low, for the hand check
* This copy's tail is off, so the Y load carries all the current of VLOAD.
VLOAD vload 0 dc {vdd-in_swing}
XLONE 0 0 vload vdd 0 vdd 0 scl_buf_x1

* cell with its ground current sensed
VSENSE vss 0 0
XDUT a a_n y y_n vbn vdd vss scl_buf_x1

.control
set num_threads=1

* A high, A_N low
alter va dc = vsupply
alter van dc = vsupply - in_swing
op
let high = v(y)
let low = v(y_n)
let tail = i(vsense) * 1e6
set high1 = $&high
set low1 = $&low
set tail1 = $&tail

* A low, A_N high
alter va dc = vsupply - in_swing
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
