# scl_cmp_level

scl_cmp_level is the level comparator of the (7,3) counter cnt73_mv, one of three that give Vout1 to Vout3 of "A Multi-Operand Adder Circuit Design Using Novel Multi-Valued Current Mode Design Technique" (Section 3, Table II and Fig. 8). Its reference is muxed by S, the s2 decision of scl_cmp_msb. While S is 0 (sums 0 to 3) it compares VI with RLO, and while S is 1 (sums 4 to 7) it compares VI_N with RHI. Either way the compared level lies in the upper part of its range, between VDD and the drop of 3 I0, where the summing loads are most linear. The three comparators differ only in their references: comparator k has RLO = V(k) and RHI = V(4 - k) from mv_ref3.

Vout_k is 1 when the sum's level lies beyond the reference on the selected side. With S at 0 that is VI below RLO, which happens from sum k on, and with S at 1 it is VI_N above RHI, which happens from sum k + 4 on. This gives the columns Vout1 to Vout3 of Table II, for example 0 1 1 1 0 1 1 1 for Vout1 over sums 0 to 7.

The first stage stacks two levels on one tail. The mux pair MN1 and MN2 sits on the lower level with its gates on S_N and S, which come from the followers of scl_cmp_msb about 0.44 V below the SCL levels. Above it sit two comparison pairs, MN3 and MN4 (VI against RLO) and MN5 and MN6 (VI_N against RHI), on the upper level, whose drains cross onto one pair of loads P and PN. Only the selected pair carries current, so the other pair's inputs do not count. The comparison pairs are 8 by 2 um for offset, and the loads (0.52/1.2 um, gates on VSS) are longer than those of scl_buf_x1 so that half a step at the input gives about 85 mV between P and PN at tt and 60 mV at ss. A gain stage with long loads (0.52/2.5 um) and an SCL output stage with the loads of scl_buf_x1 and a tail of 1.05 tails follow. With the reference near V(2), as the sizing deck below ties it, half a step of 20 mV drives Y and Y_N to within 4 % of their full swing at tt and ss. With the reference at V1, as comparator 1 sees it at sum 0 and comparator 3 at sum 7, the outputs swing under 0.25 V at ss. There the compared level lies just under VDD, the common source of the comparison pairs follows the inputs up while their drains P and PN stay one load drop under VDD, and the pairs, left little voltage from drain to source, lose gain. The cell has no positive feedback and no hysteresis.

The cell draws 2.5 tails of scl_buf_x1: one in the first stage, half in the gain stage and 1.05 in the output stage. At tt that is 48.6 uA. The first-stage tail carries 18.2 uA at tt rather than 20 uA, because the mux leaves it 0.26 V between drain and source.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VI | input | summing level of mv_sum7, compared with RLO while S is 0 |
| VI_N | input | complement summing level, compared with RHI while S is 1 |
| RLO | input | reference V(k) for sums 0 to 3 |
| RHI | input | reference V(4 - k) for sums 4 to 7 |
| S | input | s2 at the lower level, from scl_cmp_msb |
| S_N | input | complement of S at the lower level |
| Y | output | Vout_k, true output at SCL levels |
| Y_N | output | Vout_k, complement output at SCL levels |
| VBN | input | tail bias, shared with the other SCL cells |
| VDD | supply | 1.2 V |
| VSS | supply | ground |

## Function

| S | Compared | Y |
|---|---|---|
| 0 | VI below RLO | 1 |
| 0 | VI above RLO | 0 |
| 1 | VI_N above RHI | 1 |
| 1 | VI_N below RHI | 0 |

| Comparator | RLO | RHI | Vout over sums 0 to 7 |
|---|---|---|---|
| Vout1 | V1 | V3 | 0 1 1 1 0 1 1 1 |
| Vout2 | V2 | V2 | 0 0 1 1 0 0 1 1 |
| Vout3 | V3 | V1 | 0 0 0 1 0 0 0 1 |

## Devices

