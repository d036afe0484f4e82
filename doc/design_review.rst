.. =============================================================================
.. design_review.rst : faults found in the ARLINQ plan and their fixes
.. =============================================================================

=====================
ARLINQ Design Review
=====================

1 Findings
==========

The plan was read by reviewers who took no part in it, each working concrete
cases through it and reporting only faults that a case could show. A second
reading of the plan added cases R2-1 to R2-4. Every fix below is in the
architecture. The last column names the test or run that covers the finding,
and says whether it exists yet.

.. list-table::
   :header-rows: 1
   :widths: 8 34 8 30 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - A lead larger than the TDC margin saturates the TDC like a lag, and the
       loop holds a false lock 0.3 to 0.5 UI early.
     - serious
     - An early/late flop in the counter samples CKFB at FREF_DLY and signs
       every saturated reading. The DTC offset places FREF_DLY half a TDC span
       ahead of the edge.
     - Behavioural loop cases 0.2 and 0.45 UI early and late (exists); lock
       row, the settling run from a lead at every corner, and cycles row, the
       ten-cycle run on transistors (exist); logic-bench cases at G of 10, 13
       and 23 (to come).
   * - DR-2
     - Started at the gear shift with a step of 2^-9, G needs 30 us to come
       within 2 %, and the lock flag passes with G 11 % off.
     - serious
     - The LMS runs from the first acquisition cycle at 2^-5 and gears to 2^-9
       after 64 alternating updates. Lock needs the LMS in tracking and no
       saturated reading.
     - Behavioural loop cases with G 30 % high and low (exists); lock_time and
       g_error rows on the model (to come).
   * - DR-3
     - At or near integer FCW the G error pattern falls inside the loop
       bandwidth, and G drifts towards a rail.
     - serious
     - See R2-1, which replaces the freeze band by a freeze at exactly integer
       FCW and a wrap-based update near it.
     - Behavioural loop case at FCW 25.0025 (exists); logic-bench cases at FCW
       25.0 and 25 + 2^-16 (to come).
   * - DR-4
     - The feedback buffer loaded I but not Q, so I was shifted by 2.8 degrees.
     - serious
     - A dummy sixth phase buffer on Q with the same load.
     - quad_error row, divider bench with all six buffers (exists).
   * - DR-5
     - A 10 mW tail swings 1.0 V a side, so drains and varactors see 2.2 V.
     - serious
     - The tail is sized for a start-up gain of 2.5 and at most 0.45 V a side
       at fast. No device sees more than 1.5 V.
     - dco_stress row of the project (exists).
   * - DR-6
     - Alpha of 0.1 gave 3.0 MHz, and the gain window of the rows is narrower
       than the spread of the TDC gain.
     - serious
     - Alpha about 0.075 and rho 2^-10. DCO fine gain and TDC gain are
       calibrated.
     - bandwidth rows on the model and logic-bench gain cases (to come).
   * - DR-7
     - The spur terms summed to -38 dBc at G = 7 and 3.6 MHz.
     - serious
     - Budget set at the smallest G and widest bandwidth. DTC step at most
       30 ps at slow, INL fundamental below 0.15 step, 8-bit fine bank with a
       dithered second-order modulator, optional IIR pole.
     - spur row with the extracted INL (to come).
   * - DR-8
     - A 32-stage DTC and a TDC sized on the schematic fall short once the DTC
       is extracted.
     - serious
     - 40 stages with estimated wire loads per stage, TDC span of at least 1.7
       extracted steps.
     - dtc_range and tdc_span rows on the schematic (exist), on the extracted
       DTC (to come).
   * - DR-9
     - The settling run cost three to four times its estimate.
     - moderate
     - Separate settling and ten-cycle benches, presets in the tracking gear,
       the CKFB buffer folded into the behavioural divider.
     - CPU seconds printed by every bench and recorded in the README (exists).
   * - DR-10
     - With FREF stopped the status stays stale, and a preset band two off
       pins the fine code at a rail.
     - moderate
     - A CKFB-clocked watchdog in the counter drives REF_OK. The band search
       reruns after 256 cycles at a fine rail.
     - Counter bench for REF_OK (exists); logic-bench cases (to come).
   * - R2-1
     - At FCW 25.0025 the freeze band stops the LMS, and a 10 % drift of the DTC
       step then ramps the DTC error over 0.1 UI at 312 kHz, inside the loop
       bandwidth, with LOCK still high.
     - serious
     - G is frozen only when FCW_F is exactly zero. Inside 1/32 of an integer G
       is updated from the sign of the phase-error jump at each PHR_F wrap.
     - Behavioural loop drift case at FCW 25.0025 (exists).
   * - R2-2
     - Start-up calibration at FCW + 1/16 lands on an integer for FCW 24.906 to
       24.969, so G never settles and cal_fail is set on a good part.
     - serious
     - The start-up offset moves away from the nearest integer: +1/16 when
       FCW_F is below 0.5 and -1/16 otherwise.
     - Logic-bench cases at FCW 24.9375 and 24.96875 (to come with the
       sequencer).
   * - R2-3
     - With FREF stopped the logic has no clock, so loss of lock is never
       flagged and LOCK returns at once with the reference.
     - serious
     - REF_OK low clears the lock bit asynchronously and sets a sticky loss of
       lock, released only by a new lock qualification.
     - Logic-bench case with clk stopped low and ref_ok restored before the
       first edge (to come with lock detection).
   * - R2-4
     - A 9 ps step at fast with G started 30 % high asks for 47 codes, above
       the largest DTC code, and cal_fail fires at once.
     - serious
     - The DTC code is clamped to its largest code (19 since the cut of R4-2)
       during acquisition. G plus the offset is
       judged against the largest code only once G has settled or timed out.
       The lock-time row is run from both +30 % and -30 %.
     - Code clamp in the loop logic (exists); calibration-failure cases in the
       logic bench (to come).

