settle_osc: oscillator frequency for the settling-run fit
* ==============================================================================
* settle_osc.cir : oscillator frequency runs for the settling-run fit
* ==============================================================================

* The control section is written by arlinq/fit.py, one transient for each
* pair of BAND and FINE codes. The counter and the TDC are left out, because
* the phase buffers isolate them from the tank.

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
* Phase buffers
* ------------------------------------------------------------------------------
* The buffers load the divider as in the loop. Their own loads do not reach
* the tank, so only the wire estimate is kept on each output.

xb000  IP IN CK000 VDD 0 phase_buf
xb180  IN IP CK180 VDD 0 phase_buf
xbfb   IP IN CKFB  VDD 0 phase_buf
xb090  QP QN CK090 VDD 0 phase_buf
xb270  QN QP CK270 VDD 0 phase_buf
xbdum  QP QN CKDUM VDD 0 phase_buf

xw000  CK000 0 cparasitic C=100f
xw090  CK090 0 cparasitic C=100f
xw180  CK180 0 cparasitic C=100f
xw270  CK270 0 cparasitic C=100f
xwfb   CKFB  0 cparasitic C=100f
xwdum  CKDUM 0 cparasitic C=100f

* ------------------------------------------------------------------------------
* Start and runs
* ------------------------------------------------------------------------------

* A small imbalance on the tank and the divider latches stands in for noise.
* Without it the latches can sit balanced for nanoseconds in a noiseless run.
.ic v(TANKP)={vdd+0.05} v(TANKN)={vdd-0.05}
.ic v(IP)={vdd-0.15} v(IN)={vdd-0.25} v(QP)={vdd-0.15} v(QN)={vdd-0.25}
.csparam supply = {vdd}

.options method=trap

.control
set wr_singlescale
set wr_vecnames
@RUNS@
.endc

.end
