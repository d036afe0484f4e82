# Counter Retiming in the Lead Sweep

## 1 Design

CKR is FREF_DLY retimed by `counter_retime` on the first CK fall after the FREF_DLY rise. It clocks the COUNT flops and the EARLY flop, so COUNT and EARLY are sampled at the same edge. The lead sweep (note on the counter lead sweep) places FREF_DLY anywhere in a CKFB period, so it also reaches the two cases below, which the earlier sweep from -40 to +60 ps never met.

## 2 EARLY Flips Twice over a Period

The first sweep over a whole period stopped with "EARLY: the flag changes more than once over the sweep" (run/counter/path-tt-11). At a lead of -143 ps FREF_DLY rises about 16 ps before a CK fall. The retiming flop misses that fall, and CKR rises at the next one, a whole period later (440 ps after the first fall at tt, 491 ps at slow). By then the gate has passed the next CK rise, so EARLY reads 1 although the test skipped. The note on the counter stop gate describes this case: the pair COUNT and EARLY still names the CK edge that stopped the TDC. It is therefore no fault of the flag, but the aperture must not be taken across it.

The characterisation now marks a test as slipped when its CKR rises a whole CK period or more after the first CK fall, counts these tests (counter_retime_slips) and takes the aperture, the COUNT delay and the EARLY delay from the other tests. Setup and hold are still taken at every test. A half period is no test for a slip, because at slow CKR rises 169 to 179 ps after its CK fall, more than half of the 318 ps period.

## 3 CKR Missing at Slow

With the leads run from the ends of the grid inwards and 4 periods between tests, the first sweep at slow stopped with "10 CKR rises in the sweep, one a test (12) expected" (run/counter/path-slow-12b). At slow CKR falls about 650 ps, two CK periods, after FREF_DLY falls. Going from a lead of -143 ps to +66 ps shortens the time for which FREF_DLY is low by 0.66 period, and it was low for only 440 ps. CKR then stayed high through the next test, which was neither retimed nor counted.

In the loop FREF_DLY is low for half a reference period (4 ns), so the slow fall of CKR does no harm there. The sweep now runs its leads from the largest down and places the tests 5 periods apart, so FREF_DLY is low for at least 3 periods (955 ps) before every test. A test in which CKR does not rise is kept with zero setup and hold and counted in counter_retime_misses, so a sweep that meets this case again reads a margin of zero.
