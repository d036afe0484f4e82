# Loop Runs Longer than Their Plan

## 1 Cause

The plan timed the settling run at 20 minutes for 150 reference cycles and the
ten-cycle run at 15 minutes. The first cut of both was far slower. The settling
run needed about 80 CPU minutes for 150 cycles, and the ten-cycle run about 43
minutes for its closed-loop part alone. Both stopped at their 45-minute limit in
sign-off, so lock, count, sign and power were not judged there. The deck of the
settling run holds about 1,470 transistors where the plan counted about 600,
because the TDC and the kit cells at the logic's pins had not been counted, and
the XSPICE bridges hold trtol at 1.

## 2 Fix

The settling run now stops on a count once lock has held, its corner fit runs
fewer and shorter decks, and the pin drivers of the DTC are kit inverters. The
ten-cycle run starts from a stored operating point and a 5 ps step cap. The
notes on the settling run's CPU time and on the ten-cycle run's cost give the
figures: about 52 CPU minutes for the settling bench at tt (31 s a reference
cycle) and about 49 for the ten-cycle bench (182 s a reference cycle).

The block benches of the `blocks` command now run two at a time, with the TDC
transfer (about 35 CPU minutes) first, so that the three corners and the loop
runs of one sign-off run do not crowd the cores. Each long bench has a limit of
120 minutes, about twice its CPU time, because every corner of every bench
shares 8 cores in one sign-off run.

## 3 Open

Both loop runs are still two to three times their plan, and a sign-off run takes
well over the 30 minutes that CI aims at. The settling run's clock path deck and
the ten-cycle run's time points per cycle are the next places to cut.
