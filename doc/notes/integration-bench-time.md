# Loop runs longer than their limits

## Cause

The plan timed the settling run at 20 minutes for 150 reference cycles and the
ten-cycle run at 15 minutes. The first cut of both is far slower. The settling
run at typical advanced about 22 reference cycles in 12 minutes on one core, so
150 cycles need about 80 CPU minutes. The ten-cycle run on transistors needed
about 43 minutes for its closed-loop part alone, on a loaded machine. Both
benches stop at their 45-minute limit in sign-off, so lock, count, sign and
power are not judged there yet. The DTC alone holds 599 transistors, where the
plan counted about 600 for every block that switches at the reference rate.

Running the five block benches of the `blocks` command side by side also loads
the machine beyond its cores while the corners run in parallel, so that bench
was given 100 minutes.

## Fix

Not done yet. The time step while the DTC and TDC are idle, the start-up before
the judged cycles and the fit runs are to be cut until each run meets its plan.
