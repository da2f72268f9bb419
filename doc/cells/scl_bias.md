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

A five-transistor amplifier with its output on VBN is not used. VBN sits at 0.50 to 0.53 V and VREF at 0.81 to 0.99 V, so VBN is less than a threshold below VREF and an input device with its drain on VBN would sit at the edge of saturation. In this amplifier the input drains sit on the diode loads.

The diodes MP1 and MP2 have two fingers each and the copies MP3 and MP4 one, so each output branch carries half the current of an input device. This halves the transconductance into VBN and so lowers the unity-gain frequency against the poles at DA, DB and DM, which lets a smaller MN8 hold the phase margin. The amplifier tail MN4 has its gate on VBN and carries two thirds of the amplifier current.

The replica drop follows the amplifier's input offset one for one, so the amplifier is sized for matching. The input pair is wide for a high transconductance per current, which makes the mismatch of the mirrors count for less at the input. Headroom limits this. The input drains sit one PMOS diode voltage below VDD and the common source one input gate voltage below VREF, so the diodes may only exceed the input gate voltage by about 0.25 VDD less the saturation voltage of MN2. MP1 to MP4 therefore run in moderate inversion, with L = 1 um. MN5 and MN6 are long (L = 3 um). This lowers their transconductance per current, and with it the weight of their mismatch at the input, and it lessens the error from their drains sitting at different voltages (DM and VBN). The replica drop lies within 1.1 % of 0.25 VDD at every corner (Measured figures, below).

## Start-up and decoupling

With no current in the cell, VBN is at VSS, the amplifier tail is off and DA, the drain of MN2, floats up towards VDD. The start-up device has its gate on DA, its drain on VDD and its source on VBN, and it pulls VBN up until the amplifier conducts. Once the loop runs, DA sits less than a threshold above VBN, and the device is long to keep its current small against that of an output branch, a sixth of the amplifier current (0.4 uA at tt). It is drawn as two devices in series, MN7A and MN7B, each 0.30 by 5.86 um with the gate on DA, so that each half fits beside the divider. The pair carries 1.8 nA at tt and 52 nA at ff (the start-up device current below), where it pushes the replica drop above 0.25 VDD. MN8 is a MOS capacitor of 1.6 by 10.6 um on VBN. Together with the gates of the replica and amplifier tails it sets the dominant pole of the loop.

## Devices

The NMOS bulks are on VSS and the PMOS bulks on VDD. The schematic has 15 MOS devices and 8 rppd segments. MP1 and MP2 have two fingers each (m=2), and every other MOS device has one (ng=1, m=1).

| Name | Type | W (um) | L (um) | m | Role |
|---|---|---|---|---|---|
| MP0 | sg13_lv_pmos | 0.52 | 0.50 | 1 | replica load, gate on VSS, drain REP |
| MN0 | sg13_lv_nmos | 1.60 | 0.13 | 1 | replica pair device, gate on VDD |
| MN1 | sg13_lv_nmos | 1.60 | 1.00 | 1 | replica tail, gate VBN |
| MN2 | sg13_lv_nmos | 1.60 | 1.50 | 1 | amplifier input, gate REP |
| MN3 | sg13_lv_nmos | 1.60 | 1.50 | 1 | amplifier input, gate VREF |
| MN4 | sg13_lv_nmos | 0.30 | 3.00 | 1 | amplifier tail, gate VBN |
| MP1 | sg13_lv_pmos | 0.50 | 1.00 | 2 | diode load of MN2 (DA) |
| MP2 | sg13_lv_pmos | 0.50 | 1.00 | 2 | diode load of MN3 (DB) |
| MP3 | sg13_lv_pmos | 0.50 | 1.00 | 1 | output source into VBN, gate DA |
| MP4 | sg13_lv_pmos | 0.50 | 1.00 | 1 | mirror of MN3 into DM, gate DB |
| MN5 | sg13_lv_nmos | 0.30 | 3.00 | 1 | diode of the output mirror (DM) |
| MN6 | sg13_lv_nmos | 0.30 | 3.00 | 1 | output sink from VBN, gate DM |
| MN7A | sg13_lv_nmos | 0.30 | 5.86 | 1 | start-up, drain VDD, gate DA, source START |
| MN7B | sg13_lv_nmos | 0.30 | 5.86 | 1 | start-up, drain START, gate DA, source VBN |
| MN8 | sg13_lv_nmos | 1.60 | 10.60 | 1 | MOS capacitor, gate VBN, source, drain and bulk on VSS |
| XR0, XR1 | rppd | 0.50 | 13.36 | 1 | divider segments from VDD to VREF, bulk VDD |
| XR2 to XR6 | rppd | 0.50 | 13.36 | 1 | divider segments from VREF down, bulk VDD |
| XR7 | rppd | 0.50 | 13.36 | 1 | divider segment to VSS, bulk VSS |

