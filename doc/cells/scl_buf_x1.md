# scl_buf_x1

scl_buf_x1 is the source-coupled logic buffer (Y = A). An NMOS differential pair steers the tail current I_T, set by VBN, into one of two PMOS loads. The loads have their gates on VSS and act as resistors. The output on the side that carries no current sits at VDD, and the other output sits one load drop lower, so Y is above Y_N when A is above A_N. Logic 1 on Y means Y is above Y_N, and logic 1 on A means A is above A_N. The tail is sized for I_T = 20 uA at the typical corner, and the loads for a differential swing of 0.30 V at that current.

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

The Verilog model gives x on both outputs whenever A and A_N are not complementary, because the outputs then sit at equal levels and carry no logic value.

## Devices

Every device has one finger (ng=1, m=1). The NMOS bulks are on VSS and the PMOS bulks on VDD.

| Name | Type | W (um) | L (um) | Role |
|---|---|---|---|---|
| MP0 | sg13_lv_pmos | 0.52 | 0.50 | load on Y |
| MP1 | sg13_lv_pmos | 0.52 | 0.50 | load on Y_N |
| MN0 | sg13_lv_nmos | 1.60 | 0.13 | pair device, gate A, drain Y_N |
| MN1 | sg13_lv_nmos | 1.60 | 0.13 | pair device, gate A_N, drain Y |
| MN2 | sg13_lv_nmos | 1.60 | 1.00 | tail, gate VBN, drain TAIL |

The pair is as wide as the slice's NMOS region allows at the shortest length, so that it switches the tail fully for a small input swing. The tail has L = 1 um to limit the current error from channel-length modulation, since a tail and the diode that biases it sit at different drain voltages.

## Measured on the extracted layout

These figures come from the extracted netlists of this cell and of scl_bias, with VBN from scl_bias as in a row. Swing, output low and tail current are the scl_swing columns of the table under Sign-off benches, repeated here so that the datasheet stands in one table. The schematic figures under Sizing record were taken earlier with a stand-in bias and are kept only as the record of how the devices were sized.

| Figure | tt (mos_tt, 1.20 V, 25 C) | ss (mos_ss, res_wcs, 1.08 V, 125 C) | Run that made it |
|---|---|---|---|
| Differential swing (V) | 0.2960 | 0.2648 | `signoff run signoff/zrs.toml`, scl_swing (benches/scl_swing.sp) |
| Output low (V) | 0.903 | 0.814 | `signoff run signoff/zrs.toml`, scl_swing |
| Tail current (uA) | 20.00 | 11.84 | `signoff run signoff/zrs.toml`, scl_swing |
| Swing over 30 mismatch samples (V) | 0.2663 to 0.3215 | | `signoff run signoff/zrs.toml`, row scl_swing_mismatch |
| Output low over 30 mismatch samples (V) | 0.877 to 0.933 | | `signoff run signoff/zrs.toml`, row scl_output_low_mismatch |
| Delay A to Y, Y rising (ps) | 96.1 | 147.7 | `make lib`, cell_rise |
| Delay A to Y, Y falling (ps) | 99.2 | 156.3 | `make lib`, cell_fall |
| Transition of Y, rising (ps) | 178.9 | 262.6 | `make lib`, rise_transition |
| Transition of Y, falling (ps) | 219.9 | 354.1 | `make lib`, fall_transition |
| Input capacitance of A (fF) | 3.349 | 3.132 | `make lib` |
| Leakage power, either state (uW) | 24.00 | 12.79 | `make lib`, leakage_power |
| Internal energy of Y, rising and falling (fJ) | -4.44, -4.21 | -3.59, -3.40 | `make lib`, rise_power and fall_power |
| Maximum capacitance on Y and Y_N (fF) | 16.84, 16.06 | 9.37, 8.58 | `make lib`, max_capacitance |
| Maximum toggle rate (GHz) | 1.527 | 0.715 | `signoff sim signoff/zrs.toml toggle_rate --corner tt` and `--corner ss` (benches/toggle_rate.sp) |

The Liberty figures are read from lib/zrs_typ_1p20V_25C.lib and lib/zrs_slow_1p08V_125C.lib at the middle point of the 5 x 5 tables, an input slew of 0.06 ns and a load of 0.006 pF. Delays run from 50 % of the input swing to 50 % of the output swing, and transitions from 20 % to 80 % of the output swing.

The cell draws its tail current in every legal input state, so its leakage power is the tail current times VDD (20.00 uA x 1.20 V = 24.00 uW at tt), and the characteriser tests hold it to that product. The internal energy is the energy drawn from VDD after the input edge above the settled current, less half the load's C VDD^2, which OpenSTA adds as switching power. The supply current of an SCL cell barely moves when it switches, so the internal energy is negative and nearly cancels the switching power that OpenSTA computes. The maximum capacitance is the least load, over every input slew of the tables, at which an output's transition reaches the library's 0.5 ns maximum. It is set by the fall transition at the fastest slew at both corners. The leakage of scl_bias is listed on its own page. In a row, count it once for every row of SCL cells that it biases.

