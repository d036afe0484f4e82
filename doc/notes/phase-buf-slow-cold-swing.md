# CKFB Swing at the Slow-Cold Crossing

## 1 Design

CKFB is made from I by the fifth phase buffer. Its resistor-tailed input pair and mirror stage convert the divider output to a single-ended signal at ota_out, and two AC-coupled self-biased inverters (the inverter and the predriver) then bring it up to the driver, which carries the counter and 60 fF of wire in the loop or four sampler loads and 100 fF in the divider testbench. Only the div2 tails take their current from the bias cell. The two buffer tails are set by rppd resistors, and the inverter, predriver and driver run at whatever current their own trip point gives.

At the slow-cold crossing (ss, 1.14 V, -40 C, wcs passives) CKFB must still reach within 10% of the rails, that is below 0.114 V and above 1.026 V, with a duty cycle near 50%.

## 2 Failure

Every run of this note is a hand deck under run/crossing/. The decks include the schematic netlists of div2, phase_buf, bias, sampler_load and counter as built from xschem. Rows marked as a hand netlist use an edited copy of the phase_buf netlist, in which only the named devices differ. The divider decks (div-*) repeat the divider testbench with the same ideal tank (6.25 GHz, 0.4 V a side), kick and lane loads, no mismatch and a fixed 2 ps step, and read the last 2 ns of 8 ns. The single-buffer decks (sine-*) drive the CKFB buffer alone from a 3.125 GHz differential sine at 0.965 V common mode.

The table below follows the CKFB path in the divider decks from schematic cells (div-tt, div-slow-probe and div-slow_cold). Levels are the minimum and maximum over the window.

| Node | tt | slow | slow_cold |
|---|---|---|---|
| IP minus IN (V peak) | 0.392 | 0.282 | 0.269 |
| first stage difference (V peak) | 0.59 | 0.40 | 0.47 |
| ota_out (V) | 0.220 to 1.022 | 0.290 to 0.791 | 0.209 to 0.864 |
| inv_in (V) | 0.351 to 0.928 | 0.398 to 0.800 | 0.338 to 0.870 |
| inv_out (V) | 0.056 to 1.126 | 0.214 to 0.932 | 0.185 to 0.938 |
| predrive (V) | 0.031 to 1.182 | 0.218 to 0.960 | 0.246 to 0.943 |
| CKFB (V) | -0.030 to 1.244 | 0.065 to 1.078 | 0.085 to 0.988 |
| CKFB duty cycle | 0.509 | 0.504 | 0.473 |

The slow-cold duty cycle of 0.473 is close to the duty error of -2.8 to -3.0% that the divider testbench reads there on every lane. The single buffer driven at the slow-cold divider swing gives 0.097 to 0.976 V and 0.472 (sine-slow_cold-base, schematic), so the buffer alone reproduces the failure. With the counter as its load it gives 0.070 to 1.014 V (sine-slow_cold-base-counter, schematic, counter held in reset), close to the 0.08 to 1.02 V of the counter's clock-path deck (COUNT Margin Over the Lead Sweep, section 5).

## 3 Cause

The failure lies in the CMOS part of the buffer, whose trip-point current collapses when the two thresholds nearly fill the supply. The constant-current thresholds below were taken at 1 uA for w = 1.3 um, l = 0.13 um with the drain at mid-supply (vth-tt, vth-slow and vth-slow_cold, hand netlist of one device each).

| Corner | VTN (V) | VTP (V) | VDD minus both (V) |
|---|---|---|---|
| tt | 0.397 | 0.405 | 0.398 |
| slow | 0.383 | 0.395 | 0.362 |
| slow_cold | 0.508 | 0.527 | 0.105 |

At its self-biased trip point each inverter is left with about 50 mV of overdrive at slow-cold, so its current falls to a sixth of that at tt while its capacitance stays the same. The operating points and small-signal gains at 3.125 GHz of the CKFB buffer with the lane load are given below (ac-tt, ac-slow and ac-slow_cold, schematic buffer with zero-volt sources in its supply branches, inputs at 0.965 V). The front-end gain is ota_out per volt of differential input.

| Quantity | tt | slow | slow_cold |
|---|---|---|---|
| input stage current (mA) | 0.610 | 0.524 | 0.480 |
| mirror stage current (mA) | 0.617 | 0.460 | 0.442 |
| inverter and predriver current, each (uA) | 205 | 131 | 34 |
| driver current (uA) | 364 | 233 | 60 |
| front-end gain | 1.73 | 1.04 | 1.97 |
| inverter gain | 2.54 | 1.87 | 1.05 |
| predriver gain | 1.57 | 1.17 | 0.65 |
| driver gain | 1.86 | 1.25 | 0.69 |
| inv_in to CKFB | 6.3 | 2.4 | 0.41 |

The CML stages are not the limit. The divider swing at slow-cold is only 5% below that at slow, where CKFB still reaches the rails, and the buffer's front end has more gain at slow-cold than at slow. The low bias current (33.2 uA) lowers the divider swing by 31% against a trimmed 50 uA (0.269 against 0.388 V), yet the slow corner runs at 0.282 V with edges inside the limit. The inverter chain, by contrast, has less than unity small-signal gain at 3.125 GHz, so it passes a large-signal version of a sine rather than switching. The edge then depends on how far inv_in is driven past the trip point, so the duty cycle follows the input swing, and the first cycles after start-up are irregular while the coupling capacitors charge.

The driver and the load only decide where a weak predrive ends. Without any load the same buffer swings -0.061 to 1.223 V (sine-slow_cold-base-noload, schematic). A driver of twice the width loads the predriver further and makes it worse, at 0.116 to 0.903 V and a duty cycle of 0.437 to 0.456 (sine-slow_cold-pb_drive2x, hand netlist).

