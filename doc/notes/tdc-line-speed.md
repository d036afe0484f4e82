# TDC Line Speed and the Output Deadline

## 1 Requirement

Q must be valid 1 ns after STOP at every corner. The last arbiter decides when the STOP edge reaches node 16 of the fast line, so the capture gate, sixteen fast stages, the arbiter, its latch and the output inverter must all fit in 1 ns at slow.

## 2 Failure

The first plan used buffer stages of two inverters, as most vernier lines do. With 2 fF of load on each output, such a stage took 66 ps at tt and 94 ps at slow with minimum length, and about 140 ps at tt with twice the minimum length (run/tdc/explore/chain-tt, chain-slow). A chain of kit sg13g2_inv_1 cells, each loaded by the next, gives 25 ps an inverter at tt (run/tdc/explore/fo1-tt), so no buffer stage can come near 40 ps at slow. Sixteen buffer stages would reach node 16 about 1.5 ns after STOP at slow.

## 3 Fix

Every stage is now a single inverter (2 um NMOS, 4 um PMOS, two fingers each, minimum length). The inverters are wide against the arbiter input and the estimated wire, so each node is close to a fan-out of one. Both lines invert, so the rising and falling arbiters alternate along the line (tdc_arbiter_rise at odd nodes, tdc_arbiter_fall at even nodes). The table below gives the stage delays and the STOP-to-node-16 time from single conversions of the finished cell (run/tdc/explore/est2-tt, est2-slow, est2-fast).

| Corner | Fast stage (ps) | Slow stage (ps) | STOP to node 16 (ps) |
|---|---|---|---|
| tt | 26.1 | 30.0 | 447 |
| slow | 36.7 | 42.0 | 634 |
| fast | 19.0 | 21.9 | 324 |

Twice the minimum length is used only off the timed path (the LSB trim loads, the offset load and the capture keeper). The line inverters and the arbiters stay at minimum length, so their flicker noise and mismatch are those of minimum-length devices.
