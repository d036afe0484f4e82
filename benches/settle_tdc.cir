settle_tdc: TDC transfer for the settling-run fit
* ==============================================================================
* settle_tdc.cir : TDC transfer for the settling-run fit
* ==============================================================================

* START and STOP come from 8x kit buffers driven by ramps that arlinq/fit.py
* writes. The STOP driver and the loads are those of the settling run: a kit
* buffer input standing for the counter on START, and the logic's input
* buffers on Q. The START buffer stands for the DTC's output stage, which is
* of about the same strength.

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

vdd    VDD  0 pwl(0 0 @RAMP_START@ 0 @RAMP_END@ {vdd})
vddd   VDDD 0 pwl(0 0 @RAMP_START@ 0 @RAMP_END@ {vdd})

* ------------------------------------------------------------------------------
* START and STOP
* ------------------------------------------------------------------------------

vstart start_in 0 @START_SOURCE@
xstart START start_in VDDD 0 sg13g2_buf_8
vstop  stop_in 0 @STOP_SOURCE@
xstop  STOP stop_in VDDD 0 sg13g2_buf_8

xtdc   START STOP q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 VDD 0 tdc

* ------------------------------------------------------------------------------
* Counter load and logic input buffers
* ------------------------------------------------------------------------------

xlstart start_load START VDDD 0 sg13g2_buf_1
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
* Run
* ------------------------------------------------------------------------------

* trtol is that of the settling run, where XSPICE sets it.
.options method=trap trtol=@TRTOL@

.control
set wr_singlescale
set wr_vecnames
save @SAVED@
tran @STEP@ @STOP_TIME@ 0 @MAX_STEP@ uic
wrdata tdc.txt @SAVED@
.endc

.end
