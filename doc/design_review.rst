Design review findings
======================

zeroripple-slices places a multi-valued current-mode (7,3) counter in
source-coupled logic (SCL) at 1.2 V beside a guard-ringed static CMOS counter
and a counter made from the kit's own cells. A design review judged the plan
before any design work. It hunted three kinds of failure (ordinary operation at
the typical corner, limits and mode changes, and budgets), and every one of its
twelve findings changed the design. A second review of the changed plan found DR-13 to DR-16 by reading it, and a third, with short ngspice runs on the kit's models and pad netlist, found DR-17 to DR-19.

The review worked each case with small ngspice runs on the kit's models, at
schematic level without parasitics and with device sizes of its own choosing.
Its numbers therefore show where the earlier design broke, and they are not
figures of the cells you build. According to the review, the two findings DR-1
and DR-2 were run again from its decks and reproduced. The table gives each
failing case in brief. Each fix is described in the project's design document,
"zeroripple-slices design", in the section that the table names.

Several findings are covered, in full or in part, by what exists now.
scl_bias and its start-up bench answer DR-2, whose failing case the schematic
sizing deck of scl_buf_x1 reproduces, and the router's clearance tests, the
template test and the router spacing fault cover DR-8. The summing stage,
the references and the comparators are sized on their schematics, and the
sign-off holds them to the rows of DR-3, DR-11, DR-13 and DR-16 on those
schematics until they are drawn. Every other covering bench, fault or study
stands as a row of the sign-off pending list until it is built, and the
table gives that row's key. Specification rows that wait for their bench or
layout are listed as ``zrs:spec:ROW``.

