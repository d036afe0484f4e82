# ARLINQ

ARLINQ is a fractional-N all-digital PLL on IHP SG13G2 that supplies the shared
four-phase receive clock of a four-lane serial receiver. An LC DCO tuned over
6.1 to 6.4 GHz is divided by two into I and Q at 3.05 to 3.2 GHz, and six
CML-to-CMOS buffers deliver CK000, CK090, CK180 and CK270 to the lanes, the
feedback clock CKFB to the counter and the TDC, and a matched dummy on Q. The
loop locks to a 125 MHz reference through a DTC-assisted TDC. The DTC delays the
reference by round((1 - PHR_F) x G) codes, so that a 4-bit vernier TDC measures
only the residue, and a sign-sign LMS correlation of the phase error with PHR_F
tracks the DTC gain G.

```
FREF -+-> dtc ---- FREF_DLY --+--> tdc START           tdc Q[15:0] ---------------+
      |    ^ EK/EB[19:0]      +--> counter             COUNT[7:0] EARLY REF_OK ---+
      |    |                        ^ CKFB   CK_TDC --> tdc STOP                  |
      +-> logic clock (FREF inverted)                                             v
           |                                                        logic (125 MHz)
           +<----------------- DTC code, BAND[4:0], FINE[7:0] --------------------+
dco (+ coil) -- CKV --> div2 --I--> phase_buf: CK000 CK180 CKFB
                             --Q--> phase_buf: CK090 CK270 dummy
```

## 1 Results

Every block is a schematic cell of transistors with estimated wire loads, and no
layout has been drawn. The figures below come from one `signoff run
signoff/arlinq.toml` made by `.ci/run` in a clean clone of commit ae5bbf4, with
each run's folder under `build/signoff/arlinq/spec/` (not committed). Every
figure is from schematic transistors unless the table says otherwise.

Each block is characterised by one function in `arlinq/` that runs the block's
short decks in a folder of its own and returns its table, which it also writes
there. The blocks bench, the settling run and the ten-cycle run each call these
functions, so every bench measures a block the same way, and no bench reads
another's results. The decks only simulate and write their waveforms, and every
figure is computed from them in Python with known-answer tests in `tests/`. The
short characterisations are listed below.

| Function | Short decks | Table |
|---|---|---|
| `arlinq.dco.characterise` | one operating point a run: both ends of all 32 bands (blocks bench) or a band search at mid-scale FINE (loop runs), then five codes 16 either side of the preset, and an AC start-up run | band ends, preset band and code, fine slope at the preset, start-up gain, largest device voltage |
| `arlinq.dtc.characterise` | a warm edge at code 19, then every code from 19 down to 0, one a reference edge in one transient, with the loop's FREF buffer, code-pin drivers and FREF_DLY loads | delay of each of the 20 codes, line through them, range margin |
| `arlinq.tdc.characterise` | one conversion below and one above the span, with the line arrivals at every arbiter and the arbiters' own balance lag from probes, then eight spot conversions 0.25 LSB either side of the thresholds of levels 1, 6, 11 and 16 | 16 thresholds, LSB, offset, STOP driver delay; a spot that reads the wrong level fails the bench |
| `arlinq.counter.characterise` | tank at the loaded preset codes, div2, the CKFB buffer and the counter, with FREF_DLY placed at sixteen leads over one CKFB period, so that every Johnson state is visited | gate-delay table, skip boundary, EARLY aperture, detector slope, COUNT setup and hold |

The blocks bench (folder `blocks/CORNER`) takes the DCO bare and with the
divider load, the counter at the loaded preset, and the DTC, TDC and bias cell,
side by side. The figures below come from it.

