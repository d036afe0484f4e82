# Ten-Cycle Run and the Icarus Shim Time Reversal

## 1 Failure

Runs with the loop logic under d_cosim stopped with "Error: time reversal (3.22997e-10->3.223625276e-10) in Icarus Shim VPI!" at the first logic clock, although ngspice finished the transient and wrote every vector. The bench runner treated the line as a simulation error.

## 2 Cause

d_cosim cannot take back a time step. When ngspice rejects a step after the Icarus simulation has run past its start, the shim prints this message and waits until ngspice passes the Verilog time again. Inputs that arrive in the repeated step reach the logic late by less than one time step. An output event that the logic had already sent could in principle be lost in the rejected step, and the logic would not send it again.

## 3 Fix

arlinq/ngspice.py accepts exactly this message, and no other error line. The ten-cycle run checks instead what could go wrong. It reads the fine code at the DCO's kit buffers after every logic clock and compares it with the logic's record, and it compares the FREF to FREF_DLY delay of every reference edge with the DTC code that the logic recorded. A lost output stops the run with an error.
