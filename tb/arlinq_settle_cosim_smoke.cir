ARLINQ settle co-simulation smoke test
* ==============================================================================
* arlinq_settle_cosim_smoke.cir : d_cosim wiring of the settle wrapper
* ==============================================================================

* A 125 MHz reference, a fixed 400 ps FREF_DLY and a mid-scale TDC code drive
* the co-simulated logic with its behavioural DCO, divider and counter. The
* loop is open, so only wiring, bit order and timing are checked.

.param vdd = 1.2

vfref fref     0 pulse(0 {vdd} 0    20p 20p 3.98n 8n)
vdly  fref_dly 0 pulse(0 {vdd} 0.4n 20p 20p 3.98n 8n)
vrst  rst_n    0 pwl(0 0 22n 0 22.02n {vdd})
vhigh high     0 {vdd}
vlow  low      0 0

* ------------------------------------------------------------------------------
* Logic levels in
* ------------------------------------------------------------------------------

ain [fref rst_n fref_dly low low low low low low low low high high high high high high high high]
+   [d_fref d_rst_n d_fref_dly q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* ------------------------------------------------------------------------------
* Settle wrapper
* ------------------------------------------------------------------------------

alogic [d_fref d_rst_n d_fref_dly q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0]
+      [ek19 ek18 ek17 ek16 ek15 ek14 ek13 ek12 ek11 ek10 ek9 ek8 ek7 ek6 ek5 ek4 ek3 ek2 ek1 ek0
+       eb19 eb18 eb17 eb16 eb15 eb14 eb13 eb12 eb11 eb10 eb9 eb8 eb7 eb6 eb5 eb4 eb3 eb2 eb1 eb0
+       ck_tdc band4 band3 band2 band1 band0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 lock tracking saturated ref_ok] settle
.model settle d_cosim simulation="ivlng" sim_args=["build/logic/arlinq_settle_cosim.vvp"] delay=1p

* ------------------------------------------------------------------------------
* Voltages out
* ------------------------------------------------------------------------------

aout [ck_tdc ek0 eb1 band3 band0 ref_ok] [a_ck_tdc a_ek0 a_eb1 a_band3 a_band0 a_ref_ok] to_volts
.model to_volts dac_bridge out_low=0 out_high={vdd} t_rise=5p t_fall=5p
rload1 a_ck_tdc 0 10k
rload2 a_ek0    0 10k
rload3 a_eb1    0 10k
rload4 a_band3  0 10k
rload5 a_band0  0 10k
rload6 a_ref_ok 0 10k

.control
tran 2p 200n
meas tran ck_tdc_first  when v(a_ck_tdc)=0.6 rise=1
meas tran ck_tdc_20th   when v(a_ck_tdc)=0.6 rise=20
meas tran ek0_fall      when v(a_ek0)=0.6 fall=1
meas tran eb1_rise      when v(a_eb1)=0.6 rise=1
meas tran band3_level   find v(a_band3) at=10n
meas tran band0_level   find v(a_band0) at=10n
meas tran ref_ok_min    min v(a_ref_ok) from=30n to=200n
let ck_tdc_period = (ck_tdc_20th - ck_tdc_first) / 19
echo "ck_tdc_period = $&ck_tdc_period"
echo "ek0_fall = $&ek0_fall"
echo "eb1_rise = $&eb1_rise"
echo "band3_level = $&band3_level"
echo "band0_level = $&band0_level"
echo "ref_ok_min = $&ref_ok_min"
.endc
.end
