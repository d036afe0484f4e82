# Bias Finger Width

## 1 Design

Every wide device in the bias cell is drawn in fingers of 4 um (ng = 8 for the 32 um PMOS, ng = 4 for the 16 um NMOS), as the layout will be.

## 2 Failure

The first cascoded core used single PMOS fingers of 32 um. At slow the PMOS diode then needed a gate-source voltage of 0.78 V, which left the cascode 33 mV of drain voltage (pgate 0.365 V, cascode source 0.332 V). The cascode dropped out of saturation and the supply sensitivity at slow returned to 404 ppm/mV (run/bias/char/full-slow).

The kit model makes a single wide finger much weaker than the same width in fingers. The table below gives the gate-source voltage for 50 uA at tt and l = 2 um (run/bias/char/ws-tt).

| Device | Fingers | Gate-source voltage (V) |
|---|---|---|
| PMOS, 32 um | 1 x 32 um | 0.724 |
| PMOS, 32 um | 2 x 16 um | 0.625 |
| PMOS, 32 um | 8 x 4 um | 0.616 |
| NMOS, 16 um | 1 x 16 um | 0.375 |
| NMOS, 16 um | 4 x 4 um | 0.409 |

The NMOS moves by 34 mV in the other direction. Sizes copied from a single-finger schematic into a fingered layout will therefore shift their bias.

## 3 Fix

With 4 um fingers the PMOS diode needs 0.66 V at slow, pgate sits at 0.48 V and the cascode keeps 0.17 V. The sensitivity at slow is 131 ppm/mV (run/bias/bias-slow).
