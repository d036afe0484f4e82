settle: closed loop with transistor DTC and TDC around co-simulated logic
* ==============================================================================
* settle.cir : settling run, transistor DTC and TDC, co-simulated logic
* ==============================================================================

* The logic, DCO, divider, CKFB buffer and counter are one Icarus model under
* d_cosim, fitted to this corner by arlinq/fit.py. The nets in lower case are
* the logic's side, and kit cells stand for its pins as in the loop
* composition. arlinq/settle.py fills in the fields between @ signs.

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

* The run starts from zero with both supplies ramped. The operating point of
* the DTC and TDC with the bridges attached does not converge, even by source
* stepping, and the ramp gives every latch a defined start.

vdd    VDD  0 pwl(0 0 @RAMP_START@ 0 @RAMP_END@ {vdd})
vddd   VDDD 0 pwl(0 0 @RAMP_START@ 0 @RAMP_END@ {vdd})

* ------------------------------------------------------------------------------
* Reference
* ------------------------------------------------------------------------------

vref   fref_source 0 @FREF_SOURCE@
rref   fref_source fref 50
xfref  FREFB fref VDDD 0 sg13g2_buf_4

* ------------------------------------------------------------------------------
* DTC codes from the logic
* ------------------------------------------------------------------------------
* The logic's output cells on EK and EB are kit inverters fed the complement.
* Their output stage is that of sg13g2_buf_1, and they carry half its devices.

aek   [ d_ek19 d_ek18 d_ek17 d_ek16 d_ek15 d_ek14 d_ek13 d_ek12 d_ek11 d_ek10 d_ek9 d_ek8
+      d_ek7 d_ek6 d_ek5 d_ek4 d_ek3 d_ek2 d_ek1 d_ek0 d_eb19 d_eb18 d_eb17 d_eb16 d_eb15
+      d_eb14 d_eb13 d_eb12 d_eb11 d_eb10 d_eb9 d_eb8 d_eb7 d_eb6 d_eb5 d_eb4 d_eb3 d_eb2
+      d_eb1 d_eb0]
+     [ ek_n19 ek_n18 ek_n17 ek_n16 ek_n15 ek_n14 ek_n13 ek_n12 ek_n11 ek_n10
+      ek_n9 ek_n8 ek_n7 ek_n6 ek_n5 ek_n4 ek_n3 ek_n2 ek_n1 ek_n0
+      eb_n19 eb_n18 eb_n17 eb_n16 eb_n15 eb_n14 eb_n13 eb_n12 eb_n11 eb_n10
+      eb_n9 eb_n8 eb_n7 eb_n6 eb_n5 eb_n4 eb_n3 eb_n2 eb_n1 eb_n0] code_out

