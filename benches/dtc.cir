dtc testbench: every code from 19 down to 0, one a reference edge, with the loop's drivers and loads
* ==============================================================================
* dtc.cir : DTC short characterisation, codes 19 down to 0
* ==============================================================================

* The truncation and relative tolerances are those of the earlier all-code
* testbench, on which a tenfold looser truncation bound moved its top code by 4.4 ps.
* KLU and the 1 ns step limit move no delay by more than 0.06 ps.
.options method=trap trtol=1 reltol=1e-4 klu

* ------------------------------------------------------------------------------
* Settings
* ------------------------------------------------------------------------------

.param tref   = 8n
.param tfirst = 4.5n
.param tedge  = 50p

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------

* VDD feeds the DTC alone, and VDDD the kit cells that stand for the logic's
* pins, the reference buffer and the counter input, as in the loop runs.
VDD    vdd   0  {vdd}
VDDD   VDDD  0  {vdd}

VREF   fref_source 0 pulse(0 {vdd} {tfirst} {tedge} {tedge} {tref/2-tedge} {tref})
RREF   fref_source fref 50
XFREF  frefb fref VDDD 0 sg13g2_buf_4

* ------------------------------------------------------------------------------
* Code lines
* ------------------------------------------------------------------------------

* Each line is a kit inverter fed the complement, as the settling run drives
* EK and EB. It is high for reference edges first to last (and again to until),
* and changes at the FREF fall ahead of each, as the logic does.
.subckt dtc_drive LINE VDDD VSS first=0 last=0 again=999 until=999
.param ton   = {tfirst - tref/2 + first*tref}
.param toff  = {tfirst - tref/2 + (last+1)*tref}
.param ton2  = {tfirst - tref/2 + again*tref}
.param toff2 = {tfirst - tref/2 + (until+1)*tref}
Vset  low VSS  pwl(0 {vdd} {ton} {vdd} {ton+tedge} 0 {toff} 0 {toff+tedge} {vdd}
+                  {ton2} {vdd} {ton2+tedge} 0 {toff2} 0 {toff2+tedge} {vdd})
Xline LINE low VDDD VSS sg13g2_inv_1
.ends

* Edge 0 carries code 19 and is not measured, because the first edge after the
* operating point converts about 3 ps late. Edges 1 to 20 then walk down from
* code 19 to code 0, so each code below 19 follows a higher code whose edge ran
* through its own stage, as in the loop, where the code falls by about G/8 a
* reference period at FCW 25.125 and wraps back up once in eight. Code 19 has
* no higher code and follows the warm-up edge at its own code.
XK19 ek19 VDDD 0 dtc_drive first=0  last=1
XK18 ek18 VDDD 0 dtc_drive first=2  last=2
XK17 ek17 VDDD 0 dtc_drive first=3  last=3
XK16 ek16 VDDD 0 dtc_drive first=4  last=4
XK15 ek15 VDDD 0 dtc_drive first=5  last=5
XK14 ek14 VDDD 0 dtc_drive first=6  last=6
XK13 ek13 VDDD 0 dtc_drive first=7  last=7
XK12 ek12 VDDD 0 dtc_drive first=8  last=8
XK11 ek11 VDDD 0 dtc_drive first=9  last=9
XK10 ek10 VDDD 0 dtc_drive first=10 last=10
XK9  ek9  VDDD 0 dtc_drive first=11 last=11
XK8  ek8  VDDD 0 dtc_drive first=12 last=12
XK7  ek7  VDDD 0 dtc_drive first=13 last=13
XK6  ek6  VDDD 0 dtc_drive first=14 last=14
XK5  ek5  VDDD 0 dtc_drive first=15 last=15
XK4  ek4  VDDD 0 dtc_drive first=16 last=16
XK3  ek3  VDDD 0 dtc_drive first=17 last=17
XK2  ek2  VDDD 0 dtc_drive first=18 last=18
XK1  ek1  VDDD 0 dtc_drive first=19 last=19
XK0  ek0  VDDD 0 dtc_drive first=20 last=20

