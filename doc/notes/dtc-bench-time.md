# DTC Testbench Run Time

## 1 Design

This note describes the all-code testbench of the first cut. CI now runs the short characterisation of codes 0 to 19 and 39 (note on the DTC short characterisation), and the all-code program survives as the full sweep benches/dtc_sweep.cir, with the drivers and loads of the loop runs.

The DTC testbench benches/dtc.cir converted every code in one transient. FREF runs at 125 MHz, and the EK and EB lines change at each FREF falling edge, 4 ns ahead of the rising edge that they set, as the logic drives them. Each line is a PWL source with 100 ps ramps behind 5 kOhm, and FREF_DLY carries the 20 fF and 10 fF loads of the TDC START input and the counter, as before. The codes rise from 0 to 39 in single steps. Code 20 is held for two edges so that one whole reference period at a mid code carries no code change, and the supply power is averaged over that period, from 0.5 ns before the first of the two edges. The run takes 42 FREF edges and the first one, at code 39, is not measured (section 3).

Two behavioural sources count the EB and EK lines that are high. arlinq/dtc.py reads them at each FREF edge to name the code that the edge converts, so a code that the testbench never applies is reported as missing. The same module pairs each FREF edge with the single FREF_DLY edge that follows it before the next FREF edge and computes every figure. A reference period with no FREF_DLY edge or with two of them (a false edge from a code change, for example) stops the run.

The numerical settings are trap integration with trtol = 1, reltol = 1e-4 and a 100 ps step limit. The time step is set by the truncation error around the edges and grows to the limit while the chain is idle (section 4).

## 2 Comparison with the Earlier Testbench

The earlier testbench ran one transient of 4.6 ns for each code from the operating point, with the code applied 0.9 ns ahead of the FREF edge and the step limited to 2 ps, and then a separate 17.2 ns run for the power. It was copied unchanged to run/dtc-baseline and run at the three corners. The results are listed below. CPU time is the user and system time of the run command for one corner, on a machine with eight busy cores.

| Corner | Largest difference (ps) | Codes 10 to 39 (ps) | Step old (ps) | Step new (ps) | Range old (ps) | Range new (ps) | CPU old (s) | CPU new (s) |
|---|---|---|---|---|---|---|---|---|
| tt | -3.32 (code 1) | -2.66 to -2.46 | 34.272 | 34.249 | 1336.6 | 1335.7 | 1751 | 912 |
| slow | -3.37 (code 1) | -2.07 to -1.69 | 48.233 | 48.229 | 1881.1 | 1880.9 | 1802 | 824 |
| fast | -2.67 (code 1) | -2.53 to -2.12 | 24.439 | 24.407 | 953.1 | 951.9 | 1711 | 814 |

A difference is the new delay less the earlier one. The runs are run/dtc-baseline/tt, slow and fast and run/dtc-new/tt2, slow and fast. The step and the range agree within 1.2 ps of range at every corner, and the supply power within 0.1%. G differs by about 0.5% because it is now computed from the CKV/2 period at FCW 25.125 (318.4 ps) instead of a fixed 320 ps.

Every code differs by more than the 0.2 ps that was required. The difference is a shift of 1.7 to 2.7 ps that is nearly the same for codes 10 to 39 and grows by up to 1.3 ps more towards code 1. Most of it comes from the first-edge condition of section 3. The unmeasured first edge of the new run, which also starts from the operating point, lies within 0.09 ps of the earlier value for code 39 at fast, 0.64 ps at tt and 1.92 ps at slow, where the code is applied 4 ns ahead instead of 0.9 ns. The rest at slow was not explained.

The new testbench takes about 2.1 times less CPU than the earlier one, but 824 s at slow is well above the share of about 4 minutes (240 s) a corner that the blocks bench can give the DTC.

## 3 First Edge after the Operating Point

The first FREF edge after the operating point converts later than every following edge. Two nodes of the stage float in the low half of FREF and hold a level at the operating point that no conversion leaves behind:

