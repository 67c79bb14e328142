.. ----------------------------------------------------------------------------
.. design_review.rst    design review findings and their cover
.. ----------------------------------------------------------------------------

=============
Design review
=============

1 Scope
=======

The plan of the translinear reference and its mirror bank was examined before
any design work. Review passes that had no part in the plan worked concrete cases
through it and reported the faults they could show, each with its failing
case. A second set of cases was later found by reading the plan and the
specification. This page keeps each finding, the fix or the reason for none,
and the test or run that covers it. Where that test is not built yet, the row
says so and the item stands on ``signoff/pending``.

Figures of the extracted layout come from ``signoff run
signoff/iref_sky130.toml`` on the block re-sized by ``meerkat-bias size
sky130`` (``doc/iref_sky130.rst`` section 4) and from ``signoff run
signoff/iref_sg13g2.toml`` (``doc/iref_sg13g2.rst`` section 5), schematic
figures from
``signoff sim signoff/iref_sky130.toml BENCH --schematic`` at the corner
given. The second review's cases were run on the hand-sized first cut. The figures of R7, Q2, Q3 and Q4 come from ``study/sky130/iref/run``,
which runs its decks with plain ngspice on the schematic netlist.

2 Findings of the first review
==============================

The findings are listed below, most severe first within each severity.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R1
     - The supply current at the worst trim code, 0 C and 100 C, exceeds
       5 uA with I1 = I2 = 0.5 uA and a 1 uA loop.
     - high
     - Currents cut to I1 = 0.5 uA in the loop with 0.25 uA in its
       generator, I2 = 0.25 uA in the beta multiplier with 0.125 uA copies,
       a 0.25 uA loop and a 1:4 output copy. Worst case on the extracted
       layout of the re-sized block is 4.55 uA at res_low, code 0, 100 C.
     - The idd row at five corners and two temperatures (supply bench).
       The optimiser holds the supply at codes 0 and 31, 0 C and 100 C at
       every corner (``supply@`` constraints, ``tests/test_optimise.py``).
   * - R2
     - SG13G2 box TC of 408 ppm/C at tt and 446 ppm/C at ss with the I1
       gate at VDD and rppd.
     - high
     - I1 overdrive lowered by source degeneration (rppd units under the I1
       stack), and the loop re-sized so that its errors cancel over
       temperature (S1 below). The extracted layout gives 167 to 328 ppm/C
       after trim (``doc/iref_sg13g2.rst`` section 5).
     - The tc row at five corners on the extracted SG13G2 layout (tc bench).
   * - R3
     - The trim window closes when the trim exponent p is below 1: at
       p = 0.87 reach_low is -19.8%, and scaling Ru by 1/p breaks the step
       row.
     - high
     - I2 held in strong inversion (M15 and M13 as four 15 um fingers in
       series) and the ladder sized from the simulated laws at the five
       corners at 0, 27 and 100 C, switch resistance included (optimiser
       constraints, then the nominal code chosen again from every simulated
       law). The block keeps p between 0.60 and 0.73 and meets the rows on
       the extracted layout with 0.034% on the step (res_high, 100 C) and
       0.55% on reach_low (ff, 0 C).
     - The trim rows at five corners (trim bench) and the own rows at 0 and
       100 C. Calibration against a p = 0.85 law in ``tests/test_trim.py``;
       the nominal-code choice against power laws in both corner orders and
       against a hot law, and the optimiser's reach and step constraints at
       27, 0 and 100 C just inside and just past their limits.
   * - R4
     - A start-up bench measured against the end of its own transient passes
       a circuit that stays off; measured against a live value it crashes,
       and a crash is no catch.
     - high
     - t90 against an operating point with the core nodes set on, a 200 us
       window, 200 us printed when the output never settles, only an
       ngspice error voids a run. The core nets are labelled in the top
       cell.
     - The startup and restart benches with ``benches/common/t90.ctl``, on
       the extracted layout of both kits; the startup_open ``[[fault]]``,
       caught at 200 us; the stuck, late and below-0.5 uA cases of
       ``tests/test_control_files.py``. The restart bench also fails when
       its transient does not start from the zero-current state.
   * - R5
     - Two stacked pfet_01v8 loop devices do not fit 1.8 V, and a pfet of
       W/L 90 at 1 uA is near IC 1.
     - high
     - nMOS loop in the up-down arrangement: M6 and M18 have their sources
       on vss, M17 and M10 share the source node lb, so no two loop devices
       are stacked. At ss and 0 C the loop's largest VGS sum is 1.053 V and
       the highest loop gate sits at 0.580 V (loop bench, re-sized block).
     - The loop bench on the schematic at ss, 0 C. The optimiser's headroom,
       saturation and inversion constraints, each with a case just past its
       limit in ``tests/test_optimise.py``.
   * - R6
     - A 2 uA sg13_lv_nmos cascode sink at 0.2 V reaches only 8.2 MOhm.
     - high
     - The lowest load compliance of the SG13G2 bank is 0.3 V, as on
       SKY130; the 50 MOhm limit is unchanged.
     - Not built yet (``mirrors_sg13g2:*``).
   * - R7
     - Raising the M13/M15 ratio at fixed R pushes M13 into stronger
       inversion and restores the 1/mu slope, so the planted fault does not
       move tc_box past 400 ppm/C.
     - medium
     - The patch widens M15 alone (case Q4 below). With beta3 raised from
       0.25 to 0.9 the schematic gives 0.27 uA untrimmed, the calibration
       clamps at code 0 and tc_box is 2605 ppm/C at tt.
     - The m13_m15 fault of iref_sg13g2 (M15 from 0.5 um to 2.0 um) moves
       tc_box to 3763 to 8221 ppm/C and is caught
       (``doc/iref_sg13g2.rst`` section 5.5). On SKY130 the layout
       generator refuses the widened M15, so the fault stays on
       ``signoff/pending`` (``brief:fault_m13_m15``), with 5350 ppm/C on
       the typed netlist (``doc/iref_sky130.rst`` section 4.4).
   * - R8
     - A part outside the trim reach clamps, the bench exits non-zero and
       signoff counts a crash instead of a failing row.
     - medium
     - The trim bench prints its figures at the clamped code with
       ``trim_clamped = 1`` and exits 0; only the command line reports a
       clamp as an error (exit 3). The tc and mc benches carry the same
       arithmetic in ngspice lines (``benches/common/calibrate.ctl``) and
       go on at the clamped code.
     - Clamp cases in ``tests/test_trim.py`` and ``tests/test_bench.py``;
       ``tests/test_calibrate_include.py`` feeds the Python routine and the
       ngspice lines the same cases, both clamps included.
   * - R9
     - A 2 uA sg13_lv_nmos cascode sink at vload_lo (0.3 V) with the best
       fixed cascode gate reaches 11 to 12 MOhm at 100 C against 50 MOhm.
       On SKY130 a gm/ID floor of 15 gives 11.5 to 17 MOhm at 100 C.
     - high
     - SG13G2 loads become regulated cascodes (an auxiliary amplifier of
       gain 10 or more drives the cascode gate). On SKY130 the rout
       constraint at 0.3 V, 100 C and every corner sets the load devices'
       gm/ID.
     - The rout row of mirrors_sky130 at vload_lo, 100 C, five corners,
       on the extracted layout (98.3 to 107.6 MOhm, ``doc/mirrors_sky130.rst``
       section 5.1). The sizing holds rout at both ends of every range,
       five corners and three temperatures (``meerkat_bias.bank``, with
       the limit cases of ``tests/test_bank.py``). On SG13G2 the sizing
       report (``doc/sizing_mirrors_sg13g2.rst`` section 5) gives the
       plain cascode's rout and the gain that a regulating stage needs.
       The SG13G2 bank regulates its loads, its tail copy and its tail;
       its rout row is met on the extracted layout (least 210.2 MOhm,
       loads at 0.3 V and 100 C 215.6 to 291.3 MOhm,
       ``doc/mirrors_sg13g2.rst`` section 5.1) with every regulation loop
       at 76 degrees of phase margin or more on the schematic (section
       5.3).
   * - R10
     - The 30-sample mc rows read mean +-3 s, and s scatters by about 13%,
       so a design sized for sigma 1% and a 0.9% mean misses 3%.
     - high
     - Size for abs(mean) + 1.2 x 3 sigma <= 3% per output, from a
       mismatch table of device pairs fitted to the kit's own models.
     - mc_tail and mc_load of mirrors_sky130 on the extracted layout, with
       a 200-sample draw beside them (``doc/mirrors_sky130.rst`` section
       5.1); the sizing's band constraint (``tests/test_bank.py``); the mismatch
       fit against 200-sample pair runs inside and past its grid
       (``tests/test_mismatch.py``, ``tests/cases/mismatch_reach.json``);
       the 200-sample run of the whole bank in each sizing report
       (section 4). On SG13G2 the mc rows are met on the extracted
       layout (mean +-3 sigma within -2.23% and 2.46%,
       ``doc/mirrors_sg13g2.rst`` section 5.1).
   * - R11
     - A low-voltage cascode input sits at 0.47 to 0.71 V on SKY130 and
       0.20 to 0.34 V on SG13G2, against the reference bench's vout
       +-0.1 V.
     - high
     - A self-biased cascode input, a kit resistor between iin and the
       input unit's gate, held within vout +-0.1 V at five corners and
       0, 27 and 100 C.
     - The vin row of mirrors_sky130 (0.625 to 0.742 V on the extracted
       layout); the sizing's vin constraint at every corner and
       temperature (``tests/test_bank.py``); the joined configurations'
       vin rows with the reference's output on the bank's extracted
       input (SKY130 0.628 to 0.737 V, SG13G2 0.373 to 0.474 V).
   * - R12
     - The joined rows spend the 2% twice: the trimmed reference sits at
       up to -1.01% and the bank may add its full 2%.
     - medium-high
     - Sizing constraints: the bank's systematic error at 27 C within 2%
       less the reference's worst trimmed error, and its ratio drift from
       0 to 100 C within the reference's TC margin.
     - The sizing's joined and drift constraints, from the reference's
       own ngspice check (``meerkat_bias.bank.reference_budget``, hand
       case in ``tests/test_bank.py``, figures in each sizing report's
       section 5); the joined configurations' rows on both extracted
       layouts (SKY130: trimmed tail 3.992 to 4.024 uA and loads 1.997 to
       2.014 uA at 27 C, box TC at most 247 ppm/C,
       ``doc/mirrors_sky130.rst`` section 6; SG13G2: tail 3.993 to
       4.034 uA, loads 1.998 to 2.017 uA, box TC at most 285 ppm/C,
       ``doc/mirrors_sg13g2.rst`` section 5.4).
   * - R13
     - The joined configurations would not run in CI.
     - medium
     - Six configurations in CI.
     - ``.ci/run`` runs every configuration under ``signoff/`` in
       parallel, the joined_sky130 and joined_sg13g2 configurations with
       the four of the specification.

