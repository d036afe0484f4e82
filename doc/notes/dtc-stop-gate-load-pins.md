# DTC Deck Load of the Counter Stop Gate

## 1 Design

The DTC decks (benches/dtc.cir and dtc_sweep.cir) load FREF_DLY with the counter's own front end, the retiming flop and the stop gate `counter_stop`, as the loop does. CK is held low and CKB high from sources, so the gate sits as it does while it waits for a reference edge.

## 2 Failure

While the DTC was cut to 20 stages, a candidate stop gate without a CKB pin stood in the counter cell for a time, and the decks were changed to match it. The candidate was not kept and the cell went back to its seven pins, but the decks kept six, so every DTC characterisation would have failed with too few pins. A sign-off run of commit e69d66d was stopped once this was found, before the DTC decks ran in it.

## 3 Fix

The CKB source and pin were restored in both decks (commit 8eabd9e). The short characterisation at the three corners then gave the same step as with the candidate within 0.01 ps (run/dtc/fix-tt, fix-slow and fix-fast, schematic). No test compares the pins of an instance in a deck with the subcircuit it names, so such a slip is found only by a run.