- UP1, between MP2L and MP1L, is left only by leakage when ENB and IN are both high. It sits at 1.171 V at the operating point. After a conversion and its reset it holds about 0.94 V in a stage that the edge ran through (1.15 V in the first stage below the fed one) and about 1.37 V in the fed stage.
- FEED, between MNK and MNF, of every stage that is not fed, sits at 0.049 V at the operating point. After a conversion the FREF fall pushes it through MNF to -0.167 V, and it stays there because MNK is off.

The GATE node of the top dummy stage also differs (0.05 V against 0.45 V), but it is not in the timed path. Every other node, the internal nodes of the transistors included, agrees within 1 mV just before the first and the second edge (4.45 ns and 12.45 ns in run s0 below).

The runs below use a short deck with the stimulus and the numerical settings of the testbench (trtol = 1, reltol = 1e-4, 100 ps step limit). It converts code 39 at the first two edges, then code 0 and code 19. The .ic lines hold the named nodes at the values that they have just before the second edge, taken from the first run, while the operating point is solved.

| Run | Nodes set at the operating point | First edge (ps) | Second edge (ps) | First edge late by (ps) |
|---|---|---|---|---|
| run/h-dtc/s0-tt | none | 1721.60 | 1718.33 | 3.27 |
| run/h-dtc/fe1-tt | UP1 of every stage | 1720.14 | 1718.33 | 1.81 |
| run/h-dtc/fe4-tt | UP1 of every stage, FEED of every stage not fed, GATE of the top stage | 1718.79 | 1718.32 | 0.47 |

The two floating nodes therefore account for 2.8 of the 3.3 ps, in about equal parts. The remaining 0.47 ps was not traced. UP1 of the fed stage leaks from 1.374 V to 1.349 V over the 4.5 ns before the first edge in run fe4, which may explain part of it. In run s0 the lateness builds up in the fed stage. Against the second edge, FREFP is 0.22 ps late, ENB of stage 39 1.66 ps, the fed node CHAIN[40] 2.67 ps and MID of stage 39 4.86 ps, and the stages below gain back 1.4 ps within nine stages. Because the lateness arises in the fed stage and its feeder, the first edge is late by about the same amount whichever code it converts. Note that holding FEED of stage 39 as well (runs fe2-tt and fe3-tt) is wrong, because EK39 rises after the operating point and lifts that node to 1.25 V instead of 0.84 V.

The earlier testbench converted every code from the operating point, so each of its codes carried this offset, which is the likely source of most of the difference in section 2. In the loop the DTC converts at every reference edge, so the testbench starts with one unmeasured edge at code 39, which runs through every stage and resets it, and measures from the second edge on.

## 4 Numerical Settings and Run Cost

With trtol = 1, reltol = 1e-4 and a 100 ps step limit the full run at tt took 967 s of CPU with seven to eight busy cores (run/h-dtc/ref-tt, the deck unchanged except for an rusage command). Its delays equal those of run/dtc-new/tt2 to the last digit. The analysis took 36,831 time points, of which 26,163 were accepted and 10,668 rejected, and 123,327 Newton iterations. The device load took 896 s of the 1002 s analysis, the factorization 50 s and the solution 13 s, so the cost is set by the count of iterations over about 600 PSP transistors. The accepted points fall into three parts of each reference period:

| Part of the period | Accepted points | Share |
|---|---|---|
| 0 to 2 ns after the FREF rise (launch and chain) | 18,428 | 70% |
| 0 to 1.5 ns after the FREF fall (reset and code change) | 5,771 | 22% |
| rest, at the step limit | 1,964 | 8% |

While the edge runs down the chain the step is about 2.3 ps, or about 15 accepted points a stage.

Each setting was tried first in the short deck of section 3 (four edges at codes 39, 39, 0 and 19) against run/h-dtc/s0-tt. The largest change is that of any of the four edges. The CPU times were taken with seven to nine busy cores.

