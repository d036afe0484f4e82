dco: band and fine-code runs of the bare LC DCO
* ==============================================================================
* dco.cir : band and fine-code runs of the bare LC DCO
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
Vdco   vdd_dco   0 {vdd}
Vlogic vdd_logic 0 {vdd}

* The bias cell sources IB. Its VBN output is left on its own diode.
Xbias  en ib vbn vdd_logic 0 bias

* ------------------------------------------------------------------------------
* Codes through a 1 kOhm source impedance (a small standard-cell driver)
* ------------------------------------------------------------------------------
Ven    en_src    0 {vdd}
Vband0 band0_src 0 0
Vband1 band1_src 0 0
Vband2 band2_src 0 0
Vband3 band3_src 0 0
Vband4 band4_src 0 0
Vfine0 fine0_src 0 0
Vfine1 fine1_src 0 0
Vfine2 fine2_src 0 0
Vfine3 fine3_src 0 0
Vfine4 fine4_src 0 0
Vfine5 fine5_src 0 0
Vfine6 fine6_src 0 0
Vfine7 fine7_src 0 0
Ren    en_src    en    1k
Rband0 band0_src band0 1k
Rband1 band1_src band1 1k
Rband2 band2_src band2 1k
Rband3 band3_src band3 1k
Rband4 band4_src band4 1k
Rfine0 fine0_src fine0 1k
Rfine1 fine1_src fine1 1k
Rfine2 fine2_src fine2 1k
Rfine3 fine3_src fine3 1k
Rfine4 fine4_src fine4 1k
Rfine5 fine5_src fine5 1k
Rfine6 fine6_src fine6 1k
Rfine7 fine7_src fine7 1k

* ------------------------------------------------------------------------------
* Oscillator, coil and load
* ------------------------------------------------------------------------------
Xdco  tankp tankn band4 band3 band2 band1 band0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+     ib en vdd_dco 0 dco
Xcoil tankp tankn vdd_dco coil

* 15 fF of cap_cmim a side stands in for the divider input. The ten-cycle run
* measures the tank with the divider itself (dco_divider.cir).
XCloadp tankp 0 cap_cmim w=3.1u l=3.1u m=1
XCloadn tankn 0 cap_cmim w=3.1u l=3.1u m=1

* Differential probe for the start-up gain. It carries no current in the transients.
Iprobe tankn tankp dc 0 ac 1

* Small differential kick, applied through the operating point.
.ic v(tankp)={vdd+0.05} v(tankn)={vdd-0.05}

.csparam supply = {vdd}
.options method=trap klu

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------
* arlinq/dco.py writes the control section: the start-up operating point and AC
* sweep first, then one transient from its own operating point for each code
* pair. Codes stepped inside one transient do not settle within the budget
* (note "DCO Testbench Run Time and Figures").
.control
set wr_singlescale
set wr_vecnames
@RUNS@
.endc

.end