Every device has one finger in the schematic (ng=1, m=1). The NMOS bulks are on VSS and the PMOS bulks on VDD. The cell has 19 devices.

| Name | Type | W (um) | L (um) | Role |
|---|---|---|---|---|
| MN0 | sg13_lv_nmos | 1.60 | 1.00 | first-stage tail, one tail of scl_buf_x1, gate VBN, drain TM |
| MN1 | sg13_lv_nmos | 4.00 | 0.13 | mux, gate S_N, drain CA |
| MN2 | sg13_lv_nmos | 4.00 | 0.13 | mux, gate S, drain CB |
| MN3 | sg13_lv_nmos | 8.00 | 2.00 | comparison pair for S at 0, gate VI, drain P |
| MN4 | sg13_lv_nmos | 8.00 | 2.00 | comparison pair for S at 0, gate RLO, drain PN |
| MN5 | sg13_lv_nmos | 8.00 | 2.00 | comparison pair for S at 1, gate VI_N, drain PN |
| MN6 | sg13_lv_nmos | 8.00 | 2.00 | comparison pair for S at 1, gate RHI, drain P |
| MP0 | sg13_lv_pmos | 0.52 | 1.20 | first-stage load on P, gate on VSS |
| MP1 | sg13_lv_pmos | 0.52 | 1.20 | first-stage load on PN, gate on VSS |
| MN7 | sg13_lv_nmos | 4.00 | 1.00 | gain pair, gate P, drain GN |
| MN8 | sg13_lv_nmos | 4.00 | 1.00 | gain pair, gate PN, drain G |
| MN9 | sg13_lv_nmos | 0.80 | 1.00 | gain tail, half a tail |
| MP2 | sg13_lv_pmos | 0.52 | 2.50 | gain load on GN, gate on VSS |
| MP3 | sg13_lv_pmos | 0.52 | 2.50 | gain load on G, gate on VSS |
| MN10 | sg13_lv_nmos | 3.20 | 0.25 | output pair, gate G, drain Y_N |
| MN11 | sg13_lv_nmos | 3.20 | 0.25 | output pair, gate GN, drain Y |
| MN12 | sg13_lv_nmos | 1.68 | 1.00 | output tail, 1.05 tails |
| MP4 | sg13_lv_pmos | 0.52 | 0.50 | output load on Y, gate on VSS |
| MP5 | sg13_lv_pmos | 0.52 | 0.50 | output load on Y_N, gate on VSS |

Devices wider than the 2.4 um NMOS region of the slice must be split into fingers when the cell is drawn, which LVS merges again.

## Measured figures

You can reproduce these figures with `make sizing`, whose run of `make test` after scl_bias was folded to 93 sites gave the table below. Its targets, defined in benches/sizing/sizing.mk, run benches/sizing/scl_cmp_level.sp at each corner in build/sizing/scl_cmp_level/CORNER and check the figures with benches/sizing/cmp_figures.sh. The deck biases the cell from the schematic of scl_bias, takes S and S_N from the followers of a scl_cmp_msb whose inputs lie 0.40 V apart, and ties RLO and RHI to one source at VDD - 0.075 V, about V(2). It applies half a step of 20 mV, half the smallest step that the mv_step row allows, on either side of the reference with S at 0 and at 1. The SCL levels are taken at the two ends of the compared range, VI at VDD and at VDD - 0.20 V. They are schematic figures without parasitics.

