divider testbench
* ==============================================================================
* divider.cir : quadrature divider and phase buffers with lane loads
* ==============================================================================

* The lane sampler load is a bench cell, not one of the IP's leaf cells.
.include $ROOT/build/cells/sampler_load.spice

* ------------------------------------------------------------------------------
* Settings
* ------------------------------------------------------------------------------
* ftank is the DCO frequency. The tank capacitance leaves room for the divider's
* own clock load (cdivider), so the tank stays tuned to ftank.

.param ftank    = 6.25g
.param swing    = 0.4
.param ltank    = 0.6n
.param rtank    = 259
.param cdivider = 85f
.param ctank    = {1/(39.4784176*ftank*ftank*ltank) - cdivider}
.param tsettle  = 5n
.param cycles   = 4
.param tstep    = 1.5p
.param tstop    = {tsettle + (cycles + 1.7)*2/ftank}

.csparam vdd_value   = {vdd}
.csparam settle_time = {tsettle}
.csparam stop_time   = {tstop}
.csparam step_time   = {tstep}
.csparam cycle_count = {cycles}

* ------------------------------------------------------------------------------
* Supplies, enables and bias
* ------------------------------------------------------------------------------
* The divider and the CK000 buffer have their own supply sources, so that their
* power can be read. IB goes into a diode standing in for the DCO mirror.

vdd         vdd         0 {vdd}
vdd_divider vdd_divider 0 {vdd}
vdd_buffer  vdd_buffer  0 {vdd}

xenable en vdd 0 sg13g2_tiehi
xbias   en ib vbn vdd 0 bias
xib     ib ib 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1

* ------------------------------------------------------------------------------
* DCO tank
* ------------------------------------------------------------------------------
* Each side is half the 1.2 nH coil from the VDD centre tap, the bank
* capacitance, and the tank loss (Q 11 at 6.25 GHz) as the source resistance
* of a sine at VDD, so the tank swings about 0.4 V a side.

vsource_p source_p 0 sin({vdd} {swing} {ftank} 0 0 0)
vsource_n source_n 0 sin({vdd} {swing} {ftank} 0 0 180)
rtank_p   source_p ckp {rtank}
rtank_n   source_n ckn {rtank}
ltank_p   vdd ckp {ltank}
ltank_n   vdd ckn {ltank}
ctank_p   ckp 0 {ctank}
ctank_n   ckn 0 {ctank}

* ------------------------------------------------------------------------------
* Divider and the six phase buffers
* ------------------------------------------------------------------------------
* A 4 fC kick into IP stands in for noise. Without it a noiseless run starts
* from balanced latches and can stay there. An initial condition would unbalance
* the buffers' own operating point and slow their settling instead.

xdivider ckp ckn ip in qp qn vbn en vdd_divider 0 div2
ikick    0 ip pulse(0 100u 300p 10p 10p 30p 1)

xbuffer000   ip in ck000   vdd_buffer 0 phase_buf
xbuffer180   in ip ck180   vdd        0 phase_buf
xbufferfb    ip in ckfb    vdd        0 phase_buf
xbuffer090   qp qn ck090   vdd        0 phase_buf
xbuffer270   qn qp ck270   vdd        0 phase_buf
xbufferdummy qp qn ckdummy vdd        0 phase_buf

* ------------------------------------------------------------------------------
* Lane loads: four sampler clock inputs and 100 fF of wire on every output
* ------------------------------------------------------------------------------

xwire000   ck000   0 cparasitic C=100f
xwire180   ck180   0 cparasitic C=100f
xwirefb    ckfb    0 cparasitic C=100f
xwire090   ck090   0 cparasitic C=100f
xwire270   ck270   0 cparasitic C=100f
xwiredummy ckdummy 0 cparasitic C=100f

xsampler000a ck000 vdd 0 sampler_load
xsampler000b ck000 vdd 0 sampler_load
xsampler000c ck000 vdd 0 sampler_load
xsampler000d ck000 vdd 0 sampler_load
xsampler180a ck180 vdd 0 sampler_load
xsampler180b ck180 vdd 0 sampler_load
xsampler180c ck180 vdd 0 sampler_load
xsampler180d ck180 vdd 0 sampler_load
xsamplerfba  ckfb  vdd 0 sampler_load
xsamplerfbb  ckfb  vdd 0 sampler_load
xsamplerfbc  ckfb  vdd 0 sampler_load
xsamplerfbd  ckfb  vdd 0 sampler_load
xsampler090a ck090 vdd 0 sampler_load
xsampler090b ck090 vdd 0 sampler_load
xsampler090c ck090 vdd 0 sampler_load
xsampler090d ck090 vdd 0 sampler_load
xsampler270a ck270 vdd 0 sampler_load
xsampler270b ck270 vdd 0 sampler_load
xsampler270c ck270 vdd 0 sampler_load
xsampler270d ck270 vdd 0 sampler_load
xsamplerdma  ckdummy vdd 0 sampler_load
xsamplerdmb  ckdummy vdd 0 sampler_load
xsamplerdmc  ckdummy vdd 0 sampler_load
xsamplerdmd  ckdummy vdd 0 sampler_load

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------
* The phase buffers settle within about 4 ns of the kick. The lanes repeat from
* cycle to cycle after that, so four divided cycles read the same as eight. The
* step limit of 1.5 ps keeps the quadrature error within 0.06 degrees of a run at
* 1 ps, while 2 ps read it about 0.1 degrees high.

