# Settling Run Model Agreement

## 1 Design

The settling bench runs the sampled model (arlinq/model) from the start of its own closed-loop run and compares the two phase trajectories. The model is built from the settling fit of the same run, so nothing comes from the blocks bench or from a stored value. The table below lists where each part of the model comes from.

| Model part | Source in the settling fit |
|---|---|
| DCO | straight line of the behavioural DCO (F_BAND0, F_BAND_STEP and K_FINE as Icarus received them, at 12 digits), written as a band table at FINE 0 and 255 and a two-point fine table |
| divider delay | DIV_DELAY_PS |
| DTC | delay of every code the loop can use, from the DTC decks (section 2), and the fitted line elsewhere |
| TDC | the 16 thresholds from the coarse and fine TDC sweeps |
| stop gate | the gate-delay table of the counter fit, followed at each cycle's lead, with the fitted boundary and aperture (note on the loop model's stop-gate table) |
| logic | LoopLogic with FCW, BAND, FINE, G, GEAR, DCO_NORM, TDC_NORM and START_CYCLES as the run's logic got them |

Each TDC threshold lies midway between the longest interval read below its level and the shortest read at or above it. Levels that the sweep steps over share one bracket and are spread evenly across it (`fit.tdc_thresholds`).

The model's phase is the CKFB phase at each FREF rise against the accumulated FCW, with the sign of the run's edge error (positive while the DCO lags). It is not quantised by the TDC. Both trajectories are taken less their own mean over the final 64 cycles, as `settling()` does for the run.

The model's logic starts from reset and clocks START_CYCLES times before the clock that aligns, as the run's logic does after rst_n, so cycle k of the model is the k-th running cycle of the run. Up to that clock the DCO runs at its preset, so the first phase error falls by half a UI for each CKV cycle added to the start phase. The start phase is set from the miss of four tries in turn, and then 81 starts within 0.01 UI either way of the last are run and the one whose first error is nearest the run's is kept. An exact match is not always possible because the final mean, the reference, moves by up to a few tenths of a TDC LSB with the start as the loop settles into one of several quantised limit cycles. The remaining miss is printed.

The window runs from the first running cycle to 16 cycles past the first cycle of the final in-window run (`lock_index` of `settling()`). The bench prints the figures below.

| Figure | Meaning |
|---|---|
| agreement_pct | largest model-against-run difference over the window, in % of the run's first phase error |
| agreement_floor_pct | one TDC LSB in UI, in % of the run's first phase error |
| agreement_cycles | cycles compared |
| agreement_start_phase | model DCO phase at its first logic clock, CKV cycles |
| agreement_start_miss_ui | model's first phase error less the run's |

A run without a final in-window run prints NaN for the two percentages. The agreement fails with an error when the run's logic set a DTC code that the fit did not convert.

## 2 DTC Codes

The DTC deck still converts codes 0, 20 and 39, and the line, G and the presets come from these alone. G then gives the codes that the loop can use at FCW 25.125, round((1 - PHR_F) G) + D_OFFSET over the eight values of PHR_F, with one code either side (`fit.dtc_codes`). A second deck (fit/dtc-codes) converts those not yet converted, one a reference edge in rising order, with the code stepped at each FREF fall. The cycles bench calls the same phase path without the second deck and without the thresholds, so its decks are unchanged.

The DTC decks were run alone at each corner with the header and cell netlist of the sign-off run (run/h-agree/dtc/CORNER). The first deck's waveform file is byte for byte that of the sign-off run at every corner, so settle_dtc_t0_ps, settle_dtc_step_ps, settle_dtc_inl_steps, settle_g and the presets are unchanged. The table below gives the fit and the new deck.

| Figure | tt | slow | fast |
|---|---|---|---|
| settle_dtc_t0_ps, before and after | 451.072 | 634.512 | 331.555 |
| settle_dtc_step_ps, before and after | 34.3685 | 48.3110 | 24.5082 |
| settle_dtc_inl_steps, before and after | 0.0224 | 0.0140 | 0.0222 |
| codes converted by the second deck | 1 to 11 | 1 to 9 | 2 to 15 |
| largest distance of a converted code from the line (steps) | 0.039 | 0.054 | 0.046 |
| first deck, CPU (s) | 144 | 127 | 179 |
| second deck, CPU (s) | 418 | 326 | 718 |

The load average was 1.6 to 2.6 on eight cores during these runs. The second deck adds 5 to 12 CPU minutes to a bench that already takes about 75 at each corner. It runs after the first deck in the DTC thread, which then takes 560 to 900 s, so at fast it may become the longest thread of the fit.

