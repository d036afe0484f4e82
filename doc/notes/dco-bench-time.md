# DCO Testbench Run Time and Figures

## 1 Testbench

The DCO testbench is the DCO characterisation with every band (note "DCO Characterisation"). It runs 74 transients at most, each from its own operating point with the codes applied through the 1 kOhm control sources: every band at FINE 0 and 255, then the fine window of five codes around the preset, run a second time when the preset moves. The start-up gain comes from the operating point and AC sweep ahead of the first transient, which write a table of their own. Every figure is computed by `arlinq.dco` from the tables that the deck writes into its run folder.

| File | Contents |
|---|---|
| dco_codes.txt | one row a run: transient, sweep (1 band, 2 fine), band, fine, window start, run stop, periods counted |
| dco_runN.txt | wrdata of run N: TANKP, TANKN, VDD_DCO, I(VDCO), the BAND lines and the 27 nodes of the stress pairs |
| dco_startup.txt | AC sweep at BAND 0, FINE 0: frequency, real and imaginary part of TANKP - TANKN, gm of one core device |

The frequency of a run is the mean over the given number of periods of TANKP - TANKN from its first rising zero crossing after 1.2 ns. Swing and supply power are taken from 1.2 ns to the run stop, and stress over the whole run.

Sections 2 to 6 record how these settings were chosen for the earlier testbench of 70 transients, which ran single fine steps at FINE 0, 1, 127, 128, 254 and 255 in place of the fine window and printed the start-up gain from ngspice control code.

The run windows are given below.

| Runs | Window | Run stop |
|---|---|---|
| band runs (64) | 10 periods | 3.3 ns |
| fine runs (5 or 10) | 20 periods | 4.8 ns |

## 2 Codes Stepped in One Transient

Stepping the band codes inside one transient was tried first, at typical (run/dco-exp/gray, eight bands in Gray order, 10 ns each, and run/dco-exp/bit4, band 15 to 16 and back). The frequency after a step does not settle to the value of a fresh run within tens of nanoseconds. Each off coarse switch leaves its CAP_P and CAP_N nodes on the rhigh divider from its BAND line, and these charge towards mid-rail with time constants of about 3 ns (bit 0) to 30 ns (bit 4). The oscillation also pumps them, and the varactor nodes VAR_P and VAR_N, away from their operating points. VAR_P and VAR_N are biased through 200 kOhm, with an estimated time constant of 150 ns, and were still moving at the end of the 80 ns runs.

The frequency of a fresh run and of the same band after a step is compared below (14 periods, typical). The fresh run is counted from 1.2 ns after its operating point.

| Band | Fresh run (GHz) | After the step, first window (MHz) | At the end of the segment (MHz) |
|---|---|---|---|
| 0 | 5.62494 | 0.00 | +0.35 |
| 1 | 5.65206 | +0.83 | +1.29 |
| 3 | 5.71037 | +1.53 | +2.46 |
| 7 | 5.83595 | +3.93 | +4.39 |
| 16 (from 15) | 6.16815 | -14.08 | -2.85 after 35 ns |

A stepped transient therefore reads up to 4 MHz (about ten fine steps) away from the fresh runs, and in most bands more time after a step moves it further from them rather than closer. No settle time within the budget brings it within a quarter of a fine step, so the testbench keeps one operating point for each run.

## 3 Window Length

The frequency of a fresh run still rises after 1.2 ns, by about 0.1 MHz a nanosecond, as the same bias nodes drift. A shorter window therefore reads lower. The largest change of any band frequency when the window is cut from 14 periods is given below, from the same waveforms.

| Window | tt (kHz) | slow (kHz) | fast (kHz) |
|---|---|---|---|
| 7 periods | 50 | 144 | 107 |
| 10 periods | 33 | 58 | 64 |
| 12 periods | 23 | 27 | 36 |

The single steps share the drift. Cutting their window from 40 to 20 periods changes a step by at most 9 kHz at any corner.

## 4 Comparison With the Previous Testbench

The previous testbench computed its figures in ngspice control code from `meas ... when vdiff=0 rise=1 td=1.2n`. The same simulation with tables written (run/dco-new, previous windows) was measured by `arlinq.dco` and agreed with the printed band frequencies to their 10 kHz resolution, except in seven runs that differed by 18 to 153 kHz (fast, band 22 at FINE 0 the most). In each of them the first crossing lies within 5 ps (two time steps) after 1.2 ns, and `meas` places it later than linear interpolation between the two points that bracket it, by up to 50 fs.

The largest differences of the new testbench are given below in fine steps (LSB of that corner), against the previous figures as printed and against the previous simulation measured by `arlinq.dco`. CPU seconds are user time of the whole ngspice run on the shared machine.

