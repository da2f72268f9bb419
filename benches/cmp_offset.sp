cmp_offset: input offset of scl_cmp_msb and scl_cmp_level, VBN from scl_bias

.param in_swing=0.30
.param common=0.19
.param reference=0.075
.param window=0.05
.param other=0.30
.csparam vsupply={vdd}
.csparam in_swing={in_swing}
.csparam common={common}
.csparam reference={reference}
.csparam window={window}
.csparam other={other}

* bias both comparators from scl_bias
VDD vdd 0 {vdd}
XBIAS vbn vdd 0 scl_bias

* scl_cmp_msb at the common level of sums 3 and 4, its S and S_N driving the mux
VMI vim 0 dc {vdd-common}
VMN vimn 0 dc {vdd-common}
XMSB vim vimn y0 yn0 s s_n vbn vdd 0 scl_cmp_msb

* scl_cmp_level with both references in the middle of the range that it compares, and
* the input that the mux leaves out at a summing level of the other half of the sums
VREF ref 0 dc {vdd-reference}
VLI vil 0 dc {vdd-reference}
VLN viln 0 dc {vdd-other}
XLEV vil viln ref ref s s_n y1 yn1 vbn vdd 0 scl_cmp_level

.control
set num_threads=1

* keep the results in the constants plot, which later analyses leave in place
setplot const
let offsets = vector(3)
let hysteresis = vector(3)

* scl_cmp_msb: sweep VI across VI_N both ways
let start = vsupply - common - window
let stop = vsupply - common + window
set start = $&start
set stop = $&stop
dc vmi $start $stop 0.001
meas dc trip find v(vim) when v(y0)=v(yn0)
set up = $&trip
dc vmi $stop $start -0.001
meas dc trip find v(vim) when v(y0)=v(yn0)
let const.offsets[0] = ($up + trip) / 2 - (vsupply - common)
let const.hysteresis[0] = abs($up - trip)

* scl_cmp_level with S at 0: sweep VI across RLO
alter vmi dc = vsupply
alter vmn dc = vsupply - in_swing
let start = vsupply - reference - window
let stop = vsupply - reference + window
set start = $&start
set stop = $&stop
dc vli $start $stop 0.001
meas dc trip find v(vil) when v(y1)=v(yn1)
set up = $&trip
dc vli $stop $start -0.001
meas dc trip find v(vil) when v(y1)=v(yn1)
let const.offsets[1] = ($up + trip) / 2 - (vsupply - reference)
let const.hysteresis[1] = abs($up - trip)

* scl_cmp_level with S at 1: sweep VI_N across RHI
alter vmi dc = vsupply - in_swing
alter vmn dc = vsupply
alter vli dc = vsupply - other
dc vln $start $stop 0.001
meas dc trip find v(viln) when v(y1)=v(yn1)
set up = $&trip
dc vln $stop $start -0.001
meas dc trip find v(viln) when v(y1)=v(yn1)
let const.offsets[2] = ($up + trip) / 2 - (vsupply - reference)
let const.hysteresis[2] = abs($up - trip)

* print each comparison, then the offset of largest magnitude with its sign
setplot const
let offsets = offsets * 1000
let hysteresis = hysteresis * 1000
let msb_mv = offsets[0]
let low_mv = offsets[1]
let high_mv = offsets[2]
echo "offset_msb_mv = $&msb_mv"
echo "offset_low_mv = $&low_mv"
echo "offset_high_mv = $&high_mv"
.include sizing/largest_offset.inc
let largest_hysteresis_mv = vecmax(hysteresis)
echo "hysteresis_max_mv = $&largest_hysteresis_mv"
echo "offset_mv = $&offset_pick"
.endc

.end
