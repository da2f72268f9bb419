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
| VBN | inout | SCL tail bias, passed through on the bias track (Metal3 track 3) with no device on it |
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

The inputs are Metal2 pins over the pair's gate contacts, and VI and VI_N are Metal2 pins over the pair's outer drains (columns 2 and 30) that reach up to Metal1 track 13, under the resistors' left heads. VBN is the Metal3 bias line, declared `bias VBN inout`, and it is a net of its own that the router leaves alone. The router joined all 26 other nets with 246 um of wire, 108 vias and 6,705 node expansions without rip-up (`make bench-router`), and `make routecheck-mv_sum7_rppd` finds no short or open on its 27 nets.

`signoff run signoff/zrs.toml --only drc,lvs,pex,lef,original,abutment` passes drc, lvs, pex, lef, original and abutment on the cell. LVS matches 30 devices and 20 ports, with both resistors extracted at w = 0.5 um and l = 11.92 um on bulk VDD. The extracted netlist carries 65.3 fF of wiring capacitance (figure mv_sum7_rppd.wiring_fF). The abutment array places the cell beside every other drawn cell in every pair and flip, and above and below itself and a sample of the others. scl_bias_rppd was not drawn when this run was made, so the pair of the two rppd cells has not been through the abutment check yet.

The cell has no Liberty, because it has no arcs and the characteriser does not list it, and no Verilog model, because VI and VI_N are multi-valued levels with no logic function. The sum_levels_rppd bench stands in for logic in the sign-off.

The fault sum7_rppd_tail_gate (tests/faults/sum7_rppd_tail_gate.patch) puts the gates of the fourteen half-tails on VBN in the stick source. The faulted cell still builds and routes, and lvs fails on mv_sum7_rppd because its port VBR lacks the tail gates that the schematic gives it (`signoff run signoff/zrs.toml --only faults`).

## Measured on the extracted layout

These figures were taken before the sum_levels_rppd bench was in the library. The deck (build/sum_levels_rppd/sum_levels_rppd.sp) was a copy of benches/sum_levels.sp in which the schematic of scl_bias_rppd drives VBR, an ideal source holds VBN of both cells at 0.5 V, and VBR is printed as well. It was run by `signoff sim build/sum_levels_rppd/zrs.toml sum_levels_rppd --corner CORNER`, whose configuration is a copy of signoff/zrs.toml that names this deck and adds the corners res_bcs and res_wcs (mos_tt, 1.20 V, 25 C, res bcs and wcs) and ff_bcs and ff_wcs (mos_ff, 1.32 V, -40 C, res bcs and wcs). Neither file is in the repository. The netlist of mv_sum7_rppd is the extracted one, and `--schematic` gives the same figures to the shown digits at tt and ss, because the wiring adds only capacitance. Once the bench is in the library, you can re-run them with `signoff sim signoff/zrs.toml sum_levels_rppd`.

| Figure | tt | ss | res bcs | res wcs | ff, res bcs | ff, res wcs | Limit (mv_step, mv_drop) |
|---|---|---|---|---|---|---|---|
| VBR (V) | 0.522 | 0.552 | 0.538 | 0.508 | 0.491 | 0.469 | |
| Stage current at sum 7 (uA) | 68.16 | 54.65 | 75.49 | 62.15 | 86.07 | 72.40 | |
| Steps of VI from sum 0 to 4 (mV) | 59.70, 59.69, 59.64, 59.55 | 53.25, 53.27, 53.25, 53.18 | 59.63, 59.63, 59.57, 59.49 | 59.79, 59.77, 59.71, 59.62 | 67.63, 67.62, 67.55, 67.46 | 69.26, 69.22, 69.15, 69.03 | |
| Smallest step from 0 to 4 I0 (mV) | 59.55 | 53.17 | 59.49 | 59.62 | 67.46 | 69.03 | at least 40 |
| Drop at 7 I0 (V) | 0.4171 | 0.3730 | 0.4168 | 0.4176 | 0.4721 | 0.4830 | at most 0.50 |
| Drop over 0.35 VDD | 0.993 | 0.987 | 0.992 | 0.994 | 1.022 | 1.046 | |

The corners tt and ss are those of the sign-off (ss runs at res wcs). VI_N gives the same steps and drops in reverse order, within 3 uV. The resistor corners move the stage current by +11 % and -9 % and leave the step within 0.2 % of tt, because the loop of scl_bias_rppd sets I0 R and not I0. The binding figure is the drop at ff and res wcs, 17 mV under the limit and 4.6 % above 0.35 VDD. The ff runs are no part of the sign-off (plan:corner:ff).

As a check by hand, the tt stage current of 68.16 uA gives I0 = 9.74 uA, and the drop of 0.4171 V at 7 I0 gives R = 6.12 kOhm. The body alone, at the kit's 260 ohm/sq for rppd over 11.80 um by 0.506 um (the model's effective width), gives 6.06 kOhm, within 1 % of that R, and I0 R = 59.6 mV matches the steps.

The 30 mismatch samples at tt (mos_tt_mismatch and res_typ_mismatch, ngspice seeds 1 to 30) come from `signoff sim build/sum_levels_rppd/zrs.toml sum_levels_rppd --corner tt --samples 30`, with scl_bias_rppd carrying its own mismatch.

| Figure, 30 samples at tt | Least | Mean | Sigma | Greatest | Limit |
|---|---|---|---|---|---|
| Smallest step of each sample (mV) | 55.29 (sample 25) | 58.28 | 1.39 | 60.79 | at least 40, as mv_step_mismatch |
| Largest drop of each sample (V) | 0.3972 | 0.4184 | 0.0091 | 0.4353 (sample 14) | at most 0.50, as mv_drop_mismatch |
| Stage current at sum 7 (uA) | 64.61 | 67.98 | 1.44 | 71.01 | |
| VBR (V) | 0.5145 | 0.5213 | 0.0031 | 0.5293 | |

## Limits of these figures

The figures above come from a deck and a configuration that are not in the repository, with the schematic of scl_bias_rppd, so they stand for the sign-off's bench only until it runs. The order in which the inputs are raised is fixed (X0 first), so the mismatch samples show one sequence of tails for each sum and not every pattern that has that sum.
