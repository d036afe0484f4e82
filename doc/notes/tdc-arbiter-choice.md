# TDC Arbiter on an Inverting Line

## 1 Failure

The first cut of the arbiter was a StrongARM sense-amplifier flop clocked by the fast line, comparing slow-line node k against node k-1. Because the lines invert at every stage (see the note on line speed), an N-type flop sat at the rising nodes and a P-type flop, clocked by a falling edge, at the falling nodes.

In a conversion where STOP led START by 27 ps at the ports, every bit should have read 0, but the P-type flop at node 2 read 1 (prototype netlist, tt, run/tdc/explore/dbg-tt). Its outputs took 150 ps to separate after the clock edge, while its data inputs swung rail to rail within that time, so the decision followed the late data. A flop of this kind has a threshold that depends on its own speed, and the N and P types differ, which would also give an even-odd pattern in the DNL.

## 2 Fix

Each arbiter is now a mutex behind a pair of equal input inverters, two cross-coupled NOR gates at the rising nodes and two NAND gates at the falling nodes. The mutex is symmetric in S and F, so its threshold lies at equal arrival for both types, whatever their speed. The S and F inputs present the same gate load, so only the trim devices of tdc_stage make the slow line slower. The loads that the mutex itself sees are covered in the note on arbiter loads.

A mutex keeps its decision only while both inputs stay asserted. When the lines re-arm, the input that was granted can return first and the grant flips. Each mutex therefore drives a latch that is closed by ENB (rising arbiters) and EN (falling arbiters). Both are derived from node 20 of the slow line through a further delay, so the latches close about 0.4 ns after START has passed node 16 at tt and open again only after both lines are idle. Q then holds from the decision until the next conversion.