3 Cases of the second review
============================

The second set of cases came from reading the plan; each was tried with the
shortest run that could show it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 15 50

   * - Id
     - Case
     - Status
     - Result and cover
   * - Q1
     - t90 is met by a start-up spike even if the output falls back, and an
       operating point that converges off makes any circuit pass.
     - fixed
     - The start-up benches take t90 as the last entry into +-10% of the
       on-state value, held to the end of the 200 us window, and print
       200 us otherwise or when the on-state value is below 0.5 uA
       (``benches/common/t90.ctl``, with the overshoot, dip and threshold
       cases of ``tests/test_control_files.py``).
   * - Q2
     - A composite of res_xhigh_po and res_generic_nd drifts when the two
       sheets move apart, beyond what the resistor corners show.
     - fixed
     - R is a string of res_high_po_0p35 units only, so there is no ratio
       to drift. The change was forced anyway: ngspice evaluates the body of
       the kit's res_xhigh_po as a behavioural resistor and drops its tc1
       of -2.47e-3/K, so its simulated TC is zero while the model card
       gives -2470 ppm/K. res_high_po simulates at +522 ppm/K at tt,
       res_low and res_high alike (a 10.9 um unit from 0 C to 100 C).
   * - Q3
     - The reference is only tested into a fixed voltage, never into the
       bank it drives, whose input falls by about 1 mV/K.
     - not built yet
     - Into a 1 um by 2 um nMOS diode, whose voltage falls from 0.706 V to
       0.652 V over 0 C to 100 C, the schematic gives 143 ppm/C against
       141 ppm/C into 0.7 V at tt. The bench with the real bank comes with
       the mirror bank (``brief:joined_bench``).
   * - Q4
     - The M13/M15 fault planted by widening both devices leaves the ratio
       unchanged.
     - not built yet
     - The fault will widen M15 alone. On the schematic, beta3 raised from
       0.25 to 0.9 clamps the calibration at code 0 and gives a tc_box of
       2605 ppm/C at tt (``brief:fault_m13_m15``).

