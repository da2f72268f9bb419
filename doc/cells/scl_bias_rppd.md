# scl_bias_rppd

scl_bias_rppd sets VBR, the gate voltage of the half tails of mv_sum7_rppd, so that one rppd summing load of that stage drops 0.35 VDD at 7 I0 at every corner and resistor corner. It is scl_bias with a replica of the summing stage in place of the replica of scl_buf_x1. An rppd load XR20, equal to one summing load of mv_sum7_rppd, feeds seven pair devices with their gates on VDD, and these feed fourteen half tails with their gates on VBR, which is the summing stage's unit seven times over. An rppd divider of twenty equal segments gives VREF = 0.65 VDD, and the amplifier of scl_bias moves VBR until REP, the drain of the replica load, equals VREF. Every stage on VBR then carries the replica current of 7 I0, so I0 R stays at 0.05 VDD whatever the sheet resistance of the rppd, and the steps and the drop at 7 I0 follow VDD alone. VBN, which follows the PMOS loads, would move I0 about 2.4:1 over the corners against the 1.79:1 that the step and drop limits allow for linear loads (design review, DR-15).

VBN passes through the cell on the bias line (Metal3 track 3) and no device uses it, so the cell abuts any SCL cell in a row and passes VBN on. VBR is an ordinary Metal3 pin on track 5 that stops one track short of each cell edge, and it is joined to mv_sum7_rppd at block level like any signal (DR-19).

## Pins

| Pin | Direction | Description |
|---|---|---|
| VBR | output | tail bias of mv_sum7_rppd, 0.51 to 0.55 V at tt, ss and the resistor corners |
| VBN | input | SCL tail bias, passed through on the bias line with no device on it |
| VDD | supply | 1.2 V |
| VSS | supply | ground |

## Amplifier and start-up

The amplifier, its mirrors, the start-up device and the MOS capacitor are those of scl_bias with the same sizes, with VBN renamed VBR. The scl_bias page describes them (sections "Amplifier" and "Start-up and decoupling"). When REP rises above VREF, the replica carries too little current, so MN2 takes more of the amplifier tail and VBR rises.

VREF sits at 0.65 VDD (0.70 V at ss to 0.86 V at ff), 0.11 to 0.13 V under the VREF of scl_bias, and VBR sits at 0.47 to 0.55 V. In the operating-point runs below, the amplifier's common source COM sits at 0.41 V at ss and 0.45 V at tt. The start-up pair MN7A and MN7B carries 0.2 to 4.5 nA at tt, ss and the resistor corners and 145 to 239 nA at ff, where it pushes the replica drop 2.4 % (res bcs) and 4.8 % (res wcs) above 0.35 VDD. MN8 and the gates of the fourteen half tails (19.3 um2 together, against the 1.6 um2 of the replica tail of scl_bias) load VBR.

## Devices

The NMOS bulks are on VSS, and the PMOS bulks and every rppd bulk on VDD, because every resistor lies over NWell in the PMOS region. The schematic has 33 MOS devices, 21 rppd segments and MP1 and MP2 with two fingers each (m=2). Every other device has one (ng=1, m=1).

| Name | Type | W (um) | L (um) | Role |
|---|---|---|---|---|
| XR20 | rppd | 0.50 | 11.92 | replica load from VDD to REP, one summing load of mv_sum7_rppd |
| MN0P to MN6P | sg13_lv_nmos | 1.60 | 0.13 | replica pair devices, gate on VDD, drain REP, source TAIL |
| MN0T to MN13T | sg13_lv_nmos | 0.69 | 2.00 | replica half tails, gate VBR, drain TAIL |
| XR0 to XR6 | rppd | 0.50 | 5.20 | divider segments from VDD to VREF |
| XR7 to XR19 | rppd | 0.50 | 5.20 | divider segments from VREF to VSS |
| MN2, MN3 | sg13_lv_nmos | 1.60 | 1.50 | amplifier inputs, gates REP and VREF |
| MN4 | sg13_lv_nmos | 0.30 | 3.00 | amplifier tail, gate VBR |
| MP1, MP2 | sg13_lv_pmos | 0.50 (m=2) | 1.00 | diode loads of MN2 (DA) and MN3 (DB) |
| MP3 | sg13_lv_pmos | 0.50 | 1.00 | output source into VBR, gate DA |
| MP4 | sg13_lv_pmos | 0.50 | 1.00 | mirror of MN3 into DM, gate DB |
| MN5 | sg13_lv_nmos | 0.30 | 3.00 | diode of the output mirror (DM) |
| MN6 | sg13_lv_nmos | 0.30 | 3.00 | output sink from VBR, gate DM |
| MN7A, MN7B | sg13_lv_nmos | 0.30 | 5.86 | start-up in two series halves, gates on DA, from VDD to VBR |
| MN8 | sg13_lv_nmos | 1.60 | 10.60 | MOS capacitor, gate VBR |

