# scl_cmp_msb

scl_cmp_msb decides s2, the most significant output of the (7,3) counter cnt73_mv. It compares the two summing levels of mv_sum7, VI and VI_N, whose crossing lies between sums 3 and 4, and sets Y to 1 when VI_N is above VI, that is when four or more inputs are at 1. At sums 3 and 4 the two inputs lie only one summing step apart (51 to 57 mV at tt, 44 to 50 mV at ss), so the cell amplifies in three stages. It also gives the select pair S and S_N at the lower level, which the three scl_cmp_level cells use to choose which half of the sums they compare.

The input stage is the diode-loaded pair of the s2 comparator in "A Multi-Operand Adder Circuit Design Using Novel Multi-Valued Current Mode Design Technique" (Section 3, Fig. 7). Its loads put the drains DI and DN one PMOS threshold below VDD, at about 0.67 to 0.81 V at tt, which is where the next pair needs its gates. A diode load on its own gives this stage a gain near 1, and the design review found that the level comparators then split their current (Design review of the architecture, DR-1). Each diode therefore has a cross-coupled PMOS in parallel, 0.8 times its width, whose positive feedback raises the gain of the stage to about 3.5 at tt. The feedback stays under unity, so the stage has no hysteresis. The input pair is 4 by 4 um, long enough that its conducting device keeps about 0.11 V between drain and source at sums 3 and 4 at tt and ss.

The gain stage is a pair with long PMOS loads (0.52/2.5 um, gates on VSS), whose outputs G and GN swing about 0.5 V. The output stage is an SCL pair with the loads of scl_buf_x1 and a tail 1.05 times the x1 tail, which drives Y and Y_N at SCL levels. Under each output load a short PMOS (MP8, MP9) adds a tap Z that drops 1.2 times as far as Y. Source followers from Z and Z_N give S and S_N. A follower passes only 0.85 of its input swing because of its body effect, so from Y alone S - S_N would reach 0.25 V at ss with no margin for the 0.25 V that scl_cmp_level needs. The followers are wide (8/0.13 um) so that S sits about 0.44 V below Z at tt, the lower level of the SCL convention.

The cell draws 2.5 tails of scl_buf_x1: half a tail in the input stage, half in the gain stage, 1.05 in the output stage and a quarter in each follower. At tt that is 49.7 uA.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VI | input | summing level of mv_sum7, one step lower for each input at 1 |
| VI_N | input | complement summing level, one step higher for each input at 1 |
| Y | output | s2, true output at SCL levels |
| Y_N | output | s2, complement output at SCL levels |
| S | output | s2 at the lower level, for the mux of scl_cmp_level |
| S_N | output | complement of S at the lower level |
| VBN | input | tail bias, shared with the other SCL cells |
| VDD | supply | 1.2 V |
| VSS | supply | ground |

## Function

| VI | VI_N | Y | Y_N | S | S_N |
|---|---|---|---|---|---|
| above VI_N (sum 0 to 3) | | 0 | 1 | 0 | 1 |
| | above VI (sum 4 to 7) | 1 | 0 | 1 | 0 |

A 1 on S means S is above S_N. S and S_N always follow Y and Y_N.

## Devices

Every device has one finger in the schematic (ng=1, m=1). The NMOS bulks are on VSS and the PMOS bulks on VDD. The cell has 23 devices.