4 Review of the first SKY130 cut
================================

The first cut changed the plan: the loop is an nMOS up-down loop with an I2
sink on lb, R is made of res_high_po units alone, and the currents were cut
to a 0.25 uA loop with a 1:4 output copy. That design went through the same
kind of review, by a pass that had no part in it and was given the
requirements, the specification and sections 1 to 3 of the datasheet with
the schematic. The review ran plain ngspice on the schematic netlist with
iout at 0.7 V. Its findings and later ones on the same block are listed
below with their status. Those still open stand on ``signoff/pending`` under
``brief:crossings`` or ``brief:supply_range``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Cause
     - Status
   * - C1
     - TC after one-point trim at vdd 1.62 V: 575 ppm/C at ff, 513 ppm/C
       at tt, 581 ppm/C at res_high; 450 ppm/C at ff and 1.98 V.
     - high
     - MI1 has its gates on vdd, so I1 and the cancellation follow the
       supply (line sensitivity about 113 %/V at tt).
     - open, listed; the specification holds vdd at 1.8 V, and the fix is
       a supply-independent gate bias for MI1.
   * - C2
     - Trim reach high at slow MOS with low resistors, 27 C, 1.8 V:
       +18.97% against +20%.
     - medium
     - At code 0 M13 leaves saturation (bma - bms = 0.279 V against an
       overdrive of 0.40 V), because MPB1 needs 1.207 V.
     - met at 27 C by 0.002% since C6's fix with wider beta-multiplier
       pMOS; +17.57% at 100 C, listed (``brief:crossings``).
   * - C3
     - Trim reach low at fast MOS with high resistors, 27 C, 1.8 V:
       -19.64% against -20%.
     - medium
     - The output exponent of R falls to 0.795 there; with R0 of 48 units
       no integer nominal code meets both reaches at the crossings.
     - met since C6's fix: -20.67% at 27 C, -20.31% at 0 C
       (``study/crossings/run`` and its 0 C and 100 C trim runs).
   * - C4
     - Supply at 1.98 V, code 0, 100 C: 5.20 uA at res_low, 5.55 uA at
       slow MOS with low resistors.
     - low
     - I1 rises with the supply.
     - open, listed with C1.
   * - C5
     - 30 mismatch samples at 1.62 V: 8 outside +-3% after calibration,
       16 clamped at code 0.
     - low
     - as C1
     - open, listed with C1.
   * - C6
     - Step 2.09% at 100 C (tt), reach_low -19.53% at 0 C (ff), extracted.
     - medium
     - Loop's gain on I2 falls as I2 grows, so the trim exponent holds over
       temperature.
     - Own rows trim_*_temp at 0 and 100 C.
   * - C7
     - ``set rndseed`` gives a new mismatch draw on every ngspice run.
     - low
     - ngspice 45 behaviour; ``.option seed=N`` repeats.
     - kept in mind for the project's own mismatch runs outside signoff.
   * - C8
     - Supply off 10 to 30 us, then back: start-up took up to 113 us (ss,
       100 C), extracted.
     - high
     - MSD sensed bmb, whose gates keep the outage's charge.
     - MSD now senses d2. Own row startup_outage on both kits.

