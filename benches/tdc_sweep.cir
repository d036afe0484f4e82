tdc sweep: two-way vernier transfer over the whole span
* ==============================================================================
* tdc_sweep.cir : two-way TDC transfer over the whole span
* ==============================================================================

* arlinq/tdc.py fills in the range from the short characterisation. Drivers
* and loads are those of benches/tdc.cir and of the loop decks.

* The code edges rest on line delays a fraction of an LSB apart, so the
* truncation tolerance is far below the default (see the note on testbench
* run time).
.options method=trap trtol=1 reltol=5e-4

* ------------------------------------------------------------------------------
* Settings
* ------------------------------------------------------------------------------

* Conversions follow each other every tconv, and Q is read tread after START,
* just before the next one. The sweep alternates between an upward and a
* downward pass in nfine steps each, so the union covers the range in half a
* step and every conversion follows one far away on the other side. Two
* conversions a reference period apart, after a reference period without
* START, close the run and give the settling time and the supply power.
.param tref   = 8n
.param tconv  = 2n
.param twide  = 1.4n
.param tread  = 1.8n
.param tlate  = 4.5n
.param tfirst = 1n
.param tedge  = 20p
.param thigh  = 159p
.param tagain = 318p
.param nfine  = @NFINE@
.param dlow   = @LOW@
.param dhigh  = @HIGH@
.param dstep  = {(dhigh - dlow)/nfine}
.param nup    = {nfine + 1}
.param ndown  = {nfine}
.param nconv  = {nup + ndown}
.param tlast  = {tfirst + nconv*tconv}
.param thold  = {tlast + tref}
.param tend   = {thold + 2*tref + 0.2n}

.csparam vsup       = {vdd}
.csparam tref       = {tref}
.csparam tconv      = {tconv}
.csparam tread      = {tread}
.csparam tlate      = {tlate}
.csparam tend       = {tend}
.csparam nconv      = {nconv}
.csparam sweep_low  = {dlow}
.csparam sweep_high = {dhigh}
.csparam sweep_step = {dstep}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

VDD    vdd   0  {vdd}
VDRIVE vdrv  0  {vdd}

* ------------------------------------------------------------------------------
* START and STOP
* ------------------------------------------------------------------------------

* The first START has no STOP and only sets the latches. Each STOP pulse is
* followed by a second one a CKV/2 period later, as CK_TDC is, which must be
* ignored.
VSTART  start_fast 0          pulse(0 {vdd} {tfirst} {tedge} {tedge} {twide - tedge}  {tconv} {nconv + 1})
VSTARTH start_src  start_fast pulse(0 {vdd} {thold}  {tedge} {tedge} {tref/2 - tedge} {tref}  2)

VUP   up_first    0           pulse(0 {vdd} {tfirst + tconv + dlow}                       {tedge} {tedge} {thigh - tedge} {2*tconv + dstep}     {nup})
VUPB  up_second   up_first    pulse(0 {vdd} {tfirst + tconv + dlow + tagain}              {tedge} {tedge} {thigh - tedge} {2*tconv + dstep}     {nup})
VDN   down_first  up_second   pulse(0 {vdd} {tfirst + 2*tconv + dhigh - dstep/2}          {tedge} {tedge} {thigh - tedge} {2*tconv - dstep}     {ndown})
VDNB  down_second down_first  pulse(0 {vdd} {tfirst + 2*tconv + dhigh - dstep/2 + tagain} {tedge} {tedge} {thigh - tedge} {2*tconv - dstep}     {ndown})
VHD   hold_first  down_second pulse(0 {vdd} {thold + dlow}                                {tedge} {tedge} {thigh - tedge} {tref + dhigh - dlow} 2)
VHDB  stop_src    hold_first  pulse(0 {vdd} {thold + dlow + tagain}                       {tedge} {tedge} {thigh - tedge} {tref + dhigh - dlow} 2)

XDSTART start start_src vdrv 0 sg13g2_buf_8
XDSTOP  stop  stop_src  vdrv 0 sg13g2_buf_8

* ------------------------------------------------------------------------------
* Device and loads
* ------------------------------------------------------------------------------

XDUT start stop
+ q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0
+ vdd 0 tdc

* counter input on START, logic input buffers on Q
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

.save v(start) v(stop) i(VDD)
.save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
.save v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)

* ------------------------------------------------------------------------------
* Run and tables
* ------------------------------------------------------------------------------

.control
tran 20p $&tend 0 100p

echo "vsup tref tconv tread tlate nconv sweep_low sweep_high sweep_step" > tdc_sweep.txt
echo "$&vsup $&tref $&tconv $&tread $&tlate $&nconv $&sweep_low $&sweep_high $&sweep_step" >> tdc_sweep.txt

set wr_singlescale
set wr_vecnames
wrdata tdc_fine.txt v(start) v(stop) i(VDD) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.endc

.end
