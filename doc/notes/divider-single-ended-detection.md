# Phase Buffer Single-Ended Detection

## 1 Design

Every phase buffer compares INP with INN in a resistor-loaded differential pair before anything is converted to CMOS levels. A mirror stage then gives a single-ended signal with equal slew both ways, which passes through a self-biased inverter and a self-biased predriver, each AC coupled, to the driver.

## 2 Failure

The first buffer coupled INP and INN into two self-biased inverters directly. Each inverter switches where its own input crosses its mean, not where INP crosses INN. The divider outputs carry a common-mode ripple at the clock frequency from the clock pair, and each output is shaped differently in its high and low halves, so every lane came out with a duty cycle of 56.5 % at tt with no mismatch (run/divider/proto/b0-tt, duty error 6.5 %).

## 3 Fix

The differential input stage rejects the common-mode ripple, and the self-biased inverter now sees a waveform that is symmetric about its mean. The duty error at tt without mismatch fell to 1.1 % in the same bench (run/divider/proto/dbg3-tt).