| Figure | tt | slow | fast | Limit |
|---|---|---|---|---|
| Lowest band (GHz) | 5.625 | 5.482 | 5.755 | at most 6.1 |
| Highest band (GHz) | 6.964 | 6.865 | 7.028 | at least 6.4 |
| Least band overlap (%) | 49.4 | 41.5 | 55.6 | at least 30 |
| Largest DCO device voltage (V) | 1.23 | 1.17 | 1.28 | at most 1.5 |
| DCO start-up loop gain | 3.26 | 2.54 | 4.12 | at least 2.5 (design budget) |
| DCO start-up loop gain with the divider load | 3.10 | 2.43 | 3.90 | at least 2.5 (design budget) |
| Mean fine LSB (MHz) | 0.409 | 0.391 | 0.425 | 0.35 to 0.5 (design budget) |
| Fine slope at the preset, 16 codes either side (MHz) | 0.404 | 0.381 | 0.440 |  |
| DCO power (mW) | 5.55 | 5.28 | 6.23 | 8 (design budget) |
| DTC step (ps) | 34.6 | 48.6 | 24.6 | 9 to 30 (design budget) |
| DTC gain G at FCW 25.125 | 9.21 | 6.55 | 12.92 |  |
| DTC range margin (ps) | 293 | 546 | 115 | at least 0 |
| DTC INL over the 20 codes, largest (steps) | 0.056 | 0.051 | 0.060 |  |
| TDC LSB (ps) | 3.97 | 5.44 | 2.98 | at most 6 (design budget) |
| TDC span (DTC steps) | 1.84 | 1.79 | 1.93 | at least 1.2 |
| TDC offset (ps) | 85.6 | 118.2 | 65.1 |  |
| TDC spot conversions read right | 8 | 8 | 8 | every one |
| Counter stop-gate delay at the largest lead (ps) | 68.9 | 92.9 | 51.9 |  |
| Counter skip boundary (ps) | -16.2 | -14.7 | -15.7 |  |
| COUNT setup and hold, smaller, over the CKFB period (%) | 38.8 | 29.4 | 41.5 | at least 25 (project row) |
| Detector slope, smallest, outside 5 ps of the skip boundary | -1.30 | -0.50 | -0.80 | at least 0.9 (project row) |
| Detector slope, largest, outside 5 ps of the skip boundary | 0.99 | 0.99 | 1.00 | at most 1.1 (project row) |
| Bias current (uA) | 49.8 | 52.5 | 51.1 |  |

The TDC's START passes through a replica of the counter's stop gate, so the TDC
offset follows the gate delay over the corners. The DTC step misses its design
budget at slow (48 ps against 30 ps), so G is 6.6 there. G is the CKV/2 period
at FCW 25.125 (318.4 ps) over the DTC step. The DTC deck steps the code at every
FREF fall, as the logic does, and converts each code after a higher one, as the
loop walks down its codes. A code converted after a lower code comes 1.9 to 2.0
ps earlier at tt, which the loop meets once in eight cycles at FCW 25.125 after
the PHR_F wrap (note on DTC code history). The TDC short method reads the
thresholds within 0.14 LSB of a two-way transfer at tt.

The divider bench (folder `divider/CORNER_sample_N`, 30 fixed-seed mismatch
samples a corner) gives the worst lanes below.

| Figure | tt | slow | fast | Limit |
|---|---|---|---|---|
| Quadrature error (degrees) | 3.05 | 4.58 | 2.49 | at most 3 |
| Duty-cycle error (%) | 1.39 | 2.40 | 1.40 | at most 3 |
| Samples over the quadrature limit | 1 | 14 | 0 | 0 |
| div2 power, largest sample (mW) | 5.96 | 4.56 | 7.06 | 8 (design budget) |
| Power of one phase buffer, largest sample (mW) | 3.49 | 2.48 | 4.35 | 3 (design budget) |

The loop closes on transistors at every corner in the ten-cycle run. Those are
the three corners of the sign-off. At slow and cold (ss, 1.14 V, -40 °C) CKFB
does not reach the rails, the counter miscounts in every reference cycle, and
the loop fails (design review R4-15). The
settling run (folder `settle/CORNER`) holds only the DTC, the TDC and the kit
cells at the logic's pins as transistors and runs the logic by d_cosim. The DCO,
divider, CKFB buffer and counter are a behavioural model fitted at the corner
from the run's own block tables: the DCO with the divider load at the local fine
slope around its preset, and the counter's stop gate and EARLY flag as a
gate-delay table over sixteen FREF_DLY leads across one CKFB period, with its
skip boundary and aperture (note on the counter lead sweep). FREF_DLY carries
the counter's own front end as transistors (note on the settling run FREF_DLY
load). It starts in the tracking gear with a lead, with LOCK_CYCLES preset to
16, and ends 24 logic clocks after the logic declares lock. Its verdict needs
the last 32 cycles within 0.05 UI on both the logic's phase error and the edges,
no saturated TDC reading among them, the lock flag still set, and a start lead
of at least 0.1 UI. The cycle limit is the 3 start clocks, the slowest pull-in
of the rows' model from a 0.15 UI lead or lag on the run's own tables, and 40,
so an edge error may enter the window up to 8 cycles after the model's (note on
the settling run CPU time, section 3). Both loop runs print a line a reference
cycle while they run (cycle, phase error, fine code and G). The ten-cycle run (folder
`cycles/CORNER`) has every block as transistors and the logic by d_cosim, and
starts in lock with a phase error. Its DCO starts warm, with the slow bias nodes
moved by the jump that a cold pre-run showed (note on the warm start of the
DCO), and the step is limited to 2 ps after every logic clock, when the fine
varactors switch (note on the ten-cycle run at the fast corner). Its verdict
needs the counts right at the recorded PHR_F, a start at least 0.1 UI from lock,
five judged corrections of the right sign, an in-loop fine gain within 20 % of
the fitted LSB and edge errors within one TDC LSB of the loop model (note on the
ten-cycle run verdict). Its power is the mean supply power over the last eight
reference cycles.