xek0  ek0  ek_n0  VDDD 0 sg13g2_inv_1
xek1  ek1  ek_n1  VDDD 0 sg13g2_inv_1
xek2  ek2  ek_n2  VDDD 0 sg13g2_inv_1
xek3  ek3  ek_n3  VDDD 0 sg13g2_inv_1
xek4  ek4  ek_n4  VDDD 0 sg13g2_inv_1
xek5  ek5  ek_n5  VDDD 0 sg13g2_inv_1
xek6  ek6  ek_n6  VDDD 0 sg13g2_inv_1
xek7  ek7  ek_n7  VDDD 0 sg13g2_inv_1
xek8  ek8  ek_n8  VDDD 0 sg13g2_inv_1
xek9  ek9  ek_n9  VDDD 0 sg13g2_inv_1
xek10 ek10 ek_n10 VDDD 0 sg13g2_inv_1
xek11 ek11 ek_n11 VDDD 0 sg13g2_inv_1
xek12 ek12 ek_n12 VDDD 0 sg13g2_inv_1
xek13 ek13 ek_n13 VDDD 0 sg13g2_inv_1
xek14 ek14 ek_n14 VDDD 0 sg13g2_inv_1
xek15 ek15 ek_n15 VDDD 0 sg13g2_inv_1
xek16 ek16 ek_n16 VDDD 0 sg13g2_inv_1
xek17 ek17 ek_n17 VDDD 0 sg13g2_inv_1
xek18 ek18 ek_n18 VDDD 0 sg13g2_inv_1
xek19 ek19 ek_n19 VDDD 0 sg13g2_inv_1
xeb0  eb0  eb_n0  VDDD 0 sg13g2_inv_1
xeb1  eb1  eb_n1  VDDD 0 sg13g2_inv_1
xeb2  eb2  eb_n2  VDDD 0 sg13g2_inv_1
xeb3  eb3  eb_n3  VDDD 0 sg13g2_inv_1
xeb4  eb4  eb_n4  VDDD 0 sg13g2_inv_1
xeb5  eb5  eb_n5  VDDD 0 sg13g2_inv_1
xeb6  eb6  eb_n6  VDDD 0 sg13g2_inv_1
xeb7  eb7  eb_n7  VDDD 0 sg13g2_inv_1
xeb8  eb8  eb_n8  VDDD 0 sg13g2_inv_1
xeb9  eb9  eb_n9  VDDD 0 sg13g2_inv_1
xeb10 eb10 eb_n10 VDDD 0 sg13g2_inv_1
xeb11 eb11 eb_n11 VDDD 0 sg13g2_inv_1
xeb12 eb12 eb_n12 VDDD 0 sg13g2_inv_1
xeb13 eb13 eb_n13 VDDD 0 sg13g2_inv_1
xeb14 eb14 eb_n14 VDDD 0 sg13g2_inv_1
xeb15 eb15 eb_n15 VDDD 0 sg13g2_inv_1
xeb16 eb16 eb_n16 VDDD 0 sg13g2_inv_1
xeb17 eb17 eb_n17 VDDD 0 sg13g2_inv_1
xeb18 eb18 eb_n18 VDDD 0 sg13g2_inv_1
xeb19 eb19 eb_n19 VDDD 0 sg13g2_inv_1

* ------------------------------------------------------------------------------
* DTC and TDC
* ------------------------------------------------------------------------------

xdtc   FREFB ek19 ek18 ek17 ek16 ek15 ek14 ek13 ek12 ek11 ek10 ek9 ek8 ek7 ek6 ek5 ek4
+      ek3 ek2 ek1 ek0 eb19 eb18 eb17 eb16 eb15 eb14 eb13 eb12 eb11 eb10 eb9 eb8 eb7 eb6 eb5 eb4
+      eb3 eb2 eb1 eb0 FREF_DLY VDD 0 dtc

xtdc   FREF_DLY STOP q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 VDD 0 tdc

* ------------------------------------------------------------------------------
* Counter side
* ------------------------------------------------------------------------------
* The behavioural counter reads FREF_DLY at the net. The counter's own front
* end loads the net as in the loop, with CK held low as it is when FREF_DLY
* rises in lock: a single kit buffer input in its place made every DTC delay
* about 9 ps early at typical. CK_TDC comes back through an 8x kit buffer,
* which stands for the counter's output stage. The TDC STOP input is a heavy
* load, and a 4x buffer takes 62 ps to drive it at typical.

vckload  ck_load  0 0
vckbload ckb_load 0 {vdd}
xlretime FREF_DLY ck_load ckr_load VDD 0 counter_retime
xlstop   FREF_DLY ck_load ckb_load passed_load ck_tdc_load VDD 0 counter_stop
xllate   fref_late_load FREF_DLY VDD 0 sg13g2_dlygate4sd3_1
xllateb  fref_late_b_load fref_late_load VDD 0 sg13g2_inv_1
xledge   edge_b_load FREF_DLY fref_late_b_load VDD 0 sg13g2_nand2_1
xlwire   FREF_DLY 0 cparasitic C=5f
xlwckr   ckr_load 0 cparasitic C=6f
astop  [d_ck_tdc] [stop_in] logic_out
xstop  STOP stop_in VDDD 0 sg13g2_buf_8

* ------------------------------------------------------------------------------
* TDC to the logic
* ------------------------------------------------------------------------------

