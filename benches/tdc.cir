tdc: short characterisation from line arrivals, with spot conversions
* ==============================================================================
* tdc.cir : TDC line arrivals, spot conversions and supply power
* ==============================================================================

* arlinq/tdc.py fills in the sources, the arbiter probes and the saved vectors.
* Drivers and loads are those of the loop decks: 8x kit buffers on START and
* STOP, a kit buffer input standing for the counter on START, and the logic's
* input buffers on Q.

* The thresholds rest on edge times a fraction of an LSB apart, so the
* truncation tolerance is far below the default (see the note on the short
* characterisation).
.options method=trap trtol=1 reltol=@RELTOL@

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

VDD    vdd   0  {vdd}
VDRIVE vdrv  0  {vdd}

* ------------------------------------------------------------------------------
* START and STOP
* ------------------------------------------------------------------------------

VSTART start_in 0 @START_SOURCE@
VSTOP  stop_in  0 @STOP_SOURCE@
XDSTART start start_in vdrv 0 sg13g2_buf_8
XDSTOP  stop  stop_in  vdrv 0 sg13g2_buf_8

* ------------------------------------------------------------------------------
* Device and loads
* ------------------------------------------------------------------------------

XDUT start stop
+ q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0
+ vdd 0 tdc

XLSTART start_load start vdrv 0 sg13g2_buf_1
XL0  l0  q0  vdrv 0 sg13g2_buf_1
XL1  l1  q1  vdrv 0 sg13g2_buf_1
XL2  l2  q2  vdrv 0 sg13g2_buf_1
XL3  l3  q3  vdrv 0 sg13g2_buf_1
XL4  l4  q4  vdrv 0 sg13g2_buf_1
XL5  l5  q5  vdrv 0 sg13g2_buf_1
XL6  l6  q6  vdrv 0 sg13g2_buf_1
XL7  l7  q7  vdrv 0 sg13g2_buf_1
XL8  l8  q8  vdrv 0 sg13g2_buf_1
XL9  l9  q9  vdrv 0 sg13g2_buf_1
XL10 l10 q10 vdrv 0 sg13g2_buf_1
XL11 l11 q11 vdrv 0 sg13g2_buf_1
XL12 l12 q12 vdrv 0 sg13g2_buf_1
XL13 l13 q13 vdrv 0 sg13g2_buf_1
XL14 l14 q14 vdrv 0 sg13g2_buf_1
XL15 l15 q15 vdrv 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* Arbiter probes
* ------------------------------------------------------------------------------

* Only the arrival run carries them. Each is a line stage into one arbiter,
* with a second stage as its load, on a supply of its own so that the TDC
* power stays apart.
@PROBES@

* ------------------------------------------------------------------------------
* Run and table
* ------------------------------------------------------------------------------

.control
set wr_singlescale
set wr_vecnames
save @SAVED@
tran @STEP@ @STOP_TIME@ 0 @MAX_STEP@
wrdata tdc_wave.txt @VECTORS@
.endc

.end
