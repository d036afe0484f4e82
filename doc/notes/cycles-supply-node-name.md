# Ten-Cycle Run Supply Node on the Loop Call

## 1 Failure

The first stand-in runs of the ten-cycle deck had a dead DCO. The tank settled at 0.34 V, the bias cell gave VBN = 0, and the branch current of the analog supply source read exactly zero while the coil carried 17 mA. The expanded netlist (`listing e`) showed every analog device of the loop tied to a node called `{vdd}` instead of the supply node `vdd`.

## 2 Cause

The call of the `arlinq` subcircuit has 131 nodes, and the analog supply is the 129th. ngspice reads a node that lies past about the hundredth node of a subcircuit call as a parameter when a `.param` of the same name exists. The corner header defines `.param vdd`, so the supply node became the literal `{vdd}`, a node with nothing else on it. A test deck with 101 nodes on the call kept the node, and one with 102 lost it, whatever the subcircuit held. The same node at the start of a 131-node call was kept.

## 3 Fix

The analog supply node of the ten-cycle deck is `vdda`, which no parameter uses. The other nodes past the hundredth on the call (`q`, `count`, `early`, `ref_ok`, the lanes and `VDDD`) match no parameter either. spice/arlinq.spice carries a comment on the hazard for any other deck that calls the loop.