The replica devices are those of mv_sum7_rppd with all seven pairs on, so the replica current equals the stage current, which is 7 I0 at every sum. The divider is a chain of twenty equal segments, seven above VREF and thirteen below, which makes VREF exactly 0.65 VDD whatever the sheet resistance.

The scratch sizing run that set the schematic gave the segments 5.00 um and XR20 11.80 um. The generator puts an rppd's second head contact on a Metal2 track only for l = 0.48 k - 0.56 um, so the segments are drawn at 5.20 um (k = 12) and XR20 at 11.92 um (k = 26), the nearest lengths on the grid. XR20 must stay equal to the summing loads XR0 and XR1 of mv_sum7_rppd, which therefore take 11.92 um as well. The operating-point runs below were made with these lengths in both cells. Repeated by hand with the scratch lengths, the same runs give steps within 0.11 mV and drops at 7 I0 within 0.06 mV of those below at tt, ss and the resistor corners, and within 0.70 mV at ff, and a divider current of 22.40 uA at tt against 21.58 uA.

## Measured figures

The sign-off judges the cell through two benches. bias_rppd_startup ramps the supply of scl_bias_rppd and one mv_sum7_rppd from 0 V in 1 ns and in 1 ms and prints the settle times of VBR and of the replica drop (rows vbr_settle and replica_drop_settle, each at most 2 us). sum_levels_rppd prints the replica drop and VBR beside the levels of mv_sum7_rppd. In both benches a scl_bias drives VBN, as it would in a row. The figures below come from `signoff run signoff/zrs.toml` on the extracted netlists of both cells, at the sign-off's corners tt (mos_tt, res_typ, 1.20 V, 25 C), ss (mos_ss, res_wcs, 1.08 V, 125 C), res_bcs and res_wcs (mos_tt, 1.20 V, 25 C).

| Figure | tt | ss | res_bcs | res_wcs | Limit |
|---|---|---|---|---|---|
| VBR (V) | 0.5203 | 0.5499 | 0.5360 | 0.5067 | |
| Replica drop VDD - REP (V) | 0.4179 | 0.3745 | 0.4176 | 0.4183 | |
| 0.35 VDD (V) | 0.420 | 0.378 | 0.420 | 0.420 | |
| Stage current of mv_sum7_rppd at sum 7 (uA) | 67.49 | 54.11 | 74.75 | 61.54 | |
| VBR settle time after the 1 ns ramp (us) | 0.368 | 0.744 | 0.381 | 0.357 | at most 2 (vbr_settle) |
| Replica drop settle time after the 1 ns ramp (us) | 0.397 | 0.802 | 0.409 | 0.386 | at most 2 (replica_drop_settle) |

After the 1 ms ramps both values are within 1 % of their final values when the ramp ends, so both settle times are 0 at every corner. In the 30 mismatch samples of sum_levels_rppd at tt (seeds 1 to 30, in the same run), the replica drop lies from 0.4075 to 0.4308 V, with a mean of 0.4171 V and a sigma of 5.3 mV, and VBR from 0.5151 to 0.5269 V. The amplifier's offset moves the replica drop one for one, as in scl_bias. The step and drop rows of mv_sum7_rppd hold in every sample (see the page of mv_sum7_rppd).

The fast corner is not in the sign-off (plan:corner:ff). signoff/fast.toml adds it at both resistor corners (mos_ff, 1.32 V, -40 C), and `signoff sim signoff/fast.toml bias_rppd_startup --corner ff_res_bcs` (and `ff_res_wcs`) gives VBR settle times of 0.146 and 0.132 us and replica drop settle times of 0.159 and 0.144 us on the extracted cells. The ff operating point in the table below, and the divider, amplifier and start-up currents at every corner, come from runs by hand.

### Runs by hand

The runs below used ngspice 45 (one thread) on the schematics of scl_bias_rppd and of mv_sum7_rppd, written as ngspice netlists by benches/sizing/cdl_netlist.sh, with the loads of mv_sum7_rppd at 11.92 um. The cell drives one mv_sum7_rppd on VBR, VBN is held at 0.5 V, and the inputs swing 0.30 V as in the sizing deck of mv_sum7. 0 V sources in series with XR0, XR20 and MN7A give the divider, replica and start-up currents, and the stage current is sensed in the ground pin of mv_sum7_rppd. The same runs on the netlist from `signoff extract signoff/zrs.toml scl_bias_rppd` give the same figures to the digits shown at every corner. The sizing deck of the pair (`make sizing-scl_bias_rppd-CORNER`) repeats the operating point at tt, ss, ff, res_bcs and res_wcs and checks it against 0.35 VDD.

