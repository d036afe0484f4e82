# Repeated Time Point in ngspice Waveform Files

## 1 Failure

The clock-path fit deck of the settling run failed at tt and fast with "time does not increase" when run on the new TDC. Its waveform file held one time point written twice (6.75 ns at fast, run/tdc/replica/gate-ip-fast), with values equal to about 1e-13 V.

## 2 Cause

ngspice can write an accepted point twice at a breakpoint. The waveform reader refused any time step that is not positive, as it must for a garbled file.

## 3 Fix

The reader drops the second of two rows that share a time point and agree to rounding (relative 1e-6, absolute 1e-9). A repeated time with different values, or a time that falls, is still refused. The clock-path deck also ends between source edges, because a run that ended on a FREF_DLY edge stopped with a time step too small at slow.
