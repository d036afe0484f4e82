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

The run ends on a count, never on a time. The model raises a flag (done) once the logic's own phase error has stayed within 0.05 UI with no saturated TDC reading for 72 cycles, and the deck stops the transient on it (`stop when`). The 8 cycles beyond the 64 of the lock rule are needed because the phase error from the edges can enter the window a cycle or more after the logic's does (note on the settling run's start lead). Without lock the run ends after 110 logic clocks (note on the settling run detector). The lock verdict is taken afterwards from the cycle record and the CKFB edges.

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

Against the first form of the bench (4272 s at tt, 104 reference cycles at 31.3 s and a 1013 s fit, run/settle/settle-tt) the saving comes from the shorter run and the cheaper fit. The cost of a reference cycle did not fall measurably (31.4 s against 31.3 s), although the deck now has 1471 devices against 1621, counted the same way (the replica stop gate added 10). Both runs shared a fully loaded machine, which changes the CPU time of an iteration by more than that. With the stop margin of 8 cycles a locking run at tt needs about 89 reference cycles, or about 3500 s for the bench. A run that did not lock went on to 100 logic clocks (104 reference cycles), which took about 3300 s of loop and 4000 s for the bench. The limit is now 110 logic clocks.

The fit decks run in three threads, each starting one ngspice process of one thread at a time. The first thread runs the band search, the fine runs and the clock path, which need the band and the fine preset in turn. The second runs the DTC deck, and the third the coarse and then the fine TDC sweep. Every deck is the same as in the sequential fit, and every waveform file of the fit at tt came out byte for byte the same (run/h-loop/old-settle-tt against run/h-loop/new-settle-tt), so the fitted figures are exactly those of the sequential fit. The table below gives the fit at tt, with seven to eight simulations on the eight logical CPUs throughout.

| Fit at tt | Sequential | Side by side |
|---|---|---|
| CPU (s) | 1095 | 1050 |
| wall time (s) | 1172 | 609 |
| longest thread | | band search 215 s, fine runs 80 s, clock path 340 s |
| run folder | run/h-loop/old-settle-tt | run/h-loop/new-settle-tt |

The sequential fit took 1053 s of CPU at slow and 1096 s at fast (run/h-loop/old-settle-slow, run/h-loop/old-settle-fast). The clock path deck is now the longest single deck (336 to 348 s of wall time), and it sets the wall time of the fit.

A whole settling run at tt with the fit side by side (run/h-loop/whole-settle-tt) spent 706 s of wall time and about 1125 s of CPU in its fit, with the same waveform files again. Its loop was stopped by hand at 368 ns, 46 reference periods and 42 logic clocks in, after 1978 s of CPU (43 s a reference period with four to nine simulations on the machine), so it gave no lock verdict. The logic's phase error had stayed within the lock window from 136 ns on, so the run would have stopped near 750 ns.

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
| fit decks side by side in three threads | fit wall time 609 s against 1172 s at tt, same waveforms | yes |
| CKFB buffer driven by two sines at the divider's swing (section 4) | clock path 210 s of CPU against about 340 s, but delays moved by up to 6.8 ps | no |
| Gear integration in the closed loop in place of the trapezoidal rule (the deck holds no tank) | 35963 Newton iterations and 640 CPU s against 26799 and 510 s over the first 104 ns at tt, with 2938 rejected time points against 2004, and FREF_DLY edges 0.6 to 2.8 ps later (run/h-gear, trap and gear, both from the loop deck of the sign-off run of commit 511f674, side by side on an idle machine) | no |

## 4 Clock Path on Sine Drive

The clock path deck was tried with the DCO and divider taken out. An oscillator run at the preset codes (settle_osc.cir with IP and IN saved) gave the tank frequency, the tank to IP - IN delay, and the swing and common mode of IP and IN. Two sine sources with that swing, at half the tank frequency and in the phase that the oscillator run reached, then drove the CKFB buffer with the counter, the TDC and the same loads. The sine deck took 165 to 168 s of CPU and the oscillator run 43 to 46 s, against about 340 s of wall time for the clock path deck with the machine equally loaded. The table below compares the fitted figures with those of the clock path deck.

| Figure (ps) | tt, deck | tt, sines | slow, deck | slow, sines | fast, deck | fast, sines |
|---|---|---|---|---|---|---|
| settle_div_delay_ps | 243.50 | 242.78 | 298.14 | 304.32 | 198.02 | 197.13 |
| settle_gate_delay_ps | 67.00 | 67.40 | 107.46 | 100.72 | 50.45 | 50.60 |
| settle_count_delay_ps | 460.96 | 461.93 | 479.14 | 479.44 | 181.24 | 180.94 |
| settle_early_delay_ps | 564.34 | 557.58 | 519.98 | 517.68 | 435.22 | 431.85 |

The deck figures are in run/h-loop/old-settle-CORNER/fit/clock and the sine figures in run/h-loop/clock-CORNER. The gate delay moved by 6.7 ps at slow and the EARLY delay by 6.8 ps at tt, more than a TDC LSB, so the sine drive is not used.

The slow difference comes from the start of the clock path deck. At its first FREF_DLY edge (1.63 ns) CKFB swung only 1.125 V against 1.17 V later, and the counter passed the second CK edge after FREF_DLY, with a lead of 484 ps and a gate delay of 118 ps. On sine drive that pulse had a lead of 195 ps and 98 ps. The other two pulses agree within 0.6 ps at leads within 4 ps of each other (104.8 against 105.4 ps, 99.5 against 99.0 ps). The fitted gate delay at slow therefore holds one pulse of the oscillator's start-up. The first FREF_DLY edge can be moved later, or the first pulse left out, but either change moves today's figures and was not made.

## 5 Relative Run Folder

A settling run started with a relative `--dir` stopped before its loop with "iverilog failed", because iverilog runs in the loop folder and was given the image path relative to the working folder (run/h-loop/new-settle-tt). The model compile now makes the folder absolute. Sign-off passes an absolute folder and was not affected.

## 3 Lock Count of 16

LOCK_CYCLES is a setting of the logic, and the settling run presets it to 16. The run stops 24 logic clocks after the logic declares lock, so the logic's error has held the window for 40 cycles at the end. The verdict needs the last 32 of them within 0.05 UI on the edges as well, which leaves 8 cycles for an edge error that enters the window late. The cycle limit is the 3 start clocks, the slowest pull-in of the rows' model from a 0.15 UI lead or lag, and 40. A transistor loop that pulls in up to 8 cycles slower than the model still gives its verdict within the limit, and one slower than that fails.

The table below compares a run at tt with one of the former length, which stopped 72 cycles after the logic's error entered the window (its lock time and agreement are those of the sign-off run of commit 22f3728).

| Figure at tt | LOCK_CYCLES 64, stop 72 after entry | LOCK_CYCLES 16, stop 24 after lock |
|---|---|---|
| model pull-in (cycles) | | 17 |
| cycle limit (logic clocks) | 110 | 60 |
| reference cycles simulated | 90 | 59 |
| loop CPU (s) | 1982 | 1247 |
| fit CPU (s) | 614 | 738 |
| whole bench CPU (s) | 2596 | 1985 |
| lock time (ns) | 152 | 144 |
| agreement (%) | 9.0 | 10.0 |
| run folder | run/int/settle-tt | run/lead/settle-tt |

The run at tt was made on a machine also running a ten-cycle run and the clock chain at slow, and its fit predates the composition's loads on CKFB and the dummy buffer in the clock-path deck.

In the sign-off run of commit abaeca3 the bench took 37.5, 34.6 and 42.6 CPU minutes at tt, slow and fast, against 48.3, 45.9 and 54.0 in that of commit 22f3728, and the runs stopped after 54, 54 and 62 of their 57, 54 and 62 allowed running clocks. At tt the run stopped 24 clocks after lock. At slow and fast the edges and the logic entered the window for good 6 and 3 cycles later than the model's slowest pull-in (cycles 20 and 25 against 14 and 22), so the limit ended the runs 6 and 2 clocks before that, with 34 and 37 cycles in the window, and both verdicts held.
