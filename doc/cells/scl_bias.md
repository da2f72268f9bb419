# scl_bias

scl_bias sets VBN, the gate voltage of every SCL tail, so that a load equal to one scl_buf_x1 load drops VSW = 0.25 VDD at every corner. It holds a replica of the on side of scl_buf_x1. A PMOS load with its gate on VSS (MP0) feeds an always-on pair device with its gate on VDD (MN0) and a tail with its gate on VBN (MN1). An rppd divider gives VREF = VDD - VSW, and a single-stage amplifier compares the replica load's drain (REP) with VREF and moves VBN until the two are equal. Every tail on VBN then copies the replica tail current. The tail current follows the load resistance over process and temperature, and the swing of every SCL cell stays near 0.25 VDD. This replaces the fixed tail current that failed at ss and ff in Design review of the architecture, DR-2.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VBN | output | tail bias for every SCL cell, about 0.5 V |
| VDD | supply | 1.2 V |
| VSS | supply | ground |

## Amplifier

The amplifier is a current-mirror transconductance amplifier with one high-impedance node, VBN. The input pair MN2 and MN3 has its drains on the diode loads MP1 and MP2. MP3 copies the current of MN2 into VBN, and MP4, MN5 and MN6 copy the current of MN3 out of VBN. When REP rises above VREF, the replica carries too little current, so MN2 takes more of the amplifier tail and VBN rises.

A five-transistor amplifier with its output on VBN is not used. VBN sits at 0.50 to 0.53 V and VREF at 0.81 to 0.99 V, so VBN is less than a threshold below VREF and an input device with its drain on VBN would sit at the edge of saturation. In this amplifier the input drains sit on the diode loads, well above the pair's common source.

The amplifier tail MN4 has its gate on VBN and carries about 0.375 times the replica tail current at every corner. MN5 and MN6 run at the current density and length of the replica tail, which puts the mirror node DM close to VBN. MP3 and MP4, and MN5 and MN6, then see nearly equal drain voltages, and the replica drop stays within 0.4 % of 0.25 VDD at every corner.

## Start-up and decoupling

With no current in the cell, VBN is at VSS, the amplifier tail is off and DA, the drain of MN2, floats up towards VDD. MN7 has its gate on DA and its source on VBN and pulls VBN up until the amplifier conducts. Once the loop runs, DA falls close to VBN and MN7 carries at most 21 pA (the start-up device current below). MN8 is a MOS capacitor of 1.6 by 2 um on VBN. Together with the gates of the replica and amplifier tails it sets the dominant pole of the loop.

## Devices

Every MOS device has one finger (ng=1, m=1). The NMOS bulks are on VSS and the PMOS bulks on VDD. The cell has 18 devices: 14 MOS devices and 4 rppd segments.

| Name | Type | W (um) | L (um) | Role |
|---|---|---|---|---|
| MP0 | sg13_lv_pmos | 0.52 | 0.50 | replica load, gate on VSS, drain REP |
| MN0 | sg13_lv_nmos | 1.60 | 0.13 | replica pair device, gate on VDD |
| MN1 | sg13_lv_nmos | 1.60 | 1.00 | replica tail, gate VBN |
| MN2 | sg13_lv_nmos | 0.30 | 1.00 | amplifier input, gate REP |
| MN3 | sg13_lv_nmos | 0.30 | 1.00 | amplifier input, gate VREF |
| MN4 | sg13_lv_nmos | 0.60 | 1.00 | amplifier tail, gate VBN |
| MP1 | sg13_lv_pmos | 0.30 | 0.50 | diode load of MN2 (DA) |
| MP2 | sg13_lv_pmos | 0.30 | 0.50 | diode load of MN3 (DB) |
| MP3 | sg13_lv_pmos | 0.30 | 0.50 | output source into VBN, gate DA |
| MP4 | sg13_lv_pmos | 0.30 | 0.50 | mirror of MN3 into DM, gate DB |
| MN5 | sg13_lv_nmos | 0.30 | 1.00 | diode of the output mirror (DM) |
| MN6 | sg13_lv_nmos | 0.30 | 1.00 | output sink from VBN, gate DM |
| MN7 | sg13_lv_nmos | 0.30 | 2.00 | start-up, drain VDD, gate DA, source VBN |
| MN8 | sg13_lv_nmos | 1.60 | 2.00 | MOS capacitor, gate VBN, source, drain and bulk on VSS |
| RR0 | rppd | 0.50 | 14.80 | divider segment from VDD to VREF |
| RR1 to RR3 | rppd | 0.50 | 14.80 | divider segments from VREF to VSS |

