# mv_sum7

mv_sum7 is the summing stage of the multi-valued (7,3) counter cnt73_mv. Seven NMOS pairs each steer a unit current I0 into one of two summing loads. An input Xk at 1 (Xk above Xk_N) sends its I0 into the load on VI, and an input at 0 sends it into the load on VI_N. At a sum of s inputs at 1, the VI load carries s I0 and the VI_N load carries (7 - s) I0, so VI falls one step for each input at 1 and VI_N rises one step. The two outputs cross between sums 3 and 4, where scl_cmp_msb decides s2, and the level comparators compare VI and VI_N with the references of mv_ref3.

Each unit tail is a half-scale copy of the replica tail of scl_bias, so I0 is 10 uA at tt and follows VBN at every corner. The scl_bias loop sets VBN so that a load of scl_buf_x1 drops 0.25 VDD, and I0 then follows the PMOS load resistance over process and temperature, as the tail of every SCL cell does.

The loads are PMOS devices with their gates on VSS and their bulks tied to their drains. The forward body bias of the drain-bulk tie flattens the load's curve, so the steps grow only slowly with the current and the step and drop limits hold together. The three loads on each output share one NWell island, whose PMOS diffusion is at most 0.46 um wide, so each 0.82 um load is drawn as two fingers of 0.41 um (Layout, below).

## Pins

| Pin | Direction | Description |
|---|---|---|
| X0 to X6 | input | true inputs, at SCL levels |
| X0_N to X6_N | input | complement inputs |
| VI | output | summing level, one step lower for each input at 1 |
| VI_N | output | complement summing level, one step higher for each input at 1 |
| VBN | input | tail bias, shared with the SCL cells |
| VDD | supply | 1.2 V |
| VSS | supply | ground |

An input switches together with its complement between VDD - 0.30 V and VDD.

| Sum s | Current in the VI load | Current in the VI_N load | VI at tt (V) | VI_N at tt (V) |
|---|---|---|---|---|
| 0 | 0 | 7 I0 | 1.1994 | 0.7954 |
| 1 | I0 | 6 I0 | 1.1479 | 0.8618 |
| 2 | 2 I0 | 5 I0 | 1.0950 | 0.9241 |
| 3 | 3 I0 | 4 I0 | 1.0402 | 0.9834 |
| 4 | 4 I0 | 3 I0 | 0.9834 | 1.0402 |
| 5 | 5 I0 | 2 I0 | 0.9241 | 1.0950 |
| 6 | 6 I0 | I0 | 0.8618 | 1.1479 |
| 7 | 7 I0 | 0 | 0.7954 | 1.1994 |

The levels come from the sizing deck at tt (benches/sizing/mv_sum7.sp), with X0 to X(s - 1) at 1. At sum 0, VI sits 0.61 mV under VDD because the seven off pair devices leak into its load.

## Devices

Every device has one finger (ng=1, m=1). The NMOS bulks are on VSS, and each PMOS bulk is on its own drain. The cell has 34 devices.

| Name | Type | W (um) | L (um) | Role |
|---|---|---|---|---|
| MP0 to MP2 | sg13_lv_pmos | 0.82 (ng=2) | 1.00 | load on VI, three devices of two 0.41 um fingers, gate on VSS, bulk on VI |
| MP3 to MP5 | sg13_lv_pmos | 0.82 (ng=2) | 1.00 | load on VI_N, as MP0 to MP2 |
| MN0, MN2 to MN12 | sg13_lv_nmos | 1.60 | 0.13 | pair device of input k (MN2k), gate Xk, drain VI, source TAILk |
| MN1, MN3 to MN13 | sg13_lv_nmos | 1.60 | 0.13 | pair device of input k (MN2k + 1), gate Xk_N, drain VI_N, source TAILk |
| MN14 to MN27 | sg13_lv_nmos | 0.69 | 2.00 | half-tails, two in parallel on each TAILk, gate VBN |

Each unit tail is two half-tails in parallel, so that the reference branches of mv_ref3, built from one, three and five of the same half-tails, match the units. The half-tails have L = 2 um, twice the length of the replica tail. That gives each half-tail 1.38 um2 of gate, which nearly halves the current mismatch of a 0.4/1 um half-width copy of the replica tail, and it lowers the change of the tail current with its drain voltage. W = 0.69 um sets the unit to 9.98 uA at tt. Because its length differs from the replica's, a half-tail does not carry exactly its W/L share of the replica current, and I0 lies between 0.492 and 0.508 of the replica tail over tt, ss and ff (table below).

