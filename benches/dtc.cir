dtc testbench: code sweep, linearity and supply power
* ==============================================================================
* dtc.cir : DTC transfer, linearity and power bench
* ==============================================================================

.options method=trap

* ------------------------------------------------------------------------------
* Settings
* ------------------------------------------------------------------------------

.param code     = 0
.param tref     = 8n
.param tfref    = 1n
.param tcode    = 0.1n
.param tedge    = 100p
.param rcontrol = 5k

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------

VDD    vdd   0  {vdd}
VDRIVE vdrv  0  {vdd}

VREF   fsrc  0  pulse(0 {vdd} {tfref} {tedge} {tedge} {tref/2-tedge} {tref})
XDRIVE fref  fsrc  vdrv 0  sg13g2_buf_4

* ------------------------------------------------------------------------------
* Code lines
* ------------------------------------------------------------------------------

* A flop output seen through its own resistance. The code is applied 0.9 ns
* before the FREF edge, well inside the 4 ns that the logic leaves.
.subckt dtc_control OUT VSS level=0
Vset  drive VSS  pwl(0 0 {tcode} 0 {tcode+tedge} {level})
Rout  drive OUT  {rcontrol}
.ends

XK39 ek39 0 dtc_control level={code==39 ? vdd : 0}
XK38 ek38 0 dtc_control level={code==38 ? vdd : 0}
XK37 ek37 0 dtc_control level={code==37 ? vdd : 0}
XK36 ek36 0 dtc_control level={code==36 ? vdd : 0}
XK35 ek35 0 dtc_control level={code==35 ? vdd : 0}
XK34 ek34 0 dtc_control level={code==34 ? vdd : 0}
XK33 ek33 0 dtc_control level={code==33 ? vdd : 0}
XK32 ek32 0 dtc_control level={code==32 ? vdd : 0}
XK31 ek31 0 dtc_control level={code==31 ? vdd : 0}
XK30 ek30 0 dtc_control level={code==30 ? vdd : 0}
XK29 ek29 0 dtc_control level={code==29 ? vdd : 0}
XK28 ek28 0 dtc_control level={code==28 ? vdd : 0}
XK27 ek27 0 dtc_control level={code==27 ? vdd : 0}
XK26 ek26 0 dtc_control level={code==26 ? vdd : 0}
XK25 ek25 0 dtc_control level={code==25 ? vdd : 0}
XK24 ek24 0 dtc_control level={code==24 ? vdd : 0}
XK23 ek23 0 dtc_control level={code==23 ? vdd : 0}
XK22 ek22 0 dtc_control level={code==22 ? vdd : 0}
XK21 ek21 0 dtc_control level={code==21 ? vdd : 0}
XK20 ek20 0 dtc_control level={code==20 ? vdd : 0}
XK19 ek19 0 dtc_control level={code==19 ? vdd : 0}
XK18 ek18 0 dtc_control level={code==18 ? vdd : 0}
XK17 ek17 0 dtc_control level={code==17 ? vdd : 0}
XK16 ek16 0 dtc_control level={code==16 ? vdd : 0}
XK15 ek15 0 dtc_control level={code==15 ? vdd : 0}
XK14 ek14 0 dtc_control level={code==14 ? vdd : 0}
XK13 ek13 0 dtc_control level={code==13 ? vdd : 0}
XK12 ek12 0 dtc_control level={code==12 ? vdd : 0}
XK11 ek11 0 dtc_control level={code==11 ? vdd : 0}
XK10 ek10 0 dtc_control level={code==10 ? vdd : 0}
XK9  ek9  0 dtc_control level={code==9  ? vdd : 0}
XK8  ek8  0 dtc_control level={code==8  ? vdd : 0}
XK7  ek7  0 dtc_control level={code==7  ? vdd : 0}
XK6  ek6  0 dtc_control level={code==6  ? vdd : 0}
XK5  ek5  0 dtc_control level={code==5  ? vdd : 0}
XK4  ek4  0 dtc_control level={code==4  ? vdd : 0}
XK3  ek3  0 dtc_control level={code==3  ? vdd : 0}
XK2  ek2  0 dtc_control level={code==2  ? vdd : 0}
XK1  ek1  0 dtc_control level={code==1  ? vdd : 0}
XK0  ek0  0 dtc_control level={code==0  ? vdd : 0}