The toggle_rate bench drives this cell with a differential square wave at SCL levels (A between VDD - 0.30 V and VDD, A_N its complement) with 20 ps edges, and loads it with one more scl_buf_x1. At each rate it runs 20 periods and samples Y - Y_N one two-hundredth of a period before each of the last four input edges. There the output has settled as far as it will in that half period, and the coupling kick of the next edge has not begun. A sample counts positive when Y - Y_N has the sign that the input gave it, so an output that does not follow the input counts as a miss, and the smallest of the four samples is the settled swing at that rate.

The rates 0.25, 0.5, 0.75, 1, 1.25, 1.5, 1.75, 2, 2.5, 3, 4, 6 and 8 GHz are tried from the lowest up to the first whose settled swing falls under 0.25 V, the least swing of the specification. The interval between the last rate that held and that first miss is then halved six times. The maximum toggle rate is the highest rate that held, and the bench prints it together with the lowest rate that missed, which lies about 4 MHz above it at both corners. A swing that recovers at a higher rate does not count. The bench prints no toggle rate when the lowest rate already misses or when no rate of the list misses.

| Rate (GHz) | 0.25 | 0.5 | 0.75 | 1 | 1.25 | 1.5 | 1.75 |
|---|---|---|---|---|---|---|---|
| Settled swing at tt (V) | 0.298 | 0.298 | 0.294 | 0.285 | 0.270 | 0.252 | 0.234 |
| Settled swing at ss (V) | 0.267 | 0.263 | 0.247 | | | | |

At ss the list stops at 0.75 GHz, its first miss. The halving ends between 1.527 GHz (0.2502 V) and 1.531 GHz (0.2499 V) at tt, and between 0.715 GHz (0.2502 V) and 0.719 GHz (0.2499 V) at ss. At 0.25 GHz the settled swing is within 0.2 mV of the static swing of scl_swing. An earlier version of the bench took half the peak-to-peak of Y - Y_N, which counts the coupling kick of each edge as swing, and it gave 2 GHz at tt and 1 GHz at ss. The sign-off does not run toggle_rate, because no row of the specification limits the toggle rate, so you run it with `signoff sim`.

The characteriser tests hold both rates to a hand estimate. Each output is taken as a single RC that rises and falls with its own time constant, the 20 to 80 % transition of the Liberty table at the fastest input slew and a load of one input of A, divided by ln 4.

| Time constant (ps) | Y rising | Y falling | Y_N rising | Y_N falling |
|---|---|---|---|---|
| tt | 91.9 | 124.1 | 98.3 | 138.4 |
| ss | 134.1 | 191.1 | 143.6 | 213.2 |

In steady state, an output whose rise and fall decay by the factors x and y over half a period ends its rise at (1 - x) / (1 - x y) of its static swing and its fall at y (1 - x) / (1 - x y). The settled swing is the smaller of the two differences between the high end of one output and the low end of the other. Scaled to the settled swing at the lowest rate, the model holds 0.25 V up to 1.746 GHz at tt and 0.802 GHz at ss (`make char-test`), and the measured rates are 0.87 and 0.89 of these. The model leaves out the lag of each output behind its input edge, which lowers the measured rate. The test fails a ratio outside 0.7 to 1.1 and a static swing outside the scl_swing row, so a rate or a swing off by a factor of 2 fails it. It reads the saved output of both runs from tests/cases/toggle, and it refuses a saved output that is missing or garbled, or whose toggle rate does not follow from the swings printed above it.

## Layout

The cell is 13 sites (6.24 um) wide on the slice template. The pair and the tail sit on two NMOS diffusion rows and the two loads on one PMOS row. Y and Y_N are Metal2 pins over the pair's and the loads' drains, A and A_N are Metal2 pins over the pair's gate contacts, and VBN is the Metal3 bias line. The router joins every net. The sign-off run of `make test` passes drc, lvs, pex, lef, original, abutment and logic on it, the last with VBN from scl_bias.

With these devices the cell cannot be made narrower on the template. An NMOS row can be at most 1.64 um wide, with its gate contacts on Metal1 track 6, and two rows stacked in the NMOS region hold less than 1.64 um between them, because each row needs its own gate contacts and poly endcaps. Every NMOS device is therefore drawn at its full 1.6 um, and the rows sit side by side. The pair's two fingers take four track pitches and the tail's 1 um gate takes three. TAIL is the pair's middle column, so the tail cannot share a diffusion column with the pair. It sits in a diffusion island of its own, two pitches from the pair to keep Act.b, and its last column falls on track 11, the last that a 13-site cell allows.

## Sign-off benches

