scl_cmp_msb sizing bench on VBN from scl_bias

.include corner.inc
.include scl_bias.spice
.include scl_cmp_msb.spice
.param common=0.19
.param step=0.040
.param full=0.40
.csparam vsupply={vdd}
.csparam common={common}
.csparam step={step}
.csparam full={full}

* bias from scl_bias, as in a row
VDD vdd 0 {vdd}
XBIAS vbn vdd 0 scl_bias

* comparator with its supply current sensed in its ground pin
VI vi 0 dc {vdd-common}
VIN vi_n 0 dc {vdd-common}
VSENSE vss 0 0
XDUT vi vi_n y y_n s s_n vbn vdd vss scl_cmp_msb

* one tail of scl_buf_x1 on VBN, with its drain at the output tail's level
XTAIL vtail vbn 0 0 sg13_lv_nmos w=1.6u l=1.0u ng=1 m=1
VTAIL vtail 0 dc 0.5

* one output load alone, its drain held at the measured output low
XLOAD vload 0 vdd vdd sg13_lv_pmos w=0.52u l=0.5u ng=1 m=1
VLOAD vload 0 dc 0.9

* one follower alone with its own tail, its gate held at the measured Z levels
VFG fgate 0 dc {vdd}
XFOL vdd fgate fout 0 sg13_lv_nmos w=8u l=0.13u ng=1 m=1
XFOLT fout vbn 0 0 sg13_lv_nmos w=0.4u l=1.0u ng=1 m=1

.control
set num_threads=1
echo "vdd_v = $&vsupply"
let step_mv = step * 1000
echo "step_mv = $&step_mv"

* Four states: sums 3 and 4 one step apart about the common level, sums 0 and 7 apart by
* the full drop. VI is above VI_N at sums 0 and 3, so Y must be 0 there.
set states = ( sum3 sum4 sum0 sum7 )
foreach index 1 2 3 4
  set state = $states[$index]
  if $index eq 1
    alter vi dc = vsupply - common + step / 2
    alter vin dc = vsupply - common - step / 2
  end
  if $index eq 2
    alter vi dc = vsupply - common - step / 2
    alter vin dc = vsupply - common + step / 2
  end
  if $index eq 3
    alter vi dc = vsupply
    alter vin dc = vsupply - full
  end
  if $index eq 4
    alter vi dc = vsupply - full
    alter vin dc = vsupply
  end
  op
  let y_v = v(y)
  let y_n_v = v(y_n)
  let s_v = v(s)
  let s_n_v = v(s_n)
  let z_v = v(xdut.z)
  let z_n_v = v(xdut.z_n)
  echo "y_v_$state = $&y_v"
  echo "y_n_v_$state = $&y_n_v"
  echo "s_v_$state = $&s_v"
  echo "s_n_v_$state = $&s_n_v"
  echo "z_v_$state = $&z_v"
  echo "z_n_v_$state = $&z_n_v"
  if $index eq 3
    let supply_ua = i(vsense) * 1e6
    let tail_ua = -i(vtail) * 1e6
    echo "supply_ua = $&supply_ua"
    echo "tail_ua = $&tail_ua"
    set low = $&y_v
    set z_high = $&z_n_v
    set z_low = $&z_v
  end
end

* trip points, VI swept up and then down across VI_N
alter vin dc = vsupply - common
let start = vsupply - common - 2 * step
let stop = vsupply - common + 2 * step
set start = $&start
set stop = $&stop
dc vi $start $stop 0.0002
meas dc trip find v(vi) when v(y)=v(y_n)
set trip_up = $&trip
dc vi $stop $start -0.0002
meas dc trip find v(vi) when v(y)=v(y_n)
let reference_v = vsupply - common
echo "trip_up_v = $trip_up"
echo "trip_down_v = $&trip"
echo "reference_v = $&reference_v"

* one load alone at the output low of sum 0
alter vload dc = $low
op
let load_ua = i(vload) * 1e6
echo "load_ua = $&load_ua"

* one follower alone at the high and the low of Z at sum 0
alter vfg dc = $z_high
op
let follower_high_v = v(fout)
echo "follower_high_v = $&follower_high_v"
alter vfg dc = $z_low
op
let follower_low_v = v(fout)
echo "follower_low_v = $&follower_low_v"
.endc

.end
