# Settling Run Time Step

## 1 Design

Any XSPICE device in a deck makes ngspice lower trtol from its default of 7 to 1, unless the control variable xtrtol is set. The settling run has bridges and d_cosim, so it integrates at trtol = 1. The fit decks that measure the DTC and the TDC (benches/settle_phase.cir and benches/settle_tdc.cir) have no XSPICE device and set trtol = 1 themselves, so that the fitted delays come from the same time-step control as the loop.

## 2 Failure

With xtrtol = 7 the settling run needed 2.3 times fewer Newton iterations for the same 26 ns (2611 against 6006, run/settle/explore/settle-real-6, short_x7r against short). The same relaxation in the DTC and TDC deck made the results wander. The table below compares one TDC sweep of 14 STOP placements at tt, run with the stimulus unchanged and the DTC providing START. The placements step evenly, so the spread of the interval steps shows how far START moved.

| Setting | Interval step between placements (ps) | TDC levels over the sweep | LSB fit (ps) | CPU (s) |
|---|---|---|---|---|
| trtol 7, 200 ps step limit | 5.9 to 10.0 | 0 0 0 0 0 0 0 0 1 4 4 7 8 9 | 4.31 | 173 |
| trtol 1, 20 ps step limit | 7.2 to 7.8 after the third | 0 0 0 0 0 0 1 2 4 6 8 10 12 14 | 3.86 | 438 |

At trtol = 7 the FREF to FREF_DLY delay moved by several picoseconds from one edge to the next and the TDC reading was not monotonic in the interval, which is more than one LSB of error (run/settle/explore/acc, a against b). The TDC's own testbench found the same sensitivity on its delay lines.

A middle setting does not help either. In the settling run, xtrtol = 3 needed 1.44 times fewer Newton iterations than trtol = 1 from 20 to 44 ns (4342 against 6259), but it moved the FREF_DLY rising edges by 2.1 to 5.6 ps over the first eight reference edges, with the same DTC codes (run/settle/explore/cost, x3 against base). That is more than one TDC LSB (3.8 ps at tt). Looser node tolerances (vntol = 0.1 mV, abstol = 0.1 nA) saved only 4 % of the iterations (tolB).

## 3 Fix

All decks that time the DTC, the TDC or the loop run at trtol = 1 with a 200 ps step limit. The settling run sets xtrtol to the same value that the fit decks use (PHASE_TRTOL in arlinq/fit.py), so that the two cannot drift apart. The TDC's own testbench uses reltol = 1e-4 as well. That setting made the operating point of the DTC and TDC deck fail (run/settle/explore/acc, c), and it was not tried in the settling run because of its cost, so the settling run keeps the default reltol of 1e-3. The cost of trtol = 1 is recorded in the note on the settling run's CPU time.
