# mv_sum7_rppd

mv_sum7_rppd is the summing stage of the multi-valued (7,3) counter with linear loads. It is mv_sum7 with each output's three drain-bulk PMOS loads replaced by one rppd resistor (XR0 on VI, XR1 on VI_N). Seven NMOS pairs each steer a unit current I0 into one of the two resistors. An input Xk at 1 (Xk above Xk_N) sends its I0 into the load on VI, and an input at 0 sends it into the load on VI_N. At a sum of s inputs at 1, VI lies s I0 R below VDD and VI_N (7 - s) I0 R below VDD, so both outputs move one step I0 R for each input at 1 and cross between sums 3 and 4.

A resistor does not follow the PMOS loads over process and temperature, so the tails do not take VBN. Their gates are on VBR, which scl_bias_rppd sets so that its replica, an rppd load equal to XR0 carrying 7 I0, drops 0.35 VDD (design, section "Multi-valued counter"; design review DR-15). The step is then close to 0.05 VDD and the drop at 7 I0 close to 0.35 VDD at every corner and resistor corner, whatever the sheet resistance. VBN still passes through the cell on the bias track, so the cell abuts the SCL cells of a row, but no device uses it.

## Pins

| Pin | Direction | Description |
|---|---|---|
| X0 to X6 | input | true inputs, at SCL levels |
| X0_N to X6_N | input | complement inputs |
| VI | output | summing level, one step lower for each input at 1 |
| VI_N | output | complement summing level, one step higher for each input at 1 |
| VBR | input | tail bias from scl_bias_rppd, Metal3 track 5 from x = 1 to x = 103 |
| VBN | input | SCL tail bias, passed through on the bias track (Metal3 track 3) with no device on it |
| VDD | supply | 1.2 V |
| VSS | supply | ground |

An input switches together with its complement between VDD - 0.30 V and VDD. VBR stops one track short of each cell edge, so the cell never shares it with a neighbour by abutment. You must join VBR to scl_bias_rppd at block level like any other signal (design review DR-19).

## Devices

The cell has 30 devices. Every MOS device has one finger (ng=1, m=1), and the NMOS bulks are on VSS.

| Name | Type | W (um) | L (um) | Role |
|---|---|---|---|---|
| XR0 | rppd | 0.50 | 11.92 | load on VI, from VDD, bulk VDD |
| XR1 | rppd | 0.50 | 11.92 | load on VI_N, from VDD, bulk VDD |
| MN0, MN2 to MN12 | sg13_lv_nmos | 1.60 | 0.13 | pair device of input k (MN2k), gate Xk, drain VI, source TAILk |
| MN1, MN3 to MN13 | sg13_lv_nmos | 1.60 | 0.13 | pair device of input k (MN2k + 1), gate Xk_N, drain VI_N, source TAILk |
| MN14 to MN27 | sg13_lv_nmos | 0.69 | 2.00 | half-tails, two in parallel on each TAILk, gate VBR |

The pair devices and half-tails are those of mv_sum7, so each unit tail again matches the replica of scl_bias_rppd, which is built from fourteen of the same half-tails. Both resistors lie over the NWell of the PMOS region, whose net is VDD, so the schematic gives VDD as their bulk. The schematic was written with that bulk, and the layout needed no change to it.

## Layout

The cell is 104 sites (49.92 um) wide on the slice template, 377.4 um2 (figure mv_sum7_rppd.area_um2 of `signoff run signoff/zrs.toml --only drc,lvs,pex,lef,original,abutment`). That is 43 sites (29 %) less than the 147 sites (533.4 um2) of mv_sum7, because the resistors move into the PMOS region and the NMOS region holds no NWell island. From left to right:

| Columns | Strip | Devices |
|---|---|---|
| 2 to 30, NMOS region | row `pair`, VI, TAILk and VI_N diffusions shared by neighbouring pairs | MN0 to MN13 |
| 32 to 102, NMOS region | row `tail`, each TAILk between its two half-tails, VSS between neighbours | MN14 to MN27 |
| 2 to 28, PMOS track 14 | resistor `xr0`, VI head on the left, VDD head on the right | XR0 |
| 30 to 56, PMOS track 14 | resistor `xr1`, VI_N head on the left, VDD head on the right | XR1 |

The NMOS region holds one strip of 1.6 um, and two strips of the 0.69 um half-tails do not fit one above the other, so the pairs and tails lie side by side. The two strips need Act.b between them (two columns), and the first and last diffusion columns lie two columns inside the cell edges. That makes 2 + 28 + 2 + 70 + 2 = 104 sites the least width for these devices.

Both resistors lie on one track with the same orientation, so they see the same surroundings. Their length, 11.92 um, is that of the replica load in scl_bias_rppd, and it puts the second head on a Metal2 column (0.48 k - 0.56 um with k = 26).

The inputs are Metal2 pins over the pair's gate contacts, and VI and VI_N are Metal2 pins over the pair's outer drains (columns 2 and 30) that reach up to Metal1 track 13, under the resistors' left heads. VBN is the Metal3 bias line, an input as in every cell that takes it from scl_bias, and it is a net of its own that the router leaves alone. The router joined all 26 other nets with 246 um of wire, 108 vias and 6,705 node expansions without rip-up (`make bench-router`), and `make routecheck-mv_sum7_rppd` finds no short or open on its 27 nets.