## 4 Repairs

Each candidate was run at slow-cold. A bias trim is represented by an ideal 50 uA unit current into the VBN diode in place of the bias cell. A replica tail that holds the divider swing at its typical value was not built, and it would give the trim figure, since the trimmed swing (0.388 V) matches the typical one (0.392 V) within 1%. The buffer change widens Rtail_ota (l = 2 um), which raises the mirror stage current and so the swing at inv_in. The results are listed below.

| Change | CKFB (V) | Duty cycle | Run | Source |
|---|---|---|---|---|
| none | 0.085 to 0.988 | 0.473 | div-slow_cold | schematic |
| bias trim to 50 uA | 0.034 to 1.088 | 0.486 | div-slow_cold-trim50u | schematic |
| Rtail_ota w = 3 um | 0.023 to 1.113 | 0.492 | sine-slow_cold-pb_ota15x | hand netlist |
| Rtail_ota w = 4 um | -0.001 to 1.151 | 0.497 | div-slow_cold-ota2x | hand netlist |
| Rtail_ota w = 6 um | -0.012 to 1.168 | 0.499 | div-slow_cold-ota3x | hand netlist |
| bias trim and w = 4 um | -0.014 to 1.171 | 0.499 | div-slow_cold-trim50u-ota2x | hand netlist |

The trim passes the 10% limit, but only by 80 mV and 62 mV, and the chain keeps its gain of 0.41. It leans on the larger divider swing, so a lower tank swing would take the margin away. The mirror stage current at slow-cold is 0.442 mA as built, 0.637 mA with w = 4 um and 0.758 mA with w = 6 um (ac-slow_cold-ota2x and ac-slow_cold-ota3x, hand netlist).

The margin against a smaller divider swing and against the loop's own load was checked with the single-buffer deck. The table below gives CKFB for a differential input of 0.20 V peak, about three quarters of the slow-cold divider swing, with the lane load, and for the counter load at the divider swing.

| Buffer | 0.20 V input, lane load | Run | Counter load | Run |
|---|---|---|---|---|
| as built | 0.200 to 0.861 V, 0.457 to 0.465 | sine-slow_cold-base-low | 0.070 to 1.014 V, 0.474 | sine-slow_cold-base-counter |
| w = 4 um | 0.059 to 1.054 V, 0.488 | sine-slow_cold-pb_ota2x-low | -0.019 to 1.160 V, 0.496 | sine-slow_cold-pb_ota2x-counter |
| w = 6 um | 0.026 to 1.110 V, 0.494 | sine-slow_cold-pb_ota3x-low | not run | |

With the counter load and a sine that starts at full amplitude, the CKFB period stays within 2 ps of 320 ps from 4.13 ns on as built and from 2.83 ns on with w = 4 um.

The cost and the effect at the other corners were read from the divider decks. The table below gives the mean supply current of the CKFB buffer, its CKFB levels and its duty cycle.

| Corner | Buffer | Current (mA) | CKFB (V) | Duty cycle | Run | Source |
|---|---|---|---|---|---|---|
| tt | as built | 2.861 | -0.030 to 1.244 | 0.509 | div-tt-probe | schematic |
| tt | w = 4 um | 3.108 | -0.032 to 1.249 | 0.509 | div-tt-ota2x | hand netlist |
| tt | w = 6 um | 3.243 | -0.033 to 1.250 | 0.509 | div-tt-ota3x | hand netlist |
| slow | as built | 2.124 | 0.065 to 1.078 | 0.504 | div-slow-probe | schematic |
| slow | w = 4 um | 2.390 | 0.031 to 1.119 | 0.505 | div-slow-ota2x | hand netlist |
| fast_hot | as built | 2.980 | -0.020 to 1.168 | 0.511 | div-fast_hot-probe | schematic |
| fast_hot | w = 4 um | 3.213 | -0.022 to 1.170 | 0.512 | div-fast_hot-ota2x | hand netlist |
| fast_hot | w = 6 um | 3.345 | -0.022 to 1.171 | 0.513 | div-fast_hot-ota3x | hand netlist |

At tt the buffer draws 3.43 mW as built, 3.73 mW with w = 4 um and 3.89 mW with w = 6 um, all within the 6 mW that each phase buffer may take. Note that the slow corner as built passes the limit by only 49 mV and 52 mV, so the same change also restores margin there.

## 5 Recommendation

Rtail_ota should be widened from 2 um to 6 um in every phase buffer, because the fault lies in the buffer and not in the bias. From these runs it is expected to give CKFB from -0.012 to 1.168 V with a duty cycle of 0.499 at slow-cold, 0.026 to 1.110 V with a quarter less divider swing, and 0.46 mW more per buffer at tt (2.8 mW for all six). A bias trim or a replica tail alone meets the limit with about 60 mV to spare, and it remains useful for holding the divider's own duty and quadrature over the crossings, but it is not needed for the CKFB swing.

## 6 Not Run

The following were not run, and every figure above is without mismatch:
- quad_error and duty over mismatch samples with the wider Rtail_ota, at slow-cold or at slow. Its effect on the edge spread described in Lane Timing over Mismatch at the Slow Corner is unknown.
- The loop and settling decks with a real DCO, whose tank swing at slow-cold depends on the same low bias current. The pre-run figures of 0.16 to 1.08 V and the dropped pulse were not reproduced.
- The w = 6 um buffer with the counter load, and either change at fast, slow_low_passives or fast_high_passives.
- A drawn replica tail, and a trim at fast_hot, where it would lower the divider current.
- The counter clocked and counting through div2 and the CKFB buffer. Here the counter was held in reset as a load.
- The DTC operating point of item R4-16 of the design review (section 5), although its FREF driver works with the same 0.105 V of threshold headroom.