The figures below come from the same sign-off run (folders `settle/CORNER` and
`cycles/CORNER`). The loop runs now fit the DCO at the local slope over 16 codes
either side of the preset, so the ten-cycle run's in-loop fine gain is held to
that slope, where it was held to the chord of half the bank before.

| Figure | tt | slow | fast | Limit |
|---|---|---|---|---|
| Settling run: locked | 1 | 1 | 1 | 1 |
| Settling run: start lead, measured (UI) | 0.175 | 0.161 | 0.135 | at least 0.1 |
| Settling run: lock time (ns) | 168 | 160 | 280 |  |
| Settling run: model pull-in (cycles) | 18 | 20 | 29 |  |
| Settling run: running logic clocks | 56 | 60 | 69 |  |
| Settling run: cycle limit (logic clocks) | 61 | 63 | 72 |  |
| Settling run: final edge error (UI) | 0.015 | 0.011 | 0.017 | within 0.05 |
| Settling run: agreement with the model (%) | 4.6 | 16.4 | 12.7 | at most 20 |
| Settling run: agreement floor, one TDC LSB (%) | 7.1 | 10.6 | 6.9 |  |
| Settling run: skip boundary of the stop gate (ps) | -16.2 | -14.7 | -15.7 |  |
| Settling run: EARLY aperture (ps) | -11.5 | -6.1 | -12.8 |  |
| Settling run: fine slope at the preset (MHz) | 0.416 | 0.398 | 0.429 |  |
| Settling run: spur implied by its in-lock pattern (dBc) | -65.3 | -52.7 | -60.7 |  |
| Settling run: same estimate on the matched model (dBc) | -65.6 | -51.5 | -67.6 |  |
| Settling run: spur agreement (dB) | 0.36 | -1.16 | 6.92 | within 3 (project row) |
| Ten-cycle run: locked | 1 | 1 | 1 | 1 |
| Ten-cycle run: count errors | 0 | 0 | 0 | 0 |
| Ten-cycle run: start error (UI) | 0.139 | 0.142 | 0.133 | at least 0.1 |
| Ten-cycle run: corrections judged | 10 | 10 | 9 | at least 5 |
| Ten-cycle run: in-loop fine gain over the fitted slope | 0.91 | 0.89 | 0.93 | 0.8 to 1.2 |
| Ten-cycle run: DCO frequency offset (MHz) | 0.38 | 0.47 | 1.28 | within 2 |
| Ten-cycle run: edge error against the loop model (UI) | 0.0094 | 0.0026 | -0.0025 | within one TDC LSB |
| Ten-cycle run: supply power (mW) | 33.6 | 25.4 | 40.7 | at most 90 at tt |
| Ten-cycle run: agreement with the rows' model (%) | 39.7 | 7.4 | 91.3 |  |
| Ten-cycle run: agreement floor, one TDC LSB (%) | 9.0 | 12.0 | 7.0 |  |

