# zeroripple-slices

zeroripple-slices is a cell library and shuttle test chip on IHP SG13G2 for arithmetic that sits beside a data converter without putting switching noise on its supply. Its central circuit is the multi-valued current-mode (7,3) counter of "A Multi-Operand Adder Circuit Design Using Novel Multi-Valued Current Mode Design Technique" (Sections 3 and 4), built from source-coupled logic (SCL) slices. A guard-ringed static CMOS counter is built beside it, and both are compared with a counter made from the kit's own cells.

Every cell is drawn by the project's own generator on one slice template. Every device is an sg13_lv_nmos or sg13_lv_pmos at 1.2 V.

## What you need

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction, LEF, abutment, logic, Liberty and the specification rows |
| Rust (cargo) | the generator `slicegen`, the route checker `routecheck` and their crates |
| Python 3.11 | the characteriser in `char/`, which needs only the standard library |
| ngspice 45 | sizing decks and benches |
| KLayout, Magic, Netgen | called by `signoff` |
| OpenROAD | placing and routing the block that uses every row cell (not built yet) |
| Icarus Verilog 13 | the test of the Verilog model of cnt73_mv against all 128 patterns |
| GNU make, git | the flow and the repository |

The IHP SG13G2 kit must be installed under `$PDK_ROOT/ihp-sg13g2` (the default `PDK_ROOT` is `/opt/pdk`).

Only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, and such a library is not ready for release.

The sign-off judges the corners tt and ss, and the rows of the rppd variant also at the resistor corners res_bcs and res_wcs. The fast corner is not judged yet. To run a bench there by hand, use `signoff sim signoff/fast.toml BENCH --corner ff_res_bcs` (or `ff_res_wcs`), whose configuration is `signoff/zrs.toml` with the fast corner added at both resistor corners.

## Building and testing

Run `make` to build every cell's GDS and LEF against the kit at `$PDK_ROOT`. The views go to `build/`, which is never committed. The first `make` fetches the crates from crates.io and compiles them, which takes about 1.5 minutes. Cargo finds its toolchain through `HOME`, so with an empty `HOME` you must set `RUSTUP_HOME=/root/.rustup` and `CARGO_HOME=/root/.cargo` first, as `.ci/run` does.

A recipe that fails deletes its target, so a failed build never leaves an older GDS, LEF or Liberty file behind for a later step to take as good.

Run `make test` to run every test and the sign-off. It runs the Rust unit tests, the characteriser's tests, the self-tests of the sizing figure checks and the tests of the counts, runs the sizing decks, rebuilds every view, checks every routed cell for shorts and opens, runs the router benchmark, extracts and characterises every cell, runs `signoff run signoff/zrs.toml` whole and prints the transistor counts. Each stage prints its wall time. CI runs `.ci/run`. It installs make and git from Debian's packages where they are missing, fetches the crates, and stops with the tool's name if any of cargo, python3, signoff, ngspice, KLayout, Magic, Netgen, OpenROAD, Icarus Verilog or the kit is missing. It does not install those EDA tools, which the machine must already have. It then calls `make test` and prints `signoff/pending`.

| Target | What it does |
|---|---|
| `make` or `make views` | GDS and LEF of every cell, and the site LEF |
| `make test` | unit tests, views, the whole sign-off and the transistor counts |
| `make unit` | Rust unit tests, characteriser tests, the sizing self-tests, the tests of the transistor and level counts, and the test of the cnt73_mv Verilog model |
| `make counts` | transistor counts of every cell, and of cnt73_mv by part beside the paper's 79 and 112; fails while `cells/cnt73_mv/cnt73_mv.cdl` is missing |
| `make lib` | extracted netlists (`signoff extract`), then Liberty for tt and ss and Verilog with specify delays |
| `make routecheck` | every cell's GDS against its intended net list |
| `make bench-router` | node expansions, wire length and vias of every cell, gated by a count of expansions |
| `make signoff` | the sign-off alone |
| `make update-views` | copies rebuilt LEF, Liberty and Verilog over the committed files in `lef/`, `lib/` and `verilog/` after a deliberate change |
| `make sizing` | schematic sizing decks at tt, ss and ff (scl_bias_rppd with mv_sum7_rppd also at res_bcs and res_wcs), with their figure check |
| `make sizing-extracted` | the sizing deck of scl_cmp_msb on its extracted netlist at tt and ss, with its figure check |
| `make clean` | removes `build/` |

