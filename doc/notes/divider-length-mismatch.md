# Length Mismatch of Wide Devices

## 1 Design

The self-biased inverter and the driver of the phase buffer are drawn as arrays of eight unit instances (Minv_n[7:0], Minv_p[7:0], Mdrive_n[7:0], Mdrive_p[7:0]), and the input pair as four.

## 2 Failure

The kit's mismatch model draws one length error of 2 nm rms for each device instance, whatever its width, and m does not split the draw. A 0.13 um device therefore varies its current by about 1.5 % even when it is wide. With the driver drawn as one 16 um / 34 um instance, the rise of OUT spread by 0.87 ps rms over six seeds with only the driver mismatched, and by 0.09 ps when the length term of the model was set to zero for the same seeds. These two figures were printed by prototype runs whose folders were later reused.

## 3 Fix

Unit arrays average the length draws as a finger layout does. Eight driver units gave 0.27 ps rms in the same measurement (run/divider/proto/mc-tt-mma0_mmb0_mms0_mmq0_mmC0_mmD1-*). Note that the edge spread of the self-biased inverter is set by its threshold offset, not its length, so only its area helps there.

Note that the single-buffer prototype took its edges from about 2 ns on. Later runs showed that with mismatch the buffer is still settling then (see Divider Start-Up in the Testbench), so these spreads may be overstated, and they were not repeated with a later window.
