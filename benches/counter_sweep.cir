counter sweep testbench
* ==============================================================================
* counter_sweep.cir : 3.5 GHz count, early flag, stop gate and watchdog
* ==============================================================================

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------
* Reference edges are placed at chosen fractions of the CK period, as the DTC
* would place them, so that every check sees early and late cases at least
* 0.125 period from a CK edge. The second pass reruns the first three edges
* at 3.5 GHz with 28 CK cycles a reference period. The gap of 72 cycles before
* the last edge leaves 8 cycles past the 64 at which REF_OK must fall.

.param fck     = 3.2g
.param ncyc    = 26
.param n0      = 13
.param ngap    = 72
.param trf     = 25p
.param thigh   = 4n
.param trst    = {6.15 / fck}

.param ph0 = 0.875
.param ph1 = 0.125
.param ph2 = 0.7
.param ph3 = 0.25
.param ph4 = 0.8
.param ph5 = 0.7

.param tf0 = {(n0 + ph0) / fck}
.param tf1 = {(n0 + ncyc + ph1) / fck}
.param tf2 = {(n0 + 2 * ncyc + ph2) / fck}
.param tf3 = {(n0 + 3 * ncyc + ph3) / fck}
.param tf4 = {(n0 + 4 * ncyc + ph4) / fck}
.param tf5 = {(n0 + 4 * ncyc + ngap + ph5) / fck}

.csparam fck = {fck}
.csparam tf1 = {tf1}
.csparam tf2 = {tf2}
.csparam tf4 = {tf4}
.csparam tf5 = {tf5}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

vsupply supply 0 {vdd}
vcounter supply vdd_counter 0

* ------------------------------------------------------------------------------
* Stimuli
* ------------------------------------------------------------------------------
* CK comes from two kit inverters, standing in for the CKFB buffer. FREF_DLY
* leaves a kit buffer, as from the DTC output.

vck      ck_source 0 pulse(0 {vdd} {1 / fck - trf / 2} {trf} {trf} {0.5 / fck - trf} {1 / fck})
xck_mid  ck_mid ck_source supply 0 sg13g2_inv_4
xck_out  ck ck_mid supply 0 sg13g2_inv_16
xck_wire ck 0 cparasitic C=20f

vfref fref_source 0 pwl(0 0
+ {tf0 - trf / 2} 0 {tf0 + trf / 2} {vdd} {tf0 + thigh - trf / 2} {vdd} {tf0 + thigh + trf / 2} 0
+ {tf1 - trf / 2} 0 {tf1 + trf / 2} {vdd} {tf1 + thigh - trf / 2} {vdd} {tf1 + thigh + trf / 2} 0
+ {tf2 - trf / 2} 0 {tf2 + trf / 2} {vdd} {tf2 + thigh - trf / 2} {vdd} {tf2 + thigh + trf / 2} 0
+ {tf3 - trf / 2} 0 {tf3 + trf / 2} {vdd} {tf3 + thigh - trf / 2} {vdd} {tf3 + thigh + trf / 2} 0
+ {tf4 - trf / 2} 0 {tf4 + trf / 2} {vdd} {tf4 + thigh - trf / 2} {vdd} {tf4 + thigh + trf / 2} 0
+ {tf5 - trf / 2} 0 {tf5 + trf / 2} {vdd} {tf5 + thigh - trf / 2} {vdd} {tf5 + thigh + trf / 2} 0)

xfref     fref_dly fref_source supply 0 sg13g2_buf_4

vrst rst_source 0 pwl(0 0 {trst - trf / 2} 0 {trst + trf / 2} {vdd})
xrst rstn rst_source supply 0 sg13g2_buf_2

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------

xcounter ck fref_dly rstn count7 count6 count5 count4 count3 count2 count1 count0
+        early ck_tdc ref_ok vdd_counter 0 counter

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
* The TDC stop input is taken as 20 fF. Each output runs about 100 um to the
* logic and ends on a kit buffer input.

xstop_load ck_tdc 0 cparasitic C=20f

xload7 load7 count7 supply 0 sg13g2_buf_1
xload6 load6 count6 supply 0 sg13g2_buf_1
xload5 load5 count5 supply 0 sg13g2_buf_1
xload4 load4 count4 supply 0 sg13g2_buf_1
xload3 load3 count3 supply 0 sg13g2_buf_1
xload2 load2 count2 supply 0 sg13g2_buf_1
xload1 load1 count1 supply 0 sg13g2_buf_1
xload0 load0 count0 supply 0 sg13g2_buf_1
xload_early load_early early supply 0 sg13g2_buf_1
xload_refok load_refok ref_ok supply 0 sg13g2_buf_1

