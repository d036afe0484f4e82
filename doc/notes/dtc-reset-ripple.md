# DTC Reset that Rippled through the Chain

## 1 Failure

With the false-edge fix in place, the chain was precharged only by MPC in each stage. After an edge has passed, the input of every active stage is held low by MN1R of the stage above, whose MID stays high until that stage's own input has risen. MPC (0.5 um) cannot overcome MN1R (5 um), so the precharge ran down the chain one stage at a time, through the weak devices, at about 300 ps a stage.

At tt with code 20, CHAIN[10] and every node below it were still low 2.8 ns after FREF fell, and the supply carried 1.2 to 1.3 mA of contention current through the whole low half of FREF (schematic, run/dtc/scratch/d1 and run/dtc/scratch/p1). At code 39 and the slow corner the chain could not be ready for the next rising edge.

## 2 Fix

The inverse stage enable ENB is now a NAND of EB and FREF instead of an inverter of EB. When FREF falls, ENB rises in every active stage at once, MN2L pulls MID low and turns MN1R off, and every MPC precharges its node in parallel. The timed path is unchanged, because ENB is already low by the time the edge reaches a stage. The feed-in stage itself races ENB against its own feeder, which adds the same delay to every code and so lands in t0. The chain end CHEND has no following stage, so it gets its own precharge device MPE in the top cell.

The results after the fix are listed below.

| Check | Result | Run |
|---|---|---|
| Chain nodes 7.8 ns after FREF rose, code 39, slow | all at VDD | run/dtc/scratch/d2 |
| Supply current in the low half of FREF, code 39, slow | 0.9 uA | run/dtc/scratch/d2 |
| Supply current in the low half of FREF, code 20, tt | 0.5 uA | run/dtc/scratch/p2 |