The settling bench then builds the rows' model from its own tables, through the
same intake as the blocks bench (`arlinq.model.analog.parameters_from_blocks`),
and runs it from the run's own start. The DCO table of a loop run holds a band
search and the five fine runs of the preset band, so the model keeps to that
band and follows the chord through the runs beyond them, as the behavioural DCO
follows one line. The bench prints `agreement_pct`, the largest difference of
the two phase trajectories up to 16 cycles past the first cycle of the final
in-window run, each less its mean over the last 32 cycles, in percent of the
run's first phase error, beside the floor of one TDC LSB. The model takes the
same gate-delay table as the run's behavioural counter, with its skip boundary,
and both place the lock lead on the highest rising crossing of lead plus gate
delay (notes on the loop model's stop-gate table and on the settling run lock
lead), so the detector's reversed slope next to the skip boundary is in both.
The run locked at every corner. The logic ran 56, 60 and 69 clocks at tt, slow
and fast, of the 58, 60 and 69 that the cycle limit leaves after the 3 start
clocks, so at slow and fast the limit ended the run, with the verdict's 32
in-window cycles met. At fast the logic's error swung between -0.11 and +0.06
UI for about 30 cycles before it drifted into the window, the reversed slope of
the stop gate next to its boundary (row detector_slope_min). The agreement meets
the 20 % at every corner (4.6, 16.4 and 12.7 %).

The run also prints the spur that its own in-lock pattern implies: a tone at
15.625 MHz with two harmonics and a line, fitted to the last 32 in-window cycles
of the logic's phase error, times the open-loop gain at the run's own gain,
beside the same estimate on the model run matched to its start (note on the
settling run spur from its own phase-error pattern). The two agree within 0.36
dB at tt and 1.16 dB at slow. At fast the run's window still drifts by about 25
mUI with the hunting, and the pattern reads 6.9 dB above the model (row
spur_agreement, pending with the stop gate).

The ten-cycle run builds the same model from its own tables and prints
`cycles_agreement_pct`, the largest difference over its ten judged cycles in
percent of its first error, with the model's start matched to that error (note
on the ten-cycle run agreement with the rows' model). No row reads it. It reads
4.1 % at slow but 41.6 % at tt and 90.8 % at fast. At tt, in a run on the same
placement outside CI, the model's DCO at the preset lay 1.04 MHz below the
target, from the fit's fine runs made 1 to 3 ns after the tank starts, while the
ten-cycle deck starts warm and its DCO ran above the target, so the two drift
apart by a few mUI a cycle. Slow and fast were not analysed. This stays open
(pending row cycles-agreement).

The behavioural closed loop (RTL logic with behavioural blocks at typical,
`vvp -n build/logic/arlinq_loop_tb.vvp`) passes its 12 cases. It locks from a
0.15 UI lead in 0.63 us, and from G started 30 % high or low with a lead or lag
of up to 0.45 UI in 9.6 to 12.9 us with G within 1.2 %. At FCW 25.0025 with a
10 % drift of the DTC step, G stays within 1.07 %. A run in which no case ran
fails, and the project row loop_cases holds the count of 12.

The sampled loop model (`arlinq/model`) steps the loop once a reference cycle.
Its logic part is a cycle-exact copy of `rtl/arlinq_loop.sv`, compared with the
RTL register by register in Icarus on eleven cases (`tests/test_model_logic.py`).
Its analog part takes the band table and the five fine runs 16 codes either
side of the preset, the delay of every DTC code, the threshold of every TDC
level, and the counter's gate-delay table over its lead sweep, divider delay,
skip boundary and EARLY aperture from the block tables of the same corner, so the DTC
INL and the local fine slope are in. The TDC gain and DCO gain calibrations are not in the logic
yet, so their results are set from the measured TDC LSB and the fine LSB of the
preset band, in the word widths of the logic's ports. Bandwidth and peaking come
from the closed-loop transfer of the sampled type-II loop (tracking gear, 1.5
cycles of latency) at the loop gain left at the fine code of lock. The spur is
that of the CKFB phase at FCW 25.125 over 8192 cycles of a noiseless run in lock
with the modulator's dither, after 4096 cycles to settle, with the schematic
DTC's transfer. Lock time and G error start from the preset band at mid-scale
fine code with G 30 % high and low, and give the worse. The blocks bench prints
these figures. The table below gives them from the same sign-off run (folders
`blocks/CORNER`). Against the run of commit 991dede the loop gain at tt rose
from 0.905 to 0.969 and the bandwidth from 1.73 to 1.84 MHz, because the fine
gain now rests on the local slope at the preset in place of the chord of half
the bank. The DCO-gain calibration that would set it in the logic is not built
yet.