.. list-table:: Findings of the design review
   :header-rows: 1
   :widths: 6 8 34 34 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-1
     - high
     - At sums 3 and 4, VI - VI_N is only one step (about 45 to 50 mV), and
       the diode-loaded s2 comparator with its gain near 1 gave S - S_N of
       34 to 77 mV. The muxed level comparators then read sum 3 as 010 and
       sum 4 as 101, so 70 of 128 patterns failed at tt.
     - scl_cmp_msb keeps the diode-loaded input stage and adds a gain stage at
       SCL levels, followed by in-cell followers that give S and S_N at the
       lower level. S - S_N must reach 0.25 V at sums 3 and 4 (design, section "Multi-valued counter").
     - counter_truth at tt and ss, printing S - S_N and each Vout_k at every
       sum (``plan:bench:counter_truth``, ``zrs:spec:msb_split``,
       ``zrs:spec:counter_patterns``), and the scl_swing bench of the sign-off
       on the extracted scl_cmp_msb, which passes at tt and ss. On the
       schematic of cnt73_mv, counter_truth reads all 128 patterns with
       S - S_N at sums 3 and 4 of 0.344 V at tt and 0.309 V at ss, and the
       rows wait for the block's layout. The sizing deck of scl_cmp_msb
       gives 0.323 V at tt and 0.282 V at ss on the extracted netlist
       (``make sizing-extracted``).
   * - DR-2
     - high
     - scl_buf_x1 with a fixed 20 uA tail swings 0.30 V at tt but 0.64 V at ss,
       where its output low of 0.41 V is far under the 0.70 V limit, and
       0.22 V at ff. No load size meets tt and ss together, and the loads of
       mv_sum7 spread the same way.
     - scl_bias is a replica-bias mirror reference. Its loop moves VBN until a
       replica load equal to that of scl_buf_x1 drops 0.25 VDD, every tail and
       every I0 copies the replica tail, and a start-up branch lifts VBN out of
       the zero-current state. The IREF pin is removed (design, section "Source-coupled logic"). scl_bias is built, and the sign-off simulates
       scl_buf_x1 with VBN from it.
     - The scl_swing bench of the sign-off on every SCL cell at tt and ss,
       which passes on scl_buf_x1 with VBN from scl_bias, and the bias_startup
       bench of the sign-off
       after supply ramps of 1 ns and 1 ms at tt and ss, on extracted
       netlists (rows vbn_settle and tail_settle, which pass). The sizing deck
       (``make sizing``) reproduces the failing case on the drawn sizes: with a
       stand-in 20 uA tail, scl_buf_x1 swings 0.304 V at tt and 0.655 V at ss,
       where its output low is 0.390 V. With VBN from scl_bias the same deck
       family gives 0.296 V at tt and 0.265 V at ss.
   * - DR-3
     - high
     - The tails of mv_ref3 had their drains at about 1.15 V while the summing
       tails sit near 0.70 V, and channel-length modulation raised the
       reference current by a ratio of up to 1.27 at L = 0.13 um. V(3) was
       then set by 3.17 I0 and landed beyond VI(3), so sums 3 and 4 read
       wrong.
     - Each reference branch copies a summing branch, with an always-on pair
       device between tail and load, and every I0 tail has L of at least
       0.5 um. Each V(k) must lie between VI(k - 1) and VI(k) at 0.5 +- 0.2 of
       a step (design, section "Multi-valued counter").
     - ref_position at tt and ss (row ref_position_corner) and with 30
       mismatch samples at tt (row ref_position), which passed on the
       schematics of mv_sum7 and mv_ref3. mv_sum7 is drawn with loads of two
       0.41 um fingers, and both schematics now give their loads as those two
       fingers. On the extracted mv_sum7 with the schematic of mv_ref3 both
       rows hold (0.411 to 0.567 step in 30 samples at tt) and wait for the
       layout of mv_ref3 (``zrs:spec:ref_position``,
       ``zrs:spec:ref_position_corner``).
   * - DR-4
     - high
     - No variable of A + B !C has the two single-input cofactors that a
       two-level tree on one tail needs. A three-level stack at 1.2 V on the
       vector A = 0, B = 1, C = 0 left the tail node at 0.05 V, the tail
       current at 8.7 uA and the swing at 0.13 V.
     - scl_ao21n is built in two stages, B !C and then A + (B !C), and both
       lower levels are driven from in-cell followers. Its extracted netlist
       draws 2.6 I_T, and it takes two gate delays (design, section "Source-coupled
       logic").
     - The scl_swing bench runs on the extracted scl_ao21n at that vector
       and its seven others at tt and ss and in 30 samples at tt. Its rows
       wait for the layout of scl_buf_x2 (``zrs:spec:scl_swing`` and the
       other SCL rows), and the two swing rows also for DR-20. The sign-off
       logic check runs on all eight vectors of the drawn and characterised
       cell at tt and ss, and it catches the fault ao21n_swap_both.
   * - DR-5
     - medium
     - Next to its threshold a level comparator sees half a step (about 25 mV),
       and one muxed stage makes about 55 mV of it. A single output buffer
       turned that into 0.125 V, under the 0.20 V minimum, for s1 at sums 1,
       2, 5 and 6 (56 of 128 patterns).
     - A gain stage follows each mux, so that the chain from half a step to
       every counter output has a gain of at least 12. Any positive feedback
       must keep the hysteresis under a quarter of a step (design, section "Multi-valued counter").
     - counter_truth printing the smallest swing of S0 to S2 over all 128
       patterns against a specification row (``plan:bench:counter_truth``,
       ``zrs:spec:counter_swing``, ``zrs:spec:level_gain``,
       ``zrs:spec:level_hysteresis``). On the schematic of cnt73_mv the
       smallest swing is 0.297 V at tt and 0.262 V at ss, the least gain
       from 20 mV 14.8 and 13.1 and the largest hysteresis 0.065 and 0.106
       step, and the rows wait for the block's layout. The sizing deck of
       scl_cmp_level (``make sizing``) holds the gain from half a step to
       at least 12 on the schematic (15.8 at tt, 13.8 at ss and 17.4 at ff)
       and finds no hysteresis in either comparator.
   * - DR-6
     - medium
     - An SCL low of VDD - 0.30 V leaves a CMOS input's PMOS only 0.30 V of
       gate drive, so every SCL level reads 1. An array with a gr_fa_x1 (3,2)
       stage, or an SCL output on a digital pad, would read 111 for all-zero
       operands.
     - The array's (3,2) stage is cnt32_mv, built from the same SCL parts. SCL
       outputs leave the chip through sg13g2_IOPadAnalog pads, and SCL inputs
       come from CMOS through scl_buf_x1. The CML-to-CMOS slice is left to the
       next release (design, section "Source-coupled logic").
     - The array bench with all-zero operands and with a single 1
       (``plan:bench:array_zero``), and the cmos_drive bench of the sign-off on
       scl_buf_x1, which passes at tt and ss.
   * - DR-7
     - high
     - The earlier plan needed 52 minutes on 8 cores, and characterisation with
       workers counted from nproc takes four times as long on 2 cores
       (82 minutes in all). supply_ripple at four rates, two counters and two
       corners alone needed about 136 CPU-minutes.
     - ``make test`` is budgeted at 100 CPU-minutes: 5 for the code, 15 to
       characterise tt and ss, 15 for the block and 65 for the sign-off run.
       Each arc's table runs in one ngspice process, supply_ripple in CI runs
       64 vectors at 250 MHz and 1 GHz at tt only, and the long study runs
       outside CI. A stage that outgrows its share is cut by count (design, section "Sign-off, faults and CI").
     - ``make test`` timed on a 2-core machine with the wall time of each
       stage (``plan:ci:two_core_budget``), and the characteriser's log of run
       count and mean run time, which ``make lib`` prints. The fast corner
       waits for room in the budget (``plan:corner:ff``). ``make test`` and
       ``.ci/run`` already print the wall time of each stage.
   * - DR-8
     - medium
     - routecheck reports only shorts and opens, and plain wires on
       neighbouring tracks already meet spacing, so a spacing fault shows only
       beside a via pad one crossing away or a wide rail. drc would catch it
       only if some cell happened to route there, and a clearance of 0 - 1
       steps in unsigned arithmetic would panic instead of failing.
     - Clearance is signed. A via-pad case among the router test cases makes
       the router's own clearance test one catch, and a library cell with a
       route at exactly that clearance makes drc the other. Metal1 uses tracks
       2 to 16, because tracks 1 and 17 leave 0.04 um to a 0.60 um rail (design,
       sections "Slice template" and "Stick files and the router").
     - The router's own test on a via-pad case (``router_clearance_holds_beside_a_foreign_via_pad``
       in ``cargo test -p zrs-layout``, on the case in tests/cases/router), a test
       that scl_buf_x1 has routes at exactly the clearance
       (``a_library_cell_routes_at_exactly_the_clearance``), and the router
       spacing fault, planted from tests/faults, which the sign-off runs as two
       fault entries: one fails that test and one fails drc on scl_buf_x1. The
       template test holds the track range: it fails the template at Metal1
       track 1 or 17 under rule M1.e (``cargo test -p zrs-template``, test
       ``metal1_tracks_are_held_to_m1_e_at_both_rails``).
   * - DR-9
     - medium
     - Contacts are drawn from the stick columns, so a patch to a stick file
       cannot remove the clock contact of gr_dffr_x1. If it could, the router
       would stop at the unreachable terminal and the fault would end as a
       build crash.
     - The patch goes into the shape writer and drops exactly that one Cont
       while the wire still lands on it. The build finishes and lvs sees the
       open (design, section "Sign-off, faults and CI").
     - The fault run alone and reported under lvs, not as a crash
       (``plan:fault:dffr_clock_contact``).
   * - DR-10
     - medium
     - The rppd step of 10 uA through 5 kOhm was exactly 50 mV against a 50 mV
       minimum, 45 mV at the res bcs sheet resistance (235 ohm/sq) and 49.4 mV
       at -40 C. No planned corner ran the resistor corners.
     - The rppd loads are sized for the step at res bcs, and sum_levels runs at
       res bcs and wcs (design, section "Multi-valued counter").
     - sum_levels_rppd at tt, ss, res_bcs and res_wcs (rows mv_step_rppd and
       mv_drop_rppd), which pass on the extracted mv_sum7_rppd and
       scl_bias_rppd with a smallest step of 53.18 mV at ss. The loop of
       scl_bias_rppd holds I0 R, so the loads are sized for the step at
       every resistor corner at once.
   * - DR-11
     - medium
     - A step of at least 50 mV with a drop of at most 0.40 V at 7 I0
       tolerates a load spread of only 1.14. A drain-bulk load of W/L
       1.4/0.5 um dropped 0.395 V at tt and 0.673 V at ss, and its first step
       was 36 mV at ff.
     - I0 copies the replica tail of DR-2 and follows the PMOS loads. The
       window is re-derived from its causes: a step of at least 40 mV (half a
       step is 5 sigma of a 4 mV offset) and a drop of at most 0.50 V (the
       source-well junction then passes under 1% of I0 at 125 C). See the
       design, section "Multi-valued counter".
     - sum_levels at tt and ss and with 30 mismatch samples at tt (rows
       mv_step, mv_step_mismatch, mv_drop and mv_drop_mismatch), which pass
       on the extracted mv_sum7 (smallest step 41.49 mV at ss), and the
       sizing deck of mv_sum7 (``make sizing``), which holds the ff corner on
       the schematic (``plan:corner:ff``).
   * - DR-12
     - medium
     - A kit-cell (7,3) counter switches about 110 fC a cycle (113 uA at
       1 GHz), so the SCL counter's 425 uA matches it only near 4 GHz. That
       is above the SCL counter's likely highest rate, and supply_ripple
       stopped at 1 GHz.
     - The design states the prediction. The study sweeps up to the SCL counter's
       measured highest rate, fits each counter's charge per cycle and says
       plainly when the crossover is not reached. The supply-ripple figure is
       the headline comparison (design, section "Study").
     - ``make study``, with the predicted crossover checked against the swept
       range (``plan:study:counter``).
   * - DR-13
     - high
     - With a 40 mV step and V(k) at 0.5 +- 0.2 of a step, a level may lie
       only 12 mV from a reference. A hysteresis just under a quarter step
       moves the trip point by another 5 mV, which leaves 7 mV, or 1.75 sigma
       of a 4 mV offset, so about 4 % of comparators would misread that sum.
       Reference and summing mismatch add to it, and counter_truth ran
       without mismatch.
     - The level margin combines the comparator's offset, the reference
       mismatch and the summing mismatch in one figure. Over 30 samples at tt
       its mean must be at least 20 mV and its sigma at most 4 mV. A static
       bench reads all 128 patterns of cnt73_mv in each of 30 mismatch
       samples (design, section "Multi-valued counter").
     - The level_margin bench with scl_bias, rows level_margin_mean and
       level_margin_sigma, which passed on the schematics of mv_sum7, mv_ref3,
       scl_cmp_msb and scl_cmp_level in 30 samples at tt. On the extracted
       mv_sum7 and scl_cmp_msb, with the replica loads of mv_ref3 given as the
       same two fingers as the drawn loads, the mean is 20.55 mV and the
       sigma 0.86 mV. The bench takes one input pattern for each sum, and
       with the levels of every input pattern the mean falls under 20 mV, so
       level_margin_mean fails. Both rows wait for the layouts of mv_ref3 and
       scl_cmp_level (``zrs:spec:level_margin_mean``,
       ``zrs:spec:level_margin_sigma``), and the cmp_offset row
       (``zrs:spec:cmp_offset``). counter_static reads all 128 patterns of
       cnt73_mv in each of 30 mismatch samples at tt
       (``zrs:spec:counter_static_mismatch``, waiting for the block's
       layout).
   * - DR-14
     - high
     - scl_buf_x2's 40 uA tail and 0.30 V swing give a 7.5 kOhm load. A
       100 ohm terminated receiver sees about 2 mV, and an unterminated one
       behind 5 pF of pad, package and board has a 37 ns time constant, so a
       250 MHz signal shrinks to about 5 mV. No bench had a pad or receiver
       load.
     - At-speed SCL outputs go through scl_buf_x4, scl_buf_x16 and
       scl_out_drv, a CML driver with a tail of about 2 mA on its own VDDO and
       VSSO, open drain into the receiver's 50 ohm terminations. DC outputs go
       to analog pads and are read with a high-impedance meter (design,
       section "Block and chip").
     - pad_drive at tt and ss with the kit's pad netlist, bond wire, board
       capacitance and terminations, eye at least 150 mV at 1 Gb/s. Not built
       yet (``plan:cell:scl_out_drv``, ``plan:cell:scl_buf_x4``,
       ``plan:cell:scl_buf_x16``, ``plan:bench:pad_drive``).
   * - DR-15
     - high
     - Linear loads allow I0 x R to vary by 0.50 / 0.28 = 1.79 between the
       smallest step and the largest drop. VBN moves I0 with the PMOS load
       resistance (2:1 from ff to ss) and with VDD (1.08 to 1.32 V), about
       2.4:1 in all, and rppd does not follow it. If R gives 40 mV at ss, the
       drop at ff is about 0.68 V.
     - mv_sum7_rppd takes VBR from scl_bias_rppd, whose replica rppd load at
       7 I0 drops 0.35 VDD. The step is then 0.05 VDD and the drop 0.38 to
       0.46 V at every corner and resistor corner (design, section
       "Multi-valued counter").
     - sum_levels_rppd and bias_rppd_startup at tt, ss, res_bcs and res_wcs,
       which pass on the extracted cells (largest drop 0.4176 V at res_wcs,
       VBR settled in 0.744 us at ss), with their mismatch rows at tt, and
       the sizing deck of scl_bias_rppd (``make sizing``) at tt, ss, ff and
       both resistor corners. At ff the start-up device lifts the drop to
       0.472 V (res bcs) and 0.484 V (res wcs), above the 0.46 V of the fix
       and under the 0.50 V limit, in runs by hand (``plan:corner:ff``).
   * - DR-16
     - medium
     - The sign-off runs a row that has samples only at the typical corner
       (or at the corners the row names). The step and drop rows of the
       summing stage had samples = 30, so their limits at ss were never
       judged, and ss is where DR-11 and DR-15 fail.
     - Each limit that holds at every corner is a row without samples, and
       its mismatch limit is a second row with samples = 30 at tt (design,
       section "Sign-off, faults and CI").
     - The two pairs of rows mv_step and mv_step_mismatch, mv_drop and
       mv_drop_mismatch in the specification, and ref_position_corner beside
       ref_position. The step and drop rows pass on the extracted mv_sum7,
       and ref_position_corner passes on it with the schematic of mv_ref3 and
       waits for the layout of mv_ref3 (``zrs:spec:ref_position_corner``).
   * - DR-17
     - high
     - No cell made the pad driver's bias. A tail mirrored from VBN carries
       0.52 to 0.58 of its tt current at ss, and an NMOS pair into the kit's
       sg13g2_IOPadAnalog, 1 nH, 1 pF and 50 ohm to 1.2 V then gave a 114 mV
       eye at 1 Gb/s, under 150 mV. An rppd reference keeps 0.81 of its
       current at res wcs, ss and 125 C, about 126 mV.
     - scl_out_drv mirrors an off-chip bias current IBO (100 uA nominal,
       ratio about 20) through an analog pad, and pad_drive models IBO at its
       nominal value at tt and ss (design, section "Block and chip").
     - pad_drive at tt and ss, eye at least 150 mV. Not built yet
       (``plan:cell:scl_out_drv``, ``plan:bench:pad_drive``).
   * - DR-18
     - high
     - sg13g2_IOPadVdd ties its pad to the ring's vdd, the ring pins run the
       full width of every pad, filler and corner cell, and the kit has no
       break cell. Every VDD pad, and every VSS pad, is one net, so no
       counter's supply current could be measured alone.
     - Every separate supply enters through the direct pad terminal of
       sg13g2_IOPadAnalog with a local clamp, the ring's vdd and vss feed only
       the kit's IO cells, and the top cell's LVS shows each separate supply
       as its own net (design, section "Block and chip").
     - LVS of the top cell with the separate supplies as distinct ports. Not
       built yet (``plan:structure:chip``).
   * - DR-19
     - medium
     - VBR spanned mv_sum7_rppd on Metal3 track 5 to its edges, where a
       neighbouring cell's own Metal3 route on track 5 would short to it or
       break Mn.b, and a CMOS slice leaves only track 3 empty.
     - VBR is an ordinary Metal3 pin that stops one track short of each cell
       edge and is routed at block level (design, section "Multi-valued
       counter").
     - The abutment check on every pair and flip of row cells, which passes
       with mv_sum7_rppd and scl_bias_rppd drawn (VBR on Metal3 track 5 from
       x = 1 to one track short of the right edge).
   * - DR-20
     - high
     - Inside cnt73_mv, level comparators swing under 0.25 V at ss, outputs
       exceed 0.36 V in mismatch samples, and the level margin over every
       input pattern misses 20 mV.
     - None yet; the rows stay open.
     - ``zrs:spec:scl_swing``, ``zrs:spec:scl_swing_mismatch``,
       ``zrs:spec:level_margin_mean``
