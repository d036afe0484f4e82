dco_isf bench: charge kicks into the DCO tank and tail for its impulse sensitivity
* ==============================================================================
* dco_isf.cir : impulse sensitivity of the LC DCO by charge kicks
* ==============================================================================

* A template: arlinq.noise fills in the names in braces with a dollar sign.

* ------------------------------------------------------------------------------
* Settings
* ------------------------------------------------------------------------------

.param band_code    = ${BAND}
.param fine_code    = ${FINE}
.param kick_charge  = ${CHARGE}
.param kick_start   = ${START}
.param kick_spacing = ${SPACING}
.param kick_edge    = 1p
.param kick_scale   = 0

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

Vdco   vdd_dco   0 {vdd}
Vlogic vdd_logic 0 {vdd}
Xbias  en ib vbn vdd_logic 0 bias

* ------------------------------------------------------------------------------
* Codes through 1 kOhm, as in the DCO bench
* ------------------------------------------------------------------------------

.func bit(code, n) {floor(code / 2^n) - 2 * floor(code / 2^(n + 1))}

Ven    en_src    0 {vdd}
Vband0 band0_src 0 {vdd * bit(band_code, 0)}
Vband1 band1_src 0 {vdd * bit(band_code, 1)}
Vband2 band2_src 0 {vdd * bit(band_code, 2)}
Vband3 band3_src 0 {vdd * bit(band_code, 3)}
Vband4 band4_src 0 {vdd * bit(band_code, 4)}
Vfine0 fine0_src 0 {vdd * bit(fine_code, 0)}
Vfine1 fine1_src 0 {vdd * bit(fine_code, 1)}
Vfine2 fine2_src 0 {vdd * bit(fine_code, 2)}
Vfine3 fine3_src 0 {vdd * bit(fine_code, 3)}
Vfine4 fine4_src 0 {vdd * bit(fine_code, 4)}
Vfine5 fine5_src 0 {vdd * bit(fine_code, 5)}
Vfine6 fine6_src 0 {vdd * bit(fine_code, 6)}
Vfine7 fine7_src 0 {vdd * bit(fine_code, 7)}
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
XCloadp tankp 0 cap_cmim w=3.1u l=3.1u m=1
XCloadn tankn 0 cap_cmim w=3.1u l=3.1u m=1

.ic v(tankp)={vdd+0.05} v(tankn)={vdd-0.05}

* ------------------------------------------------------------------------------
* Kicks
* ------------------------------------------------------------------------------

* Triangles of one kick_edge up and down, so each carries kick_charge. The tank
* kicks fall kick_spacing apart and the tail kicks half way between them. The
* unkicked run keeps the sources at zero, so both runs share every breakpoint.
Ikickp 0 tankp     pulse(0 {kick_scale * kick_charge / kick_edge} {kick_start} {kick_edge} {kick_edge} 1f {kick_spacing})
Ikickt 0 xdco.tail pulse(0 {kick_scale * kick_charge / kick_edge} {kick_start + kick_spacing / 2} {kick_edge} {kick_edge} 1f {kick_spacing})

.save v(tankp) v(tankn) v(xdco.tail) v(xdco.vb_tail)
.options method=trap klu reltol=${RELTOL}

* ------------------------------------------------------------------------------
* Runs and tables
* ------------------------------------------------------------------------------

* Run 0 is unkicked, run 1 kicked and run 2, when asked for, kicked at half the
* charge. Each writes dco_isf_run<N>.txt, computed on by arlinq.noise.
.control
set wr_singlescale
set wr_vecnames
let scales = vector(3)
let scales[1] = 1
let scales[2] = 0.5
let runs = ${RUNS}
let run = 0
while run < runs
  let scale = scales[run]
  alterparam kick_scale = $&scale
  reset
  tran ${STEP} ${STOP} 0 ${STEP}
  set wavefile = "dco_isf_run{$&run}.txt"
  wrdata $wavefile v(tankp) v(tankn) v(xdco.tail) v(xdco.vb_tail)
  destroy all
  let run = run + 1
end
.endc

.end
