# DCO Start-Up Gain Against Swing

## 1 Requirement

The core must start with a small-signal loop gain of at least 2.5 at slow in band 0, and the swing must stay at or below 0.45 V a side at fast in every band. The loop gain is (gm/2) / G, where G is the differential loss conductance of coil, banks and core at resonance.

## 2 Failure

A current-limited core with one tail current cannot meet both. From slow band 0 to fast band 0 the tank loss falls by about 1.3 (coil_q 10 to 12, and 4% higher frequency from the cap_cmim corner), and from band 0 to band 31 it falls by a further 1.5. With a 140 um pair the draft gave a start-up gain of 2.11 at slow with 0.47 V at fast in band 0 (run/dco/scratch, draft netlist). A wider pair barely helped. At 220 um the gain was 2.18 at 0.42 V, but a pair that wide loads each side with about 550 fF, which leaves the banks too little room under a 6.85 GHz top band. An AC study of the pair alone at slow gave a negative conductance of 15.2 mS at 100 um and only 20.2 mS at 240 um for 3.5 mA. At 1 to 1.5 mA a device, gm/ID stays near 10 at 125 C.

## 3 Fix

Two changes together meet both limits.

1. Five tail segments of 1, 2, 4, 8 and 16 mirror units are switched on by the inverted BAND bits, so the tail carries 2.9 mA in band 31 and 4.45 mA in band 0. The tail current then follows the tank loss across the bands.
2. Two diode-connected devices across the tank (M3, M4) conduct only near the peaks of the differential swing and hold it near 0.45 V a side at fast. They draw no current at the operating point, so the start-up gain is that of the pair alone.

The draft with an 8 um clamp and 3.95 mA in band 0 gave a start-up gain of 2.43 at slow with 0.44 V at fast. The final cell has a 120 um pair, 58 base units (2.9 mA in band 31, 4.45 mA in band 0) and a 16 um clamp. Its testbench figures are given below (run/dco/r05-tt, r05-slow, r05-fast).

| Corner | Start-up gain, band 0 | Largest swing a side (V) | Supply power, band 0 (mW) |
|---|---|---|---|
| tt | 3.26 | 0.426 | 5.55 |
| slow | 2.54 | 0.419 | 5.30 |
| fast | 4.12 | 0.442 | 6.22 |

With a 12 um clamp and 56 units the gain at slow was 2.51 and the swing at fast 0.451 V (run/dco/r03-slow, r03-fast), so both margins were widened.

The clamp conducts where the impulse sensitivity of the tank is lowest, but it still adds noise and a little loss at large swing. Its effect on phase noise is not yet measured.
