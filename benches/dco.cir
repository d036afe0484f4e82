dco bench: band, fine-code, swing and stress sweep of the LC DCO
* ==============================================================================
* dco.cir : band and fine-code sweep of the LC DCO
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
Vdco   vdd_dco   0 {vdd}
Vlogic vdd_logic 0 {vdd}

* The bias cell sources IB. Its VBN output is left on its own diode.
Xbias  en ib vbn vdd_logic 0 bias

* ------------------------------------------------------------------------------
* Controls through a 1 kOhm source impedance (a small standard-cell driver)
* ------------------------------------------------------------------------------
Ven    en_src    0 {vdd}
Vband0 band0_src 0 0
Vband1 band1_src 0 0
Vband2 band2_src 0 0
Vband3 band3_src 0 0
Vband4 band4_src 0 0
Vfine0 fine0_src 0 0
Vfine1 fine1_src 0 0
Vfine2 fine2_src 0 0
Vfine3 fine3_src 0 0
Vfine4 fine4_src 0 0
Vfine5 fine5_src 0 0
Vfine6 fine6_src 0 0
Vfine7 fine7_src 0 0
Ren    en_src    en    1k
Rband0 band0_src band0 1k
Rband1 band1_src band1 1k
Rband2 band2_src band2 1k
Rband3 band3_src band3 1k
Rband4 band4_src band4 1k
Rfine0 fine0_src fine0 1k
Rfine1 fine1_src fine1 1k
Rfine2 fine2_src fine2 1k
Rfine3 fine3_src fine3 1k
Rfine4 fine4_src fine4 1k
Rfine5 fine5_src fine5 1k
Rfine6 fine6_src fine6 1k
Rfine7 fine7_src fine7 1k

* ------------------------------------------------------------------------------
* Oscillator, coil and load
* ------------------------------------------------------------------------------
Xdco  tankp tankn band4 band3 band2 band1 band0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+     ib en vdd_dco 0 dco
Xcoil tankp tankn vdd_dco coil

* No div2 netlist exists yet, so 15 fF of cap_cmim a side stands in for its input.
XCloadp tankp 0 cap_cmim w=3.1u l=3.1u m=1
XCloadn tankn 0 cap_cmim w=3.1u l=3.1u m=1

* Differential probe for the start-up gain. It carries no current in the transients.
Iprobe tankn tankp dc 0 ac 1

* Small differential kick, applied through the operating point.
.ic v(tankp)={vdd+0.05} v(tankn)={vdd-0.05}

.csparam supply = {vdd}
.options method=trap

* ------------------------------------------------------------------------------
* Sweep
* ------------------------------------------------------------------------------
* Runs 0 to 63 are every band at FINE 0 and 255, counted over 14 periods of
* TANKP - TANKN after the settle time. Runs 64 to 69 take FINE 0, 1, 127, 128, 254
* and 255 in the band that holds 6.25 GHz, counted over 40 periods because a single
* step is only 60 ppm. Both codes of a step use the same window, since the frequency
* measured over the short and the long window differs by up to half a step.
.control
define larger(a, b) (a + b + abs(a - b)) / 2
define smaller(a, b) (a + b - abs(a - b)) / 2

let settle   = 1.2e-9
let stop     = 4.0e-9
let periods  = 14
let runs     = 70

let f_low    = vector(32)
let f_high   = vector(32)
let f_step   = vector(6)
let swing    = 0
let vstress  = 0
let power    = 0
let failures = 0
let startup  = 0
let f_resonance = -1
let lsb_band = 16
let step_codes = vector(6)
let step_codes[0] = 0
let step_codes[1] = 1
let step_codes[2] = 127
let step_codes[3] = 128
let step_codes[4] = 254
let step_codes[5] = 255

* ------------------------------------------------------------------------------
* Start-up gain at band 0, FINE 0
* ------------------------------------------------------------------------------
* Runs first: an operating point taken after the transients put the tank at -0.9 V.
* Gain = (gm/2) / (Re Y + gm/2) at the tank resonance, where Y is the differential
* admittance of coil, banks and core at the operating point and gm is one core device.
op
let gm_core = @n.xdco.xm1.nsg13_lv_nmos[gm]
set gm_text = "$&gm_core"
ac lin 601 3e9 9e9
let admittance = 1 / (v(tankp) - v(tankn))
let susceptance = imag(admittance)
let conductance = real(admittance)
meas ac f_resonance when susceptance=0 cross=1
meas ac g_resonance find conductance at=$&f_resonance
if f_resonance > 0
  let startup = ($gm_text / 2) / (g_resonance + $gm_text / 2)