The replica devices MP0, MN0 and MN1 equal the load, a pair device and the tail of scl_buf_x1. The divider is a chain of eight equal segments, two above VREF and six below, which makes VREF exactly 0.75 VDD whatever the sheet resistance. Each segment has l = 0.48 k - 0.56 um with k = 29. Seven segments lie over NWell, whose net VDD is their bulk, and XR7 lies over the substrate. The bulk only adds capacitance, and VREF reads 0.75 VDD to the printed digits in the operating-point runs. The eight segments draw 21.7 uA at tt, 6.9 kOhm each, in the operating-point run of `make sizing`.

## Measured figures

You can reproduce these figures with `make sizing`. Its targets, defined in benches/sizing/sizing.mk, write the schematics of scl_bias and scl_buf_x1 as ngspice netlists, run three decks in build/sizing/scl_bias/KIND/CORNER, where KIND is op, loop or startup, and check the figures with benches/sizing/bias_figures.sh. The decks include the netlists, so every device size is written once, in the cell's schematic. The operating point comes from benches/sizing/scl_bias.sp, which drives one scl_buf_x1 from VBN with A = VDD and A_N = VDD - 0.30 V and then the reverse, and reports the worse of the two states. They are schematic figures without parasitics.

| Figure | tt (mos_tt, 1.20 V, 25 C) | ss (mos_ss, 1.08 V, 125 C) | ff (mos_ff, 1.32 V, -40 C) | Limit |
|---|---|---|---|---|
| VBN (V) | 0.525 | 0.501 | 0.528 | |
| Replica drop VDD - REP (V) | 0.2978 | 0.2672 | 0.3317 | 0.25 VDD within 2 % at every corner |
| 0.25 VDD (V) | 0.300 | 0.270 | 0.330 | |
| Replica tail current (uA) | 20.00 | 11.84 | 31.28 | set by the loop |
| scl_buf_x1 tail current (uA) | 20.00 | 11.84 | 31.28 | set by the loop |
| scl_buf_x1 differential swing (V) | 0.296 | 0.265 | 0.330 | 0.25 to 0.36 at tt and ss |
| scl_buf_x1 output high (V) | 1.199 | 1.079 | 1.319 | at least VDD - 0.05 at tt and ss |
| scl_buf_x1 output low (V) | 0.903 | 0.814 | 0.989 | at most VDD - 0.20 and at least 0.70 at tt and ss |
| Cell supply current (uA) | 44.1 | 32.4 | 59.3 | at most 45 at tt |
| Divider current (uA) | 21.7 | 19.1 | 24.0 | at most 40 at tt |
| Start-up device current (nA) | 1.8 | 1.5 | 52.3 | |
| One load alone at the replica tail current, drop (V) | 0.2978 | 0.2672 | 0.3317 | within a factor of 1.02 of the replica drop (check) |

