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

## 4 Sense Amplifier Study

The second study replaced the arm latch by a StrongARM sense amplifier clocked by CK. It is precharged while CK is low and compares FREF_DLY with its complement from a local inverter. OUTP falls when FREF_DLY is high at the CK rise, DEC is OUTP inverted, and CK_TDC is the NAND of CKD and DEC, inverted, where CKD is CK delayed by two or four inverters. The sense amplifier holds its decision while CK is high, so a reference edge that arrives after the decision cannot start a runt. Only the first CK rise after a FREF_DLY rise may pass, so a device driven by BLOCK (PASSED buffered) pulls the complement side of the amplifier, and the PASSED latch and EARLY are those of the schematic.

Every run used a hand-written subcircuit in a copy of the testbench of the arm-latch study with 26 leads from -140 to +140 ps, at 3.2 GHz, with CK from a kit inv_4 and inv_16 carrying 20 fF, FREF_DLY from a kit buf_4 and 20 fF on CK_TDC. The figures were read by the script of run/counter/sa-dev (gen.py and summ.py) and not by arlinq.counter. In the table below, "decision" is the DEC rise after the CK rise, read at the test with the largest lead and at the first passed test 5 ps or more above the boundary, and the slope is taken over passed tests from that test on. A pass count of 2 means that a later CK rise passed as well. In c1, u2 and y1 the DEC inverter only loads OUTP, but its rise is still listed.

| Run (run/counter/sa-dev) | Variant | Boundary (ps) | Decision, far / near (ps) | Gate delay, far (ps) | Slope above boundary + 5 ps | Passes |
|---|---|---|---|---|---|---|
| s4 | output precharge 1.5 um, blocking device 4 um | -22.9 | 88.9 / 115.6 | 172.4 | -1.34 to 1.01 | 2 |
| a1 | blocking device driven by a BLOCK inverter | -12.9 | 84.3 / 104.3 | 170.5 | -0.73 to 0.96 | 2 |
| a2 | FIRST device in series with the FREF_DLY input | 1.5 | 88.9 / 140.9 | 175.3 | -0.16 to 0.93 | 1 |
| r3 | complement replaced by a 0.5 um device with its gate at VDD | 10.3 | 96.4 / 127.5 | 183.1 | -0.87 to 1.07 | 1 |
| w3 | blocking device matched by an off device on the FREF_DLY side, precharge 2 um | -20.8 | 94.4 / 115.1 | 180.5 | -0.66 to 1.01 | 1 |
| z1 | w3 with four inverters to CKD (135 ps) | -21.1 | 98.3 / 117.5 | 205.7 | 0.48 to 1.00 | 1 |
| c1 | NAND of CKD and OUTN, no DEC inverter | -7.8 | 68.0 / 116.0 | 150.2 | -3.56 to 0.98 | 1 |
| u2 | c1 with the matched blocking device | -41.0 | 73.0 / 171.9 | 149.3 | -7.96 to 1.00 | 2 |
| y1 | CK_TDC as the NOR of CKD_B and OUTP | -20.8 | 96.7 / 113.5 | 166.2 | -0.08 to 1.00 | 2 |
| t1 | CKD passed to CK_TDC by a transmission gate under DEC and DEC_B | -17.1 | 97.5 / 115.9 | 184.4 | 0.18 to 1.00 | 2 |
| e1 | z1 with PASSED set from DEC instead of the output pulse | -21.1 | 106.1 / 125.1 | 203.0 | -0.03 to 1.00 | 2 (at the boundary only) |
| w3s (slow) | w3 | -11.8 | 131.6 / 155.5 | 250.6 | -0.99 to 0.99 | 2 |
| z1s (slow) | z1 | -12.1 | 136.7 / 157.9 | 284.8 | -0.75 to 1.00 | 2 |
| e1s (slow) | e1 | -2.4 | 147.2 / 158.9 | 282.9 | 0.53 to 0.99 | 2 |