The review found these sound: at 1.8 V every binding row at the five
corners and at the crossings other than C2 and C3; TC after trim from 3 to
284 ppm/C over eleven corners and crossings; 30 mismatch samples at each of
five corners within -1.35% to +1.11% after calibration, one clamped; start-up
in 162 runs (ramps of 1 us and 10 us and the forced zero state, 0 C and
100 C, codes 0, 12 and 31) within 13.1 us, and within 16.2 us with 100 fF
on every internal net; a single operating point at every corner; lb at
0.083 V at least; the start-up device passing at most 3 pA once on.

5 The SG13G2 block as built
===========================

The SG13G2 block took the SKY130 topology, and its first sizing
(``meerkat-bias size sg13g2`` with the loop of the SKY130 block) missed the
TC and trim rows. The findings of the work that followed are listed below.
The figures of attempts A1 to A4 come from ngspice runs of the schematic's
netlist at the five corners (the decks of ``meerkat_bias.size``); the final
figures from the signoff run named in section 1.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - S1
     - First sizing (sparse M17 and M10 of 48 fingers of 2 um by 15.9 um,
       dense M6 and M18 of 4): box TC after trim 889 ppm/C at tt and
       2273 ppm/C at ff. I1 and I2 cancel to within +280 to +520 ppm/K, but
       the M10 diode's VGS, which is its VDS, falls from 101 mV to 35 mV
       over 0 to 100 C at ff, and the loop's product-law error grows from
       +23% to +46%.
     - high
     - No sg13_lv_nmos loop is in weak inversion with M10 and M18 saturated
       at ff and 100 C, so the loop is sized for errors that cancel: M17 and
       M10 cut to 16 fingers (lb falls to about 50 mV, where the drain terms
       of M18 and MN2S offset the M10 diode's), MP10 at three times I2 and
       MN2S sinking five times I2 from lb, the output mirror MPO 3 : MPOUT 8.
       Attempts: A1 (loop 16/4 at 12 um, sink, R lengthened to 1 uA)
       865 to 1900 ppm/C; A2 (output scaled by the mirror instead)
       92 to 260 ppm/C with 5.89 uA supply; A3 (single-finger beta mirror)
       73 to 377 ppm/C with reach_low -17.6%; A4 (R0 24 units) every row
       met, 71 to 352 ppm/C. The tables read this loop's ff TC about
       600 ppm/C high (M18 and MN2S near 2 UT of VDS), so the optimiser
       holds the I1 stack at the template's 20 devices and searches the
       loop length, degeneration and R0 near A4. The start-up pull-down
       MSU was lengthened to 0.5 um by 4 um after F5 (section 6), and the
       block was sized again with it.
     - tc row on the extracted layout: 96 to 286 ppm/C, 114 ppm/C margin
       at ff, after the re-sizing for area of S6 (``doc/iref_sg13g2.rst``
       section 5).
   * - S2
     - First sizing: trim reach +19.57% at ss, +19.61% at ff, +19.82% at
       res_bcs, -19.95% at ff. The trim exponent was about 0.6, because the
       loop's gain on I2 was 0.36 rather than 0.5.
     - high
     - The MN2S sink raises the loop's gain on I2; R0 cut from 31 to 26
       units.
     - trim rows on the extracted layout: reach_high 21.23% at res_bcs,
       step 1.973% at res_wcs (0.027 points of margin) after the re-sizing
       of S6.
   * - S3
     - M18 and MN2S work at a VDS of about 50 mV, below the optimiser's
       saturation guide, on purpose (S1). Their currents then follow lb,
       so mismatch and start-up at this point are not covered by the
       sizing's constraints.
     - medium
     - Mismatch: 30 samples after calibration within -0.71% to +0.75%.
       The review of section 6 measured mismatch of the TC (F1).
       Start-up: the startup and restart benches meet both rows on the
       extracted layout within 34.5 us (S7).
     - mc, startup_ramp and startup_zero rows.
   * - S4
     - The kit's LU.b deck flags an N+ shape only if no part of it lies
       within 20 um of a tie, and its grown tie reaches about 21.7 um
       diagonally, so a partly distant or diagonal N+ island passes.
     - low
     - The project's own LU.b measurement holds every point of the N+ area
       to 20 um (``doc/sg13g2_rules.rst``). The layout's largest distance
       is 2.90 um.
     - ``tests/test_sg13g2_rules.py``; ``make checks`` on the layout.
   * - S5
     - The kit's M1.e deck gives no error for two 0.4 um Metal1 lines
       0.215 um apart, and M1.b only flags gaps under 0.18 um.
     - low
     - The project's own measurement flags the pair. The layout's least
       wide-metal margin is 0.36 um (M3.e).
     - ``tests/test_sg13g2_rules.py``; ``make checks`` on the layout.
   * - S6
     - The layout measured 31426 um2 against the 0.02 mm2 stretch row. The
       79 rppd units of 1 um by 104 um and the loop's 40 fingers of
       12.07 um with their routing channels set the size.
     - low
     - The sizing tool takes the rppd unit width as a variable and holds
       the block area, drawn by the layout generator, as a constraint. The
       generator puts the pMOS rows beside the resistor. Four attempts are
       recorded; the fourth measures 18828 um2 with every binding row met,
       with 0.027% of step margin.
     - Stretch row area; ``doc/iref_sg13g2.rst`` section 4.1.
   * - S7
     - At 100 C the leakage of MSD holds su at 0.014 V to 0.20 V during a
       restart, so MSU starts the beta multiplier in weak inversion and the
       restart takes 22 us to 35 us on the extracted layout, against 9 us
       to 14 us at 0 C. Over 30 mismatch samples at tt and 100 C it took
       29.8 us to 41.3 us.
     - low
     - None. The row is met with 15.5 us of margin. An MSD of 0.5 um by
       4 um gave 12.8 us at most on the schematic with the TC unchanged,
       but needs a new sizing and layout.
     - startup_zero row; ``doc/iref_sg13g2.rst`` section 5.4.

6 Review of the SG13G2 block
============================

The SG13G2 block as first built (MSU 1 um by 1 um, loop length 12.8 um) was
given to a review pass that had no part in it, with the requirements, the
specification, sections 1 to 4 of ``doc/iref_sg13g2.rst`` and the schematic
netlist. The review ran plain ngspice on that netlist with iout at 0.4 V:
the trim sweep and the box TC after one-point trim at the five MOS corners
(tt, ss, ff, sf, fs) crossed with the three resistor corners at 1.08 V,
1.2 V and 1.32 V, start-up at every corner, and 30 to 40 mismatch samples.
At 1.2 V and 27 C every binding row passed on the five corners of the
specification. The findings are listed below; only F5 was mended, and the
others stand on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Cause
     - Status
   * - F1
     - 30 mismatch samples at ff, 1.2 V, each calibrated on its own: 10
       exceed 400 ppm/C, the worst 636 ppm/C at code 21 (ss: 297 ppm/C at
       most, tt: 167 ppm/C). At tt the TC is 806, 72 and 622 ppm/C at codes
       0, 12 and 31.
     - high
     - The TC depends on the code, because MN2S and M18 work at lb (41 mV to
       60 mV) and the loop's gain on I2 follows lb (F6). An untrimmed spread
       of 3.7% moves the code by about 2.5.
     - met on the sizing for area (S6): the project's own row
       tc_mismatch, 30 samples at every corner, binds, with a worst sample
       of 399.7 ppm/C at ff in the signoff run of 2026-12-25, and 60
       samples at each corner stayed within 400 ppm/C
       (``doc/iref_sg13g2.rst`` section 5.7). Before that, the review's
       decks on the block after F5 gave 4 of 30 ff samples above
       400 ppm/C, the worst 473 ppm/C at code 9.
   * - F2
     - vdd 1.08 V, trimmed at that supply: TC 704 ppm/C at tt (code 1),
       938 ppm/C at ss with res_bcs (code 0); 1.32 V: 727 ppm/C at ff. At ss
       and 1.08 V the output stops at code 0 at 0.900 uA.
     - high
     - MI1 has its gates on vdd, so the output follows the supply at about
       123%/V and the calibration runs to the ends of the code range (F1).
     - open, listed with the SKY130 case (``brief:supply_range``); the fix
       is a supply-independent gate bias for MI1.
   * - F3
     - ss with res_bcs, 27 C, 1.2 V: reach_high 19.24% (limit 20%); sf with
       res_bcs 19.81%.
     - medium
     - The slow corner and the low resistor corner together are past the
       reach that the nominal code leaves.
     - open, listed (``brief:crossings``).
   * - F4
     - Largest step 2.005% at 1.32 V with res_wcs (27 C), 2.07% at ff with
       res_wcs at 0 C.
     - medium
     - R steps from 26 to 27 units (3.85%) at code 0 while the trim exponent
       rises above 0.52 cold.
     - open, listed (``brief:crossings``); the row is judged at 27 C and
       1.2 V, where the step is 1.873% at most.
   * - F5
     - MSU (1 um by 1 um, VGS 0) leaked 16.4 nA into bma at ff and 100 C;
       without it the ff TC rose from 336 to 462 ppm/C.
     - medium
     - The TC at ff leaned on a leakage current of the start-up device,
       also above the plan's 10 nA for a start-up device that is on.
     - mended: MSU is 0.5 um by 4 um and leaks 4.5 nA at ff and 100 C
       (0.35 nA at 27 C); the block was sized again and meets the rows on
       the extracted layout with 72 ppm/C of TC margin at ff.
   * - F6
     - MN2S and M18 work at lb of 41 mV to 60 mV against a saturation
       voltage of 100 mV to 160 mV; MN2S carries 3.77 times MN2D's current,
       not the drawn 5.
     - low
     - Deliberate (S1): the drain terms offset the M10 diode's over
       temperature. F1 to F4 show its cost.
     - kept; listed with F1.

The review found these sound: supply current at most 4.43 uA at 1.2 V and
4.76 uA at 1.32 V; start-up from ramps of 1 us and 10 us and from the zero
state at every corner, 0 C and 100 C, 1.2 V and 1.08 V, within 28.7 us, with
no second state over a slow supply sweep up and down; 2.6 nA to 3.7 nA in
MSP and MSD once on; the pMOS mirrors at least 0.44 V above their
saturation voltage; the output within 1% from 0 V to 0.84 V at 1.2 V; and
40 mismatch samples at tt within -0.67% to +0.69% after calibration. The
review's mismatch runs set ``rndseed`` and were not repeatable between
ngspice runs, so that set of samples is not fixed-seed.

7 The SKY130 mirror bank as built
=================================

The first hand sizing of the SKY130 bank departs from the plan in two
places. Both are listed below with the runs that cover them.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Id
     - Change or case
     - Severity
     - Reason
     - Cover
   * - M1
     - The load cascodes take their gate from a tap on the input's resistor
       string, not from a separate wide-swing bias branch.
     - medium
     - The tap tracks the input unit's VGS over temperature as the branch
       would, and saves the branch's supply current. Every nMOS unit keeps
       about 0.15 V of VDS.
     - ratio and rout rows of mirrors_sky130 on the schematic at five
       corners and 0, 27 and 100 C; least rout 102.8 MOhm (sf, 100 C).
   * - M2
     - Each pMOS cascode of the tail is a wide, short device with its gate
       on the mirror gate, not a separately biased cascode.
     - medium
     - It needs no bias branch. At 1.8 V the tail keeps its rout; at
       1.62 V, outside the specification, only 0.32 V of headroom is left
       at vtail_hi and its rout falls to 1.0 to 5.0 MOhm.
     - rout row on the schematic; the low-supply figure comes from runs in
       a copy of the project (``doc/mirrors_sky130.rst`` section 4.2).

