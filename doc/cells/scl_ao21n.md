# scl_ao21n

scl_ao21n computes Y = A + B !C at SCL levels. In cnt73_mv it forms s0 = Vout1 !Vout2 + Vout3 of Eq. 4 in "A Multi-Operand Adder Circuit Design Using Novel Multi-Valued Current Mode Design Technique", with A = Vout3, B = Vout1 and C = Vout2. No series-gated tree of two levels on one tail can form this function, and a tree of three levels at 1.2 V starves its tail (Design review of the architecture, DR-4). The cell therefore works in two stages, each with two levels.

The first stage forms P = B !C. Its lower pair takes C and C_N through in-cell source followers (CF and CF_N). When C is 1, the lower device on CF pulls P down directly. When C is 0, the tail current passes to the upper pair, where B steers it into P_N (B at 1, so P is 1) or into P (B at 0). The second stage forms Y = A + P in the same way. Its lower pair takes P and P_N through a second pair of followers (PF and PF_N). When P is 1, the lower device on PF pulls Y_N down, so Y is 1 whatever A is. When P is 0, the current passes to the upper pair on A. Logic 1 on a pin means it is above its complement.

A lower pair needs its gates about 0.40 V below the SCL levels, so that the upper pair above it keeps its devices in saturation. Each follower is an 8/0.13 um NMOS with a 0.4/2 um tail on VBN, which carries about 3 uA at tt. At the vector A = 0, B = 1, C = 0 at tt, the follower outputs sit at 0.78 V when high and 0.50 V when low, so a follower passes about 0.87 of its input swing. Both stages use the loads of scl_buf_x1 (0.52/0.5 um PMOS, gates on VSS), so the output swing is the second stage's tail current times that load.

The stage tails sit near 0.30 V (0.30 V in the first stage, 0.30 to 0.33 V in the second at tt), where a tail of L = 1 um carries less current than the replica tail of scl_bias, whose drain sits at 0.56 V at tt. In a DC sweep of one 1.8 um tail on the tt VBN, which is not committed, the current at 0.30 V was 7 % below that at 0.56 V. Both tails are therefore wider than the 1.6 um replica. The first stage's tail (MN4) is 1.80 um, because its swing only has to switch the second stage's lower pair. The second stage's tail (MN13) sets the output swing and is 1.71 um. With MN13 at 1.80 um, as the schematic was first committed, the swing was 0.316 to 0.323 V at tt and 0.277 to 0.292 V at ss, but 30 mismatch samples at tt reached 0.3836 V in sample 3, over the 0.36 V limit (`signoff sim signoff/zrs.toml scl_swing --corner tt --schematic --samples 30`). The swing moves with MN13 faster than in proportion, because a PMOS load in triode drops more for each added uA. In the same runs, 1.66 um gave 0.2457 V at ss, 1.70 um gave 0.2543 V at ss and 0.2544 to 0.3495 V in the samples, and 1.72 um gave 0.2586 V at ss and 0.2585 to 0.3560 V in the samples. At 1.71 um the smallest margin is about 6.5 mV, at ss and at the low end of the samples alike.

The cell draws two stage tails and four follower tails, 52.9 uA at tt, which is 2.69 times the tail of scl_buf_x1 on the same VBN. That is more than the 50 uA that the current budget of cnt73_mv allows this cell (design, section "Multi-valued counter"), because the stage tails are wider than the replica tail and the followers carry 0.15 I_T each.

## Pins

| Pin | Direction | Description |
|---|---|---|
| A | input | true input A (Vout3 in cnt73_mv) |
| A_N | input | complement of A |
| B | input | true input B (Vout1) |
| B_N | input | complement of B |
| C | input | true input C (Vout2) |
| C_N | input | complement of C |
| Y | output | true output, A + B !C |
| Y_N | output | complement output |
| VBN | input | tail bias, shared with the other SCL cells |
| VDD | supply | 1.2 V |
| VSS | supply | ground |

## Function

