# DTC Short Characterisation

## 1 Design

The DTC is characterised by one deck, benches/dtc.cir, which converts codes 0 to 19 and code 39 in one transient, one code a reference edge. The blocks bench, the settling run and the ten-cycle run each call the same function (`characterise` in arlinq/dtc.py) in their own folder, so every bench measures the DTC the same way. Codes 0 to 19 are every code of the 20-stage chain, and they cover the codes in use at every corner, G started 30% high at fast included. Code 39 was converted for the range row of the 40-stage cell. Since the cut to 20 stages the deck converts codes 19 down to 0 after a warm-up edge at code 19, and the figures of this note are those of the 40-stage cell (note on the DTC cut to twenty stages).

The DTC sits between the drivers and loads of the loop. They are listed below.

| Port | Driver or load in the deck | In the settling run | In the ten-cycle run |
|---|---|---|---|
| FREF | pulse source with 50 ps edges behind 50 Ohm, kit buffer sg13g2_buf_4 on VDDD | the same | the same |
| EK, EB | kit inverter sg13g2_inv_1 on VDDD fed the complement, 50 ps ramps | kit inverter from a dac_bridge | sg13g2_buf_1 behind 2 kOhm from a dac_bridge |
| FREF_DLY | front ends of the TDC and the counter | the whole TDC and the input of a sg13g2_buf_1 for the counter | the whole TDC and the whole counter |

The output stage of sg13g2_buf_1 is that of sg13g2_inv_1, so the code lines see the same driver in both loop runs. Each front end holds every device whose gate is on START or FREF_DLY, with the devices and wires that those drive: the TDC's stop-gate replica, both capture gates and the first stage of its lines, and the counter's retiming flop, stop gate and the edge detector of its reference watchdog. STOP and CK are held low, as they are when FREF_DLY rises in lock. The whole TDC holds 636 transistors and the whole counter about 300, against 599 in the DTC, and each front end gives the delays of its whole cell within 0.06 ps (section 5). The front ends must follow the TDC and counter cells when those change. A supply of their own (VLOAD) keeps them out of the DTC's power.

The code lines change at the FREF falling edge ahead of the edge that they set, as the logic drives them. Each delay is taken from the crossing at VDD/2 of the DTC's FREF pin (the buffer output) to that of FREF_DLY. The phase deck of the settling-run fit measures from the buffer input instead, which adds the buffer delay of 74.9 ps at tt.

## 2 Code Order

The first edge after the operating point converts about 3.3 ps late (note on DTC testbench run time), so edge 0 converts code 39 and is not measured. It runs through every stage and resets it. Edge 1 converts code 39 again for the range, and edges 2 to 21 walk down from code 19 to code 0.

The order follows the loop. At FCW 25.125 the reference phase advances by one eighth of a CKV/2 period each reference cycle, so the code falls by about G/8 (1.2 steps at tt, 1.6 at fast, 0.8 at slow) and wraps back up once in eight cycles. In the loop a code therefore mostly follows a code one or two steps higher, whose edge ran through its stage. In the deck every code from 19 down follows the next higher code, which gives its stage the same history. The code after the wrap follows a lower code, and the deck has no such edge (note on the DTC delay after a lower code).

arlinq/dtc.py reads the code at each FREF edge from two monitors that count the EB and EK lines, and it refuses a run whose edges convert other codes or another order than the deck sets.

## 3 Results

The table holds the delay of every converted code, the line through codes 0 to 19 and the range. Its fields are listed below.

| Field | Unit | Meaning |
|---|---|---|
| codes | | converted codes, rising |
| delays | s | FREF pin crossing to FREF_DLY crossing, each code |
| t0, step | s | least-squares line through codes 0 to 19 |
| inl | steps | largest distance of codes 0 to 19 from the line |
| top_delay | s | code 39 |
| range_margin | s | code 39 less code 0, less 328 ps and one step |
| power | W | DTC supply (VDD) over the periods of codes 19 down to 1 |

`code_delays` gives a delay for every code, measured where converted and from the line elsewhere, and the loop model takes its delays from it. The table is written as dtc_table.txt in the run folder and read back by `read_table`.

The figures at tt and fast are listed below (runs run/dtc/tt2 and run/dtc/fast2). The CPU time is that of the ngspice run, with seven to nine busy cores.

| Figure | tt | fast |
|---|---|---|
| Step (ps) | 34.375 | 24.521 |
| t0 (ps) | 384.95 | 278.98 |
| G at FCW 25.125 | 9.263 | 12.985 |
| INL, largest (steps) | 0.025 | 0.029 |
| Code 39 (ps) | 1721.89 | 1232.39 |
| Range margin (ps) | 975.4 | 601.6 |
| Power (mW) | 0.355 | 0.407 |
| Reference buffer (ps) | 74.87 | 58.42 |
| CPU time (s) | 240 | 246 |

The delay of each code in ps is listed below.

