# Logic Port Width of the d_cosim Wrappers

## 1 Design

The co-simulation wrappers arlinq_cosim and arlinq_settle_cosim present one input vector and five output vectors. The output vectors follow one another in declaration order, so the d_cosim instance in a deck lists one flat input list and one flat output list. The order is given in the header of each wrapper.

## 2 Failure

A smoke test of d_cosim with Icarus (simulation="ivlng") drove a 33-bit output port. The node of the most significant bit carried the edge of the least significant bit, and the node of the least significant bit never rose. The same test with a 32-bit port passed (run/logic/cosim-smoke, w32.log and w33.log).

## 3 Cause

The Icarus shim of ngspice keeps each port in one 32-bit word, and the Verilator shim builds its bit masks the same way. Verilator also groups the ports of the generated model by word size (8, 16 and 32 bits), and vlnggen takes them in that order.

## 4 Fix

No wrapper port is wider than 32 bits. Every output vector is between 17 and 32 bits wide, so Verilator keeps them in one group and in declaration order. The smoke decks tb/arlinq_cosim_smoke.cir and tb/arlinq_settle_cosim_smoke.cir check the order of the band, fine and DTC bits (make logic-cosim-smoke). The Verilator build was checked with verilator --lint-only only, and vlnggen was not run.
