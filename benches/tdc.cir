tdc testbench: vernier transfer, linearity, output timing and supply power
* ==============================================================================
* tdc.cir : TDC transfer, linearity, timing and power bench
* ==============================================================================

.options method=trap trtol=1 reltol=1e-4

* ------------------------------------------------------------------------------
* Settings
* ------------------------------------------------------------------------------

* The first pass sweeps coarsely across the full scale of every corner. The
* second sweeps in nfine steps from just below code 1 to just above code 16 as
* the first found them, so its resolution follows the LSB. STOP lands 7 to
* 15 ps earlier at the ports than set here.
.param tref   = 8n
.param tfirst = 2n
.param tedge  = 30p
.param thigh  = 156p
.param tagain = 320p
.param dlow   = 40p
.param dhigh  = 280p
.param dstep  = 20p
.param nfine  = 40
.param dguard = 3p
.param ncycle = {1 + 2*floor((dhigh - dlow)/dstep + 0.5)}
.param tend   = {tfirst + ncycle*tref + 5n}

.csparam vsup       = {vdd}
.csparam tref       = {tref}
.csparam tfirst     = {tfirst}
.csparam ncycle     = {ncycle}
.csparam tend       = {tend}
.csparam nfine      = {nfine}
.csparam dguard     = {dguard}
.csparam sweep_low  = {dlow}
.csparam sweep_high = {dhigh}
.csparam sweep_step = {dstep}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

VDD    vdd   0  {vdd}
VDRIVE vdrv  0  {vdd}
VLOGIC vlog  0  {vdd}

* ------------------------------------------------------------------------------
* START and STOP
* ------------------------------------------------------------------------------

* The first cycle has no STOP and only settles the latches from the operating
* point. After it, even cycles sweep STOP up from dlow in dstep and odd cycles
* sweep it down from dhigh - dstep/2, so the union covers the range in dstep/2
* and every conversion follows one far away on the other side. Each CK_TDC
* pulse is followed by a second one a CKV/2 period later, which must be ignored.
VSTART start_src 0 pulse(0 {vdd} {tfirst} {tedge} {tedge} {tref/2 - tedge} {tref})

VUP  up_first  0         pulse(0 {vdd} {tfirst + tref + dlow}                       {tedge} {tedge} {thigh - tedge} {2*tref + dstep})
VUPB up_second up_first  pulse(0 {vdd} {tfirst + tref + dlow + tagain}              {tedge} {tedge} {thigh - tedge} {2*tref + dstep})
VDN  dn_first  up_second pulse(0 {vdd} {tfirst + 2*tref + dhigh - dstep/2}          {tedge} {tedge} {thigh - tedge} {2*tref - dstep})
VDNB stop_src  dn_first  pulse(0 {vdd} {tfirst + 2*tref + dhigh - dstep/2 + tagain} {tedge} {tedge} {thigh - tedge} {2*tref - dstep})

XDSTART start start_src vdrv 0 sg13g2_buf_4
XDSTOP  stop  stop_src  vdrv 0 sg13g2_buf_4
XWSTART start 0 cparasitic C=5f
XWSTOP  stop  0 cparasitic C=5f

* ------------------------------------------------------------------------------
* Device and loads
* ------------------------------------------------------------------------------

XDUT start stop
+ q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0
+ vdd 0 tdc

* one logic input and 100 um of wire on every bit
XW0  q0  0 cparasitic C=10f
XW1  q1  0 cparasitic C=10f
XW2  q2  0 cparasitic C=10f
XW3  q3  0 cparasitic C=10f
XW4  q4  0 cparasitic C=10f
XW5  q5  0 cparasitic C=10f
XW6  q6  0 cparasitic C=10f
XW7  q7  0 cparasitic C=10f
XW8  q8  0 cparasitic C=10f
XW9  q9  0 cparasitic C=10f
XW10 q10 0 cparasitic C=10f
XW11 q11 0 cparasitic C=10f
XW12 q12 0 cparasitic C=10f
XW13 q13 0 cparasitic C=10f
XW14 q14 0 cparasitic C=10f
XW15 q15 0 cparasitic C=10f

