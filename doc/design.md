# zeroripple-slices design

zeroripple-slices puts arithmetic beside a data converter on IHP SG13G2 without switching noise on the supply. Its central circuit is the multi-valued current-mode (7,3) counter of "A Multi-Operand Adder Circuit Design Using Novel Multi-Valued Current Mode Design Technique" (Sections 3 and 4), built from source-coupled logic (SCL) cells whose supply current is constant whatever their inputs do. A guard-ringed static CMOS counter of four full adders is built beside it, and both are compared with a (7,3) counter made from the kit's own cells. The supply-current ripple of the three counters is the headline comparison.

Every device is an sg13_lv_nmos or sg13_lv_pmos at 1.2 V, with rppd where a linear resistor is needed. The paper's figures (1.8 V, 0.18 um, tails of 1.5 and 5 uA, 0.2 V levels, 200 MHz) are starting points only. Every figure of this library is derived again for SG13G2 and measured here.

## Flow

You write three sources for each cell: a stick file (`cells/CELL/CELL.stk`), a CDL schematic written by hand and a Verilog model. Everything else is generated.

| Step | Tool | Input | Output (in `build/`) |
|---|---|---|---|
| Rules | `slicegen` | the kit's rule JSON, tech LEF and layer map | rule table in memory |
| Layout | `slicegen` | stick file, `template/slice.toml` | `gds/CELL.gds`, `lef/CELL.lef`, `nets/CELL.nets` |
| Route check | `routecheck` | GDS and the intended net list | shorts and opens |
| Extraction | `signoff extract` | GDS and CDL | `extracted/CELL.spice` |
| Liberty and Verilog | `char/` on ngspice | extracted netlists | `lib/zrs_CORNER.lib`, `verilog/CELL.v` |
| Sign-off | `signoff run signoff/zrs.toml` | all of the above | `signoff/zrs/report.json` |

The committed LEF, Liberty and Verilog under `lef/`, `lib/` and `verilog/` must equal the rebuilt ones, and the sign-off's rebuilt check holds them to that. The generator reads every rule value from the kit and never types one in. The route checker shares no code with the router, so a router bug cannot hide from it.

The sign-off judges two corners, typical (mos_tt, res_typ, 1.20 V, 25 C) and slow (mos_ss, res_wcs, 1.08 V, 125 C). The rows of the rppd variant are also judged at the resistor corners res_bcs and res_wcs (mos_tt, 1.20 V, 25 C, with the rppd sheet resistance at 234 and 286 ohm per square against 260 typical), which the specification asks for that variant alone. The fast corner (mos_ff, 1.32 V, -40 C) is run by the sizing decks and waits in `signoff/pending` for room in the CI budget. Mismatch rows run 30 samples with fixed seeds at the typical corner. The SCL levels are held at the judged corners only, and the library states no operating range of supply or temperature between or beyond them. Slow transistors at 1.08 V and -40 C cost scl_ao21n most of its swing, and fast transistors at 1.32 V and 125 C take the outputs of scl_cmp_level under 0.25 V. No row judges either case.

## Slice template

Every cell is drawn on one template, held in `template/slice.toml`, which only chooses multiples of the kit's pitches and rules.

| Item | Value | Reason |
|---|---|---|
| Site `zrs_site` | 0.48 x 7.56 um | one Metal2 pitch wide, 18 Metal1 pitches (two CoreSite rows) high |
| VSS and VDD rails | Metal1, 0.60 um, centred on y = 0 and y = 7.56 | 0.6 mA at the tech LEF's 1 mA/um |
| Metal1 tracks | y = 0.42 k, k = 2 to 16 | tracks 1 and 17 leave 0.04 um to a rail, under M1.e |
| Metal2 tracks | x = 0.48 k, away from the cell edges | tech LEF pitch |
| Metal3 tracks | y = 0.42 k, k = 1 to 17 | track 3 is kept for the bias line VBN |
| NMOS region | y = 0.48 to 2.88 | inside the ptap1 ring |
| PMOS region | y = 4.68 to 7.08 | inside the ntap1 ring, NWell from 3.78 |

The rails are shared with the next row, which is flipped. Each vertical side of a guard ring is half inside each abutting slice, so abutted slices form one closed ring. The bias line VBN runs on its own Metal3 track across every SCL slice, so a row of SCL cells carries VBN by abutment. A CMOS slice leaves that track empty, and the block router bridges the gap.

