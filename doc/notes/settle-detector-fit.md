# Settling Run Detector and Fine Slope

## 1 Design

The settling run's behavioural counter stands in for the stop gate and the EARLY flag of the transistor counter. Both are fitted at the corner by sweeping FREF_DLY in lead against a CK rising edge, where the lead is the CK rise less the FREF_DLY rise at the counter pins. The model then takes three things from the sweep:

- a gate-delay table, the delay from the passed CK rise to CK_TDC against the lead of that rise,
- the boundary, the lead below which the gate skips the watched CK rise and passes the next one,
- the aperture, the lead below which EARLY reads 0.

The sweep runs in the clock-path deck (benches/settle_dco.cir) with the DCO, divider, six phase buffers and their lane loads, and the transistor counter. The TDC is reduced to what its STOP port drives, its capture gate and first fast stage, with the STOP wire of the TDC netlist. A lead pacer (benches/settle/arlinq_lead_pacer.sv, an Icarus model under d_cosim) watches CK and FREF_DLY at the counter pins and raises FREF_DLY and START through 50 ohm and kit buffers. A first pulse measures the drive to FREF_DLY delay, and each test measures it again for the next. The pacer settings are listed below.

| Setting | Value |
|---|---|
| first pulse | 3.4 ns, a quarter CK period ahead of a CK rise |
| tests | 10, at leads of -40, -20, -16, -13, -10, -6, -2, 6, 24 and 60 ps, from the ends of the grid inwards |
| spacing | 4 CK periods |
| FREF_DLY high | 2 CK periods |
| time step | 3 ps, trtol 7 (xtrtol, since the bridges would lower it to 1) |
| run length | 17.65 ns |

Every figure is taken by arlinq/fit.py from the waveforms. The watched CK rise of a test is the one nearest FREF_DLY. A test passes when the first CK_TDC rise after FREF_DLY follows the watched rise, and skips when it follows the next one. EARLY is read just before the next test. The boundary and the aperture each lie midway between the two tests on either side, and the fit fails when either flag changes more than once over the sweep. The table holds every test at the lead of the CK rise that it passed, so a skipped test gives a point almost a period out. The fit prints the figures below.

| Figure | Meaning |
|---|---|
| settle_gate_boundary_ps | lead below which the watched CK rise is skipped |
| settle_early_aperture_ps | lead below which EARLY reads 0 |
| settle_gate_points | points of the gate-delay table |
| settle_gate_near_ps | gate delay at the smallest lead of the table |
| settle_gate_delay_ps | gate delay at the largest lead of the table |
| settle_lock_margin_ps | lead of the watched CK rise at which the TDC reads 8.5 levels, from the table |
| settle_fine_slope_mhz | fine-bank slope at the run's FINE preset |
| settle_fine_gain_ratio | that slope over the chord that DCO_NORM holds |
| settle_fine_offset_mhz | DCO model frequency at the preset less the target |
| settle_fine_preset, settle_fine_chord_preset | FINE preset of the run, and the chord's |

The model counter (model/sv/arlinq_counter_model.sv) reads the table from an include file that arlinq/settle.py writes into the loop folder and names in the define ARLINQ_GATE_TABLE. When FREF_DLY rises with CK low, the next CK rise is the watched one and passes. When it rises with CK high, the rise just past is the watched one, and it passes, with its stop edge timed from it, if its lead is at or above the boundary. Otherwise the next rise passes at its own lead. A later rise passes only at or above the boundary too, so with a positive boundary a rise that comes less than that after FREF_DLY is skipped and the one after it passes. EARLY reads 1 at or above the aperture. The model sees FREF_DLY 1 ps late through its adc_bridge, so the leads, the boundary and the aperture are 1 ps shorter in the model, and the deck's own stop path (d_cosim delay, half the bridge ramp and the STOP buffer) is taken out of every delay. Without the define the table holds one point, GATE_DELAY_PS, with boundary and aperture at zero, which is the previous model. The behavioural loop testbench and the models testbench print the same output with this model as with the previous one.

## 2 DCO Slope

The fine runs stay at codes 0, 128 and 255. The run's FINE preset is the code nearest the target on the parabola through them, and the behavioural DCO takes the parabola's frequency and slope at that code. The logic's DCO_NORM keeps the chord, so the loop gain is the ratio of the two and is no longer unity by construction. The parabola costs no run. Two runs near the preset would cost two oscillator runs of 28 to 46 s of CPU each, and they would still measure across carries of the binary bank, whose single steps spread from 0.32 to 0.44 MHz at slow (note on the DCO fine-bank LSB). The parabola gives the mean slope around the preset, which is what the loop sees while it dithers over several codes.

The table below gives the chord and the parabola at each corner, computed from the fine runs of run/h-loop/old-settle-CORNER/fit (schematic, read again and not simulated again).

| Corner | Chord (MHz) | Parabola slope at the chord preset (MHz) | Ratio | Parabola less chord at that preset (MHz) |
|---|---|---|---|---|
| tt | 0.4230 | 0.3998 | 0.945 | -2.1 |
| slow | 0.4009 | 0.3838 | 0.957 | -1.6 |
| fast | 0.4363 | 0.4098 | 0.939 | -2.6 |

