# Counter Lead Sweep and COUNT Margins

## 1 Design

The counter is characterised in the clock-path deck (benches/settle_dco.cir). The deck holds the DCO at one band and FINE code, div2, the six phase buffers with their lane loads, the transistor counter and the part of the TDC that CK_TDC drives. The lead pacer (benches/settle/arlinq_lead_pacer.sv, Icarus under d_cosim) raises FREF_DLY through 50 ohm and a kit buffer so that it leads a CK rise by each lead of a grid. The lead is the watched CK rise less the FREF_DLY rise at the counter pins, and the watched rise is the one nearest to FREF_DLY, so every lead lies within half a CKFB period either way.

Two unloaded VCVS copy CKR and the eight Johnson taps J[7:0] to top-level probe nodes, because ngspice cannot save a subcircuit node whose name holds brackets. arlinq/counter.py computes every figure from the waveform table that the deck writes and keeps the result in counter_table.txt in the run folder.

The sweep settings are listed below.

| Setting | Value |
|---|---|
| leads (ps) | -0.45 T, -0.3 T, -24, -20, -17, -14, -11, -8, -5, -2, 2, 8, 20, 35, 0.2 T, 0.45 T (T the CKFB period at the FCW) |
| run order | largest lead first |
| spacing | 5 CK periods |
| FREF_DLY high | 2 CK periods |
| first test | 3.4 ns plus 2.5 periods, after the pacer's delay pulse |
| time step | 3 ps, trtol 7 |
| run length | 30.7 ns at FCW 25.125 |

Sixteen tests are used. Four are spread over the period, so the gate-delay table covers it from about -13 ps to about +300 ps once the skipped tests are placed a period out. Twelve lie between -24 and +35 ps, 3 ps apart where the gate changes from passing to skipping and where EARLY flips, and wider above, so that at least three passed tests lie more than 5 ps above the boundary. With 5 periods between tests the Johnson state moves by five states a test, and sixteen tests visit every state once. The pacer places a lead within about 2 ps of its target. The deck took 258 CPU seconds at tt, 233 at slow and 264 at fast.

The pacer keeps one estimate of its drive to FREF_DLY delay for leads of either sign, because that delay is 2 to 4 ps shorter when FREF_DLY rises while CK is high. A test with a single estimate landed up to 3.8 ps from its target.

## 2 Figures

The table below defines the figures. Times are taken at half the supply.

| Figure | Definition |
|---|---|
| counter_stop_delay_ps | gate delay, CK rise to CK_TDC, at the largest lead of the table |
| counter_boundary_ps | midway between the largest skipped lead and the smallest passed lead |
| counter_aperture_ps | midway between the largest lead with EARLY 0 and the smallest with EARLY 1, over the tests without a retiming slip |
| counter_setup_ps | smallest time over the sweep from the last J edge (any tap) to the CKR rise |
| counter_hold_ps | smallest time over the sweep from the CKR rise to the next J edge |
| counter_margin_fraction | the smaller of setup and hold over every test of the sweep, over the CKFB period |
| counter_slope_min, counter_slope_max | smallest and largest slope of the TDC interval (lead of the passed CK rise plus gate delay) against that lead, between tests that pass the same CK rise, each paired with the nearest later test at least 10 ps away, leaving out every test within 5 ps of the boundary |
| counter_divider_delay_ps | tank rise to IP rise plus IP rise to CKFB rise, mean |
| counter_retime_ps | largest delay from the CK fall to the CKR rise, over the tests without a slip |
| counter_retime_slips | tests whose CKR rose a whole CK period or more after the first CK fall after FREF_DLY |
| counter_retime_misses | tests in which CKR did not rise at all |
| counter_gate_points | points of the gate-delay table |

A test without a CKR rise has not sampled COUNT, so its setup and hold are recorded as zero and the margin fraction reads zero. The COUNT delay (first CK fall after FREF_DLY to COUNT) and the EARLY delay (FREF_DLY rise to EARLY) are kept in the table for the behavioural counter. Both are taken over the tests without a slip.

## 3 Results

