# TDC Short Characterisation

## 1 Design

The TDC is characterised from two short runs of benches/tdc.cir. arlinq/tdc.py fills in the sources, runs both and computes every quantity from the tables that they write. Every bench that needs the TDC (blocks, settling and ten-cycle runs) calls the same function, `characterise(folder, corner)`, in its own folder.

The drivers and loads are those of the loop decks. START and STOP come from 8x kit buffers fed by 20 ps ramps, a kit buffer input stands for the counter on START, and a logic input buffer loads every Q bit. START rises once a reference period (8 ns) and stays high for half of it. STOP is a pulse of half a CKV/2 period. Each run begins with a START without STOP, which sets the arbiter latches from the operating point. An interval is the START pin to STOP pin time at half the supply, as in the loop fits.

The first run converts twice, with STOP set 60 ps behind START (below the span at every corner) and 300 ps behind it (above the span). In each conversion the crossing of both lines is taken at the two mutex inputs of every arbiter, behind its equal input inverters. Bit k turns on once the fast line reaches its mutex more than the arbiter's balance lag after the slow line. The lag is linear in the interval between the two conversions, so each bit's threshold is found by interpolation. The thresholds in level order give the table, and a least-squares line through them gives the LSB and the offset.

The balance lag of each arbiter kind is measured in the same run by probes placed beside the TDC on a supply of their own. A probe is a copy of one line stage driving the arbiter (tdc_arbiter_rise or tdc_arbiter_fall) with a second stage as its load, so the mutex inputs see the edges of the line. Eight probes of each kind fire at each of the three START edges with the fast source 0 to 8 ps behind the slow one, in 24 even steps. The balance is the lag midway between the largest that the fast line wins and the smallest that the slow line wins, so it is resolved to about 0.17 ps.

The second run checks the thresholds. It converts a quarter LSB either side of the thresholds of levels 1, 6, 11 and 16, eight spots in all. The STOP setting of each spot is corrected by the STOP skew that the first run measured. A spot that lands more than 0.1 LSB off its target, or that reads another level than the thresholds predict, stops the characterisation with an error, and no table is written.

The settings are listed below.

| Setting | Value |
|---|---|
| Reference period, START high | 8 ns, 4 ns |
| STOP pulse | 159 ps |
| Arrival conversions, STOP as set | 60 ps and 300 ps |
| Q read | 3 ns after START |
| Spot levels, distance | 1, 6, 11, 16, 0.25 LSB either side |
| Probes | 8 of each kind, 3 events, 0 to 8 ps |
| Integration | trap, trtol = 1, reltol = 5e-4, 200 ps step limit |

The table is written to tdc_table.txt in the characterisation folder as two columns, a name and a value, and `read_table` reads it back. Its contents are given below.

| Name | Unit | Meaning |
|---|---|---|
| threshold_1 to threshold_16 | s | interval at which level k is first read |
| bit_0 to bit_15 | s | interval at which Q[k] turns on |
| balance_rise, balance_fall | s | fast-line lag at which the arbiter kind is even, at the mutex inputs |
| lsb, offset | s | threshold k lies at offset + k LSB (least squares, as the loop fit) |
| span | s | 16 LSB |
| stop_path | s | STOP driver input to STOP pin, mean of the two arrival conversions |
| q_settle | s | latest Q crossing after STOP in the arrival conversions, up to the read point |
| power | W | mean TDC supply power over the two reference periods of the arrival conversions |
| spot_n_interval, spot_n_expected, spot_n_read | s, level, level | spot conversions |

A missing or garbled table (a missing or repeated entry, a value that is not a finite number, bytes that are not text, falling thresholds, fewer than eight spots) raises an error.

`figures(table)` gives the figures below.

| Figure | Unit | Meaning |
|---|---|---|
| tdc_lsb_ps, tdc_span_ps, tdc_offset_ps | ps | line through the thresholds, span 16 LSB |
| tdc_monotonic | 0 or 1 | the Q bits turn on in order |
| tdc_dnl_max_lsb | LSB | largest step between thresholds, less one LSB |
| tdc_stop_path_ps | ps | STOP driver input to STOP pin |
| tdc_q_settle_ns | ns | latest Q crossing after STOP |
| tdc_power_mw | mW | TDC supply power |
| tdc_spots, tdc_spots_ok | count, 0 or 1 | spot conversions, all read as predicted |

The full sweep (`sweep(folder, corner)`, for the sweep targets outside CI) runs the short characterisation and the two-way transfer of benches/tdc_sweep.cir in two subfolders. The sweep deck has the same drivers and loads, converts every 2 ns in 64 steps upward and 64 downward over the short thresholds widened by one LSB and 12 ps, and closes with two conversions a reference period apart. It gives tdc_sweep_threshold_diff_lsb, the largest difference of its code edges from the short thresholds in LSB, beside its own transfer figures (tdc_sweep_lsb_ps and the rest).

