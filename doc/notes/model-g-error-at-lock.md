# G Error at Lock in the Loop Model

## 1 Finding

The sampled loop model (arlinq/model) runs the loop logic as it stood at commit b3f37d9, cycle-exact to the RTL, around the measured tables of the block benches. At FCW 25.125 it locks within 2.5 to 4.0 us from either G start (30 % high or low) with G within 1.1 % at every corner. Repeated at FCW_F 0.05, 0.15, 0.25, 0.35 and 0.45, it declares lock with G up to 10.7 % off. The figures below are from the model on the block tables of the sign-off run of commit 511f674, the two starts at each fraction.

| FCW_F | tt (G error at lock, %) | slow | fast |
|---|---|---|---|
| 0.05 | 0.46, 0.27 | 1.09, 0.14 | 0.10, 0.49 |
| 0.15 | 0.43, 1.09 | 1.27, 0.96 | 0.35, 0.26 |
| 0.25 | 10.71, 0.13 | 0.38, 1.88 | 0.77, 0.23 |
| 0.35 | 7.71, 0.82 | 0.10, 1.05 | 8.85, 7.16 |
| 0.45 | 8.78, 8.35 | 6.17, 6.80 | 8.06, 8.45 |

## 2 Cause

At tt and FCW 25.25 with G started 30 % high, the logic shifts to the tracking gear at cycle 155 with G at 10.43 against 9.22 (13 % high) and declares lock at cycle 308 with G at 10.21. In the tracking gear the G step is 2^-9, and G stood at 9.93 at cycle 500 and at 9.33 (1.2 % high) from cycle 1000 on. The gear shift counts 64 reversals of the G update sign, and these came while G was still 13 % off; why the update reversed so often there was not traced. The lock rule sees only the phase error, and a G error of 10 % puts a pattern of at most 0.1 (1 - PHR_F) UI less its mean on it, which stayed inside the 0.05 UI window at these fractions.

## 3 Fix

The trace of that run shows why the reversals came early. For the first 115 cycles the loop pulls in with the TDC at full scale and a phase error of one sign, and the single-cycle update, the sign of the error times the sign of (0.5 - PHR_F), then follows the PHR_F pattern and reverses every second cycle. The count stood at 59 of 64 when the pull-in ended.

The logic now sums the correlation over a block of four cycles (G_BLOCK) and moves G by the sign of the sum, and the gear shifts after 32 reversals of these block updates, at least 128 cycles. The near-integer rule keeps its update at each PHR_F wrap. The table below gives the worst lock time and G error over FCW_F 0.05, 0.125, 0.15, 0.25, 0.35 and 0.45, from both G starts, for the forms that were tried in the model (run/h-gshift, sweep.py and sweep2.py, on the block tables of the sign-off run of commit 511f674). A run that had not locked after 30 us reads no lock.

| Form | Lock time tt / slow / fast (us) | G error tt / slow / fast (%) |
|---|---|---|
| single-cycle update, 64 reversals (as it was) | 10.3 / 7.7 / 13.0 | 10.71 / 6.80 / 8.85 |
| single-cycle update, frozen while the TDC is saturated | 14.6 / 4.2 / 5.7 | 9.33 / 2.46 / 1.06 |
| blocks of 4, frozen while saturated, 64 reversals | no lock / 9.2 / 12.2 | 27.98 / 1.88 / 0.77 |
| blocks of 8, frozen while saturated, 64 reversals | 17.5 / 15.0 / no lock | 0.34 / 1.88 / 29.04 |
| blocks of 4, 16 reversals | no lock / 23.3 / no lock | 11.29 / 11.61 / 16.57 |
| blocks of 4, 32 reversals (adopted) | 7.1 / 6.4 / 8.6 | 0.69 / 1.88 / 0.80 |
| blocks of 8, 8 reversals | no lock / 6.9 / no lock | 20.37 / 1.88 / 23.56 |
| blocks of 8, 16 reversals | 10.5 / 7.9 / 13.1 | 1.22 / 1.88 / 0.60 |
| blocks of 8, 24 reversals | 11.8 / 8.6 / 14.8 | 1.42 / 1.88 / 1.07 |
| blocks of 8, 32 reversals | 13.1 / 9.9 / 16.5 | 1.22 / 1.91 / 0.56 |
| blocks of 16, 8 reversals | 15.4 / 11.6 / 20.0 | 1.20 / 1.88 / 0.57 |

Freezing the update while the TDC is saturated fails, because a G that is 30 % off saturates the TDC by itself, so G never moves. The adopted form was also run at FCW_F 0.05 to 0.95 in steps of 0.05, from both G starts and three DCO start phases (114 runs a corner, run/h-gshift/b4r32.txt). The worst lock time was 7.6, 7.0 and 9.3 us and the worst G error at lock 1.34, 1.88 and 0.80 % at tt, slow and fast. The RTL and the model's logic part carry the same change and agree register by register on every lock-step case. The behavioural loop testbench (G 26.5) still passes its 12 cases, now locking from G 30 % off in 9.6 to 12.9 us against 4.1 to 4.7 us before, because each coarse G step now takes four cycles.

## 4 Model Build

The logic part is compared register by register with the RTL in Icarus on every cycle of eleven cases (tests/test_model_logic.py). The first harness held rst_n low from time zero, so the asynchronous reset never saw a falling edge and every output read x; the harness now pulses rst_n low at 1 ps. The loop transfer first reported a stable loop with rho = 0 as unstable, because the integrator's pole at z = 1 stayed in the characteristic polynomial; with rho = 0 the integrator is now left out.
