# Divider Testbench Run Time

## 1 Design

The divider testbench simulates the divider, all six phase buffers and their 24 sampler loads, about 600 transistors. It takes its edges from 5 ns on, averages four divided cycles and limits the time step to 1.5 ps. One run takes about 70 s of CPU, so the 90 sign-off runs (30 samples at three corners) cost about 1.8 CPU hours.

## 2 Failure

The earlier testbench took its edges from 12 ns on, averaged eight cycles and limited the step to 1 ps. A run took about 4 minutes of CPU, and the 90 runs about 6 CPU hours, which left no room for the other long benches in the CI time. The 12 ns window was needed because the first phase buffer settled for about 10 ns with mismatch (see Divider Start-Up in the Testbench).

## 3 Fix

The phase buffer now starts close to its working point and settles within about 4 ns of the kick, so the window starts at 5 ns. Once settled the lanes repeat exactly from cycle to cycle, so four cycles serve as well as eight. The step was chosen from the comparison below. Every run is from schematic transistors with the present phase buffer, at the slow corner with mismatch seed 1, and the CPU time is for one run on a shared machine with six to eight busy cores.

| Window from | Cycles | Step limit | quad_error (deg) | duty (%) | CPU (s) | Run |
|---|---|---|---|---|---|---|
| 12 ns | 8 | 1 ps | 2.629 | 1.165 | 244 | run/divider/cmp/long-slow-s1 |
| 8 ns | 4 | 2 ps | 2.761 | 1.170 | 98 | run/divider/cmp/s8-slow-s1 |
| 5 ns | 4 | 2 ps | 2.742 | 1.176 | 64 | run/divider/cmp/short-slow-s1 |
| 5 ns | 4 | 1.5 ps (as built) | 2.687 | 1.184 | 70 | run/divider/cmp/s5p15-slow-s1 |
| 5 ns | 4 | 1 ps | 2.647 | 1.191 | 120 | run/divider/cmp/s5p1-slow-s1 |

The window start moves the quadrature error by 0.02 degrees and the step limit by up to 0.11 degrees. At 1.5 ps the error stays within 0.06 degrees (2 % of the limit) and the duty error within 0.02 % of the long run. At tt with seed 1 the long run gave 0.703 degrees and 1.037 % (run/divider/cmp/long-tt-s1) and the 5 ns window with a 2 ps step gave 0.689 degrees and 1.023 % (run/divider/cmp/short-tt-s1).

The power figures are now averaged over the same whole cycles as the edges. The earlier window ended part way through a cycle. Over it the present buffer read 3.43 mW at tt with seed 1 (run/divider/cmp/long-tt-s1), and over whole cycles it reads 3.47 mW (run/divider/signoff-tt5, sample 1).
