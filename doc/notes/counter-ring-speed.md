# Counter Ring Speed at the Slow Corner

## 1 Design

The Johnson register in `counter` is a ring of eight TSPC stages on CK. Every
stage inverts, so the chain runs through the dynamic QB nodes, and the last
stage closes the ring through its Q buffer (net LOOP). A hop between stages
therefore holds three gate delays: Y falls in the high half of CK, QB rises,
and X of the next stage rises in the low half of CK. The J outputs are
buffered taps that carry no chain load.

Because the stages alternate in polarity, the even stages (`counter_tspc_even`)
clear by pulling Y low and cutting its precharge, and the odd stages
(`counter_tspc_odd`) clear by holding Y high and pulling QB low. Both clear
without a clock, so J is zero after RSTN even when CK has not run.

## 2 Failure

The first ring used non-inverting stages, each a TSPC flop with its own output
inverter, and fed the first stage from the dynamic QB node of the last. Every
hop then held four gate delays, and the X rise of the next stage had to fit
into the low half of CK after the output inverter had switched. In prototype
runs at the slow corner the ring repeated states above 3.5 GHz, and a too weak
RST inverter lost the first CK edge after RSTN rose. Those prototype runs were
not kept, so no figure is given for them.

## 3 Fix

The chain was moved to the QB nodes, which removes one gate delay from seven of
the eight hops. The eighth hop, through the Q buffer of the last stage, has a
Q inverter with a strong NMOS, because its falling edge must reach the first
stage within the low half of CK. The even stages keep a series reset device in
the precharge path, and it is as wide as the clocked device, so Y still
precharges in time. The odd stages need no series device. The RST inverter was
doubled.

## 4 Results

The margin runs below drive the final netlist with the testbench CK driver at
the slow corner and check the J sequence after every CK rise.

| Run folder | CK | Result |
|---|---|---|
| `run/counter/ring-4.0g-slow` | 4.0 GHz | 144 edges, no sequence error |
| `run/counter/ring-4.5g-slow` | 4.5 GHz | 56 sequence errors in 144 edges |
| `run/counter/counter-slow` | 3.5 GHz | `counter_fmax_ok` = 1 |

The ring itself therefore runs at least 14% faster than the 3.5 GHz it must reach. The sampled COUNT
has less, as described in the note on the sample window.
