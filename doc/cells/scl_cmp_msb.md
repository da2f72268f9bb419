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

The input and gain pairs are sized for offset, 16 um2 of gate each. Devices wider than a diffusion row of the slice are drawn as fingers (see Layout), which LVS merges again.

## Schematic figures

You can reproduce these figures with `make sizing`, whose run of `make test` after scl_bias was folded to 93 sites gave the table below. Its targets, defined in benches/sizing/sizing.mk, run benches/sizing/scl_cmp_msb.sp at each corner in build/sizing/scl_cmp_msb/CORNER, with VBN from the schematic of scl_bias, and check the figures with benches/sizing/cmp_figures.sh. They are schematic figures without parasitics, and the same deck on the extracted layout is under Measured on the extracted layout.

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

The figures below come from `signoff run signoff/zrs.toml` with this cell drawn, which simulates its extracted netlist and that of scl_bias with the schematic of scl_cmp_level, with samples 1 to 30 and the seeds that the sign-off gives them, 1 to 30. The sigma is the sample sigma that the sign-off takes.

| Figure, 30 samples at tt | Mean | Sigma | Least | Greatest |
|---|---|---|---|---|
| Offset of scl_cmp_msb (mV) | -0.09 | 2.15 | -5.61 (sample 3) | 3.58 (sample 30) |
| Offset of largest magnitude, offset_mv (mV) | -0.19 | 2.92 | -5.61 (sample 3) | 3.86 (sample 1) |
| Hysteresis, largest of the three (mV) | 0.009 | 0.004 | 0.003 | 0.016 |

The row cmp_offset is met with 2.92 mV against 4 mV on this cell's layout, and it stays open until scl_cmp_level is drawn. The earlier run of `make test` after scl_bias was folded to 93 sites, with this cell on its schematic, gave a sigma of 1.94 mV for this cell and 2.78 mV for offset_mv.

scl_cmp_msb makes its decision with a full step between its inputs, 57 mV at tt, so its own distance to the trip point is about 26 sigma of its offset. In the level_margin bench of the same sign-off run its smallest margin over 30 samples is 47.9 mV, in sample 17.

## Verilog model

The model in cells/scl_cmp_msb/scl_cmp_msb.v treats VI and VI_N as logic levels. Verilog cannot compare two voltages, so the model takes the higher input to be the one at 1, as it is when you drive the pins from SCL outputs in a logic simulation. Y and S then equal VI_N, and Y_N and S_N equal VI. When VI and VI_N are equal, both at 0 or both at 1, every output is x, because the cell then has no decision. The model does not use VBN. An iverilog run over all four input pairs, against a testbench written from the function table, gave no difference. That testbench is not committed. The characteriser copies the model to verilog/scl_cmp_msb.v with a specify block of the four delays from VI, taken from the typical Liberty file at its middle slew and load (17.4 to 18.5 ns), and the sign-off's logic check passes on it at tt and ss.

## Layout

The cell is 176 sites wide, 84.48 um by 7.56 um, or 638.67 um2 (figure scl_cmp_msb.area_um2 of `signoff run signoff/zrs.toml`). Its width is set by the NMOS region, which holds one diffusion row at most 1.64 um wide, so every NMOS device sits in that row beside the others, in signal order from the left: the input pair, the input and gain tails, the gain pair, the output pair and its tail, the followers and their tails. The long gates take most of it, ten track pitches a finger for the 4 um input pair and five for the 2 um gain pair. The PMOS loads sit above the devices they serve and leave most of the PMOS region empty.

| Devices | Row | Fingers | W of a finger (um) | Drawn W (um) |
|---|---|---|---|---|
| MN0, MN1 | inpair | 3 each | 1.335 | 4.005 |
| MN2, MN5 | tails | 1 each | 0.80 | 0.80 |
| MN3, MN4 | gain | 5 each | 1.60 | 8.00 |
| MN6, MN7 | outpair | 3 each | 1.335 | 4.005 |
| MN8 | outtail | 2 | 0.84 | 1.68 |
| MN9, MN10 | follow | 5 each | 1.60 | 8.00 |
| MN11, MN12 | foltail | 1 each | 0.40 | 0.40 |
| MP0, MP1 | diode | 3 each | 1.11 | 3.33 |
| MP2, MP3 | cross | 2 each | 1.335 | 2.67 |
| MP4, MP5 | gload | 1 each | 0.52 | 0.52 |
| MP6, MP7 | oload | 1 each | 0.52 | 0.52 |
| MP8, MP9 | tap, tap_n | 1 each | 1.20 | 1.20 |