end
destroy all

* ------------------------------------------------------------------------------
* Band and fine sweep
* ------------------------------------------------------------------------------
let run = 0
while run < runs

  * ---- codes of this run ----
  if run < 64
    let band = floor(run / 2)
    let fine = 255 * (run % 2)
  else
    let band = lsb_band
    let step = run - 64
    let fine = step_codes[step]
  end
  if run < 64
    let stop = 4.0e-9
    let periods = 14
  else
    let stop = 9.0e-9
    let periods = 40
  end
  let rise_last = periods + 1
  let bit = 0
  while bit < 5
    let level = supply * (floor(band / 2^bit) % 2)
    alter vband$&bit dc = $&level
    let bit = bit + 1
  end
  let bit = 0
  while bit < 8
    let level = supply * (floor(fine / 2^bit) % 2)
    alter vfine$&bit dc = $&level
    let bit = bit + 1
  end

  tran 3p $&stop 0 3p

  * ---- frequency ----
  let vdiff = v(tankp) - v(tankn)
  let t_first = -1
  let t_last = -1
  meas tran t_first when vdiff=0 rise=1 td=$&settle
  meas tran t_last when vdiff=0 rise=$&rise_last td=$&settle
  if t_first > 0 & t_last > t_first
    let frequency = periods / (t_last - t_first)
  else
    let frequency = 0
    let failures = failures + 1
  end

  * ---- swing, supply power and device stress ----
  let window = time ge settle
  let peak_p = vecmax(v(tankp) * window)
  let low_p = vecmin(v(tankp) + 10 * (1 - window))
  let half_p = (peak_p - low_p) / 2
  let peak_n = vecmax(v(tankn) * window)
  let low_n = vecmin(v(tankn) + 10 * (1 - window))
  let half_n = (peak_n - low_n) / 2
  let swing = larger(swing, larger(half_p, half_n))
  meas tran supply_current avg i(vdco) from=$&settle to=$&stop
  let power = larger(power, -supply_current * supply)

  * Stress is the largest gate-source, gate-drain or drain-source voltage of the
  * core, clamp, tail, coarse switches and varactors. Every other device sits
  * between the rails and sees at most VDD.
  let stress = vecmax(abs(v(tankp) - v(tankn)))
  let stress = larger(stress, vecmax(abs(v(tankp) - v(xdco.tail))))
  let stress = larger(stress, vecmax(abs(v(tankn) - v(xdco.tail))))
  let stress = larger(stress, vecmax(abs(v(xdco.tail) - v(xdco.vb_tail))))
  let stress = larger(stress, vecmax(abs(v(xdco.tail))))
  let bit = 0
  while bit < 5
    let stress = larger(stress, vecmax(abs(v(xdco.tail) - v("xdco.band_n[$&bit]"))))
    let stress = larger(stress, vecmax(abs(v("xdco.cap_p[$&bit]") - v("xdco.band_n[$&bit]"))))
    let stress = larger(stress, vecmax(abs(v("xdco.cap_n[$&bit]") - v("xdco.band_n[$&bit]"))))
    let stress = larger(stress, vecmax(abs(v("xdco.cap_p[$&bit]") - v("xdco.cap_n[$&bit]"))))
    let stress = larger(stress, vecmax(abs(v("xdco.cap_p[$&bit]"))))
    let stress = larger(stress, vecmax(abs(v("xdco.cap_n[$&bit]"))))
    let bit = bit + 1
  end
  let stress = larger(stress, vecmax(abs(v(xdco.var_p))))
  let stress = larger(stress, vecmax(abs(v(xdco.var_n))))
  let bit = 0
  while bit < 8
    let stress = larger(stress, vecmax(abs(v(xdco.var_p) - v(fine$&bit))))
    let stress = larger(stress, vecmax(abs(v(xdco.var_n) - v(fine$&bit))))
    let bit = bit + 1
  end
  let vstress = larger(vstress, stress)

  echo run $&run band $&band fine $&fine frequency $&frequency swing $&half_p $&half_n current $&supply_current stress $&stress

  * ---- store ----
  if run < 64
    if fine = 0
      let f_low[band] = frequency
    else
      let f_high[band] = frequency
    end
  else
    let f_step[step] = frequency
  end

  * the single steps go to the first band whose fine range reaches 6.25 GHz
  if run = 63
    let candidate = 31
    while candidate >= 0
      if f_high[candidate] >= 6.25e9 & f_low[candidate] > 0
        let lsb_band = candidate
      end
      let candidate = candidate - 1
    end
  end

  destroy all
  let run = run + 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