The replica drop lies 0.75 % (tt) and 1.04 % (ss) under 0.25 VDD and 0.52 % (ff) over it. At ff the start-up device current pushes it up. The last row is the deck's own check. A second scl_buf_x1, with its tail off, has the measured replica tail current forced through its Y load, which MP0 equals, and that load must drop what the replica load drops. A tail current read from the wrong device or with a wrong scale shows here.

The cell current splits as follows, the amplifier taking what the divider and the replica tail leave.

| Branch (uA) | tt | ss | ff |
|---|---|---|---|
| Divider | 21.7 | 19.1 | 24.0 |
| Replica | 20.0 | 11.8 | 31.3 |
| Amplifier and start-up device | 2.4 | 1.4 | 4.0 |
| Cell | 44.1 | 32.4 | 59.3 |

With the stand-in bias of benches/sizing/scl_buf_x1.sp, also run by `make sizing`, scl_buf_x1 swings 0.304 V at tt, 0.655 V at ss and 0.208 V at ff. With scl_bias the swing is 0.296 V, 0.265 V and 0.330 V, and the output low at ss rises from 0.390 V to 0.814 V. The tail current falls to 11.8 uA at ss and rises to 31.3 uA at ff, which is how the loop follows the load resistance.

## Loop stability

benches/sizing/scl_bias_loop.sp opens the loop at the gate of the replica tail MN1. The make target writes the loop-test subcircuit scl_bias_open from the cell's netlist with benches/sizing/loop_netlist.sh. It moves the gate of MN1 to a new port GATE and adds a copy of MN1 whose gate stays on VBN, with its drain held at the replica tail node by an ideal source, so VBN keeps the gate load of MN1 and no node carries extra current. A 1 GH inductor from VBN to GATE keeps the loop closed at DC, a 1 F capacitor injects the AC signal at GATE, and the loop gain is the negative of VBN over the injected gate voltage. The cell runs alone, which is the least capacitance VBN will carry. Every tail on VBN adds capacitance at the dominant pole and lowers the unity-gain frequency. The figures come from the loop runs of `make sizing`.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Loop gain at 1 kHz (dB) | 43.1 | 39.5 | 26.3 | |
| Unity-gain frequency (MHz) | 14.7 | 6.6 | 22.1 | |
| Phase margin (deg) | 70.7 | 76.2 | 67.9 | at least 60 |

The loop gain at ff is low because the start-up device conducts there and loads VBN. The deck prints a phase margin of -1 when the loop phase at 1 kHz is not near zero, which means that the feedback is positive.

## Start-up

benches/sizing/bias_startup.sp ramps VDD from 0 V to its corner value in 1 ns and in 1 ms, with every node starting at 0 V and one scl_buf_x1 on VBN. The buffer's A_N rides at 0.75 VDD, as in the sign-off's bias_startup bench, so that its inputs follow the ramp. Each run lasts 10 us past the end of the ramp, and the final value is the one at the end of the run. A settle time is the time after the end of the ramp from which VBN, or the replica tail current, stays within 1 % of its final value. The 1 ms run uses steps of at most 100 ns, so its settle times are resolved to 0.1 us. The figures come from the start-up runs of `make sizing`.

| Figure | tt, 1 ns | tt, 1 ms | ss, 1 ns | ss, 1 ms | Limit |
|---|---|---|---|---|---|
| VBN settle time (us) | 0.163 | 0 | 0.313 | 0 | at most 2 |
| Replica tail settle time (us) | 0.169 | 0 | 0.334 | 0 | at most 2 |
| Final VBN (V) | 0.525 | 0.525 | 0.501 | 0.501 | |
| Final replica tail current (uA) | 20.00 | 20.00 | 11.84 | 11.84 | |

During the 1 ms ramp the loop tracks the supply, and both values are already within 1 % when the ramp ends. The deck prints a settle time of -1, with a line that says why, when the replica tail ends under 1 uA (the zero-current state) or when a value still moves in the last microsecond of the run. The figure check fails on either.

## Mismatch

