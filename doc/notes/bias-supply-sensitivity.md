# Bias Supply Sensitivity

## 1 Design

The bias core is a beta multiplier with K = 4. The degenerated device (Mdegen) carries an NMOS cascode (Mcascode) whose gate is set by a narrow, long diode (Mcascode_diode) fed with a quarter of the unit current. The cascode holds the drain of Mdegen at about 0.23 V at tt while VDD moves.

## 2 Failure

The first core had no cascode, so the drain of Mdegen followed VDD one to one. IB rose from 47.7 uA to 50.3 uA between 1.14 V and 1.26 V, about 440 ppm/mV, at every corner. Doubling every channel length to 4 um only brought it to 380 ppm/mV at tt.

The cause is the output conductance of the kit NMOS, which stays high even at l = 2 um. A 16u/2u NMOS at a gate voltage of 0.4 V gains 2.6 % of drain current for 0.1 V more drain voltage, against 0.4 % for a 32u/2u PMOS. The loop multiplies a mirror ratio error by 1/(1 - 1/sqrt(K)), which is 2 at K = 4.

## 3 Fix

The cascode removes the NMOS term and leaves the PMOS mirrors as the main contributor. The table below compares the cores.

| Core | tt (ppm/mV) | slow (ppm/mV) | fast (ppm/mV) |
|---|---|---|---|
| no cascode, l = 2 um | 437 | 426 | 440 |
| no cascode, l = 4 um | 378 | 530 | 380 |
| NMOS cascode (as built) | 125 | 131 | 127 |

The sensitivity is the change of IB from 1.14 V to 1.26 V, divided by 120 mV and by IB at 1.20 V. The first two rows come from exploratory decks outside the project (run/bias/char/sweep, with the device data in run/bias/char/gds), the last from the bias testbench (run/bias/bias-tt, bias-slow and bias-fast).
