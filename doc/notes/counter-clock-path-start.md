# Clock Path Measured Before the Buffers Settle

## 1 Design

The counter's characterisation runs the tank at the preset codes, div2, the six phase buffers and the counter in one transient, and a pacer places FREF_DLY at twelve leads over one CKFB period. The tank frequency, the divider delay and the CKFB period are taken from the same transient. The deck loads the buffers as the loop composition does: four sampler inputs and 100 fF on every lane and on the dummy, and 60 fF of wire on CKFB beside the counter.

## 2 Failure

At slow and FCW 25.59 the settling run's fit stopped with "CKFB is not the tank frequency divided by two". The tank ran at 6.393 GHz and IP at exactly half, but the CKFB buffer dropped one pulse at 2.07 ns while its input coupling settled. The clock figures took every edge from 1 ns on, so one missing pulse in about 50 moved the mean CKFB frequency by 2 % against the 1 % allowed. The deck also loaded the dummy buffer with one sampler input and CKFB with no wire, where the composition has four inputs and 100 fF on the dummy and 60 fF on CKFB.

## 3 Fix

The clock path is measured from the pacer's first pulse (3.4 ns) on, before the first test of the lead sweep, and every CKFB period after it must lie within 25 % of two tank periods. A pulse dropped or added there now fails the characterisation with its time, and one dropped before it is left out. The deck's buffer loads follow the composition. Known-answer tests cover a pulse dropped before and after that time.

The clock chain at slow and FCW 25.59 then ran through (band 27, FINE 185, run/lead/chain-slow-25.59, 251 CPU s for the DCO and the counter). Its lead sweep shows one test whose CKR slipped to the next CK fall and one with no CKR at all, so the smallest COUNT setup and hold is zero there. That is the late count of the counter at slow, which the phase detector work takes up (pending row counter-count-late).
