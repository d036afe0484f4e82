# Settling Run Start Lead

## 1 Design

The settling run starts with the DCO ahead of its lock point. Three logic clocks after reset the model detunes the DCO for 2 ns, so that at the alignment edge it leads by LEAD_UI (arlinq/settle.py) against the CKFB phase at which the TDC is predicted to read mid-scale. The prediction comes from the fitted DTC, TDC and stop path. The lead that counts is measured afterwards from the CKFB and FREF edges, against the mean phase of the last 64 cycles (settle_start_lead_ui). A run locks only if that lead is at least 0.1 UI.

## 2 Failure

With LEAD_UI = 0.12 the measured lead was 0.105 UI at tt and 0.098 UI at slow, so the loop settled 0.015 to 0.022 UI (about 1.3 TDC LSB) short of the predicted point (run/settle/signoff-tt, run/settle/signoff-slow). The slow run held the lock window for its last 64 cycles and still reads locked = 0. Before the TDC carried its replica stop gate, 0.14 had given 0.147 UI at tt.

## 3 Fix

LEAD_UI is 0.15, which leaves about 0.03 UI above the minimum at both corners. The cost is at most one or two cycles of pull-in.

The loop part was run again with LEAD_UI = 0.15 on the waveforms of the two sign-off fits, which were read and not simulated again (run/settle/explore/lead15). The table below lists the figures.

| Figure | tt | slow |
|---|---|---|
| start lead (UI) | 0.136 | 0.130 |
| lock time (ns) | none | 96 |
| final phase error (UI) | 0.0120 | 0.0136 |
| logic cycles run | 76 | 76 |
| closed loop, CPU (s) | 2164 | 2019 |
| locked | 0 | 1 |

The tt run failed for a second reason. The deck stopped when the logic's phase error had held the window for 64 cycles, but in the first of them the phase error from the edges was still -0.053 UI, so the window held for only 63 cycles by the lock rule. The model now raises done 8 cycles later (STOP_MARGIN in arlinq/settle.py). That change was not run again before this note was written.
