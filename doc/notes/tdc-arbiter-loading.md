# TDC Arbiter Loads That Depend on the Decision

## 1 Line Load

In the first mutex version the line nodes drove the mutex gates directly. The full sweep at tt gave an end-point LSB of 4.29 ps, against 3.53 ps predicted from the edge times of a single conversion, a largest DNL of 1.10 LSB, and no code 15 (run/tdc/tdc-tt-r1).

The gate load of a mutex input depends on the state of the mutex. Once S has been granted, the series device of the F side is off, so the F input transistor has a floating source and shows a smaller gate capacitance. At every node where START has already won, the fast line is lighter than at a node where nothing is decided, so the LSB grows with the number of nodes already decided.

Each arbiter now takes S and F through its own pair of equal inverters (MSBUF, MFBUF), sized to switch near VDD/2. A line node sees a fixed inverter input, whatever the mutex has decided. The buffers load the lines a little more, which raised the LSB at tt from 3.53 ps to 3.86 ps in a single conversion (run/tdc/explore/est3-tt).

## 2 Grant Load

With the input buffers the sweep at tt still paired the codes, 2 ps and 6 ps wide in turn, and gave a largest DNL of 0.75 LSB (run/tdc/tdc-tt-r2). The testbench alternates conversions from both ends of the range, so the conversions of the upward sweep follow a high code and those of the downward sweep a low one. A single arbiter, converted once at a 50 ps lead of either START or STOP and then searched for its threshold, showed that the threshold depends on the previous decision. The table below gives the threshold as the delay of the STOP input behind the START input (tt, run/tdc/explore/arb2-tt).

| Arbiter | After START won (ps) | After STOP won (ps) |
|---|---|---|
| rising, NOR mutex | 3.00 | 2.43 |
| falling, NAND mutex | 1.09 | 4.30 |

The grants drove the latch gates directly, and the gate load of a latch input depends on the state that the latch still holds from the previous conversion. The two grant nodes of a mutex were therefore loaded unequally, and the mutex leaned towards the previous decision.

Each grant now drives the latch through a small inverter (MGSI, MGFI). Before a decision both grants are idle, so both inverters are in the same state and load the mutex equally. Because the inverters flip the grant polarity, the rising arbiter now holds the OAI latch closed by ENB and the falling arbiter the AOI latch closed by EN. The same test then gave thresholds of 2.70 ps to 2.76 ps for both arbiters and both histories (run/tdc/explore/arb3-tt).