| Figure (model) | tt | slow | fast | Limit |
|---|---|---|---|---|
| Bandwidth (MHz) | 1.69 | 1.50 | 1.88 | 1.6 to 2.4 at tt, 1.2 to 3.6 |
| Peaking (dB) | 1.08 | 1.19 | 0.98 | at most 2 |
| Loop gain over nominal | 0.881 | 0.773 | 0.990 |  |
| Detector slope at the lock lead | 0.909 | 0.809 | 0.957 |  |
| Spur at 15.6 MHz, lane clock (dBc) | -69.5 | -48.7 | -58.3 | at most -40 |
| Spur at 15.6 MHz, DCO (dBc) | -63.5 | -42.6 | -52.3 |  |
| Lock time at FCW 25.125 (us) | 7.21 | 4.36 | 6.63 | at most 15 |
| G error at lock at FCW 25.125 (%) | 1.45 | 1.28 | 0.94 | at most 2 |
| Worst G error at lock, FCW_F 0.05 to 0.45 (%) | no lock | 4.38 | no lock | at most 2 (project row) |

Within 1/32 of an integer FCW the loop as built misses the lock row. G then
moves only at each PHR_F wrap and the gear waits for 32 reversals of those
updates, so from G 30 % off the loop does not lock within 15 us, and nearest
the integer it does not even from an exact G.

The model now takes the stop gate's delay table with its skip boundary, so the
detector's gain at the lock lead is the slope of lead plus gate delay there
(0.909, 0.809 and 0.957 at tt, slow and fast), and the loop gain, bandwidth and
peaking follow it (note on the loop model's stop-gate table). With that table
FCW 25.25 started with G 30 % low does not lock at tt and fast and locks with G
4.38 % off at slow, so the worst G error over the range reads no lock at tt and
fast. The blocks tables of the sign-off run of commit 84f279a, run through the
model outside CI with the gate held at the delay of its largest lead, give at
most 1.56 %, so the miss comes from the stop gate's reversed slope next to
its boundary, and the row stays pending with detector_slope_min.

ngspice has no periodic noise analysis and its devices are silent in transient,
so the phase noise and the jitter are estimates from simulated sensitivities and
device noise (note on DCO phase noise and loop jitter). The DCO's impulse
sensitivity comes from 24 charge kicks of 4 fC into the tank and the tail in one
transient at the codes of lock, and the noise of the cross-coupled pair, the
clamps, the tail and the coil loss from .noise at 32 bias points of the cycle.
The DTC and reference path jitter comes from the kT/C and driver noise of each
switching node over its ramp at the largest code in use. TDC quantisation comes
from the measured thresholds. The sources reach the lane clock through the
closed loop (detector side) or its complement (DCO and fine-bank modulator), and
the jitter is integrated from 10 kHz to 62.5 MHz at FCW 25.125. The table below
gives the estimates from the same sign-off run (folders
`blocks/CORNER/noise`). The coarse-bank switches, the varactor bias resistors, the bias cell,
the divider and CKFB path, the TDC's own devices and the reference source ahead
of the FREF pin are not in the estimate yet.

| Figure (estimate, model) | tt | slow | fast | Limit |
|---|---|---|---|---|
| Integrated jitter, lane clock (ps rms) | 0.374 | 0.437 | 0.344 | at most 1.5 at slow |
| TDC quantisation share (ps) | 0.228 | 0.301 | 0.182 | 0.45 (design budget) |
| DTC and reference share (ps) | 0.059 | 0.091 | 0.039 | 0.30 (design budget) |
| DCO device share (ps) | 0.196 | 0.227 | 0.171 | 0.30 (design budget) |
| Fine-bank modulator share (ps) | 0.214 | 0.201 | 0.233 | 0.30 (design budget) |
| DCO phase noise at 1 MHz (dBc/Hz) | -106.3 | -105.7 | -106.9 |  |
| DCO phase noise at 10 MHz (dBc/Hz) | -127.9 | -127.2 | -128.4 |  |
| Clamp share of the white DCO noise (%) | 4.1 | 3.8 | 4.3 |  |

The phase noise of the lane clock by source at slow is plotted in
`doc/plots/phase_noise.png`, which `doc/plots/phase_noise.py` made from the
noise tables of that corner (`PYTHONPATH=. .venv/bin/python
doc/plots/phase_noise.py FOLDER slow --label TEXT`).

The lock transient at tt (phase error, G error and fine code from both G starts)
is plotted in `doc/plots/lock_transient.png`, which `doc/plots/lock_transient.py`
made from the model on the block tables at tt of the sign-off run of commit
511f674 (`PYTHONPATH=. .venv/bin/python doc/plots/lock_transient.py FOLDER
--label TEXT`).

The G update sums the correlation of the phase error's sign with that of
(0.5 - PHR_F) over four cycles, and the gear shifts after 32 reversals of these
block updates. With a single-cycle update the model declared lock at FCW_F 0.25
to 0.45 with G up to 10.7 % off, because the update followed the PHR_F pattern
while the phase error kept one sign during pull-in, and its reversals shifted the
gear early (note on the G error at lock).

The full sweeps run outside CI, by `make sweeps CORNER=tt|slow|fast`, each
beside its block's short characterisation in the same folder (`run/sweeps/CORNER`,
not committed), and print their difference from it. The DCO sweep runs every
fine code of the preset band and fits the slope over the same codes 16 either
side of the preset. The DTC sweep converts all 40 codes in rising order, so each
code follows a lower one, where the short deck converts each after a higher one.
The TDC sweep is the two-way transfer over the span with the short deck's drivers
and loads. The counter sweep is the 3.5 GHz deck with its own bench clock, whose
stop-gate delay is taken at another lead and clock than the clock-path table's.
The sweep at tt ran at commit a5c94ea and those at slow and fast at commit
7203646, which changes no deck or figure of the short characterisations. The
figures are listed below, failures too.