| Corner | Bands, against print | Bands, against simulation | Single steps, against print | CPU s previous | CPU s new |
|---|---|---|---|---|---|
| tt | 0.088 | 0.095 | 0.020 | 448 | 369 |
| slow | 0.292 | 0.155 | 0.009 | 446 | 395 |
| fast | 0.419 | 0.161 | 0.024 | 507 | 371 |

Every band and step agrees within a quarter of a fine step with the previous simulation. The previous prints differ by more only in the runs where their own measure was wrong. CPU time depends on the load of the machine: the previous simulation with tables written took 469, 563 and 564 s, against 448, 446 and 507 s for the previous deck itself.

The figures of both testbenches are given below.

| Figure | tt previous | tt new | slow previous | slow new | fast previous | fast new |
|---|---|---|---|---|---|---|
| band_low_ghz | 5.62494 | 5.62491 | 5.48219 | 5.48218 | 5.75483 | 5.75477 |
| band_high_ghz | 6.96418 | 6.96416 | 6.86482 | 6.86483 | 7.02809 | 7.02807 |
| band_overlap_pct | 49.4203 | 49.3973 | 41.5478 | 41.5325 | 55.6209 | 55.6062 |
| band_monotonic | 1 | 1 | 1 | 1 | 1 | 1 |
| fine_monotonic | 1 | 1 | 1 | 1 | 1 | 1 |
| fine_lsb_mhz | 0.408837 | 0.408811 | 0.391307 | 0.391263 | 0.424962 | 0.424873 |
| fine_lsb_min_mhz | 0.354528 | 0.346661 | 0.323898 | 0.326453 | 0.359843 | 0.367078 |
| fine_lsb_max_mhz | 0.472948 | 0.47293 | 0.435141 | 0.431773 | 0.494791 | 0.499048 |
| fine_step_band | 16 | 16 | 19 | 19 | 13 | 13 |
| fine_step_first_mhz | 0.354814 | 0.346661 | 0.341009 | 0.339054 | 0.359843 | 0.367078 |
| fine_step_middle_mhz | 0.354528 | 0.353142 | 0.323898 | 0.326453 | 0.387647 | 0.377426 |
| fine_step_last_mhz | 0.472948 | 0.47293 | 0.435141 | 0.431773 | 0.494791 | 0.499048 |
| dco_vmax_v | 1.22187 | 1.22187 | 1.16399 | 1.16399 | 1.28196 | 1.28196 |
| dco_swing_v | 0.42558 | 0.425593 | 0.418847 | 0.418848 | 0.441523 | 0.441552 |
| dco_power_mw | 5.54575 | 5.54744 | 5.29688 | 5.28429 | 6.22313 | 6.22697 |
| dco_startup_gain | 3.25738 | 3.25738 | 2.53995 | 2.53995 | 4.1161 | 4.1161 |
| dco_failed_runs | 0 | 0 | 0 | 0 | 0 | 0 |

## 5 Limits

The CPU time at slow was 395 s against a target of 360 s. Run side by side at slow, under the same load, the previous deck took 507 s and the new deck 398 s (run/dco-baseline/slow2, run/dco-final/slow2), a ratio of 0.79. At the load of the first comparison that ratio gives about 350 s, which was not measured. With the previous windows kept (14 periods to 4.0 ns for the bands, 14 periods to 3.8 ns for the steps) the bands reproduce the previous simulation exactly, but the deck took 415 s at typical (run/dco-final14). A band window of 7 periods moves a band by more than a quarter step at slow and fast (section 3), 8 and 9 periods were not tried, and stepped codes do not agree with fresh runs (section 2). Loading the tank with the divider will add its own start-up to every one of the 70 runs.

The shorter step window moved the typical step at FINE 0 to 1 from 0.355 to 0.347 MHz, below the 0.35 MHz lower limit of the fine LSB, and the fast step at 254 to 255 from 0.495 to 0.499 MHz. Both moves are within the scatter of about 10 kHz that the step shows between window lengths of 14 to 40 periods, so the fine LSB has no margin at either end.

The deck picks the band of the single steps from its own `meas` of the band runs, and `arlinq.dco` refuses the run when its own pick differs. Because of the measure fault of section 4, the two can differ when a band ends within about 0.2 MHz of 6.25 GHz at FINE 255.

## 6 Solver and Run Stop

A profile of the first three runs at tt (run/h-blocks/prof/dco-tt) shows where the time goes. A run takes about 1,130 time points at the 3 ps limit and 3.1 Newton iterations a point. Its operating point takes about 20 iterations and is not worth shortening. Of the transient time, 75 % is matrix load (device evaluation) and 14 % LU factorization.

The levers that were tried are listed below.