Drain-bulk PMOS loads need an NWell island of their own, at least NW.b1 (1.8 um) from the VDD NWell. An island fits in the NMOS region with its top edge at most at y = 1.98 um. Its bottom edge must also keep half of NW.b1 (0.90 um) from the VSS edge, because the flipped row below shares the VSS rail and may hold an island of another net exactly mirrored, and for the same reason its sides keep 0.90 um from the cell's sides. The island therefore spans y = 0.90 to 1.98 um, and after NW.c (0.31 um) its PMOS diffusion lies between y = 1.21 and 1.67 um, at most 0.46 um wide. Wider loads take several fingers along x. A butted ntap beyond one end diffusion ties the island, the devices' bulk, to that diffusion: the pSD edge lies 0.17 um past the diffusion's column (Cnt.g2 over its contacts) and the tie contact's centre 0.34 um past it (Cnt.g1 from the pSD edge), which leaves 0.32 um of N+ Activ past the pSD edge against the 0.30 um of pSD.f.

| Island item | Value (um) | Rule |
|---|---|---|
| NWell, y | 0.90 to 1.98 | NW.b1 below the VDD NWell, half of NW.b1 above the VSS edge, NW.f from the ptap1 strip |
| NWell from each cell side | at least 0.90 | half of NW.b1, NW.f from the ring side |
| PMOS diffusion, y | 1.21 to 1.67 | NW.c inside the NWell, and room for a contact (Cnt.c) |
| pSD edge past the tied column | 0.17 | Cnt.g2 over the diffusion's contacts, pSD.i of the last gate |
| Tie contact past the tied column | 0.34 | Cnt.g1 from the pSD edge, pSD.f for the N+ Activ |
| NWell past the tie's Activ | 0.24 | NW.e |
| NWell past the other end's Activ | 0.31 | NW.c |

The generator also keeps each island NW.d from every NMOS diffusion, its pSD pSD.d from NMOS diffusion and pSD.j from NMOS gates, NW.b from an island tied to the same net and NW.b1 from any other island, and it refuses a tie whose N+ Activ is under the area of pSD.g. The numbers are recorded in the `[island]` table of `template/slice.toml`, and the template test recomputes them from the kit's rule file.

## Stick files and the router

A stick file places devices as diffusion rows on the template grid and names the cell's pins. The generator turns each row into Activ, GatPoly, Cont, pSD and NWell shapes, adds the rails, rings and bias line, and routes every net with an A* search on the three-layer grid (Metal1 and Metal3 along x, Metal2 along y). Each placed shape blocks the grid points within its spacing rule, counted in grid steps with signed arithmetic. Nets are routed shortest first, with rip-up and retry limited by count. The router never leaves a net open. It stops with the stick file and the net's name.

## Source-coupled logic

An SCL gate steers a tail current I_T through NMOS differential pairs into one of two PMOS loads whose gates sit on VSS. The output on the side that carries no current sits at VDD, and the other one load drop lower. Logic 1 on Y means Y is above Y_N.

| Quantity | Target | Limit at tt and ss |
|---|---|---|
| Differential swing | 0.30 V | 0.25 to 0.36 V, also in each of 30 mismatch samples at tt |
| Output high | VDD | at least VDD - 0.05 V |
| Output low | VDD - 0.30 V | at most VDD - 0.20 V and at least 0.70 V |
| Tail current I_T of a x1 cell | 20 uA at tt | set by scl_bias at every corner |
| Pair levels stacked above a tail | 1 | at most 2 |
| VBN after a supply ramp of 1 ns or 1 ms | | within 1 % in 2 us |

A fixed tail current cannot hold these levels, because the load resistance spreads about 2:1 between ff and ss. scl_bias therefore closes a replica loop. A replica load and tail, equal to those of scl_buf_x1, sit in a loop with a single-stage amplifier that moves VBN until the replica load drops VSW = 0.25 VDD, taken from an rppd divider. Every tail is a scaled copy of the replica tail, so I_T follows the load resistance. The swing of scl_buf_x1, whose tail the replica copies, holds at every corner. The other cells are held to it at tt and ss only, and not all of them meet it there: scl_cmp_level swings under 0.25 V at ss with its reference at V1 (the scl_cmp_level page), and scl_ao21n swings over 0.36 V at ff. A start-up device lifts VBN out of the zero-current state, and a MOS capacitor decouples it. Offset in the amplifier moves VSW one for one, so its devices are sized for the mismatch row above.

The upper level of an SCL gate takes SCL levels as they come. A lower level needs its gates about 0.40 V lower, so a cell that stacks two levels drives its lower pair from its own source followers. No gate stacks three levels, because at 1.2 V the tail node would fall to about 0.05 V and the tail would starve. scl_ao21n therefore computes Y = A + B !C in two stages (B !C, then A + (B !C)), each with its lower level on in-cell followers.