xwire7 count7 0 cparasitic C=10f
xwire6 count6 0 cparasitic C=10f
xwire5 count5 0 cparasitic C=10f
xwire4 count4 0 cparasitic C=10f
xwire3 count3 0 cparasitic C=10f
xwire2 count2 0 cparasitic C=10f
xwire1 count1 0 cparasitic C=10f
xwire0 count0 0 cparasitic C=10f
xwire_early early 0 cparasitic C=10f
xwire_refok ref_ok 0 cparasitic C=10f

* KLU finds the operating point by dynamic gmin stepping. The default solver needs
* true gmin and source stepping there, and a transient op at slow.
.options method=trap klu

.control

set pass = 1
while $pass le 2

  if $pass eq 2
    alterparam fck = 3.5g
    alterparam ncyc = 28
    reset
  end

* ------------------------------------------------------------------------------
* Transient
* ------------------------------------------------------------------------------
* The first pass runs five reference cycles, a gap for the watchdog and one
* more edge. The second pass stops after three cycles.

  if $pass eq 1
    let stop_time = tf5 + 2n
    let cycles = 5
  else
    let stop_time = tf2 + 7.7n
    let cycles = 3
  end
  let max_step = 0.04 / fck
  tran 2p $&stop_time 0 $&max_step

  let vth = 0.5 * mean(v(supply))
  let period = 1 / fck
  meas tran t_release when v(rstn)=vth rise=1 > /dev/null

* Rising-edge markers, so that edges can be counted without a measure that
* might fail
  let points = length(time)
  let last = points - 1
  let before = points - 2
  let at = time[1,$&last]
  let ck_high = v(ck) gt vth
  let ck_rise = ck_high[1,$&last] * (1 - ck_high[0,$&before])
  let stop_high = v(ck_tdc) gt vth
  let stop_rise = stop_high[1,$&last] * (1 - stop_high[0,$&before])
  let ref_high = v(fref_dly) gt vth
  let ref_rise = ref_high[1,$&last] * (1 - ref_high[0,$&before])

* ------------------------------------------------------------------------------
* Reference cycles
* ------------------------------------------------------------------------------

  let count_errors = 0
  let early_errors = 0
  let early_seen = 0
  let late_seen = 0
  let stop_errors = 0
  let delay_sum = 0
  let delay_min = 1
  let delay_max = -1
  let j = 0
  while j lt cycles
    let edge = j + 1
    meas tran t_ref when v(fref_dly)=vth rise=$&edge > /dev/null
    meas tran t_rise when v(ck)=vth rise=1 from=$&t_ref > /dev/null
    meas tran t_fall when v(ck)=vth fall=1 from=$&t_ref > /dev/null
    meas tran t_last when v(ck)=vth cross=last to=$&t_ref > /dev/null
    let ck_low = t_rise lt t_fall

* Count: CK rising edges from reset release to the retiming falling edge
    let edges = floor(mean(ck_rise * (at gt t_release) * (at lt t_fall)) * length(at) + 0.5)
    let state = edges % 16
    let low_half = state le 8
    let expected = low_half * (2^state - 1) + (1 - low_half) * (256 - 2^(state - 8))
    let t_logic = t_ref + 4n
    let t_held = t_ref + 7.5n
    let logic_code = 0
    let held_code = 0
    let bit = 0
    while bit lt 8
      meas tran logic_level find v(count$&bit) at=$&t_logic > /dev/null
      meas tran held_level find v(count$&bit) at=$&t_held > /dev/null
      let logic_code = logic_code + (logic_level gt vth) * 2^bit
      let held_code = held_code + (held_level gt vth) * 2^bit
      let bit = bit + 1
    end
    let count_errors = count_errors + (logic_code ne expected) + (held_code ne expected)

* Early flag: only placements clear of both CK edges by 20 ps
    let after_edge = t_ref - t_last
    let before_edge = t_rise - t_ref
    let before_edge = (before_edge + (t_fall - t_ref) - abs(before_edge - (t_fall - t_ref))) / 2
    let clear = (after_edge gt 20p) and (before_edge gt 20p)
    meas tran early_logic find v(early) at=$&t_logic > /dev/null
    meas tran early_held find v(early) at=$&t_held > /dev/null
    let early_errors = early_errors + clear * ((early_logic gt vth) ne ck_low)
    let early_errors = early_errors + clear * ((early_held gt vth) ne ck_low)
    let early_seen = early_seen + clear * ck_low
    let late_seen = late_seen + clear * (1 - ck_low)

