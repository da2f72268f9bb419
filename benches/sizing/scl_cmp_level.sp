scl_cmp_level sizing bench on VBN from scl_bias, S and S_N from scl_cmp_msb

.include corner.inc
.include scl_bias.spice
.include scl_cmp_msb.spice
.include scl_cmp_level.spice
.param reference=0.075
.param step=0.040
.param spread=0.20
.param full=0.40
.csparam vsupply={vdd}
.csparam reference={reference}
.csparam step={step}
.csparam spread={spread}
.csparam full={full}

* bias from scl_bias, as in a row
VDD vdd 0 {vdd}
XBIAS vbn vdd 0 scl_bias

* S and S_N from the followers of scl_cmp_msb, S at 0 to begin with
VMI vim 0 dc {vdd}
VMN vimn 0 dc {vdd-full}
XMSB vim vimn y0 yn0 s s_n vbn vdd 0 scl_cmp_msb

* comparator with both references at one level and its supply current sensed
VREF ref 0 dc {vdd-reference}
VI vi 0 dc {vdd-reference}
VIN vi_n 0 dc {vdd-reference}
VSENSE vss 0 0
XDUT vi vi_n ref ref s s_n y y_n vbn vdd vss scl_cmp_level

* one tail of scl_buf_x1 on VBN, with its drain at the output tail's level
XTAIL vtail vbn 0 0 sg13_lv_nmos w=1.6u l=1.0u ng=1 m=1
VTAIL vtail 0 dc 0.5

* one output load alone, its drain held at the measured output low
XLOAD vload 0 vdd vdd sg13_lv_pmos w=0.52u l=0.5u ng=1 m=1
VLOAD vload 0 dc 0.9

.control
set num_threads=1
let step_mv = step * 1000
echo "vdd_v = $&vsupply"
echo "step_mv = $&step_mv"

* Half a step on each side of the reference, with S at 0 (VI against RLO) and at 1 (VI_N
* against RHI), then the ends of the compared range with S at 0. Y must be 1 when VI is
* below RLO or VI_N is above RHI.
set states = ( low_below low_above high_above high_below low_top low_bottom )
foreach index 1 2 3 4 5 6
  set state = $states[$index]
  if ($index eq 1) or ($index ge 5)
    alter vmi dc = vsupply
    alter vmn dc = vsupply - full
    alter vin dc = vsupply - spread
  end
  if $index eq 3
    alter vmi dc = vsupply - full
    alter vmn dc = vsupply
    alter vi dc = vsupply - spread
  end
  if $index eq 1
    alter vi dc = vsupply - reference - step / 2
  end
  if $index eq 2
    alter vi dc = vsupply - reference + step / 2
  end
  if $index eq 3
    alter vin dc = vsupply - reference + step / 2
  end
  if $index eq 4
    alter vin dc = vsupply - reference - step / 2
  end
  if $index eq 5
    alter vi dc = vsupply
  end
  if $index eq 6
    alter vi dc = vsupply - spread
  end
  op
  let y_v = v(y)
  let y_n_v = v(y_n)
  echo "y_v_$state = $&y_v"
  echo "y_n_v_$state = $&y_n_v"
  if $index eq 5
    let supply_ua = i(vsense) * 1e6
    let tail_ua = -i(vtail) * 1e6
    echo "supply_ua = $&supply_ua"
    echo "tail_ua = $&tail_ua"
    set low = $&y_v
  end
end

* trip points with S at 0, VI swept up and then down across RLO
alter vmi dc = vsupply
alter vmn dc = vsupply - full
alter vin dc = vsupply - spread
let start = vsupply - reference - 2 * step
let stop = vsupply - reference + 2 * step
set start = $&start
set stop = $&stop
dc vi $start $stop 0.0002
meas dc trip find v(vi) when v(y)=v(y_n)
set trip_up = $&trip
dc vi $stop $start -0.0002
meas dc trip find v(vi) when v(y)=v(y_n)
echo "trip_up_v_low = $trip_up"
echo "trip_down_v_low = $&trip"

* trip points with S at 1, VI_N swept across RHI
alter vmi dc = vsupply - full
alter vmn dc = vsupply
alter vi dc = vsupply - spread
dc vin $start $stop 0.0002
meas dc trip find v(vi_n) when v(y)=v(y_n)
set trip_up = $&trip
dc vin $stop $start -0.0002
meas dc trip find v(vi_n) when v(y)=v(y_n)
echo "trip_up_v_high = $trip_up"
echo "trip_down_v_high = $&trip"
let reference_v = vsupply - reference
echo "reference_v = $&reference_v"

* one load alone at the output low of the top state
alter vload dc = $low
op
let load_ua = i(vload) * 1e6
echo "load_ua = $&load_ua"
.endc

.end
