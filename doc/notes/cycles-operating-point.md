# Ten-Cycle Run Operating Point

## 1 Failure

Once the lane loads became full sampler inputs, the ten-cycle run stopped in its placement pre-run with "Transient op failed, timestep too small" at typical and slow. Dynamic gmin stepping, true gmin stepping and source stepping failed before the pseudo-transient operating point. With the lane loads taken out, the same deck converged.

## 2 Cause

At the operating point the divider outputs are balanced, so every AC-coupled phase buffer self-biases its output near mid-rail. Each sampler load then has its precharge and tail devices half on and its cross-coupled pair at the metastable point. The counter and the TDC arbiters also hold latches that see a clock at mid-rail or an undecided input. Holding the five lane and dummy clock nets at ground with `.ic` did not help, so the sampler latches are not the only cause. Which latch stops Newton was not isolated.

## 3 Fix

The operating point is found in two runs. The first run adds `rshunt=1e9` (1 GOhm from every node to ground) and takes the first point of a 2 fs transient, so that the `.ic` terms of the tank and the logic levels apply. Its node voltages are written as a `.nodeset` file, and every later run of the bench includes it, without the shunt. From these guesses Newton converges without stepping. The shunt is never present in a run whose waveforms are used, because its leakage would discharge the dynamic nodes of the counter.

The table below gives the cost at tt, taken from the pre-run of run/cycles/flow-study (schematic transistors, 3 ps time step, 4.5 ns).

| Start | Shunt run (s) | Pre-run (s) |
|---|---|---|
| Plain operating point | none | fails |
| Nodeset from a shunt op without `.ic` | 23 | 229, gmin stepping needed |
| Nodeset from a shunt transient point with `.ic` | 120 | 144, direct |

`.options klu` cannot be used with these nodesets, since KLU cannot create the matrix entries that a nodeset needs, and ngspice stops with "out of memory".