XL0  l0  q0  vlog 0 sg13g2_inv_1
XL1  l1  q1  vlog 0 sg13g2_inv_1
XL2  l2  q2  vlog 0 sg13g2_inv_1
XL3  l3  q3  vlog 0 sg13g2_inv_1
XL4  l4  q4  vlog 0 sg13g2_inv_1
XL5  l5  q5  vlog 0 sg13g2_inv_1
XL6  l6  q6  vlog 0 sg13g2_inv_1
XL7  l7  q7  vlog 0 sg13g2_inv_1
XL8  l8  q8  vlog 0 sg13g2_inv_1
XL9  l9  q9  vlog 0 sg13g2_inv_1
XL10 l10 q10 vlog 0 sg13g2_inv_1
XL11 l11 q11 vlog 0 sg13g2_inv_1
XL12 l12 q12 vlog 0 sg13g2_inv_1
XL13 l13 q13 vlog 0 sg13g2_inv_1
XL14 l14 q14 vlog 0 sg13g2_inv_1
XL15 l15 q15 vlog 0 sg13g2_inv_1

.save v(start) v(stop) i(VDD)
.save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
.save v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)

* ------------------------------------------------------------------------------
* Sweep and figures
* ------------------------------------------------------------------------------

.control

* ------------------------------------------------------------------------------
* Coarse pass
* ------------------------------------------------------------------------------

tran 20p $&tend

let vhalf = vsup/2
let bits = (v(q0) gt vhalf) + (v(q1) gt vhalf) + (v(q2) gt vhalf) + (v(q3) gt vhalf)
let bits = bits + (v(q4) gt vhalf) + (v(q5) gt vhalf) + (v(q6) gt vhalf) + (v(q7) gt vhalf)
let bits = bits + (v(q8) gt vhalf) + (v(q9) gt vhalf) + (v(q10) gt vhalf) + (v(q11) gt vhalf)
let bits = bits + (v(q12) gt vhalf) + (v(q13) gt vhalf) + (v(q14) gt vhalf) + (v(q15) gt vhalf)

* set delay and code of every conversion, up and down sweeps in turn
let coarse = vector(ncycle)
let delay = vector(ncycle)
let n = 0
while n lt ncycle
  let k_start = n + 2
  let m_start = -1
  meas tran m_start when v(start)=$&vhalf rise=$&k_start
  let t_late = m_start + 4.5n
  let m_count = -1
  meas tran m_count find bits at=$&t_late
  let coarse[$&n] = m_count
  let half = floor(n/2)
  if n - 2*half gt 0
    let delay[$&n] = sweep_high - sweep_step/2 - half*sweep_step
  else
    let delay[$&n] = sweep_low + half*sweep_step
  end
  let n = n + 1
end

* code 1 lies above the grid point below the lowest nonzero conversion, and
* code 16 below the grid point above the highest one short of full scale
let nonzero = coarse ge 1
let short = coarse le 15
let fine_low = sweep_low
let fine_high = sweep_high
if (vecmax(nonzero) gt 0) and (vecmax(short) gt 0) and (vecmin(coarse) ge 0)
  let fine_low = vecmin(delay*nonzero + 1*(1 - nonzero)) - sweep_step/2 - dguard
  let fine_high = vecmax(delay*short - 1*(1 - short)) + sweep_step/2 + dguard
end
let fine_step = (fine_high - fine_low)/nfine
let low_ps = fine_low*1e12
let high_ps = fine_high*1e12
echo "tdc_sweep_low_ps = $&low_ps"
echo "tdc_sweep_high_ps = $&high_ps"
alterparam dlow = $&fine_low
alterparam dhigh = $&fine_high
alterparam dstep = $&fine_step
reset

* ------------------------------------------------------------------------------
* Fine pass
* ------------------------------------------------------------------------------

tran 20p $&tend