The pair devices are those of scl_buf_x1. They switch I0 fully for the 0.30 V input swing. At sum 7 the on devices approach the linear region, and in an exploratory run they had 0.20 V between drain and source at tt and ss and 0.16 V at ff.

The loads were sized on the two limits that bind at the corners, the smallest step at ss and the drop at 7 I0 at ff. In exploratory runs of the same circuit, three fingers of 0.84 um gave 43.3 mV at ss and 0.447 V at ff, and three of 0.80 um gave 45.3 mV and 0.469 V. Three fingers of 0.82 um leave 10.2 % above the step limit at ss and 7.8 % under the drop limit at ff.

## Measured figures

You can reproduce these figures with `make sizing`. Its targets, defined in benches/sizing/sizing.mk, write the schematics of scl_bias and mv_sum7 as ngspice netlists into build/sizing/mv_sum7/CORNER, run benches/sizing/mv_sum7.sp there, and check the figures with benches/sizing/mv_figures.sh. The deck biases the cell from the schematic of scl_bias, as in a row. They are schematic figures without parasitics or mismatch, with each load given as the two 0.41 um fingers that the layout draws (ng=2). The sizing below was done with one 0.82 um device a finger, which gave a smallest step of 44.07 mV at ss and a drop of 0.4609 V at ff.

| Figure | tt (mos_tt, 1.20 V, 25 C) | ss (mos_ss, 1.08 V, 125 C) | ff (mos_ff, 1.32 V, -40 C) | Limit at every corner |
|---|---|---|---|---|
| VBN (V) | 0.525 | 0.501 | 0.528 | |
| Replica tail of scl_bias (uA) | 19.99 | 11.84 | 31.28 | |
| I0, the stage current over 7 (uA) | 9.99 | 5.83 | 15.88 | 10 at tt |
| I0 over the replica tail | 0.499 | 0.492 | 0.508 | 0.475 to 0.525 (check) |
| Stage current (uA) | 69.90 | 40.80 | 111.19 | |
| Steps of VI from sum 0 to 4 (mV) | 47.29, 48.60, 50.10, 51.80 | 41.49, 43.02, 44.75, 46.73 | 55.39, 56.37, 57.49, 58.75 | |
| Smallest step from 0 to 4 I0 (mV) | 47.29 | 41.49 | 55.39 | at least 40 |
| Drop VDD - VI at 7 I0 (V) | 0.3677 | 0.3336 | 0.4148 | at most 0.50 |
| One load alone, smallest step from 0 to 4 I0 (mV) | 47.27 | 41.58 | 55.35 | within 5 % of the stage (check) |
| One load alone, drop at 7 I0 (V) | 0.3684 | 0.3350 | 0.4153 | within 2 % of the stage (check) |

VI_N has the same levels as VI in reverse order, and the check takes the smallest step and the largest drop over both loads. The ff corner is held to the limits by this check only, because the sign-off judges tt and ss.

The last two rows are the deck's own check. A second mv_sum7 with its tails off has its VI load fed from an ideal current source at 0 to 7 times the measured I0, so its levels are those of one load alone, without tails or pairs in the path. Its smallest step and its drop at 7 I0 must match those of the stage, and I0 must lie within 5 % of half the replica tail and, at tt, within 10 % of 10 uA. benches/sizing/mv_figures.sh fails the run otherwise, and also on a figure that is missing or not a number. At the higher sums the stage's steps fall behind the load alone (66.12 against 66.86 mV from sum 6 to 7 at tt), because the on pair devices approach the linear region and the tails lose a little current.

## Sign-off benches

The sum_levels bench (benches/sum_levels.sp) biases the cell from scl_bias as in a row and raises X0, X1 and so on one at a time, with a DC operating point at each sum from 0 to 7. It prints every step of both loads from 0 to 4 I0 under one name (VI from sum 0 to 4 and VI_N from sum 7 to 3) and the drop at 7 I0 of each load under another, so every step and both drops are judged and the bench itself picks no worst. The stage current is sensed in its ground pin.

