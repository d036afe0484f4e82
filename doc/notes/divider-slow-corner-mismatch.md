# Lane Timing over Mismatch at the Slow Corner

## 1 Design

At the slow corner the divider outputs swing about 0.3 V a side, and every phase buffer stage after the input pair runs close to its own bandwidth at 3.125 GHz. The self-biased inverter and the predriver amplify a near-sinusoidal signal of about 0.7 V peak to peak rather than switching, so an offset or a drive mismatch in either one shifts the lane edge. Each of these two stages therefore has its own coupling capacitor and feedback resistor, and each slices its input at the input's own mean. Only the driver compares its input with a fixed threshold, and by then the swing is at its largest.

## 2 Failure

The first buffer had one self-biased inverter (12 um / 26 um) followed by a DC-coupled predriver of the same size, with both tails at about 0.6 mA. The predriver sliced inv_out, which swung only 0.55 V at the slow corner, at its own threshold, so the threshold difference between the two stages became a time shift. A single-buffer testbench was used to find the cause. It drives one buffer from a 3.125 GHz differential sine of 0.16 V a side through 200 ohm into the lane load of the divider testbench. There the rise of OUT spread by 2.5 ps rms over eight seeds at the slow corner (run/divider/pb/base-slow-*). In a version with larger tails, mismatch in the predriver alone spread it by 1.5 ps rms over six seeds (run/divider/pb/g_mmu-slow-*). In the divider testbench seed 1 gave 5.03 degrees and 3.62 % (run/divider/proto/late12-slow-s1).

## 3 Fix

The predriver was given its own 215 fF coupling capacitor and 5 kohm feedback resistor. The inverter and the predriver were set to 9 um / 19 um, the tails were raised to about 0.8 mA and 1 mA, and the coupling capacitor after the mirror stage was reduced to 150 fF. In the single-buffer testbench, now with 30 mV of common-mode ripple at twice the input frequency added to the drive, the rise spread fell to 1.2 ps rms over 22 seeds (run/divider/pb/sb5-slow-1 to -22). The ripple changed the spread of the first six seeds by less than 0.03 ps. Over the earlier 12 ns window the buffer power at tt with seed 1 is 3.43 mW (run/divider/cmp/long-tt-s1), against 3.42 mW before (run/divider/final-tt-s1).

The table below gives the divider testbench results from schematic transistors over the samples that were run.

| Corner | Samples | Worst quad_error (deg) | Worst duty (%) | Run |
|---|---|---|---|---|
| slow | 10 | 3.440 (sample 6) | 1.392 | run/divider/signoff-slow10 |
| tt | 5 | 1.997 (sample 5) | 1.024 | run/divider/signoff-tt5 |
| fast | 3 | 1.465 (sample 2) | 1.142 | run/divider/signoff-fast3 |

## 4 Open

The quad_error row is still missed at the slow corner, where one sample in ten exceeds 3 degrees. The spread splits over several stages. Over twelve seeds in the single-buffer testbench the driver alone gave 0.43 ps rms and the two self-biased stages together 0.79 ps rms (run/divider/pb/k_w-slow-* and k_qu-slow-*), and the sampler loads alone 0.02 ps. The divider contributes little, because a copy of sample 1 with the phase buffers free of mismatch gave 0.33 degrees (run/divider/decomp/nobuf). Each of the following left the spread at about 1.2 ps rms over twelve seeds:
- both tail resistors shortened by a quarter to a third (run/divider/pb/vC-slow-*);
- twice the inverter and predriver units (vB-slow-*);
- a mirror stage PMOS of 16 um in place of 24 um (vE-slow-*).

Inverter and predriver lengths of 0.18 um moved the duty cycle to 67 % (k_l18-slow-*). Twelve driver and predriver units brought the spread to 0.86 ps rms and ten units to 0.96 ps rms, but they raised the buffer power at tt by 0.4 mW and 0.2 mW in the single-buffer testbench (w2-* and x2-*), so neither was kept. Meeting the row over 30 samples needs about 0.6 ps rms a buffer. That calls for a faster chain at the slow corner, for example more current-mode gain ahead of a single slicing stage, which was not tried.