let overlap = 100
let band = 0
while band < 31
  let next = band + 1
  let narrow = smaller(f_high[band] - f_low[band], f_high[next] - f_low[next])
  let overlap = smaller(overlap, 100 * (f_high[band] - f_low[next]) / narrow)
  let band = band + 1
end

let band_monotonic = 1
let fine_monotonic = 1
let band = 0
while band < 32
  if f_high[band] <= f_low[band]
    let fine_monotonic = 0
  end
  if band < 31
    let next = band + 1
    if f_low[next] <= f_low[band]
      let band_monotonic = 0
    end
  end
  let band = band + 1
end

* fine LSB: mean over the bands that reach into 6.1 to 6.4 GHz, with the single steps
let lsb_sum = 0
let lsb_count = 0
let lsb_min = 1e12
let lsb_max = 0
let band = 0
while band < 32
  if f_high[band] >= 6.1e9 & f_low[band] <= 6.4e9
    let lsb = (f_high[band] - f_low[band]) / 255
    let lsb_sum = lsb_sum + lsb
    let lsb_count = lsb_count + 1
    let lsb_min = smaller(lsb_min, lsb)
    let lsb_max = larger(lsb_max, lsb)
  end
  let band = band + 1
end
let step_1 = f_step[1] - f_step[0]
let step_128 = f_step[3] - f_step[2]
let step_255 = f_step[5] - f_step[4]
let lsb_min = smaller(lsb_min, smaller(step_1, smaller(step_128, step_255)))
let lsb_max = larger(lsb_max, larger(step_1, larger(step_128, step_255)))
if step_1 <= 0 | step_128 <= 0 | step_255 <= 0
  let fine_monotonic = 0
end

let band_low_ghz = vecmin(f_low) / 1e9
let band_high_ghz = vecmax(f_high) / 1e9
let band_overlap_pct = overlap
let fine_lsb_mhz = lsb_sum / larger(lsb_count, 1) / 1e6
let fine_lsb_min_mhz = lsb_min / 1e6
let fine_lsb_max_mhz = lsb_max / 1e6
let fine_step_band = lsb_band
let dco_vmax_v = vstress
let dco_swing_v = swing
let dco_power_mw = power * 1e3
let dco_startup_gain = startup
let dco_failed_runs = failures
let fine_step_first_mhz = step_1 / 1e6
let fine_step_middle_mhz = step_128 / 1e6
let fine_step_last_mhz = step_255 / 1e6

echo
if failures > 0
  echo "band_low_ghz = nan"
  echo "band_high_ghz = nan"
  echo "band_overlap_pct = nan"
else
  echo "band_low_ghz = $&band_low_ghz"
  echo "band_high_ghz = $&band_high_ghz"
  echo "band_overlap_pct = $&band_overlap_pct"
end
echo "band_monotonic = $&band_monotonic"
echo "fine_monotonic = $&fine_monotonic"
echo "fine_lsb_mhz = $&fine_lsb_mhz"
echo "fine_lsb_min_mhz = $&fine_lsb_min_mhz"
echo "fine_lsb_max_mhz = $&fine_lsb_max_mhz"
echo "fine_step_band = $&fine_step_band"
echo "fine_step_first_mhz = $&fine_step_first_mhz"
echo "fine_step_middle_mhz = $&fine_step_middle_mhz"
echo "fine_step_last_mhz = $&fine_step_last_mhz"
echo "dco_vmax_v = $&dco_vmax_v"
echo "dco_swing_v = $&dco_swing_v"
echo "dco_power_mw = $&dco_power_mw"
echo "dco_startup_gain = $&dco_startup_gain"
echo "dco_failed_runs = $&dco_failed_runs"
.endc

.end
