# Lane Timing over Mismatch at the Slow Corner

## 1 Design

At the slow corner the phase buffer works with little gain in hand. The divider outputs swing about 0.3 V a side, the mirror stage output about 0.45 V, and the self-biased inverter, the predriver and the driver restore full swing. Without mismatch the lanes meet the quadrature and duty limits there (0.75 degrees, 2.1 %, run/divider/divider-slow).

## 2 Failure

This is open. With mismatch the slow corner fails. The buffers' inner nodes are near-sinusoidal at 125 C, so an offset or a gain difference between two buffers becomes a large shift of the edge. With the edges taken from 12 ns on, seed 1 gave 5.03 degrees and 3.62 % (run/divider/proto/late12-slow-s1), while seed 2 passed with 1.74 degrees and 1.74 % (run/divider/final-slow-s2). The earlier runs with a 4 ns window (26.7 and 44.8 degrees at seeds 1 and 2, run/divider/divider-slow-s1 and -s2) were not settled and overstate the error.

## 3 Fix

No fix is in place. With the 4 ns window, raising both buffer tail currents by about 40 % (Rtail_input 3.5 um, Rtail_ota 2 um) brought every lane to full swing at seed 1 (14.8 degrees, run/divider/proto/dbg12-slow-s1), and a second resistor-loaded stage did not help (33.7 degrees, run/divider/proto/dbg13-slow-s1). Neither was run with the 12 ns window, and neither is kept. Mismatch was run at tt and slow only, not at fast.
