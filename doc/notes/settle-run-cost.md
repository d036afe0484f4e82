# Settling Run CPU Time

## 1 Design

The settling run keeps the DTC, the TDC and the kit cells at the logic's pins as transistors. The DCO, divider, CKFB buffer and counter are one Icarus model under d_cosim and cost next to nothing. The transistors of the closed-loop deck are listed below.

| Part | MOSFETs |
|---|---|
| DTC | 599 |
| TDC, with its replica stop gate | 636 |
| kit inverters on EK and EB (80 x sg13g2_inv_1) | 160 |
| kit buffers on Q (16 x sg13g2_buf_1) | 64 |
| reference, STOP and FREF_DLY load buffers | 12 |
| total | 1471 |

The matrix load, which evaluates the devices, takes about 90 % of the analysis time (run/settle/explore/settle-real-6, short), so the cost of a reference cycle follows the device count times the Newton iterations. The run holds trtol at 1 (note on the settling run's time step) and needs about 2100 iterations a reference cycle (run/settle/explore/cost, base, 20 to 44 ns).

The run ends on a count, never on a time. The model raises a flag (done) once the logic's own phase error has stayed within 0.05 UI with no saturated TDC reading for 72 cycles, and the deck stops the transient on it (`stop when`). The 8 cycles beyond the 64 of the lock rule are needed because the phase error from the edges can enter the window a cycle or more after the logic's does (note on the settling run's start lead). Without lock the run ends after 100 logic clocks. The lock verdict is taken afterwards from the cycle record and the CKFB edges.

## 2 Cost

The table below gives the CPU time of the bench at each corner that was run.

| Figure | tt | slow |
|---|---|---|
| fit decks, CPU (s) | 700 | 693 |
| closed loop, CPU (s) | 2452 | 2226 |
| reference cycles simulated | 78 | 78 |
| CPU per reference cycle (s) | 31.4 | 28.5 |
| whole bench, CPU (s) | 3152 | 2919 |
| whole bench, wall time with the machine fully loaded (min) | 55 | 51 |
| run folder | run/settle/signoff-tt | run/settle/signoff-slow |

Against the first form of the bench (4272 s at tt, 104 reference cycles at 31.3 s and a 1013 s fit, run/settle/settle-tt) the saving comes from the shorter run and the cheaper fit. The cost of a reference cycle did not fall measurably (31.4 s against 31.3 s), although the deck now has 1471 devices against 1621, counted the same way (the replica stop gate added 10). Both runs shared a fully loaded machine, which changes the CPU time of an iteration by more than that. With the stop margin of 8 cycles a locking run at tt needs about 89 reference cycles, or about 3500 s for the bench. A run that does not lock goes on to 100 logic clocks (104 reference cycles), which takes about 3300 s of loop and 4000 s for the bench, so the bench needs a limit of 80 minutes.

## 3 Options Tried

The table below lists what was tried to bring the cost down. The iteration counts are from the same deck between 20 and 44 ns, because the wall time of a run varies with the load on the machine.

| Change | Effect | Kept |
|---|---|---|
| xtrtol = 7 | 2.3 times fewer iterations, but DTC and TDC timing errors above one LSB (note on the settling run's time step) | no |
| xtrtol = 3 | 1.44 times fewer iterations, FREF_DLY moved by 2.1 to 5.6 ps (run/settle/explore/cost, x3) | no |
| vntol = 0.1 mV, abstol = 0.1 nA | 4 % fewer iterations (run/settle/explore/cost, tolB) | no |
| reltol = 3e-3 (trtol 7) | FREF_DLY edges lost in the DTC deck (run/settle/explore/standin/prof) | no |
| 1 ns step limit against 200 ps (at trtol 7) | 3 % fewer iterations | no |
| kit inverters fed the complement on EK and EB, in place of sg13g2_buf_1 | 160 fewer devices, with the same output stage (740 nm and 1.12 um) | yes |
| 2 kohm resistors in place of the EK and EB cells | FREF_DLY within 0.6 ps of the buffered deck, 320 fewer devices (run/settle/explore/cost, resC), but no kit cell at the pin | no |
| stop 64 cycles after the lock window opens | 78 reference cycles against 104 at tt | yes |
| oscillator runs from 1.0 to 3.0 ns against 1.5 to 4.0 ns | frequencies within 0.1 MHz (a quarter of a fine step) of the longer window at tt | yes |
| fine bank fitted at codes 0, 128 and 255, with 128 taken from the band search | two oscillator runs against five | yes |
| DTC fitted at codes 0, 20 and 39 | three reference cycles against four | yes |
| clock path run with three FREF_DLY edges from 1.5 ns | 6.3 ns against 9 ns | yes |
| TDC fit with its own START driver, DTC fit at 4 codes | 318 s at trtol 1 against 326 s for the first form at trtol 7 (run/settle/explore/fit-tt, run/settle/explore/phase-real-tt) | yes |
| oscillator runs without the counter, TDC and sampler loads | 28 s against 111 s a run | yes |

## 4 Further Savings

The clock path deck is the most expensive fit deck, with about 2000 devices at a 2 ps step. Only the counter delays need it, since the divider delay is a constant phase offset in the model. Driving the CKFB phase buffer from two sine sources with the divider's measured swing would leave about 1300 devices and no oscillator to resolve. This was not tried.
