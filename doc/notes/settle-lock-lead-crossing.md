# Settling Run Lock Lead Next to the Skip Boundary

## 1 Design

The settling run places FREF_DLY at the lead d where the TDC reads its centre, d + gate(d) = interval, with the gate delay taken from the counter's lead sweep. The loop model solves the same equation for its lock lead. Both take the highest crossing at which d + gate(d) rises through the interval, searching down from the largest lead and no lower than the skip boundary.

## 2 Failure

With the loop model on the gate table, the search was changed to start at the skip boundary, since the gate passes no rise below it, and to require that d + gate(d) lie below the interval there. The transistor stop gate is slow next to its boundary (104.5 ps at a lead of -13.9 ps at fast), so d + gate(d) lies above the mid-scale interval at the boundary, falls over the next 20 ps and rises again. In a sign-off run of commit 8eabd9e, stopped once this was seen, the settling run refused to start at tt and fast with "no lead within 159 ps gives a TDC interval of 119.3 ps" (90.4 ps at fast). The model's lock lead would have been refused the same way.

## 3 Fix

The root is now the highest rising crossing, found from the table points down, with a bisection inside the segment that holds it. A falling crossing next to the boundary is never taken, because the detector has reversed gain there. Tests in the settling and model-gate test files hold a table whose interval falls from 90.5 ps at -14 ps to 24.5 ps at 5 ps and then rises, and expect the root at 60.5 ps.
