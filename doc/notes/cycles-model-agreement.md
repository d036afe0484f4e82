# Ten-Cycle Run: Agreement with the Rows' Model

## 1 Design

The ten-cycle run characterises the DCO with its divider load, the counter at the preset codes, the DTC and the TDC as the settling run does, and builds the rows' model from those tables. The model's logic gets the run's presets with START_CYCLES 3 and LOCK_CYCLES 64, as the RTL runs them. Its start is matched to the run's first edge error, and it runs 200 cycles, so that its final mean, the zero of its phase, is its lock point. The two figures below are printed for the record, and no row reads them.

| Figure | Meaning |
|---|---|
| cycles_agreement_pct | Largest difference of the model's phase error from the run's edge error over the ten judged cycles, in % of the run's first error |
| cycles_agreement_floor_pct | One TDC LSB in % of the run's first error |
| cycles_agreement_start_miss_ui | Model's first error less the run's |

A model whose first error misses the run's by more than one TDC LSB leaves the figures NaN with a note, and the model's trajectory is written beside the run's in cycles_agreement.txt.

## 2 Result at tt

The run at tt (run/cycles/tt-new), made with a shorter start schedule that was not kept (note on the ten-cycle run start clocks), read 38.6 % against a floor of 9.0 %. The run's error fell from 0.138 UI to 0.061 UI over the ten cycles, and the model's only to 0.114 UI. The same placement run on the kept schedule read 38.9 % (run/cycles/tt-old-schedule).

## 3 Cause

At the preset code of that run (band 23, FINE 112) the model's DCO runs 1.04 MHz below the target, from the fine runs of the DCO table. The transistor DCO of the loop deck ran 0.11 to 0.18 MHz above the target before the aligning clock and 0.65 MHz above it in the loop. The model therefore lags by a further 0.005 to 0.007 UI every cycle. The DCO table measures the tank 1 to 3 ns after its start, before the slow bias nodes have returned (note on the warm start of the DCO), while the loop deck starts warm.

The figure was computed again with the model's fine frequencies moved so that it met the target at the preset (12.9 %), ran 0.175 MHz above it (9.7 %) and 0.65 MHz above it (1.9 %). This was a diagnosis only, and the bench uses the table as it stands.

## 4 Numerical Check

The model's length was checked against the 3 % rule. At 200, 300 and 400 cycles the figure read 38.6 %, 39.6 % and 39.4 %. The largest move, 1.0 point, is below a quarter of a TDC LSB (2.25 points), and above 3 % of the settling run's 20 % limit (0.6 points). The move comes from the start matching, whose miss went from -0.00036 UI to 0.00024 UI and -0.00006 UI.

## 5 Sign-off Run

In the sign-off run of commit abaeca3, on the kept start schedule, the figure read 41.6 %, 4.1 % and 90.8 % at tt, slow and fast, against floors of 9.0 %, 12.0 % and 7.0 %. The cause was traced at tt only, in the run above.