| Figure | tt (mos_tt, res_typ, 1.20 V, 25 C) | ss (mos_ss, res_wcs, 1.08 V, 125 C) | res bcs (mos_tt, 1.20 V, 25 C) | res wcs (mos_tt, 1.20 V, 25 C) | ff, res bcs (mos_ff, 1.32 V, -40 C) | ff, res wcs (mos_ff, 1.32 V, -40 C) |
|---|---|---|---|---|---|---|
| VBR (V) | 0.520 | 0.550 | 0.536 | 0.507 | 0.490 | 0.468 |
| VREF (V) | 0.780 | 0.702 | 0.780 | 0.780 | 0.858 | 0.858 |
| Replica drop VDD - REP (V) | 0.4179 | 0.3745 | 0.4176 | 0.4183 | 0.4730 | 0.4841 |
| 0.35 VDD (V) | 0.420 | 0.378 | 0.420 | 0.420 | 0.462 | 0.462 |
| Replica drop against 0.35 VDD (%) | -0.51 | -0.92 | -0.58 | -0.41 | +2.38 | +4.79 |
| Replica current, 7 I0 (uA) | 67.49 | 54.11 | 74.75 | 61.54 | 85.31 | 71.79 |
| Stage current of mv_sum7_rppd (uA) | 67.49 | 54.11 | 74.75 | 61.54 | 85.31 | 71.79 |
| Smallest step from 0 to 4 I0 (mV) | 59.56 | 53.18 | 59.50 | 59.63 | 67.53 | 69.14 |
| Drop at 7 I0 (V) | 0.4171 | 0.3731 | 0.4168 | 0.4176 | 0.4725 | 0.4837 |
| Divider current (uA) | 21.58 | 17.47 | 23.85 | 19.71 | 26.37 | 21.81 |
| Amplifier current (uA) | 2.29 | 1.77 | 2.52 | 2.09 | 3.04 | 2.59 |
| Start-up device current (nA) | 2.4 | 0.2 | 1.1 | 4.5 | 145.4 | 238.6 |
| Cell supply current (uA) | 91.36 | 73.34 | 101.12 | 83.35 | 114.86 | 96.43 |

The replica drop lies within 0.92 % under 0.35 VDD at tt, ss and both resistor corners. At ff the start-up device conducts and lifts it, and the drop at 7 I0 reaches 0.484 V, under the 0.50 V of the mv_drop row. With MN7A taken out of the netlist, the same runs at ff give replica drops of 0.4600 V (res bcs) and 0.4602 V (res wcs), 0.4 % under 0.35 VDD, so the start-up current accounts for the whole excess. The row mv_step asks at least 40 mV and mv_drop at most 0.50 V (specification, the rows of mv_sum7 and mv_sum7_rppd). The replica current and the stage current, sensed in different places, agree to 0.01 %, and VREF is 0.65 VDD to the digits shown, which is what the ratio of the divider gives by hand. The amplifier current is the cell current less the divider, replica and start-up currents.

The start-up runs by hand use the same netlists, with the supply ramped from 0 V in 1 ns and in 1 ms as in benches/sizing/bias_startup.sp, every node starting at 0 V, the inputs of mv_sum7_rppd riding at VDD and 0.75 VDD, and a run of 10 us past the ramp's end. A settle time is the time after the ramp's end from which VBR, or the replica drop, stays within 1 % of its final value. The 1 ms runs take steps of at most 100 ns.

| Figure | tt, 1 ns | ss, 1 ns | res bcs, 1 ns | res wcs, 1 ns | Limit of the bias_rppd_startup rows |
|---|---|---|---|---|---|
| VBR settle time, schematic (us) | 0.352 | 0.705 | 0.364 | 0.342 | at most 2 |
| VBR settle time, extracted (us) | 0.366 | 0.735 | 0.378 | 0.354 | at most 2 |
| Replica drop settle time, schematic (us) | 0.380 | 0.762 | 0.391 | 0.370 | at most 2 |
| Replica drop settle time, extracted (us) | 0.393 | 0.791 | 0.405 | 0.382 | at most 2 |

After the 1 ms ramps both values are within 1 % when the ramp ends, at all four corners, on both netlists. The final values equal those of the operating-point table.

## Loop stability

The loop runs by hand follow benches/sizing/scl_bias_loop.sp. A copy of the cell's netlist has the gates of the fourteen half tails moved to a new port GATE, and fourteen copies of the half tails keep their gates on VBR, with their drains held at TAIL by an ideal source, so VBR keeps its gate load and no node carries extra current. A 1 GH inductor from VBR to GATE closes the loop at DC, a 1 F capacitor injects the AC signal at GATE, and the loop gain is the negative of VBR over the injected gate voltage. The cell runs alone, with VBN at 0.5 V, which is the least capacitance VBR will carry.