| Difference from the short characterisation | tt | slow | fast | Limit (3 % rule) |
|---|---|---|---|---|
| DCO fine slope at the preset (%) | -0.06 | -0.29 | 0.22 | 0.6 (3 % of the 20 % fine-gain window) |
| DTC delay, largest over the codes both convert (ps) | 2.15 | 2.73 | 1.70 | 0.5 |
| TDC threshold, largest (LSB) | 0.142 | 0.145 | 0.157 | 0.25 |
| Counter stop-gate delay, bench clock less clock path (ps) | 24.2 | 38.8 | 15.7 | |
| Sweep CPU time, every block side by side (CPU min) | 46.3 | 40.2 | 46.5 | |

The DTC difference misses the 0.5 ps of the 3 % rule at every corner because
the sweep converts every code after a lower one, which the note on DTC code
history measured at 1.9 to 2.0 ps at tt. The short deck keeps the order of the
loop's walk down the codes, and the one conversion in eight that follows the
PHR_F wrap stays in the pending list (row dtc-history). The counter's two decks
measure different cases, and their difference is printed for the record only.

At slow and fast the sweeps also run the settling run at both ends of the FCW
range, by `make sweeps CORNER=slow BLOCK=settle-ends` and `CORNER=fast` (folders
`run/sweeps/CORNER/settle/fcw-FCW`, not committed), at commit fd5ef4a. The two
FCWs of a corner ran side by side, and all four at once. The figures are listed
below, failures too.

| Settling run at the FCW ends | slow 24.41 | slow 25.59 | fast 24.41 | fast 25.59 |
|---|---|---|---|---|
| Locked | 1 | 1 | 1 | 1 |
| Band, fine preset | 21, 110 | 27, 185 | 16, 102 | 24, 122 |
| G | 6.78 | 6.46 | 13.37 | 12.75 |
| Start lead (UI) | 0.159 | 0.155 | 0.136 | 0.144 |
| Lock time (ns) | 144 | 144 | 224 | 184 |
| Model pull-in (cycles) | 16 | 14 | 22 | 19 |
| Cycle limit (logic clocks) | 59 | 57 | 65 | 62 |
| Agreement with the rows' model (%) | 9.2 | 11.2 | 23.5 | 15.7 |
| Agreement floor, one TDC LSB (%) | 10.4 | 11.2 | 6.7 | 6.6 |
| CPU (min) | 29.1 | 28.8 | 36.1 | 34.4 |

The run locks at every end, and at slow and FCW 25.59 its clock-path fit now
measures after the phase buffers have settled (note on the clock path measured
before the buffers settle). At fast and FCW 24.41 the agreement reads 23.5 %,
over the 20 % that the agreement row holds at FCW 25.125. That run took 62 of
its 65 logic clocks. Its lock lead is 34.8 ps and its start lead 0.136 UI
(44.6 ps), so it started with the watched CKFB rise about 10 ps before FREF_DLY,
just inside the skip boundary, where the transistor stop gate's delay rises
steeply and the model's stays constant (pending row settle-detector-gain). At slow and FCW 25.59 the
counter's lead sweep slipped CKR to the next CK fall in one test and missed it in
another (pending row counter-count-late).

