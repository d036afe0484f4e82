# COUNT Margin Over the Lead Sweep

## 1 Design

The COUNT flops take the Johnson state at CKR, which `counter_retime` raises three gate delays after the first CK fall that follows FREF_DLY. The J taps switch 95 to 164 ps after a CK rise at tt and 139 to 239 ps at slow, so the J data window runs from the latest tap edge after one CK rise to the earliest after the next. CKR must sit inside that window with at least 25% of a CKFB period (78 ps at 3.2 GHz) on either side, at every corner and at the slow-cold crossing.

## 2 Failure

With sixteen tests the lead sweep visits every Johnson state (note on the counter lead sweep, section 5). At slow the smallest setup was 85.1 ps and the smallest hold 126.1 ps (run/counter/path16-slow), a margin of 0.267 of the period. CKR rose 186 ps after the CK fall, early in the window, so the setup side was within 5 ps of the limit while the hold side had 48 ps to spare.

## 3 Fix

MN4, the device of `counter_retime` that pulls the CKR driver input down, was narrowed from 1.5 um to 1.1 um. CKR now rises about 10 ps later at slow and 7 ps later at tt, which centres it in the window. A width of 0.8 um centred it at slow (108.5 ps of setup, 103.3 ps of hold, run/counter/mn4-slow) but moved it past the centre at tt (hold 111.6 ps) and fast (hold 123.6 ps), and the 3.5 GHz pass of the counter testbench then failed at slow (counter_fmax_ok 0, run/counter/sweep-mn4-slow), so it was not kept.

## 4 Results

The table below gives the COUNT figures of the lead sweep on the schematic, before and after the change. The run after the change at fast used the built netlist (run/counter/final-fast), and those at tt and slow used the schematic netlist with MN4 at 1.1 um (run/counter/mn4b-tt and mn4b-slow), which equals the netlist built from the schematic as it now stands.

| Figure | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| counter_setup_ps | 119.4 | 126.4 | 85.1 | 94.6 | 132.0 | 137.1 |
| counter_hold_ps | 130.2 | 123.3 | 126.1 | 116.8 | 137.4 | 132.2 |
| counter_margin_fraction | 0.376 | 0.388 | 0.267 | 0.297 | 0.414 | 0.415 |
| counter_retime_ps | 127.2 | 134.1 | 186.4 | 195.8 | 91.3 | 96.5 |
| CPU (s) | 258 | 251 | 233 | 250 | 264 | 301 |

The counter testbench (benches/counter_sweep.cir) read every flag as 1 after the change at slow, including the 3.5 GHz pass (run/counter/sweep-mn4b-slow), and at tt and fast (run/counter/sweep-final-tt and sweep-final-fast).

## 5 Slow-Cold Crossing

The clock-path deck does not give a COUNT margin at the slow-cold crossing (ss, 1.14 V, -40 C). CKFB swings only from 0.08 to 1.02 V there, as item R4-15 in section 5 of the design review of the architecture found, and with band 25 and FINE 87 the characterisation stopped because the test with the largest lead did not pass its CK rise (run/counter/path16-slow_cold). Only 3 of the 16 tests raised CKR. With a full-swing CK from kit inverters the counter testbench read every flag as 1 at slow-cold, including the 3.5 GHz pass (run/counter/sweep-final-slow_cold, 95 CPU seconds), so every COUNT it checked was correct. That testbench does not measure setup and hold, and the margin at this crossing stays open until the CKFB buffer gives full-swing edges.
