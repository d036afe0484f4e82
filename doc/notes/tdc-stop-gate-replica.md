# TDC Offset From a Copy of the Counter Stop Gate

## 1 Design

START reaches the slow line of the TDC through `tdc_replica`, a copy of the path from the counter's CK pin to CK_TDC. The counter places nothing between its CK pin and the CK input of the stop gate, so the copy is the stop gate itself. The input that CK drives in the counter is driven by START, the FREF_DLY and ENABLE inputs are tied high as they are when the watched CK edge arrives, and the PMOS devices of those two inputs stay in place, turned off, because their drains load STOP_B. The output drives the IN input of the START capture gate, which is the load that CK_TDC sees at the STOP port, and carries 1 fF of wire as STOP does. Both capture gates are armed by START, so ARM is high before either timed edge arrives and both edges pass the same two-high stack.

The devices of the copy are listed below. Sizes are those of `counter_stop` and must follow it.

| Device | W / L (um) | Gate | Role |
|---|---|---|---|
| MSCP | 1.0 / 0.13 | IN | STOP_B pull-up |
| MSFP, MSEP | 1.0 / 0.13, 0.6 / 0.13 | VDD | off, drain load on STOP_B |
| MSCN | 3 / 0.13 | IN | top of the three-high stack |
| MSFN, MSEN | 3 / 0.13, 2 / 0.13 | VDD | on, lower stack |
| MOUTP, MOUTN | 4 / 0.13 (2 fingers), 2 / 0.13 | STOP_B | output inverter |
| MSETP, MSETN | 1.5 / 0.13, 0.5 / 0.13 | STOP_B | gate load of the PASSED latch set devices |

The gate load on S[0] (MOFFSETP, MOFFSETN) stays, narrowed from 3 um to 1.8 um, and the LSB trim of every stage (MTRIMP, MTRIMN) is widened from 0.46 um to 0.48 um. Section 3 gives the reasons.

## 2 Failure

With the TDC at mid-scale the loop places the CK edge d = 8.5 LSB + t_off - t_gate after FREF_DLY, where t_gate is the counter's delay from CK to CK_TDC. Within about 10 ps after FREF_DLY the stop gate slows down, and the DTC rounding moves FREF_DLY by up to half a DTC step, so d must exceed half a DTC step plus 10 ps at every corner. The earlier offset came from the S[0] gate load alone (41.9 ps at tt, run/tdc/tdc-tt). It gave d = 0.7 ps in the settling run and 3.2 ps in the ten-cycle run at tt, and neither run locked. Single conversions gave 41.0 ps at slow and 28.8 ps at fast, while t_gate rises by about half from tt to slow, so d would have been near zero or negative at slow. The fixed sweep of the testbench (28 to 170 ps as set) could not reach code 16 at slow with an offset that covers the stop gate.

## 3 Fix

t_gate depends on the CK edge at the counter pin, and the copy's delay depends on the START edge. The table below compares the three delays. The clock path runs are the settling-run clock fit (DCO, divider, CKFB phase buffer, counter and TDC) at BAND 23 and FINE 128. The counter testbench drives CK from a kit inv_16 and gives a slower CK edge.

| Corner | t_gate, counter testbench (ps) | t_gate, clock path (ps) | Copy, START from a kit buf_4 (ps) |
|---|---|---|---|
| tt | 90.6 (run/counter/counter-tt) | 65.8 (run/tdc/replica/gate-ip-tt) | 76.3 (run/tdc/replica/conv-final-tt) |
| slow | 131.2 (run/counter/counter-slow) | 96.2 (run/tdc/replica/gate-ip-slow) | 105.4 (run/tdc/replica/conv-final-slow) |
| fast | 65.7 (run/counter/counter-fast) | 49.6 (run/tdc/replica/gate-ip-fast) | 57.3 (run/tdc/replica/conv-final-fast) |

With the copy alone the offset differs from the copy's delay by less than 1 ps at tt in a single conversion (run/tdc/replica/conv-tt). The sweeps then gave d = 44 ps at tt against the clock path, but only 18 ps at tt and 16 ps at fast against the counter testbench (run/tdc/replica/sweep-tt and sweep-fast, no S[0] load), and a single conversion at slow gave about 19 ps. The CK edge will also slow once the CK net is drawn. The S[0] gate load is therefore kept at 1.8 um, which adds about 12 ps at tt, 16 ps at slow and 10 ps at fast (single conversions), so that d clears half a step plus 10 ps with either t_gate, while d against the clock path stays below 60 ps at tt. The extra load on the slow line left the slow span at 1.69 DTC steps in a single-conversion estimate, so the trim was widened by 4%.

