# Logic TDC Offset and Stop Path

## 1 Design

The TDC measures from FREF_DLY to CK_TDC, and CK_TDC is the CKFB edge delayed by the stop gate of the counter. With the TDC at mid-scale the loop places the CKFB edge t_off - t_gate + 8.5 LSB after FREF_DLY, where t_off is the TDC offset and t_gate the stop-gate delay. This distance must exceed half a DTC step with margin, because the rounding of the DTC code moves FREF_DLY by up to half a step from one reference cycle to the next.

## 2 Failure

The first closed-loop run at typical (FCW 25.125, tracking gear, lead 0.15 UI) locked after 0.68 us and dropped lock within 150 cycles. Once in every PHR_F period the TDC read full scale with EARLY low, so the phase error read -0.085 UI while the true error stayed near -0.005 UI (run/logic/sim/all-1.log, trace in run/logic/sim/track-trace.log).

## 3 Cause

The behavioural TDC had an offset of 5 ps against a gate delay of 35 ps, which left the CKFB edge only 4 ps after FREF_DLY at mid-scale. At PHR_F = 0 the DTC code rounds up by 0.47 of a code (5.6 ps). FREF_DLY then arrived after the CKFB edge, the gate passed the following edge, and the reading became a lead.

## 4 Fix

The typical TDC offset is now 35 ps, equal to the gate delay, so the CKFB edge sits 34 ps after FREF_DLY at mid-scale. The transistor TDC and counter must keep the same relation: the TDC offset covers the whole stop path. In the settling run that path also holds the d_cosim output delay and the bridge on CK_TDC. With the fix every closed-loop case of the testbench passes (make logic-sim, run/logic/sim/arlinq_loop_tb.log).
