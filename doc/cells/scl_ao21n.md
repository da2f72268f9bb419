# scl_ao21n

scl_ao21n computes Y = A + B !C at SCL levels. In cnt73_mv it forms s0 = Vout1 !Vout2 + Vout3 of Eq. 4 in "A Multi-Operand Adder Circuit Design Using Novel Multi-Valued Current Mode Design Technique", with A = Vout3, B = Vout1 and C = Vout2. No series-gated tree of two levels on one tail can form this function, and a tree of three levels at 1.2 V starves its tail (Design review of the architecture, DR-4). The cell therefore works in two stages, each with two levels.

The first stage forms P = B !C. Its lower pair takes C and C_N through in-cell source followers (CF and CF_N). When C is 1, the lower device on CF pulls P down directly. When C is 0, the tail current passes to the upper pair, where B steers it into P_N (B at 1, so P is 1) or into P (B at 0). The second stage forms Y = A + P in the same way. Its lower pair takes P and P_N through a second pair of followers (PF and PF_N). When P is 1, the lower device on PF pulls Y_N down, so Y is 1 whatever A is. When P is 0, the current passes to the upper pair on A. Logic 1 on a pin means it is above its complement.

A lower pair needs its gates about 0.40 V below the SCL levels, so that the upper pair above it keeps its devices in saturation. Each follower is an 8/0.13 um NMOS with a 0.4/2 um tail on VBN, which carries about 3 uA at tt. At the vector A = 0, B = 1, C = 0 at tt, the follower outputs sit at 0.78 V when high and 0.50 V when low, so a follower passes about 0.87 of its input swing. Both stages use the loads of scl_buf_x1 (0.52/0.5 um PMOS, gates on VSS), so the output swing is the second stage's tail current times that load.

The stage tails sit near 0.30 V (T1 at 0.303 V and T2 at 0.321 V at A=0 B=1 C=0 at tt, `make sizing`), where a tail of L = 1 um carries less current than the replica tail of scl_bias, whose drain sits at 0.56 V at tt. In a DC sweep of one 1.8 um tail on the tt VBN, which is not committed, the current at 0.30 V was 7 % below that at 0.56 V. Both tails are therefore wider than the 1.6 um replica. The first stage's tail (MN4) is 1.80 um, because its swing only has to switch the second stage's lower pair. The second stage's tail (MN13) sets the output swing. It is 1.91 um, drawn as two fingers of 0.955 um, and the schematic gives it as those two fingers (ng=2), because the model takes the narrow width of each finger into account.

MN13 was chosen twice. On the schematic, as one device, 1.71 um left about 6.5 mV to the swing limits at ss and at both ends of 30 mismatch samples (`signoff sim signoff/zrs.toml scl_swing --corner tt --schematic --samples 30`), and 1.80 um reached 0.3836 V in those samples. Drawn as two fingers of 0.855 um, the extracted cell swung only 0.2712 to 0.2786 V at tt and 0.2223 V at ss, because at that width two fingers carry 3.3 % less current than one device (19.37 against 20.03 uA at 0.32 V on the tt VBN, in a DC run that is not committed) and the extraction lowers the swing further at ss. On the extracted netlist (`signoff sim signoff/zrs.toml scl_swing` on copies of the project with the finger width changed, which are not committed), fingers of 0.92 um gave 0.2445 V at ss, 0.94 um gave 0.2516 V at ss, and 0.96 um gave 0.2588 V at ss but 0.3562 V in the mismatch samples. At 0.955 um the smallest margin is 7.0 mV, at ss. The samples that a run draws depend on its netlists, so the mismatch figures of the different widths come from different draws.

The cell draws two stage tails and four follower tails, 52.6 to 52.8 uA at tt on its extracted netlist, which is 2.6 times the tail of scl_buf_x1 on the same VBN. That is more than the 50 uA that the current budget of cnt73_mv allows this cell (design, section "Multi-valued counter"), because the stage tails are wider than the replica tail and the followers carry 0.15 I_T each.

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