The tables below are the schematic figures, from the sign-off run before the cell was drawn, with the schematic of mv_sum7 and the extracted netlist of scl_bias. The sign-off now simulates the extracted layout, and its figures are under Layout. You can reproduce these with `signoff sim signoff/zrs.toml sum_levels --corner tt --schematic`, which takes the schematic of scl_bias as well.

| Figure | tt | ss | Row and limit |
|---|---|---|---|
| Smallest step from 0 to 4 I0 (mV) | 51.30 | 44.07 | mv_step, at least 40 |
| Drop at 7 I0 (V) | 0.4032 | 0.3571 | mv_drop, at most 0.50 |
| Stage current at sum 7 (uA) | 69.87 | 40.78 | |

The mismatch rows run 30 samples at tt (mos_tt_mismatch and res_typ_mismatch, samples 1 to 30 with ngspice seeds 1 to 30), in which scl_bias carries its own mismatch.

| Figure, 30 samples at tt | Least | Mean | Sigma | Greatest | Row and limit |
|---|---|---|---|---|---|
| Smallest step of each sample (mV) | 47.62 (sample 18) | 50.41 | 1.19 | 52.95 | mv_step_mismatch, at least 40 |
| Largest drop of each sample (V) | 0.3816 | 0.4016 | 0.0101 | 0.4217 (sample 1) | mv_drop_mismatch, at most 0.50 |
| Stage current at sum 7 (uA) | 66.36 | 69.47 | 1.47 | 72.33 | |

The stage current spreads by 2.1 % at one sigma. Before scl_bias was resized for matching, the same bench gave 6.5 % and a drop that followed the stage current with a correlation of 0.999, so most of the spread then came through VBN from the mismatch of scl_bias. The worst sample now leaves 7.6 mV above the step limit and 78 mV under the drop limit.

## Layout

The cell is 147 sites (70.56 um) wide on the slice template, 533.4 um2 (figure mv_sum7.area_um2 of `signoff run signoff/zrs.toml --only drc,lvs,pex,lef,original,abutment`). Every device sits in the NMOS region, and the PMOS region holds only wires. From left to right along x:

| Columns | Strip | Devices |
|---|---|---|
| 3 to 21 | island `load`, tied on the right to a VI drain | MP0 to MP2 as six fingers of 0.41/1.00 |
| 24 to 52 | row `pair`, VI, TAILk and VI_N diffusions shared by neighbouring pairs | MN0 to MN13 |
| 55 to 73 | island `load_n`, tied on the left to a VI_N drain | MP3 to MP5 as six fingers of 0.41/1.00 |
| 75 to 145 | row `tail`, each TAILk between its two half-tails, VSS between neighbours | MN14 to MN27 |

An island must keep NW.b1 (1.8 um) from the VDD NWell and half of NW.b1 from the cell's VSS edge and sides, because the flipped row below and the abutting cells may hold islands of other nets. That leaves 0.46 um for its diffusion (design, section "Slice template"), so each 0.82 um load of the schematic is two fingers of 0.41 um, and LVS merges the six fingers of each output into the schematic's three devices (2.46 um in total).

The three loads of one output share one island, with one butted ntap beside an end drain. This reads "each load in an NWell island of its own" of the architecture as one island for each load net, which is how this page has described the load of an output since sizing. The fingers of one output share their drain and their bulk, so separate islands would be one net as well, and each would need its own tie and NW.b (0.62 um) to its neighbour. The loads of VI and VI_N never share an island, and their islands lie 14.86 um apart, well over NW.b1.

The inputs are Metal2 pins over the pair's gate contacts (Xk on the left gate of its pair and Xk_N on the right, except in pairs 1, 3 and 5, which are mirrored so that each shares a drain with both neighbours), and VI and VI_N are Metal2 pins over the pair's outer drains that reach up into the PMOS region. VBN is the Metal3 bias line, so the cell takes VBN by abutment in an SCL row. The router joined all 26 nets with 406 um of wire, 108 vias and 11,679 node expansions without rip-up (`make bench-router`).

`signoff run signoff/zrs.toml --only drc,lvs,pex,lef,original,abutment` passes drc, lvs, pex, lef, original and abutment on the cell. LVS matches 34 devices and 19 ports, and the extracted netlist carries 73.56 fF of wiring capacitance (figure mv_sum7.wiring_fF). The abutment array places it above and below itself, flipped across the shared VSS rail, and its islands hold NW.b1 there. The cell has no Liberty, because it has no arcs and the characteriser does not list it, and no Verilog model, because VI and VI_N are multi-valued levels with no logic function. sum_levels stands in for logic in the sign-off.

