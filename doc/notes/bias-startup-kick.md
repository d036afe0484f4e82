# Bias Start-up Node Kick

## 1 Design

The start-up circuit senses the core through Msense. A weak pull-up (Mload, w = 0.5 um, l = 20 um, about 1 uA) holds the start node high while ngate is low, and Minject then pulls pgate down and ngate up. Once the core runs, Msense holds the start node near VSS and Minject, whose source sits on ngate, is reverse biased. A small switch (Mload_switch) opens the pull-up when EN is low.

## 2 Failure

In the first version the switch sat between VDD and Mload, so the channel of Mload was formed and removed with every EN edge. On the EN rising edge the 10 um2 channel drew its charge from the start node, which fell to 0.45 V below VSS. That forward biases the drain junctions on the node and delayed start-up by about 20 ns (run/bias/char/wave/g2).

## 3 Fix

Mload now has its source on VDD and its gate on VSS, so its channel never switches. The switch is placed between Mload and the start node and is 0.3 um wide. The table below compares the two at tt.

| Version | Start node minimum (V) | IB at 90 % after EN (ns) |
|---|---|---|
| switch above Mload | -0.455 | 162 |
| switch below Mload (as built) | -0.020 | 145 |

The first row comes from run/bias/char/wave/g2, the second from run/bias/bias-tt.
