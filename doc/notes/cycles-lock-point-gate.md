# Ten-Cycle Run Zero of the Phase Error

## 1 Failure

The sign-off run at slow (run/cycles/signoff-slow, schematic transistors) printed locked = 0 with no count error. The bench read a lag of 0.13 UI falling to 0.07 UI over the ten cycles, while the logic read 0.04 UI falling to -0.02 UI. At the last edge the logic lowered the fine code, and the bench judged that correction wrong.

## 2 Cause

The bench places the zero of its edge phase error where the detector reads mid-scale, and it took the stop-gate delay for that from the pre-run. The pre-run sees one reference edge at an arbitrary distance from a CKFB edge, and at slow it gave 129 ps. In the loop the watched edge sat 43 to 88 ps after FREF_DLY, where the gate took 107 to 113 ps. The bench zero therefore lay 0.06 UI from the detector's own.

## 3 Fix

The zero is now taken with the median gate delay of the judged cycles, which is printed as cycles_gate_delay_median_ps. Reading the same slow run again gives the figures below. Only the first three cycles lie outside the 0.05 UI deadband, so only those corrections are judged.

| Figure | Pre-run gate | Median loop gate |
|---|---|---|
| phase_error_start_ui | 0.131 | 0.071 |
| phase_error_end_ui | 0.067 | 0.006 |
| cycles_logic_mismatch_ui | 0.092 | 0.032 |
| cycles_corrections_judged | 10 | 3 |
| correction_ok | 0 | 1 |

The remaining 0.03 UI between bench and logic is a TDC offset about 2 LSB larger in the loop than in the transfer fit, where START and STOP come from bench drivers. The placement still uses the pre-run gate, so at slow the loop started 0.07 UI late in place of the 0.15 UI aimed at.
