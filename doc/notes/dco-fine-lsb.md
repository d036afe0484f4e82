# DCO Fine-Bank LSB of One Minimum Varactor

## 1 Requirement

The fine bank has 255 binary-weighted minimum varactors a side (sg13_lv_nmos, w = 0.15 um, l = 0.13 um, rfmode = 1), and its LSB must lie between 0.35 and 0.5 MHz. At 6.25 GHz the tank holds about 1.08 pF from each side to AC ground, so 0.42 MHz needs a change of 0.145 fF a side.

## 2 Failure

An AC run of one minimum varactor at typical, gate at 0.9 V, gave 1.22 fF with source and drain at 0 V (inversion) and 0.61 fF with them at 1.2 V (depletion), a change of 0.61 fF (run/dco/scratch). Tied straight to the tank, that is an LSB of about 1.8 MHz, four times the limit. The gate would also follow the VDD centre tap plus the swing, 1.71 V at fast against a source at 0 V.

## 3 Fix

The varactor gates of each side form one node (VAR_P, VAR_N) behind a 0.6 pF coupling cap_cmim, with 0.19 pF across the two nodes and a 200 kOhm rhigh to a bias of 3/4 VDD. The divider passes a fraction (Cc / (Cc + Cx))^2 of about 0.24 of each varactor step. The gate node swings about half the tank swing around 0.9 V, so the oxide stays near 1.1 V. The divider costs about 290 fF of fixed tank capacitance a side, which the coarse bank and the core had to leave room for.

## 4 Result and Limits

The LSB figures of the DCO testbench are given below (run/dco/r05-tt, r05-slow, r05-fast). The mean is taken over the bands that reach 6.1 to 6.4 GHz, and the single steps are taken in the band that holds 6.25 GHz.

| Corner | Mean (MHz) | Step 0-1 (MHz) | Step 127-128 (MHz) | Step 254-255 (MHz) |
|---|---|---|---|---|
| tt | 0.409 | 0.355 | 0.355 | 0.473 |
| slow | 0.391 | 0.341 | 0.324 | 0.435 |
| fast | 0.425 | 0.360 | 0.388 | 0.495 |

The mean lies inside 0.35 to 0.5 MHz at every corner, but the smallest step at slow does not. The step grows by about 1.3 from FINE 0 to FINE 255, because the varactors themselves change Cx. Halving that spread would need about 270 fF more fixed capacitance a side, which the top band at typical cannot afford.

The step at the 127-128 carry also depends on the source impedance of the FINE lines. The P and N varactors of a bit share one line, their currents at twice the tank frequency add, and the line ripple then changes the effective capacitance. In band 16 at typical the carry step was 0.351 MHz with the testbench's 1 kOhm drivers and 0.420 MHz with 1 Ohm (run/dco/dbg/carry_r1k, carry_r1). The testbench drives FINE through 1 kOhm, close to a small standard cell, so its steps hold for drivers of about that strength.
