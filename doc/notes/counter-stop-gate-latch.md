# Counter Stop Gate With an Arm Latch

## 1 Design

The stop gate in the schematic puts FREF_DLY into the NAND stack beside CK, so a reference edge that comes shortly before a CK rise partly times CK_TDC. The candidate studied here times CK_TDC from the CK rise alone. An arm latch samples FREF_DLY while CK is low and closes just after the CK rise, CKD is CK delayed by four inverters, and CK_TDC is the NAND of CKD, ARM and FIRST, inverted. FIRST is PASSED inverted, taken while CKD is low, so only the first CK rise after a FREF_DLY rise passes. PASSED is set by the pulse as before, and EARLY still samples it at CKR.

The candidate was not kept, and the schematic still holds the gate described in the note on the counter stop gate and early flag. The candidate's schematic, its START copy for the TDC and the generators that wrote them are kept in run/counter/candidate and run/counter/gen.

## 2 Failure

The decision must be settled before CKD reaches the output gate, or CK_TDC is again partly timed by FREF_DLY. The gate delay is therefore the time that the latch takes to close, plus the time it needs to settle from a reference edge 5 ps beyond the boundary, plus the output NAND and inverter. On hand-written subcircuits driven by kit inverters (run/counter/gate-dev, not the schematic), two inverters between CK and the output gate gave a delay of 151 ps at tt, but the slope stayed below 0.9 up to 20 ps above the boundary (runs d1 and kn3). Four inverters kept the slope within 0.9 to 1.1 from 5 ps above the boundary on, with a delay of 221 ps at tt, 310 ps at slow and 161 ps at fast (runs k2t, k2s and k2f), where the CK period at FCW 25.125 is 318 ps.

The candidate schematic was then run in the counter's clock-path characterisation with the lead grid of the note on the counter lead sweep. Its figures are given below.

| Figure | tt (run/counter/gate-tt) | fast (run/counter/gate-fast) |
|---|---|---|
| counter_stop_delay_ps | 209.4 | 153.9 |
| counter_boundary_ps | 12.1 | 5.1 |
| counter_aperture_ps | 12.1 | 5.1 |
| counter_slope_min | 0.953 | 0.977 |
| counter_slope_max | 1.025 | 1.034 |
| counter_margin_fraction | 0.383 | 0.416 |
| CPU (s) | 293 | 303 |

EARLY flips at the boundary at both corners, so the flag agrees with the gate's decision. At slow (run/counter/gate-slow) the characterisation stopped with "a FREF_DLY rise is followed by no CK_TDC pulse". CK_TDC followed a passed CK rise by 304 ps, and every reference edge between 4 and 25 ps after a CK rise passed the second CK rise after it. The latch reopens only when CKL_B rises, and CKL_B rises slowly so that the latch cannot raise ARM while CKD is still high. At slow the low half of CK that remains is too short for the latch to take the reference edge.

A version that ends the output pulse a fixed delay after CKD instead lets the latch reopen at the CK fall. It kept the slope from 5 ps above the boundary at tt and took every edge once at slow and 3.2 GHz, but its delay at slow was 337 ps against a period of 318 ps, and at 3.5 GHz it passed two CK rises for some leads (gate-dev runs p1, p1s2 and p1s).

## 3 Status

A latch and a delayed CK cannot give both a flat slope outside 5 ps of the boundary and a gate delay well inside a CK period at slow with this process. The settle time of the decision alone is about 100 ps at tt. The gate in the schematic is unchanged, and item R4-3 in section 5 of the design review of the architecture remains open. A decision stage that settles in about a third of that time is needed, such as a sense amplifier clocked by CK with a set-reset latch behind it, or a decision taken from an earlier clock phase.
