# Loop Model Stop-Gate Table

## 1 Design

The analog part of the sampled loop model (arlinq/model/analog.py) takes the counter table's gate-delay table in place of one stop delay. The table holds the CK to CK_TDC delay against the lead of the CK rise that was passed, as `counter.gate_table` builds it, so a skipped test gives a point almost a CKFB period out. The delay is linear between points and held beyond the ends, and a table of one point is the constant delay of the earlier model. The skip boundary and the EARLY aperture come from the same table.

At each FREF_DLY rise the passed rise is the first one whose lead is at or above the boundary. These are, in turn, the rise just past while CK is still high, the next rise and the one after it. The TDC then reads the interval lead + gate(lead) at the passed rise. EARLY is still judged on the rise nearest FREF_DLY against the aperture. The boundary may be positive, as it is when the gate decides before the CK rise and the boundary is the decision's setup time. It must lie below a quarter of the shortest CKFB period that the tables reach, and the intake and the parameters refuse a larger one.

The behavioural counter of the settling run (model/sv/arlinq_counter_model.sv) applies the same rule at either sign of BOUNDARY_PS, and the settling run's cycle limit comes from a model run built from the run's own tables, gate table included (`settle.model_limit`).

## 2 Lock Lead

The loop settles where the TDC reads its centre t_c, the middle of reading 8. The lock lead d therefore solves

d + gate(d) = t_c

and is found by bisection from the boundary to the last table point. Beyond the last point the sum rises one for one, so a root there is exact. The bisection keeps its lower end below t_c and its upper end above, so it ends on a rising crossing, where the detector has the right sign. A table whose sum reaches t_c only below the boundary is refused. The edge error is measured from this lead, and the slope of d + gate(d) at it multiplies the TDC's gain ratio in the loop gain, so the bandwidth row follows the gate's slope near lock.

With a one-point table every row of the model is unchanged. On a uniform table the rows of this model and of the model at commit c9a239b agree to nine decimal places (run/model/constant-gate-compare).

## 3 Spur of the Settling Run

The settling run prints the spur that its own in-lock phase-error pattern implies. Over the last 32 judged cycles of the logic's phase error e, a constant, a straight line and a tone at the fractional offset with its second and third harmonics are fitted by least squares (`spectrum.fitted_tone`). At FCW 25.125 the offset is 15.625 MHz, so the record holds four periods of eight cycles. A harmonic that folds onto DC, onto the fundamental or onto a lower harmonic is left out, and at half the reference only its cosine is kept. The record must hold at least two periods of the fundamental and 16 cycles.

The detector's own error d (stop gate, DTC nonlinearity, TDC steps) enters the loop at the detector. With L the open loop from the detector's error to the DCO phase, the error that the logic reads is e = d / (1 + L), and the output phase is L e = H d. The output tone is therefore |L| times the fitted fundamental of e, and d need not be known. Its level is 20 log10(pi |L| a) dBc at the lane clock, as for the model's spur row. L is taken at the offset with the tracking gains (alpha 307/4096, rho 4/4096), a latency of 1.5 cycles and the run's own loop gain. That gain is the behavioural DCO's slope over the one DCO_NORM assumes, times the TDC LSB that TDC_NORM assumes over the fitted one, times the slope of d + gate(d) at the lock lead of the transistor counter's table. At a gain of one, |L| at 15.625 MHz is 0.0911.

The settling run prints the figures below.

| Figure | Meaning |
|---|---|
| settle_spur_pattern_dbc | spur implied by the run's pattern |
| settle_spur_pattern_ui | fitted fundamental of the run's phase error |
| settle_spur_loop_gain | loop gain at which L is taken |
| settle_spur_open_loop | \|L\| at the offset |
| settle_spur_model_dbc | the same estimator on the rows' model matched to the run's start, over the same cycles and with the same \|L\| |
| settle_spur_model_rows_dbc | the rows' model's own spur at the corner (`loop.spur`) |
| settle_spur_agreement_db | settle_spur_pattern_dbc less settle_spur_model_dbc |

The model figures read NaN when the run has no final in-window run or the model cannot be built, and every spur figure reads NaN at an FCW with no fractional tone.

The estimator was checked on the model itself. The table below compares the model's spectral spur over 8192 cycles with the pattern estimate over 16 windows of 32 cycles of its own phase error in the same run (run/model/spur-estimator).

| Tables | Spectral spur (dBc) | Pattern estimate, median (dBc) | Pattern estimate, range (dBc) |
|---|---|---|---|
| known folder | -58.30 | -58.54 | -61.35 to -57.29 |
| uniform | -65.02 | -63.15 | -68.44 to -63.15 |
| uniform, 4 ps DTC bow | -53.11 | -52.75 | -54.53 to -52.43 |

The medians lie within 2 dB of the spectral spur. A single window moves by a few dB because the loop settles into one of several quantised limit cycles. settle_spur_agreement_db compares the run and the model over the same window, so that spread is common to both only as far as the model follows the run's limit cycle.

## 4 Known Folder

The known blocks folder (tests/cases/model_blocks) now holds a DTC table of codes 0 to 19 and a counter table with a boundary and an aperture of +6 ps. Its gate takes 52 ps, 53 ps at a lead of 12 ps and 55 ps at 8 ps. The model takes the code count from the DTC table. The table below lists the rows of the model on that folder before and after the change (run/model/rows-before, run/model/rows-after).

| Row | Before (42.5 ps gate, boundary -25 ps, 40 codes) | After |
|---|---|---|
| model_lock_lead_ps | 42.5 | 32.69 |
| model_detector_slope | 1 | 0.9931 |
| model_loop_gain | 0.9599 | 0.9533 |
| bandwidth_mhz | 1.826 | 1.814 |
| spur_dbc | -58.12 | -58.30 |
| lock_time_us | 5.45 | 6.02 |
| g_error_pct | 2.32 | 1.69 |
| g_error_fraction_pct | 1.08 | 6.29 |

On the new folder the model's pull-in, which sets the settling run's cycle limit, is 19 cycles both with the gate table and with the delay held constant, so the limit is 62 logic clocks either way (run/model/pull-in).

## 5 Failure Near Integer FCW

On the new folder the model locks at FCW 25.05 with G started 30 % high with G 6.29 % off, against 0.88 % with the boundary at 0 and 0.35 % at -25 ps (run/model/g-error-fraction, the model on made-up tables). With the +6 ps boundary the gear shifts at cycle 532 with G 6.51 % high, against cycle 824 with G 0.94 % high at a boundary of 0. Rises skipped inside the boundary give full-scale readings with EARLY 0, 70 in the 596 cycles up to lock against 57 in 888 cycles at a boundary of 0. These readings are the likely way in which the boundary moves the gear shift, but no run isolated them. This is the early gear shift near integer FCW of the design review (R4-5 and R4-14), and its fix lies in the gear's reversal count, not in the model.