Every device but MN13 has one finger in the schematic (ng=1, m=1). The NMOS bulks are on VSS and the PMOS bulks on VDD. The cell has 22 devices.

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
| MN13 | sg13_lv_nmos | 1.91 | 1.00 | second stage tail, gate VBN, two fingers (ng=2) |
| MN14 | sg13_lv_nmos | 8.00 | 0.13 | follower, gate P, source PF |
| MN15 | sg13_lv_nmos | 8.00 | 0.13 | follower, gate P_N, source PF_N |
| MN16 | sg13_lv_nmos | 0.40 | 2.00 | follower tail on PF |
| MN17 | sg13_lv_nmos | 0.40 | 2.00 | follower tail on PF_N |

Devices wider than the 1.64 um that one NMOS row of the slice holds are drawn as fingers along x, which LVS merges again. Each 8.00 um device is five fingers of 1.60 um, MN4 is two of 0.90 um and MN13 two of 0.955 um.

## Measured figures

You can reproduce these figures with `make sizing-scl_ao21n-tt`, `-ss` and `-ff` (all three run under `make sizing`). Each target, defined in benches/sizing/sizing.mk, runs benches/sizing/scl_ao21n.sp in build/sizing/scl_ao21n/CORNER, with VBN from the schematic of scl_bias, and checks the figures with benches/sizing/scl_figures.sh. They are schematic figures without parasitics.

The deck sets every input pair at SCL levels, the input at 1 at VDD and its complement 0.30 V below, and takes an operating point at each of the eight vectors. At each vector it prints the output levels, the differential swing, VDD less the output high, VDD less the output low, the output low and the cell current (in its ground pin), and the value that Y - Y_N reads. Each figure below is the worst of the eight vectors, with the vector that gives it.

| Figure | tt (mos_tt, 1.20 V, 25 C) | ss (mos_ss, 1.08 V, 125 C) | ff (mos_ff, 1.32 V, -40 C) | Limit at tt and ss |
|---|---|---|---|---|
| Vectors that read as the function gives | 8 of 8 | 8 of 8 | 8 of 8 | 8 of 8 at every corner |
| Differential swing, smallest (V) | 0.3271 (A=0 B=0 C=0) | 0.2830 (A=0 B=0 C=0) | 0.3742 | 0.25 to 0.36 |
| Differential swing, largest (V) | 0.3347 (A=1 B=1 C=0) | 0.2984 (A=1 B=1 C=0) | 0.3801 | 0.25 to 0.36 |
| VDD less the output high, largest (mV) | 1.3 | 3.2 | 1.2 | at most 50 |
| VDD less the output low, smallest (V) | 0.3284 | 0.2863 | 0.3753 | at least 0.20 |
| Output low, lowest (V) | 0.8653 | 0.7816 | 0.9399 | at least 0.70 |
| Swing at A=0 B=1 C=0 (V) | 0.3342 | 0.2958 | 0.3800 | 0.25 to 0.36 |
| Output low at A=0 B=1 C=0 (V) | 0.8656 | 0.7833 | 0.9400 | at least 0.70 |
| Cell current, largest (uA) | 54.53 | 31.92 | 86.96 | |
| Tail of scl_buf_x1 on the same VBN (uA) | 19.69 | 11.88 | 30.18 | |

The ff corner is reported but does not gate, and its swing is over 0.36 V. The six vectors with P at 0, whose current reaches an output through the upper pair on A, swing 6 to 8 mV less at tt and 6 to 15 mV less at ss than the two with P at 1, which pull Y_N down through a lower device alone. With P at 0 the conducting lower device has the upper pair's common source M as its drain, so the tail node T2 sits lower.

These schematic figures lie above those of the extracted cell below (0.3271 against 0.3144 V at tt, 0.2830 against 0.2570 V at ss, smallest swing). The 8.00 um devices are one finger in the schematic and five in the layout, and that difference is not modelled.

The figure check holds the cell to the function at every corner and to the limits at tt and ss, and it makes two comparisons with second simulations at the vector A=0 B=1 C=0:

| Comparison at A=0 B=1 C=0 | tt | ss | ff | Bound |
|---|---|---|---|---|
| Second stage tail alone, drain held at the measured T2 (uA) | 21.71 (T2 at 0.321 V) | 12.76 (0.287 V) | 34.60 (0.405 V) | |
| One output load alone carrying that current, its drop (V) | 0.3347 | 0.2984 | 0.3801 | |
| Measured swing over that drop | 0.9985 | 0.9913 | 0.9997 | 0.95 to 1.05 |
| First stage tail alone at T1 (uA) | 21.03 (T1 at 0.303 V) | 12.41 (0.266 V) | 33.18 (0.390 V) | |
| Four follower tails alone at CF, CF_N, PF, PF_N (uA) | 11.78 | 6.75 | 19.17 | |
| Cell current over the sum of those tails | 1.0000 | 1.0000 | 1.0000 | 0.99 to 1.01 |

