# DCO Coarse-Bank Step at the Carries

## 1 Failure

The first typical sweep gave an overlap of only 35.8% (run/dco/r01-tt). The band step was 26 to 35 MHz inside a binary group but 39, 49 and 65 MHz at the carries into BAND[2], BAND[3] and BAND[4]. Each switch node carried a fixed 3 fF wire load whatever the weight of its bit. A switched-off unit leaves Cc x Cp / (Cc + Cp) in the tank, so the small bits, with more load per unit, switched less capacitance than their binary share.

## 2 Fix

The estimated wire load of each switch node scales with its bit (1 fF per unit, 1 to 16 fF), as the wiring of a bit grows with its number of units. The next typical sweep gave 49% overlap, with the largest step (51 MHz) still at the carry into BAND[4] (run/dco/r02-tt). The rest probably comes from the four bias resistors of each bit, whose parasitic capacitance does not scale with the bit. That was not checked separately.