The committed LEF, Liberty and Verilog files under `lef/`, `lib/` and `verilog/` must equal the rebuilt ones, and the sign-off's rebuilt check holds them to that. Every generated file names its generator in its first line.

## Repository

| Folder | Contents |
|---|---|
| `cells/CELL/` | stick source (`CELL.stk`), hand-written CDL schematic and Verilog model |
| `template/slice.toml` | the slice template, the only place its numbers are written |
| `crates/` | `zrs-rules` (kit rules, tech LEF, layer map), `zrs-stick` (stick format), `zrs-template` (template and its rule check), `zrs-router` (grid router), `zrs-layout` (drawing, GDS and LEF), `slicegen` (the command), `routecheck` (short and open checker) |
| `lef/` | committed cell and site LEF |
| `lib/` | committed Liberty, `zrs_typ_1p20V_25C.lib` and `zrs_slow_1p08V_125C.lib` |
| `verilog/` | committed Verilog models with specify delays from the typical Liberty file |
| `char/` | the characteriser (`zrs_char`), its settings `char/zrs.toml` and its tests |
| `benches/` | ngspice decks; `benches/sizing/` holds the schematic sizing decks and `benches/count/` the transistor and level counts |
| `signoff/` | `zrs.toml`, the specification in `zrs.limits.toml`, and `pending` |
| `doc/` | the design (`design.md`), the design review table, and a page for each cell in `doc/cells/` |
| `tests/cases/` | test inputs written by the project |
| `tests/faults/` | deliberate test bugs, applied by the sign-off to a copy of the project |

## Slice template

Every cell is one or more `zrs_site` sites (0.48 um, one Metal2 pitch) wide and 7.56 um (18 Metal1 pitches) high. VSS and VDD run on Metal1 rails 0.60 um wide, centred on the cell's bottom and top edges and shared with the flipped row next to it. A ptap1 guard ring encloses the NMOS region and an ntap1 ring inside NWell encloses the PMOS region. Each vertical side of a ring is half inside each abutting slice, so abutted slices form one closed ring. SCL cells carry the bias line VBN on Metal3 track 3 (y = 1.26 um) across their full width, so a row of SCL cells passes VBN on by abutment.

| Region | y (um) |
|---|---|
| VSS rail and ptap1 strip | centred on 0 |
| NMOS devices | 0.48 to 2.88 |
| NWell island of drain-bulk PMOS loads, in the NMOS region, at least 0.90 from each side | 0.90 to 1.98 |
| ptap1 strip, contacts on Metal1 track 8 | 3.21 to 3.51 |
| NWell edge | 3.78 |
| ntap1 strip, contacts on Metal1 track 10 | 4.05 to 4.35 |
| PMOS devices | 4.68 to 7.08 |
| VDD rail and ntap1 strip | centred on 7.56 |

Wires use Metal1 tracks 2 to 16 (y = 0.42 k), Metal2 tracks at x = 0.48 k and Metal3 tracks 1 to 17. The template test (`cargo test -p zrs-template`) recomputes every number above from the kit's rule file and tech LEF and fails where the template breaks a rule. `slicegen template` runs the same check and prints the regions.

## Stick sources

A stick file places devices as diffusion rows on the grid and names pins. x counts Metal2 tracks from the cell's left edge and y counts Metal1 tracks from the VSS rail, so y = 18 is the VDD rail. The router joins every net, so most cells need no wires in their source.

```text
cell scl_buf_x1
sites 13
bias VBN
row pair sg13_lv_nmos w=1.60 l=0.13 col=2 gate=above:6 : Y_N A TAIL A_N Y
row tail sg13_lv_nmos w=1.60 l=1.00 col=8 gate=above:6 : TAIL VBN VSS
row load sg13_lv_pmos w=0.52 l=0.50 col=2 gate=below:12 : Y_N VSS VDD VSS Y
pin Y Metal2 6,4 6,13 output
```