| Figure | tt (mos_tt, 1.20 V, 25 C) | ss (mos_ss, 1.08 V, 125 C) | ff (mos_ff, 1.32 V, -40 C) | Limit at tt and ss |
|---|---|---|---|---|
| Gain from half a step to Y - Y_N, least of four | 15.8 | 13.8 | 17.4 | at least 12 |
| Differential swing, smallest (V) | 0.3173 | 0.2843 | 0.3506 | 0.25 to 0.36 |
| Differential swing, largest (V) | 0.3191 | 0.2864 | 0.3527 | 0.25 to 0.36 |
| Output high, lowest (V) | 1.2000 | 1.0799 | 1.3200 | at least VDD - 0.05 |
| Output low, highest (V) | 0.8827 | 0.7956 | 0.9694 | at most VDD - 0.20 |
| Output low, lowest (V) | 0.8809 | 0.7936 | 0.9673 | at least 0.70 |
| Offset with S at 0 and at 1 (mV) | -0.02, -0.02 | -0.17, -0.17 | 0.00, 0.00 | |
| Hysteresis (mV) | 0.00 | 0.00 | 0.00 | under a quarter of a step, 10 mV |
| Hysteresis (steps of 40 mV) | 0.000 | 0.000 | 0.000 | under 0.25 |
| Supply current (uA) | 48.62 | 28.54 | 76.57 | |
| Tail of scl_buf_x1 on the same VBN (uA) | 19.69 | 11.88 | 30.18 | |

The gain is (Y - Y_N) at half a step from the reference, divided by 20 mV, with the sign that the function table asks for, and the least of the four states. At ss the full swing is only 0.286 V, so no stage could give more than 14.3 from 20 mV, and the cell reaches 13.8. The chain to the counter outputs continues through scl_ao21n or scl_buf_x1, which restore the full swing. The ff corner is reported but does not gate.

The trip points come from sweeps of VI and VI_N across the reference in 0.2 mV steps, up and then down. At ss the trip point lies 0.16 mV under the reference, because the mux device that is off leaks a little of the unselected pair's current at 125 C. The figure check also holds the cell to two hand checks and a bound. The supply current must be 2.5 tails within 10 % (2.47 at tt). One output load alone, its drain held at the measured output low, must carry 0.8 to 1.25 output tails (1.06 at tt). No half-step state may swing more than 1.02 times the largest swing at the ends of the range, which a gain computed on the wrong scale would break.

## Level margin

The level_margin bench (benches/level_margin.sp) builds the comparison part of cnt73_mv from schematics: mv_sum7, mv_ref3, scl_cmp_msb and three scl_cmp_level, all on one VBN from scl_bias. It sweeps the sum from 7 down to 0 and takes VI and VI_N at every sum. It then finds the trip point of every comparison in both directions with the real references and summing levels in place: each level comparator's VI about V(k) at sum 2, where S is 0, its VI_N about V(4 - k) at sum 4, where S is 1, and the VI of scl_cmp_msb about VI_N at sums 3 and 4. Each sweep runs 40 mV each way from the reference in 1 mV steps. For each comparison side it takes the distance from every summing level of that half of the sums to the mean of the two trip points, on the side where the level must lie, less half the hysteresis. margin_mv is the least of these in the sample, and a level on the wrong side gives a negative margin. The rows level_margin_mean and level_margin_sigma hold its mean over 30 samples at tt to at least 20 mV and its sigma to at most 4 mV. The bench takes one input pattern for each sum, X0 to X(s - 1) at 1, and level_margin_mean fails when the levels of every input pattern count (design, section "Multi-valued counter").

The figures below come from the `signoff run signoff/zrs.toml` of `make test` after scl_bias was folded to 93 sites, which simulates the schematics of mv_sum7, mv_ref3 and the comparators with the extracted netlist of scl_bias, with samples 1 to 30 and seeds 1 to 30.

| Figure, 30 samples at tt | Mean | Sigma | Least | Greatest | Row and limit |
|---|---|---|---|---|---|
| Level margin, margin_mv (mV) | 22.08 | 1.30 | 19.11 (sample 10) | 24.28 (sample 1) | level_margin_mean at least 20, level_margin_sigma at most 4 |
| Vout1 with S at 0 (mV) | 23.54 | 1.72 | 19.87 | 25.84 | |
| Vout2 with S at 0 (mV) | 24.68 | 1.28 | 21.54 | 26.36 | |
| Vout3 with S at 0 (mV) | 25.24 | 1.43 | 22.76 | 27.80 | |
| Vout1 with S at 1 (mV) | 25.15 | 1.87 | 19.11 | 27.94 | |
| Vout2 with S at 1 (mV) | 24.57 | 1.67 | 21.16 | 27.36 | |
| Vout3 with S at 1 (mV) | 23.67 | 1.44 | 20.47 | 26.34 | |
| Largest hysteresis (mV) | 0.007 | 0.005 | 0.000 | 0.017 | |