Every row not met yet is listed in `signoff/pending` with its reason. Every
bench prints its CPU time as `cpu_seconds`. The divider deck writes the CPU time
of its own ngspice process through `arlinq.cpu`, which its last control line
runs, and its post script prints it. CI starts every run of the sign-off at
once at the lowest priority, and the settling and ten-cycle runs take back the
normal one, so they keep a core each while the divider samples and the block
decks fill the rest. The divider samples and the behavioural loop then wait for
about 50 minutes, past the 30-minute time-out of a deck run, so the sign-off
configuration triples every time-out. The table below gives the CPU time a
corner of each bench in the sign-off run of commit ae5bbf4, against the budgets of
the architecture, which hold under the load of a whole sign-off run.

| Bench | tt | slow | fast | Budget a corner |
|---|---|---|---|---|
| blocks, short characterisation, noise decks and model (CPU min) | 14.0 | 13.5 | 14.3 | 25 (blocks) plus 10 (noise) |
| divider, 30 samples (CPU min) | 19.2 | 18.1 | 19.3 | 15 |
| divider, one sample (CPU s) | 37 to 43 | 35 to 37 | 38 to 39 | 30 |
| settle (CPU min) | 25.0 | 24.5 | 30.0 | 45 |
| settle, fit in three threads (CPU min) | 10.6 | 10.3 | 10.9 | |
| settle, loop (CPU s a reference cycle) | 14.3 | 13.3 | 15.8 | |
| cycles (CPU min) | 38.1 | 35.6 | 37.7 | 50 |
| cycles, fit in three threads (CPU min) | 10.6 | 10.3 | 10.8 | |
| cycles, loop (CPU s a reference cycle) | 153 | 146 | 152 | |

Every bench but the divider keeps to its budget at every corner. The DTC of 20
stages halved the settling run's CPU time a reference cycle (24.7 to 14.3 at tt
in the run of commit abaeca3 and this one) and cut the ten-cycle run from 51.0,
46.5 and 50.8 CPU minutes to 38.1, 35.6 and 37.7. The settling run's fit and
the ten-cycle run's fit each fell by about 3 CPU minutes. A divider sample takes
35 to 43 CPU seconds against 30, and its window step cannot be coarsened within
the 3 % rule (note on the divider window step), so it stays in
`signoff/pending`. The sign-off run took 40.2 minutes of wall time on 8 cores
(stages: set-up 2 s, build 19 s, tests 78 s, sign-off 2312 s), within the cap of
80 minutes.

## 2 Use

The main job closes the loop at the typical corner on transistors (the settling
run and the ten-cycle run), and the tests check the measurement code and the
loop logic.

| Command | What it does |
|---|---|
| `make loop` | settling and ten-cycle runs at the typical corner (or `CORNER=slow`), each printing a line a reference cycle |
| `make test` | pytest of the measurement code and the behavioural loop testbench |
| `make sweeps CORNER=tt` | full sweeps of the DCO, DTC, TDC and counter at one corner, each with its difference from the short characterisation, and at slow and fast the settling run at FCW 24.41 and 25.59 (outside CI); `BLOCK=settle-ends` runs one part |
| `.ci/run` | installs what it needs, builds, tests and runs `signoff run` on every configuration |

The project needs the `signoff` command, which judges every row of the
specification at every corner. Only a last line of `SIGNOFF PASS` is signed off.
Rows not met yet, and parts not built yet, are listed in `signoff/pending`.

## 3 Layout of the Sources

The sources are arranged as shown below.

| Folder | Contents |
|---|---|
| `xschem/` | one xschem cell a block, netlisted into `build/cells/` by the Makefile |
| `spice/` | the loop composed from the cells |
| `benches/` | ngspice bench decks, and the divider deck's step pacer in Verilog-A, compiled into `build/osdi/` by the Makefile with OpenVAF |
| `arlinq/` | bench commands and measurement code (Python) |
| `arlinq/model/` | sampled loop model: logic part, analog part, loop transfer, spur and rows |
| `rtl/` | loop logic (SystemVerilog) |
| `tests/` | pytest tests, with their inputs in `tests/cases/` |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `doc/` | design review, design notes, and plots with the scripts that make them |