| Name | Type | W (um) | L (um) | Role |
|---|---|---|---|---|
| MN0 | sg13_lv_nmos | 4.00 | 4.00 | input pair, gate VI, drain DI |
| MN1 | sg13_lv_nmos | 4.00 | 4.00 | input pair, gate VI_N, drain DN |
| MN2 | sg13_lv_nmos | 0.80 | 1.00 | input tail, half a tail of scl_buf_x1, gate VBN |
| MP0 | sg13_lv_pmos | 3.33 | 1.00 | diode load of DI |
| MP1 | sg13_lv_pmos | 3.33 | 1.00 | diode load of DN |
| MP2 | sg13_lv_pmos | 2.67 | 1.00 | cross-coupled load, gate DN, drain DI |
| MP3 | sg13_lv_pmos | 2.67 | 1.00 | cross-coupled load, gate DI, drain DN |
| MN3 | sg13_lv_nmos | 8.00 | 2.00 | gain pair, gate DI, drain GN |
| MN4 | sg13_lv_nmos | 8.00 | 2.00 | gain pair, gate DN, drain G |
| MN5 | sg13_lv_nmos | 0.80 | 1.00 | gain tail, half a tail |
| MP4 | sg13_lv_pmos | 0.52 | 2.50 | gain load on GN, gate on VSS |
| MP5 | sg13_lv_pmos | 0.52 | 2.50 | gain load on G, gate on VSS |
| MN6 | sg13_lv_nmos | 4.00 | 0.50 | output pair, gate G, drain Z_N |
| MN7 | sg13_lv_nmos | 4.00 | 0.50 | output pair, gate GN, drain Z |
| MN8 | sg13_lv_nmos | 1.68 | 1.00 | output tail, 1.05 tails |
| MP6 | sg13_lv_pmos | 0.52 | 0.50 | output load on Y, gate on VSS |
| MP7 | sg13_lv_pmos | 0.52 | 0.50 | output load on Y_N, gate on VSS |
| MP8 | sg13_lv_pmos | 1.20 | 0.13 | tap from Y down to Z, gate on VSS |
| MP9 | sg13_lv_pmos | 1.20 | 0.13 | tap from Y_N down to Z_N, gate on VSS |
| MN9 | sg13_lv_nmos | 8.00 | 0.13 | follower, drain VDD, gate Z, source S |
| MN10 | sg13_lv_nmos | 8.00 | 0.13 | follower, drain VDD, gate Z_N, source S_N |
| MN11 | sg13_lv_nmos | 0.40 | 1.00 | follower tail on S, a quarter of a tail |
| MN12 | sg13_lv_nmos | 0.40 | 1.00 | follower tail on S_N |

The input and gain pairs are sized for offset, 16 um2 of gate each. Devices wider than the 2.4 um NMOS region of the slice must be split into fingers when the cell is drawn, which LVS merges again.

## Measured figures

You can reproduce these figures with `make sizing`, whose run of `make test` after scl_bias was folded to 93 sites gave the table below. Its targets, defined in benches/sizing/sizing.mk, run benches/sizing/scl_cmp_msb.sp at each corner in build/sizing/scl_cmp_msb/CORNER, with VBN from the schematic of scl_bias, and check the figures with benches/sizing/cmp_figures.sh. They are schematic figures without parasitics.

The deck drives VI and VI_N as two ideal sources. Sums 3 and 4 lie 20 mV on either side of VDD - 0.19 V, so one step is 40 mV, the smallest step that the mv_step row allows. Sums 0 and 7 lie 0.40 V apart, about the full spread of mv_sum7. Each figure is the worst of the four states.

| Figure | tt (mos_tt, 1.20 V, 25 C) | ss (mos_ss, 1.08 V, 125 C) | ff (mos_ff, 1.32 V, -40 C) | Limit at tt and ss |
|---|---|---|---|---|
| Differential swing, smallest (V) | 0.3223 (sum 3) | 0.2894 (sum 3) | 0.3559 | 0.25 to 0.36 |
| Differential swing, largest (V) | 0.3238 (sum 0) | 0.2911 (sum 0) | 0.3574 | 0.25 to 0.36 |
| Output high, lowest (V) | 1.2000 | 1.0800 | 1.3200 | at least VDD - 0.05 |
| Output low, highest (V) | 0.8777 | 0.7906 | 0.9641 | at most VDD - 0.20 |
| Output low, lowest (V) | 0.8762 | 0.7889 | 0.9626 | at least 0.70 |
| S - S_N at sums 3 and 4 (V) | 0.3443 | 0.3098 | 0.3732 | at least 0.25 |
| S at 1, S_N at 0 (V) | 0.763, 0.417 | 0.688, 0.375 | 0.867, 0.492 | |
| Offset, VI against VI_N (mV) | 0.00 | 0.00 | 0.00 | |
| Hysteresis (mV) | 0.00 | 0.00 | 0.00 | under a quarter of a step, 10 mV |
| Supply current (uA) | 49.74 | 29.14 | 78.99 | |
| Tail of scl_buf_x1 on the same VBN (uA) | 19.69 | 11.88 | 30.18 | |

