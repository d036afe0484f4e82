div2 range testbench
* ==============================================================================
* div2_range.cir : divider operation at the ends of the clock range
* ==============================================================================

* ------------------------------------------------------------------------------
* Settings
* ------------------------------------------------------------------------------
* The tank is retuned with ftank, so the divider sees about 0.4 V a side at
* both ends. A frequency divides when the divided period is within 0.5 % of
* twice the clock period and Q trails I by 90 degrees within 10 degrees.

.param ftank    = 5.7g
.param swing    = 0.4
.param ltank    = 0.6n
.param rtank    = 259
.param cdivider = 85f
.param ctank    = {1/(39.4784176*ftank*ftank*ltank) - cdivider}
.param tsettle  = 2.5n
.param tstop    = 5n

.csparam vdd_value   = {vdd}
.csparam settle_time = {tsettle}
.csparam stop_time   = {tstop}

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

vdd vdd 0 {vdd}

xenable en vdd 0 sg13g2_tiehi
xbias   en ib vbn vdd 0 bias
xib     ib ib 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1

* ------------------------------------------------------------------------------
* DCO tank
* ------------------------------------------------------------------------------

vsource_p source_p 0 sin({vdd} {swing} {ftank} 0 0 0)
vsource_n source_n 0 sin({vdd} {swing} {ftank} 0 0 180)
rtank_p   source_p ckp {rtank}
rtank_n   source_n ckn {rtank}
ltank_p   vdd ckp {ltank}
ltank_n   vdd ckn {ltank}
ctank_p   ckp 0 {ctank}
ctank_n   ckn 0 {ctank}

* ------------------------------------------------------------------------------
* Divider with its six buffer inputs
* ------------------------------------------------------------------------------
* The buffers drive only their wire here. Their inputs load the divider as in
* the full bench, and the samplers do not reach back through them.

xdivider ckp ckn ip in qp qn vbn en vdd 0 div2
ikick    0 ip pulse(0 100u 300p 10p 10p 30p 1)

xbuffer000   ip in ck000   vdd 0 phase_buf
xbuffer180   in ip ck180   vdd 0 phase_buf
xbufferfb    ip in ckfb    vdd 0 phase_buf
xbuffer090   qp qn ck090   vdd 0 phase_buf
xbuffer270   qn qp ck270   vdd 0 phase_buf
xbufferdummy qp qn ckdummy vdd 0 phase_buf

xwire000   ck000   0 cparasitic C=100f
xwire180   ck180   0 cparasitic C=100f
xwirefb    ckfb    0 cparasitic C=100f
xwire090   ck090   0 cparasitic C=100f
xwire270   ck270   0 cparasitic C=100f
xwiredummy ckdummy 0 cparasitic C=100f

* ------------------------------------------------------------------------------
* Runs at 5.7 GHz and 6.9 GHz
* ------------------------------------------------------------------------------
* Periods come from the differential zero crossings of I over four divided
* cycles, and the lag of Q from the first of them. Each run prints its own
* figures, since reset leaves the vectors of the first run behind.

.control
option method=trap
let cycles = 4

tran 1p $&stop_time 0 1p
let differential_i = v(ip) - v(in)
let differential_q = v(qp) - v(qn)
meas tran start_low when differential_i=0 rise=1 td=$&settle_time
meas tran end_low   when differential_i=0 rise=5 td=$&settle_time
meas tran q_low     when differential_q=0 rise=1 td=$&start_low
meas tran swing_low pp v(ip) from=$&settle_time to=$&stop_time
let period_low = (end_low - start_low)/cycles
let divided_low_ghz = 1e-9/period_low
let lag_low_deg = 360*(q_low - start_low)/period_low
let div2_min_ok = (abs(period_low*5.7e9/2 - 1) lt 0.005) and (abs(lag_low_deg - 90) lt 10)
echo "divided_low_ghz = $&divided_low_ghz"
echo "lag_low_deg = $&lag_low_deg"
echo "output_swing_low_v = $&swing_low"
echo "div2_min_ok = $&div2_min_ok"

alterparam ftank = 6.9g
reset
tran 1p $&stop_time 0 1p
let differential_i = v(ip) - v(in)
let differential_q = v(qp) - v(qn)
meas tran start_high when differential_i=0 rise=1 td=$&settle_time
meas tran end_high   when differential_i=0 rise=5 td=$&settle_time
meas tran q_high     when differential_q=0 rise=1 td=$&start_high
meas tran swing_high pp v(ip) from=$&settle_time to=$&stop_time
let period_high = (end_high - start_high)/cycles
let divided_high_ghz = 1e-9/period_high
let lag_high_deg = 360*(q_high - start_high)/period_high
let div2_max_ok = (abs(period_high*6.9e9/2 - 1) lt 0.005) and (abs(lag_high_deg - 90) lt 10)

echo "divided_high_ghz = $&divided_high_ghz"
echo "lag_high_deg = $&lag_high_deg"
echo "output_swing_high_v = $&swing_high"
echo "div2_max_ok = $&div2_max_ok"
.endc
