# DTC Delay after a Lower Code

## 1 Finding

The delay of a DTC code depends on the code converted at the edge before it. A code converts about 2 ps earlier when the previous edge stopped below its stage (a lower code) than when the previous edge ran through its stage (a higher code).

The short characterisation walks down from code 19 to code 0, and the full sweep rises from code 0 to code 39, with the same drivers, loads and settings. The differences are listed below (sweep less short deck). At tt the runs are run/dtc/sweep-tt/sweep and short, made before the counter's front end was added to both decks, and at fast run/dtc/sweep-fast/sweep and short, with the present decks.

| Code | Previous code in the sweep | Previous code in the short deck | tt (ps) | fast (ps) |
|---|---|---|---|---|
| 0 | 39 (warm-up) | 1 | +0.06 | +0.13 |
| 1 to 18 | one lower | one higher | -1.91 to -2.04 | -1.45 to -1.60 |
| 19 | 18 | 39 | -2.16 | -1.70 |
| 39 | 38 | 39 (warm-up) | -0.05 | -0.01 |

Code 0 has the same history in both runs, because the warm-up edge at code 39 ran through every stage, and it agrees. Code 39 is fed at the stage that the warm-up edge also fed, and it agrees as well. The step differs by less than 0.1 ps, because the shift is nearly the same for every code. The range agrees within 0.15 ps.

## 2 Cause

The first edge after the operating point converts about 3.3 ps late, because the floating nodes UP1 and FEED of each stage hold levels that only a conversion and its reset leave behind (note on DTC testbench run time). The level that a conversion leaves depends on whether the edge was fed into the stage, ran through it or stopped below it, so the same mechanism is the likely cause. It was not traced node by node.

## 3 Consequence for the Loop

At FCW 25.125 the code falls by about G/8 each reference cycle and wraps back up once in eight. Seven conversions in eight therefore follow a higher code, as in the short characterisation, and the conversion after the wrap follows a lower code and comes about 2 ps early. A 2 ps error on one cycle in eight has a fundamental of about 0.5 ps at the fractional spur, against the 4.5 ps allowed for the fundamental of the INL (ARLINQ Architecture, section 3). This is an estimate from the tt difference, and the fast difference gives about 0.4 ps. Other FCW fractions give other patterns, and at a fraction near one half every second conversion follows a lower code.

## 4 Status

The short characterisation keeps the walk-down order, which matches most conversions in the loop. The full sweep gives the delays after a lower code, so the loop model could take a code's delay from the sweep table whenever the previous code was lower. This has not been done, and the slow corner was not run.
