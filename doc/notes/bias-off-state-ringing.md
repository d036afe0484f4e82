# Bias Testbench Off-State Ringing

## 1 Testbench

The bias testbench disables the cell for 3 us and measures IB while EN is low. The cell then pulls IB to VSS through Moff_ib, and the oscillator tail diode at the other end is cut off.

## 2 Failure

With trap integration the current in the IB ammeter alternated from one time point to the next, 6.9 uA peak to peak, for the whole disabled window (run/bias/char/wave/trap). The node is held by a low-resistance switch and a diode carrying no current, and trap does not damp that pole. The average off current read 0.47 pA instead of about 1 fA.

## 3 Fix

The bias testbench uses Gear integration. The ringing is gone and the enabled figures are unchanged to four digits (run/bias/char/wave/gear). The testbench does not measure frequency, so trap is not needed there.