The first comparison is the swing as I_T times the load's resistance. At tt the load drops 0.3347 V at 21.71 uA, a large-signal resistance of 15.4 kOhm, and the swing is 0.3342 V. A swing taken from the wrong output, a load of the wrong size or a tail at twice or half its current fails it. Every device that the deck copies for these comparisons must be resized with the schematic, and a copy that is not fails the comparison.

The inner levels at A=0 B=1 C=0 at tt are P at 1.199 V and P_N at 0.883 V, PF at 0.779 V and PF_N at 0.504 V, CF at 0.519 V and CF_N at 0.780 V.

## Sign-off bench

The scl_swing bench (benches/scl_swing.sp) biases scl_buf_x1, scl_buf_x2 and scl_ao21n from one scl_bias, as in a row. It sets scl_ao21n first to A=0 B=1 C=0, the vector of DR-4, and then to its seven other vectors, and prints the swing, VDD less the output high, VDD less the output low and the output low at each. Each output is taken on the side where the function puts it, so a wrong output would give a negative swing and fail the swing row. The current in the cell's ground pin is printed as ao21n_ua.

These figures come from the extracted netlists of scl_bias, scl_buf_x1 and scl_ao21n (`signoff extract`) and the schematic of scl_buf_x2, which is not drawn yet. The mismatch samples are the sign-off's samples 1 to 30 at tt.

| Figure | tt | ss | 30 samples at tt | Limit |
|---|---|---|---|---|
| Swing at A=0 B=1 C=0 (V) | 0.3233 | 0.2765 | mean 0.320, sigma 0.013 | 0.25 to 0.36 |
| Swing over all eight vectors (V) | 0.3144 (A=0 B=0 C=0) to 0.3242 (A=1 B=1 C=0) | 0.2570 (A=0 B=0 C=0) to 0.2814 (A=1 B=1 C=0) | 0.2826 (sample 8) to 0.3448 (sample 28) | 0.25 to 0.36 |
| VDD less the output high, largest (mV) | 1.7 | 5.2 | 2.7 | at most 50 |
| VDD less the output low, smallest (V) | 0.3161 | 0.2622 | 0.2853 | at least 0.20 |
| Output low, lowest (V) | 0.8758 | 0.7986 | 0.8552 (sample 28) | at least 0.70 |
| Cell current (uA) | 52.56 to 52.79 | 30.00 to 30.29 | 50.34 to 54.39 | |
| Run | `signoff sim signoff/zrs.toml scl_swing --corner tt --samples 0` | `... --corner ss --samples 0` | `... --corner tt --samples 30` | |

The ss run takes res wcs, as the sign-off's slow corner does. The smallest margin is the 7.0 mV at ss, where no mismatch row applies. In the samples the swing keeps 32.6 mV from the lower limit and 15.2 mV from the upper one. scl_buf_x1 swings 0.294 V on average in the same samples, with a sigma of 0.013 V. The samples that a run draws depend on its netlists, so the whole sign-off run, which takes the same netlists, draws the same samples only while scl_buf_x2 stays on its schematic.

## Verilog model

The model in cells/scl_ao21n/scl_ao21n.v treats each pin as a logic level. Y is A | (B & ~C) and Y_N its complement, while every pair is complementary, and both outputs are x otherwise. The model does not use VBN. An iverilog run over all 64 combinations of the six inputs, against a testbench written from the function table, gave no difference. That testbench is not committed.

## Layout and sign-off

The stick source cells/scl_ao21n/scl_ao21n.stk places every NMOS device as one row in the NMOS region, side by side along x, from left to right: the followers of C and C_N (ten fingers sharing their VDD drains), their tails, the first stage's tail, the first stage (both pairs in one row of twelve 1.60 um fingers), the followers of P and P_N, their tails, the second stage's tail and the second stage. The two load rows sit in the PMOS region over the drains that they feed. The router joins every net, the VDD drains of the followers included, so the source draws no wire.