The fault sum7_bulk_tie (tests/faults/sum7_bulk_tie.patch) draws the island of the VI load with `tie=none`, so its NWell connects to nothing, and lvs fails on mv_sum7 because VI lacks the bulk of those devices.

## Measured on the extracted layout

These figures come from the sign-off benches on the extracted netlists of mv_sum7 and scl_bias: `signoff sim signoff/zrs.toml sum_levels --corner tt` and `--corner ss`, and the same for ref_position, in which mv_ref3 is still its schematic. Each such run also gives 30 mismatch samples at its corner.

| Figure | Schematic, tt | Extracted, tt | Schematic, ss | Extracted, ss | Row and limit |
|---|---|---|---|---|---|
| Steps of VI from sum 0 to 4 (mV) | 51.30, 52.83, 54.58, 56.60 | 47.29, 48.60, 50.10, 51.80 | 44.07, 45.77, 47.69, 49.92 | 41.49, 43.02, 44.75, 46.73 | |
| Smallest step from 0 to 4 I0 (mV) | 51.30 | 47.29 | 44.07 | 41.49 | mv_step, at least 40 |
| Drop at 7 I0 (V) | 0.4032 | 0.3677 | 0.3571 | 0.3336 | mv_drop, at most 0.50 |
| Stage current at sum 7 (uA) | 69.87 | 69.90 | 40.78 | 40.80 | |
| Positions of V1, V2, V3 on VI (steps), mv_ref3 loads of one finger | 0.486, 0.488, 0.488 | 0.529, 0.614, 0.698 | 0.476, 0.480, 0.483 | 0.509, 0.574, 0.637 | ref_position_corner, 0.3 to 0.7 |

VI_N gives the same steps and drops in reverse order, and the same positions. The six fingers of 0.41 um drop less than the three of 0.82 um of the schematic at the same current, so the steps are 7.8 to 8.5 % smaller at tt and 5.9 to 6.4 % smaller at ss, and the smallest step at ss leaves 1.49 mV (3.7 %) above the limit. The references of the schematic mv_ref3 still come from loads of 0.82 um, so against the drawn stage they sit higher in each step, most of all V3.

| Figure, 30 samples at tt | Least | Mean | Sigma | Greatest | Row and limit |
|---|---|---|---|---|---|
| Smallest step of each sample (mV) | 44.75 (sample 8) | 46.48 | 1.13 | 49.20 | mv_step_mismatch, at least 40 |
| Largest drop of each sample (V) | 0.3458 | 0.3663 | 0.0090 | 0.3877 (sample 1) | mv_drop_mismatch, at most 0.50 |
| Stage current at sum 7 (uA) | 66.32 | 69.51 | 1.44 | 72.77 | |
| Position of V3 on VI (steps) | 0.625 | 0.696 | 0.044 | 0.791 | ref_position, 0.3 to 0.7 |
| Position of V3 on VI_N (steps) | 0.629 | 0.700 | 0.037 | 0.777 | ref_position, 0.3 to 0.7 |

These position rows were measured while the replica loads of mv_ref3 were still one 0.82 um device a finger, and there row ref_position failed with 32 of 180 values above 0.7 and the level_margin mean fell to 13.15 mV. Both schematics now give each load as the two 0.41 um fingers that mv_sum7 draws. With the extracted mv_sum7, `signoff sim signoff/zrs.toml ref_position --corner tt --samples 30` then gives 0.411 to 0.567 step, and `signoff sim signoff/zrs.toml level_margin --corner tt --samples 30` (with the extracted scl_cmp_msb) a mean margin of 20.55 mV and a sigma of 0.86 mV, so both rows hold on these netlists with the bench's one input pattern for each sum (design, section "Multi-valued counter"). At ss, which the specification judges without mismatch, the same command's 30 samples give a smallest step of 38.98 mV (sample 8, mean 40.84 mV), under 40 mV in 12 of 240 steps.

## Limits of these figures

The figures under Measured figures and Sign-off benches are schematic figures without parasitics, and those under Measured on the extracted layout include the layout's devices and wiring capacitance. The order in which the inputs are raised is fixed (X0 first), so the mismatch samples show one sequence of tails for each sum and not every pattern that has that sum.
