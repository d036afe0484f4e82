# Counter Stop Gate and Early Flag

## 1 Design

CK_TDC is the NAND of CK, FREF_DLY and ENABLE, inverted (`counter_stop`).
ENABLE is precharged while CK is low and is discharged by every CK rise that
finds FREF_DLY low, so a reference edge that comes while CK is high cannot
start a runt pulse. A reference edge that comes while CK is low finds ENABLE
already high, so only the FREF_B inverter lies between FREF_DLY and the
decision. The pulse sets the PASSED latch, and PASSED empties ENABLE in the
next low half of CK, so later CK edges are blocked until FREF_DLY falls.

EARLY is PASSED sampled at CKR. It is 1 when the stop gate passed its CK edge
before the retiming fall, which is the case exactly when CK was low at the
FREF_DLY rise. COUNT and EARLY are taken at the same CKR edge, so the pair
always names the CK edge that stopped the TDC, even when the retiming slips by
a cycle.

## 2 Failures

The first gate latched FREF_DLY while CK was low and fed the latch output into
a NAND with CK. The latch, a clocked NOR with a three-high PMOS stack, needed
more lead than the lock-like placement of the testbench gives (0.125 of a CK
period), so at the typical corner the near CK edge came through as a runt and
the next edge passed as well.
The passed-edge flag was a NOR latch set from CK_TDC, two gates later than
needed, and at the slow corner it was set after CKR, so EARLY read 0 for a
reference edge that led CK. With the final gate, ENABLE at first did not finish
precharging in the low half of CK at 3.5 GHz and the slow corner, which slowed
the stop edge. These were prototype runs that were
not kept.

A separate EARLY flop clocked by FREF_DLY, as first planned, was rejected by
analysis and not simulated. Its decision instant differs from that of the stop
gate by the setup time of the gate. A reference edge inside that difference
would have the near CK edge blocked, a saturated TDC reading and EARLY at 1,
which the logic reads as a large lead when the edge is in fact just ahead of
CK. The loop would then be pushed the wrong way near lock, as in finding DR-1.

## 3 Fix

The latch was replaced by the precharged ENABLE node, the flag became a NAND
latch set from STOP_B, one gate after CK, and the ENABLE precharge devices
were widened to 3 um with two fingers.

## 4 Results

The lead sweep places FREF_DLY at fixed leads before a CK rise at 3.2 GHz and
reports which edge reached CK_TDC and its delay after that CK rise. Leads and
delays are taken at the pins.

| Lead of FREF_DLY | Typical (`run/counter/stop-sweep-tt`) | Slow (`run/counter/stop-sweep-slow`) |
|---|---|---|
| 57 to 67 ps | near edge, 90 ps | near edge, 131 ps |
| 27 to 28 ps | near edge, 96 ps | near edge, 139 ps |
| 12 to 13 ps | near edge, 104 ps | near edge, 150 ps |
| 2 ps | near edge, 114 ps | near edge, 161 ps |
| 2 to 13 ps after CK | late edge timed by FREF_DLY, EARLY 1 | one or two edges, EARLY 0 or 1 |
| 22 ps after CK | next edge, EARLY 0 | next edge, EARLY 0 |

The gate has no dead zone for leads down to 2 ps. Below a lead of about 25 ps
the stop edge is partly timed by FREF_DLY, so the CK to CK_TDC delay grows by
up to 24 ps (typical) and 30 ps (slow). Within about 12 ps after the CK rise
the gate is in its decision window, where one or two CK_TDC edges can appear.
The mean CK to CK_TDC delay over the testbench placements is 90.6 ps
(`run/counter/counter-tt`), 131.2 ps (`run/counter/counter-slow`) and 65.7 ps
(`run/counter/counter-fast`). The TDC offset must follow this delay, for
example through a replica of the gate on START.