The ff corner is reported but does not gate. The trip points come from sweeps of VI across VI_N in 0.2 mV steps, up and then down, and the offset and hysteresis from their mean and difference. The figure check also holds the cell to three hand checks. The supply current must be 2.5 tails within 10 % (2.53 at tt). One output load alone, its drain held at the measured output low, must carry about the output tail (0.8 to 1.25 tails, 1.08 at tt, which is the 1.05 of MN8). One follower alone, its gate held at the measured high and low of Z, must move its source by the measured S - S_N within 3 %. A swing off by a factor of 2, an output of the wrong sense or a follower read from the wrong node fails the run.

## Offset under mismatch

The cmp_offset bench (benches/cmp_offset.sp) biases scl_cmp_msb and one scl_cmp_level from scl_bias, holds VI_N at VDD - 0.19 V and sweeps VI across it in 1 mV steps, up and then down. It measures scl_cmp_level the same way, and it prints in each sample the offset of largest magnitude of the three comparisons, with its sign, as offset_mv. The row cmp_offset holds one sigma of that figure over 30 samples at tt to 4 mV.

The figures below come from the `signoff run signoff/zrs.toml` of `make test` after scl_bias was folded to 93 sites, which simulates the schematics of the comparators with the extracted netlist of scl_bias, with samples 1 to 30 and the seeds that the sign-off gives them, 1 to 30. The sigma is the sample sigma that the sign-off takes.

| Figure, 30 samples at tt | Mean | Sigma | Least | Greatest |
|---|---|---|---|---|
| Offset of scl_cmp_msb (mV) | -0.84 | 1.94 | -5.44 (sample 10) | 2.10 (sample 9) |
| Offset of largest magnitude, offset_mv (mV) | -0.78 | 2.78 | -5.44 (sample 10) | 6.21 (sample 12) |
| Hysteresis, largest of the three (mV) | 0.012 | 0.005 | 0.002 | 0.021 |

The row is met with 2.78 mV against 4 mV. With the schematic of scl_bias as well (`signoff sim signoff/zrs.toml cmp_offset --corner tt --schematic --samples 30`) the same seeds draw other samples, and the sigmas are 1.93 mV for scl_cmp_msb and 2.96 mV for offset_mv, which shows how far a sigma over 30 samples moves from one draw to another.

scl_cmp_msb makes its decision with a full step between its inputs, 57 mV at tt, so its own distance to the trip point is about 28 sigma of its offset. In the level_margin bench of the same sign-off run its smallest margin over 30 samples is 50.1 mV, in sample 2.

## Verilog model

The model in cells/scl_cmp_msb/scl_cmp_msb.v treats VI and VI_N as logic levels. Verilog cannot compare two voltages, so the model takes the higher input to be the one at 1, as it is when you drive the pins from SCL outputs in a logic simulation. Y and S then equal VI_N, and Y_N and S_N equal VI. When VI and VI_N are equal, both at 0 or both at 1, every output is x, because the cell then has no decision. The model does not use VBN. An iverilog run over all four input pairs, against a testbench written from the function table, gave no difference. That testbench is not committed.

## Layout and sign-off

The cell has no stick source yet and is not drawn. It is listed in signoff/zrs.toml with no layout, so the sign-off simulates its schematic in every bench that uses it, and the rows cmp_offset, level_margin_mean and level_margin_sigma fail as "no layout yet" while their items cmp_offset/schematic, level_margin_mean/schematic and level_margin_sigma/schematic are judged and pass. The drawn checks, LEF, Liberty, arcs and logic stand in signoff/pending until the cell is drawn and characterised. The row msb_split holds S - S_N at sums 3 and 4 in the counter_truth bench, which is not built yet.

## Limits of these figures

The figures come from the schematic, without parasitics, and the offsets from the kit's mismatch models. The sizing deck takes a step of 40 mV about a fixed common level, where mv_sum7 gives 44 to 57 mV about a level that moves with the corner, and the level_margin bench takes the real levels. The ss and ff figures have no mismatch. Speed is not measured here.