The stage tails of scl_ao21n sit near 0.30 V, below the drain of the replica tail, so they are wider than it: 1.80 um in the first stage and 1.91 um in the second, which sets the output swing and is drawn as two fingers of 0.955 um. With its four follower tails the cell draws 52.6 to 52.8 uA at tt on its extracted netlist, 2.6 times I_T and more than the 50 uA that the current budget of cnt73_mv below allows it. On its extracted netlist the swing over the eight vectors is 0.314 to 0.324 V at tt and 0.257 to 0.281 V at ss, and 0.283 to 0.345 V over 30 mismatch samples at tt (`signoff sim signoff/zrs.toml scl_swing`, with scl_buf_x2 still on its schematic). The second tail was chosen again on the extracted netlist, because two fingers of a narrow tail carry less current than one device of their whole width, and the 1.71 um of the schematic left the extracted cell at 0.222 V at ss. Its smallest margin is now 7.0 mV, at ss. The cell's page gives the figures and the widths that were tried. From B and C its outputs switch in up to 0.66 ns at tt at the lightest load, because the follower tails pull the lower pairs' gates down slowly. That is over the library's default_max_transition of 0.5 ns, so its output pins carry no max_capacitance, and the cell's page gives its delays.

The scl_stack bench of the sign-off counts the stacked levels from the netlists (`benches/count/levels.py`), since no simulation shows them. A tail is an NMOS with one diffusion on VSS and its gate on VBN (VBR in the rppd cells). From every tail node the count climbs through NMOS channels, one level a device, and stops where only PMOS loads or VDD go on. Drain and source are taken as one unordered pair, because Magic's extraction names either side the drain, and a node's level is its least number of channels from any tail. A source follower (an NMOS from VDD to a node that a tail pulls down) is no level, and its tail is no pair tail. A cell without a pair tail, or with a tail that feeds nothing, fails the bench. The bench reads the netlists that the sign-off hands it, extracted for drawn cells and schematics for the rest. It prints each cell's count and the greatest as `levels = N`, which the row scl_stacked_levels holds to at most 2.

| Cell | Levels | Netlist |
|---|---|---|
| scl_buf_x1, scl_bias, scl_cmp_msb | 1 | extracted |
| scl_buf_x2, mv_sum7, mv_ref3 | 1 | schematic |
| scl_ao21n | 2 | extracted |
| scl_cmp_level (mux pair, then input pairs) | 2 | schematic |

These counts are from `signoff sim signoff/zrs.toml scl_stack --corner tt`, and for scl_cmp_msb on its extracted netlist from `signoff run signoff/zrs.toml`.

No SCL level enters a CMOS gate in this release, because a low of VDD - 0.30 V reads as 1 in CMOS. SCL inputs are driven from CMOS through scl_buf_x1, whose pair takes full-swing levels, and at-speed SCL outputs leave the chip through a tapered chain (scl_buf_x4, scl_buf_x16 and the CML pad driver scl_out_drv).

## Multi-valued counter

The counter cnt73_mv sums seven inputs as currents. mv_sum7 steers seven unit currents I0 (half the replica tail, 10 uA at tt) into two summing loads, so VI falls one step for each input that is 1 and VI_N rises one step. Its loads are drain-bulk PMOS devices, each in its own NWell island, because the forward body bias of the drain-bulk tie flattens the load's curve enough for the step and drop limits to hold together.

| Quantity | Limit at every corner |
|---|---|
| Smallest step from 0 to 4 I0 | at least 40 mV |
| Largest drop VDD - VI at 7 I0 | at most 0.50 V |
| Comparator input offset, one sigma over 30 samples | at most 4 mV |
| Level margin over 30 samples at tt | mean at least 20 mV, sigma at most 4 mV |
| Static patterns of cnt73_mv in each of 30 mismatch samples at tt | 128 of 128 |

The level margin is the smallest distance from a summing level to the trip point of the comparator that decides it, less half that comparator's hysteresis. It combines the comparator's offset with the mismatch of the references and of the summing stage, which no single offset row can. The level_margin bench takes one input pattern for each sum, X0 to X(s - 1) at 1. Every input has a unit tail and pair of its own, so in a mismatch sample each pattern of a sum gives a level of its own, and when the levels of every input pattern count, the mean margin over 30 samples at tt falls under 20 mV and level_margin_mean fails.

