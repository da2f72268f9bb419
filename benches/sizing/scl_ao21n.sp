scl_ao21n sizing bench on VBN from scl_bias

.include corner.inc
.include scl_bias.spice
.include scl_ao21n.spice
.param in_swing=0.30
.csparam vsupply={vdd}
.csparam in_swing={in_swing}

* bias from scl_bias, as in a row
VDD vdd 0 {vdd}
XBIAS vbn vdd 0 scl_bias

* cell at SCL input levels, its supply current sensed in its ground pin
VA a 0 dc {vdd}
VAN a_n 0 dc {vdd-in_swing}
VB b 0 dc {vdd}
VBB b_n 0 dc {vdd-in_swing}
VC c 0 dc {vdd}
VCN c_n 0 dc {vdd-in_swing}
VSENSE vss 0 0
XDUT a a_n b b_n c c_n y y_n vbn vdd vss scl_ao21n

* one tail of scl_buf_x1 on VBN, with its drain at the output tail's level
XTAIL vtail vbn 0 0 sg13_lv_nmos w=1.6u l=1.0u ng=1 m=1
VTAIL vtail 0 dc 0.5

* Each device below copies one of the schematic and must be resized with it.

* each stage tail alone, its drain held at the measured tail node
XSTAGE1 vstage1 vbn 0 0 sg13_lv_nmos w=1.8u l=1.0u ng=1 m=1
VSTAGE1 vstage1 0 dc 0.3
XSTAGE2 vstage2 vbn 0 0 sg13_lv_nmos w=1.91u l=1.0u ng=2 m=1
VSTAGE2 vstage2 0 dc 0.3

* one follower tail alone, its drain held at a measured follower output
XFOLLOW vfollow vbn 0 0 sg13_lv_nmos w=0.4u l=2.0u ng=1 m=1
VFOLLOW vfollow 0 dc 0.8

* one output load alone, fed a measured current
XLOAD vload 0 vdd vdd sg13_lv_pmos w=0.52u l=0.5u ng=1 m=1
ILOAD vload 0 dc 20u

.control
set num_threads=1
echo "vdd_v = $&vsupply"

* Eight vectors in binary order of A, B and C. An input at 1 sits at VDD and its
* complement one input swing below.
set vectors = ( a0_b0_c0 a0_b0_c1 a0_b1_c0 a0_b1_c1 a1_b0_c0 a1_b0_c1 a1_b1_c0 a1_b1_c1 )
set a_bits = ( 0 0 0 0 1 1 1 1 )
set b_bits = ( 0 0 1 1 0 0 1 1 )
set c_bits = ( 0 1 0 1 0 1 0 1 )
foreach index 1 2 3 4 5 6 7 8
  set vector = $vectors[$index]
  let a_bit = $a_bits[$index]
  let b_bit = $b_bits[$index]
  let c_bit = $c_bits[$index]
  let a_level = vsupply - in_swing * (1 - a_bit)
  let a_n_level = vsupply - in_swing * a_bit
  let b_level = vsupply - in_swing * (1 - b_bit)
  let b_n_level = vsupply - in_swing * b_bit
  let c_level = vsupply - in_swing * (1 - c_bit)
  let c_n_level = vsupply - in_swing * c_bit
  alter va dc = a_level
  alter van dc = a_n_level
  alter vb dc = b_level
  alter vbb dc = b_n_level
  alter vc dc = c_level
  alter vcn dc = c_n_level
  op

  * levels, whichever output is high, and the value read from the output pair
  let y_v = v(y)
  let y_n_v = v(y_n)
  let swing_v = abs(y_v - y_n_v)
  let high_v = (y_v + y_n_v + swing_v) / 2
  let low_v = (y_v + y_n_v - swing_v) / 2
  let voh_drop_v = vsupply - high_v
  let vol_drop_v = vsupply - low_v
  let vol_v = low_v
  let supply_ua = i(vsense) * 1e6
  let y_read = y_v gt y_n_v
  echo "y_v_$vector = $&y_v"
  echo "y_n_v_$vector = $&y_n_v"
  echo "swing_v_$vector = $&swing_v"
  echo "voh_drop_v_$vector = $&voh_drop_v"
  echo "vol_drop_v_$vector = $&vol_drop_v"
  echo "vol_v_$vector = $&vol_v"
  echo "supply_ua_$vector = $&supply_ua"
  echo "y_$vector = $&y_read"

  * keep the inner nodes of the vector of DR-4 for the checks below
  if $index eq 3
    let p_v = v(xdut.p)
    let p_n_v = v(xdut.p_n)
    let pf_v = v(xdut.pf)
    let pf_n_v = v(xdut.pf_n)
    let cf_v = v(xdut.cf)
    let cf_n_v = v(xdut.cf_n)
    let t1_v = v(xdut.t1)
    let t2_v = v(xdut.t2)
    echo "p_v = $&p_v"
    echo "p_n_v = $&p_n_v"
    echo "pf_v = $&pf_v"
    echo "pf_n_v = $&pf_n_v"
    echo "cf_v = $&cf_v"
    echo "cf_n_v = $&cf_n_v"
    echo "t1_v = $&t1_v"
    echo "t2_v = $&t2_v"
    set t1 = $&t1_v
    set t2 = $&t2_v
    set follower_nodes = ( $&cf_v $&cf_n_v $&pf_v $&pf_n_v )
  end
end

* tail of scl_buf_x1 on the same VBN
op
let tail_ua = -i(vtail) * 1e6
echo "tail_ua = $&tail_ua"

* each stage tail alone at its tail node of the vector of DR-4
alter vstage1 dc = $t1
alter vstage2 dc = $t2
op
let stage1_ua = -i(vstage1) * 1e6
let stage2_ua = -i(vstage2) * 1e6
echo "stage1_ua = $&stage1_ua"
echo "stage2_ua = $&stage2_ua"
set stage2 = $&stage2_ua

* each follower tail alone at its output of the vector of DR-4
* Each operating point starts a new plot, so the sum is carried in a variable.
set followers = 0
foreach node $follower_nodes
  alter vfollow dc = $node
  op
  let followers_ua = $followers - i(vfollow) * 1e6
  set followers = $&followers_ua
end
echo "followers_ua = $followers"

* one output load alone at the second stage's tail current
alter iload dc = $stage2 * 1e-6
op
let load_drop_v = vsupply - v(vload)
echo "load_drop_v = $&load_drop_v"
.endc

.end