The divider has one segment above VREF and three below, which makes VREF exactly 0.75 VDD whatever the sheet resistance. Each segment has l = 0.48 k - 0.56 um with k = 32 and a nominal resistance of 7.745 kOhm. It is the shortest segment that keeps the divider current under 40 uA at tt.

## Measured figures

You can reproduce these figures with `make sizing`. Its targets, defined in benches/sizing/sizing.mk, run three decks in build/sizing/scl_bias/KIND/CORNER, where KIND is op, loop or startup, and check the figures with benches/sizing/bias_figures.sh. The operating point comes from benches/sizing/scl_bias.sp, which drives one scl_buf_x1 from VBN with A = VDD and A_N = VDD - 0.30 V and then the reverse, and reports the worse of the two states. They are schematic figures without parasitics.

| Figure | tt (mos_tt, 1.20 V, 25 C) | ss (mos_ss, 1.08 V, 125 C) | ff (mos_ff, 1.32 V, -40 C) | Limit |
|---|---|---|---|---|
| VBN (V) | 0.526 | 0.501 | 0.527 | |
| Replica drop VDD - REP (V) | 0.2990 | 0.2689 | 0.3291 | 0.25 VDD within 2 % at every corner |
| 0.25 VDD (V) | 0.300 | 0.270 | 0.330 | |
| Replica tail current (uA) | 20.06 | 11.89 | 31.09 | set by the loop |
| scl_buf_x1 tail current (uA) | 20.06 | 11.90 | 31.09 | set by the loop |
| scl_buf_x1 differential swing (V) | 0.297 | 0.267 | 0.327 | 0.25 to 0.36 at tt and ss |
| scl_buf_x1 output high (V) | 1.199 | 1.079 | 1.319 | at least VDD - 0.05 at tt and ss |
| scl_buf_x1 output low (V) | 0.902 | 0.813 | 0.992 | at most VDD - 0.20 and at least 0.70 at tt and ss |
| Cell supply current (uA) | 72.8 | 54.2 | 96.4 | |
| Divider current (uA) | 39.2 | 34.6 | 43.5 | at most 40 at tt |
| Start-up device current (nA) | 0.002 | 0.015 | 0.021 | |
| One load alone at the replica tail current, drop (V) | 0.2990 | 0.2689 | 0.3291 | within a factor of 1.02 of the replica drop (check) |

The replica drop lies 0.33 % (tt), 0.40 % (ss) and 0.29 % (ff) under 0.25 VDD. The last row is the deck's own check. A single load equal to MP0, simulated alone with the measured replica tail current forced through it, must drop what the replica load drops. A tail current read from the wrong device or with a wrong scale shows here.

Of the 72.8 uA drawn at tt, 39.2 uA flows in the divider, 20.1 uA in the replica and 13.6 uA in the amplifier. The divider current reaches 43.5 uA at ff, where it has no limit.

With the stand-in bias of benches/sizing/scl_buf_x1.sp, also run by `make sizing`, scl_buf_x1 swings 0.300 V at tt, 0.646 V at ss and 0.207 V at ff. With scl_bias the swing is 0.297 V, 0.267 V and 0.327 V, and the output low at ss rises from 0.408 V to 0.813 V. The tail current falls to 11.9 uA at ss and rises to 31.1 uA at ff, which is how the loop follows the load resistance.

## Loop stability

benches/sizing/scl_bias_loop.sp opens the loop at the gate of the replica tail MN1. A 1 GH inductor keeps the loop closed at DC, a 1 F capacitor injects the AC signal at the gate, and the loop gain is the negative of VBN over the injected gate voltage. A copy of MN1 with its drain held at the replica tail node keeps the gate load on VBN. The cell runs alone, which is the least capacitance VBN will carry. Every tail on VBN adds capacitance at the dominant pole and lowers the unity-gain frequency.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Loop gain at 1 kHz (dB) | 45.0 | 40.1 | 47.0 | |
| Unity-gain frequency (MHz) | 103 | 51 | 176 | |
| Phase margin (deg) | 70.8 | 75.6 | 66.7 | at least 60 |

The deck prints a phase margin of -1 when the loop phase at 1 kHz is not near zero, which means that the feedback is positive.

## Start-up

