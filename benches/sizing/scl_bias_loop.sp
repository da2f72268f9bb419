scl_bias loop gain with the loop opened at the replica tail gate

.include corner.inc

* cell under test, with the replica tail gate brought out on GATE
* XMN1D loads VBN as the replica tail gate does. ETAIL holds its drain at the
* replica tail node, so its gate capacitance stays that of XMN1.
.subckt scl_bias_open VBN GATE VDD VSS
XRR0 VDD VREF VSS rppd w=0.5e-6 l=26.8e-6
XRR1 VREF DIV1 VSS rppd w=0.5e-6 l=26.8e-6
XRR2 DIV1 DIV2 VSS rppd w=0.5e-6 l=26.8e-6
XRR3 DIV2 VSS VSS rppd w=0.5e-6 l=26.8e-6
XMP0 REP VSS VDD VDD sg13_lv_pmos w=0.52u l=0.5u ng=1 m=1
XMN0 REP VDD TAIL VSS sg13_lv_nmos w=1.6u l=0.13u ng=1 m=1
XMN1 TAIL GATE VSS VSS sg13_lv_nmos w=1.6u l=1.0u ng=1 m=1
XMN1D TAILD VBN VSS VSS sg13_lv_nmos w=1.6u l=1.0u ng=1 m=1
ETAIL TAILD VSS TAIL VSS 1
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

* supply
VDD vdd 0 {vdd}

* cell alone, the least capacitance VBN will ever carry
XBIAS vbn gate vdd 0 scl_bias_open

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
