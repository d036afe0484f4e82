# Settling Run Stop Path

## 1 Design

In the IP the TDC reads STOP - START = (CK - FREF_DLY) + t_gate, where t_gate is the counter's delay from a CK rise to CK_TDC, and the stop gate passes the first CK rise after FREF_DLY. In the settling run the counter is behavioural. It reads FREF_DLY through an adc_bridge, and its CK_TDC reaches STOP through the d_cosim output delay, a dac_bridge ramp and a kit buffer that stands for the counter's output stage. The model's gate delay is set so that the whole path from the model's CK to STOP equals the transistor counter's t_gate:

t_model = t_gate - (1 ps + 10 ps + t_buffer) - 1 ps

where 1 ps is the d_cosim delay, 10 ps half the 20 ps bridge ramp, t_buffer the kit buffer measured in the DTC fit deck, and the last 1 ps the adc_bridge delay on FREF_DLY. The model then decides which CK edge to pass at the same point as the transistor gate, and the TDC reads what it would read behind it. Where the deck's path exceeds t_gate, t_model is zero and the excess is printed as settle_stop_excess_ps. The distance of the CK edge after FREF_DLY at mid-scale TDC, t_off + 8.5 LSB - t_gate, is printed as settle_lock_margin_ps.

## 2 Failure

The first deck fed the behavioural counter from a kit buffer on FREF_DLY and drove STOP with a 4x kit buffer. With behavioural stand-ins for the DTC and TDC (offset 20 ps, LSB 4.5 ps) the loop never left saturation: for 150 cycles the TDC read full scale and the logic alternated between a lead and a lag reading (run/settle/explore/standin/loop-150). With the transistor cells the two buffers took 51 ps and 62 ps at tt (run/settle/explore/phase-real-tt), so the deck alone added about 125 ps to the stop path, against a TDC span of 56 ps. No placement of CK could then bring the reading to mid-scale.

## 3 Fix

The behavioural counter reads FREF_DLY at the net, and a kit buffer input stays on the net as the load of the transistor counter. STOP is driven by an 8x kit buffer, which takes 44 ps against 62 ps for the 4x one, because the TDC STOP input is a heavy load (run/settle/explore/stopbuf). The model's gate delay takes the remaining deck path out as in section 1.
