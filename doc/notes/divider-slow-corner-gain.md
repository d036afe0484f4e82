# Lane Swing at the Slow Corner

## 1 Design

At the slow corner (ss, 1.14 V, 125 C) the divider outputs swing about 0.3 V a side, and the phase buffer must still bring every lane from rail to rail. The divider tails carry 2.8 mA a latch, the buffer input pair is 8 um a side, the mirror stage PMOS are 24 um wide, and a predriver sits between the self-biased inverter and the driver.

## 2 Failure

The first full testbench passed at tt and fast and failed at slow. With 2 mA tails the divider outputs swung only 0.2 V, and the 16 um input pairs of three buffers loaded each output. In the mirror stage the 8 um PMOS needed 0.8 V of source-gate voltage, so the output rested 0.1 V above the stage tail and clipped on the low side. The self-biased inverter then drove the 50 um driver directly and did not reach the rails. The lanes swung between 0.55 V and 0.9 V, and the rise measure of CK270 found no crossing (run/divider/proto/dbg4-slow).

## 3 Fix

Each change below was run at the slow corner without mismatch. The duty error is taken at VDD/2.

| Change | Lane swing (V) | Duty error (%) | Run |
|---|---|---|---|
| first version | 0.55 to 0.90 | no crossing | run/divider/proto/dbg4-slow |
| 56 tail units, 24 um mirror | 0.33 to 1.00 | 15.3 | run/divider/proto/dbg8-slow |
| 8 um input pair, 1.2 kohm loads | 0.25 to 1.08 | 8.3 | run/divider/proto/dbg9-slow |
| predriver added | 0 to 1.14 | 0.9 | run/divider/proto/dbg10-slow |

The predriver was later given its own coupling capacitor and feedback resistor, and the inverter and predriver were made smaller (see Lane Timing over Mismatch at the Slow Corner).
