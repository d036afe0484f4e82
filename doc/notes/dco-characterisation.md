# DCO Characterisation

## 1 Method

One characterisation serves the blocks bench, the settling run and the ten-cycle run, each in its own run folder. It runs short decks in which every transient starts from its own operating point, with the codes applied through 1 kOhm sources, and it computes every figure in Python from the tables that the decks write. The result is a DCO table, which is also written to dco_table.txt in the run folder and read back by the loop model.

Two decks are used, which differ only in the load on the tank. They are listed below.

| Load | Tank load | Used by | Time step (limit) | Window start | Band run | Fine run |
|---|---|---|---|---|---|---|
| none | 15 fF cap_cmim a side for the divider input | blocks bench, settling run | 3 ps (3 ps) | 1.2 ns | 10 periods, stop 3.3 ns | 20 periods, stop 4.8 ns |
| divider | div2 on its own supply, phase buffers left out | ten-cycle run | 1 ps (5 ps) | 1.2 ns | 10 periods, stop 3.3 ns | 20 periods, stop 4.8 ns |

The divider deck takes the ten-cycle run's own time step, because the trapezoidal rule lowers the tank frequency by about (w h)^2 / 12 and the preset must hold in that run. Its divider latches start with a small imbalance, and a run in which the divider does not toggle through the whole window is refused (note "DCO Runs With the Divider Load: Divider Start").

The characterisation runs the steps below.

1. Start-up gain. An operating point and an AC sweep (601 points, 3 to 9 GHz) at BAND 0, FINE 0 run ahead of every transient. The gain is (gm/2) / (Re Y + gm/2) at the first zero of Im Y, where Y is the differential admittance at the tank and gm that of one core device.
2. Band. With every band, FINE 0 and 255 of all 32 bands are run, then FINE 128 in the two bands whose chord middles lie either side of the target, and in one more band at a time while the mid-scale runs do not bracket it. Without, a search at FINE 128 runs bands 0 and 31, then the two bands around a guess on a line of 1/f^2 against BAND, until two adjacent bands bracket the target. Either way the band is the one whose mid-scale frequency lies nearest the target 2 x FCW x 125 MHz, so the blocks bench and the loops choose alike.
3. Fine window. Five codes at -16, -8, 0, +8 and +16 around a preset estimate are run in that band. The estimate comes from a parabola through FINE 0, 128 and 255 when the band ends are known, and from the mid-scale run at 0.4 MHz a code otherwise. The preset is the code nearest the target on a parabola through the five runs, and the fine slope is the derivative of that parabola at the preset. When the preset lies more than 4 codes from the centre of the window, the window is run once more around it, and codes already run are reused.

Vmax is the largest voltage across any device pair over every transient, and power and swing are the largest over the windows.

The fields of the DCO table are given below.

| Field | Unit | Content |
|---|---|---|
| band_low, band_high | Hz | frequency at FINE 0 and 255 by band, NaN where not run |
| band_middle | Hz | frequency at FINE 128 by band, NaN where not run |
| band | | band chosen for the target |
| preset | | FINE code nearest the target |
| fine_codes, fine_frequencies | Hz | fine runs in the chosen band |
| slope | Hz a code | fine slope at the preset |
| startup_gain | | start-up loop gain at BAND 0, FINE 0 |
| vmax | V | largest device voltage |
| power | W | largest DCO supply power |
| swing | V | largest half peak-to-peak of TANKP or TANKN |
| target | Hz | 2 x FCW x 125 MHz |

The figures computed from the table are listed below. The band figures are given only when the band ends were run.

| Figure | Content |
|---|---|
| band_low_ghz, band_high_ghz | lowest FINE 0 and highest FINE 255 frequency |
| band_overlap_pct | least overlap of neighbouring bands, as a share of the narrower fine range |
| band_monotonic | 1 when FINE 0 rises with BAND |
| fine_lsb_mhz | mean of (FINE 255 - FINE 0) / 255 over the bands that reach 6.1 to 6.4 GHz |
| fine_monotonic | 1 when the fine runs and every band's fine range rise with FINE |
| dco_fine_slope_mhz | fine slope at the preset |
| dco_preset_band, dco_preset_fine | band and preset |
| dco_startup_gain, dco_vmax_v, dco_power_mw, dco_swing_v | from the fields of the same names |
| dco_failed_runs | band ends that gave no frequency |

The full sweep runs every fine code of the preset band, as two decks side by side, and fits the same window of 16 codes either side of the preset. It gives dco_sweep_gain_diff_pct, the difference of its slope from the short characterisation's slope in percent, with the smallest and largest single step and the monotonicity of the band.

## 2 Results

The figures with every band are given below (run/dco/final/every-CORNER). CPU is the sum over the decks, on a machine at a load average of about 5.