XB19 eb19 VDDD 0 dtc_drive first=0  last=1
XB18 eb18 VDDD 0 dtc_drive first=0  last=2
XB17 eb17 VDDD 0 dtc_drive first=0  last=3
XB16 eb16 VDDD 0 dtc_drive first=0  last=4
XB15 eb15 VDDD 0 dtc_drive first=0  last=5
XB14 eb14 VDDD 0 dtc_drive first=0  last=6
XB13 eb13 VDDD 0 dtc_drive first=0  last=7
XB12 eb12 VDDD 0 dtc_drive first=0  last=8
XB11 eb11 VDDD 0 dtc_drive first=0  last=9
XB10 eb10 VDDD 0 dtc_drive first=0  last=10
XB9  eb9  VDDD 0 dtc_drive first=0  last=11
XB8  eb8  VDDD 0 dtc_drive first=0  last=12
XB7  eb7  VDDD 0 dtc_drive first=0  last=13
XB6  eb6  VDDD 0 dtc_drive first=0  last=14
XB5  eb5  VDDD 0 dtc_drive first=0  last=15
XB4  eb4  VDDD 0 dtc_drive first=0  last=16
XB3  eb3  VDDD 0 dtc_drive first=0  last=17
XB2  eb2  VDDD 0 dtc_drive first=0  last=18
XB1  eb1  VDDD 0 dtc_drive first=0  last=19
XB0  eb0  VDDD 0 dtc_drive first=0  last=20

* ------------------------------------------------------------------------------
* Code monitor
* ------------------------------------------------------------------------------

* Counts of the EB and EK lines that are high, read at each FREF edge to name
* the code that edge converts. They only sense the lines and load nothing.
BCODE code 0 V = (v(eb0)+v(eb1)+v(eb2)+v(eb3)+v(eb4)+v(eb5)+v(eb6)+v(eb7)+v(eb8)+v(eb9)
+ +v(eb10)+v(eb11)+v(eb12)+v(eb13)+v(eb14)+v(eb15)+v(eb16)+v(eb17)+v(eb18)+v(eb19))/v(vdd)
BKEY  key  0 V = (v(ek0)+v(ek1)+v(ek2)+v(ek3)+v(ek4)+v(ek5)+v(ek6)+v(ek7)+v(ek8)+v(ek9)
+ +v(ek10)+v(ek11)+v(ek12)+v(ek13)+v(ek14)+v(ek15)+v(ek16)+v(ek17)+v(ek18)+v(ek19))/v(vdd)

* ------------------------------------------------------------------------------
* Device
* ------------------------------------------------------------------------------

XDUT frefb
+ ek19 ek18 ek17 ek16 ek15 ek14 ek13 ek12 ek11 ek10 ek9  ek8  ek7  ek6  ek5  ek4  ek3  ek2  ek1  ek0
+ eb19 eb18 eb17 eb16 eb15 eb14 eb13 eb12 eb11 eb10 eb9  eb8  eb7  eb6  eb5  eb4  eb3  eb2  eb1  eb0
+ fref_dly vdd 0 dtc

* ------------------------------------------------------------------------------
* FREF_DLY loads
* ------------------------------------------------------------------------------

* The TDC and the counter load FREF_DLY through their own front ends: every
* device whose gate is on START or FREF_DLY, with STOP and CK held low, as they
* are when FREF_DLY rises in lock. The whole cells would more than double the
* run time and change no delay ahead of the FREF_DLY edge. These subcircuits
* must follow the TDC and counter cells when those change. VLOAD feeds them so
* that VDD carries the DTC alone.
VLOAD    vload 0 {vdd}
VSTOP    stop  0 0
VCK      ck    0 0
VCKB     ckb   0 {vdd}

* TDC
XREPLICA fref_dly start_gated vload 0 tdc_replica
XCAPS    start_gated fref_dly slow0 vload 0 tdc_capture
XCAPF    stop fref_dly fast0 vload 0 tdc_capture
XLINE    slow0 fast0 slow1 fast1 vload 0 tdc_stage
XWSTART  fref_dly    0 cparasitic C=2f
XWGATED  start_gated 0 cparasitic C=1f
XWSLOW   slow0       0 cparasitic C=1f
XWFAST   fast0       0 cparasitic C=1f

* counter: retiming flop, stop gate and the watchdog's edge detector
XRETIME  fref_dly ck ckr vload 0 counter_retime
XSTOPG   fref_dly ck ckb passed ck_tdc vload 0 counter_stop
XLATE    fref_late fref_dly vload 0 sg13g2_dlygate4sd3_1
XLATEB   fref_late_b fref_late vload 0 sg13g2_inv_1
XEDGE    edge_b fref_dly fref_late_b vload 0 sg13g2_nand2_1
XWCOUNT  fref_dly 0 cparasitic C=5f
XWCKR    ckr      0 cparasitic C=6f

.save v(fref) v(frefb) v(fref_dly) v(code) v(key) v(vdd) i(vdd)

* ------------------------------------------------------------------------------
* Run and tables
* ------------------------------------------------------------------------------

* 21 FREF edges, the last 4 ns before the end. arlinq/dtc.py computes every
* figure from dtc_wave.txt.
.control
set wr_singlescale
set wr_vecnames
tran 10p 168.5n 0 1n
wrdata dtc_wave.txt v(fref) v(frefb) v(fref_dly) v(code) v(key) v(vdd) i(vdd)
.endc

.end
