# Logic G Calibration near Integer FCW

## 1 Design

The sign-sign LMS correlates the sign of the phase error with the sign of 0.5 - PHR_F. When FCW_F lies within 1/32 of an integer, the PHR_F pattern moves so slowly that the loop follows it, and the correlation no longer sees a G error. In that band the logic updates G once per PHR_F wrap instead. At the wrap the DTC code jumps by about G while the expected count moves by one, so with an exact G the phase error is continuous. A G that is too large makes the error step down, and a G that is too small makes it step up. The update uses the coarse step of 2^-5 because wraps come at most once in 32 cycles. At FCW_F = 0 the code never moves and G is frozen.

## 2 Failure

Two other rules were run in copies of the logic on the near_integer_drift case of the closed-loop testbench. The case runs at FCW 25.0025 from an exact G in the tracking gear, and the DTC step drifts by 10 % (12 ps to 13.2 ps) over 50,000 reference cycles. The results are listed below. The first two rows come from run/logic/experiments (one changed line each, kept as .diff files), the last from run/logic/sim/arlinq_loop_tb.log.

| Rule within 1/32 of an integer | G at the end | Worst G error | Result |
|---|---|---|---|
| freeze G | 26.664 (+10.0 %) | 10.0 % | lock lost, true phase error -0.096 UI, failed |
| ordinary correlation | 1.781 (-92.7 %) | 96 % | lock lost, failed |
| update at each PHR_F wrap | 24.383 (+0.59 %) | 0.94 % | locked, passed |

## 3 Fix

The wrap update is the rule in the logic. The testbench case requires lock at the end and a G error of at most 2 % from cycle 2,000 onwards.
