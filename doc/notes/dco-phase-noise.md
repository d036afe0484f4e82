# DCO Phase Noise and Loop Jitter Estimate

## 1 Design

ngspice has no periodic noise analysis and its devices are silent in transient, so the DCO phase noise, the DTC edge jitter and the loop jitter are estimates from simulated sensitivities and device noise. Every figure below is such an estimate, and the log says so in a note line beside each one. `arlinq.noise.noise_figures(folder, parameters, corner, band, fine)` runs the decks of one corner in subfolders of folder and returns the figures. The band and fine code are those nearest 2 x 25.125 x 125 MHz.

### 1.1 Impulse sensitivity of the DCO

The ISF deck (benches/dco_isf.cir, a template filled by arlinq.noise) holds the DCO, the coil and the loads of the DCO testbench at the given codes. It runs one transient without kicks and one with 24 triangular charge kicks of 4 fC. The kicks go alternately into TANKP and into the tail node, 12 into each, five CKV periods apart. Each kick falls 1/12 of a period later in the cycle than the previous kick into the same node, so the 12 kicks of a node cover one period. Both transients share every breakpoint, since the unkicked run keeps the kick sources at zero.

The shift of a kick is the change in the difference of the rising crossings of TANKP - TANKN between the two runs, from the two crossings before the kick to the two crossings before the next kick. Its phase is read from the kicked run's own crossings before it. A four-harmonic Fourier series is fitted to the 12 points of each node. TANKN takes the tank series half a period later, because the oscillator is symmetric. The time step is 0.8 ps (200 points a CKV period) with reltol 1e-4.

### 1.2 Device noise

The noise of each device is taken from .noise at bias points from the transient, which works with the kit's OSDI PSP models in ngspice 45. The unkicked run is sampled at 32 phases of one period in the middle of the kick span. A second deck holds one copy of each device at every bias point, its terminals held by sources, and gives the short-circuit drain noise current at 1 MHz and at the CKV frequency, and ids and gm from the operating point. A white and a 1/f part are split from the two frequencies. Saving gm along the cycle in the transient (@n.xdco.xm1.nsg13_lv_nmos[gm]) also works, and at one bias point of the pair 4kT gm came within 3% of the .noise result (run/h-noise/probe). It would still need a guess of gamma and gives no flicker, so .noise is used.

The sources are listed below. Each noise current between two nodes acts through the difference of the ISFs of those nodes.

| Source | Devices | Between | Noise |
|---|---|---|---|
| cross-coupled pair | XM1, XM2 | tank node and tail | .noise at the bias points |
| clamp | XM3, XM4 | TANKP and TANKN | .noise at the bias points |
| tail | XM5 and the segments switched on by BAND, as one device | tail and ground | .noise at the bias points |
| coil loss | series resistance of the coil model | TANKP and TANKN | 4kT Rs / ((omega L)^2 + Rs^2) |

The phase noise follows the linear time-varying model of Hajimiri and Lee, "A General Theory of Phase Noise in Electrical Oscillators" (IEEE Journal of Solid-State Circuits, 1998), in its sections on the impulse sensitivity function and on cyclostationary noise sources. With s(x) the CKV phase shift a coulomb and S(x) the noise current PSD at phase x of the cycle, the white part is S_phi(f) = mean(s^2 S) / (2 pi f)^2 and the 1/f part is mean(s sqrt(K))^2 / (2 pi f)^3, where K / f is the flicker PSD. L(f) is S_phi / 2.

### 1.3 DTC and reference path

The DTC noise deck (benches/dtc_noise.cir) drives one FREF rise through the testbench's FREF driver, the DTC's input buffer and the chain at the largest code in use at FCW 25.125, and saves every node on the path. Each node that switches is read at half the supply: its slope, and the bias of the devices that move it. The same device deck gives their drain current and noise. A node of capacitance C = I / slope holds kT/C at the start of its ramp, and the driver's white noise S is integrated on it over the ramp to the crossing, so its white edge variance is (kT C + S t / 2) / I^2, with t the ramp time to the crossing. Flicker moves the driving current slowly and stretches the ramp, which gives a delay PSD of K t^2 / (I^2 f). A code uses the fixed nodes (FREF buffer, entry node, end stage and output buffer) and two nodes for each stage it passes. The variance is averaged over the codes in use. `dtc_jitter_fs` is the rms of that edge noise from 10 kHz to 62.5 MHz, before the loop.

### 1.4 Loop

arlinq/model/noise.py takes the sources to the lane clock (CKV/2). The sources and their shaping are listed below. The loop is taken at the tracking gains of the logic and the loop gain that loop.loop_gain gives at the fine code, with 1.5 cycles of latency. The jitter is integrated from 10 kHz to 62.5 MHz. An unstable loop, such as one of inverted sign, is refused.

| Source | Input | Shaping |
|---|---|---|
| TDC quantisation | variance of the TDC reading over a residue spread evenly over the DTC step of the codes in use, from the measured thresholds and the calibrated LSB | white, through abs(H)^2 |
| DTC and reference | white variance and flicker of section 1.3 | through abs(H)^2 |
| DCO | S_phi of section 1.2 | through abs(1 - H)^2 |
| fine-bank MASH 1-1 | local fine step around the code of lock, 1/12 LSB^2 a reference cycle, shaped by (1 - 1/z)^2 and integrated by the DCO | through abs(1 - H)^2 |

## 2 Results