* Stop gate: one CK_TDC edge a cycle, within a period of the first CK rise
    let window_end = t_ref + 4n
    let passed = floor(mean(stop_rise * (at gt t_ref) * (at lt window_end)) * length(at) + 0.5)
    if passed gt 0
      meas tran t_stop when v(ck_tdc)=vth rise=1 from=$&t_ref > /dev/null
      let delay = t_stop - t_rise
    else
      let delay = -1
    end
    let stop_errors = stop_errors + (passed ne 1) + (delay le 0) + (delay ge period)
    let delay_sum = delay_sum + delay
    let delay_min = (delay_min + delay - abs(delay_min - delay)) / 2
    let delay_max = (delay_max + delay + abs(delay_max - delay)) / 2
    let j = j + 1
  end

* No stop edge outside the reference cycles
  let stop_total = floor(mean(stop_rise) * length(at) + 0.5)
  let ref_total = floor(mean(ref_rise) * length(at) + 0.5)
  let stop_errors = stop_errors + (stop_total ne ref_total)

  let count_ok = count_errors eq 0
  let early_ok = (early_errors eq 0) and (early_seen gt 0) and (late_seen gt 0)
  let stop_ok = stop_errors eq 0

* ------------------------------------------------------------------------------
* Watchdog and power, first pass only
* ------------------------------------------------------------------------------

  if $pass eq 1
    set count_ok = "$&count_ok"
    set early_ok = "$&early_ok"
    set stop_ok = "$&stop_ok"
    let delay_ps = delay_sum / cycles * 1e12
    let spread_ps = (delay_max - delay_min) * 1e12
    set delay_ps = "$&delay_ps"
    set spread_ps = "$&spread_ps"

    meas tran t_last_ref when v(fref_dly)=vth rise=5 > /dev/null
    meas tran t_resumed when v(fref_dly)=vth rise=6 > /dev/null
    let watch_end = t_last_ref + 40 * period
    meas tran refok_min min v(ref_ok) from=$&t_release to=$&watch_end > /dev/null
    let refok_high = v(ref_ok) gt vth
    let refok_fall = (1 - refok_high[1,$&last]) * refok_high[0,$&before]
    let refok_rise = refok_high[1,$&last] * (1 - refok_high[0,$&before])
    let falls = floor(mean(refok_fall) * length(at) + 0.5)
    let rises = floor(mean(refok_rise * (at gt t_resumed)) * length(at) + 0.5)
    let refok_cycles = -1
    let rise_ns = -1
    let t_lost = 1
    if falls eq 1
      meas tran t_lost when v(ref_ok)=vth fall=1 > /dev/null
      let refok_cycles = (t_lost - t_last_ref) * fck
    end
    if rises eq 1
      meas tran t_back when v(ref_ok)=vth rise=1 from=$&t_resumed > /dev/null
      let rise_ns = (t_back - t_resumed) * 1e9
    end
    let refok_ok = (refok_min gt vth) and (falls eq 1) and (rises eq 1) and (t_lost lt t_resumed)
    set refok_cycles = "$&refok_cycles"
    set rise_ns = "$&rise_ns"
    set refok_ok = "$&refok_ok"

    meas tran idd avg i(vcounter) from=$&tf1 to=$&tf4 > /dev/null
    let power_mw = idd * mean(v(supply)) * 1e3
    set power_mw = "$&power_mw"
  else
    let fmax_ok = count_ok and early_ok and stop_ok
    set fmax_ok = "$&fmax_ok"
  end

  let next = $pass + 1
  set pass = "$&next"
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

echo "counter_count_ok = $count_ok"
echo "counter_early_ok = $early_ok"
echo "counter_stop_ok = $stop_ok"
echo "counter_stop_delay_ps = $delay_ps"
echo "counter_stop_spread_ps = $spread_ps"
echo "counter_refok_cycles = $refok_cycles"
echo "counter_refok_rise_ns = $rise_ns"
echo "counter_refok_ok = $refok_ok"
echo "counter_power_mw = $power_mw"
echo "counter_fmax_ok = $fmax_ok"
.endc

.end