A run preset from the chord would therefore start 4 to 6 fine codes below the target, a frequency error that the loop would first have to integrate away. That is why the run takes its preset from the curve.

## 3 Results at Slow

The figures below come from the fit of the settling run at slow (run/h-detector/settle-slow/fit/clock, schematic transistors), band 25 and FINE 87 (chord preset 82). The boundary was -12.7 ps and the aperture +0.4 ps. The table below lists the sweep.

| Lead (ps) | Passed | EARLY | Lead of the passed rise (ps) | Gate delay (ps) | TDC interval, lead plus delay (ps) |
|---|---|---|---|---|---|
| -38.7 | no | 0 | 280.5 | 96.9 | |
| -18.0 | no | 0 | 301.2 | 92.6 | |
| -16.4 | no | 0 | 302.9 | 90.9 | |
| -15.1 | no | 0 | 304.2 | 89.7 | |
| -10.4 | yes | 0 | -10.4 | 160.0 | 149.5 |
| -7.8 | yes | 0 | -7.8 | 151.2 | 143.4 |
| -3.8 | yes | 0 | -3.8 | 141.8 | 138.1 |
| 4.5 | yes | 1 | 4.5 | 129.3 | 133.7 |
| 23.9 | yes | 1 | 23.9 | 112.6 | 136.5 |
| 56.0 | yes | 1 | 56.0 | 102.8 | 158.8 |

The interval that the TDC sees falls as the lead grows from the boundary to about +10 ps and rises above that, so at slow the detector has no gain, or the wrong sign, for leads below about +20 ps. The loop settles with the watched edge about 61 ps after FREF_DLY (settle_lock_margin_ps), on the rising side, and the DTC rounding moves it by up to half a step (24 ps) either way. A run started 0.15 UI ahead of that point places the watched edge about 13 ps after FREF_DLY, in the flat part. Skipped tests read EARLY 0 at every lead tried, so a skip is always signed as a lead, as the logic expects.

The whole settling run at slow with this fit locked (run/h-detector/settle-slow, schematic DTC and TDC, behavioural DCO, divider and counter). The table below lists its figures.

| Figure | Value |
|---|---|
| locked | 1 |
| settle_start_lead_ui | 0.119 |
| lock_time_ns | 160 |
| final_phase_error_ui | -0.0031 |
| settle_final_edge_error_ui | 0.0058 |
| settle_detector_mismatch_ui | 0.066 |
| cycles_run | 92 of 110 |
| settle_lock_margin_ps | 61.2 |
| settle_fine_slope_mhz, settle_fine_gain_ratio | 0.3857, 0.962 |
| settle_fine_offset_mhz | 0.15 |
| settle_fit_cpu_seconds | 844 |
| settle_loop_cpu_seconds | 3325 (34.6 s a reference cycle, 96 cycles) |
| cpu_seconds | 4168 |

The logic's phase error lay between -0.11 and -0.02 UI for the first 20 cycles after the start, while the watched edge crossed the flat part of the detector, and stayed within the window from the 21st cycle on. The run still costs 69 CPU minutes against the 50 of the budget, most of it in the loop.

The previous clock-path deck was run again at the codes of the earlier slow fit (BAND 25, FINE 82, run/h-detector/head-slow). The table below compares the figures that both decks give.

| Figure | Previous deck | Lead sweep |
|---|---|---|
| tank frequency (GHz) | 6.27936 at FINE 82 | 6.27714 at FINE 87 |
| settle_div_delay_ps | 298.14 | 304.59 |
| settle_gate_delay_ps | 107.46, mean of three pulses | 102.8 at 56 ps, 96.9 at 280 ps |
| settle_count_delay_ps | 479.14 | 352.92 |
| settle_early_delay_ps | 519.98 | 502.11 |
| CPU (s) | 292 | 317 |

The oscillator deck gave 6.27937 GHz at FINE 82 and 6.28160 GHz at FINE 87 (run/h-detector/osc-slow). The sweep's 3 ps step therefore lowers the tank frequency by 4.4 MHz, the trapezoidal rule's error at 53 steps a tank cycle against 80, while its delays at matched leads moved by less than 0.1 ps. settle_fdco_preset_ghz is now taken from the fine sweep at the preset. The divider delay averages every edge from 1 ns on, and at slow the CKFB period settles from 330 ps to 318 ps only by about 4.3 ns, so a longer run weights the start-up less. The divider delay of the sweep agrees within 0.3 ps with the sine-drive figure of the note on the settling run's CPU time (304.32 ps), which has no start-up. The count and EARLY delays depend on the mix of leads and are read by the logic 4 ns after the reference edge, so they only need to be shorter than that.

## 4 Cycle Limit