| A | B | C | P (inner) | Y |
|---|---|---|---|---|
| 0 | 0 | 0 | 0 | 0 |
| 0 | 0 | 1 | 0 | 0 |
| 0 | 1 | 0 | 1 | 1 |
| 0 | 1 | 1 | 0 | 0 |
| 1 | 0 | 0 | 0 | 1 |
| 1 | 0 | 1 | 0 | 1 |
| 1 | 1 | 0 | 1 | 1 |
| 1 | 1 | 1 | 0 | 1 |

Y_N is always the complement of Y. The Verilog model gives x on both outputs whenever a pair (A and A_N, B and B_N, or C and C_N) is not complementary.

## Devices

Every device has one finger in the schematic (ng=1, m=1). The NMOS bulks are on VSS and the PMOS bulks on VDD. The cell has 22 devices.

| Name | Type | W (um) | L (um) | Role |
|---|---|---|---|---|
| MP0 | sg13_lv_pmos | 0.52 | 0.50 | first stage load on P, gate on VSS |
| MP1 | sg13_lv_pmos | 0.52 | 0.50 | first stage load on P_N |
| MN0 | sg13_lv_nmos | 1.60 | 0.13 | upper pair, gate B, drain P_N |
| MN1 | sg13_lv_nmos | 1.60 | 0.13 | upper pair, gate B_N, drain P |
| MN2 | sg13_lv_nmos | 8.00 | 0.13 | lower pair, gate CF_N, drain CL (the upper pair's source) |
| MN3 | sg13_lv_nmos | 8.00 | 0.13 | lower pair, gate CF, drain P |
| MN4 | sg13_lv_nmos | 1.80 | 1.00 | first stage tail, gate VBN |
| MN5 | sg13_lv_nmos | 8.00 | 0.13 | follower, gate C, source CF |
| MN6 | sg13_lv_nmos | 8.00 | 0.13 | follower, gate C_N, source CF_N |
| MN7 | sg13_lv_nmos | 0.40 | 2.00 | follower tail on CF |
| MN8 | sg13_lv_nmos | 0.40 | 2.00 | follower tail on CF_N |
| MP2 | sg13_lv_pmos | 0.52 | 0.50 | output load on Y, gate on VSS |
| MP3 | sg13_lv_pmos | 0.52 | 0.50 | output load on Y_N |
| MN9 | sg13_lv_nmos | 1.60 | 0.13 | upper pair, gate A, drain Y_N |
| MN10 | sg13_lv_nmos | 1.60 | 0.13 | upper pair, gate A_N, drain Y |
| MN11 | sg13_lv_nmos | 8.00 | 0.13 | lower pair, gate PF, drain Y_N |
| MN12 | sg13_lv_nmos | 8.00 | 0.13 | lower pair, gate PF_N, drain M (the upper pair's source) |
| MN13 | sg13_lv_nmos | 1.71 | 1.00 | second stage tail, gate VBN |
| MN14 | sg13_lv_nmos | 8.00 | 0.13 | follower, gate P, source PF |
| MN15 | sg13_lv_nmos | 8.00 | 0.13 | follower, gate P_N, source PF_N |
| MN16 | sg13_lv_nmos | 0.40 | 2.00 | follower tail on PF |
| MN17 | sg13_lv_nmos | 0.40 | 2.00 | follower tail on PF_N |

Devices wider than the 1.64 um that one NMOS row of the slice holds, the two tails among them, must be split into fingers when the cell is drawn, which LVS merges again.

## Measured figures

You can reproduce these figures with `make sizing-scl_ao21n-tt`, `-ss` and `-ff` (all three run under `make sizing`). Each target, defined in benches/sizing/sizing.mk, runs benches/sizing/scl_ao21n.sp in build/sizing/scl_ao21n/CORNER, with VBN from the schematic of scl_bias, and checks the figures with benches/sizing/scl_figures.sh. They are schematic figures without parasitics.

The deck sets every input pair at SCL levels, the input at 1 at VDD and its complement 0.30 V below, and takes an operating point at each of the eight vectors. At each vector it prints the output levels, the differential swing, VDD less the output high, VDD less the output low, the output low and the cell current (in its ground pin), and the value that Y - Y_N reads. Each figure below is the worst of the eight vectors, with the vector that gives it.

| Figure | tt (mos_tt, 1.20 V, 25 C) | ss (mos_ss, 1.08 V, 125 C) | ff (mos_ff, 1.32 V, -40 C) | Limit at tt and ss |
|---|---|---|---|---|
| Vectors that read as the function gives | 8 of 8 | 8 of 8 | 8 of 8 | 8 of 8 at every corner |
| Differential swing, smallest (V) | 0.2933 (A=0 B=0 C=0) | 0.2564 (A=0 B=0 C=0) | 0.3320 | 0.25 to 0.36 |
| Differential swing, largest (V) | 0.2995 (A=1 B=1 C=0) | 0.2694 (A=1 B=1 C=0) | 0.3365 | 0.25 to 0.36 |
| VDD less the output high, largest (mV) | 1.0 | 2.9 | 0.8 | at most 50 |
| VDD less the output low, smallest (V) | 0.2944 | 0.2593 | 0.3328 | at least 0.20 |
| Output low, lowest (V) | 0.9005 | 0.8106 | 0.9835 | at least 0.70 |
| Swing at A=0 B=1 C=0 (V) | 0.2992 | 0.2673 | 0.3365 | 0.25 to 0.36 |
| Output low at A=0 B=1 C=0 (V) | 0.9007 | 0.8119 | 0.9835 | at least 0.70 |
| Cell current, largest (uA) | 52.90 | 31.08 | 83.98 | |
| Tail of scl_buf_x1 on the same VBN (uA) | 19.69 | 11.88 | 30.18 | |

The ff corner is reported but does not gate. The six vectors with P at 0, whose current reaches an output through the upper pair on A, swing 5 to 6 mV less at tt and 5 to 13 mV less at ss than the two with P at 1, which pull Y_N down through a lower device alone. With P at 0 the conducting lower device has the upper pair's common source M as its drain, at 0.565 V at tt, and the tail node T2 falls from 0.327 V to 0.305 V.

The figure check holds the cell to the function at every corner and to the limits at tt and ss, and it makes two comparisons with second simulations at the vector A=0 B=1 C=0:

| Comparison at A=0 B=1 C=0 | tt | ss | ff | Bound |
|---|---|---|---|---|
| Second stage tail alone, drain held at the measured T2 (uA) | 20.08 (T2 at 0.327 V) | 11.91 (0.292 V) | 31.62 (0.412 V) | |
| One output load alone carrying that current, its drop (V) | 0.2995 | 0.2695 | 0.3365 | |
| Measured swing over that drop | 0.9988 | 0.9920 | 0.9999 | 0.95 to 1.05 |
| First stage tail alone at T1 (uA) | 21.03 (T1 at 0.303 V) | 12.41 (0.266 V) | 33.18 (0.390 V) | |
| Four follower tails alone at CF, CF_N, PF, PF_N (uA) | 11.78 | 6.75 | 19.17 | |
| Cell current over the sum of those tails | 1.0000 | 1.0000 | 1.0000 | 0.99 to 1.01 |

The first comparison is the swing as I_T times the load's resistance. At tt the load drops 0.2995 V at 20.08 uA, a large-signal resistance of 14.9 kOhm, and the swing is 0.2992 V. A swing taken from the wrong output, a load of the wrong size or a tail at twice or half its current fails it. Every device that the deck copies for these comparisons must be resized with the schematic, and a copy that is not fails the comparison.

The inner levels at A=0 B=1 C=0 at tt are P at 1.199 V and P_N at 0.883 V, PF at 0.779 V and PF_N at 0.504 V, CF at 0.519 V and CF_N at 0.780 V.

## Sign-off bench

The scl_swing bench (benches/scl_swing.sp) biases scl_buf_x1, scl_buf_x2 and scl_ao21n from one scl_bias, as in a row. It sets scl_ao21n first to A=0 B=1 C=0, the vector of DR-4, and then to its seven other vectors, and prints the swing, VDD less the output high, VDD less the output low and the output low at each. Each output is taken on the side where the function puts it, so a wrong output would give a negative swing and fail the swing row. The current in the cell's ground pin is printed as ao21n_ua.

These figures come from the schematics of every cell in the bench, scl_bias included. The mismatch samples are the sign-off's samples 1 to 30 at tt.

| Figure | tt | ss | 30 samples at tt | Limit |
|---|---|---|---|---|
| Swing at A=0 B=1 C=0 (V) | 0.2992 | 0.2673 | | 0.25 to 0.36 |
| Swing over all eight vectors (V) | 0.2933 to 0.2995 | 0.2564 to 0.2694 | 0.2565 (sample 7) to 0.3527 (sample 3) | 0.25 to 0.36 |
| VDD less the output high, largest (mV) | 1.0 | 2.9 | 2.1 | at most 50 |
| VDD less the output low, smallest (V) | 0.2944 | 0.2593 | | at least 0.20 |
| Output low, lowest (V) | 0.9005 | 0.8106 | 0.8473 (sample 3) | at least 0.70 |
| Cell current (uA) | 52.72 to 52.90 | 30.91 to 31.08 | 49.01 to 57.76 | |
| Run | `signoff sim signoff/zrs.toml scl_swing --corner tt --schematic --samples 0` | `... --corner ss --schematic --samples 0` | `... --corner tt --schematic --samples 30` | |

The ss run takes res wcs, as the sign-off's slow corner does, and gives the same levels as the sizing deck at res typ, because scl_bias takes its target from a divider of equal rppd resistors. Over the 30 samples the swing at A=0 B=1 C=0 has a mean of 0.301 V and a sigma of 0.016 V, against 0.297 V and 0.013 V for scl_buf_x1 in the same samples. Sample 3 raises the swing of every cell (scl_buf_x1 to 0.326 V and scl_buf_x2 to 0.339 V), so much of its excess comes from scl_bias, which they share.

The samples that a run draws depend on its netlists. The whole sign-off run takes the extracted netlists of scl_bias and scl_buf_x1 and the schematics of the undrawn cells, so its samples 1 to 30 differ from those above, and a second draw of the schematic run gives a third set:

| Draw of 30 samples at tt | Swing of scl_ao21n (V) | Output low of scl_ao21n, lowest (V) | Run |
|---|---|---|---|
| every cell on its schematic | 0.2565 (sample 7) to 0.3527 (sample 3) | 0.8473 | `signoff sim signoff/zrs.toml scl_swing --corner tt --schematic --samples 30` |
| scl_bias and scl_buf_x1 extracted | 0.2629 (sample 17) to 0.3137 (sample 21) | 0.8863 | `signoff run signoff/zrs.toml`, row scl_swing_mismatch |
| every cell on its schematic, seed 2 | 0.2700 (sample 20029) to 0.3284 (sample 20002) | 0.8706 | `... --samples 30 --seed 2` |

The first draw is the one that set the width of MN13, and its extremes lie 6.5 mV and 7.3 mV inside the limits. In the other two draws the smallest distance to a limit is 12.9 mV and 20.0 mV. The smallest margin of the cell is therefore the 6.4 mV at ss without mismatch, where no mismatch row applies.

## Verilog model

The model in cells/scl_ao21n/scl_ao21n.v treats each pin as a logic level. Y is A | (B & ~C) and Y_N its complement, while every pair is complementary, and both outputs are x otherwise. The model does not use VBN. An iverilog run over all 64 combinations of the six inputs, against a testbench written from the function table, gave no difference. That testbench is not committed.

## Layout and sign-off

The cell has no stick source yet and is not drawn. It is listed in signoff/zrs.toml with no layout, so the sign-off simulates its schematic in scl_swing. The scl_swing rows therefore fail as "no layout yet" in a whole run while their items ROW/schematic are judged, and each of them stands in signoff/pending. The drawn checks, LEF, Liberty, arcs and logic also stand there until the cell is drawn and characterised. The two faults of the specification that swap B and C_N, in the stick source alone and in both the stick source and the CDL, wait for the stick source.

## Limits of these figures

The figures come from the schematic, without parasitics, and the mismatch from the kit's models. Delay, transition, toggle rate and input capacitance are not measured yet. The first stage's swing is not held to any limit, because P and P_N drive only the followers. No bench yet drives this cell from the comparator outputs that feed it in cnt73_mv.
