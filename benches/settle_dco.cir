settle_dco: oscillator, divider, phase buffers and counter for the settling-run fit
* ==============================================================================
* settle_dco.cir : oscillator and clock path runs for the settling-run fit
* ==============================================================================

* The control section is written by the clock-path fit (arlinq/counter.py),
* one transient at the preset codes, and the fit builds the pacer's Icarus
* image as well.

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
* Each lane and the dummy drive four sampler clock inputs and 100 fF of
* estimated wire, as in the loop composition. CKFB carries the counter and 60 fF
* of wire, which together switch about the charge of a lane load.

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
xsduma CKDUM VDD 0 sampler_load
xsdumb CKDUM VDD 0 sampler_load
xsdumc CKDUM VDD 0 sampler_load
xsdumd CKDUM VDD 0 sampler_load
xwdum  CKDUM 0 cparasitic C=100f
xwfb   CKFB  0 cparasitic C=60f

* ------------------------------------------------------------------------------
* Counter
* ------------------------------------------------------------------------------
* FREF_DLY comes from a 50 ohm source through a kit buffer, and CK_TDC drives
* the TDC's STOP port. The logic's input buffers load the other outputs. The
* counter's operating point converges only with FREF_DLY high, and the TDC
* capture gate's only with START low, so START has its own drive. Both rise
* at the same times.

vrst   rstn_in 0 pwl(0 0 200p 0 220p {vdd})
xrst   RSTN rstn_in VDDD 0 sg13g2_buf_1

rdly   fref_dly_source fref_dly_in 50
xdly   FREF_DLY fref_dly_in VDDD 0 sg13g2_buf_4
rstart start_source start_in 50
xstart START start_in VDDD 0 sg13g2_buf_4

xcnt   CKFB FREF_DLY RSTN count7 count6 count5 count4 count3 count2 count1 count0 EARLY CK_TDC REF_OK
+      VDD 0 counter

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

* Probes on CKR and the Johnson taps for the COUNT setup and hold. ngspice
* cannot save a subcircuit node whose name holds brackets, so unloaded VCVS
* copy them to top-level nodes.

eckr    ckr_probe    0 xcnt.ckr  0 1
estate0 state_probe0 0 xcnt.j[0] 0 1
estate1 state_probe1 0 xcnt.j[1] 0 1
estate2 state_probe2 0 xcnt.j[2] 0 1
estate3 state_probe3 0 xcnt.j[3] 0 1
estate4 state_probe4 0 xcnt.j[4] 0 1
estate5 state_probe5 0 xcnt.j[5] 0 1
estate6 state_probe6 0 xcnt.j[6] 0 1
estate7 state_probe7 0 xcnt.j[7] 0 1

* ------------------------------------------------------------------------------
* TDC stop port
* ------------------------------------------------------------------------------
* Inside the TDC, STOP drives only its capture gate, armed by START, and that
* gate drives the first fast stage. The deck keeps these cells and the STOP
* wire of the TDC netlist and leaves out the lines and arbiters, about 620
* MOSFETs that CK_TDC does not see.

xcapture CK_TDC START stop_line VDD 0 tdc_capture
xline    0 stop_line line_slow line_fast VDD 0 tdc_stage
xwstop   CK_TDC 0 cparasitic C=1f

* ------------------------------------------------------------------------------
* Lead pacer
* ------------------------------------------------------------------------------
* An Icarus model watches CK and FREF_DLY at the counter pins and raises the
* drive so that FREF_DLY leads a CK rise by each lead of its grid in turn.

apaceck  [CKFB FREF_DLY] [d_ck d_fref_dly] pace_in
apacer   [d_ck d_fref_dly] [d_drive d_start] pacer
adrive   [d_drive] [fref_dly_source] drive_out
astart   [d_start] [start_source] start_out

* Bridges default to 1 ns delays, so every delay and edge is set here.
.model pace_in   adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model drive_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd} t_rise=@EDGE@ t_fall=@EDGE@
.model start_out dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=@EDGE@ t_fall=@EDGE@
.model pacer     d_cosim simulation="ivlng" sim_args=["@VVP@"] delay=1p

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

* xtrtol holds ngspice's default trtol, which the bridges would lower to 1.
.control
set xtrtol=@TRTOL@
set wr_singlescale
set wr_vecnames
@RUNS@
.endc

.end
