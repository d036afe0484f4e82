# Settling Run FREF_DLY Load

## 1 Fault

In the settling run the counter is behavioural, and a single kit buffer input
stood on FREF_DLY for the load of its transistor version. The DTC
characterisation that every bench now shares loads FREF_DLY as the loop does,
with the front ends of the TDC and of the counter (retiming flop, stop gate and
the watchdog's edge detector). With the whole counter on FREF_DLY in place of
the buffer input, every DTC delay came out 8.83 to 8.87 ps later at tt (note on
the DTC short characterisation, runs in run/dtc/e3_counter-tt). The settling
run's transistor DTC was therefore about 9 ps faster than the table from which
its lock point and start lead are set.

## 2 Fix

The settling deck now loads FREF_DLY with the counter's own front end: the
retiming flop, the stop gate and the watchdog's delay gate, inverter and NAND,
with their estimated wire loads, and with CK held low as it is when FREF_DLY
rises in lock. The behavioural counter still reads FREF_DLY at the net. The
front end in place of the whole counter moved the delays by 0.04 ps in the DTC
deck.

## 3 Reference Timing

The DTC characterisation gives each delay from the DTC's FREF pin. The loop
runs time the reference at the input of the reference buffer, so the corner
tables of both loop runs add the buffer's own delay (75 ps at tt and 58 ps at
fast), measured in the same DTC run, to every code.
