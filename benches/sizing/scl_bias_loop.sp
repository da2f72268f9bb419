scl_bias loop gain with the loop opened at the replica tail gate

.include corner.inc

* cell under test, with the replica tail gate brought out on GATE
* The make target writes scl_bias_open from the cell's schematic. It moves the gate of
* XMN1 to the port GATE and adds XMN1_LOAD, a copy of XMN1 that keeps the gate load on
* VBN, with its drain held at the replica tail node.
.include scl_bias_open.spice

* supply
VDD vdd 0 {vdd}

* cell alone, the least capacitance VBN will ever carry
XBIAS vbn vdd 0 gate scl_bias_open

* break: the inductor closes the loop at DC, the capacitor injects the AC
LBREAK vbn gate 1e9
CBREAK gate inject 1
VINJECT inject 0 dc 0 ac 1

.control
set num_threads=1

* loop gain around the break
op
ac dec 50 1k 10g
let gain = -v(vbn) / v(gate)
let gain_db = db(gain)
let phase = 180 / pi * cph(gain)

* The phase at 1 kHz must be near zero, or the loop feeds back positively.
let unity_gain_mhz = -1
let phase_margin_deg = -1
meas ac loop_gain_db find gain_db at=1e3
meas ac low_phase find phase at=1e3
meas ac unity_hz when gain_db=0 fall=1
meas ac unity_phase find phase when gain_db=0 fall=1
if abs(low_phase) lt 45
  let unity_gain_mhz = unity_hz / 1e6
  let phase_margin_deg = 180 + unity_phase
else
  echo "loop phase at 1 kHz is $&low_phase deg, so the feedback is not negative"
end

echo "loop_gain_db = $&loop_gain_db"
echo "unity_gain_mhz = $&unity_gain_mhz"
echo "phase_margin_deg = $&phase_margin_deg"
.endc

.end
