# Cell netlists lost their sub-cells

## Cause

The machine's default `PDK` names another kit. The IHP xschemrc stops early
when `PDK` is not `ihp-sg13g2`, before the project's `xschem/` folder is added
to the symbol path. xschem then wrote netlists in which every project sub-cell
(the DTC stage, the counter flops, the TDC stages) was marked `IS MISSING`, and
exited with code 10.

## Fix

The Makefile runs xschem with `PDK=ihp-sg13g2`, and a netlist that still holds
`IS MISSING` is deleted and fails the build.
