# Settling Run and the TDC Offset

## 1 Design

In lock the TDC reads about mid-scale, so STOP - START = t_off + 8.5 LSB. STOP follows the CK rise that the counter passed by t_gate, so that CK rise comes t_off + 8.5 LSB - t_gate after FREF_DLY. The DTC code is rounded, and FREF_DLY moves by up to half a DTC step either way from one reference cycle to the next, while the logic takes the rounding out of the phase error. The distance t_off + 8.5 LSB - t_gate must therefore exceed half a DTC step with margin, or the stop gate passes the next CK edge in some cycles and the TDC reads full scale with EARLY low, which the logic takes for a lead. The settling run prints the distance as settle_lock_margin_ps.

## 2 Failure

At tt the TDC offset is 34.1 ps with an LSB of 3.77 ps, and the counter's CK to CK_TDC delay is 65.4 ps with FREF_DLY at least 30 ps ahead of CK, so the distance is 0.7 ps against half a step of 17.2 ps (run/settle/settle-tt, fit folder). The settling run started with a lead of 0.147 UI, came within 0.05 UI in 14 cycles and within 0.02 UI in 19, and did not lock in 100 cycles (locked = 0, run/settle/settle-tt).

The DCO did lock in phase. Over the last 64 cycles the phase error taken from the CKFB and FREF edges stayed within 0.009 UI of its mean. The detector did not. In every period of PHR_F (eight reference cycles at FCW 25.125), one or two reference edges found the CK edge already past FREF_DLY, and the TDC read a saturated lead, so the logic's phase error went to -0.054 to -0.071 UI (13 of the last 64 cycles). The loop balanced these readings by settling with the CK edge about 16 ps later than mid-scale, where the other readings gave +0.019 to +0.044 UI. The lock flag needs 64 cycles with no saturated reading, so it never rose.

## 3 Fix

The TDC offset must follow the counter's stop delay, as the counter note on the stop gate also states, for example through a replica of the stop gate on START. Neither cell is changed here. To check that the settling run locks once the distance is large enough, the run was repeated with two sg13g2_buf_2 cells in front of the TDC's START, inside an explore-only wrapper of the cell (run/settle/explore/replica).

RESULT_TABLE
