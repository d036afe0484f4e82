# DTC Step at the Slow Corner

## 1 Requirement

The DTC step must be at least 9 ps at fast, with 39 steps covering 328 ps plus one step there, and at most 30 ps at slow (G of at least 10), with room left for extraction. In a feed-in-point DTC the step is the delay of one delay element, which is two cascaded gated inverters.

## 2 Failure

The slow limit is not met. The schematic step of the present stage is 48.2 ps at slow, 34.3 ps at tt and 24.4 ps at fast, so G is 6.6 at slow (run/dtc/dtc-slow, run/dtc/dtc-tt2, run/dtc/dtc-fast). The fast limit and the range hold with a wide margin. The slow-to-fast ratio of the step is 2.0, so a stage fast enough for 30 ps at slow would still give about 15 ps at fast.

The cause is the gate delay of SG13G2 at ss, 1.14 V and 125 C. A pair of kit inverters (sg13g2_inv_1, fanout one then four) takes 99.5 ps there (run/dtc/explore/inv-slow). The delay element was sized for speed in single test chains of eight stages at slow. The results are listed below.

| Delay element at slow | Step (ps) | Run |
|---|---|---|
| Both inverters with series enable devices at twice the data width, 3 fF and 2 fF wire loads | 59.9 | run/dtc/explore/sw/gated-stacks-wire-slow |
| Enable devices of 40 um and 20 um (stacks almost free), no wire loads | 40.0 | run/dtc/explore/sw/wide-stacks-bare-slow |
| Present stage (16/8 um PMOS stack, single 5 um NMOS), 3 fF and 2 fF wire loads | 47.9 | run/dtc/explore2/slow-nand |

Wider devices gain little, because their own drain and gate capacitance grows with them. Even with no wire load and no stack penalty, two inverters take 40 ps, so no sizing of this element reaches 30 ps, let alone the 26 ps that a 15% extraction allowance would need. Twice the minimum length makes it much slower (run/dtc/explore/sw/long-channel-slow did not reach the output within the window), so every device stays at 0.13 um and the flicker noise of the chain is that of minimum-length devices.

## 3 Alternatives Tried

A vernier form was tried, in which FREF reaches each feeder through a tapped buffer line that runs from stage 39 towards stage 0, so that the step becomes the delay element less one tap. The tap has to be faster than the delay element by the whole step. With skewed buffer pairs as taps the largest step reached was 8.5 ps at slow and 4.8 ps at fast (run/dtc/explore/sw/vernier-skewed-slow and vernier-skewed-fast), too small for the range at fast. A tap line with a parallel reset through a NOR gate was slower than the delay element itself, and its 40 taps alone put t0 at 2.63 ns at tt (run/dtc/scratch/t1). Slowing the delay element instead would move every FREF_DLY edge later by the 40 tap delays of the offset, about 2 ns at slow, and the edge at the codes in use would then come too late for the TDC reading to be valid at the FREF falling edge. That last figure is an estimate from the tap delays measured in the runs above.

## 4 Status

The present stage is the fastest form of the specified element that was found. The consequences for the rest of the loop are as follows:

- G at slow is about 6.6 on the schematic and may fall towards 5.8 after extraction, against the 10 that the spur budget assumes, so the spur and jitter rows must be checked with the model at that G.
- A TDC span of 1.7 extracted steps at slow needs up to 94 ps, which is 16 LSB of 5.9 ps, at the 6 ps limit of the LSB.
- A step well below one gate delay needs a change of architecture, for example one inverter per step with feeders of alternating polarity, two interleaved chains offset by half a step, or a DTC whose step is set by a switched load rather than by a gate delay. None of these has been simulated here.
