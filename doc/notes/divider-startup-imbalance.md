# Divider Start-Up in the Testbench

## 1 Design

In a noiseless run the divider starts from balanced latches and would stay there. The divider testbench kicks 4 fC into IP at 300 ps to stand in for noise.

## 2 Failure

The first testbench forced IP and QP 0.1 V above IN and QN as an initial condition. That unbalanced the phase buffers' own operating point, so their coupling capacitors had to recharge by half a volt after the divider started. At 3 ns the lanes were still settling, the divided frequency read 3.136 GHz and the quadrature error 4.0 degrees at tt with no mismatch (run/divider/proto/dbg-tt).

## 3 Fix

The kick replaced the initial condition and leaves the operating point balanced, so the lanes settle within 1.5 ns. The run gave 3.124 GHz and 0.02 degrees (run/divider/proto/dbg3-tt). A 10 kohm resistor from the mirror stage output to the mirror node had been tried first and alone gave 2.8 degrees (run/divider/proto/dbg2-tt). It is not kept. The kick was later moved to 300 ps, when the tank has grown, so that the divider also starts within about 1 ns at the slow corner.

At the slow corner a slower drift remains after the start, most likely from the clock gate bias (21 kohm with the 490 fF coupler, about 10 ns), which was not tested further. The testbench therefore takes its edges from 4 ns on. Without mismatch the slow corner read 0.99 degrees with the window at 2.5 ns (run/divider/proto/dbg10-slow) and 0.42 degrees with it at 4 ns (run/divider/proto/late-slow).
