# TDC Line Speed and the Output Deadline

## 1 Requirement

Q must be valid 1 ns after STOP at every corner. The last arbiter decides when the STOP edge reaches node 16 of the fast line, so the capture gate, sixteen fast stages, the arbiter, its latch and the output inverter must all fit in 1 ns at slow.

## 2 Failure

The first plan used buffer stages of two inverters, as most vernier lines do. With 2 fF of load on each output, such a stage took 66 ps at tt and 94 ps at slow with minimum length, and about 140 ps at tt with twice the minimum length (run/tdc/explore/chain-tt, chain-slow). A chain of kit sg13g2_inv_1 cells, each loaded by the next, gives 25 ps an inverter at tt (run/tdc/explore/fo1-tt), so no buffer stage can come near 40 ps at slow. Sixteen buffer stages would reach node 16 about 1.5 ns after STOP at slow.

## 3 Fix

Every stage is now a single inverter (2 um NMOS, 4 um PMOS, two fingers each, minimum length). The inverters are wide against the arbiter input and the estimated wire, so each node is close to a fan-out of one. Both lines invert, so the rising and falling arbiters alternate along the line (tdc_arbiter_rise at odd nodes, tdc_arbiter_fall at even nodes). The table below gives the stage delays and the STOP-to-node-16 time from single conversions of the cell as it stands (run/tdc/explore/est4-tt, est4-slow, est4-fast).

| Corner | Fast stage (ps) | Slow stage (ps) | STOP to node 16 (ps) |
|---|---|---|---|
| tt | 28.2 | 32.4 | 480 |
| slow | 39.5 | 45.2 | 679 |
| fast | 20.5 | 23.7 | 348 |

Twice the minimum length is used only off the timed path (the LSB trim loads, the offset load and the capture keeper). The line inverters and the arbiters stay at minimum length, so their flicker noise and mismatch are those of minimum-length devices.

The margin is small. In the sweep at tt the last bit of at least one conversion moved between 0.9 ns and 1.0 ns after STOP (run/tdc/tdc-tt). That conversion was not traced. A mutex resolving a near tie is the likely cause, because in an earlier diagnostic sweep the conversions settled within 0.5 ns (run/tdc/explore/diag-tt). The Q path after node 16 (input buffer, mutex, grant buffer, latch and output inverter) is the place to gain time at slow.