| Statement | Meaning |
|---|---|
| `cell NAME`, `sites N` | cell name and width in sites |
| `bias NET` | draws the Metal3 bias line and makes it the pin NET |
| `row NAME DEVICE w= l= col= gate=above:Y` | one diffusion strip; its nets alternate diffusion, gate, diffusion; the first diffusion column is at x = col; gate contacts sit on Metal1 track Y above (or below) the strip |
| `island NAME sg13_lv_pmos w= l= col= gate=above:Y tie=left\|right\|none` | a drain-bulk PMOS strip in an NWell island of its own in the NMOS region; its diffusion lies in the island's span (y = 1.21 to 1.67 um), against the edge on its gate's side, and `tie` puts a butted ntap beyond the left or right end diffusion, which ties the island to that diffusion's net (`none` draws the island untied) |
| `res NAME rppd w= l= col= track= : A B` | an rppd resistor along x in the NMOS region or, over NWell, in the PMOS region (whose resistors take VDD as their bulk in the CDL), its head contacts on Metal1 track `track` at x = col and at the column that the length reaches; l must be 0.48 k - 0.56 um so that the second contact lands on a track, and a resistor may not come within the kit's spacing of a row or another resistor |
| `pin NET LAYER x,y x,y DIRECTION` | a pin wire, its label and its LEF port |
| `wire LAYER NET x,y x,y ...` | a wire drawn as written, which the router then treats as part of its net |
| `via1 NET x,y`, `via2 NET x,y` | a via with its pads, drawn as written |

Diffusion columns sit on Metal2 tracks. The pitch between them is the least number of tracks that holds the gate length with its contact spacing, and `slicegen cell FILE --rows` prints every row's columns without writing any file. Two rows may not overlap or come closer than the kit's spacing rules (Act.b, Gat.b, Gat.d, Cnt.b and M1.b), and a row that does is refused with both row names. An island is held the same way to the rows and islands before it, and also keeps NW.d from NMOS diffusion, pSD.d and pSD.j between its pSD and NMOS diffusion and gates, and NW.b1 from any island tied to another net (NW.b to one tied to the same net). Wires and vias must stay one track inside the cell's sides, Metal1 on tracks 2 to 16, and the bias track is kept for the bias net. A source or routing error stops the generator with the file name and line number.

`slicegen --help` prints the usage. `slicegen cell` writes only the outputs named by `--gds`, `--lef` and `--nets`, each under a temporary name that is renamed when every output is complete. A failed run writes nothing and removes the older outputs named on its command line, so a later step never reads a stale view.

## Router

Each cell's nets are routed on the template grid by an A* search: Metal1 and Metal3 run along x, Metal2 along y, and Via1 and Via2 sit at the crossings. A net's terminals are its diffusion bars, gate contacts, pins, the rails for VSS and VDD, and the bias line for VBN. Every shape of another net blocks the grid points and steps that would bring a wire or a via pad closer to it than the layer's spacing rule (M1.b, Mn.b, or M1.e and Mn.e beside wide metal). The blocked ranges are counted in grid steps with signed arithmetic, and corners are measured as the kit's DRC deck measures them. Nets are routed shortest first. When a net fails, it moves to the front and all routes are torn up and tried again, up to `rip_up_limit` times in `template/slice.toml`, and the build then stops with that net's name. The search also stops at `expansion_limit` node expansions. Two shapes of one net that face each other closer than the spacing rule are joined across their common span, so no notch is left between them. Joins can in turn face each other, as where a route drops from a Metal3 pin to the Metal1 track under it through two Metal2 columns, so they are repeated until a pass adds none.

`slicegen cell ... --nets FILE` writes the intended connections of a cell, one terminal a line. `routecheck GDS NETS` reads the GDS through gds21, joins touching shapes on each layer and across Via1 and Via2, and reports every short and open. It shares no code with the router. `make routecheck` runs it on every cell through one `routecheck-CELL` target a cell, each of which waits for that cell's own finished GDS and net list, and `make bench-router` prints what the router did for every cell and fails a cell whose search expands more nodes than its budget in `benches/router/budget.txt`.

## Characterisation

`make lib` runs `signoff extract` on every cell and then the characteriser, `python3 -m zrs_char` with `char` on PYTHONPATH. The characteriser runs ngspice on the extracted netlists, the same netlists the sign-off simulates, at tt (mos_tt, res_typ, 1.20 V, 25 C) and ss (mos_ss, res_wcs, 1.08 V, 125 C). The whole 5 x 5 table of input slew and output load of each switched input runs in one ngspice process, with one thread and its own run folder under `build/char/`, and every arc from that input is measured on those runs. The runs go to as many workers as the machine has cores, or to `--jobs N`. The characteriser prints a line for each run as it finishes, and at the end its run count and mean run time.