2 Review of the First Loop
==========================

The first loop was read after it landed: its netlists, benches, loop runs and
measurement code, with a few cases worked with the project's own code and small
models. Findings R3-14 to R3-18 came from a further reading of the revised plan.
The last column names the test or run that covers each finding, and says
whether it exists yet.

.. list-table::
   :header-rows: 1
   :widths: 8 34 8 30 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R3-1
     - With the FINE pin buffers inverting, the lag of the ten-cycle run grows
       from 0.150 to 0.337 UI while the fine code rises, and the verdict still
       reads ten right corrections and no count error.
     - serious
     - The edge-error steps are regressed on the recorded fine codes, and the
       in-loop gain must be positive and within 20 % of the fitted fine LSB.
       Counts are checked at the recorded PHR phase. The run starts at least 0.1
       UI from lock, judges at least five cycles and fails when placement misses
       its fine limit.
     - Verdict tests of an inverted DCO and a late carry, and the cycles row at
       every corner (to come).
   * - R3-2
     - From 0.144 UI at tt the eleventh edge of the ten-cycle run should read
       about 0.062 UI with the fitted gains, and it read -0.002 UI.
     - serious
     - The tank frequency is measured in every loop cycle and the phase
       trajectory is compared with the one that alpha, rho and the fitted gains
       predict.
     - Ten-cycle figures of the in-loop fine gain and frequency offset, held by
       project rows (to come).
   * - R3-3
     - At FCW 25.125 and G 6.6 the TDC quantisation of the residue pattern and
       an INL fundamental of 0.15 step add to -41.5 dBc, and to -37.2 dBc at
       1.59 times the loop gain.
     - serious
     - The INL fundamental over the codes in use is held at 4.5 ps or less, the
       loop gain is calibrated to within 20 %, and an IIR pole at 12 MHz is
       available. The model's spur at slow decides whether the delay element
       changes before it is drawn. The model gives -60.5 dBc at slow with the
       schematic DTC, and -47.3 dBc with a sinusoidal INL of 9 ps over the
       codes in use added (-60.6 dBc at 4.5 ps), on the block tables of the
       sign-off run of commit 511f674, so the delay element is kept.
     - Spur row of the model at every corner (exists, schematic DTC); DTC
       bench figure of the INL fundamental with a project row (to come).
   * - R3-4
     - The behavioural counter of the settling run passes the first CKFB edge
       after FREF_DLY with one constant delay, while the transistor stop gate
       takes 68.5 ps at a 43 ps lead, 89.1 ps at 6.6 ps, and passes an earlier
       edge at -4.1 ps. The behavioural DCO uses the chord through three fine
       codes, so the loop gain is unity by construction.
     - serious
     - A gate-delay table with its pass and skip boundary and the early/late
       aperture are fitted from -20 to +60 ps, and the behavioural DCO takes the
       local fine slope around its preset.
     - Settling-run fit figures of the boundary and slope, and the lock row at
       every corner (to come).
   * - R3-5
     - Quadrature and duty error, DTC range, band overlap and TDC span were
       computed in ngspice control code, so taking the wrong lane in the
       quadrature expression passed every test.
     - serious
     - The decks write their edge, delay and frequency tables, and tested Python
       computes every figure that a row reads.
     - Known-answer tests of the DCO, DTC, TDC and divider figures and of the
       TDC span in DTC steps (exist).
   * - R3-6
     - CI ran 100 minutes against a hard limit of 120 before the model, the
       logic bench, the flow, the layout and the faults were added.
     - serious
     - Every bench has a CPU budget a corner, met by cheaper decks and fits with
       no criterion eased.
     - Stage wall times printed by CI and the README table of bench CPU a corner
       (exist); the loop runs within their budgets (to come).
   * - R3-7
     - The behavioural loop testbench runs at G 26.5, a G that no corner has.
       With the slow corner's figures the G error reaches 2.43 % at FCW 25.4.
     - moderate
     - The model runs at each corner's measured figures with FCW_F swept from
       0.05 to 0.45. The G update sums the correlation over four cycles, and
       the gear shifts after 32 reversals of these updates, because the
       single-cycle update shifted the gear with G up to 10.7 % off.
     - g_error and g_error_fraction rows of the model at every corner (exist);
       logic-bench cases (to come).
   * - R3-8
     - The DCO bench is loaded by 15 fF in place of the divider and its buffers.
     - moderate
     - The divider and its six buffers load the tank in the DCO bench.
     - Band rows with the loaded tank (to come).
   * - R3-9
     - A mistyped case name made the behavioural loop testbench print zero
       failures.
     - moderate
     - A run with no case fails, and a project row holds the case count.
     - Testbench test of a mistyped case and the loop_cases row (exist).
   * - R3-10
     - About 1.2 ps rms of edge spread a phase buffer predicts 12 of 30 samples
       over 3 degrees at slow, and 14 were seen.
     - moderate
     - Up to 6 mW a buffer, gain ahead of the first slicing stage, and sizes set
       by matching.
     - quad_error row at every corner (exists, not met yet).
   * - R3-11
     - Each clamp device of the DCO conducts for about 55 degrees either side of
       its peak, so a 1 % amplitude change moves the frequency by about one fine
       step.
     - moderate
     - Frequency pushing against tail current and supply is measured with and
       without the clamp, the clamp is in the DCO noise estimate, and the fine
       preset keeps away from major carries.
     - Jitter row with the clamp devices in the DCO noise estimate (exists,
       the clamps give 3.6 to 4.3 % of the white DCO noise); blocks figures of
       pushing (to come).
   * - R3-12
     - The TDC and DTC have no mismatch run, although the vernier LSB and the
       DTC INL depend on matching.
     - minor
     - Mismatch samples on project rows of TDC monotonicity and span and DTC
       INL.
     - Sampled project rows of small decks of their own (to come).
   * - R3-13
     - Some README figures claimed more than their runs showed: the settling run
       was called transistor-level, the lock margin is a prediction, one fitted
       parameter is a constant, and G used a fixed 320 ps period.
     - minor
     - Each run says what it holds as transistors, predictions are labelled, the
       constant is fitted or moved, and G is computed from the FCW.
     - DTC bench G from the FCW (exists); README wording of the loop runs (to
       come).
   * - R3-14
     - The CI budget did not add up, because the faults and the DTC
       configuration run after the main run.
     - serious
     - Each serial phase of CI has a wall-time budget, the cap is 60 minutes
       until the model, logic bench, flow, layout and faults are in and 80
       minutes after, and faults are aimed at rows with one corner or at short
       benches.
     - Stage wall times printed by CI (exists); faults within their budget (to
       come).
   * - R3-15
     - The blocks bench could not fit 10 CPU minutes a corner, and sampled rows
       would rerun it for every sample.
     - serious
     - 30 CPU minutes a corner in parallel workers, band runs stepped inside one
       transient, and sampled rows on small decks of their own.
     - README table of bench CPU a corner (exists); DCO bench loaded by the
       divider within the budget (to come).
   * - R3-16
     - The three locked logic rows read one bench named logic, which has no
       corner and cannot measure the analog part at three corners.
     - serious
     - One logic command prints failures, cases and reset_unknowns, with
       parameter sets that span the corners and a lock-step case of the RTL
       against the model's logic.
     - Logic bench rows (to come).
   * - R3-17
     - The agreement window ran past the end of the settling run, one TDC LSB is
       17 % of a 0.1 UI start at slow, and the DTC fit is a straight line
       through three codes.
     - serious
     - The window ends 16 cycles after the first cycle of the final in-window
       run, the run's phase error comes from its edges, the model's phase is
       unquantised and uses every DTC code in use and the fitted TDC thresholds,
       and the quantisation floor is printed.
     - agreement row at every corner (exists; met at tt and slow and missed at
       fast in the sign-off run of commit 991dede, pending).
   * - R3-18
     - The plan still carried the near-integer freeze that R2-1 replaced.
     - serious
     - The wrap rule stands in the architecture, and the near-integer case runs
       at FCW 25.0025 with a 10 % drift of the DTC step.
     - Behavioural loop drift case (exists); lock-step logic-bench case (to
       come).

