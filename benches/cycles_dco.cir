cycles_dco: DCO with its divider load, band and fine runs for the ten-cycle run
* ==============================================================================
* cycles_dco.cir : DCO band and fine runs for the ten-cycle presets
* ==============================================================================

* arlinq/cycles.py writes the control section, one transient for each code
* pair. The runs take the loop run's own time step, because the trapezoidal
* rule lowers the frequency of an LC tank by about (w h)^2 / 12.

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
* The phase buffers behind the divider are left out. They load the divider's
* outputs and not the tank, and the loop's own pre-run takes out what is left.

xdco   TANKP TANKN band4 band3 band2 band1 band0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+      IB EN VDD 0 dco
xcoil  TANKP TANKN VDD coil
xdiv   TANKP TANKN IP IN QP QN VBN EN VDD 0 div2

* ------------------------------------------------------------------------------
* Start and runs
* ------------------------------------------------------------------------------
* The tank starts as in the loop run, near a zero crossing with the coil
* current of its steady swing.

.ic v(TANKP)={vdd+@SWING@/coil_q} v(TANKN)={vdd-@SWING@/coil_q}
.csparam supply = {vdd}
.options method=trap

.control
set wr_singlescale
set wr_vecnames
@RUNS@
.endc

.end