The sweep was run at tt (band 23, FINE 130) and at slow (band 25, FINE 87), in run/counter/path-tt and run/counter/path-slow, and at fast with the band and FINE code that the oscillator decks chose for FCW 25.125 (band 21, FINE 90, run/counter/fast). The figures are given below.

| Figure | tt | slow | fast |
|---|---|---|---|
| tank frequency (GHz) | 6.2962 | 6.2771 | 6.2789 |
| counter_stop_delay_ps | 66.1 | 91.5 | 50.1 |
| counter_boundary_ps | -14.7 | -15.2 | -12.6 |
| counter_aperture_ps | -9.4 | -7.1 | -12.6 |
| counter_setup_ps | 119.4 | 94.0 | 131.0 |
| counter_hold_ps | 129.9 | 125.1 | 137.5 |
| counter_margin_fraction | 0.376 | 0.295 | 0.411 |
| counter_divider_delay_ps | 244.2 | 305.3 | 198.2 |
| counter_retime_ps | 123.5 | 179.3 | 89.4 |
| counter_retime_slips | 1 | 1 | 1 |
| counter_retime_misses | 0 | 0 | 0 |
| COUNT delay (ps) | 251.6 | 344.5 | 182.7 |
| EARLY delay (ps) | 442.1 | 542.7 | 360.0 |
| CPU (s) | 203 | 211 | 210 |

At fast the tests at -14.5 and -11.3 ps bracket both the boundary and the aperture, so the two read the same.

The tt and slow codes were taken from earlier settling runs and are not exactly the preset. At tt they put the tank 15 MHz above the target of 6.28125 GHz. The full sweep at tt (run/counter/sweep-tt) chose band 23 and FINE 85 by the oscillator decks and gave 66.4 ps of stop delay, a boundary of -16.0 ps, an aperture of -7.9 ps, 120.0 ps of setup and 130.3 ps of hold (margin 0.377). Each figure lies within the bracket resolution or within 0.6 ps of the run at FINE 130. The 3.5 GHz deck of the same sweep read a stop delay of 90.4 ps with its bench clock of kit inverters, 24.1 ps more than the lead sweep, and every one of its flags was 1.

The sweep at slow is listed below. The TDC interval is the lead plus the gate delay of a passed test.

| Lead (ps) | Passed | EARLY | Lead of the passed rise (ps) | Gate delay (ps) | CK fall to CKR (ps) | Setup (ps) | Hold (ps) |
|---|---|---|---|---|---|---|---|
| -144.9 | no | 1 | 174.1 | 98.6 | 491.3 | 191.2 | 191.2 |
| -96.8 | no | 0 | 222.4 | 98.9 | 179.3 | 137.3 | 219.7 |
| -20.0 | no | 0 | 299.2 | 94.0 | 169.5 | 135.6 | 191.2 |
| -16.6 | no | 0 | 302.8 | 91.5 | 171.9 | 191.3 | 191.6 |
| -13.8 | yes | 0 | -13.8 | 181.2 | 172.1 | 94.0 | 128.8 |
| -9.9 | yes | 0 | -9.9 | 158.6 | 169.4 | 127.9 | 204.1 |
| -4.3 | yes | 1 | -4.3 | 143.4 | 172.5 | 128.0 | 127.9 |
| -1.3 | yes | 1 | -1.3 | 138.0 | 175.0 | 193.9 | 188.2 |
| 3.2 | yes | 1 | 3.2 | 131.4 | 170.8 | 116.0 | 189.7 |
| 20.8 | yes | 1 | 20.8 | 114.2 | 170.1 | 188.8 | 219.7 |
| 65.2 | yes | 1 | 65.2 | 101.8 | 175.0 | 129.8 | 125.1 |
| 141.4 | yes | 1 | 141.4 | 99.6 | 170.3 | 128.2 | 182.2 |

