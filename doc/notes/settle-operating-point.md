# Settling Run Start and Operating Points

## 1 Design

The settling run and its fit decks hold latches and dynamic nodes (the TDC arbiters, the TSPC counter) that have no unique DC solution. Each deck therefore either starts from a supply ramp or holds the inputs at levels for which the operating point is known to converge. The table below lists the start of every deck.

| Deck | Start | Inputs held at time zero |
|---|---|---|
| benches/settle.cir | both supplies at 0 V to 0.1 ns, ramped to VDD at 3 ns, `uic` | logic in reset |
| benches/settle_phase.cir, benches/settle_tdc.cir | as settle.cir | DTC code 0, START and STOP low |
| benches/settle_osc.cir | operating point with `.ic` kicks on the tank and the divider | none |
| benches/settle_dco.cir | operating point, `noopiter`, `.ic` kicks | counter FREF_DLY high, TDC START low |

## 2 Failures

With the transistor DTC and TDC and the d_cosim bridges in one deck, the operating point failed by gmin stepping and by source stepping, and the transient stopped with "Transient op failed, timestep too small" (run/settle/explore/settle-real-6, op1). The same deck without the bridges converged only by source stepping (op2). After the DTC netlist was updated, the DTC and TDC deck without bridges failed as well (run/settle/explore/acc, b2).

The counter alone failed its operating point with FREF_DLY low, whatever the levels of CK and RSTN, and converged with FREF_DLY high (run/settle/explore/optest). The TDC alone converged with START and STOP low. In the clock path deck, where FREF_DLY was both the counter input and the TDC START, no choice of level satisfied both, and the runs failed at random band codes (run/settle/explore/fit-tt/band/band-1, op_all against op_notdc).

## 3 Fix

The decks with the DTC and TDC start from zero with a supply ramp. A ramp from 0 V at time zero over 1 ns also ran at trtol = 1, but with trtol = 7 it stopped with a time step too small at 0.67 ns, so the ramp begins after a flat 0.1 ns and ends at 3 ns. The first reference edge comes at 4 ns.

The clock path deck drives the counter's FREF_DLY and the TDC START from two sources that rise at the same times, one high and one low at the operating point. It also skips the direct Newton start (`.options noopiter`), because that start landed on an unstable state of the counter in some runs, while gmin stepping converged in every run tried. The oscillator runs leave out the counter and the TDC, which the phase buffers isolate from the tank.