Every key of `char/zrs.toml` is checked for its type and range when the file is read, and the `mos` and `res` sections are checked against the kit's model files. A bad key stops the run with the file, the table and the key. Each run folder is emptied before its run, and an error line in an ngspice log fails that run with the log's name and line. Liberty and Verilog are written under a temporary name and renamed only when complete, and a failed run removes any output of an earlier run that it did not replace. Only one characteriser runs in a build at a time. A second run stops at once and names the lock file `build/char/char.lock`.

An input switches together with its complement between its two levels (VDD - 0.30 V and VDD for an SCL input), as a straight ramp whose 20 to 80 % time is the table's slew, and every output carries the table's load. Delays run from the input's 50 % point to the output's 50 % point, and transitions from 20 to 80 %, both measured on the output's own swing. In a cell with more than one input pair, each arc lists in `char/zrs.toml` the side states of the other pairs in which its input switches the output, and every arc from one input lists the same ones. All of them run in the input's one ngspice process, and each table point keeps the side state with the longest delay, with its transition and energy, because the Liberty arcs carry no `when`. SCL pins state their levels through the `scl` input and output voltage groups and their pairs through `complementary_pin`. A pair at other levels is named in its cell's `groups` in `char/zrs.toml` and gets a voltage group of that name, written from its own levels with a floor of 0 V (scl_cmp_msb: `scl_sum` for VI and VI_N, `scl_lower` for S and S_N). A cell's own `settle_ns` lengthens its runs, with the largest time step in proportion. The levels themselves are written once, in the `levels` of each `[[cell]]` of `signoff/zrs.toml`, which `char/zrs.toml` names as `levels_from`. VBN is an analog pin (`is_analog`). scl_bias has no arcs, and its start-up bench stands in for logic in the sign-off.

The tables hold for these straight complementary ramps into capacitive loads. A real SCL edge is not one: its rise is an RC curve through the load, and its fall is driven by the tail current. An arc driven by one of the library's own cells and loaded by another therefore runs slower than its table gives, even within the table's slew range, and so does a path of SCL cells. Timing from these files is optimistic for paths of SCL cells, and no bench or row of this project measures by how much.

Every cell carries its power. A short operating-point deck for each cell and corner measures the current in the cell's own VDD pin, through a 0 V source, in every legal input state, and VDD times that current is the `leakage_power` of the state. `cell_leakage_power` is their mean. The fixture that biases a cell (scl_bias on VBN) is fed beside the cell, so its current is never counted. Each arc's `internal_power` comes from the same runs as its delays. It is the energy that VDD delivers after the input edge above its settled current, shared among the outputs the input switches, less half the load's C VDD^2, which OpenSTA adds itself as switching power. An SCL cell draws a nearly constant current, so its internal power is slightly negative and cancels most of that switching power. Each output's `max_capacitance` is the least load, over every input slew of the table, at which its rise or fall transition reaches the library's `default_max_transition`. An output that is over it already at the lightest load stops the run, unless its cell gives a reason in `no_max_capacitance`, which the Liberty pin then carries as a comment in place of the figure.

## Cells