A width of 4.00 um does not split into three fingers on the kit's 5 nm grid, so those devices are drawn 0.125 % wide, within the 1 % that LVS allows after it merges the fingers. The CDL keeps the sizes of the schematic. The followers' drains are VDD diffusions in the NMOS region, which the router takes up to the VDD rail on Metal2, so the generator needed no change for this cell.

| Pin | Layer | Place |
|---|---|---|
| VI, VI_N | Metal2 | over a gate contact of each side of the input pair (x = 17 and 47 tracks) |
| Y, Y_N | Metal2 | over the Y and Y_N diffusions of the taps MP8 and MP9 (x = 136 and 140) |
| S, S_N | Metal2 | over the outer source diffusions of the followers (x = 146 and 166) |
| VBN | Metal3 | the bias line on track 3 |

The router joins all 18 nets with 396.18 um of wire and 195 vias, after 836,818 node expansions and 2 rip-ups (`make bench-router`, against a budget of 2,500,000), and `make routecheck-scl_cmp_msb` finds no short and no open. In `signoff run signoff/zrs.toml` the cell passes drc, lvs (23 devices and 9 ports), pex (86.04 fF of wiring), lef, original, abutment, logic, liberty and arcs at tt and ss.

## Measured on the extracted layout

The first table runs the sizing deck on the extracted netlists of this cell and of scl_bias (`make sizing-extracted`, which runs benches/sizing/scl_cmp_msb.sp in build/sizing/scl_cmp_msb/extracted-CORNER and checks it with benches/sizing/cmp_figures.sh, hand checks included). It takes the sign-off's corners, so ss uses res_wcs, where the schematic run takes res_typ. Only the divider of scl_bias sees that difference.

| Figure | tt schematic | tt extracted | ss schematic | ss extracted | Limit at tt and ss |
|---|---|---|---|---|---|
| Differential swing, smallest (V) | 0.3223 | 0.3068 | 0.2894 | 0.2701 | 0.25 to 0.36 |
| Output low, highest (V) | 0.8777 | 0.8932 | 0.7906 | 0.8099 | at most VDD - 0.20 |
| S - S_N at sums 3 and 4 (V) | 0.3443 | 0.3225 | 0.3098 | 0.2824 | at least 0.25 |
| S at 1, S_N at 0 (V) | 0.763, 0.417 | 0.733, 0.411 | 0.688, 0.375 | 0.656, 0.374 | |
| Offset and hysteresis (mV) | 0.00, 0.00 | 0.00, 0.00 | 0.00, 0.00 | 0.00, 0.00 | |
| Supply current (uA) | 49.74 | 48.92 | 29.14 | 28.49 | |

The followers account for most of the difference. A finger 1.6 um wide has a threshold about 30 mV above that of one 8 um device, and in a separate ngspice run at tt (not committed) one follower with 5 uA gave 0.733 V from five 1.6 um fingers against 0.763 V from one 8 um finger, with its gate at VDD. S at 1 therefore sits 30 mV lower, and S - S_N keeps 32 mV above 0.25 V at ss. The swing is 15 to 19 mV smaller, which fits an output tail in two 0.84 um fingers that carries a little less than one 1.68 um device, but that was not simulated apart.

The second table comes from the sign-off and from the characteriser. The scl_swing rows of benches/scl_swing.sp drive VI and VI_N one 40 mV step apart about VDD - 0.19 V, VI above VI_N (sum 3, Y at 0) and below it (sum 4, Y at 1). The Liberty figures are read from lib/zrs_typ_1p20V_25C.lib and lib/zrs_slow_1p08V_125C.lib at the middle point of the tables, an input slew of 0.06 ns and a load of 0.006 pF.

| Figure | tt (mos_tt, 1.20 V, 25 C) | ss (mos_ss, res_wcs, 1.08 V, 125 C) | Run that made it |
|---|---|---|---|
| Differential swing (V) | 0.3068 | 0.2701 | `signoff run signoff/zrs.toml`, scl_swing |
| VDD less the output high level (mV) | 0.0003 | 0.0038 | `signoff run signoff/zrs.toml`, scl_swing |
| Output low (V) | 0.893 | 0.810 | `signoff run signoff/zrs.toml`, scl_swing |
| Supply current (uA) | 49.08 | 28.60 | `signoff run signoff/zrs.toml`, scl_swing (cmp_msb_ua) |
| Swing over 30 mismatch samples (V) | 0.2777 (sample 27) to 0.3358 (sample 1) | | `signoff run signoff/zrs.toml`, row scl_swing_mismatch |
| Output low over 30 mismatch samples (V) | 0.864 to 0.922 | | `signoff run signoff/zrs.toml`, row scl_output_low_mismatch |
| Delay VI to Y, Y rising and falling (ns) | 17.48, 18.21 | 24.12, 25.80 | `make lib`, cell_rise and cell_fall |
| Delay VI to S, S rising and falling (ns) | 17.41, 18.42 | 23.95, 26.30 | `make lib`, cell_rise and cell_fall |
| Transition of Y, rising and falling (ns) | 3.24, 3.27 | 6.79, 7.04 | `make lib`, rise_transition and fall_transition |
| Transition of S, rising and falling (ns) | 3.28, 3.32 | 6.86, 7.20 | `make lib`, rise_transition and fall_transition |
| Input capacitance of VI and VI_N (fF) | 185.4, 182.6 | 168.5, 166.1 | `make lib` |
| Leakage power, either state (uW) | 58.90 | 30.88 | `make lib`, leakage_power |
| Internal energy of Y, rising and falling (fJ) | -8.19, -2.17 | -6.74, -1.10 | `make lib`, rise_power and fall_power |