| Figure | tt | slow | fast |
|---|---|---|---|
| band_low_ghz | 5.62491 | 5.48218 | 5.75477 |
| band_high_ghz | 6.96416 | 6.86483 | 7.02807 |
| band_overlap_pct | 49.3973 | 41.5325 | 55.6089 |
| fine_lsb_mhz | 0.408811 | 0.391263 | 0.424895 |
| dco_preset_band | 18 | 21 | 15 |
| dco_preset_fine | 99 | 81 | 151 |
| dco_fine_slope_mhz | 0.404406 | 0.380587 | 0.44021 |
| dco_startup_gain | 3.25738 | 2.53995 | 4.1161 |
| dco_vmax_v | 1.22597 | 1.17035 | 1.28196 |
| dco_power_mw | 5.54745 | 5.28429 | 6.22697 |
| dco_swing_v | 0.425592 | 0.418848 | 0.441552 |
| CPU (s) | 135 | 132 | 130 |

The band figures, the start-up gain at tt, slow and fast, and the power and swing agree exactly with the earlier testbench (note "DCO Testbench Run Time and Figures", section 6).

The loop characterisations are given below (run/dco/final/none-CORNER and divider-CORNER).

| Load | Corner | Band | Preset | Slope (MHz) | Start-up gain | Vmax (V) | CPU (s) |
|---|---|---|---|---|---|---|---|
| none | tt | 18 | 99 | 0.404513 | 3.25738 | 1.22593 | 20.8 |
| none | slow | 21 | 81 | 0.380989 | 2.53995 | 1.17035 | 21.6 |
| none | fast | 15 | 151 | 0.439635 | 4.11610 | 1.28223 | 22.1 |
| divider | tt | 23 | 114 | 0.416146 | 3.10179 | 1.22029 | 16.9 |
| divider | slow | 25 | 120 | 0.397608 | 2.42885 | 1.16491 | 20.3 |
| divider | fast | 21 | 126 | 0.428642 | 3.90422 | 1.27804 | 19.1 |

## 3 Fine Slope Against the Chord

The fine step grows by about 1.3 from FINE 0 to FINE 255, so the chord of the band does not give the slope at which the loop runs. The slope at the preset is compared below with the chord (FINE 255 less FINE 0, over 255) and with the slope of a parabola through FINE 0, 128 and 255 at its own preset, each from the same band.

| Load | Corner | Fine slope (MHz) | Chord (MHz) | Slope / chord | Parabola (MHz) | Slope / parabola |
|---|---|---|---|---|---|---|
| none | tt | 0.4044 | 0.4199 | 0.963 | 0.4060 | 0.996 |
| none | slow | 0.3806 | 0.3981 | 0.956 | 0.3799 | 1.002 |
| none | fast | 0.4402 | 0.4299 | 1.024 | 0.4435 | 0.993 |
| divider | tt | 0.4161 | 0.4383 | 0.949 | 0.4340 | 0.959 |

The divider load bends the bank more than a parabola through three codes follows (run/dco/exp/chord-divider).

The full sweep at tt (run/dco/sweep-tt, 668 CPU s with its short characterisation) gave a slope of 0.404267 MHz a code at FINE 99 in band 18, 0.061% below the short characterisation. The slope over 33 codes rises along the band from 0.369 MHz at FINE 16 to 0.478 MHz at FINE 239, and the single steps lie between 0.333 and 0.491 MHz.

## 4 Numerical Settings

A setting is good enough when it moves the fine slope by less than 0.6% (3% of the 20% fine-gain limit of the ten-cycle run), a frequency by less than a quarter of a fine LSB (0.1 MHz) or the start-up gain by less than 0.075 (3% of its budget of 2.5). The checks at tt are given below (run/dco/check, and run/dco/every-tt for the window centre).

| Setting | Change | Fine slope | Frequencies |
|---|---|---|---|
| none, time step | 3 ps to 2 ps | +0.11% at FINE 99 | +4.05 MHz in common, 0.009 MHz between codes |
| none, fine window | 20 to 40 periods | -0.14% | 0.103 MHz, 0.012 MHz between codes |
| divider, time step limit | 5 ps to 2 ps | -0.42% at FINE 115 | +13.8 MHz in common, 0.060 MHz between codes |
| divider, fine window | 20 to 40 periods | +0.01% | 0.144 MHz, 0.075 MHz between codes |
| divider, window start | 1.2 ns to 2.4 ns | +0.16% | 0.080 MHz |
| window centre | 9 codes below the preset | -0.05% | |
| start-up AC sweep | 601 to 2401 points | gain unchanged (none), +0.00001 (divider) | |

The time step moves every frequency together, as the trapezoidal rule does, and is set by the runs that use the presets. The longer window moves the frequencies by up to 0.144 MHz, but by less than 0.08 MHz between codes, and the preset stays at the same code. That common part is the drift of the bias nodes (about 0.1 MHz a nanosecond) that the note "DCO Testbench Run Time and Figures" describes in section 3, and no window of a few nanoseconds removes it.

## 5 Limits

With the divider load the start-up gain at slow in band 0 is 2.43, below the budget of 2.5, while the bare deck gives 2.54. The budget row reads the bare deck.

The preset holds for the first few nanoseconds after the operating point. The slow nodes of the DCO move the frequency by about 12 fine codes over 80 ns (note "Ten-Cycle Run: Warm Start of the DCO", section 2), so a loop run that starts from the preset still needs its own placement.

The full sweep runs the preset band at the corner's supply and tail current only. The two further bands and the runs against tail current and supply that the full sweep is meant to hold are not built yet.