| Figure | Value | Run |
|---|---|---|
| Width | 138 sites, 66.24 um | `make views` |
| Area | 500.77 um2 (66.24 x 7.56 um) | `signoff run signoff/zrs.toml --only drc,lvs` |
| Routing | 21 nets, 284.2 um of wire, 171 vias, 376634 node expansions, 1 rip-up | `make views` |
| Wiring capacitance | 57.8 fF, no resistors | `signoff run signoff/zrs.toml --only pex` |

drc, lvs (22 devices and 11 ports), pex, lef, original and abutment pass for the cell (`signoff run signoff/zrs.toml --only drc,lvs,pex,lef,original,abutment`), and routecheck finds no short or open (`make routecheck-scl_ao21n`). The two faults of the specification that swap B and C_N, in the stick source alone (ao21n_swap_stick, which lvs must catch) and in both the stick source and the CDL (ao21n_swap_both, which logic must catch), are tests/faults/ao21n_swap_stick.patch and tests/faults/ao21n_swap_both.patch. In `signoff run signoff/zrs.toml`, lvs catches ao21n_swap_stick on scl_ao21n, with MN0 and MN6 wired differently in layout and schematic. In `signoff run signoff/zrs.toml --only liberty,arcs,logic,faults`, logic catches ao21n_swap_both on Y_N at tt, where 5 of the 27 steps differ from the model, and logic passes on the clean cell in all 27 steps of both outputs at tt and ss.

## Characterisation

Each arc of scl_ao21n is taken in the side states that let its input switch Y: A with B and C at 0 and 0, 0 and 1, and 1 and 1, B with A and C at 0, and C with A at 0 and B at 1. Every table point keeps the slowest side state. The settings are the cell's `[[cell]]` in char/zrs.toml.

The arcs from B and C pass through followers, B through those of P and P_N and C through those of C and C_N as well. Their tails carry about 3 uA and pull the gates of the 8.00 um lower pairs down slowly. These arcs therefore move their outputs slower than the library's default_max_transition of 0.5 ns already at the lightest load of 1 fF, and no max_capacitance can be given for Y or Y_N. Both pins go without it, and each carries as a comment the reason that the cell's `no_max_capacitance` gives in char/zrs.toml. Note that a timing tool that checks max_transition flags every net that this cell drives, and that the delays of a cell that it drives are read beyond the slew index of 0.25 ns. The library's default_max_transition and the other cells' tables are left as they are.

| Largest transition at 1 fF (ns) | tt | ss |
|---|---|---|
| A to Y | 0.237 | 0.259 |
| A to Y_N | 0.300 | 0.471 |
| B to Y | 0.496 | 0.871 |
| B to Y_N | 0.618 | 1.122 |
| C to Y | 0.604 | 1.158 |
| C to Y_N | 0.663 | 1.232 |

The cell's runs last 60 ns after each input edge (its own `settle_ns`), where the library takes 8 ns. After an edge of A the supply current moves by only 1 to 2 uA, because A steers the second stage's current between its loads, and a tail of 60 to 170 nA then decays with a time constant of about 14 ns at tt and 30 ns at ss (fitted to the runs of A in build/char). The energy measurement needs the current to move by at most 1 % of its excursion in the last quarter of the run. In characteriser runs with the cell's settle_ns at 8 ns a run at ss did not settle, and at 30 ns the worst run at tt moved by 0.95 %. At 60 ns the worst run moves by 0.04 % at tt and 0.73 % at ss (A rising with B = 0 and C = 1 or B = C = 1, slew 0.25 ns, 12 fF), which leaves little margin at ss.

The figures below are read from lib/zrs_typ_1p20V_25C.lib and lib/zrs_slow_1p08V_125C.lib at the middle point of the tables, an input slew of 0.06 ns and a load of 0.006 pF. They come from the characteriser as `make lib` runs it, with `--jobs 2` added (`PYTHONPATH=char python3 -m zrs_char --lib-dir build/lib --verilog-dir build/verilog --jobs 2`), on the extracted netlists. The Verilog model verilog/scl_ao21n.v carries the tt delays of this point as its specify delays.

