# Ten-Cycle Run Cost

## 1 Design

The bench spends most of its time in the loop run, which covers 96.7 ns: the start-up clocks of the logic, ten judged reference cycles and the count of the eleventh edge. The logic needs three clocks after reset before its first aligning clock, so the loop cannot start later in its own schedule. The time step is capped at 5 ps, which gives 64 points a CKFB cycle and 32 a tank cycle. The trapezoidal rule then lowers the tank frequency by about 0.3%. This is taken out because the band and fine runs use the same cap and the pre-run measures the frequency of the loop deck itself, and a pre-run is repeated only when the DCO misses its target by more than two fine codes (about 1 ps of drift a reference cycle).

## 2 Results

The table below gives the CPU time of each stage of the sign-off runs, with every block as schematic transistors. The machine ran eight to nine simulations on eight logical CPUs throughout, so the times are those of a loaded host.

| Stage | tt (s) | slow (s) |
|---|---|---|
| Band, fine, DTC and TDC fits | 458 | 420 |
| Operating point with shunt | 67 | 42 |
| Pre-runs of 4.5 ns | 2 x 114 | 2 x 119 |
| Loop run | 2196 | 1979 |
| Whole bench | 2949 | 2679 |
| Loop, per reference cycle | 182 | 164 |
| Loop time points | 21,423 | 21,256 |

The runs are run/cycles/signoff-tt and run/cycles/signoff-slow. The whole bench took 49.5 minutes of wall time at tt, so the 45-minute limit of the bench stopped the first attempts at tt and slow (run/cycles/signoff-tt-cut45, run/cycles/signoff-slow-cut45) in their loop runs. The earlier run with a 3 ps cap (run/cycles/cycles-tt) needed 32,589 points and 2895 s for its loop.

## 3 Open Points

The bench is not yet well below an hour of CPU at one corner. The loop costs about 0.1 s a time point, against the architecture's estimate of 30 ms, with the kit buffers at the logic's pins and 24 sampler loads counted in. No further cut has been run and checked.
