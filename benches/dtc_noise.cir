dtc_noise bench: one FREF edge through the DTC at a fixed code, for its edge jitter
* ==============================================================================
* dtc_noise.cir : one FREF edge through the DTC at one code
* ==============================================================================

* A template: arlinq.noise fills in the names in braces with a dollar sign.
.options method=trap trtol=1 reltol=1e-4

* ------------------------------------------------------------------------------
* Settings
* ------------------------------------------------------------------------------

.param dtc_code = ${CODE}
.param tref     = 8n
.param tfirst   = 1n
.param tedge    = 100p
.param rcontrol = 5k

.func key(n)     {1 - min(abs(n - dtc_code), 1)}
.func enabled(n) {min(max(dtc_code - n + 1, 0), 1)}

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------

VDD    vdd   0  {vdd}
VDRIVE vdrv  0  {vdd}

VREF   fsrc  0  pulse(0 {vdd} {tfirst} {tedge} {tedge} {tref/2-tedge} {tref})
XDRIVE fref  fsrc  vdrv 0  sg13g2_buf_4

* ------------------------------------------------------------------------------
* Code lines, held for the whole run
* ------------------------------------------------------------------------------

* A flop output seen through its own resistance, as in the DTC bench.
.subckt dtc_level OUT VSS high=0
Vset  drive VSS  {vdd * high}
Rout  drive OUT  {rcontrol}
.ends

XK19 ek19 0 dtc_level high={key(19)}
XK18 ek18 0 dtc_level high={key(18)}
XK17 ek17 0 dtc_level high={key(17)}
XK16 ek16 0 dtc_level high={key(16)}
XK15 ek15 0 dtc_level high={key(15)}
XK14 ek14 0 dtc_level high={key(14)}
XK13 ek13 0 dtc_level high={key(13)}
XK12 ek12 0 dtc_level high={key(12)}
XK11 ek11 0 dtc_level high={key(11)}
XK10 ek10 0 dtc_level high={key(10)}
XK9  ek9  0 dtc_level high={key(9)}
XK8  ek8  0 dtc_level high={key(8)}
XK7  ek7  0 dtc_level high={key(7)}
XK6  ek6  0 dtc_level high={key(6)}
XK5  ek5  0 dtc_level high={key(5)}
XK4  ek4  0 dtc_level high={key(4)}
XK3  ek3  0 dtc_level high={key(3)}
XK2  ek2  0 dtc_level high={key(2)}
XK1  ek1  0 dtc_level high={key(1)}
XK0  ek0  0 dtc_level high={key(0)}

XB19 eb19 0 dtc_level high={enabled(19)}
XB18 eb18 0 dtc_level high={enabled(18)}
XB17 eb17 0 dtc_level high={enabled(17)}
XB16 eb16 0 dtc_level high={enabled(16)}
XB15 eb15 0 dtc_level high={enabled(15)}
XB14 eb14 0 dtc_level high={enabled(14)}
XB13 eb13 0 dtc_level high={enabled(13)}
XB12 eb12 0 dtc_level high={enabled(12)}
XB11 eb11 0 dtc_level high={enabled(11)}
XB10 eb10 0 dtc_level high={enabled(10)}
XB9  eb9  0 dtc_level high={enabled(9)}
XB8  eb8  0 dtc_level high={enabled(8)}
XB7  eb7  0 dtc_level high={enabled(7)}
XB6  eb6  0 dtc_level high={enabled(6)}
XB5  eb5  0 dtc_level high={enabled(5)}
XB4  eb4  0 dtc_level high={enabled(4)}
XB3  eb3  0 dtc_level high={enabled(3)}
XB2  eb2  0 dtc_level high={enabled(2)}
XB1  eb1  0 dtc_level high={enabled(1)}
XB0  eb0  0 dtc_level high={enabled(0)}

* ------------------------------------------------------------------------------
* Device and loads
* ------------------------------------------------------------------------------

XDUT fref
+ ek19 ek18 ek17 ek16 ek15 ek14 ek13 ek12 ek11 ek10 ek9  ek8  ek7  ek6  ek5  ek4  ek3  ek2  ek1  ek0
+ eb19 eb18 eb17 eb16 eb15 eb14 eb13 eb12 eb11 eb10 eb9  eb8  eb7  eb6  eb5  eb4  eb3  eb2  eb1  eb0
+ fref_dly vdd 0 dtc

XSTART fref_dly 0 cparasitic C=20f
XCOUNT fref_dly 0 cparasitic C=10f

* ------------------------------------------------------------------------------
* Run and table
* ------------------------------------------------------------------------------

* One rising edge. dtc_noise_wave.txt holds every node on the path of the edge
* at this code, computed on by arlinq.noise.
.control
set wr_singlescale
set wr_vecnames
tran 1p ${STOP} 0 ${STEP}
wrdata dtc_noise_wave.txt ${VECTORS}
.endc

.end