| Figure | tt (mos_tt, 1.20 V, 25 C) | ss (mos_ss, res_wcs, 1.08 V, 125 C) |
|---|---|---|
| Delay A to Y, Y rising and falling (ns) | 0.090, 0.097 | 0.143, 0.147 |
| Delay A to Y_N, Y_N rising and falling (ns) | 0.162, 0.165 | 0.257, 0.264 |
| Delay B to Y, Y rising and falling (ns) | 0.515, 0.811 | 0.829, 1.338 |
| Delay B to Y_N, Y_N rising and falling (ns) | 0.594, 0.630 | 0.988, 1.040 |
| Delay C to Y, Y rising and falling (ns) | 0.951, 1.045 | 1.585, 1.770 |
| Delay C to Y_N, Y_N rising and falling (ns) | 0.832, 1.084 | 1.398, 1.868 |
| Transition A to Y, rising and falling (ns) | 0.181, 0.213 | 0.261, 0.345 |
| Transition A to Y_N, rising and falling (ns) | 0.317, 0.404 | 0.488, 0.641 |
| Transition B to Y, rising and falling (ns) | 0.522, 0.454 | 0.909, 0.930 |
| Transition B to Y_N, rising and falling (ns) | 0.655, 0.548 | 1.175, 0.991 |
| Transition C to Y, rising and falling (ns) | 0.627, 0.470 | 1.180, 1.010 |
| Transition C to Y_N, rising and falling (ns) | 0.692, 0.666 | 1.273, 1.308 |
| Input capacitance of A, A_N (fF) | 3.50, 3.41 | 3.21, 3.11 |
| Input capacitance of B, B_N (fF) | 3.19, 3.37 | 2.95, 3.11 |
| Input capacitance of C, C_N (fF) | 5.93, 6.77 | 5.87, 6.71 |
| Leakage power over the eight states (uW) | 63.07 to 63.35, mean 63.28 | 32.40 to 32.72, mean 32.63 |
| Internal energy A to Y, Y rising and falling (fJ) | -5.87, -2.78 | -4.63, -2.36 |
| Internal energy B to Y, Y rising and falling (fJ) | -3.12, -5.79 | -2.52, -4.74 |
| Internal energy C to Y, Y rising and falling (fJ) | -6.42, -2.97 | -5.24, -2.80 |

In the same sign-off run, liberty passes for the cell, and the arcs check simulates 66 delay and transition points of the tt and ss tables again, each in the slowest side state, and agrees within 2.6 % (the transition of Y_N falling from A at a slew of 0.25 ns and 1 fF). Its input capacitances, leakage states and energies pass too. Note that the arcs check finds about twice the table's energy at each output (-2.835 against -1.436 fJ on Y at tt), because the characteriser shares an edge's energy between Y and Y_N, as it does for scl_buf_x1.

Over the whole 5 x 5 table the delays at tt run from 0.019 ns (A to Y) to 1.301 ns (C to Y_N) and at ss from 0.027 ns to 2.206 ns. C is the slowest input, because it passes through two followers and two stages. A drives the second stage's upper pair directly and is the fastest.

The leakage power is the supply current times VDD, as it must be for a cell that draws its tails in every state. The sign-off bench below gives 52.56 to 52.79 uA at tt and 30.00 to 30.29 uA at ss, which is 63.07 to 63.35 uW and 32.40 to 32.71 uW. The two states with B = 0 and C = 0 draw 0.3 uW less than the other six. Each input edge switches both outputs, so the energy of an edge is shared between Y and Y_N, and the rise of one is the fall of the other. The rise and the fall of Y average -4.33 fJ at tt and -3.50 fJ at ss from A, which is minus half the load's C VDD^2 (-4.32 fJ and -3.50 fJ at 6 fF), as it must be for a cell that draws a constant current. The input capacitance of C and C_N is about twice that of A and B, because C and C_N drive the gates of the 8.00 um followers, where A and B drive the 1.60 um devices of an upper pair.

## Limits of these figures

The sizing figures come from the schematic, without parasitics, and the sign-off bench figures from the extracted netlist, which holds wiring capacitance but no wire resistance. The mismatch comes from the kit's models. Toggle rate is not measured yet. The first stage's swing is not held to any limit, because P and P_N drive only the followers. No bench yet drives this cell from the comparator outputs that feed it in cnt73_mv.