| Figure | tt | ss | res bcs | res wcs | ff, res bcs | ff, res wcs |
|---|---|---|---|---|---|---|
| Loop gain at 1 kHz (dB) | 41.3 | 46.4 | 45.3 | 37.4 | 19.5 | 15.2 |
| Unity-gain frequency (MHz) | 8.5 | 4.1 | 8.8 | 8.3 | 12.5 | 11.0 |
| Phase margin (deg) | 79.1 | 83.2 | 79.5 | 78.7 | 77.0 | 80.0 |

The gates of the half tails put twelve times the gate area of the replica tail of scl_bias on VBR, so the unity-gain frequency lies lower than that of scl_bias and the phase margin higher. At ff the start-up device conducts and loads VBR, and the loop gain falls to 15 to 20 dB.

## Layout

The cell is 153 sites (73.44 um) wide on the slice template, 555.2 um2 (figure scl_bias_rppd.area_um2 of `signoff run signoff/zrs.toml --only drc,lvs,pex,lef,original,abutment`). The kit's standard cells hold no bias or resistor cell to compare it with. The NMOS rows set the width. A row of 0.69 um or wider takes the full height of the NMOS region, so these rows sit side by side, with two columns of Activ space between neighbours.

| Columns | Region | Strip | Devices |
|---|---|---|---|
| 2 to 28 | NMOS, gate contacts on track 2 | `mirror`, `atail` | MN6 and MN5 sharing VSS, MN4 |
| 2 to 28 | NMOS, gate contacts on track 6 | `start` | MN7A and MN7B sharing START |
| 30 to 38 | NMOS | `pair` | MN3 and MN2 sharing COM |
| 40 to 54 | NMOS | `rpair` | MN0P to MN6P, REP and TAIL diffusions alternating |
| 56 to 126 | NMOS | `rtail` | MN0T to MN13T, TAIL and VSS diffusions alternating |
| 128 to 151 | NMOS | `cap` | MN8 |
| 2 to 26 | PMOS, under track 16 | `mirror_ab` | MP4, MP2, MP1 and MP3 at pitch 4, as in scl_bias |
| 2 to 28 | PMOS, Metal1 track 16 | `rrep` | XR20, VDD on the left and REP on the right |
| 30 to 146 | PMOS, Metal1 tracks 16, 14 and 12 | `rr0` to `rr19` | the divider |

The fourteen half tails take 71 of the 153 columns. The divider and the replica load add no width, because the PMOS tracks hold them beside the amplifier's mirrors with seven segment places to spare on track 12. A segment spans 12 Metal2 pitches, and two segments of one chain meet in a joint of two heads one pitch apart. The chain starts at VDD on the right of track 16, runs left along track 16 (XR0 to XR8), right along track 14 (XR9 to XR17) and left on track 12 (XR18 and XR19), where it ends on VSS at column 121. VREF is the joint of XR6 and XR7 on track 16, at columns 55 and 56. The segments of neighbouring tracks start and end on the same columns, so their SalBlocks merge, and column 29 of track 16 stays empty between XR20 and the chain.

VBR runs on Metal3 track 5, so each drop to the gate contacts of `rtail` and `cap` on Metal1 track 6 is a short Metal2 stub. The router joined the 28 nets with 201 um of wire, 139 vias and 13,921 node expansions, without rip-up (`make bench-router`), and `make routecheck-scl_bias_rppd` finds no short or open in its 30 nets. `signoff run signoff/zrs.toml --only drc,lvs,pex,lef,original,abutment` passes drc, lvs, pex, lef, original and abutment on the cell. LVS matches 54 devices and 4 ports after merging the series segments, and the extracted netlist carries 77.42 fF of wiring capacitance (figure scl_bias_rppd.wiring_fF). The abutment array places it beside every other drawn row cell in every flip, and above and below itself and a sample of the others.

## Verilog model

The Verilog model declares VBR as an output and leaves it undriven, so VBR reads z in simulation, as VBN does in the model of scl_bias. VBN is an input that the model does not use.

## Liberty

The characteriser lists the cell as it lists scl_bias, with VBR as an analog output and VBN as an analog input (`is_analog`), and no arcs. Its leakage deck feeds VBN from scl_bias beside the cell, as in a row, and senses the cell's own VDD pin. `make lib` gives a `cell_leakage_power` of 109.6 uW at tt and 79.2 uW at ss, which is VDD times 91.36 and 73.35 uA, the cell supply current of the operating-point table above on the extracted netlist. `signoff run signoff/zrs.toml --only liberty` passes on the cell at both corners.

## Limits of these figures

The loop gain, the phase margin and the currents of the divider, the amplifier and the start-up device come from runs by hand on the schematic, which the sign-off does not repeat. The ff figures come from runs by hand and from `signoff sim signoff/fast.toml`, which the sign-off does not run. The replica drop under mismatch is measured only through sum_levels_rppd, whose 30 samples draw the mismatch of both cells and of scl_bias together.