xlq0   tdc_q0  q0  VDDD 0 sg13g2_buf_1
xlq1   tdc_q1  q1  VDDD 0 sg13g2_buf_1
xlq2   tdc_q2  q2  VDDD 0 sg13g2_buf_1
xlq3   tdc_q3  q3  VDDD 0 sg13g2_buf_1
xlq4   tdc_q4  q4  VDDD 0 sg13g2_buf_1
xlq5   tdc_q5  q5  VDDD 0 sg13g2_buf_1
xlq6   tdc_q6  q6  VDDD 0 sg13g2_buf_1
xlq7   tdc_q7  q7  VDDD 0 sg13g2_buf_1
xlq8   tdc_q8  q8  VDDD 0 sg13g2_buf_1
xlq9   tdc_q9  q9  VDDD 0 sg13g2_buf_1
xlq10  tdc_q10 q10 VDDD 0 sg13g2_buf_1
xlq11  tdc_q11 q11 VDDD 0 sg13g2_buf_1
xlq12  tdc_q12 q12 VDDD 0 sg13g2_buf_1
xlq13  tdc_q13 q13 VDDD 0 sg13g2_buf_1
xlq14  tdc_q14 q14 VDDD 0 sg13g2_buf_1
xlq15  tdc_q15 q15 VDDD 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* Logic, DCO, divider and counter
* ------------------------------------------------------------------------------

vrst   rst_n 0 pwl(0 0 @RESET_TIME@ 0 @RESET_END@ {vdd})

ain   [ fref rst_n fref_dly tdc_q15 tdc_q14 tdc_q13 tdc_q12 tdc_q11 tdc_q10 tdc_q9 tdc_q8
+      tdc_q7 tdc_q6 tdc_q5 tdc_q4 tdc_q3 tdc_q2 tdc_q1 tdc_q0]
+     [ d_fref d_rst_n d_fref_dly d_q15 d_q14 d_q13 d_q12 d_q11 d_q10 d_q9 d_q8 d_q7 d_q6 d_q5
+      d_q4 d_q3 d_q2 d_q1 d_q0] logic_in

alogic [ d_fref d_rst_n d_fref_dly d_q15 d_q14 d_q13 d_q12 d_q11 d_q10 d_q9 d_q8 d_q7 d_q6 d_q5
+       d_q4 d_q3 d_q2 d_q1 d_q0]
+      [ d_ek19 d_ek18 d_ek17 d_ek16 d_ek15 d_ek14 d_ek13 d_ek12 d_ek11 d_ek10 d_ek9 d_ek8
+       d_ek7 d_ek6 d_ek5 d_ek4 d_ek3 d_ek2 d_ek1 d_ek0 d_eb19 d_eb18 d_eb17 d_eb16 d_eb15
+       d_eb14 d_eb13 d_eb12 d_eb11 d_eb10 d_eb9 d_eb8 d_eb7 d_eb6 d_eb5 d_eb4 d_eb3 d_eb2
+       d_eb1 d_eb0 d_ck_tdc d_band4 d_band3 d_band2 d_band1 d_band0 d_fine7
+       d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0 d_lock d_tracking d_saturated
+       d_ref_ok d_done] loop_model

* The run ends early once the lock window has held, through the flag done.

adone  [d_done] [done] logic_out

* Bridges default to 1 ns delays, so every delay and edge is set here.
.model logic_in   adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model logic_out  dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=@EDGE@ t_fall=@EDGE@
.model code_out   dac_bridge out_low={vdd} out_high=0 out_undef={vdd} t_rise=@EDGE@ t_fall=@EDGE@
.model loop_model d_cosim simulation="ivlng" sim_args=["@VVP@"] delay=1p

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

* xtrtol keeps trtol at the value of the fit decks. Any larger value moves the
* DTC delay by more than a TDC step from edge to edge.
.options method=trap

.control
set wr_singlescale
set wr_vecnames
set xtrtol=@TRTOL@
save v(fref) v(fref_dly) v(stop) v(done)
stop when v(done) > 0.5
tran @STEP@ @STOP_TIME@ 0 @MAX_STEP@ uic
wrdata settle_wave.txt v(fref) v(fref_dly) v(stop)
.endc

.end