3 Review of the Loop Model and the Sign-off Time
================================================

The loop model, the noise estimate, the G update and both loop runs were read
after three more landings, with the blocks bench rerun at three corners, the
model run over the whole FCW range and bugs planted in a copy of the code.
Findings R4-10 to R4-14 came from a further reading of the revised plan. The
last column names the test or run that covers each finding, and says whether it
exists yet.

.. list-table::
   :header-rows: 1
   :widths: 8 34 8 30 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R4-1
     - The sign-off run took 6,459 s against the 7,200 s at which CI is refused,
       with the logic bench, the flow, the layout and four faults still to come.
       The DTC and the TDC were characterised three times a corner, the TDC
       transfer alone took about 20 CPU minutes a corner, and the DTC converted
       all 40 codes.
     - serious
     - One characterisation function a block (arlinq.dco, arlinq.dtc,
       arlinq.tdc, arlinq.counter) serves the blocks bench, the settling run and
       the ten-cycle run. CI runs short decks, the full sweeps are make targets
       with their difference from the short decks, and a numerical setting is
       kept when it moves no figure by more than 3 % of its limit or resolution.
     - CI stage times and the bench-time table of the README, and the sweep
       comparison (sign-off run of commit 22f3728). The settling run presets
       LOCK_CYCLES to 16 and stops 24 cycles after lock (sign-off run of commit
       abaeca3, settling-run CPU times in the README).
   * - R4-2
     - The DTC holds 40 stages where its range needs 15 at fast.
     - moderate
     - 20 stages (488 ps at fast).
     - dtc_range row on the 20-stage schematic chain at every corner, met
       with 115 ps to spare at fast (sign-off run of commit ae5bbf4). The
       extracted chain comes with the DTC layout.
   * - R4-3
     - The stop gate's delay depends on the lead, so the detector is not
       monotonic near the skip boundary, and at slow its gain sags to 0.70
       inside the lock range.
     - serious
     - CK_TDC is timed from the CK rise alone, a project row holds the detector
       slope, and the model takes the gate table.
     - Open. The rows detector_slope_min, detector_slope_max and
       spur_agreement exist, and the model and the settling run's behavioural
       counter take the gate table (sign-off run of commit ae5bbf4). The gate is
       not yet redesigned: three gates timed by a delayed CK met the slope at tt
       only and failed at slow, so detector_slope_min stays pending, and with
       it spur_agreement at fast and g_error_fraction, which the model's gate
       table now shows failing.
   * - R4-4
     - At slow CKR rises at about the next CK rise and COUNT reads one state
       late.
     - serious
     - The COUNT flops keep 25 % of a CKFB period of setup and hold at every
       corner and at the slow-cold crossing.
     - count_margin row at every corner over a lead sweep of 16 tests that
       visits every Johnson state, met at slow with CKR centred by a narrower
       retiming device (sign-off run of commit ae5bbf4). At the slow-cold
       crossing CKFB does not reach the rails, so the margin cannot be read
       there until the buffer repair of R4-15.
   * - R4-5
     - Near integer FCW the G gear shifts on the PHR_F pattern alone and lock is
       declared with G up to 7.7 % off.
     - serious
     - Balanced correlation windows, and rows over the whole FCW range at eight
       start phases.
     - Lock-step cases and the g_error_fraction and lock-time rows over the
       range (to come).
   * - R4-6
     - The agreement row tests a model built from the settling fit, not the
       rows' model.
     - moderate
     - The settling run builds the rows' model from its own short
       characterisation, with the intake of the blocks bench, which now takes
       the divider delay, skip boundary and EARLY aperture from the counter
       table.
     - Agreement row on the rows' model (sign-off run of commit abaeca3), and
       the ten-cycle run's agreement figure (printed, no row).
   * - R4-7
     - The model's typical bandwidth rests on the chord of half the fine bank
       (loop gain 0.905), while the ten-cycle run measured 0.83 in the loop.
     - moderate
     - The fine gain is measured over 16 codes either side of the preset in
       every bench, and the bandwidth is computed at the gain that the DCO-gain
       calibration leaves.
     - Fine slope over 16 codes either side of the preset in the blocks,
       settling and ten-cycle benches (sign-off run of commit 22f3728); bandwidth at the calibrated gain
       (to come).
   * - R4-8
     - A third of 90 planted bugs passed the tests.
     - serious
     - Stated tolerances in seconds, a defaults comparison, aggregation tests in
       both orders and an outcome test.
     - A new round of planted bugs (to come).
   * - R4-9
     - The settling fit stops at FCW 25.59 at slow, because the CKFB buffer
       drops a pulse while its coupling settles.
     - moderate
     - The fit measures after the buffers have settled, and the settling run at
       the ends of the FCW range is a recorded sweep.
     - Sweep record of the settling run at FCW 24.41 and 25.59 at slow and fast
       (make sweeps at commit fd5ef4a, README), and tests of a CKFB pulse
       dropped before and inside the lead sweep.
   * - R4-10
     - The first budgets of the restructured sign-off were taken from lightly
       loaded runs and did not add up.
     - serious
     - Budgets under load, a noise bench of its own, and caps of 80 minutes now
       and 90 once the whole specification is built.
     - Bench-time table of the README against the budgets under load (sign-off run of commit 22f3728). The
       noise bench is not split out yet (pending).
   * - R4-11
     - A settling run that stops 16 cycles after a lock count of 16 could not be
       judged.
     - serious
     - Stop 24 cycles after lock and judge 32 in-window cycles on the logic and
       the edges. The cycle limit is 3 start clocks, the slowest pull-in of the
       rows' model on the run's own tables, and 40.
     - Settling-verdict tests at 31 and 32 cycles, with an edge error a cycle
       late and edges drifting out, and the lock and lock_tt rows (sign-off
       run of commit abaeca3).
   * - R4-12
     - Counting the DCO gain over a 64-cycle window resolves only about 30 % a
       count.
     - serious
     - The calibration measures the accumulated detector phase to 3 % or better.
     - Known-slope tests of the model and the logic bench (to come).
   * - R4-13
     - A short DTC characterisation of the codes in use misses code 18 at fast
       with G started 30 % high.
     - moderate
     - Every one of the codes 0 to 19 is converted in CI.
     - Every one of the 20 codes is converted in every bench, 19 down to 0
       after a warm edge at code 19 (sign-off run of commit ae5bbf4).
   * - R4-14
     - Counting G reversals over whole PHR_F periods still shifts the gear on
       the pattern alone.
     - serious
     - Balanced windows.
     - Lock-step cases with a constant-sign phase error at six fractional words
       (to come).
   * - R4-15
     - The phase buffers, and with them the loop, fail at the slow-cold
       crossing.
     - serious
     - The CML swings are held over the crossings, and every phase buffer gives
       full-swing edges.
     - Crossing rows (to come).
   * - R4-16
     - The DTC testbench cannot start at slow-cold.
     - moderate
     - The DTC testbench converges at every crossing.
     - The DTC's crossing run (to come).
   * - R4-17
     - The README gave the lock row as met without naming FCW 25.125, and no
       result at slow and cold; the loop fails in both cases.
     - moderate
     - The README states both failures.
     - Pending rows lock-near-integer and loop-slow-cold.

4 Checked and Sound
===================

Band coverage with cap_cmim at plus or minus 10 %, the count unwrap window,
the DTC range with G 30 % high at fast, the jitter terms, the power budget, the
reachable fine-bank LSB, the loop rejection at 15.6 MHz and the latency of the
falling-edge logic were worked through and found sound.