The sigma is the sample sigma that the sign-off takes. With the schematic of scl_bias as well (`signoff sim signoff/zrs.toml level_margin --corner tt --schematic --samples 30`) the same seeds draw other samples, and the margin's mean is 22.52 mV and its sigma 1.55 mV, with the least 19.49 mV in sample 1. Both draws meet the rows, and the two sigmas show how far a sigma over 30 samples moves from one draw to another. An earlier draw, taken before scl_bias was resized for matching, gave a sigma of 2.68 mV, so part of the spread came through VBN. Without mismatch (`signoff sim signoff/zrs.toml level_margin --corner tt --schematic --samples 0`, and `--corner ss`) the margin is 24.96 mV at tt and 21.13 mV at ss, set by Vout1 with S at 0 at tt and by Vout3 with S at 1 at ss. The tt figure can be checked by hand from the levels that the bench prints: V1 = 1.17446 V lies 24.94 mV under VI(0) = 1.1994 V and 26.36 mV over VI(1) = 1.1481 V, and the bench gives 24.96 mV, within the 0.05 mV to which it prints VI. The smallest half step at tt is 25.65 mV, from sum 0 to 1. V1 sits 0.7 mV off its middle, and mismatch takes another 2.9 mV from the mean in the sign-off run, shared by the comparators' offset, the references and the summing stage.

The cmp_offset bench measures the comparator alone. In the same sign-off run its offset at tt over 30 samples has a mean of -0.63 mV and a sigma of 1.83 mV with S at 0, and a mean of 0.05 mV and a sigma of 2.08 mV with S at 1, with VI_N or VI at VDD - 0.30 V on the pair that the mux leaves out. The row cmp_offset holds one sigma of the offset of largest magnitude of scl_cmp_msb and both sides of scl_cmp_level, 2.78 mV against 4 mV. doc/cells/scl_cmp_msb.md gives that bench in full.

## Verilog model

The model in cells/scl_cmp_level/scl_cmp_level.v treats every input as a logic level. Verilog cannot compare two voltages, so the model takes the higher input of the selected pair to be the one at 1, as it is when you drive the pins from SCL outputs in a logic simulation. With S at 0 and S_N at 1, Y equals RLO and Y_N equals VI when the two differ, and with S at 1 and S_N at 0, Y equals VI_N and Y_N equals RHI. Equal inputs on the selected pair, or S equal to S_N, give x on both outputs. The inputs of the pair that is not selected do not count. The model does not use VBN. An iverilog run over all 64 input combinations, against a testbench written from the function table, gave no difference. That testbench is not committed.

## Layout and sign-off

The cell has no stick source yet and is not drawn. It is listed in signoff/zrs.toml with no layout, so the sign-off simulates its schematic, and the rows cmp_offset, level_margin_mean and level_margin_sigma fail as "no layout yet" while their items ROW/schematic pass. The drawn checks, LEF, Liberty, arcs and logic stand in signoff/pending until the cell is drawn and characterised. The rows level_gain and level_hysteresis hold the gain and the hysteresis over the whole chain in the counter_truth bench, which is not built yet.

## Limits of these figures

The figures come from the schematics, without parasitics, and the mismatch from the kit's models. The sizing deck takes a fixed reference near V(2), and the level_margin bench the real references at tt only. No bench holds the cell's swing with its reference at V1. The level margin depends as much on the schematics of mv_sum7 and mv_ref3 as on this cell, and it must be taken again when either changes. Speed is not measured here.
