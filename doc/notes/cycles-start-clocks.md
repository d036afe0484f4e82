# Ten-Cycle Run: Start Clocks

## 1 Design

After reset the loop logic holds G at 1.0, and the DTC code runs two clocks ahead of the edge it converts. A code computed at logic clock k drives the DTC from clock k + 1 and converts the FREF rise that clock k + 2 measures. The first logic clock after reset is the loading clock (start_count 0), which loads the G preset, so the code it computes still uses the reset value of G. The effect of each start clock is given below for FCW 25.125 and G 26.53.

| Clock | start_count before | G used for the code | Code computed | Edge that the code converts |
|---|---|---|---|---|
| 1 | 0 (loading) | 1.0 (reset) | 2 | measured by clock 3 |
| 2 | 1 | preset | 21 | measured by clock 4 |
| 3 | 2 | preset | 18 | measured by clock 5 |
| 4 | 3 (aligning) | preset | 14 | measured by clock 6 |

The aligning clock loads the expected count and measures the first judged edge. It must therefore be clock 4 or later, so three start clocks (START_CYCLES 3) are the fewest with which the first judged edge carries a valid DTC code. This is the default of arlinq_loop, and arlinq_cosim passes no START_CYCLES, so the logic needs no new parameter. The table was read from an Icarus run of arlinq_loop at START_CYCLES 2 and 3 (run/cycles/start-check). At START_CYCLES 2 the aligning clock 3 measures the edge converted with code 2.

## 2 A Shorter Start

Clocks 1 and 2 come 4 ns apart, and clock 3 follows clock 2 by 6 ns, so that FREF runs at its own period from the edge that clock 3 measures on. A schedule with all three start clocks 4 ns apart was tried, which puts the first judged edge 2 ns after clock 3 and shortens the loop run by 4.0 ns, 4.1 % of its 96.8 ns (run/cycles/tt-new). Its loop took 1614 CPU s against 1723 s for the same placement on the former schedule (run/cycles/tt-old-schedule).

The shorter schedule moves the aligning edge by 4 ns, which is not a whole number of CKFB periods, so the placement of the first pre-run put FREF elsewhere (309.8 ps against 157.1 ps for the first fall), and the second pre-run moved FINE to 112 where the former schedule moves it to 111. In that case the tank ran about 0.5 MHz faster once FINE moved than at the preset, and the trajectory check of the verdict read -0.0141 UI against the 0.0125 UI limit, so the run at tt failed (locked = 0). The former schedule replayed on that placement read -0.0146 UI, so the failure belongs to the placement and not to the schedule. The preset interval of the shorter schedule is also only 4 ns, which moved the start offset by 0.07 MHz and the trajectory figure by 0.0023 UI, 18 % of its limit, against an 8 ns interval.

The former schedule is kept, because the saving is 4 % of the loop and the verdict at tt had no margin left with the placement it gives. The sign-off run of commit 22f3728 read 0.0057 UI on the former schedule at tt. The trajectory check's small margin at some placements stays open (pending row cycles-trajectory-margin).