The tt and fast clock path runs wrote a repeated time point into their waveform files. The delays were taken after dropping the repeated rows (run/tdc/replica/gate_fix.py).

## 4 Testbench

The testbench now sweeps twice. A coarse pass in 20 ps steps from 40 to 280 ps finds the grid points just below code 1 and just above code 16, and a fine pass runs from 3 ps below the first to 3 ps above the second in 40 steps each way. The range follows the corner, and the fine resolution stays near a quarter of an LSB. Each conversion follows one far away on the other side as before. The sweep limits are printed as tdc_sweep_low_ps and tdc_sweep_high_ps.

The testbench now simulates about 108 reference cycles at every corner, against 144 before. Run side by side at tt, a simulated cycle took 19.0 s of CPU time with the previous cell and testbench and 18.4 s with the new ones (run/tdc/replica/cost-old-tt, cost-new-tt), so the testbench costs about a quarter less than before.

## 5 Results

The table below gives the figures of benches/tdc.cir on schematic transistors (run/tdc/tdc-replica-tt, tdc-replica-slow and tdc-replica-fast). DTC steps are those of run/dtc/dtc-tt, dtc-slow and dtc-fast, and d is given for both values of t_gate in section 3.

| Figure | tt | slow | fast |
|---|---|---|---|
| LSB (ps) | 4.04 | 5.43 | 3.03 |
| Span (ps) | 64.7 | 86.9 | 48.4 |
| DTC step (ps) | 34.27 | 48.23 | 24.44 |
| Span (DTC steps) | 1.89 | 1.80 | 1.98 |
| t_off (ps) | 88.2 | 122.2 | 66.7 |
| d with t_gate of the counter testbench (ps) | 31.9 | 37.1 | 26.7 |
| d with t_gate of the clock path (ps) | 56.7 | 72.2 | 42.8 |
| Half a DTC step plus 10 ps (ps) | 27.1 | 34.1 | 22.2 |
| Largest DNL (LSB) | 0.19 | 0.13 | 0.21 |
| Q steady after STOP (ns) | 1.0 | above 1.0 | 0.7 |
| Q held from 1 ns after STOP to 4.5 ns after START | yes | no | yes |
| Fine sweep, as set (ps) | 97 to 173 | 137 to 233 | 67 to 133 |
| Supply power (mW) | 0.256 | 0.224 | 0.295 |
| CPU time (s) | 2014 | 1886 | 2122 |

Every corner has an LSB of at most 6 ps, a span of at least 1.7 DTC steps, and d above half a step plus 10 ps for both values of t_gate. At tt, d lies between 25 ps and 60 ps for both. Every conversion was read, and the sweeps are monotonic.

With mismatch seed 1 at tt the same testbench gave an LSB of 4.30 ps, t_off = 89.0 ps, a largest DNL of 0.79 LSB and Q held, so d is 35.0 ps and 59.8 ps for the two values of t_gate (run/tdc/tdc-replica-tt-s1). No mismatch run was made at slow or fast.

## 6 Output Deadline at Slow

At slow, Q is not steady 1 ns after STOP. Repeated conversions at 83 ps and 223 ps (codes 0 and 16 in turn, run/tdc/replica/alt-base-slow) show the last bit changing 1053 ps and 1077 ps after STOP. Node 16 of the fast line switches 665 ps after STOP, and the arbiter takes the remaining 390 ps, of which about 120 ps pass between the two latch nodes (HELD to HELDB) and 80 ps in the output inverter. The same deck with the previous cell gave 1055 ps (run/tdc/replica/alt-old-slow), so the deadline was missed before this change and is not caused by it. A wider output inverter made it worse, and latch devices twice as wide gained at most 27 ps in one conversion and lost time in the other (run/tdc/replica/alt-A-slow, alt-v1-slow to alt-v4-slow), so the arbiter was left as it is. Every conversion at slow still reads its final code 4.5 ns after START. The 1 ns requirement at slow remains open.
