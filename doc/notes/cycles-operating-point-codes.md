# Ten-Cycle Run Codes at the Operating Point

## 1 Failure

The d_cosim model sets every output to zero when it starts, and the logic's reset values reach the bridges only 1 ps after time zero. The operating point of the loop was therefore taken with BAND 0, FINE 0 and no DTC stage enabled, and the band switched right after it. The bottom plates of the coarse bank are biased through rhigh resistors of about 90 kOhm from the BAND lines, so a band change at the start leaves the tank capacitance settling for tens of nanoseconds, which is longer than the run.

## 2 Fix

Each bridge output reaches the kit buffer at the logic's pin through 2 kOhm, which stands for the output cell's own resistance. An `.ic` holds the buffer inputs at the preset band and fine code and at DTC code 0 through the operating point, so the DCO starts settled at its preset. After time zero the reset value FINE 128 is driven until the first logic clock (0.3 ns), which loads the preset again. The run then reads the fine code at the kit buffers one nanosecond after every logic clock and stops with an error if it differs from the code that the logic recorded.
