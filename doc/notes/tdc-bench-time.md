# TDC Testbench Run Time

## 1 Design

This note describes the two-pass transfer testbench that the blocks bench ran until the short characterisation replaced it in CI (note on the TDC short characterisation). Its fine pass survives as the full sweep benches/tdc_sweep.cir, which takes its range from the short thresholds instead of a coarse pass and has the drivers and loads of the loop runs.

The TDC testbench (benches/tdc.cir) ran two passes in one deck and wrote tables. The figures come from arlinq/tdc.py, which reads those tables.

The coarse pass sets STOP from 40 ps to 280 ps behind START in 10 ps steps, one way up, one conversion every 2 ns. The control code reads the thermometer count of each conversion and takes the grid point below the lowest nonzero conversion and the grid point above the highest conversion short of full scale, each widened by 3 ps, as the fine range. This is the range that the previous two-way coarse pass gave, whose union grid was also 10 ps.

The fine pass sweeps that range upward and downward in turn, 40 steps each way, so the union covers it in half a step and every conversion follows one far away on the other side, as before. Conversions follow each other every 2 ns, START is high for 1.4 ns, and Q is read 1.8 ns after START. A reference period without START follows, and then two conversions a reference period apart, at the low and the high end of the range. They give the hold check, with Q read 4.5 ns after START as the logic does, and the supply power over those two whole reference cycles.

Both passes use trapezoidal integration with trtol = 1 and reltol = 5e-4, and each tran limits the step to 100 ps (section 5).

The deck writes the tables below.

| File | Contents |
|---|---|
| tdc_sweep.txt | supply, reference period, conversion period, read points, conversion count and fine range as set |
| tdc_fine.txt | START, STOP, supply current and Q[15:0] of the fine pass (wrdata, one time column) |

## 2 Figures

arlinq/tdc.py pairs every START rising edge with the first STOP rising edge after it and reads Q at the read point. A code edge lies halfway between the highest delay that reads below the code and the lowest that reads the code or above. The end-point fit puts edge k at t_off + k LSB, and the span is 16 LSB.

The output timing is taken from the hold pair only. The settling time is the earliest point of a 0.1 ns grid, from 0.3 ns after STOP up to the read point, from which Q keeps its value at the read point. Q is held when both conversions read 1 ns after STOP what they read 4.5 ns after START. The previous testbench took both over every conversion and reported 9.99 ns when Q had not settled 1 ns after STOP. The grid now continues past 1 ns, so such a conversion reports the first grid point at which it has settled.

A missing, empty or garbled table, a wrong number of START edges, a conversion without STOP or without room to read Q, or a sweep that does not reach codes 0 and 16 raises an error.

## 3 Latch Timing at 2 ns

With a 2 ns conversion period START is low for only 0.6 ns, and the lines of one conversion are still returning when the next one starts. At slow the latches then pass the new code only 1.4 ns to 1.6 ns after START, when the return of the previous conversion has reached them. Read 1.45 ns after START, about half the conversions gave a code that was still moving (code 8 where 0 or 16 was expected, run/tdc-dev/t2-slow), and the coarse pass set a fine range of 27 ps to 243 ps instead of 137 ps to 233 ps. Read 1.8 ns after START, before the next START, the same run gave every code edge within 0.32 LSB of the previous testbench.

Q is therefore read 1.8 ns after START, and the settling time and hold check come from the hold pair, which is preceded by a reference period without START so that it starts from idle lines as in the loop. The timing of Q in the short conversions belongs to the testbench, not to the loop, and gives no figure.

## 4 Comparison with the 8 ns Testbench

The 2 ns deck, then at reltol = 1e-4 with a 20 ps step limit, was run by the sign-off run of commit a4c7ae1 (blocks bench, folders blocks/CORNER/tdc). Its code edges were compared with those of the previous testbench, run from a copy in run/tdc-baseline, by the comparison script in run/tdc-compare. The previous testbench's fast run was stopped unfinished, so at fast only the end-point figures of the last sign-off run of the previous testbench are compared.

| Figure | tt, previous | tt, new | slow, previous | slow, new | fast, previous | fast, new |
|---|---|---|---|---|---|---|
| Largest code edge difference (LSB) | | 0.042 | | 0.212 | | not compared |
| LSB (ps) | 4.041 | 4.045 | 5.430 | 5.435 | 3.03 | 2.966 |
| Span (ps) | 64.66 | 64.72 | 86.88 | 86.96 | 48.5 | 47.45 |
| Offset (ps) | 88.16 | 88.17 | 122.21 | 122.13 | 66.7 | 67.63 |

Every code edge lies within 0.5 LSB of the previous testbench's at tt and slow. At fast the first and last code edges move by 0.9 and 0.1 ps, or 0.3 and 0.03 LSB. An earlier version of the new deck read Q 1.45 ns after START in the coarse pass, where about half of the slow conversions had not settled, so its fine range came out too wide. Q is now read 1.8 ns after START.

## 5 Run Cost

The deck holds 676 transistors. The TDC has 636 (20 line stages of six, 16 arbiters of 30, the START replica, two capture cells and the enable chain), the 16 load inverters have 32 and the two drivers have 8. Every Newton iteration evaluates all of them, and device evaluation took 90 % of the analysis time.

The previous testbench took 2601 s of CPU at slow and 2762 s at tt on the shared machine. In the sign-off run of a4c7ae1 the 2 ns deck took about 30 to 45 CPU minutes a corner (most at fast), read from the process table while the run was going, with 11 to 14 processes on the 8 cores. At reltol = 1e-4 a 2 ns conversion needed about 465 accepted and 150 rejected time points and 2,000 Newton iterations, or about 16 s of CPU on the loaded machine.

