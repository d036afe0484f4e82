settle_dco: oscillator, divider, phase buffers and counter for the settling-run fit
* ==============================================================================
* settle_dco.cir : oscillator and clock path runs for the settling-run fit
* ==============================================================================

* The control section is written by arlinq/fit.py: one transient for each code
* pair, and FREF_DLY and START sources that are either held or pulsed.

* ------------------------------------------------------------------------------
* Supplies, enables and bias
* ------------------------------------------------------------------------------

vdd    VDD        0 {vdd}
vddd   VDDD       0 {vdd}
vhigh  logic_high 0 {vdd}

xen    EN logic_high VDDD 0 sg13g2_buf_1
xbias  EN IB VBN VDD 0 bias

* ------------------------------------------------------------------------------
* Codes
* ------------------------------------------------------------------------------
* DC levels through kit buffers, as the logic's output cells drive them.

vband0 band_in0 0 0
vband1 band_in1 0 0
vband2 band_in2 0 0
vband3 band_in3 0 0
vband4 band_in4 0 0
vfine0 fine_in0 0 0
vfine1 fine_in1 0 0
vfine2 fine_in2 0 0
vfine3 fine_in3 0 0
vfine4 fine_in4 0 0
vfine5 fine_in5 0 0
vfine6 fine_in6 0 0
vfine7 fine_in7 0 0

xband0 band0 band_in0 VDDD 0 sg13g2_buf_1
xband1 band1 band_in1 VDDD 0 sg13g2_buf_1
xband2 band2 band_in2 VDDD 0 sg13g2_buf_1
xband3 band3 band_in3 VDDD 0 sg13g2_buf_1
xband4 band4 band_in4 VDDD 0 sg13g2_buf_1
xfine0 fine0 fine_in0 VDDD 0 sg13g2_buf_1
xfine1 fine1 fine_in1 VDDD 0 sg13g2_buf_1
xfine2 fine2 fine_in2 VDDD 0 sg13g2_buf_1
xfine3 fine3 fine_in3 VDDD 0 sg13g2_buf_1
xfine4 fine4 fine_in4 VDDD 0 sg13g2_buf_1
xfine5 fine5 fine_in5 VDDD 0 sg13g2_buf_1
xfine6 fine6 fine_in6 VDDD 0 sg13g2_buf_1
xfine7 fine7 fine_in7 VDDD 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* Oscillator and divider
* ------------------------------------------------------------------------------

xdco  TANKP TANKN band4 band3 band2 band1 band0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+     IB EN VDD 0 dco
xcoil TANKP TANKN VDD coil
xdiv  TANKP TANKN IP IN QP QN VBN EN VDD 0 div2

* ------------------------------------------------------------------------------
* Phase buffers and lane loads
* ------------------------------------------------------------------------------
* Each lane drives four sampler clock inputs and 100 fF of estimated wire. The
* dummy carries one sampler input for the counter's clock load.

xb000  IP IN CK000 VDD 0 phase_buf
xb180  IN IP CK180 VDD 0 phase_buf
xbfb   IP IN CKFB  VDD 0 phase_buf
xb090  QP QN CK090 VDD 0 phase_buf
xb270  QN QP CK270 VDD 0 phase_buf
xbdum  QP QN CKDUM VDD 0 phase_buf

xs000a CK000 VDD 0 sampler_load
xs000b CK000 VDD 0 sampler_load
xs000c CK000 VDD 0 sampler_load
xs000d CK000 VDD 0 sampler_load
xw000  CK000 0 cparasitic C=100f
xs090a CK090 VDD 0 sampler_load
xs090b CK090 VDD 0 sampler_load
xs090c CK090 VDD 0 sampler_load
xs090d CK090 VDD 0 sampler_load
xw090  CK090 0 cparasitic C=100f
xs180a CK180 VDD 0 sampler_load
xs180b CK180 VDD 0 sampler_load
xs180c CK180 VDD 0 sampler_load
xs180d CK180 VDD 0 sampler_load
xw180  CK180 0 cparasitic C=100f
xs270a CK270 VDD 0 sampler_load
xs270b CK270 VDD 0 sampler_load
xs270c CK270 VDD 0 sampler_load
xs270d CK270 VDD 0 sampler_load
xw270  CK270 0 cparasitic C=100f
xsdum  CKDUM VDD 0 sampler_load