| Lever | Effect | Use | Run |
|---|---|---|---|
| KLU instead of Sparse 1.3 | factorization halved, the three-run profile from 19.3 s to 16.2 s of CPU | used | run/h-blocks/prof/dco_klu-tt |
| run stop 1.5 periods past the window at the FINE 0 frequency of the band below, with KLU | simulated time from 240 ns to 225 ns at tt, but band 4 at FINE 255 moved by 115 kHz (0.29 fine step) at slow | not used | run/h-blocks/new/dco-tt, run/h-blocks/new/dco-slow |
| reltol 2e-3 | 1.6 % fewer iterations, one band moved by 25 kHz | not used | run/h-blocks/prof/dco_rel-tt |
| band window from 1.0 ns instead of 1.2 ns | bands move by up to 236 kHz at tt | not used | from the tables of run/dco-final/tt |
| step window of 16 periods instead of 20 | steps move by up to 41 kHz at fast, for less than 2 % of the time | not used | from the tables of run/dco-final |

The time step was not changed. At 3 ps the trapezoidal rule already lowers the tank frequency by about 0.12 %, and that error grows with the square of the step, so a limit of 3.1 ps would move every band by about 0.5 MHz.

The shorter run stop failed on the window start, not on the stop itself. In the previous slow run of band 4 at FINE 255 the first rising crossing lay 0.12 ps after 1.2 ns. With the shorter stop the run shifted by a fraction of a picosecond, the crossing fell before 1.2 ns and the window began one period later. In that run the first period after 1.2 ns is still about 0.03 ps shorter than the following ones, so leaving it out moved the reading by 115 kHz. Any change that moves the waveform by more than the smallest such margin can therefore move a band by about a quarter step. The smallest margins of the previous runs are 0.16 ps at tt (band 2 at FINE 0), 0.12 ps at slow (band 4 at FINE 255) and 1.0 ps at fast (band 19 at FINE 255).

The testbench as built therefore differs from the previous one in the solver only. It was run after the previous one at each corner, one run at a time. CPU is user and system time of the whole run, and the load is the one-minute load average at the start and end of a run. The largest change is over all 70 run frequencies, in fine steps of that corner. The runs before are in run/h-blocks/old/dco-CORNER, and they reproduce run/dco-final exactly.

| Corner | CPU before (s) | Load before | CPU after (s) | Load after | Largest change (fine steps) | Runs after |
|---|---|---|---|---|---|---|
| tt | 387 | 7.5 to 6.3 | 257 | 1.2 to 1.0 | 0.002 | run/h-blocks/klu/dco-tt |
| slow | 484 | 8.6 to 5.5 | 294 | 2.9 to 1.2 | 0.0005 | run/h-blocks/klu/dco-slow |
| fast | 435 | 1.8 to 1.0 | 356 | 1.0 to 1.8 | 0.071 | run/h-blocks/klu/dco-fast |

At tt and slow the machine was far less loaded during the runs after, so those columns overstate the saving. At fast, under the same light load, the ratio is 0.82, and the three-run profile at a load of about 6.5 gives 0.84. The figures are given below.

| Figure | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| band_low_ghz | 5.62491 | 5.62491 | 5.48218 | 5.48218 | 5.75477 | 5.75477 |
| band_high_ghz | 6.96416 | 6.96416 | 6.86483 | 6.86483 | 7.02807 | 7.02807 |
| band_overlap_pct | 49.3973 | 49.3973 | 41.5325 | 41.5325 | 55.6062 | 55.6089 |
| band_monotonic | 1 | 1 | 1 | 1 | 1 | 1 |
| fine_monotonic | 1 | 1 | 1 | 1 | 1 | 1 |
| fine_lsb_mhz | 0.408811 | 0.408811 | 0.391263 | 0.391263 | 0.424873 | 0.424895 |
| fine_lsb_min_mhz | 0.346661 | 0.346747 | 0.326453 | 0.326455 | 0.367078 | 0.362424 |
| fine_lsb_max_mhz | 0.47293 | 0.472935 | 0.431773 | 0.431777 | 0.499048 | 0.497096 |
| fine_step_first_mhz | 0.346661 | 0.346747 | 0.339054 | 0.339054 | 0.367078 | 0.362424 |
| fine_step_middle_mhz | 0.353142 | 0.353169 | 0.326453 | 0.326455 | 0.377426 | 0.384182 |
| fine_step_last_mhz | 0.47293 | 0.472935 | 0.431773 | 0.431777 | 0.499048 | 0.497096 |
| fine_step_band | 16 | 16 | 19 | 19 | 13 | 13 |
| dco_vmax_v | 1.22187 | 1.22187 | 1.16399 | 1.16399 | 1.28196 | 1.28196 |
| dco_swing_v | 0.425593 | 0.425592 | 0.418848 | 0.418848 | 0.441552 | 0.441552 |
| dco_power_mw | 5.54744 | 5.54745 | 5.28429 | 5.28429 | 6.22697 | 6.22697 |
| dco_failed_runs | 0 | 0 | 0 | 0 | 0 | 0 |