| Cell | Kind | Function | State |
|---|---|---|---|
| scl_buf_x1 | row | Y = A, SCL buffer with tail I_T | drawn, routed and characterised; drc, lvs, pex, lef, original, abutment, logic, liberty and arcs pass, and its values in the SCL rows pass at tt and ss (the rows stay open for the reasons in `signoff/pending`) |
| scl_bias | row | replica-bias mirror reference that sets VBN | drawn, routed and characterised; drc, lvs, pex, lef, original, abutment and liberty pass, its start-up bench holds at tt and ss, and the swing of scl_buf_x1 on it holds in 30 mismatch samples |
| scl_bias_rppd | row | rppd replica-bias reference that sets VBR for mv_sum7_rppd, VBN passing through | drawn on 153 sites, routed and characterised; drc, lvs, pex, lef, original, abutment, liberty and its bench bias_rppd_startup pass at tt, ss, res_bcs and res_wcs |
| mv_sum7 | row | seven pairs steering I0 into two drain-bulk PMOS loads | drawn and routed, each output's load in an NWell island of its own; drc, lvs, pex, lef, original and abutment pass, and sum_levels holds the step and drop rows on the extracted layout at tt and ss and in 30 mismatch samples; no Liberty yet |
| mv_sum7_rppd | row | mv_sum7 with two rppd loads, its tails on VBR from scl_bias_rppd | drawn on 104 sites and routed; drc, lvs, pex, lef, original and abutment pass, and its bench sum_levels_rppd passes at tt, ss, res_bcs and res_wcs and in 30 mismatch samples at tt; no Liberty |
| mv_ref3 | row | replica references V1, V2, V3 | schematic sized; ref_position holds on it at tt and ss and in 30 mismatch samples; not drawn yet |
| scl_cmp_msb | row | Y = VI_N > VI (s2): diode-loaded input stage, gain stage and followers for S and S_N | drawn on 176 sites, routed and characterised; drc, lvs, pex, lef, original, abutment, logic, liberty and arcs pass, and its scl_swing rows, cmp_offset and its sizing deck on the extracted netlist hold at tt and ss; it decides one 40 mV step in about 18 ns at tt and 25 ns at ss, and its outputs are slower than the library's maximum transition |
| scl_cmp_level | row | Table II level comparator with a muxed reference and a gain stage | schematic sized; its sizing deck holds the gain from half a step and the SCL levels at tt, ss and ff with the reference near V(2), and level_margin holds its mean and sigma over 30 mismatch samples with one input pattern for each sum; the SCL rows fail for it inside cnt73_mv, and level_margin_mean fails over every input pattern (`signoff/pending`); not drawn yet |
| scl_ao21n | row | Y = A + B !C (s0) in two stages, each lower level on in-cell followers | drawn on 138 sites, routed and characterised; drc, lvs, pex, lef, original, abutment, logic, liberty and arcs pass, and its values in the SCL rows pass in the scl_swing bench on its extracted netlist at tt and ss and in 30 mismatch samples (the rows stay open for the reasons in `signoff/pending`); its outputs are slower than the library's maximum transition from B and C, so they carry no max_capacitance, and its characterisation runs last 60 ns |
| scl_buf_x2 | row | Y = A, SCL buffer with tail 2 I_T | schematic sized; its sizing deck holds the function at every corner and the SCL levels at tt and ss, and scl_swing holds the levels at tt and ss and over 30 mismatch samples; not drawn yet |
| cnt73_mv | block | (7,3) counter, S2 S1 S0 = the number of inputs X0 to X6 at 1 | schematic built from the cells above; counter_static reads all 128 patterns in each of 30 mismatch samples at tt, counter_truth reads them at tt and ss, and the block current is 0.26 uA over its 425 uA budget (doc/cells/cnt73_mv.md); not drawn yet |

Every other cell, bench, view and fault of the specification is listed in `signoff/pending` until it is built. A cell that is sized but not drawn is listed in the sign-off with no layout, so that its rows are judged on its schematic (the items ROW/schematic) while its drawn checks stand open in `signoff/pending`. In the sign-off, scl_buf_x1 takes VBN from scl_bias through a fixture, as it does in a row of SCL cells. The rows of the rppd variant (mv_step_rppd, mv_drop_rppd, vbr_settle and replica_drop_settle, from the benches sum_levels_rppd and bias_rppd_startup) run at every corner, which includes the resistor corners res_bcs and res_wcs (mos_tt, 1.20 V, 25 C), and every other row without samples runs at tt and ss alone. Rows with samples run at tt. Logic runs at all four corners, and at res_bcs and res_wcs, which have no Liberty, it holds each vector for 6 ns or the cell's `step_ns`.

## Package notes

GDS is written through gds21 and LEF through lef21, both at 3.0.0-pre.2, the release that crates.io serves. lef21 stops at the kit's tech LEF (at its MANUFACTURINGGRID statement) and keeps no LAYER definitions, so `zrs-rules` reads the LAYER and SITE statements it needs from the tech LEF itself. lef21's writer ends top-level SITE and MACRO lines with a semicolon and writes `CLASS CORE;` without a space, which OpenROAD's LEF reader refuses, so `zrs-layout` mends those lines after writing. Front-end GDS layer numbers are not in the kit's stream layer map, so they come from the kit's KLayout layer table, and the two must agree where both name a layer.

## Design and review

`doc/design.md` describes the design in full: the template, the SCL levels and their bias, the counter, the flow and the sign-off. `doc/design_review.rst` lists the findings of the plan's review, DR-1 to DR-12, with the test or run that covers each and the pending row that holds it until that part is built.
