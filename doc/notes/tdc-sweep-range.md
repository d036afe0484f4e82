# TDC Testbench Sweep Range

## 1 Failure

In the sign-off run of the first loop the blocks bench stopped at slow with "the sweep does not reach codes 0 and 16", so every row that the blocks bench prints got no value at that corner. The TDC testbench then swept STOP over a fixed range of 28 to 150 ps behind START, in 2 ps steps, and at slow that range did not reach full scale.

## 2 Cause

The range was set by hand from the full scale seen at tt. At slow the offset and the LSB are both larger, so the full scale moves out by tens of picoseconds, and the stop-gate replica later raised the offset at slow from about 41 ps (single conversions) to 122 ps. A fixed range that covers every corner with margin would need many more conversions at 2 ps.

## 3 Fix

The testbench sweeps in two passes (note on the TDC stop-gate replica, section 4). A coarse pass over 40 to 280 ps finds where codes 1 and 16 lie at the corner, and the fine pass covers just that range in 40 steps each way. In the sign-off run of commit 097c320 the sweep reached codes 0 and 16 at tt, slow and fast, with spans of 64.7, 86.9 and 48.4 ps.
