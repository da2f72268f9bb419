# scl_buf_x2

scl_buf_x2 is the SCL buffer (Y = A) with twice the tail current of scl_buf_x1. Every device of scl_buf_x1 is doubled (m=2), so the tail carries 2 I_T and each load has half the resistance, and the output levels are those of scl_buf_x1 while the output can charge twice the load in the same time. Logic 1 on Y means Y is above Y_N, and logic 1 on A means A is above A_N. Its tail is a copy of the replica tail of scl_bias, so its current follows VBN at every corner as that of scl_buf_x1 does.

## Pins

| Pin | Direction | Description |
|---|---|---|
| A | input | true input |
| A_N | input | complement input |
| Y | output | true output |
| Y_N | output | complement output |
| VBN | input | tail bias, shared with the other SCL cells |
| VDD | supply | 1.2 V |
| VSS | supply | ground |

## Function

| A | A_N | Y | Y_N |
|---|---|---|---|
| 0 | 1 | 0 | 1 |
| 1 | 0 | 1 | 0 |
| 0 | 0 | x | x |
| 1 | 1 | x | x |

The Verilog model gives x on both outputs whenever A and A_N are not complementary.

## Devices

Every device is the matching device of scl_buf_x1 with m=2 (ng=1). The NMOS bulks are on VSS and the PMOS bulks on VDD.

| Name | Type | W (um) | L (um) | m | Role |
|---|---|---|---|---|---|
| MP0 | sg13_lv_pmos | 0.52 | 0.50 | 2 | load on Y |
| MP1 | sg13_lv_pmos | 0.52 | 0.50 | 2 | load on Y_N |
| MN0 | sg13_lv_nmos | 1.60 | 0.13 | 2 | pair device, gate A, drain Y_N |
| MN1 | sg13_lv_nmos | 1.60 | 0.13 | 2 | pair device, gate A_N, drain Y |
| MN2 | sg13_lv_nmos | 1.60 | 1.00 | 2 | tail, gate VBN, drain TAIL |

## Measured figures

You can reproduce these figures with `make sizing-scl_buf_x2-tt`, `-ss` and `-ff` (all three run under `make sizing`). Each target, defined in benches/sizing/sizing.mk, runs benches/sizing/scl_buf_x2.sp in build/sizing/scl_buf_x2/CORNER, with VBN from the schematic of scl_bias, and checks the figures with benches/sizing/scl_figures.sh. They are schematic figures without parasitics.

The deck drives A at VDD with A_N 0.30 V below and then the reverse, and it drives a scl_buf_x1 beside the cell from the same inputs and the same VBN. In each state it prints the output levels, the differential swing, VDD less the output high, VDD less the output low, the output low, the cell current (in its ground pin) and the value that Y - Y_N reads. Both states give the same figures to the digits shown.

| Figure | tt (mos_tt, 1.20 V, 25 C) | ss (mos_ss, 1.08 V, 125 C) | ff (mos_ff, 1.32 V, -40 C) | Limit at tt and ss |
|---|---|---|---|---|
| States that read as the function gives | 2 of 2 | 2 of 2 | 2 of 2 | 2 of 2 at every corner |
| Differential swing (V) | 0.2960 | 0.2648 | 0.3299 | 0.25 to 0.36 |
| VDD less the output high (mV) | 0.6 | 0.8 | 0.7 | at most 50 |
| VDD less the output low (V) | 0.2967 | 0.2657 | 0.3306 | at least 0.20 |
| Output low (V) | 0.9033 | 0.8143 | 0.9894 | at least 0.70 |
| Cell current (uA) | 39.99 | 23.68 | 62.56 | |
| Current of scl_buf_x1 beside it (uA) | 20.00 | 11.84 | 31.28 | |

The ff corner is reported but does not gate. The figure check compares the cell in each state with scl_buf_x1, a second simulation on the same VBN. The swing must lie within 1 % of that of scl_buf_x1 and the current within 1.98 to 2.02 times its current. Both ratios are 1.0000 and 2.0000 at every corner, because at schematic level m=2 makes exactly two copies of each device. A device left at m=1 or a swing read from the wrong node fails the run.

## Sign-off bench

The scl_swing bench (benches/scl_swing.sp) biases scl_buf_x1, scl_buf_x2 and scl_ao21n from one scl_bias, as in a row, and drives scl_buf_x2 with A at 1 and then at 0. Each output is taken on the side where the function puts it, so a wrong output would give a negative swing. The current in the cell's ground pin is printed as x2_tail_ua.

These figures come from the schematics of every cell in the bench, scl_bias included. The mismatch samples are the sign-off's samples 1 to 30 at tt.

| Figure | tt | ss | 30 samples at tt | Limit |
|---|---|---|---|---|
| Differential swing (V) | 0.2960 | 0.2648 | 0.2676 (sample 1) to 0.3387 (sample 3) | 0.25 to 0.36 |
| VDD less the output high (mV) | 0.6 | 0.8 | at most 1.2 | at most 50 |
| VDD less the output low (V) | 0.2967 | 0.2657 | | at least 0.20 |
| Output low (V) | 0.9033 | 0.8143 | 0.8601 (sample 3) | at least 0.70 |
| Tail current (uA) | 39.99 | 23.68 | 37.04 to 43.89 | |
| Run | `signoff sim signoff/zrs.toml scl_swing --corner tt --schematic --samples 0` | `... --corner ss --schematic --samples 0` | `... --corner tt --schematic --samples 30` | |

The kit's mismatch model scales the threshold spread of each device with 1/sqrt(m W L), so the own mismatch of scl_buf_x2 should be smaller than that of scl_buf_x1. In the draw above its swing nevertheless spreads a little wider, 0.2676 to 0.3387 V against 0.2659 to 0.3262 V for scl_buf_x1, most of it in sample 3. In two other draws it spreads less than scl_buf_x1, so the difference lies within the scatter of 30 samples.

| Draw of 30 samples at tt | Swing of scl_buf_x2 (V) | Swing of scl_buf_x1 (V) | Run |
|---|---|---|---|
| every cell on its schematic | 0.2676 to 0.3387 | 0.2659 to 0.3262 | `signoff sim signoff/zrs.toml scl_swing --corner tt --schematic --samples 30` |
| scl_bias and scl_buf_x1 extracted | 0.2734 to 0.3170 | 0.2663 to 0.3215 | `signoff run signoff/zrs.toml`, row scl_swing_mismatch |
| every cell on its schematic, seed 2 | 0.2714 to 0.3180 | 0.2701 to 0.3390 | `... --samples 30 --seed 2` |

## Verilog model

The model in cells/scl_buf_x2/scl_buf_x2.v is that of scl_buf_x1 under the new name. Y equals A and Y_N its complement while A and A_N are complementary, and both outputs are x otherwise. The model does not use VBN. An iverilog run over the four input pairs, in the same testbench as scl_ao21n, gave no difference. That testbench is not committed.

## Layout and sign-off

The cell has no stick source yet and is not drawn. It is listed in signoff/zrs.toml with no layout, so the sign-off simulates its schematic in scl_swing. The scl_swing rows therefore fail as "no layout yet" in a whole run while their items ROW/schematic are judged, and each of them stands in signoff/pending. The drawn checks, LEF, Liberty, arcs and logic also stand there until the cell is drawn and characterised.

## Limits of these figures

The figures come from the schematic, without parasitics, and the mismatch from the kit's models. Delay, transition, toggle rate and input capacitance are not measured yet, so the gain in speed over scl_buf_x1 at twice its load is not shown.