The steps are set by the truncation error, not by the step limit or by metastability. They are 2 to 4 ps for the first 0.85 ns after START, while the lines and the arbiters switch, and 4 to 9 ps after START falls, while the lines return. The 20 ps limit was reached only between 0.9 ns and 1.35 ns after START and in the idle periods. In the fine pass of the sign-off run at tt every conversion took between 446 and 477 accepted points, whatever code edge it lay near, so an arbiter close to balance does not force small steps. Steps below 1 ps follow the corners of the START and STOP sources and make about 10 % of the points.

The options were compared on six coarse conversions (STOP set 100 ps to 150 ps behind START) at tt, as listed below. The edge shift is the largest change, over the six conversions and the 16 arbiters, of the measured STOP delay less the arrival difference of the two lines at the arbiter, against the previous options. A code edge moves by that amount. The CPU times were taken with 6 to 8 busy cores.

| Options | Newton iterations | Accepted points | Rejected points | CPU (s) | Edge shift (ps) | Run |
|---|---|---|---|---|---|---|
| trtol = 1, reltol = 1e-4, 20 ps limit (previous) | 15,027 | 3,215 | 1,080 | 119 | | run/h-tdc/ref |
| trtol = 1, reltol = 2.5e-4 | 11,279 | 2,351 | 837 | 105 | 0.21 | run/h-tdc/r2 |
| trtol = 1, reltol = 5e-4, 100 ps limit (as built) | 8,939 | 1,802 | 656 | 78 | 0.59 | run/h-tdc/r5x |
| trtol = 7, reltol = 1e-4 | 8,417 | 1,700 | 508 | 76 | 0.77 | run/h-tdc/t7 |
| trtol = 1, reltol = 1e-3 | 6,955 | 1,515 | 373 | 64 | 1.06 | run/h-tdc/r3 |
| trtol = 2, reltol = 1e-3 | 5,688 | 1,271 | 230 | 56 | 1.48 | run/h-tdc/m2 |
| trtol = 7, reltol = 1e-3 (ngspice default) | 4,074 | 1,031 | 2 | 42 | 3.90 | run/h-tdc/d7 |
| gear, maxord = 4, trtol = 1, reltol = 1e-4 | 20,120 | 4,340 | 1,708 | 187 | 0.21 | run/h-tdc/g4 |

At fast, with STOP set 70 ps to 120 ps behind START, the previous options took 17,803 iterations and 149 s (run/h-tdc/reff) and the built ones 10,101 iterations and 90 s, with an edge shift of 0.33 ps (run/h-tdc/r5xf).

The fine pass moves a code edge in steps of half a fine step, 0.83 ps at fast, so a shift of more than about 0.6 ps can move an edge by two steps, which is 0.56 LSB at fast. The options with larger shifts were therefore not used. Gear of order 4 agrees with the previous options to 0.2 ps but needs more points. The 100 ps step limit was tried only together with reltol = 5e-4 and is covered by the same check.

## 6 Check

The built deck was run once at each corner (run/h-tdc/new) and compared by run/h-tdc/compare.py with the sign-off run of a4c7ae1, whose deck and TDC netlist are exactly those of the previous deck (its figures and edges are kept in run/h-tdc/reference). The previous deck was run again at tt beside the new runs for its CPU time (run/h-tdc/old), and it gave exactly the code edges of the sign-off run. The comparison is given below.

| Figure | tt, previous | tt, new | slow, previous | slow, new | fast, previous | fast, new |
|---|---|---|---|---|---|---|
| Largest code edge difference (LSB) | | 0.235 | | 0.242 | | 0.252 |
| LSB (ps) | 4.045 | 3.987 | 5.435 | 5.486 | 2.966 | 3.015 |
| Span (ps) | 64.72 | 63.79 | 86.96 | 87.78 | 47.45 | 48.23 |
| Offset (ps) | 88.17 | 88.15 | 122.13 | 122.21 | 67.63 | 66.83 |
| Largest DNL (LSB) | 0.180 | 0.220 | 0.125 | 0.168 | 0.171 | 0.196 |
| Fine range (ps) | 97 to 173 | 97 to 173 | 137 to 233 | 137 to 233 | 67 to 133 | 67 to 133 |
| Q held | yes | yes | no | no | yes | yes |
| Settling time (ns) | 0.9 | 0.9 | 1.2 | 1.2 | 0.6 | 0.6 |
| Power (mW) | 0.2721 | 0.2722 | 0.2404 | 0.2405 | 0.3082 | 0.3084 |
| Fine pass, accepted points | 40,089 | 22,329 | 32,960 | 18,445 | 46,342 | 25,299 |
| CPU (min) | 36.2 | 20.8 | | 18.0 | | 23.6 |

Every code edge lies within 0.26 LSB of the previous deck's, and the fine range, the hold check, the settling time and the power are as before. Every transfer is monotonic at both options. The hold check fails at slow as before, since Q settles 1.2 ns after STOP there.

The CPU times of the corner runs were taken with 5 to 8 busy cores. The deck now takes 18 to 24 CPU minutes a corner, against 36 minutes before at tt and a budget of about 8. The 80 fine conversions and the hold pair take about three quarters of it. At the built options a 2 ns conversion still needs about 1,200 Newton iterations of 676 transistors, so the budget cannot be met with 80 fine conversions at the present accuracy.
