# Bias Resistor and Temperature

## 1 Design

The core resistor is a series pair: rppd (w = 1 um, l = 3.1 um, about 0.87 kohm) and rsil (w = 0.5 um, l = 72 um, about 1.0 kohm). At a fixed resistance the core current rises with temperature, because the core devices run in moderate inversion. The positive temperature coefficient of rsil (about +3100 ppm/K) cancels part of that rise, and rppd keeps the area small.

## 2 Failure

With rppd alone the current at slow (ss, 1.14 V, 125 C) was 35 % above typical, because the hot rise outweighs the high resistor corner. The table below gives IB from the bias testbench for the rppd-only variant of the final core and for the built cell.

| Resistor | tt (uA) | slow (uA) | fast (uA) | tt at -40 C (uA) | tt at 125 C (uA) |
|---|---|---|---|---|---|
| rppd alone, l = 6.9 um | 49.2 | 66.6 | 41.0 | 33.9 | 79.0 |
| rppd and rsil (as built) | 49.8 | 52.5 | 51.1 | 41.1 | 64.1 |

The rppd-only figures come from run/bias/char/cross/rppd_only, the temperature columns of the built cell from run/bias/char/cross/final, and its corner columns from run/bias/bias-tt, bias-slow and bias-fast.

## 3 Limits

The three corners pair the high resistor corner with 125 C and the low one with -40 C, so they partly cancel. On silicon the sheet resistance does not follow temperature. The crossings below were run once on the built cell with the bias testbench (run/bias/char/cross/final) and lie outside 50 uA plus or minus 20 %.

| Crossing | IB (uA) |
|---|---|
| ss, wcs resistors, 1.14 V, -40 C | 33.2 |
| ff, bcs resistors, 1.14 V, 125 C | 78.4 |
| ss, bcs resistors, 1.14 V, 125 C | 76.0 |
| ff, wcs resistors, 1.26 V, -40 C | 35.4 |

Start-up succeeded in every crossing. A beta multiplier cannot remove the resistor spread, so holding 20 % over independent corners needs a trim of the resistor or of the output mirror.
