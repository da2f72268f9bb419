# mv_ref3

mv_ref3 gives the comparison levels V(1), V(2) and V(3) of the multi-valued (7,3) counter, at 0.5, 1.5 and 2.5 I0. Each level comes from a reference branch that is an exact copy of a summing branch of mv_sum7, scaled to its current. A branch holds a tail of 1, 3 or 5 half-tails on VBN, an always-on pair device whose gate sits at the input high level (VDD), and a replica of one summing load. V(k) is the replica load's drain, which sits where VI would sit at k - 0.5 I0, halfway between VI(k - 1) and VI(k). The level comparators compare VI with V(k) while S is 0 and VI_N with V(4 - k) while S is 1.

The always-on device gives each reference tail the drain voltage of a summing tail. A tail at a higher drain voltage carries more current through channel-length modulation, which moved the references past the sums in the review's failing case (Design review of the architecture, DR-3). The device is scaled with its branch's current: branch k has 2k - 1 half-size pair devices in parallel, so each runs at the current density of a summing pair device and has its gate-source voltage. In an exploratory run with the same devices, which is not one of the committed decks, branches that kept a single half-size pair device for 3 or 5 half-tails raised V(2) by 1.1 mV and V(3) by 3.1 mV at tt, and their tail drains sat 0.08 to 0.13 V lower.

## Pins

| Pin | Direction | Description |
|---|---|---|
| V1 | output | V(1), the level at 0.5 I0 |
| V2 | output | V(2), the level at 1.5 I0 |
| V3 | output | V(3), the level at 2.5 I0 |
| VBN | input | tail bias, shared with mv_sum7 and the SCL cells |
| VDD | supply | 1.2 V |
| VSS | supply | ground |

## Devices

Every device has one finger (ng=1, m=1). The NMOS bulks are on VSS, and each PMOS bulk is on its own drain. The cell has 27 devices.

| Name | Type | W (um) | L (um) | Role |
|---|---|---|---|---|
| MP0 to MP2 | sg13_lv_pmos | 0.82 (ng=2) | 1.00 | replica load on V1, three devices of two 0.41 um fingers as in mv_sum7, gate on VSS, bulk on V1 |
| MP3 to MP5 | sg13_lv_pmos | 0.82 | 1.00 | replica load on V2, as MP0 to MP2 |
| MP6 to MP8 | sg13_lv_pmos | 0.82 | 1.00 | replica load on V3, as MP0 to MP2 |
| MN0 | sg13_lv_nmos | 0.80 | 0.13 | always-on pair device of branch 1, gate on VDD, drain V1 |
| MN1 | sg13_lv_nmos | 0.69 | 2.00 | half-tail of branch 1, gate VBN |
| MN2 to MN4 | sg13_lv_nmos | 0.80 | 0.13 | always-on pair devices of branch 2, drain V2 |
| MN5 to MN7 | sg13_lv_nmos | 0.69 | 2.00 | half-tails of branch 2 |
| MN8 to MN12 | sg13_lv_nmos | 0.80 | 0.13 | always-on pair devices of branch 3, drain V3 |
| MN13 to MN17 | sg13_lv_nmos | 0.69 | 2.00 | half-tails of branch 3 |

The loads and the half-tails are those of mv_sum7, and each half-size pair device is half of its 1.60/0.13 um pair device. The cell draws 4.5 I0.

## Measured figures

You can reproduce these figures with `make sizing`. Its targets, defined in benches/sizing/sizing.mk, write the schematics of scl_bias, mv_sum7 and mv_ref3 as ngspice netlists into build/sizing/mv_ref3/CORNER, run benches/sizing/mv_ref3.sp there, and check the figures with benches/sizing/mv_figures.sh. The deck places mv_ref3 beside mv_sum7 on one VBN from the schematic of scl_bias and raises the inputs of mv_sum7 one at a time, X0 first. They are schematic figures without parasitics or mismatch.

A position is where V(k) lies below VI(k - 1), in steps of VI(k - 1) - VI(k). On VI_N, whose levels run the other way, it is taken between VI_N at sums 8 - k and 7 - k.