The leakage power is the supply current of scl_swing times VDD (49.08 uA x 1.20 V = 58.90 uW at tt, 28.60 uA x 1.08 V = 30.89 uW at ss), as it must be for a cell that draws its tails in every state. The arcs check simulates one point of every table again and agrees within 0.5 % on delays and transitions (`signoff run signoff/zrs.toml --only liberty,arcs,logic,faults`, after the characteriser took a tighter truncation tolerance). The input capacitance is that of the 16 um2 input devices, and the sign-off finds 178 to 183 fF as charge over swing at tt.

### Speed

The cell is slow. From one 40 mV step at its inputs it decides in about 18 ns at tt and 25 ns at ss, and its outputs move from 20 to 80 % in 3.1 to 3.7 ns at tt and 6.6 to 7.9 ns at ss at every load of the tables. The input stage sets this. Its cross-coupled loads cancel 0.8 of the diodes' conductance to reach a gain of 3.5, so DI and DN, each loaded by a gain pair of 16 um2, move about five times slower than with the diodes alone. In a separate ngspice run of the extracted cell (not committed), DI crossed DN about 14.5 ns after the input edge at tt and 19.5 ns at ss. A larger input is faster, but the characterisation takes the 40 mV step because it is the smallest that the cell must decide.

Note that the transitions exceed the library's default_max_transition of 0.5 ns at every load, so a timing tool that checks max_transition flags every net that this cell drives, and the delays of a cell that it drives are read far beyond its slew index of 0.25 ns. The output pins therefore carry no max_capacitance, and a comment in each pin gives the reason from the cell's no_max_capacitance in char/zrs.toml. The characteriser runs this cell for 200 ns after each edge (settle_ns), because its supply current takes about 150 ns at ss to settle within 1 % of its excursion, which the internal energy needs. At these delays s2 alone takes about 25 ns at ss, so cnt73_mv cannot run near the rates that the architecture names until the input stage is made faster.

### Levels in the sign-off

The sign-off's `[[cell]]` gives the levels with which logic, arcs and the characteriser drive and judge the cell. VI and VI_N are driven as the legal pair `VI ^ VI_N` at VDD - 0.21 V and VDD - 0.17 V, one 40 mV step about VDD - 0.19 V as at sums 3 and 4 of the sizing deck. mv_sum7 gives a larger step there, VI at 1.034 V and VI_N at 0.977 V at sum 3 in sample 1 of the level_margin bench of the same run. Y and Y_N take the levels of scl_buf_x1, VDD - 0.20 V as the highest 0 and VDD - 0.05 V as the lowest 1. S and S_N take 0.40 VDD as the highest 0 and 0.55 VDD as the lowest 1, because on the extracted layout S sits at 0.342 VDD at 0 and 0.611 VDD at 1 at tt, and at 0.346 VDD and 0.607 VDD at ss. That leaves 58 to 73 mV on each side at both corners. In Liberty the inputs are in the voltage group scl_sum and S and S_N in scl_lower, each written from these levels.

## Sign-off

The rows cmp_offset, level_margin_mean and level_margin_sigma now take this cell's extracted netlist, and they stay open in signoff/pending, whose rows give the reasons. In the same run the level margin has a mean of 22.59 mV and a sigma of 1.28 mV over 30 samples. The scl_swing rows take this cell's extracted netlist too and stay open as well. The row msb_split holds S - S_N at sums 3 and 4 in the counter_truth bench, which is not built yet.

## Limits of these figures

The extracted netlists carry the wiring's capacitance and no wire resistance. The offsets come from the kit's mismatch models, and the ss figures have no mismatch. The fast corner is reported by the sizing decks on the schematic alone and is not characterised. The sizing deck and the characterisation take a step of 40 mV about a fixed common level, where mv_sum7 gives 44 to 57 mV about a level that moves with the corner, and the level_margin bench takes the real levels.