The codes of the second deck read 0.5 to 2 ps shorter than the run's own FREF to FREF_DLY delays for the same codes, whose code sequence steps down by G/8 each cycle. The model's agreement moves by at most 0.25 percentage points between the converted delays and the line, so this is of no consequence here.

## 3 Figures

The agreement was computed from the loop records of the last sign-off run (run/h-agree/ci-CORNER), with the fit rebuilt from the waveform files in its fit folder and the new DTC codes from run/h-agree/dtc/CORNER. The rebuilt fitted figures match those that run printed within 4e-6. That run used the RTL before the G_BLOCK change, so the model was run with the matching LoopLogic. Fed the run's own TDC, count and EARLY readings, that logic reproduces every row of the run's cycle record at all three corners. The whole settling bench was not run. The table below gives the figures.

| Figure | tt | slow | fast |
|---|---|---|---|
| settle_start_lead_ui | 0.1467 | 0.1192 | 0.1352 |
| lock_time_ns | 152 | 160 | 248 |
| agreement_pct | 11.0 | 12.7 | 40.4 |
| agreement_floor_pct | 8.6 | 14.3 | 6.9 |
| agreement_cycles | 36 | 37 | 48 |
| agreement_start_miss_ui | 0.00004 | -0.00026 | -0.00004 |

The row (at most 20 %) is met at tt and slow and missed at fast.

The sign-off run of commit 991dede, the first with the block-summed G update in the logic, ran the whole settling bench with this code at every corner (folders settle/CORNER of that run). The table below gives its figures.

| Figure | tt | slow | fast |
|---|---|---|---|
| settle_start_lead_ui | 0.1470 | 0.1196 | 0.1363 |
| lock_time_ns | 152 | 144 | 240 |
| agreement_pct | 10.9 | 13.4 | 37.0 |
| agreement_floor_pct | 8.6 | 14.3 | 6.8 |
| agreement_cycles | 36 | 35 | 47 |
| settle_fit_cpu_seconds | 1583 | 1429 | 1789 |

## 4 Failure at Fast

The miss at fast comes from the stop gate. The model holds the stop delay at its value at the lock lead (52.8 ps at fast). From a lead of 0.135 UI the run starts with the watched CKFB rise within about 15 ps of FREF_DLY, where the transistor gate is slow, and the run's delay from that rise to STOP was 50 to 131 ps over the first 20 cycles. The run's TDC then read up to 14 levels from one cycle to the next while the phase error from the edges stayed near -0.135 UI, and its logic corrected the phase more slowly than the model's.

Each model part was swapped in turn, with the start matched again each time. The table below gives agreement_pct.

| Model | tt | slow | fast |
|---|---|---|---|
| as built | 11.0 | 12.7 | 40.4 |
| stop delay from the gate table at each cycle's lead | 2.7 | 1.7 | 26.3 |
| DTC on the fitted line | 11.0 | 13.0 | 40.2 |
| TDC from offset and LSB alone | 10.5 | 13.3 | 40.9 |
| DCO on the chord of the fine sweep | 12.3 | 14.7 | 43.3 |
| first error 0.01 UI smaller | 7.5 | 9.1 | 36.1 |
| first error 0.01 UI larger | 14.0 | 18.1 | 44.8 |
| the run's own stop delay of each cycle | 2.1 | 3.2 | 1.2 |
| the run's own DTC delay of each cycle | 10.2 | 12.2 | 40.6 |

The DCO, DTC, TDC and start change the figure by a few points at most. The stop delay accounts for nearly all of it at every corner. With the gate table followed at each lead, fast still reads 26 %, because at leads below about 10 ps the run's stop delay exceeds the table by up to 40 ps. The lead implied by the run's stop delay on the table is shorter than the true lead by the distance from the FREF_DLY crossing to the next ngspice time point (0.1 to 6 ps, time steps of about 6 ps), so the co-simulated counter takes FREF_DLY at the time point after the crossing. On a table that falls by 3 to 9 ps per ps of lead, this adds tens of picoseconds (run/h-agree/seen-fast.txt, gate-fast.txt). At tt and slow the watched rise leaves the steep part of the table within three cycles, so the effect is smaller. The swap and timing tables are kept in run/h-agree (swap-CORNER.txt, seen-CORNER.txt, gate-CORNER.txt).

Nothing was tuned. The model's stop gate would need the lead dependence, and the settling run's counter the exact crossing time of FREF_DLY, for the row to pass at fast.
