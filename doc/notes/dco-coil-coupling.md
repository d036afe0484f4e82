# DCO Coil Coupling Sign

## 1 Model

The coil is two coupled halves of 0.375 nH with k = 0.6 and a series loss on each side of the centre tap. With both coupling dots on the path of the differential current, the differential inductance is 2 x 0.375 nH x (1 + 0.6) = 1.2 nH.

## 2 Failure

The first pi model ran both halves from the outer terminal towards the centre tap (L1 from P, L2 from N). The differential current then enters L1 at its dot and leaves L2 at its dot, so the mutual term subtracted and the differential inductance was 2 x 0.375 nH x (1 - 0.6) = 0.3 nH. An AC sweep of the tank admittance at typical put the band 0 resonance at 11.1 GHz instead of about 5.6 GHz (run/dco/scratch).

## 3 Fix

L2 runs from the centre-tap side (N1) to N, so the differential current enters both halves at their dots. The same sweep then gave 5.62 GHz for band 0 and 6.80 GHz for band 31 at FINE 255. The coil schematic notes the orientation beside L2.