benches/sizing/bias_startup.sp ramps VDD from 0 V to its corner value in 1 ns and in 1 ms, with every node starting at 0 V and one scl_buf_x1 on VBN. Each run lasts 10 us past the end of the ramp, and the final value is the one at the end of the run. A settle time is the time after the end of the ramp from which VBN, or the replica tail current, stays within 1 % of its final value. The 1 ms run uses steps of at most 100 ns, so its settle times are resolved to 0.1 us.

| Figure | tt, 1 ns | tt, 1 ms | ss, 1 ns | ss, 1 ms | Limit |
|---|---|---|---|---|---|
| VBN settle time (us) | 0.015 | 0 | 0.030 | 0 | at most 2 |
| Replica tail settle time (us) | 0.017 | 0 | 0.033 | 0 | at most 2 |
| Final VBN (V) | 0.526 | 0.526 | 0.501 | 0.501 | |
| Final replica tail current (uA) | 20.06 | 20.06 | 11.89 | 11.89 | |

During the 1 ms ramp the loop tracks the supply, and both values are already within 1 % when the ramp ends. The deck prints a settle time of -1, with a line that says why, when the replica tail ends under 1 uA (the zero-current state) or when a value still moves in the last microsecond of the run. The figure check fails on either.

## Layout

The cell is 116 sites (55.68 um) wide on the slice template. The four rppd segments lie on Metal1 tracks 3 and 5 of the NMOS region over the left 33 um, one pair on each track, and the NMOS devices follow to their right. The PMOS devices sit above the NMOS devices. VBN is the Metal3 bias line, so the cell passes VBN to every SCL cell that abuts it, and the router joins every other net. The sign-off run of `make test` passes drc, lvs, pex, lef, original and abutment on it, and the row of scl_buf_x1 is simulated with VBN from this cell.

In the sign-off, the bias_startup bench (benches/bias_startup.sp) stands in for logic and arcs, because VBN has no logic level. It runs the extracted netlists of scl_bias and one scl_buf_x1 at tt and ss, ramps VDD in 1 ns and in 1 ms, and holds VBN and the buffer's tail current within 1 % of their final values within 2 us of the ramp's end.

## Measured on the extracted layout

These figures come from the sign-off benches on the extracted netlists of this cell and of scl_buf_x1, the buffer biased from VBN as in a row. You can reproduce them with `signoff run signoff/zrs.toml`, or with its benches alone through `signoff run signoff/zrs.toml --only spec`. The settle times are read from build/signoff/zrs/spec/values.csv, and the tail current and VBN from each run's log in build/signoff/zrs/spec/BENCH/CORNER/run.log.

| Figure | tt (mos_tt, 1.20 V, 25 C) | ss (mos_ss, 1.08 V, 125 C) | Bench | Limit |
|---|---|---|---|---|
| scl_buf_x1 tail current (uA) | 20.07 | 11.89 | scl_swing (benches/scl_swing.sp) | set by the loop |
| Final VBN (V) | 0.526 | 0.501 | bias_startup (benches/bias_startup.sp) | |
| VBN settle time, 1 ns ramp (us) | 0.017 | 0.034 | bias_startup | at most 2 |
| VBN settle time, 1 ms ramp (us) | 0 | 0 | bias_startup | at most 2 |
| scl_buf_x1 tail settle time, 1 ns ramp (us) | 0.019 | 0.039 | bias_startup | at most 2 |
| scl_buf_x1 tail settle time, 1 ms ramp (us) | 0 | 0 | bias_startup | at most 2 |

The tail current on the extracted layout is within 0.02 uA of the schematic figures at both corners, and VBN is unchanged to the millivolt. After the 1 ns ramp the settle times are 2 to 6 ns longer than in the schematic start-up table. Note that the schematic table times the replica tail and this one times the buffer's tail. The 1 ms runs resolve settle times to 0.1 us, as in the schematic bench.

## Verilog model

The Verilog model declares VBN as an output and leaves it undriven, and VBN reads z in simulation. VBN has no logic level. It sits at 0.40 to 0.46 VDD, and a constant 1 would claim a level that the net does not have. The scl_buf_x1 model does not use its VBN input.

## Limits of these figures

The figures come from nominal runs, schematic and extracted. Offset from device mismatch in the amplifier moves the replica drop one for one and is not covered by `make sizing`. Most amplifier devices are 0.3 um wide, the narrowest the slice allows, to keep the amplifier poles well above the unity-gain frequency with only MN8 on VBN. Their mismatch is correspondingly large.