The bias_offset bench (benches/bias_offset.sp) runs the cell alone and prints, for each mismatch sample, the offset of the replica drop from 0.25 VDD (offset_mv), split into the amplifier's part (VREF - REP, amplifier_mv) and the divider's part (0.75 VDD - VREF, divider_mv). Three rows of the sign-off apply the kit's mismatch at tt with 30 samples of fixed seeds. Row scl_swing_mismatch holds the swing of scl_buf_x1 on VBN within 0.25 to 0.36 V in every sample, and row scl_output_low_mismatch its output low at 0.70 V or more. Row bias_offset holds the mean offset plus and minus three sigma within 36 mV. At tt the swing's lower limit lies 50 mV under VSW. On the extracted netlists the swing has a sigma of 13.5 mV and the offset one of 7.0 mV, which leaves 11.5 mV for the buffer's own tail and loads. At three sigma these take 35 mV. Added in quadrature, 36 mV of the 50 mV remain for the bias cell.

You can reproduce these figures with `signoff sim signoff/zrs.toml BENCH --corner tt --samples 30`, adding `--schematic` for the schematic column.

| Figure, 30 samples at tt | Schematic | Extracted | Limit |
|---|---|---|---|
| Offset of the replica drop, least to greatest (mV) | -17.6 to 9.8 | -16.7 to 9.9 | |
| Offset, sigma (mV) | 6.5 | 7.0 | |
| Offset, mean less and plus three sigma (mV) | -22.5 and 16.6 | -23.0 and 18.8 | -36 to 36 |
| Amplifier part, sigma (mV) | 6.6 | 7.0 | |
| Divider part, sigma (mV) | 1.2 | 1.5 | |
| scl_buf_x1 swing, least to greatest (V) | 0.266 to 0.326 | 0.266 to 0.321 | 0.25 to 0.36 |
| scl_buf_x1 swing, sigma (V) | 0.0131 | 0.0135 | |
| scl_buf_x1 output low, least (V) | 0.873 | 0.877 | at least 0.70 |
| scl_buf_x1 tail current, sigma (uA) | 0.58 | 0.60 | |

The swing spreads about twice as far as the replica drop. Most of the rest comes from the buffer's own tail against the replica tail and its loads against the replica load, which scl_bias cannot remove. The sigmas are taken over the 60 values of the two input states of scl_swing and over the 30 samples of bias_offset. Note that the sign-off applies mismatch at tt only. At ss, where VSW is 0.27 V, the same 30 samples of scl_swing on the extracted netlists (`--corner ss --samples 30`) give swings from 0.236 to 0.292 V, and 7 of the 60 values lie under 0.25 V.

## Layout

The cell is 93 sites (44.64 um) wide on the slice template, 337.5 um2. The divider takes most of it. Its eight segments span 29 Metal2 pitches each and run in a chain that starts at VDD on the right of Metal1 track 16 and runs left along track 16, right along track 14, left along track 12, and ends in a segment on NMOS track 5 whose right head is VSS. Track 16 holds three segments across the whole cell, and tracks 12 and 14 hold two each over the left 29 um. VREF is the joint of the second and third segments on track 16, and VREF is routed down to the input pair. A joint is two heads of one net, one pitch apart on one track or at one end of two neighbouring tracks. The segments on tracks 12, 14 and 16 start and end on the same columns, so the SalBlocks of neighbouring tracks merge and no head lies beside another segment's SalBlock.

The devices sit beside and under the divider. MP0 and, in one row, the amplifier's PMOS mirrors (MP4, MP2, MP1 and MP3, left to right) take the right 14 um of the PMOS region, under the segments on track 16. The wide NMOS rows (the input pair, MN0, MN1 and MN8) fill the right 21 um of the NMOS region. MN5, MN6 and MN4 have their gate contacts on track 3 and sit under the segment on track 5. MN7A and MN7B sit one above the other between that segment and the input pair. A via stack drawn in the stick source joins each of the VBN gate of MN4 and the VBN source of MN7B to the bias line, because the router's own joint there leaves a Metal2 notch. VBN is the Metal3 bias line, so the cell passes VBN to every SCL cell that abuts it, and the router joins every other net. The sign-off run passes drc, lvs, pex, lef, original and abutment on it, and the row of scl_buf_x1 is simulated with VBN from this cell.

