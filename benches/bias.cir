bias testbench
* ==============================================================================
* bias.cir : bias cell start-up, outputs, enable and supply sweep
* ==============================================================================

* The measure windows in the control section assume these times.
.param ramp_start   = 100n
.param ramp_time    = 1u
.param disable_time = 6u
.param enable_time  = 9u

* ------------------------------------------------------------------------------
* Supply and enable
* ------------------------------------------------------------------------------
* The enable inverter input is low at t = 0, so EN follows the supply ramp and
* stays high in the DC sweep.

vsupply supply 0 pwl(0 0 {ramp_start} 0 {ramp_start + ramp_time} {vdd})
vcell   supply vdd_cell 0
venable enable_in 0 pwl(0 0 {disable_time} 0 {disable_time + 100p} {vdd}
+                       {enable_time} {vdd} {enable_time + 100p} 0)
xenable en enable_in supply 0 sg13g2_inv_1

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------

xbias en ib vbn vdd_cell 0 bias

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
* IB feeds the oscillator tail diode. VBN drives 20 divider tail units, which
* sink from the supply through 600 ohm so that their drains sit near VBN.

vib            ib ib_load 0
xdco_tail      ib_load ib_load 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=1
xib_wire       ib 0 cparasitic C=50f

vdivider       supply divider_top 0
xdivider_load  divider_top divider_drain 0 rppd w=2u l=4.4u m=1 b=0
xdivider_tails divider_drain vbn 0 0 sg13_lv_nmos w=40u l=0.5u ng=20 m=1
xvbn_wire      vbn 0 cap_cmim w=18.2u l=18.2u m=1

* Gear integration, because trap rings from point to point on the disabled
* IB node and the ringing swamps the off current.
.options method=gear

.control

* ------------------------------------------------------------------------------
* Start-up on a 1 us ramp, disable and enable
* ------------------------------------------------------------------------------

tran 2n 12u
let ib_a = i(vib)
meas tran ib_on   avg ib_a         from=5u     to=5.9u
meas tran vbn_on  avg v(vbn)       from=5u     to=5.9u
meas tran mirror  avg i(vdivider)  from=5u     to=5.9u
meas tran idd_on  avg i(vcell)     from=5u     to=5.9u
meas tran ib_off  avg ib_a         from=8u     to=8.9u
meas tran vbn_off max v(vbn)       from=8u     to=8.9u
meas tran idd_off avg i(vcell)     from=8u     to=8.9u
meas tran ib_end  avg ib_a         from=11.5u  to=11.9u

* Start-up time counts from the start of the ramp, enable time from the EN
* edge. Crossings are measured only where the current came up, because a
* failed measure would stop the run.
let startup_ns = -1
let enable_ns = -1
let ramp_ok = ib_on > 25u
let restart_ok = ib_end > 25u
if ramp_ok
  meas tran t_ramp when ib_a=0.9*ib_on rise=1
  let startup_ns = (t_ramp - 100n) * 1e9
end
if restart_ok
  meas tran t_restart when ib_a=0.9*ib_end rise=1 from=9u
  let enable_ns = (t_restart - 9u) * 1e9
end

let vdd_value = v(supply)[length(v(supply)) - 1]
let ib_ua = ib_on * 1e6
let mirror_ua = mirror * 1e6
let power_mw = idd_on * vdd_value * 1e3
let off_ua = ib_off * 1e6
let off_power_uw = idd_off * vdd_value * 1e6
let vbn_off_mv = vbn_off * 1e3
let fast_ok = ramp_ok and restart_ok
set ib_ua = "$&ib_ua"
set vbn_v = "$&vbn_on"
set mirror_ua = "$&mirror_ua"
set startup_ns = "$&startup_ns"
set enable_ns = "$&enable_ns"
set power_mw = "$&power_mw"
set off_ua = "$&off_ua"
set off_power_uw = "$&off_power_uw"
set vbn_off_mv = "$&vbn_off_mv"
set fast_ok = "$&fast_ok"
set ib_reference = "$&ib_on"

* ------------------------------------------------------------------------------
* Start-up on a 100 us ramp
* ------------------------------------------------------------------------------

alterparam ramp_time = 100u
alterparam disable_time = 200u
alterparam enable_time = 210u
reset
tran 20n 120u
let ib_s = i(vib)
meas tran ib_slow avg ib_s from=110u to=119u
let slow_ramp_us = -1
let slow_ok = ib_slow > 0.9 * $ib_reference
if slow_ok
  meas tran t_slow when ib_s=0.9*ib_slow rise=1
  let slow_ramp_us = (t_slow - 100n) * 1e6
end
let startup_ok = $fast_ok and slow_ok
set slow_ramp_us = "$&slow_ramp_us"
set startup_ok = "$&startup_ok"

* ------------------------------------------------------------------------------
* Supply sweep
* ------------------------------------------------------------------------------

dc vsupply 1.0 1.3 0.005
let ib_d = i(vib)
meas dc ib_100 find ib_d at=1.00
meas dc ib_114 find ib_d at=1.14
meas dc ib_120 find ib_d at=1.20
meas dc ib_126 find ib_d at=1.26
let ppm_per_mv = (ib_126 - ib_114) / 120 / ib_120 * 1e6
let ib_1v0_ua = ib_100 * 1e6

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

echo "bias_ib_ua = $ib_ua"
echo "bias_vbn_v = $vbn_v"
echo "bias_mirror_ua = $mirror_ua"
echo "bias_startup_ok = $startup_ok"
echo "bias_startup_ns = $startup_ns"
echo "bias_enable_ns = $enable_ns"
echo "bias_slow_ramp_us = $slow_ramp_us"
echo "bias_power_mw = $power_mw"
echo "bias_off_ua = $off_ua"
echo "bias_off_power_uw = $off_power_uw"
echo "bias_vbn_off_mv = $vbn_off_mv"
echo "bias_ib_ppm_per_mv = $&ppm_per_mv"
echo "bias_ib_1v0_ua = $&ib_1v0_ua"
.endc

.end
