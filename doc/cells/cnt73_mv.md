# cnt73_mv

cnt73_mv is the multi-valued current-mode (7,3) counter of "A Multi-Operand Adder Circuit Design Using Novel Multi-Valued Current Mode Design Technique" (Section 3, Eq. 2 to 4). It counts the inputs X0 to X6 that are at 1 and gives the count in binary on S2, S1 and S0. Every input and output is an SCL pair.

The block is built from the library's cells. mv_sum7 steers one unit current I0 for each input at 1 into the load on VI and one for each input at 0 into the load on VI_N, so VI falls one step for each input at 1 and VI_N rises one step. mv_ref3 gives the comparison levels V1, V2 and V3 from replicas of a summing branch at 0.5, 1.5 and 2.5 I0. scl_cmp_msb compares VI with VI_N and decides s2. Its lower-level outputs S and S_N steer the mux of the three scl_cmp_level. While s2 is 0, level comparator k compares VI with V(k), and while s2 is 1, it compares VI_N with V(4 - k), so each comparison falls in the lower range of a load (Table II of the paper). Comparator k gives Vout_k, which is 1 when the sum modulo 4 is at least k. The outputs follow Eq. 4: s2 is the output of scl_cmp_msb, s1 = Vout2 and s0 = Vout1 !Vout2 + Vout3, which scl_ao21n forms with A = Vout3, B = Vout1 and C = Vout2. Three scl_buf_x1 drive S0, S1 and S2. One scl_bias inside the block sets VBN for every tail.

| Instance | Cell | Connections |
|---|---|---|
| XBIAS | scl_bias | VBN |
| XSUM | mv_sum7 | X0 to X6 and X0_N to X6_N in, VI and VI_N out |
| XREF | mv_ref3 | V1, V2, V3 |
| XMSB | scl_cmp_msb | VI, VI_N in; VO, VO_N (s2) and S, S_N out |
| XLEVEL1 | scl_cmp_level | RLO = V1, RHI = V3, out VOUT1 |
| XLEVEL2 | scl_cmp_level | RLO = V2, RHI = V2, out VOUT2 |
| XLEVEL3 | scl_cmp_level | RLO = V3, RHI = V1, out VOUT3 |
| XAO | scl_ao21n | A = VOUT3, B = VOUT1, C = VOUT2, out F (s0) |
| XOUT0, XOUT1, XOUT2 | scl_buf_x1 | F to S0, VOUT2 to S1, VO to S2 |

## Pins

| Pin | Direction | Description |
|---|---|---|
| X0 to X6 | input | true inputs at SCL levels |
| X0_N to X6_N | input | complement inputs |
| S0, S1, S2 | output | count, true outputs at SCL levels |
| S0_N, S1_N, S2_N | output | complement outputs |
| VDD | supply | 1.2 V |
| VSS | supply | ground |

The block has no VBN pin, because its own scl_bias sets VBN.

## Function

S2 S1 S0 is the number of inputs at 1, from 000 to 111. The Verilog model (cells/cnt73_mv/cnt73_mv.v) gives x on every output while an input pair is not complementary.

## Measured on the schematic

The block is not drawn yet. The sign-off simulates its schematic, in which the drawn cells (scl_bias, mv_sum7, scl_cmp_msb, scl_ao21n and scl_buf_x1) are their extracted netlists and mv_ref3 and scl_cmp_level are their schematics.

counter_static (benches/counter_static.sp) holds each of the 128 patterns in turn for 200 ns and reads the outputs at the end of each hold, when they have settled, because a DC sweep through the patterns does not converge in ngspice. `signoff sim signoff/zrs.toml counter_static --corner tt` on this tree read all 128 patterns correctly in each of the 30 mismatch samples at tt (row counter_static_mismatch). The table gives, for each sum, the smallest |S - S_N| of each output over every pattern with that sum and every sample.

| Sum | Patterns | Read | Least S2 - S2_N (V) | Least S1 - S1_N (V) | Least S0 - S0_N (V) |
|---|---|---|---|---|---|
| 0 | 1 | 000 | 0.267 | 0.260 | 0.271 |
| 1 | 7 | 001 | 0.267 | 0.260 | 0.274 |
| 2 | 21 | 010 | 0.267 | 0.263 | 0.271 |
| 3 | 35 | 011 | 0.267 | 0.264 | 0.274 |
| 4 | 35 | 100 | 0.272 | 0.260 | 0.271 |
| 5 | 21 | 101 | 0.272 | 0.260 | 0.274 |
| 6 | 7 | 110 | 0.272 | 0.263 | 0.271 |
| 7 | 1 | 111 | 0.272 | 0.264 | 0.274 |

