# Divider Clock Gate Bias

## 1 Design

The DCO tank sits at VDD with about 0.4 V a side, so div2 takes its clock through 490 fF cap_cmim couplers. The clock gates are biased through 21 kohm from a resistor divider at 0.71 VDD (0.85 V at 1.2 V), which leaves the clock pair in saturation and the tail mirrors above 0.2 V of drain voltage at every corner.

## 2 Failure

The first version coupled the clock through 150 fF and biased the gates at 1.0 V. The 150 fF divided the tank swing by two against the clock pair gates, and at 1.0 V the clock pair ran in triode at the slow corner, so the current was never fully steered between the track and hold pairs. With a 0.3 V tank at 5.7 GHz the latches sat balanced and did not divide.

## 3 Fix

The couplers were enlarged to 490 fF and the bias lowered to 0.71 VDD. The table below compares the two biases in the divider prototype at the slow corner, 5.7 GHz and 0.3 V a side (run/divider/proto/out-slow-d1-amp0.3_fck5.7g_cload40f_cc500f_kt40_rl280_wd32u_wl24u_wc32u_vck1.0 and the same folder ending in vck0.85).

| Clock gate bias | IP swing (V pp) | Divides |
|---|---|---|
| 1.0 V | 0.04 | no |
| 0.85 V (as built) | 0.35 | yes |
