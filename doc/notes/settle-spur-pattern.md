# Settling Run Spur From Its Own Phase-Error Pattern

## 1 Design

In lock at FCW 25.125 the logic's phase error repeats with the PHR_F pattern, eight cycles long, whose fundamental lies at 15.625 MHz. The settling run fits a tone at that offset, with its second and third harmonics and a straight line, to the last 32 in-window cycles of the logic's phase error by least squares. The logic reads the detector's error divided by 1 + L, where L is the open-loop gain, so the output phase carries |L| times the fitted tone, and the spur is that amplitude as a lane-clock level. |L| is taken at the run's own gain, the product of the DCO slope ratio, the TDC LSB ratio and the detector slope at the lock lead. The same estimate is made on the rows' model run matched to the run's start, over the same window and with the same |L|, so that the two differ by their patterns alone. The project row spur_agreement holds the difference within 3 dB.

## 2 Failure

In the sign-off run of commit 84f279a the settling run printed the pattern spur at every corner, but the model figures read NaN with "no model spur figures: band 0 was not run". A loop run's DCO table holds a band search at mid-scale FINE and the fine runs of the preset band only, so every band end is unknown. The model's preset band and fine LSB, used to set the logic's DCO norm, were taken over all 32 bands from their ends.

## 3 Fix

The preset band is now chosen among the bands whose ends were run and the fine band, and the fine LSB of a band known through its fine runs alone is the measured fine LSB. Tests in the loop model's test file build the uniform tables as a loop run holds them and expect the same preset band, DCO norm and spur (within 0.5 dB) as the full tables.

The records of the run of commit 84f279a were read again with the fixed code. The two estimates agree within 0.36 dB at tt (-65.3 against -65.6 dBc) and -1.16 dB at slow (-52.7 against -51.5 dBc), but differ by 6.92 dB at fast (-60.7 against -67.6 dBc). At fast the run's error in the window still drifts from -20 to +5 mUI with a scatter of about 10 mUI, the hunting of the stop gate's reversed slope next to its boundary, and the eight-cycle tone takes part of it. That row stays pending with the stop gate (row detector_slope_min).
