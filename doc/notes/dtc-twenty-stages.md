# DTC Cut to Twenty Stages

## 1 Design

The DTC holds 20 stages, with EK and EB 20 bits wide, where the first cut held 40. The range row needs 15 stages at fast (328 ps and one step at 24.5 ps a step), so 20 stages leave five in hand there and about 115 ps of margin. The top and end dummy stages stay, so the FREF rail now carries 22 stage loads instead of 42. The stage itself and the output buffer are unchanged.

The logic clamps the code to 19 and drives 20 EK and 20 EB lines. The co-simulation wrappers therefore have three output vectors (EK, EB and the rest), and the loop composition has 91 nodes. The short characterisation converts every code (section 3).

## 2 FREF Buffer

The FREF buffer now drives about half the load, so it was scaled to keep the FREFP edge at the chain as it was. The sizes are listed below.

| Device | 40 stages | 20 stages | Reason |
|---|---|---|---|
| MI2P | 24 um, 12 fingers | 13 um, 7 fingers | 0.2 pF over 22 stages at the 40-stage edge rate |
| MI2N | 12 um, 6 fingers | 6.5 um, 4 fingers | half of MI2P |
| MI1P | 4 um, 2 fingers | 2.5 um, 1 finger | taper of about five into MI2, 6 fF on the pin |
| MI1N | 2 um | 1.25 um | half of MI1P |
| CFREFP | 5 fF | 2.5 fF | the rail is half as long |

Three sizes were tried in a short deck that converts codes 19, 19, 10 and 0 after the warm-up edge, with the drivers and loads of the characterisation (run/dtc/explore). The 40-stage cell was run in the same deck at codes 39, 19, 10 and 0. The results at tt are listed below, from the schematic.

| Buffer | FREFP 20-80% rise (ps) | FREF pin to FREFP (ps) | Step, codes 0 to 19 (ps) | Run |
|---|---|---|---|---|
| 40 stages, 24/12 um | 81.5 | 134.9 | 34.39 | old40-tt |
| MI2 14/7 um, MI1 2.5/1.25 um | 77.5 | 132.0 | 34.47 | A-tt |
| MI2 12/6 um, MI1 2/1 um | 89.5 | 145.4 | 34.55 | B-tt |
| MI2 13/6.5 um, MI1 2.5/1.25 um (chosen) | 80.7 | 130.9 | 34.50 | C-tt |

The chosen buffer was then run at the other corners against the 40-stage cell. The FREFP edge rate stays within 1.4% at every corner, and FREFP arrives 3.5 to 4.7 ps earlier, because the smaller MI1 loads the pin less.

| Corner | Rise, 40 stages (ps) | Rise, 20 stages (ps) | Pin to FREFP, 40 stages (ps) | Pin to FREFP, 20 stages (ps) |
|---|---|---|---|---|
| tt | 81.5 | 80.7 | 134.9 | 130.9 |
| slow | 112.6 | 111.5 | 190.8 | 186.2 |
| fast | 59.2 | 58.4 | 99.2 | 95.7 |

## 3 Short Characterisation

The deck (benches/dtc.cir) converts code 19 at an unmeasured warm-up edge and then walks down from code 19 to code 0, 21 edges in all. Every code below 19 follows a higher code whose edge ran through its stage, as most conversions do in the loop (note on the DTC delay after a lower code). The table must hold codes 0 to 19 exactly once, and a table with a code missing or converted twice is refused with the code named. The step, t0 and INL come from the least-squares line through all 20 codes, and the range is code 19 less code 0.

The figures are listed below, from the schematic (runs run/dtc/short2-tt, short2-slow and short2-fast, made with `python -m arlinq.dtc FOLDER --corner CORNER`). These runs loaded FREF_DLY with a candidate stop gate that was tried in the counter at the time and not kept (note on the counter stop gate with an arm latch). With the counter's own stop gate restored as the load, the short characterisation gave steps of 34.558, 48.616 and 24.645 ps, range margins of 293.1, 546.0 and 115.0 ps and a largest INL of 0.056, 0.051 and 0.060 steps at tt, slow and fast, in 142, 130 and 139 CPU seconds (run/dtc/fix-tt, fix-slow and fix-fast), the same within 0.01 ps of step. The CPU time is that of the ngspice run, taken with a load average of about three. The 40-stage cell in its own deck (codes 39, 39 and 19 down to 0) was run once more on the same machine for comparison (run/dtc/base40).

