# Divider Start-Up in the Testbench

## 1 Design

In a noiseless run the divider starts from balanced latches and would stay there. The divider testbench kicks 4 fC into IP at 300 ps to stand in for noise.

## 2 Failure

The first testbench forced IP and QP 0.1 V above IN and QN as an initial condition. That unbalanced the phase buffers' own operating point, so their coupling capacitors had to recharge by half a volt after the divider started. At 3 ns the lanes were still settling, the divided frequency read 3.136 GHz and the quadrature error 4.0 degrees at tt with no mismatch (run/divider/proto/dbg-tt).

## 3 Fix

The kick replaced the initial condition and leaves the operating point balanced, so the lanes settle within 1.5 ns. The run gave 3.124 GHz and 0.02 degrees (run/divider/proto/dbg3-tt). A 10 kohm resistor from the mirror stage output to the mirror node had been tried first and, with the initial condition still in place, gave 2.8 degrees (run/divider/proto/dbg2-tt). It was dropped then and came back later together with the kick, as described below. The kick was later moved to 300 ps, when the tank has grown, so that the divider also starts within about 1 ns at the slow corner.

With mismatch a slower drift remained in the first buffer. Each buffer's mirror stage rested at a level set by its own offset before the clock started, and the 380 fF coupling capacitor then recharged through the high output resistance of the mirror stage, which took about 10 ns. The testbench therefore took its edges from 12 ns on. The table below shows the effect on two samples of that buffer.

| Sample | Window from 4 ns | Window from 12 ns |
|---|---|---|
| tt, seed 2 | 2.58 deg, 2.19 % (run/divider/divider-tt-s2) | 0.51 deg, 1.29 % (run/divider/proto/late12-tt-s2) |
| slow, seed 1 | 26.7 deg, 10.1 % (run/divider/divider-slow-s1) | 5.03 deg, 3.62 % (run/divider/proto/late12-slow-s1) |

The present buffer holds ota_out near the mirror level through a resistor of about 10 kohm, and its coupling capacitors are 150 fF and 215 fF, so they start close to their working charge. In the single-buffer testbench at the slow corner without mismatch, the delay and duty cycle measured from 3 ns lie within 1 ps and 0.5 % of their values from 11 ns, and those measured from 5 ns within 0.05 ps and 0.03 % (run/divider/pb/sb5-slow-0). The testbench now takes its edges from 5 ns on (see Divider Testbench Run Time).
