# Counter Sample Window

## 1 Design

COUNT is the Johnson state J taken at CKR, the first CK fall after the
FREF_DLY rise. `counter_retime` is an n-type TSPC flop clocked by CK itself,
so three gate delays lie between the CK fall and the CKR rise. The J taps are
one inverter deep on even stages and two on odd ones, which puts a J edge
roughly as many gate delays after a CK rise. The COUNT flops (`counter_hold`)
therefore sample near the middle of the J data window, half a period away from
the CK rise that the TDC watches. Their clock devices are small, because nine
of them load CKR.

## 2 Failure

In the first cut CKR came from a Johnson stage clocked by an inverted CK and
one large inverter. That path held four gate delays into nine heavy clock
inputs, and at the typical corner CKR rose about half a period after the CK
fall, on top of the next CK rise, while J was switching again. The sampled
COUNT disagreed with the expected state in several cycles. After the clock
inverter was removed, the retiming flop at the slow corner and 3.5 GHz still
missed a FREF_DLY edge that arrived shortly before the CK fall, because its
input stack was narrow, and CKR came a cycle late. These were prototype runs
that were not kept.

## 3 Fix

The retiming flop became the n-type dual of the ring stage with a 3 um input
stack, and the COUNT flops got lighter clock devices and a wider input latch.
The J taps on the even stages were kept to one inverter, because
three-inverter taps made the J edges so late that COUNT read one count low. A
J edge and a CKR edge now differ by at least 89 ps at the slow corner and
3.5 GHz.

## 4 Results

The runs below use the final netlist at the slow corner. Setup is the time
from the last J edge to the CKR rise and hold the time from the CKR rise to
the next J edge, over the five reference cycles of the run.

| Run folder | CK | CK fall to CKR | Setup | Hold | Sampled COUNT |
|---|---|---|---|---|---|
| `run/counter/ring-3.5g-slow` | 3.5 GHz | 169 to 175 ps | 89 to 192 ps | 105 to 185 ps | all correct |
| `run/counter/ring-4.0g-slow` | 4.0 GHz | 140 to 180 ps | 125 to 180 ps | 70 to 195 ps | 4 of 5 wrong |

At 4.0 GHz the ring still counts, but COUNT disagreed with the expected state
in four of five cycles and EARLY was wrong in both late placements. The causes
were not separated, so the counter is only claimed up to 3.5 GHz at the slow
corner.
