ARLINQ loop logic co-simulation smoke test
* ==============================================================================
* arlinq_cosim_smoke.cir : d_cosim wiring of the loop logic wrapper
* ==============================================================================

* A 125 MHz logic clock with fixed analog readings (mid-scale TDC, EARLY high,
* count 0) drives the co-simulated loop logic. Only wiring and bit order are
* checked. Presets are the wrapper defaults (band 14, fine 86).

.param vdd = 1.2

vclk  clk   0 pulse(0 {vdd} 4n 20p 20p 3.98n 8n)
vrst  rst_n 0 pwl(0 0 22n 0 22.02n {vdd})
vhigh high  0 {vdd}
vlow  low   0 0

* ------------------------------------------------------------------------------
* Logic levels in
* ------------------------------------------------------------------------------

ain [clk rst_n low low low low low low low low high high high high high high high high
+    low low low low low low low low high high]
+   [d_clk d_rst_n q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 c7 c6 c5 c4 c3 c2 c1 c0 d_early d_ref_ok] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* ------------------------------------------------------------------------------
* Logic wrapper
* ------------------------------------------------------------------------------

alogic [d_clk d_rst_n q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 c7 c6 c5 c4 c3 c2 c1 c0 d_early d_ref_ok]
+      [ek19 ek18 ek17 ek16 ek15 ek14 ek13 ek12 ek11 ek10 ek9 ek8 ek7 ek6 ek5 ek4 ek3 ek2 ek1 ek0
+       eb19 eb18 eb17 eb16 eb15 eb14 eb13 eb12 eb11 eb10 eb9 eb8 eb7 eb6 eb5 eb4 eb3 eb2 eb1 eb0
+       band4 band3 band2 band1 band0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 lock tracking saturated running] loop
.model loop d_cosim simulation="ivlng" sim_args=["build/logic/arlinq_cosim.vvp"] delay=1p

* ------------------------------------------------------------------------------
* Voltages out
* ------------------------------------------------------------------------------

aout [ek0 band3 band0 fine7 fine6 fine1 fine0 running] [a_ek0 a_band3 a_band0 a_fine7 a_fine6 a_fine1 a_fine0 a_running] to_volts
.model to_volts dac_bridge out_low=0 out_high={vdd} t_rise=5p t_fall=5p
rload1 a_ek0     0 10k
rload2 a_band3   0 10k
rload3 a_band0   0 10k
rload4 a_fine7   0 10k
rload5 a_fine6   0 10k
rload6 a_fine1   0 10k
rload7 a_fine0   0 10k
rload8 a_running 0 10k

.control
tran 5p 80n
meas tran ek0_fall      when v(a_ek0)=0.6 fall=1
meas tran running_rise  when v(a_running)=0.6 rise=1
meas tran band3_level   find v(a_band3) at=10n
meas tran band0_level   find v(a_band0) at=10n
meas tran fine7_level   find v(a_fine7) at=30n
meas tran fine6_level   find v(a_fine6) at=30n
meas tran fine1_level   find v(a_fine1) at=30n
meas tran fine0_level   find v(a_fine0) at=30n
echo "ek0_fall = $&ek0_fall"
echo "running_rise = $&running_rise"
echo "band3_level = $&band3_level"
echo "band0_level = $&band0_level"
echo "fine7_level = $&fine7_level"
echo "fine6_level = $&fine6_level"
echo "fine1_level = $&fine1_level"
echo "fine0_level = $&fine0_level"
.endc
.end