* thermometer count and code word
let vhalf = vsup/2
let bits = (v(q0) gt vhalf) + (v(q1) gt vhalf) + (v(q2) gt vhalf) + (v(q3) gt vhalf)
let bits = bits + (v(q4) gt vhalf) + (v(q5) gt vhalf) + (v(q6) gt vhalf) + (v(q7) gt vhalf)
let bits = bits + (v(q8) gt vhalf) + (v(q9) gt vhalf) + (v(q10) gt vhalf) + (v(q11) gt vhalf)
let bits = bits + (v(q12) gt vhalf) + (v(q13) gt vhalf) + (v(q14) gt vhalf) + (v(q15) gt vhalf)
let word = (v(q0) gt vhalf) + 2*(v(q1) gt vhalf) + 4*(v(q2) gt vhalf) + 8*(v(q3) gt vhalf)
let word = word + 16*(v(q4) gt vhalf) + 32*(v(q5) gt vhalf) + 64*(v(q6) gt vhalf) + 128*(v(q7) gt vhalf)
let word = word + 256*(v(q8) gt vhalf) + 512*(v(q9) gt vhalf) + 1024*(v(q10) gt vhalf) + 2048*(v(q11) gt vhalf)
let word = word + 4096*(v(q12) gt vhalf) + 8192*(v(q13) gt vhalf) + 16384*(v(q14) gt vhalf) + 32768*(v(q15) gt vhalf)

* one conversion a cycle
let dt = vector(ncycle)
let count = vector(ncycle)
let lost = 0
let held = 1
let settle = 0
echo "# dt_ps count" > tdc_transfer.txt
let n = 0
while n lt ncycle
  let k_start = n + 2
  let k_stop = 2*n + 1
  let m_start = -1
  let m_stop = -1
  meas tran m_start when v(start)=$&vhalf rise=$&k_start
  meas tran m_stop when v(stop)=$&vhalf rise=$&k_stop
  if (m_start lt 0) or (m_stop lt m_start)
    let lost = lost + 1
  end

  * code at the logic sample point, 4.5 ns after START
  let t_late = m_start + 4.5n
  let m_count = -1
  let m_final = -1
  meas tran m_count find bits at=$&t_late
  meas tran m_final find word at=$&t_late
  if (m_count lt 0) or (m_final lt 0)
    let lost = lost + 1
  end

  * earliest of 1.0, 0.9, ... 0.3 ns after STOP from which Q no longer moves
  let offset = 1n
  let steady = 1
  let this = 9.99n
  while offset gt 0.25n
    let t_early = m_stop + offset
    let m_word = -1
    meas tran m_word find word at=$&t_early
    if m_word ne m_final
      let steady = 0
    end
    if steady
      let this = offset
    end
    if (offset gt 0.95n) and (m_word ne m_final)
      let held = 0
    end
    let offset = offset - 0.1n
  end
  if this gt settle
    let settle = this
  end

  let dt_ps = (m_stop - m_start)*1e12
  let dt[$&n] = dt_ps
  let count[$&n] = m_count
  echo "$&dt_ps $&m_count" >> tdc_transfer.txt
  let n = n + 1
end

* code edges, each between the highest dt below it and the lowest dt on it
let edge = vector(17)
let monotonic = 1
let reached = 1
let k = 1
while k le 16
  let below = count lt k
  let above = count ge k
  if (vecmax(below) lt 1) or (vecmax(above) lt 1)
    let reached = 0
  end
  let lo = vecmax(dt*below - 1e6*above)
  let hi = vecmin(dt*above + 1e6*below)
  if hi lt lo
    let monotonic = 0
  end
  let edge[$&k] = (lo + hi)/2
  let k = k + 1
end
if lost gt 0
  echo "Error: $&lost measures failed"
end
if reached lt 1
  echo "Error: the sweep does not reach codes 0 and 16"
end

* end-point fit: edge k sits at t_off + k*LSB
let lsb = (edge[16] - edge[1])/15
let span = 16*lsb
let offset_ps = edge[1] - lsb
let dnl = (edge[2,16] - edge[1,15])/lsb - 1
let dnl_max = vecmax(abs(dnl))
let settle_ns = settle*1e9

* supply power over whole reference cycles
let t_from = tfirst + tref
let t_power = tfirst + ncycle*tref
meas tran m_idd avg i(VDD) from=$&t_from to=$&t_power
let power_mw = -m_idd*vsup*1e3

echo "tdc_lsb_ps = $&lsb"
echo "tdc_span_ps = $&span"
echo "tdc_offset_ps = $&offset_ps"
echo "tdc_monotonic = $&monotonic"
echo "tdc_dnl_max_lsb = $&dnl_max"
echo "tdc_q_held = $&held"
echo "tdc_q_settle_ns = $&settle_ns"
echo "tdc_power_mw = $&power_mw"
.endc

.end