| Code | tt | fast | Code | tt | fast |
|---|---|---|---|---|---|
| 0 | 384.09 | 278.26 | 10 | 728.91 | 524.32 |
| 1 | 418.96 | 303.21 | 11 | 763.24 | 548.79 |
| 2 | 453.61 | 328.00 | 12 | 797.54 | 573.31 |
| 3 | 488.19 | 352.65 | 13 | 831.88 | 597.79 |
| 4 | 522.66 | 377.26 | 14 | 866.20 | 622.27 |
| 5 | 557.08 | 401.82 | 15 | 900.47 | 646.70 |
| 6 | 591.49 | 426.36 | 16 | 934.80 | 671.21 |
| 7 | 625.89 | 450.86 | 17 | 969.11 | 695.68 |
| 8 | 660.24 | 475.33 | 18 | 1003.43 | 720.15 |
| 9 | 694.59 | 499.83 | 19 | 1037.89 | 744.77 |
| | | | 39 | 1721.89 | 1232.39 |

The power is lower than the 0.567 mW of the earlier testbench at tt because it is averaged over codes 19 to 1, which run half as many stages on average, instead of over code 20 held.

## 4 Comparison with the Earlier Testbench and the Phase Deck

The earlier testbench converted every code in rising order, with 5 kOhm code lines, a kit buffer driven straight from a 100 ps source, and 20 fF and 10 fF capacitors on FREF_DLY. It was run once more at tt (run/dtc/old/tt, 362 s of CPU with two to seven busy cores). Against it, the new delays are later by 1.49 ps at code 0, 3.50 to 4.52 ps at codes 1 to 18, 4.75 ps at code 19 and 3.59 ps at code 39. The step is 34.375 ps against 34.249 ps (end-point over 40 codes), the range 1337.8 ps against 1335.7 ps, and the INL 0.025 step against 0.040 step. Code 0 follows the warm-up edge in the earlier testbench and code 1 here, and codes 1 to 19 follow a lower code there and a higher code here, which accounts for about 2 ps (note on the DTC delay after a lower code). The rest comes from the drivers and loads (section 5).

The settling-run fit converts codes 0, 20 and 39 from the supply ramp, each at its first conversion, and measures from the buffer input. Less the buffer delay, its delays are listed below against the new deck (code 20 from the new line). The runs are run/dtc/phase-tt and run/dtc/phase-fast.

| Corner | Code 0 (ps) | Code 20 (ps) | Code 39 (ps) |
|---|---|---|---|
| tt, phase deck | 376.58 | 1062.80 | 1716.97 |
| tt, difference from the new deck | -7.51 | -9.66 | -4.92 |
| fast, phase deck | 273.40 | 762.75 | 1229.23 |
| fast, difference from the new deck | -4.86 | -6.65 | -3.16 |

The phase deck loads FREF_DLY with a buffer input in place of the counter, which makes every delay about 8.8 ps early at tt (section 5). The first-conversion offset of section 2 then makes codes 0 and 39 later again by a few picoseconds.

## 5 Checks

Each check compares the edges that both runs convert. The first three runs stop after edge 5, so they compare the two edges at code 39 and codes 19 to 16 at tt. They were run on the deck before the counter's front end was added, with a buffer input in its place.

| Check | Largest change | Runs |
|---|---|---|
| Whole TDC with STOP held low in place of its front end | +0.054 ps | run/dtc/e2_tdc-tt against run/dtc/tt |
| Code lines as PWL sources behind 5 kOhm in place of kit inverters | +2.29 ps | run/dtc/e1_lines-tt against run/dtc/tt |
| Whole counter with CK held low in place of a sg13g2_buf_1 input | +8.83 to +8.87 ps at every edge | run/dtc/e3_counter-tt against run/dtc/tt |
| Front end of the counter in place of the whole counter | -0.042 ps | run/dtc/e5_front-tt against run/dtc/e3_counter-tt |
| KLU and a 1 ns step limit, every edge at tt | -0.050 ps | run/dtc/e4_klu-tt against run/dtc/tt |
| KLU and a 1 ns step limit, every edge at fast | -0.054 ps | run/dtc/fast2 against run/dtc/e6_settings-fast |

The front ends therefore stand for the whole cells. The code-line driver cannot be simplified, because the lines that are held during a conversion pick up charge from the stages, and a weaker driver lets every delay grow by 1.2 to 2.3 ps. The counter cannot be left out either. The whole TDC took 238 s of CPU for six edges, about as much as the whole deck of 22 edges with the front ends. KLU and the 1 ns step limit cut the accepted time points at fast from 13,282 to 12,149 and the CPU time from 280 s to 246 s.

The deck takes 240 to 246 s of CPU a corner with seven to nine busy cores, against 362 s for the earlier testbench on the same machine with two to seven busy cores, and 810 to 970 s recorded for it under the load of a whole sign-off run. It accepts 12,065 time points at tt against 26,163, so the 22 edges cost about half of the 42. The kit inverters on the 80 code lines and the two front ends add about 250 transistors to the 599 of the DTC, which takes back part of that gain.

## 6 Open Points

The following points were not settled.

- The settling run and its phase deck put a sg13g2_buf_1 input where the counter loads FREF_DLY, so their DTC delays are about 8.8 ps earlier than in the loop at tt. Either their decks take the counter's front end, or the settling run's model must allow for the offset.
- The delay of a code depends on the code before it (note on the DTC delay after a lower code). The table holds the delays after a higher code.
- The slow corner was not run with this deck.
