# DCO Testbench Operating Point After Transients

## 1 Failure

The DCO testbench first took its start-up gain after the 68 transient runs. The operating point found there put TANKP and TANKN at -0.92 V with the coil centre tap at 1.2 V, and gm of the core device at zero, so the gain came out as -5e-10 (run/dco/r01-tt, node voltages from the rerun in run/dco/dbg/out6). The same operating point taken in a fresh deck gave the tank at 1.195 V and a gain of 3.22 at typical (run/dco/dbg/out5).

## 2 Fix

The testbench takes the operating point and the AC sweep before the first transient, at the deck's own codes (band 0, FINE 0). The transients in the loop start from their own operating points. Band 16 at FINE 0, run 32 of the typical sweep, gave 6.16815 GHz, and the same transient in a fresh deck gave 6.16815 GHz as well (run/dco/r05-tt, run/dco/dbg/fresh16).