The figures of each corner are given below (run/h-noise/slow, tt and fast, with the tables of run/h-model/blocks-slow, -tt and -fast). All are estimates. The blocks bench of the sign-off run of commit 991dede printed the same figures at every corner.

| Figure | slow | tt | fast |
|---|---|---|---|
| band, fine code | 21, 79 | 18, 97 | 15, 150 |
| dco_pn_1mhz_dbc_hz | -105.8 | -106.4 | -106.9 |
| dco_pn_10mhz_dbc_hz | -127.3 | -127.9 | -128.4 |
| dco_noise_clamp_pct (share of the white DCO noise) | 3.6 | 4.0 | 4.3 |
| dtc_jitter_fs | 395 | 245 | 160 |
| jitter_tdc_ps | 0.330 | 0.241 | 0.197 |
| jitter_dtc_ps | 0.093 | 0.057 | 0.039 |
| jitter_dco_ps | 0.202 | 0.191 | 0.164 |
| jitter_dsm_ps | 0.198 | 0.206 | 0.248 |
| jitter_ps | 0.445 | 0.375 | 0.359 |

At slow every source lies inside its share of the jitter budget of the architecture (0.45, 0.30, 0.30 and 0.30 ps), and the total of 0.44 ps leaves a wide margin against 1.5 ps. The TDC residue gives 1.59 ps rms a sample against 1.58 ps for LSB / sqrt(12).

The DCO noise at slow is split by source below. The pair dominates. At 1 MHz its white part lies about 2 dB above its flicker, which the mean of its ISF converts to 1/f^3 noise. The clamps add about 4% of the white noise and 13% of the flicker, so R3-11's concern does not show in the noise at this first cut. Their amplitude-to-frequency conversion is part of the ISF, since each shift is read after the amplitude has settled.

| Source | L at 1 MHz (dBc/Hz) | L at 10 MHz (dBc/Hz) |
|---|---|---|
| pair | -107.9 | -129.7 |
| tail | -111.8 | -132.6 |
| coil | -117.8 | -137.8 |
| clamp | -117.6 | -141.3 |

The coil term agrees with the tank-only estimate (2kT / P) (f0 / 2Q df)^2 of about -118 dBc/Hz at 1 MHz for 0.81 V differential across 474 Ohm at slow. The white total lies about 10 dB above it, close to the noise factor that the pair-and-tail formula of Hajimiri and Lee, "Design Issues in CMOS Differential LC Oscillators" (IEEE Journal of Solid-State Circuits, 1999), gives for a 4.2 mA tail at this swing, although that formula puts more of it in the tail.

The ISF at slow has an rms of 1.01 rad/pC at TANKP and 0.97 rad/pC at the tail, with means of 0.24 and 0.17 rad/pC. The tail's ISF has a strong fundamental, because a kick there flows into whichever tank node is conducting. The swing at the bias points is 0.40 V a side. In the DTC at slow the entry node and the entry stage's MID carry most of the white jitter (273 and 220 fs of 391 fs), because the entry node is pulled down through two stacked devices. The FREF buffer gives 92 fs and the flicker 55 fs over the band.

### 2.1 Checks

Halving the kick charge to 2 fC at slow moved the sensitivities by 0.6% rms at the tank and 0.7% at the tail, so the kicks are linear (run/h-noise/slow-dev, a third transient). Across the two crossings read before the next kick, a shift still drifted by at most 0.6% of the largest shift. The production deck runs the two transients only.

### 2.2 CPU

The CPU time of each new deck is given below (user and system of ngspice, load average about 2 to 3.5 on 8 cores). The DTC decks were also run alone to split the total (run/h-noise/slow-dtc, tt-dtc and fast-dtc), and the ISF figure is the rest.

| Deck | slow (s) | tt (s) | fast (s) |
|---|---|---|---|
| dco_isf, two transients | about 237 | about 241 | about 263 |
| dtc_noise and its device deck | 29 | 28 | 27 |
| device deck of the DCO | about 2 | about 2 | about 2 |
| all | 269 | 272 | 292 |

The ISF deck costs about 2.7 ms a time point, and the kicks fill 19 of the 21 ns of each transient. Twenty kicks four periods apart would take about 170 s a corner, at a settling error near 1%.

## 3 Limits

The coarse-bank switches, the varactor bias resistors and the bias cell are left out of the DCO noise, and the tail segments are folded into XM5 at the tail voltage. The divider, the CKFB path, the TDC's own device noise and the reference source ahead of the FREF pin are left out of the jitter. The TDC residue at FCW 25.125 takes only eight values in a noiseless run, so its quantisation is a pattern rather than white noise. Taking it as white over the DTC step is the estimate that the device noise will make true. The phase noise at offsets above a few MHz assumes white device noise up to several times the CKV frequency.

## 4 Failures Met

1. A 1.6 ps time step changed the kick shifts by up to 12% against 0.8 ps (run/h-noise/try1 to try3), so the step stays at 0.8 ps. Loosening reltol to 1e-3 at 1.6 ps saved only 9% of the CPU.
2. The phase of a kick was first read from the period that spans the kick, which holds the kick's own shift. A synthetic table in the tests showed errors of 0.0016 of a period, and the period before the kick is now used.
3. PSP gives gm of about -6e-14 S for a device with no current, which the table check refused. The device deck now writes the magnitude.
4. Node names with brackets need quotes in the deck (v("xdut.chain[9]")) but appear without them in the wrdata header, which the first DTC read did not allow for.
