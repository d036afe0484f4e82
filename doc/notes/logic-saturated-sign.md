# Logic Sign of a Saturated TDC Reading

## 1 Design

The phase detector adds the count error, the centred TDC code scaled to UI and the DTC rounding residue. A TDC reading of 16 is ambiguous: the interval was long either because the DCO lags or because the watched CKFB edge had already passed FREF_DLY, so that the TDC stopped on the next edge. EARLY separates the two cases. A reading of 16 with EARLY high is a lag and stays at +8 codes. A reading of 16 with EARLY low is a lead and is taken as 0, which gives -8 codes. A reading of 0 is always a lead and keeps its sign.

## 2 Failure

Signing both saturated readings by EARLY (0 and 16 alike) was tried first in a copy of the logic. A reading of 0 comes with EARLY high, because FREF_DLY falls in the low half of CKFB just before the edge, so that rule turned a small lead into a lag. The detector then had a second stable point at the lead end of the span. The results of the closed-loop testbench with that rule are listed below (run/logic/experiments, loop_zero_signed_by_early.diff and zero-signed-by-early.log).

| Case | Result with both readings signed by EARLY |
|---|---|
| g_low_lead_0p20 | lock after 18.4 us with G 10.3 % low at lock, lock lost again, failed |
| the other eleven cases | passed |

## 3 Fix

Only a full-scale reading is signed by EARLY, as described in section 1. With this rule all twelve cases pass, and the detector reads the correct sign from -8 to +8 UI once the expected count is aligned.

## 4 Start-up Alignment

The expected count is aligned to the count of the first edge measured with a valid DTC code. The TDC span and the EARLY boundary then decide which CKFB edge becomes the lock target. At typical the lock point lies 0.1 UI before the CKFB rising edge and EARLY changes 0.5 UI before it, so a start lag of more than 0.4 UI is taken as a lead of more than 0.6 UI. The loop then locks one CKFB period earlier. This is a slip, not a false lock: the TDC reads mid-scale and the true phase error is small. The testbench prints the number of slips for every case.