Each run took 8 to 15 CPU seconds. The sizing runs between these are kept in the same folder. With output precharge devices of 0.5 to 0.6 um (s1 to s3), the near CK rise passed late or not at all. With X-node precharge devices of 0.3 um (v1, v2, q1 to q3, c4), the nodes kept part of the previous decision and the boundary moved to +44 ps or beyond. A reference device of 0.8 to 1.2 um beside the series FIRST device (r1, r2, r4) moved the boundary to +60 ps or stopped every pass.

## 5 Findings

The sense amplifier decides no faster than the arm latch in this process. At tt the decision took 84 to 98 ps for a reference edge far ahead of CK and 104 to 141 ps at 5 to 8 ps above the boundary, against about 100 ps for the latch. At slow it took 132 to 137 ps and 156 to 158 ps. A kit-sized inverter (1 um over 0.5 um) driving an identical one takes 27 ps at tt (run/counter/sa-dev/fo), and the amplifier needs about two such delays before OUTP crosses half the supply, because XP must fall before the cross-coupled NMOS can discharge OUTP. DEC adds one more delay. The output NAND and inverter take 55 to 70 ps after CKD, and a transmission gate in their place still needs DEC_B, one more inverter, before CKD arrives (t1). So a gate timed by CKD from 5 ps above the boundary costs about 205 ps at tt (z1) and 285 ps at slow (z1s).

Four hazards showed up while the amplifier was sized. With the output precharge devices below 1 um, OUTP and DEC did not recover in the low half of CK, so CK_TDC stayed high into the next period and the next CK rise passed as well. A blocking device in parallel with the complement input loads that node with its own drain, which slows its fall as much as the device speeds it, so a matching off device was placed on the FREF_DLY side (w3). Driving the blocking device straight from PASSED let PASSED dip by about 0.3 V when TAIL fell (run s8), so a BLOCK inverter of 2 um over 1 um drives it from w3 on. Using OUTN directly in the output NAND saves the DEC inverter but lets the common-mode dip of OUTN time the output near the boundary, and the slope then fails up to 20 ps above it.

At slow w3s and z1s also passed a second CK rise. Their gate delay exceeds half a CK period, and in w3s BLOCK, which follows PASSED and so the output pulse, was still below half the supply at the next CK rise.

## 6 Status

No variant meets the slope from 5 ps above the boundary together with a gate delay of 100 ps at tt and 150 ps at slow, so the schematic and its START copy for the TDC were left unchanged, and neither the clock-path characterisation nor the TDC characterisation was run. Setting PASSED from the decision (e1) removed the second pass at tt everywhere except at the boundary, but at slow (e1s) the gate delay of 283 to 301 ps nearly fills the 312 ps period of this testbench, and 16 of the 26 tests gave two CK_TDC rises. A gate timed by a delayed CK needs a decision in fewer gate delays than a regenerative stage takes in this process, and item R4-3 in section 5 of the design review of the architecture remains open.

## 7 Earlier Decision-Flop Prototype

A session before these studies tried a decision flop that took FREF_DLY at the CK rise, with a delayed CK timing CK_TDC. It was run with the counter alone and a bench clock (run/counter/proto/a4-tt, whose folder was not kept). At tt the gate took 169 to 174 ps, the boundary lay at -12.4 ps, the slope read 0.69 to 1.01 (the smallest at a test 3.6 ps outside the 5 ps exclusion), and the COUNT margin was 0.372 of a CKFB period, in 80 CPU seconds. At slow the run stopped with "a FREF_DLY rise is followed by no CK_TDC pulse". The prototype was not kept, and these figures survive only in that session's record.

## 8 Attempts

Three gates timed by a delayed CK have now been tried: the decision flop (section 7), the arm latch (sections 1 to 3) and the sense amplifier (sections 4 to 6). Each met the slope at tt only with a gate delay near 170 to 210 ps, and each failed at slow, where the delay approaches the CK period. The next design should take its decision from an earlier clock edge or inside the TDC's own arming, rather than from a regenerative stage ahead of a delayed CK.
