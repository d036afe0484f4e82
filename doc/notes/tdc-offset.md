# TDC Offset and the Counter Stop Gate

## 1 Requirement

CK_TDC reaches the TDC through the stop gate of the counter, so the loop places the CKFB edge t_off - t_gate + 8.5 LSB after FREF_DLY when the TDC sits at mid-scale (see the note on the TDC offset and stop path of the logic). That distance must stay above half a DTC step plus the stop gate's slow-down region of about 10 ps at every corner, so t_off must contain the gate delay and follow it over the corners. The behavioural TDC of the logic uses 35 ps at tt.

## 2 Failure

With identical capture gates on START and STOP, t_off was 14.1 ps at tt in a single conversion (run/tdc/explore/est-nooffset-tt). With a 35 ps gate the CKFB edge then sits 11.6 ps after FREF_DLY at mid-scale. That is just above half a DTC step at tt, but a gate that slows at the slow corner like the line inverters (to about 50 ps) and a DTC step of up to 30 ps would leave no margin there. The slow case is an estimate and was not simulated without the fix. The stop gate as built takes 65.8 ps at tt and 96.2 ps at slow on the clock path (run/tdc/replica/gate-ip-tt, gate-ip-slow), well above the 35 ps assumed here.

## 3 Fix

A gate load of 3 um by 0.26 um of each type (MOFFSETN, MOFFSETP) on S[0] delayed START behind the START capture gate. The sweep of benches/tdc.cir gave t_off = 41.9 ps at tt (run/tdc/tdc-tt). Single conversions gave 41.0 ps at slow and 28.8 ps at fast for the equal crossings of the two lines (run/tdc/explore/est4-slow, est4-fast), which read about 7 ps lower than the sweep at tt.

This offset did not follow the stop gate. It left the CK edge 0.7 ps after FREF_DLY in the settling run and 3.2 ps in the ten-cycle run at tt, and neither locked. START now passes a copy of the stop gate, and the gate load is narrowed to 1.8 um, as described in the note on the TDC offset from a copy of the counter stop gate.