`signoff run signoff/zrs.toml --only drc,lvs,pex,lef,original,abutment` passes drc, lvs, pex, lef, original and abutment on the cell. LVS matches 30 devices and 20 ports, with both resistors extracted at w = 0.5 um and l = 11.92 um on bulk VDD. The extracted netlist carries 65.3 fF of wiring capacitance (figure mv_sum7_rppd.wiring_fF). The abutment array places the cell beside every other drawn cell in every pair and flip, and above and below itself and a sample of the others. With both rppd cells drawn, `signoff run signoff/zrs.toml` passes abutment for the pair of them as well.

The cell has no Liberty, because it has no arcs and the characteriser does not list it, and no Verilog model, because VI and VI_N are multi-valued levels with no logic function. The sum_levels_rppd bench stands in for logic in the sign-off.

The fault sum7_rppd_tail_gate (tests/faults/sum7_rppd_tail_gate.patch) puts the gates of the fourteen half-tails on VBN in the stick source. The faulted cell still builds and routes, and lvs fails on mv_sum7_rppd because its port VBR lacks the tail gates that the schematic gives it (`signoff run signoff/zrs.toml --only faults`).

## Measured figures

The sign-off judges the cell through the bench sum_levels_rppd, which biases it from scl_bias_rppd (VBR) and a scl_bias (VBN, as in a row), raises the inputs one at a time from sum 0 to sum 7 (X0 first), and prints every step of both loads from 0 to 4 I0 and the drop of both loads at 7 I0. The rows mv_step_rppd (at least 40 mV) and mv_drop_rppd (at most 0.50 V) hold at every corner of the sign-off, and mv_step_rppd_mismatch and mv_drop_rppd_mismatch in each of 30 mismatch samples at tt. The figures below come from `signoff run signoff/zrs.toml` on the extracted netlists of mv_sum7_rppd and scl_bias_rppd, at tt (mos_tt, res_typ, 1.20 V, 25 C), ss (mos_ss, res_wcs, 1.08 V, 125 C), res_bcs and res_wcs (mos_tt, 1.20 V, 25 C).

| Figure | tt | ss | res_bcs | res_wcs | Limit |
|---|---|---|---|---|---|
| VBR (V) | 0.5203 | 0.5499 | 0.5360 | 0.5067 | |
| Stage current at sum 7 (uA) | 67.49 | 54.11 | 74.75 | 61.54 | |
| Steps of VI from sum 0 to 4 (mV) | 59.71, 59.70, 59.64, 59.56 | 53.25, 53.28, 53.25, 53.18 | 59.63, 59.63, 59.58, 59.50 | 59.80, 59.78, 59.72, 59.63 | |
| Smallest step from 0 to 4 I0 (mV) | 59.56 | 53.18 | 59.50 | 59.63 | at least 40 (mv_step_rppd) |
| Drop at 7 I0 (V) | 0.4171 | 0.3730 | 0.4168 | 0.4176 | at most 0.50 (mv_drop_rppd) |
| Drop over 0.35 VDD | 0.993 | 0.987 | 0.992 | 0.994 | |

VI_N gives the same steps and drops in reverse order. The resistor corners move the stage current by +11 % and -9 % and leave the step within 0.2 % of tt, because the loop of scl_bias_rppd sets I0 R and not I0.

In the 30 mismatch samples at tt of the same run (seeds 1 to 30, every cell with its own mismatch), the smallest step of a sample lies from 56.52 mV (sample 2) to 60.28 mV, with a mean of 58.20 mV and a sigma of 0.99 mV, against at least 40 (mv_step_rppd_mismatch). The largest drop lies from 0.4065 to 0.4350 V (sample 10), with a mean of 0.4195 V and a sigma of 7.4 mV, against at most 0.50 (mv_drop_rppd_mismatch). Most of the spread of the drop comes from the offset of the amplifier in scl_bias_rppd, which moves all seven currents together.

The fast corner is not in the sign-off (plan:corner:ff). signoff/fast.toml adds it to the sign-off's configuration at both resistor corners (mos_ff, 1.32 V, -40 C), and `signoff sim signoff/fast.toml sum_levels_rppd --corner ff_res_bcs` (and `ff_res_wcs`) runs the bench on the extracted cells there. It gives a smallest step of 67.53 mV and a drop at 7 I0 of 0.4725 V at res bcs, and 69.14 mV and 0.4837 V at res wcs. The drop at ff and res wcs is the binding figure of the cell, 16 mV under the limit and 4.7 % above 0.35 VDD, because the start-up device of scl_bias_rppd conducts at ff (see its page). The same command also draws 30 mismatch samples at each fast corner. At ff_res_bcs the largest drop is 0.4912 V (sample 10). At ff_res_wcs 3 of the 60 drops exceed 0.50 V, the largest 0.5043 V in sample 10. The specification holds the mismatch rows at tt alone, so no row fails, but the drop has less than 2 sigma of margin at ff and res wcs.

As a check by hand, the tt stage current of 67.49 uA gives I0 = 9.64 uA, and the drop of 0.4171 V at 7 I0 gives R = 6.18 kOhm. The body alone, at the kit's 260 ohm/sq for rppd over 11.92 um by 0.506 um (the model's effective width), gives 6.12 kOhm, within 1 % of that R, and I0 R = 59.6 mV matches the steps.

## Limits of these figures

The order in which the inputs are raised is fixed (X0 first), so the mismatch samples show one sequence of tails for each sum and not every pattern that has that sum. The ff figures come from `signoff sim signoff/fast.toml`, which the sign-off does not run.