mv_ref3 holds three reference branches, each an exact copy of a summing branch (a tail of 1, 3 or 5 half-units, an always-on pair device scaled with the branch's current, and a replica load). Its outputs are the comparison levels V(1), V(2) and V(3) at 0.5, 1.5 and 2.5 I0, and each must lie at 0.5 +- 0.2 of a step between its two neighbouring sums.

scl_cmp_msb decides s2 by comparing VI with VI_N, whose crossing lies at 3.5 I0. Its diode-loaded input stage is followed by a gain stage at SCL levels and by followers that give S and S_N at the lower level, and S - S_N must reach 0.25 V at sums 3 and 4. Each scl_cmp_level compares VI with V(k) while S is 0 and VI_N with V(4 - k) while S is 1, through a mux and a gain stage, so that the chain from half a step to each output has a gain of at least 12 and any hysteresis stays under a quarter of a step. The outputs follow Eq. 4 of the paper: s2 = VO, s1 = Vout2 and s0 = Vout1 !Vout2 + Vout3, which scl_ao21n computes with A = Vout3, B = Vout1 and C = Vout2. Three scl_buf_x1 drive S0 to S2.

The rppd variant mv_sum7_rppd takes its tails' gate from VBR, set by scl_bias_rppd, whose replica rppd load at 7 I0 drops 0.35 VDD. A bias that follows the PMOS loads cannot serve linear loads, because I0 x R would then move about 2.4:1 over the corners against the 1.79:1 that the step and drop limits allow. Its step and drop are held at every corner and at the res bcs and wcs resistor corners. VBR is an ordinary Metal3 pin that stops one track short of each cell edge and is joined at block level, because only track 3 is kept free in every slice.

| Block of cnt73_mv | Current at tt |
|---|---|
| mv_sum7 | 70 uA |
| mv_ref3 | 45 uA |
| scl_cmp_msb | 50 uA |
| 3 x scl_cmp_level | 150 uA |
| scl_ao21n | 50 uA |
| 3 x scl_buf_x1 | 60 uA |
| Total | 425 uA |

`make counts` counts the transistors of every cell in `cells/` and of cnt73_mv by part (`benches/count/transistors.py`, which shares its netlist reader with the level count). Each transistor counts m times through every level of the hierarchy, and resistors and capacitors do not count. Within each cell, tails and followers are found as for the level count. The NMOS above a tail are its pairs and the PMOS joined to their nodes are its loads. Stages that share a node are one stage, and a stage whose pair gates are all nets inside the cell is a gain stage, whose tails, pairs and loads are counted together. Followers are counted with their own tails, and the bias loop's mirrors, start-up and decoupling devices fall under other.

| Cell | Total | Pairs | Loads | Tails | Gain stages | Followers | Other |
|---|---|---|---|---|---|---|---|
| mv_sum7 | 34 | 14 | 6 | 14 | 0 | 0 | 0 |
| mv_ref3 | 27 | 9 | 9 | 9 | 0 | 0 | 0 |
| scl_cmp_msb | 23 | 2 | 4 | 1 | 12 | 4 | 0 |
| scl_cmp_level | 19 | 6 | 2 | 1 | 10 | 0 | 0 |
| scl_ao21n | 22 | 8 | 4 | 2 | 0 | 8 | 0 |
| scl_buf_x1 | 5 | 2 | 2 | 1 | 0 | 0 | 0 |
| scl_bias | 17 | 1 | 1 | 1 | 7 | 0 | 7 |

The paper counts 79 transistors for its current-mode counter and 112 for a binary counter of four 28-transistor full adders. With the instances that cnt73_mv holds, the cells above add up as follows.

| Part | Cells | Transistors | Paper |
|---|---|---|---|
| summing stage | mv_sum7 | 34 | 23 |
| references | mv_ref3 | 27 | none |
| first comparator | scl_cmp_msb | 23 | 7 |
| output comparators | 3 x scl_cmp_level | 57 | 27 |
| and-or | scl_ao21n | 22 | 9 |
| output buffers | 3 x scl_buf_x1 | 15 | 15 |
| bias | scl_bias | 17 | none |
| total | | 195 | 79 |

The cell counts and the part rows are from `make counts`, which `make test` runs on cells/cnt73_mv/cnt73_mv.cdl.

cnt73_mv is held to the counter rows on its schematic, in which the drawn cells are their extracted netlists (doc/cells/cnt73_mv.md). counter_static holds each of the 128 patterns for 200 ns in a transient and reads the settled outputs, since a DC sweep through the patterns does not converge in ngspice, and all 128 read correctly in each of 30 mismatch samples at tt. counter_truth runs the patterns in binary order and then ramps the sum down and up slowly to find every trip point. The counter is slow. scl_cmp_msb needs about 18 ns at tt to decide a one-step input, so the block works at a few tens of MHz, and the supply-ripple rates of 250 MHz and 1 GHz are out of its reach until the s2 comparator is redesigned. The six budgeted blocks draw 425.26 uA at tt (`make sizing-cnt73_mv-tt`), 0.26 uA over the budget, and the block's own scl_bias adds 44.06 uA.

A kit-cell (7,3) counter switches about 155 fC a cycle at tt, so the SCL counter's 425 uA would match its power only near 2.7 GHz, above its likely highest rate. The study reports that plainly where it holds.

## Characterisation

The characteriser runs ngspice on the same extracted netlists that the sign-off simulates. Tables are 5 x 5 in input slew and output load, and the whole table of each switched input runs in one ngspice process with one thread and its own run folder, which every arc from that input reads. An SCL input switches together with its complement between VDD - 0.30 V and VDD. SCL pins state their levels in the `scl` voltage groups and their pairs through `complementary_pin`, and VBN is an analog pin. The summing inputs and the lower-level outputs of scl_cmp_msb have voltage groups of their own. In scl_ao21n each arc is taken in every state of the other pairs that lets its input switch the output, and each table point keeps the slowest of them, because the sign-off's arcs check holds an arc without `when` to its slowest side state. Every Liberty cell carries its static supply current as cell_leakage_power in each legal input state and internal_power on each arc, so the sign-off's arcs check simulates them again and OpenSTA can report a block's power.

## Block and chip

A block in OpenROAD places and routes every row cell, from a copy of the kit's ihp-sg13g2 platform that adds `zrs_site`, the library's LEF, Liberty and fill cells. VBN is routed there as an ordinary net that joins the abutted bias lines, and power straps on Metal2 and Metal4 keep every rail segment under 0.6 mA.

An SCL output cannot leave the chip as it is. A 0.30 V swing on a 15 kOhm load gives a 75 ns time constant with 5 pF of pad, package and board, and a 100 ohm terminated receiver would see about 2 mV. Every output that is read at speed therefore goes through scl_buf_x4, scl_buf_x16 and scl_out_drv to a pair of sg13g2_IOPadAnalog pads. scl_out_drv is a CML driver whose drains go straight to the pads, and the receiver's 50 ohm terminations to 1.2 V are its loads. Its tail of about 2 mA mirrors an off-chip bias current IBO (100 uA nominal, ratio about 20), because a tail that followed VBN or rppd would lose too much current at ss for the eye to hold. The eye at the receiver must be at least 150 mV high at 1 Gb/s at tt and ss. The driver chain sits on its own VDDO and VSSO, so its current never flows in the slice rails or in a counter's supply. Outputs that are read only at DC go to sg13g2_IOPadAnalog pads directly.

Each measured counter has a supply pair of its own, so that its supply current can be measured alone. The kit's pad ring joins every sg13g2_IOPadVdd to one ring net and has no break cell, so each separate supply enters through the direct pad terminal of sg13g2_IOPadAnalog with a local clamp, and the top cell's LVS must show it as a net of its own.

## Sign-off, faults and CI

`signoff/zrs.toml` configures the library as kind `cells` on kit `ihp-sg13g2`, with the specification in `signoff/zrs.limits.toml`. Each figure that is not met yet, and each cell, bench and fault that is not built yet, stands as a row of `signoff/pending`, and no release is cut while it holds a row.

Each fault that the specification names is a patch in `tests/faults/`, planted by the sign-off in a copy of the project, and the check that it names must then fail without a crash.

| Fault | Planted in | Must fail |
|---|---|---|
| router spacing one grid step under the rule | router clearance | the router's clearance test, and drc on a cell routed at exactly that clearance |
| B and C_N of scl_ao21n swapped | stick source alone | lvs |
| B and C_N of scl_ao21n swapped | stick source and CDL | logic |
| drain-bulk tie of one mv_sum7 load cut, its island drawn with `tie=none` (sum7_bulk_tie) | stick source | lvs on mv_sum7 |
| the only contact of a gr_dffr_x1 clock node removed | shape writer | lvs |

CI must finish within 60 minutes on a 2-core machine, so `make test` is budgeted at 100 CPU-minutes: 5 for the code, 15 to characterise tt and ss, 15 for the block and 65 for the sign-off with its benches and faults. Each stage prints its wall time, and a stage that outgrows its share is cut by count (fewer vectors or grid points), never by a time-out.

## Study

The counter study (`make study`, outside CI) runs the supply-ripple bench on the three counters at more rates than CI does, up to the SCL counter's highest working rate. It fits each counter's charge per cycle, finds the rate where the SCL counter's power falls below the CMOS counter's or states that none is reached, and writes a short report. Random inputs come from fixed seeds.