Two benches of the sign-off simulate the extracted netlists of this cell and of scl_bias, with VBN from scl_bias as in a row and the tail current sensed by a 0 V source in the VSS pin. scl_swing (benches/scl_swing.sp) holds one input at VDD and the other 0.30 V below it, in both states. The same bench drives the schematics of scl_buf_x2 and scl_ao21n from the same scl_bias, which leaves the figures of this cell as they were. cmos_drive (benches/cmos_drive.sp) drives the inputs from full-swing CMOS levels (VDD and 0 V) in both states, and then runs one transient with 50 ps edges whose levels are averaged over the last 0.5 ns of each half period. Each bench prints every figure for every state, so every printed value is judged against its row.

You can reproduce the table with `signoff run signoff/zrs.toml`, which leaves the judged values in build/signoff/zrs/spec/values.csv and each run's log, with the tail current, in build/signoff/zrs/spec/BENCH/CORNER/run.log. Each level is the worst value over the states of its bench.

| Figure | scl_swing, tt | scl_swing, ss | cmos_drive, tt | cmos_drive, ss | Limit at tt and ss |
|---|---|---|---|---|---|
| Differential swing (V) | 0.2960 | 0.2648 | 0.2977 | 0.2671 | 0.25 to 0.36 |
| VDD less the output high level (mV) | 0.65 | 0.84 | 0.0001 | 0.0001 | at most 50 |
| VDD less the output low level (V) | 0.2967 | 0.2657 | 0.2977 | 0.2671 | at least 0.20 |
| Output low (V) | 0.903 | 0.814 | 0.902 | 0.813 | at least 0.70 |
| Tail current (uA) | 20.00 | 11.84 | 19.99 to 20.00 | 11.84 | stated per corner |

The levels from CMOS inputs are within 2.5 mV of those from SCL inputs. With SCL inputs the off pair device sees a gate only 0.30 V below the on device and carries a little current, which drops 0.65 mV at tt in the high side's load. From CMOS levels that device is off, and the high side sits about 0.1 uV below VDD.

During the transient, the gate-drain capacitance of the pair couples each input edge onto the outputs. In a run of this bench on the earlier scl_bias (read from its waveforms, because the bench prints only settled levels), Y reached 1.342 V at tt and 1.2315 V at ss, 0.14 V and 0.15 V above VDD, and fell to 0.854 V at tt and 0.698 V at ss. The rows judge the settled levels only, so these excursions gate nothing. Note that an SCL gate driven by this cell sees them on its inputs.

## Sizing record

You can reproduce these figures with `make sizing`. Its target, defined in benches/sizing/sizing.mk, runs the deck benches/sizing/scl_buf_x1.sp at each corner in build/sizing/scl_buf_x1/CORNER and prints the lines below from its log. They are schematic figures without parasitics, taken with a stand-in bias, and the figures of the extracted layout with VBN from scl_bias are under Measured on the extracted layout.

| Figure | tt (mos_tt, 1.20 V, 25 C) | ss (mos_ss, 1.08 V, 125 C) | ff (mos_ff, 1.32 V, -40 C) | Limit at tt and ss |
|---|---|---|---|---|
| Differential swing (V) | 0.304 | 0.655 | 0.208 | 0.25 to 0.36 |
| Output high (V) | 1.199 | 1.044 | 1.320 | at least VDD - 0.05 |
| Output low (V) | 0.895 | 0.390 | 1.112 | at most VDD - 0.20, at least 0.70 |
| Tail current (uA) | 20.41 | 19.46 | 21.26 | 20 at tt |
| One load alone at the output low (uA) | 20.35 | 17.49 | 21.24 | within 0.8 to 1.25 of the tail (check) |

The deck applies A = VDD with A_N = VDD - 0.30 V and then the reverse, and it reports the worse of the two states (the smaller swing, the lower output high and the higher output low). The ff corner is reported but does not gate.

The last row is the deck's own check. A single load, simulated alone with its drain held at the measured output low, must carry about the tail current, and the tail must lie within 16 to 24 uA of its 20 uA reference. benches/sizing/figures.sh fails the run otherwise, and also on a figure that is missing or not a number. At ss the load carries 10 % less than the tail because the low output pushes the on pair device into triode and part of the tail flows in the off device.

The deck includes the cell's own schematic and drives VBN from a stand-in, an ideal 20 uA source into the tail of a second copy of the cell. That copy's pair device on Y_N is on and passes the current, and its loads carry nothing, so the diode is exactly the cell's tail with a small drop in series. The lone load of the check is the Y load of a third copy whose tail is off. With the fixed tail the cell misses its limits at ss. The swing is 0.655 V against a maximum of 0.36 V, and the output low of 0.390 V is under the 0.70 V minimum. At ff the swing falls to 0.208 V. These misses come from the spread of the load resistance. The swing divided by the tail current gives about 15 kOhm at tt, 34 kOhm at ss and 10 kOhm at ff. The ss value is 2.3 times the tt value, more than the ratio of 1.44 between the swing limits, so with a fixed tail the loads are left sized for tt. scl_bias fixes this. Its replica loop moves VBN until a load equal to MP0 drops 0.25 VDD, so I_T follows the load resistance, and doc/cells/scl_bias.md gives the swing of this cell on VBN from scl_bias at every corner.
