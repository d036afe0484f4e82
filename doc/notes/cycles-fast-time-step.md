# Ten-Cycle Run at the Fast Corner

## 1 Failure

In the sign-off run of commit 097c320 the ten-cycle run at fast stopped in its
loop run with "Timestep too small" at 0.498 ns, naming the node
xarlinq.finea[0], the fine-bank pin of bit 0 at the DCO. The operating-point run
and the first placement pre-run had finished (folder cycles/fast of that run).
The loop run started from the stored operating point, whose node set holds
finea[0] at 1.26 V, with the fine preset at 129. At tt and slow the same bench
locked with no count error.

## 2 Cause

Not found yet. Only the log and the node set were read. The run was not repeated
outside sign-off, and no change was tried.

## 3 Fix

None yet. The row that holds the ten-cycle run at every corner stands in the
pending list until the fast corner runs to its end.
