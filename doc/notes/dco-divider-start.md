# DCO Runs With the Divider Load: Divider Start

## 1 Failure

The first fine runs of the DCO characterisation with the divider load gave an irregular bank. At typical in band 23, FINE 99 to 131 in steps of 8, the single steps came out as 0.127, 0.546, 0.386 and 0.416 MHz a code (run/dco/exp/start-nokick), where the bare tank gives a smooth bank. A time step limit of 2 ps instead of 5 ps left a spread of the same size (run/dco/exp/divider-2p), so the time step was not the cause.

## 2 Cause

The divider latches start balanced in a noiseless run and begin to toggle only 2.0 to 2.9 ns after the operating point, at a different time in every run. The tank frequency moves by up to 15 MHz while they start, so a window from 1.2 ns takes in a different part of that transient in each run. The frequency over blocks of five periods is given below for the run at FINE 107, whose first divider edge comes at 2.86 ns.

| Time (ns) | 0.4 to 1.2 | 1.2 to 2.0 | 2.0 to 2.8 | 2.8 to 3.6 | 3.6 to 4.4 |
|---|---|---|---|---|---|
| Frequency (MHz) | 6285.52 | 6270.12 | 6269.99 | 6277.09 | 6277.93 |

The deck of the ten-cycle presets starts its divider the same way and reads the tank from 1 ns to 3 ns, so its fine runs contain the same transient. Its runs at FINE 0, 128 and 255 in band 23 gave a chord of 0.4324 MHz a code at typical, against 0.4383 MHz from runs with a settled divider (run/dco/exp/cycles-old, run/dco/exp/chord-divider).

## 3 Fix

The divider deck starts each latch pair with a small imbalance (IP and QP 0.15 V below the supply, IN and QN 0.25 V below), as the settling run's oscillator deck does. The divider then toggles within 0.3 ns, and from 1.2 ns on the tank only shows the slow drift of the bare tank (about 0.1 MHz a nanosecond), so the divider deck keeps the bare deck's windows. With the fix the same codes give steps of 0.420, 0.412, 0.421 and 0.411 MHz a code (run/dco/exp/start-kick).

The characterisation also saves IP and IN and refuses a run in which IP - IN does not rise once every two tank periods through the counted window. It refuses the runs without the imbalance, so a late divider fails the characterisation instead of moving a frequency.
