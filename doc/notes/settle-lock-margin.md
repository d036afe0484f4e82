# Settling Run and the TDC Offset

## 1 Design

In lock the TDC reads about mid-scale, so STOP - START = t_off + 8.5 LSB. STOP follows the CK rise that the counter passed by t_gate, so that CK rise comes t_off + 8.5 LSB - t_gate after FREF_DLY. The DTC code is rounded, and FREF_DLY moves by up to half a DTC step either way from one reference cycle to the next, while the logic takes the rounding out of the phase error. The distance t_off + 8.5 LSB - t_gate must therefore exceed half a DTC step with margin, or the stop gate passes the next CK edge in some cycles and the TDC reads full scale with EARLY low, which the logic takes for a lead. The settling run prints the distance as settle_lock_margin_ps.

## 2 Failure

At tt the TDC offset is 34.1 ps with an LSB of 3.77 ps, and the counter's CK to CK_TDC delay is 65.4 ps with FREF_DLY at least 30 ps ahead of CK, so the distance is 0.7 ps against half a step of 17.2 ps (run/settle/settle-tt, fit folder). The settling run started with a lead of 0.147 UI, came within 0.05 UI in 14 cycles and within 0.02 UI in 19, and did not lock in 100 cycles (locked = 0, run/settle/settle-tt).

The DCO did lock in phase. Over the last 64 cycles the phase error taken from the CKFB and FREF edges stayed within 0.009 UI of its mean. The detector did not. In every period of PHR_F (eight reference cycles at FCW 25.125), one or two reference edges found the CK edge already past FREF_DLY, and the TDC read a saturated lead, so the logic's phase error went to -0.054 to -0.071 UI (13 of the last 64 cycles). The loop balanced these readings by settling with the CK edge about 16 ps later than mid-scale, where the other readings gave +0.019 to +0.044 UI. The lock flag needs 64 cycles with no saturated reading, so it never rose.

## 3 Fix

The TDC now passes START through a replica of the counter's stop gate (tdc_replica), so its offset follows the gate delay at every corner. The settling run was repeated in sign-off form (`signoff sim`) with that TDC at tt and slow. The table below lists the figures, all from the schematic DTC and TDC with the behavioural DCO, divider and counter.

| Figure | tt | slow |
|---|---|---|
| TDC offset (ps) | 85.3 | 117.7 |
| TDC LSB (ps) | 4.04 | 5.43 |
| counter CK to CK_TDC (ps) | 67.0 | 107.5 |
| half a DTC step (ps) | 17.2 | 24.2 |
| settle_lock_margin_ps | 52.6 | 56.4 |
| start lead (UI) | 0.105 | 0.098 |
| lock time (ns) | 80 | 80 |
| final phase error (UI) | 0.0098 | 0.0162 |
| logic cycles run | 74 | 74 |
| locked | 1 | 0 |
| run folder | run/settle/signoff-tt | run/settle/signoff-slow |

At both corners the margin now exceeds half a DTC step by more than 28 ps. The only saturated readings were those of the first three cycles at tt, and the phase error stayed within 0.05 UI for the last 64 cycles. The slow run reads locked = 0 only because the DCO started 0.098 UI ahead, below the 0.1 UI that a run must start from (note on the settling run's start lead).

An explore-only wrapper that put two sg13g2_buf_2 cells in front of the TDC's START read full scale for STOP up to 12 ps after START (run/settle/explore/replica2), where the coarse TDC sweep of the fit had expected an empty reading. The fit therefore takes the span from the last empty reading and the first full reading above it, and fits only the readings between the two. The TDC with tdc_replica reads empty there.