* ------------------------------------------------------------------------------
* Counter
* ------------------------------------------------------------------------------
* FREF_DLY comes from a 50 ohm source through a kit buffer. CK_TDC stops the
* TDC, and the logic's input buffers load the other outputs. The counter's
* operating point converges only with FREF_DLY high, and the TDC's only with
* START low, so START has its own source. Both rise at the same times.

vrst   rstn_in 0 pwl(0 0 200p 0 220p {vdd})
xrst   RSTN rstn_in VDDD 0 sg13g2_buf_1

vdly   fref_dly_source 0 @FREF_DLY_SOURCE@
rdly   fref_dly_source fref_dly_in 50
xdly   FREF_DLY fref_dly_in VDDD 0 sg13g2_buf_4
vstart start_source 0 @START_SOURCE@
rstart start_source start_in 50
xstart START start_in VDDD 0 sg13g2_buf_4

xcnt   CKFB FREF_DLY RSTN count7 count6 count5 count4 count3 count2 count1 count0 EARLY CK_TDC REF_OK
+      VDD 0 counter
xtdc   START CK_TDC q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 VDD 0 tdc

xlc0   count_pin0 count0 VDDD 0 sg13g2_buf_1
xlc1   count_pin1 count1 VDDD 0 sg13g2_buf_1
xlc2   count_pin2 count2 VDDD 0 sg13g2_buf_1
xlc3   count_pin3 count3 VDDD 0 sg13g2_buf_1
xlc4   count_pin4 count4 VDDD 0 sg13g2_buf_1
xlc5   count_pin5 count5 VDDD 0 sg13g2_buf_1
xlc6   count_pin6 count6 VDDD 0 sg13g2_buf_1
xlc7   count_pin7 count7 VDDD 0 sg13g2_buf_1
xlearly early_pin EARLY VDDD 0 sg13g2_buf_1
xlref  ref_ok_pin REF_OK VDDD 0 sg13g2_buf_1
xlq0   tdc_pin0  q0  VDDD 0 sg13g2_buf_1
xlq1   tdc_pin1  q1  VDDD 0 sg13g2_buf_1
xlq2   tdc_pin2  q2  VDDD 0 sg13g2_buf_1
xlq3   tdc_pin3  q3  VDDD 0 sg13g2_buf_1
xlq4   tdc_pin4  q4  VDDD 0 sg13g2_buf_1
xlq5   tdc_pin5  q5  VDDD 0 sg13g2_buf_1
xlq6   tdc_pin6  q6  VDDD 0 sg13g2_buf_1
xlq7   tdc_pin7  q7  VDDD 0 sg13g2_buf_1
xlq8   tdc_pin8  q8  VDDD 0 sg13g2_buf_1
xlq9   tdc_pin9  q9  VDDD 0 sg13g2_buf_1
xlq10  tdc_pin10 q10 VDDD 0 sg13g2_buf_1
xlq11  tdc_pin11 q11 VDDD 0 sg13g2_buf_1
xlq12  tdc_pin12 q12 VDDD 0 sg13g2_buf_1
xlq13  tdc_pin13 q13 VDDD 0 sg13g2_buf_1
xlq14  tdc_pin14 q14 VDDD 0 sg13g2_buf_1
xlq15  tdc_pin15 q15 VDDD 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* Start and runs
* ------------------------------------------------------------------------------

* A small imbalance on the tank and the divider latches stands in for noise.
* Without it the latches can sit balanced for nanoseconds in a noiseless run.
.ic v(TANKP)={vdd+0.05} v(TANKN)={vdd-0.05}
.ic v(IP)={vdd-0.15} v(IN)={vdd-0.25} v(QP)={vdd-0.15} v(QN)={vdd-0.25}
.csparam supply = {vdd}

* The direct Newton start of the operating point lands on an unstable state
* of the counter's dynamic nodes in some runs, so gmin stepping starts at once.
.options method=trap noopiter

.control
set wr_singlescale
set wr_vecnames
@RUNS@
.endc

.end