An rppd of the least width (0.50 um) fits on Metal1 tracks 3 and 5 of the NMOS region and on tracks 12, 14 and 16 of the PMOS region. A 0.50 um PMOS row fits under a segment on track 16, and a 0.30 um NMOS row fits under a segment on track 5 or over one on track 3, each with its gate contacts on the side away from the resistor. A cell of 60 sites cannot hold the divider. The wide NMOS rows take 43 pitches of both NMOS tracks and the PMOS rows 29 pitches of tracks 12 and 14, so the five tracks would hold at most 60 um of rppd beside the devices, with no room left for the narrow NMOS rows. That is little more than half of the 107 um that keeps the divider near 22 uA, and such a divider would draw about 39 uA alone.

In the sign-off, the bias_startup bench (benches/bias_startup.sp) stands in for logic and arcs, because VBN has no logic level. It runs the extracted netlists of scl_bias and one scl_buf_x1 at tt and ss, ramps VDD in 1 ns and in 1 ms, and holds VBN and the buffer's tail current within 1 % of their final values within 2 us of the ramp's end.

## Measured on the extracted layout

These figures come from the sign-off benches on the extracted netlists of this cell and of scl_buf_x1, the buffer biased from VBN as in a row. You can reproduce them with `signoff run signoff/zrs.toml`, or with its benches alone through `signoff run signoff/zrs.toml --only spec`. The settle times are read from build/signoff/zrs/spec/values.csv, and the tail current and VBN from each run's log in build/signoff/zrs/spec/BENCH/CORNER/run.log.

| Figure | tt (mos_tt, 1.20 V, 25 C) | ss (mos_ss, 1.08 V, 125 C) | Bench | Limit |
|---|---|---|---|---|
| scl_buf_x1 differential swing (V) | 0.296 | 0.265 | scl_swing (benches/scl_swing.sp) | 0.25 to 0.36 |
| scl_buf_x1 tail current (uA) | 20.00 | 11.84 | scl_swing | set by the loop |
| Final VBN (V) | 0.525 | 0.501 | bias_startup (benches/bias_startup.sp) | |
| VBN settle time, 1 ns ramp (us) | 0.170 | 0.324 | bias_startup | at most 2 |
| VBN settle time, 1 ms ramp (us) | 0 | 0 | bias_startup | at most 2 |
| scl_buf_x1 tail settle time, 1 ns ramp (us) | 0.187 | 0.361 | bias_startup | at most 2 |
| scl_buf_x1 tail settle time, 1 ms ramp (us) | 0 | 0 | bias_startup | at most 2 |

The tail current and VBN on the extracted layout equal the schematic figures to the shown digits at both corners. After the 1 ns ramp the settle times are 7 to 27 ns longer than in the schematic start-up table. Note that the schematic table times the replica tail and this one times the buffer's tail. The 1 ms runs resolve settle times to 0.1 us, as in the schematic bench.

## Verilog model

The Verilog model declares VBN as an output and leaves it undriven, and VBN reads z in simulation. VBN has no logic level. It sits at 0.40 to 0.46 VDD, and a constant 1 would claim a level that the net does not have. The scl_buf_x1 model does not use its VBN input.

## Limits of these figures

The operating point, loop and start-up figures come from nominal runs, schematic and extracted. Mismatch is measured at tt only, in the sign-off's 30 samples, and the ss figures in the Mismatch section come from one run outside the sign-off. The loop is measured on the schematic only. MN2 and MN3 sit close to the edge of saturation at ss, where the headroom described under Amplifier is least, and no figure on this page measures that margin.