## 2 Arrival at the Line Nodes

The first version took the arrivals at the line nodes S[k] and F[k] and the balance from probes read at their line nodes (0.52 ps for the rising and 0.49 ps for the falling arbiter at tt). The spot a quarter LSB above the first threshold then read level 0 (89.59 ps, run/tdc/char-tt). The slow line is loaded by the LSB trim, so its edge is slower and delays the arbiter's input inverter by about 1 ps more than the fast line's edge. That excess varies from 0.8 ps to 1.4 ps along the line and is largest at node 1, whose driver sees the offset load on S[0], so no single balance at the line nodes fits every arbiter.

The arrivals are now taken at the mutex inputs (SB and FB of every arbiter) and the probes are read there as well. Both sides of the mutex are then driven by equal inverters into equal loads, and the balance is close to zero (0.27 ps and 0.07 ps at tt). Every spot reads as predicted at tt and slow.

## 3 Conversions Close to START

The STOP capture gate is armed by START, and the stack below its input has not settled when STOP follows START closely. Single conversions at tt with the STOP pin 12.5 ps behind START gave thresholds about 3.5 ps below those of conversions 53 to 273 ps behind it, and 38 ps gave about 0.5 ps less (run/tdc/ex1-tt, ex2-tt). Between 53 ps and 273 ps the estimates agree within 0.4 ps. The conversion below the span is therefore set 60 ps behind START (53 ps at the pins at tt), which is below level 1 at the fast corner as well, where the offset is smallest.

## 4 Results

The table below gives the short characterisation at three corners (run/tdc/final-tt, char-slow and final-fast). CPU times were taken with four to six busy cores.

| Quantity | tt | slow | fast |
|---|---|---|---|
| LSB (ps) | 3.966 | 5.443 | 2.977 |
| Span, 16 LSB (ps) | 63.46 | 87.09 | 47.63 |
| Offset (ps) | 85.57 | 118.18 | 65.08 |
| Threshold of level 1 (ps) | 89.60 | 123.70 | 67.98 |
| Threshold of level 16 (ps) | 149.06 | 205.17 | 112.65 |
| Largest DNL (LSB) | 0.078 | 0.059 | 0.101 |
| Balance, rising and falling arbiter (ps) | 0.25, 0.06 | 0.29, -0.15 | 0.26, 0.09 |
| STOP path (ps) | 44.47 | 61.35 | 34.05 |
| Latest Q crossing after STOP (ns) | 0.74 | 1.04 | 0.54 |
| Supply power (mW) | 0.255 | 0.223 | 0.291 |
| Spots read as predicted | 8 of 8 | 8 of 8 | 8 of 8 |
| CPU, arrival and spot runs (s) | 54 + 55 | 108 in all | 54 + 56 |

The full sweep at tt (run/tdc/sweep-fn-tt) ran the two-way transfer with 64 steps each way over 73.7 to 165.0 ps as set, so the union grid is 0.71 ps. Its code edges lie within 0.14 LSB of the short thresholds (0.54 ps, at level 12), and its end-point LSB is 3.965 ps against 3.966 ps. The difference is about what the sweep resolves (half its union grid, 0.09 LSB) plus the numerical scatter given in section 5.

The loop fit's earlier method (a coarse sweep of 10 conversions and a fine one of 16, run/tdc/oldfit-tt) gave an LSB of 4.04 ps and an offset of 85.26 ps at tt, with thresholds up to 0.43 LSB from the sweep's edges, in 132 CPU seconds for the TDC alone. Its STOP path from the DTC phase deck was 44.37 ps.

## 5 Numerical Settings

Each setting was compared at tt against a tighter one, as listed below. A threshold may move by at most 0.25 LSB (about 1 ps at tt).

| Setting | Compared with | Largest threshold shift (ps) | Other figures | Runs |
|---|---|---|---|---|
| reltol = 5e-4 | 2.5e-4 | 0.20 | LSB +0.005 ps, offset +0.07 ps, STOP path +0.01 ps | run/tdc/char2-tt, char-tt-r25 |
| 200 ps step limit | 50 ps | 0.11 | LSB +0.001 ps, offset -0.07 ps, STOP path +0.05 ps | run/tdc/final-tt, char-tt-m50 |
| Probe grid, 0.35 ps | | 0.17 at most, by construction | | |

The tighter settings took 143 s and 127 s of CPU against about 110 s.