| Figure | tt | slow | fast |
|---|---|---|---|
| Step (ps) | 34.557 | 48.616 | 24.645 |
| Step, 40 stages (ps) | 34.375 | 48.37 | 24.52 |
| t0 (ps) | 380.45 | 539.55 | 275.13 |
| G at FCW 25.125 | 9.214 | 6.549 | 12.920 |
| Range, codes 0 to 19 (ps) | 655.7 | 922.6 | 467.6 |
| Range margin (ps) | 293.1 | 545.9 | 114.9 |
| INL, largest (steps) | 0.056 | 0.051 | 0.062 |
| DNL, largest (steps) | 0.059 | 0.053 | 0.066 |
| Power (mW) | 0.321 | 0.283 | 0.369 |
| Power, 40 stages (mW) | 0.355 | 0.314 | 0.407 |
| Reference buffer (ps) | 71.84 | 96.97 | 56.10 |
| CPU time (s) | 154 | 157 | 164 |
| CPU time, 40 stages (s) | 265 | 254 | 272 |

The step is 0.13 to 0.25 ps (0.5%) longer than in the 40-stage cell, and t0 is 3.9 to 5.2 ps shorter, most of it from the earlier FREFP edge. The dtc_range row holds at every corner with 114.9 ps to spare at fast. An earlier run with the counter's own stop gate (run/dtc/short-tt, short-slow and short-fast) gave the same step within 0.002 ps and took 114 to 124 s of CPU.

The largest INL is that of code 19 at every corner, 0.05 to 0.06 step (1.5 to 2.5 ps) early against the line. Code 19 follows the warm-up edge at its own code, since no higher code exists. Codes 0 to 18 alone give 0.022 to 0.028 step, as in the 40-stage cell. In the loop code 19 also follows itself or a lower code, so the deck gives it the history it has there.

The full sweep (benches/dtc_sweep.cir) rises from code 0 to code 19 after the warm-up edge, so each code follows the next lower code. It was run once at tt beside the short deck (run/dtc/sweep-tt, 277 s of CPU for both decks). The differences are listed below (sweep less short deck).

| Code | Previous code in the sweep | Previous code in the short deck | Difference (ps) |
|---|---|---|---|
| 0 | 19 (warm-up) | 1 | +0.08 |
| 1 to 18 | one lower | one higher | -1.99 to -2.09 |
| 19 | 18 | 19 (warm-up) | -0.04 |

Codes 1 to 18 shift by the 2 ps of the note on the DTC delay after a lower code. Code 19 converts alike after code 18 and after itself, which supports the reading above. The end-point step of the sweep is 34.503 ps and its range 655.55 ps, against 655.67 ps in the short deck.

## 4 Loop

With G started 30% high at fast (16.8) and the offset code, the largest code is round(17.8) = 18, which lies inside the chain, and every code that the loop converts is in the table. The code clamps only once G exceeds 18.5, 1.43 times the fast G. The preset check of the loop runs refuses a G that with the offset passes code 19.

The behavioural loop testbench now uses a 24.5 ps step, so that its G started 30% high reaches code 18, and 19 ps for the clamp case. All 12 cases pass, and the worst G error of the drift case is 1.12% (run/logic/sim). The RTL holds no cal_fail flag yet, so its rule against code 19 could not be checked.

## 5 Open Points

The following points were not settled.

- The full sweep gives each code's delay after the next lower code only. Codes after other codes (after a wrap of more than one step, for example) were not swept, and the sweep was run at tt alone.
- The DTC jitter bench (benches/dtc_noise.cir) was run once at tt on the 20-stage cell with the codes in use of the model's test tables (codes 1 to 12, run/dtc/noise-tt), only to show that its path and device names still hold. Its jitter was not judged.
- The settling and ten-cycle decks and the loop composition were edited to the 20-bit buses but not run.