counter_truth (benches/counter_truth.sp) runs a transient through all 128 patterns in binary order, then ramps the sum slowly down and up to find the trip points of every gain stage. It lists every miss by pattern with S - S_N and each Vout_k.

| Figure | tt | ss | Row and limit |
|---|---|---|---|
| Patterns read correctly | 128 | 128 | counter_patterns, 128 |
| Smallest swing of S0 to S2 (V) | 0.2966 | 0.2624 | counter_swing, at least 0.25 |
| S - S_N of scl_cmp_msb at sums 3 and 4 (V) | 0.3442 | 0.3091 | msb_split, at least 0.25 |
| Least gain from 20 mV to an output | 14.83 | 13.12 | level_gain, at least 12 |
| Largest hysteresis (steps) | 0.065 | 0.106 | level_hysteresis, at most 0.25 |

These figures come from the sign-off of `make test` (`signoff run signoff/zrs.toml`, items ROW/schematic) on the netlists described above. An earlier `signoff sim signoff/zrs.toml counter_truth --schematic` with every cell on its schematic gave 0.297 and 0.260 V, 0.344 and 0.309 V, 14.8 and 13.0, and 0.067 and 0.106 step.

The gain figure is taken at 20 mV, half the specification's smallest step, on either side of each trip point on the slow ramp, from that input distance to the output that the stage decides. The hysteresis figure is the distance between the trip points going up and going down, in steps of the sum. Most of it is the lag of the chain behind the ramp, not positive feedback, so it is an upper bound.

## Speed

The block is slow. scl_cmp_msb takes about 18 ns at tt and 25 ns at ss to decide a 40 mV step (its page), because its cross-coupled loads cancel most of its diodes' conductance, and the followers of scl_ao21n pull their 8 um pairs' gates down with about 3 uA. The slowest pattern of counter_truth settles only after tens of nanoseconds, so cnt73_mv works at a few tens of MHz, far below the rates of the supply-ripple comparison in the architecture. No specification row holds the counter's speed yet.

## Current

`make sizing-cnt73_mv-tt` places each block of cnt73_mv with a ground sense of its own and prints its largest current over the sums 0, 3, 4 and 7 beside the budget.

| Block | Current at tt (uA) | Budget at tt (uA) |
|---|---|---|
| mv_sum7 | 70.08 | 70 |
| mv_ref3 | 45.01 | 45 |
| scl_cmp_msb | 49.95 | 50 |
| 3 x scl_cmp_level | 145.72 | 150 |
| scl_ao21n | 54.52 | 50 |
| 3 x scl_buf_x1 | 59.98 | 60 |
| Total | 425.26 | 425 |
| scl_bias (outside the budget) | 44.06 | |

The six budgeted blocks draw 425.26 uA, 0.26 uA over the budget, mostly in scl_ao21n, whose second tail was widened after its layout. The row plan:spec:block_current stays open in signoff/pending. As a hand check, the six blocks hold 21.5 copies of the scl_buf_x1 tail (19.685 uA at tt), which gives 423.2 uA, within 0.5 % of the measured total.

## Transistor count

`make counts` counts the transistors of cnt73_mv from the project's netlists: 195, against 79 in the paper's current-mode counter and 112 in its binary counter of four 28-transistor full adders. The summing stage has 34 (paper 23), the references 27 (paper none), scl_cmp_msb 23 (paper 7), the three level comparators 57 (paper 27), scl_ao21n 22 (paper 9), the output buffers 15 (paper 15) and scl_bias 17 (paper none). The project's cells add replica references, gain stages, followers and a replica bias loop, which the paper's count leaves out.

## Not done yet

The block has no stick source or layout, so drc, lvs, pex, lef, original and logic wait for it (rows zrs:*:cnt73_mv in signoff/pending), and every counter row waits for its layout. The counter rows also hold cnt73_gr, which is not built yet.
