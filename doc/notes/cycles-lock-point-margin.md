# Ten-Cycle Run Lock Point Against FREF_DLY

## 1 Failure

The ten-cycle run at typical (run/cycles/cycles-tt, schematic transistors) started with the DCO 0.12 UI late and corrected it in the right direction. As the error fell, the TDC reading stopped following it. Over the last three cycles the logic read a lag of 0.06 to 0.12 UI while the reference and CKFB edges gave 0.00 to 0.03 UI. At the tenth reference edge the logic read a full-scale TDC with EARLY high and raised the fine code, although the CKFB edge had risen 4 ps before FREF_DLY.

The table below gives the measured stop path of every cycle, taken from the CKFB edge to the CK_TDC edge that passed it.

| Reference edge | FREF_DLY to CKFB (ps) | CKFB to CK_TDC (ps) | TDC reading | Logic error (UI) | Edge error (UI) |
|---|---|---|---|---|---|
| 4 | 43.3 | 68.5 | 16 | 0.100 | 0.123 |
| 8 | 37.5 | 69.0 | 16 | 0.062 | 0.074 |
| 11 | 16.9 | 78.0 | 14 | 0.060 | 0.033 |
| 12 | 6.6 | 89.1 | 14 | 0.078 | 0.018 |
| 13 | -4.1 | 113.2 | 16 | 0.118 | 0.001 |

## 2 Cause

At this corner the TDC offset is 36.5 ps and the stop gate of the counter takes 65.6 ps (pre-run), so with the TDC at mid-scale (8.5 LSB of 3.8 ps) the loop places the CKFB edge only 3.2 ps after FREF_DLY. The DTC rounding moves FREF_DLY by up to half a step (17 ps at a 34.4 ps step) from cycle to cycle, so the watched edge falls within a few picoseconds of FREF_DLY near lock. There the stop gate slows down as the edge nears FREF_DLY, and it passes an edge that rose just before FREF_DLY as if it came after. The TDC then reads a lag where the DCO leads. Logic TDC Offset and Stop Path, section 4, gives the relation that this breaks: the TDC offset must cover the whole stop path.

## 3 Fix

No fix is made in the ten-cycle run, since the cause lies in the counter's stop gate and the TDC offset. The lock point must lie at least half a DTC step plus the stop gate's slow-down region after FREF_DLY. The TDC offset can be raised to the stop gate delay, or the gate made faster and its delay independent of the edge spacing. The run measures the edge error against the detector's lock point with the pre-run's gate delay, so it is not biased by the slow gate, and it prints the smallest and largest gate delay of the run (cycles_gate_delay_min_ps, cycles_gate_delay_max_ps).

## 4 Status

The TDC now starts through a replica of the stop gate, so its offset follows the gate over the corners. The table below gives the placement terms of the sign-off runs with that TDC (schematic transistors), with the median stop-gate delay of the judged cycles. The lock point is the distance from FREF_DLY to the watched CKFB edge with the TDC at mid-scale.

| Corner | TDC offset (ps) | TDC LSB (ps) | Stop gate (ps) | Lock point (ps) | Half DTC step (ps) | Run |
|---|---|---|---|---|---|---|
| tt | 85.3 | 4.04 | 71.2 | 48.4 | 17.2 | run/cycles/signoff-tt |
| slow | 117.7 | 5.43 | 110.1 | 53.7 | 24.2 | run/cycles/signoff-slow |

The lock point now clears half a DTC step at both corners.
