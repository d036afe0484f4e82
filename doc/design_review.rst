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
     - The DTC code is clamped to 39 during acquisition. G plus the offset is
       judged against the largest code only once G has settled or timed out.
       The lock-time row is run from both +30 % and -30 %.
     - Code clamp in the loop logic (exists); calibration-failure cases in the
       logic bench (to come).

2 Checked and Sound
===================

Band coverage with cap_cmim at plus or minus 10 %, the count unwrap window,
the DTC range with G 30 % high at fast, the jitter terms, the power budget, the
reachable fine-bank LSB, the loop rejection at 15.6 MHz and the latency of the
falling-edge logic were worked through and found sound.