The sweep shows both faults that the design review of the architecture lists in its section 5 (Review of the Loop Model and the Sign-off Time). The gate delay falls from 181.2 ps at a lead of -13.8 ps to 131.4 ps at +3.2 ps, so the TDC interval falls from 167.4 to 134.6 ps while the lead grows, and the detector's slope is reversed next to the boundary (R4-3). At tt the interval falls from 146.6 to 95.2 ps over the same range, and at fast from 112.3 ps at -11.3 ps to 70.5 ps at +3.7 ps. At slow CKR rises 169 to 179 ps after the CK fall, which is 10 to 20 ps after the next CK rise (R4-4). The J taps switch 139 to 238 ps after a CK rise at slow, so CKR still samples a settled state, the one that the earlier rise set, and the smallest margin over the sweep is 29.5% of the period. Whether that state is the one that the logic expects is the question of R4-4, which this sweep does not decide.

The minima are taken at the states that the tests visit. With 5 periods between tests the Johnson state moves by five states a test, so the twelve tests visit twelve of the sixteen states. The bound over every state follows from the spread of the tap delays in the same run (CK rise to a J edge, 95 to 164 ps at tt and 139 to 239 ps at slow) and from the CKR times of the tests. It is about 115 ps of setup and 131 ps of hold at tt, and about 90 ps of setup and 119 ps of hold at slow, or 28% of the period. These bounds were computed by hand from the waveforms and are not printed by the characterisation.

## 4 Settings

The time step was checked against a 2 ps step at both corners, in run/counter/step2-tt and run/counter/step2-slow. The moves of the figures are given in the table below, 3 ps less 2 ps.

| Figure | Allowed move | tt | slow |
|---|---|---|---|
| counter_stop_delay_ps | 0.5 ps | +0.16 ps | +0.40 ps |
| counter_boundary_ps | 0.5 ps | -0.16 ps | -0.27 ps |
| counter_setup_ps | 0.5 ps | +0.13 ps | +0.17 ps |
| counter_hold_ps | 0.5 ps | +0.07 ps | +0.05 ps |
| counter_divider_delay_ps | 0.5 ps | +0.06 ps | +0.08 ps |
| counter_aperture_ps | 0.5 ps | +2.36 ps | -3.11 ps |
| CPU (s) | | 203 against 277 | 211 against 278 |

The aperture moves more than allowed, but not because of the step. The pacer places each lead from the delay it measured in the previous test, so the two runs placed their tests up to 1.8 ps apart, and the aperture is the middle of a bracket 3.6 to 5.7 ps wide. The brackets of the two runs overlap (-11.2 to -7.6 ps against -13.4 to -10.1 ps at tt, -10.0 to -4.3 ps against -6.3 to -1.8 ps at slow), so both steps agree on where EARLY flips, to the resolution of the grid. The step is kept at 3 ps. An aperture that must hold to 0.5 ps needs more tests between -14 and 0 ps.

## 5 Sixteen Tests and the Detector Slope

The slope is taken over at least 10 ps because the 3 ps step reads the gate delay to about 0.4 ps either way. Over the eleven skipped tests of run/counter/gate-tt, whose delay should not depend on the lead, it spread from 209.31 to 210.03 ps, which would move a slope over 3 ps by up to 0.25 and one over 10 ps by up to 0.07.

The sweep with sixteen tests was run on the schematic at the codes of section 3 (run/counter/path16-tt, path16-slow and path16-fast), before `counter_retime` was changed as the note on the COUNT margin over the lead sweep describes. The figures are given below.

| Figure | tt | slow | fast |
|---|---|---|---|
| counter_stop_delay_ps | 69.2 | 91.3 | 51.8 |
| counter_boundary_ps | -17.9 | -13.6 | -14.2 |
| counter_aperture_ps | -12.5 | -1.0 | -14.2 |
| counter_slope_min | -1.47 | -0.36 | -0.84 |
| counter_slope_max | 0.99 | 0.99 | 1.00 |
| counter_setup_ps | 119.4 | 85.1 | 132.0 |
| counter_hold_ps | 130.2 | 126.1 | 137.4 |
| counter_margin_fraction | 0.376 | 0.267 | 0.414 |
| CPU (s) | 258 | 233 | 264 |

The slope row reads the fault of R4-3 at every corner, because the interval falls as the lead grows just above the boundary. The margins now cover all sixteen states. At slow the setup side is 41 ps shorter than the hold side, so the CKR edge lies early in the J data window.

