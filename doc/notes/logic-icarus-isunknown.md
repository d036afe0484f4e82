# Logic Unknown-Code Guard in the DCO Model

## 1 Design

The behavioural DCO recomputes its frequency whenever BAND or FINE changes and keeps the last frequency while a code is unknown, as before the logic is reset.

## 2 Failure

In the first closed-loop run the count advanced by 7 per reference cycle instead of 9 (25 modulo 16). The DCO stayed at 5.75 GHz, the frequency of band 0 at fine code 0, and never retuned.

## 3 Cause

The guard used $isunknown({band, fine}). In Icarus Verilog 13 that call returned 1 for a concatenation of known nets driven from another module, so every retune was skipped. A standalone test with variables did not show it.

## 4 Fix

The guard now compares the reduction XOR of the codes with 1'bx, which Icarus evaluates correctly. The model checks (make logic-models) measure the DCO frequency after a code change.
