# Settling Run CPU Time

## 1 Design

The settling run keeps the DTC, the TDC and the kit buffers at the logic's pins as transistors. The DCO, divider, CKFB buffer and counter are one Icarus model under d_cosim and cost next to nothing. The transistors of the deck are listed below.

| Part | MOSFETs |
|---|---|
| DTC | 599 |
| TDC | 494 |
| kit buffers on EK and EB (80 x sg13g2_buf_1) | 320 |
| kit buffers on Q (16 x sg13g2_buf_1) | 64 |
| reference, STOP and FREF_DLY load buffers | 12 |
| total | 1489 |

## 2 Failure

The plan allowed about 8 s of CPU time for a reference cycle and 20 minutes for 150 cycles. At tt the run took 31.3 s a reference cycle, 3260 s for 104 simulated cycles, and the corner fit took a further 1013 s, so the whole bench needed 4272 s (run/settle/settle-tt). A 26 ns window of the same deck needed 6006 Newton iterations at 15.7 ms each, which is 10.5 us for each device and iteration, and about 1850 iterations a reference cycle (run/settle/explore/settle-real-6, short). The plan had assumed about 600 devices and 700 time points a cycle.

Two causes dominate. The deck has 2.5 times the devices of the plan, because the TDC and the pin buffers had not been counted. XSPICE also sets trtol to 1, which more than doubles the iterations against the default of 7.

## 3 Options Tried

The table below lists what was tried to bring the cost down.

| Change | Effect | Kept |
|---|---|---|
| xtrtol = 7 | 2.3 times fewer iterations, but DTC and TDC timing errors above one LSB (note on the settling run's time step) | no |
| reltol = 3e-3 (trtol 7) | FREF_DLY edges lost in the DTC deck (run/settle/explore/standin/prof) | no |
| 1 ns step limit against 200 ps (at trtol 7) | 3 % fewer iterations | no |
| 100 cycles against 150 | pull-in from a 0.14 UI lead takes about 25 cycles, and lock needs 64 more | yes |
| TDC fit with its own START driver, DTC fit at 4 codes | 318 s at trtol 1 against 326 s for the first form at trtol 7 (run/settle/explore/fit-tt, run/settle/explore/phase-real-tt) | yes |
| oscillator runs without the counter, TDC and sampler loads | 28 s against 111 s a run | yes |

## 4 Status

At 100 cycles the settling run needs about 55 minutes at tt and the bench about 72 minutes, against the 25 minutes aimed at and the 45 minutes that the sign-off configuration allows. Leaving out the 96 pin buffers would save about a quarter of the devices. They were kept because the loop composition places them between the logic and the analog blocks.