| Figure | tt (mos_tt, 1.20 V, 25 C) | ss (mos_ss, 1.08 V, 125 C) | ff (mos_ff, 1.32 V, -40 C) | Limit at every corner |
|---|---|---|---|---|
| V1 (V) | 1.1765 | 1.0593 | 1.2924 | |
| V2 (V) | 1.1285 | 1.0170 | 1.2365 | |
| V3 (V) | 1.0791 | 0.9730 | 1.1795 | |
| Position of V1 (steps) | 0.487 | 0.477 | 0.491 | 0.3 to 0.7 |
| Position of V2 (steps) | 0.488 | 0.481 | 0.492 | 0.3 to 0.7 |
| Position of V3 (steps) | 0.489 | 0.484 | 0.492 | 0.3 to 0.7 |
| Cell current (uA) | 45.01 | 26.27 | 71.59 | |
| Cell current over 4.5 I0 | 1.002 | 1.002 | 1.002 | 0.98 to 1.02 (check) |
| One load alone at k - 0.5 I0, V1, V2, V3 (V) | 1.1765, 1.1286, 1.0793 | 1.0592, 1.0169, 0.9730 | 1.2924, 1.2366, 1.1797 | within 0.05 steps of V(k) (check) |

The positions on VI and on VI_N are equal to the last digit without mismatch. They lie a little under 0.5 because the steps grow with the current, and at ss also because the off pair devices of mv_sum7 leak into VI at 125 C while the references have no off devices.

The last two rows are the deck's own check. The cell current must be 4.5 times the measured I0 within 2 %, and the load of a second mv_sum7 with its tails off, fed k - 0.5 times the measured I0 from an ideal source, must lie where V(k) lies within 0.05 steps. A branch with a wrong number of half-tails, or outputs in the wrong order, fails it.

## Sign-off benches

The ref_position bench (benches/ref_position.sp) places mv_ref3 beside mv_sum7 on one VBN from scl_bias, raises the inputs of mv_sum7 one at a time, X0 first, and prints the position of each V(k) on VI and on VI_N under one name, so all six values are judged. The current of mv_ref3 is sensed in its ground pin.

mv_sum7 is drawn with each load as two 0.41 um fingers, and the replica loads of this cell are given the same two fingers (ng=2), so that each reference copies a drawn summing load. With the extracted mv_sum7 and this schematic, `signoff sim signoff/zrs.toml ref_position --corner tt --samples 30` gives positions of 0.487 to 0.489 step at tt and 0.411 to 0.567 step over the 30 samples, and the schematic sizing deck (`make sizing`) gives the table below. The rows fail as "no layout yet" until this cell is drawn.

| Figure | tt | ss | Row and limit |
|---|---|---|---|
| Position of V1, V2, V3 (steps) | 0.487, 0.488, 0.489 | 0.477, 0.481, 0.484 | ref_position_corner, 0.3 to 0.7 |
| Cell current (uA) | 45.01 | 26.27 | |

Row ref_position runs 30 samples at tt (mos_tt_mismatch and res_typ_mismatch, samples 1 to 30 with ngspice seeds 1 to 30), with mismatch in scl_bias, mv_sum7 and mv_ref3.

| Position, 30 samples at tt (steps) | Least | Mean | Sigma | Greatest |
|---|---|---|---|---|
| V1 on VI | 0.453 | 0.482 | 0.013 | 0.513 |
| V1 on VI_N | 0.465 | 0.485 | 0.012 | 0.513 |
| V2 on VI | 0.454 | 0.491 | 0.019 | 0.536 |
| V2 on VI_N | 0.435 | 0.495 | 0.025 | 0.545 |
| V3 on VI | 0.413 | 0.482 | 0.031 | 0.574 |
| V3 on VI_N | 0.391 | 0.485 | 0.034 | 0.547 |

Every one of the 180 values lies within 0.3 to 0.7, the closest at 0.391, 0.091 steps inside the limit. The spread grows with k because V(k) and the two sums around it draw on more tails, whose mismatch adds. The cell current spreads from 42.9 to 46.4 uA (sigma 0.91 uA), mostly through VBN, which moves the references and the sums together and hardly moves the positions.

## Layout

The cell is not drawn yet and has no stick source. Each replica load needs an NWell island of its own, as the loads of mv_sum7 do. Until the layout exists, the sign-off's drawn checks, LEF and Liberty list the cell as open, and ref_position stands in for logic and arcs, because V1 to V3 are reference levels with no logic function.

## Limits of these figures

Every figure here is a schematic figure without parasitics. Each position is taken against one sequence of inputs (X0 first), so in a mismatch sample it is the position against the tails that this sequence turns on, and not against every pattern of the same sum. The level margin, which combines these positions with the offset of the level comparators, is the subject of the level_margin bench and not of this page.