The settling run stops LOCK_CYCLES + STOP_MARGIN = 72 cycles after the logic's phase error enters the lock window for good, so the cycle limit must exceed 72 by the slowest pull-in. The pull-in was taken from the behavioural loop testbench (tb/arlinq_loop_tb.sv, tracking gear with alpha 307/4096 and rho 4/4096 from the RTL loop), in a copy in run/h-detector/pullin with extra cases. The cases started in the tracking gear at FCW 24.4, 24.75, 25.125, 25.5 and 25.6, from leads and lags of 0.15, 0.3 and 0.45 UI, with the DCO gain 0.8, 1.0 and 1.25 times the logic's. They ran with the testbench's TDC LSB of 4 ps at DTC steps of 12 ps and 48 ps, and with a 48 ps step and the slow TDC LSB of 5.43 ps. All 270 cases locked. The lock flag rises 64 cycles after the in-window run begins, so the pull-in is the lock cycle less 64. The table below gives the slowest case.

| Start | Slowest lock cycle, 12 ps step | Slowest lock cycle, slow DTC and TDC | Pull-in (cycles) |
|---|---|---|---|
| 0.15 UI lead or lag | 84 | 86 | 22 |
| 0.3 UI lead or lag | 104 | 141 | 77 |
| 0.45 UI lead or lag | 205 | 194 | 141 |

With the 48 ps step and the testbench's 4 ps LSB the TDC spans only 1.33 steps, against 1.8 in the transistor TDC, and a lag of 0.15 UI then took up to 135 cycles, because readings at code 0 kept the lock flag down. Those cases are left out of the table.

The run starts from a lead of 0.15 UI and measured 0.13 to 0.15 UI in earlier runs, so a start error of 0.15 UI of either sign covers it. With a pull-in of 22 cycles the run needs 94 cycles, and CYCLE_LIMIT in arlinq/settle.py is now 110, which leaves 16 cycles for a start up to about 0.2 UI and for the cycles between reset and the first in-window cycle. A run that locks stops on the count, so the limit costs CPU only in a run that does not lock, 10 reference cycles more than before. The fixed limit has since given way to one taken from the rows' model at each corner, with LOCK_CYCLES preset to 16 (note on the settling run CPU time, section 3).

## 5 Cost

The table below gives the CPU time of the clock-path deck at slow, each run alone beside other benches on the same machine.

| Deck | Run length (ns) | Time step (ps) | TDC | CPU (s) | Run folder |
|---|---|---|---|---|---|
| previous, three FREF_DLY pulses | 6.3 | 2 | whole | 292 | run/h-detector/head-slow |
| lead sweep, 12 tests, 3 periods apart | 15.4 | 2 | STOP port | 403 | run/h-detector/det2-slow |
| lead sweep, 12 tests, 3 periods apart | 15.4 | 3 | STOP port | 287 | run/h-detector/det3-slow |
| lead sweep, 10 tests, 4 periods apart, as used | 17.65 | 3 | STOP port | 317 | run/h-detector/final-slow |

The sweep costs 25 s more than the previous deck, about 2 % of the fit. At matched leads the 3 ps step gave the same gate delay as the 2 ps step within 0.1 ps, at -23 ps and at 140 ps (det2-slow against det3-slow). The run in final-slow repeats the fit deck of the settling run at slow and gave the same figures.

## 6 Failures

With tests 3 CK periods apart and FREF_DLY high for 1.6 periods, COUNT and EARLY stopped changing after the third test (run/h-detector/det2-slow). With 4 periods and 2 periods high they changed at every test (run/h-detector/v4-slow), and the pacer now uses that spacing.

The first test after the pacer's delay pulse read EARLY 0 at a lead of +47 ps and +51 ps, and the stop gate skipped at +47 ps, while later tests at similar leads read 1 and passed (run/h-detector/v4-slow, v5-slow). That delay pulse rose with a CK fall, and CKR then stayed high through the next test. The delay pulse now rises a quarter period ahead of a CK rise, and the whole run at slow read every test in order.

At slow CKR rises 153 to 158 ps after the CK fall, at about the next CK rise. On some tests COUNT then read state 15 where 0 was due, one CK edge behind the other tests (run/h-detector/v4-slow). This belongs to the transistor counter and is not modelled. It is listed for the counter's owner.

## 5 Sign-Off Run

The sign-off run of commit 511f674 ran the settling run at every corner with this detector. The figures are given below.

| Figure | tt | slow | fast |
|---|---|---|---|
| locked | 1 | 1 | 1 |
| settle_start_lead_ui | 0.147 | 0.119 | 0.135 |
| lock_time_ns | 152 | 160 | 248 |
| settle_gate_boundary_ps | -17.3 | -12.7 | -14.2 |
| settle_early_aperture_ps | -11.2 | 0.4 | -11.9 |
| settle_fine_slope_mhz | 0.402 | 0.386 | 0.414 |
| Whole bench, CPU (s) | 4591 | 4481 | 5271 |

At fast the logic's phase error swung between +0.08 and -0.09 UI for about 25 cycles before it held the window. The gate-delay table at fast falls from 104.5 ps at a lead of -13.9 ps to 19.3 ps at +5.0 ps, so the TDC interval falls from 90.6 ps to 24.3 ps over that range and rises only beyond it. The detector's slope is therefore reversed next to the boundary, as at slow, which is the likely cause of the hunting. This was read from the run's gate table and cycle record, and no run isolated it.