| Run | Setting | Accepted | Rejected | Iterations | CPU (s) | Largest change (ps) |
|---|---|---|---|---|---|---|
| s0-tt | trtol = 1, reltol = 1e-4, 100 ps limit | 2754 | 1125 | 13,026 | 108 | 0 |
| s1-tt | trtol = 0.1, default reltol | 2757 | 1138 | 11,942 | 95 | -0.085 |
| s2-tt | trtol = 10, reltol = 1e-4 | 1363 | 579 | 7,412 | 46 | +4.43 |
| s3-tt | 1 ns step limit | 2567 | 1138 | 12,565 | 111 | +0.032 |
| s5-tt | trtol = 0.0333, reltol = 3e-3, 1 ns limit | 2565 | 1126 | 10,995 | 91 | -0.248 |
| s7-tt | KLU solver | 2753 | 1132 | 13,041 | 108 | -0.024 |

The truncation bound is the product of trtol and reltol, so s1 keeps the time points of s0 and only loosens the Newton test. Run s2 shows that the time points decide the delays, since a bound ten times looser halves the cost and moves code 39 by 4.4 ps. The Newton test cannot be loosened further either, since s5 moves code 39 by 0.25 ps. A run at reltol = 1e-2 (s6) was stopped before its end and gave no figures. The KLU solver cut the factorization and solution from 6.8 s to 4.5 s. The 1 ns limit removes most of the idle points, but these are only 8% of the run.

The settings of s1, s3 and s7 together were then run in full at the three corners and compared with the present deck. The reference at tt is run/h-dtc/ref-tt and those at slow and fast are run/dtc-new/slow and fast, whose deck differs from the present one only in two comments. The CPU times of the reference at slow and fast are those of section 2, taken with eight busy cores. The new runs had six to eight busy cores, except that the load fell to two during the run at fast.

| Corner | Largest difference (ps) | Step old (ps) | Step new (ps) | Range old (ps) | Range new (ps) | Power old (mW) | Power new (mW) | CPU old (s) | CPU new (s) |
|---|---|---|---|---|---|---|---|---|---|
| tt | -0.082 (code 37) | 34.249 | 34.248 | 1335.71 | 1335.67 | 0.5668 | 0.5666 | 967 | 872 |
| slow | -0.566 (code 37) | 48.229 | 48.226 | 1880.95 | 1880.80 | 0.5003 | 0.5003 | 824 | 880 |
| fast | -0.055 (code 23) | 24.407 | 24.406 | 951.87 | 951.82 | 0.6510 | 0.6511 | 814 | 790 |

The runs are run/h-dtc/cand-tt, cand-slow and cand-fast. At tt the new settings cut the Newton iterations from 123,327 to 108,402 and the CPU by 10%. At tt and fast every code stays within 0.09 ps. At slow codes 32, 37 and 38 move by -0.46 to -0.57 ps while their neighbours move by about -0.1 ps, so the combined setting fails the 0.2 ps check and is not used. Which of the three changes moves slow was not isolated.

The testbench therefore keeps trtol = 1, reltol = 1e-4 and the 100 ps limit. The cost is set by the launch, the chain and the reset of 42 edges at the time step that the present delays rest on. A truncation bound that halves the cost moves the delays by several picoseconds, and the idle time, the solver and the Newton test are together worth about 10% of the run at tt. The target of about 240 s a corner cannot be reached while every code stays within 0.2 ps of the present figures.

## 5 Open Points

The following points were not settled.

- The CPU time is 810 to 970 s a corner against about 240 s. No setting was found that cuts the time points of the launch, the chain or the reset and keeps every code within 0.2 ps of the present delays. Fewer edges, a different code order or a shorter reference period change the state of the floating nodes of section 3 at each edge and were not tried.
- Codes 0 to about 8 still drift by up to 1.3 ps from the shift of the higher codes, which raises the INL and DNL to 0.03 to 0.05 step against 0.004 to 0.011 step in the earlier testbench. The level of UP1 and FEED at each edge depends on what the stage did at earlier edges, so the delay of a code may depend on the codes before it, in the testbench and in the loop. No run has measured this.
- The last 0.47 ps of the first-edge offset was not traced.
