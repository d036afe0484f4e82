# Phase Buffer Bias Spread

## 1 Design

The two differential stages of the phase buffer take their tail current through rppd resistors (about 0.8 mA and 1 mA), so the current is set by the input common mode, one gate-source voltage and a wide resistor.

## 2 Failure

A first version mirrored both tails from a local reference of one w = 2 um, l = 0.5 um diode fed through a resistor. The diode's threshold offset (about 4 mV) moved both tail currents by several percent from buffer to buffer. The mirror stage is slew-limited, so its edge moved with the current, and the rise of OUT spread by 0.51 ps rms over eight seeds with only the input stage and bias mismatched. The prototype printed that figure for a sine input of 0.15 V and of 0.2 V a side; only the 0.2 V folder was kept (run/divider/proto/mc-tt-mms0_mmb0_mmq0_mmw0_amp0.2_kb12_kb212_rw2u_ral7u_wa24u_la0.3u_w1n6u_w1p13u_w4n16u_w4p34u_ccb12u-*).

## 3 Fix

The resistor tails remove the reference. The same measurement at 0.15 V a side gave 0.11 ps rms (run/divider/proto/mc-tt-mms0_mmb0_mmq0_mmw0_rw2u_ral7u_wa24u_la0.3u_w1n6u_w1p13u_w4n16u_w4p34u_ccb12u-*). Both figures come from schematic transistors at tt in a single-buffer prototype bench driven by a 3.125 GHz differential sine, with the input pair then drawn 24 um by 0.3 um.

Note that the single-buffer prototype took its edges from about 2 ns on. Later runs showed that with mismatch the buffer is still settling then (see Divider Start-Up in the Testbench), so these spreads may be overstated, and they were not repeated with a later window.