XB39 eb39 0 dtc_control level={code>=39 ? vdd : 0}
XB38 eb38 0 dtc_control level={code>=38 ? vdd : 0}
XB37 eb37 0 dtc_control level={code>=37 ? vdd : 0}
XB36 eb36 0 dtc_control level={code>=36 ? vdd : 0}
XB35 eb35 0 dtc_control level={code>=35 ? vdd : 0}
XB34 eb34 0 dtc_control level={code>=34 ? vdd : 0}
XB33 eb33 0 dtc_control level={code>=33 ? vdd : 0}
XB32 eb32 0 dtc_control level={code>=32 ? vdd : 0}
XB31 eb31 0 dtc_control level={code>=31 ? vdd : 0}
XB30 eb30 0 dtc_control level={code>=30 ? vdd : 0}
XB29 eb29 0 dtc_control level={code>=29 ? vdd : 0}
XB28 eb28 0 dtc_control level={code>=28 ? vdd : 0}
XB27 eb27 0 dtc_control level={code>=27 ? vdd : 0}
XB26 eb26 0 dtc_control level={code>=26 ? vdd : 0}
XB25 eb25 0 dtc_control level={code>=25 ? vdd : 0}
XB24 eb24 0 dtc_control level={code>=24 ? vdd : 0}
XB23 eb23 0 dtc_control level={code>=23 ? vdd : 0}
XB22 eb22 0 dtc_control level={code>=22 ? vdd : 0}
XB21 eb21 0 dtc_control level={code>=21 ? vdd : 0}
XB20 eb20 0 dtc_control level={code>=20 ? vdd : 0}
XB19 eb19 0 dtc_control level={code>=19 ? vdd : 0}
XB18 eb18 0 dtc_control level={code>=18 ? vdd : 0}
XB17 eb17 0 dtc_control level={code>=17 ? vdd : 0}
XB16 eb16 0 dtc_control level={code>=16 ? vdd : 0}
XB15 eb15 0 dtc_control level={code>=15 ? vdd : 0}
XB14 eb14 0 dtc_control level={code>=14 ? vdd : 0}
XB13 eb13 0 dtc_control level={code>=13 ? vdd : 0}
XB12 eb12 0 dtc_control level={code>=12 ? vdd : 0}
XB11 eb11 0 dtc_control level={code>=11 ? vdd : 0}
XB10 eb10 0 dtc_control level={code>=10 ? vdd : 0}
XB9  eb9  0 dtc_control level={code>=9  ? vdd : 0}
XB8  eb8  0 dtc_control level={code>=8  ? vdd : 0}
XB7  eb7  0 dtc_control level={code>=7  ? vdd : 0}
XB6  eb6  0 dtc_control level={code>=6  ? vdd : 0}
XB5  eb5  0 dtc_control level={code>=5  ? vdd : 0}
XB4  eb4  0 dtc_control level={code>=4  ? vdd : 0}
XB3  eb3  0 dtc_control level={code>=3  ? vdd : 0}
XB2  eb2  0 dtc_control level={code>=2  ? vdd : 0}
XB1  eb1  0 dtc_control level={code>=1  ? vdd : 0}
XB0  eb0  0 dtc_control level={code>=0  ? vdd : 0}

* ------------------------------------------------------------------------------
* Device and loads
* ------------------------------------------------------------------------------

XDUT fref
+ ek39 ek38 ek37 ek36 ek35 ek34 ek33 ek32 ek31 ek30 ek29 ek28 ek27 ek26 ek25 ek24 ek23 ek22 ek21 ek20
+ ek19 ek18 ek17 ek16 ek15 ek14 ek13 ek12 ek11 ek10 ek9  ek8  ek7  ek6  ek5  ek4  ek3  ek2  ek1  ek0
+ eb39 eb38 eb37 eb36 eb35 eb34 eb33 eb32 eb31 eb30 eb29 eb28 eb27 eb26 eb25 eb24 eb23 eb22 eb21 eb20
+ eb19 eb18 eb17 eb16 eb15 eb14 eb13 eb12 eb11 eb10 eb9  eb8  eb7  eb6  eb5  eb4  eb3  eb2  eb1  eb0
+ fref_dly vdd 0 dtc

* TDC START input and counter input
XSTART fref_dly 0 cparasitic C=20f
XCOUNT fref_dly 0 cparasitic C=10f

.save v(fref) v(fref_dly) v(vdd) i(VDD)

* ------------------------------------------------------------------------------
* Code sweep and figures
* ------------------------------------------------------------------------------

.control
let delay = vector(40)
let index = vector(40)

* one FREF rising edge a code
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39
  alterparam code = $code
  reset
  tran 2p 4.6n 0 2p
  let vhalf = 0.5*v(vdd)[0]
  meas tran dly trig v(fref) val=$&vhalf rise=1 targ v(fref_dly) val=$&vhalf rise=1
  if dly le 0
    echo "Error: no FREF_DLY edge at code $code"
  end
  let dly_ps = dly*1e12
  set value = "$&dly"
  echo "dtc_delay_ps_$code = $&dly_ps"
  setplot const
  let delay[$code] = $value
  destroy all
end

* end-point fit
setplot const
let step = (delay[39] - delay[0]) / 39
let inl = (delay - delay[0] - index*step) / step
let dnl = (delay[1,39] - delay[0,38]) / step - 1
let step_ps = step*1e12
let t0_ps = delay[0]*1e12
let range_ps = (delay[39] - delay[0])*1e12
let margin_ps = range_ps - 328 - step_ps
let g = 320 / step_ps
let inl_max = vecmax(abs(inl))
let dnl_max = vecmax(abs(dnl))
let monotonic = vecmin(dnl) gt -1

* supply power at a mid code over one reference period
alterparam code = 20
reset
tran 5p 17.2n 0 5p
meas tran idd avg i(VDD) from=8.6n to=16.6n
let power_mw = -idd*v(vdd)[0]*1e3

echo "dtc_step_ps = $&const.step_ps"
echo "dtc_t0_ps = $&const.t0_ps"
echo "dtc_range_ps = $&const.range_ps"
echo "dtc_range_margin_ps = $&const.margin_ps"
echo "dtc_g = $&const.g"
echo "dtc_inl_max_steps = $&const.inl_max"
echo "dtc_dnl_max_steps = $&const.dnl_max"
echo "dtc_monotonic = $&const.monotonic"
echo "dtc_power_mw = $&power_mw"
.endc

.end