* Edges are taken at VDD/2 over the counted cycles after tsettle. The rises of
* CK090, CK180 and CK270 are counted from the first CK000 rise, so the k-th rise
* of each lane belongs to the same cycle, and the spacings are averaged before
* the worst is taken.

.control
option method=trap
tran $&step_time $&stop_time 0 $&step_time

let half   = vdd_value/2
let cycles = cycle_count
meas tran first when v(ck000)=$&half rise=1 td=$&settle_time

let spacing0 = 0
let spacing1 = 0
let spacing2 = 0
let spacing3 = 0
let high0    = 0
let high1    = 0
let high2    = 0
let high3    = 0
let k        = 1
while k le cycles
  let next = k + 1
  meas tran rise0 when v(ck000)=$&half rise=$&k    td=$&settle_time
  meas tran rise1 when v(ck090)=$&half rise=$&k    td=$&first
  meas tran rise2 when v(ck180)=$&half rise=$&k    td=$&first
  meas tran rise3 when v(ck270)=$&half rise=$&k    td=$&first
  meas tran wrap  when v(ck000)=$&half rise=$&next td=$&settle_time
  meas tran fall0 when v(ck000)=$&half fall=1      td=$&rise0
  meas tran fall1 when v(ck090)=$&half fall=1      td=$&rise1
  meas tran fall2 when v(ck180)=$&half fall=1      td=$&rise2
  meas tran fall3 when v(ck270)=$&half fall=1      td=$&rise3
  let spacing0 = spacing0 + rise1 - rise0
  let spacing1 = spacing1 + rise2 - rise1
  let spacing2 = spacing2 + rise3 - rise2
  let spacing3 = spacing3 + wrap  - rise3
  let high0    = high0 + fall0 - rise0
  let high1    = high1 + fall1 - rise1
  let high2    = high2 + fall2 - rise2
  let high3    = high3 + fall3 - rise3
  let k = k + 1
end

* worst of four, as max(a, b) = (a + b + |a - b|)/2
let total  = spacing0 + spacing1 + spacing2 + spacing3
let error0 = abs(360*spacing0/total - 90)
let error1 = abs(360*spacing1/total - 90)
let error2 = abs(360*spacing2/total - 90)
let error3 = abs(360*spacing3/total - 90)
let error01 = (error0 + error1 + abs(error0 - error1))/2
let error23 = (error2 + error3 + abs(error2 - error3))/2
let quad    = (error01 + error23 + abs(error01 - error23))/2
let duty0 = abs(100*high0/total - 50)
let duty1 = abs(100*high1/total - 50)
let duty2 = abs(100*high2/total - 50)
let duty3 = abs(100*high3/total - 50)
let duty01 = (duty0 + duty1 + abs(duty0 - duty1))/2
let duty23 = (duty2 + duty3 + abs(duty2 - duty3))/2
let duty   = (duty01 + duty23 + abs(duty01 - duty23))/2

meas tran divider_current avg i(vdd_divider) from=$&first to=$&wrap
meas tran buffer_current  avg i(vdd_buffer)  from=$&first to=$&wrap
meas tran clock_swing     pp  v(ckp)         from=$&first to=$&wrap
let divider_power = -1000*divider_current*vdd_value
let buffer_power  = -1000*buffer_current*vdd_value
let divided_ghz   = cycles/total/1e9
let tank_peak     = clock_swing/2

echo "lane_spacing_error_deg = $&error0 $&error1 $&error2 $&error3"
echo "lane_duty_error_pct = $&duty0 $&duty1 $&duty2 $&duty3"
echo "divided_frequency_ghz = $&divided_ghz"
echo "tank_peak_v = $&tank_peak"
echo "quad_error_deg = $&quad"
echo "duty_error_pct = $&duty"
echo "div2_power_mw = $&divider_power"
echo "phase_buf_power_mw = $&buffer_power"
.endc
