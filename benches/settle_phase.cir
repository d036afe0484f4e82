settle_phase: DTC and TDC transfer for the settling-run fit
* ==============================================================================
* settle_phase.cir : DTC and TDC transfer for the settling-run fit
* ==============================================================================

* The reference, the DTC codes and the STOP ramps are written by arlinq/fit.py.
* Drivers and loads are those of the settling run: the reference buffer, kit
* buffers on EK and EB, a kit buffer on STOP, a kit buffer input standing for
* the counter on FREF_DLY, and the logic's input buffers on Q.

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

* The run starts from zero with both supplies ramped, as the settling run does,
* because the operating point of the DTC and TDC does not always converge.

vdd    VDD  0 pwl(0 0 @RAMP_START@ 0 @RAMP_END@ {vdd})
vddd   VDDD 0 pwl(0 0 @RAMP_START@ 0 @RAMP_END@ {vdd})

* ------------------------------------------------------------------------------
* Reference
* ------------------------------------------------------------------------------

vref   fref_source 0 @FREF_SOURCE@
rref   fref_source fref 50
xfref  FREFB fref VDDD 0 sg13g2_buf_4

* ------------------------------------------------------------------------------
* DTC codes
* ------------------------------------------------------------------------------

@CODE_SOURCES@

xek0  ek0  dtc_ek0  VDDD 0 sg13g2_buf_1
xek1  ek1  dtc_ek1  VDDD 0 sg13g2_buf_1
xek2  ek2  dtc_ek2  VDDD 0 sg13g2_buf_1
xek3  ek3  dtc_ek3  VDDD 0 sg13g2_buf_1
xek4  ek4  dtc_ek4  VDDD 0 sg13g2_buf_1
xek5  ek5  dtc_ek5  VDDD 0 sg13g2_buf_1
xek6  ek6  dtc_ek6  VDDD 0 sg13g2_buf_1
xek7  ek7  dtc_ek7  VDDD 0 sg13g2_buf_1
xek8  ek8  dtc_ek8  VDDD 0 sg13g2_buf_1
xek9  ek9  dtc_ek9  VDDD 0 sg13g2_buf_1
xek10 ek10 dtc_ek10 VDDD 0 sg13g2_buf_1
xek11 ek11 dtc_ek11 VDDD 0 sg13g2_buf_1
xek12 ek12 dtc_ek12 VDDD 0 sg13g2_buf_1
xek13 ek13 dtc_ek13 VDDD 0 sg13g2_buf_1
xek14 ek14 dtc_ek14 VDDD 0 sg13g2_buf_1
xek15 ek15 dtc_ek15 VDDD 0 sg13g2_buf_1
xek16 ek16 dtc_ek16 VDDD 0 sg13g2_buf_1
xek17 ek17 dtc_ek17 VDDD 0 sg13g2_buf_1
xek18 ek18 dtc_ek18 VDDD 0 sg13g2_buf_1
xek19 ek19 dtc_ek19 VDDD 0 sg13g2_buf_1
xek20 ek20 dtc_ek20 VDDD 0 sg13g2_buf_1
xek21 ek21 dtc_ek21 VDDD 0 sg13g2_buf_1
xek22 ek22 dtc_ek22 VDDD 0 sg13g2_buf_1
xek23 ek23 dtc_ek23 VDDD 0 sg13g2_buf_1
xek24 ek24 dtc_ek24 VDDD 0 sg13g2_buf_1
xek25 ek25 dtc_ek25 VDDD 0 sg13g2_buf_1
xek26 ek26 dtc_ek26 VDDD 0 sg13g2_buf_1
xek27 ek27 dtc_ek27 VDDD 0 sg13g2_buf_1
xek28 ek28 dtc_ek28 VDDD 0 sg13g2_buf_1
xek29 ek29 dtc_ek29 VDDD 0 sg13g2_buf_1
xek30 ek30 dtc_ek30 VDDD 0 sg13g2_buf_1
xek31 ek31 dtc_ek31 VDDD 0 sg13g2_buf_1
xek32 ek32 dtc_ek32 VDDD 0 sg13g2_buf_1
xek33 ek33 dtc_ek33 VDDD 0 sg13g2_buf_1
xek34 ek34 dtc_ek34 VDDD 0 sg13g2_buf_1
xek35 ek35 dtc_ek35 VDDD 0 sg13g2_buf_1
xek36 ek36 dtc_ek36 VDDD 0 sg13g2_buf_1
xek37 ek37 dtc_ek37 VDDD 0 sg13g2_buf_1
xek38 ek38 dtc_ek38 VDDD 0 sg13g2_buf_1
xek39 ek39 dtc_ek39 VDDD 0 sg13g2_buf_1
xeb0  eb0  dtc_eb0  VDDD 0 sg13g2_buf_1
xeb1  eb1  dtc_eb1  VDDD 0 sg13g2_buf_1
xeb2  eb2  dtc_eb2  VDDD 0 sg13g2_buf_1
xeb3  eb3  dtc_eb3  VDDD 0 sg13g2_buf_1
xeb4  eb4  dtc_eb4  VDDD 0 sg13g2_buf_1
xeb5  eb5  dtc_eb5  VDDD 0 sg13g2_buf_1
xeb6  eb6  dtc_eb6  VDDD 0 sg13g2_buf_1
xeb7  eb7  dtc_eb7  VDDD 0 sg13g2_buf_1
xeb8  eb8  dtc_eb8  VDDD 0 sg13g2_buf_1
xeb9  eb9  dtc_eb9  VDDD 0 sg13g2_buf_1
xeb10 eb10 dtc_eb10 VDDD 0 sg13g2_buf_1
xeb11 eb11 dtc_eb11 VDDD 0 sg13g2_buf_1
xeb12 eb12 dtc_eb12 VDDD 0 sg13g2_buf_1
xeb13 eb13 dtc_eb13 VDDD 0 sg13g2_buf_1
xeb14 eb14 dtc_eb14 VDDD 0 sg13g2_buf_1
xeb15 eb15 dtc_eb15 VDDD 0 sg13g2_buf_1
xeb16 eb16 dtc_eb16 VDDD 0 sg13g2_buf_1
xeb17 eb17 dtc_eb17 VDDD 0 sg13g2_buf_1
xeb18 eb18 dtc_eb18 VDDD 0 sg13g2_buf_1
xeb19 eb19 dtc_eb19 VDDD 0 sg13g2_buf_1
xeb20 eb20 dtc_eb20 VDDD 0 sg13g2_buf_1
xeb21 eb21 dtc_eb21 VDDD 0 sg13g2_buf_1
xeb22 eb22 dtc_eb22 VDDD 0 sg13g2_buf_1
xeb23 eb23 dtc_eb23 VDDD 0 sg13g2_buf_1
xeb24 eb24 dtc_eb24 VDDD 0 sg13g2_buf_1
xeb25 eb25 dtc_eb25 VDDD 0 sg13g2_buf_1
xeb26 eb26 dtc_eb26 VDDD 0 sg13g2_buf_1
xeb27 eb27 dtc_eb27 VDDD 0 sg13g2_buf_1
xeb28 eb28 dtc_eb28 VDDD 0 sg13g2_buf_1
xeb29 eb29 dtc_eb29 VDDD 0 sg13g2_buf_1
xeb30 eb30 dtc_eb30 VDDD 0 sg13g2_buf_1
xeb31 eb31 dtc_eb31 VDDD 0 sg13g2_buf_1
xeb32 eb32 dtc_eb32 VDDD 0 sg13g2_buf_1
xeb33 eb33 dtc_eb33 VDDD 0 sg13g2_buf_1
xeb34 eb34 dtc_eb34 VDDD 0 sg13g2_buf_1
xeb35 eb35 dtc_eb35 VDDD 0 sg13g2_buf_1
xeb36 eb36 dtc_eb36 VDDD 0 sg13g2_buf_1
xeb37 eb37 dtc_eb37 VDDD 0 sg13g2_buf_1
xeb38 eb38 dtc_eb38 VDDD 0 sg13g2_buf_1
xeb39 eb39 dtc_eb39 VDDD 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* DTC and TDC
* ------------------------------------------------------------------------------

xdtc   FREFB ek39 ek38 ek37 ek36 ek35 ek34 ek33 ek32 ek31 ek30 ek29 ek28 ek27 ek26 ek25 ek24
+      ek23 ek22 ek21 ek20 ek19 ek18 ek17 ek16 ek15 ek14 ek13 ek12 ek11 ek10 ek9 ek8 ek7 ek6 ek5 ek4
+      ek3 ek2 ek1 ek0 eb39 eb38 eb37 eb36 eb35 eb34 eb33 eb32 eb31 eb30 eb29 eb28 eb27 eb26 eb25 eb24
+      eb23 eb22 eb21 eb20 eb19 eb18 eb17 eb16 eb15 eb14 eb13 eb12 eb11 eb10 eb9 eb8 eb7 eb6 eb5 eb4
+      eb3 eb2 eb1 eb0 FREF_DLY VDD 0 dtc

vstop  stop_in 0 @STOP_SOURCE@
xstop  STOP stop_in VDDD 0 sg13g2_buf_8

xtdc   FREF_DLY STOP q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 VDD 0 tdc

* ------------------------------------------------------------------------------
* Counter load and logic input buffers
* ------------------------------------------------------------------------------

xldly  fref_dly_load FREF_DLY VDDD 0 sg13g2_buf_1
xlq0   tdc_pin0  q0  VDDD 0 sg13g2_buf_1
xlq1   tdc_pin1  q1  VDDD 0 sg13g2_buf_1
xlq2   tdc_pin2  q2  VDDD 0 sg13g2_buf_1
xlq3   tdc_pin3  q3  VDDD 0 sg13g2_buf_1
xlq4   tdc_pin4  q4  VDDD 0 sg13g2_buf_1
xlq5   tdc_pin5  q5  VDDD 0 sg13g2_buf_1
xlq6   tdc_pin6  q6  VDDD 0 sg13g2_buf_1
xlq7   tdc_pin7  q7  VDDD 0 sg13g2_buf_1
xlq8   tdc_pin8  q8  VDDD 0 sg13g2_buf_1
xlq9   tdc_pin9  q9  VDDD 0 sg13g2_buf_1
xlq10  tdc_pin10 q10 VDDD 0 sg13g2_buf_1
xlq11  tdc_pin11 q11 VDDD 0 sg13g2_buf_1
xlq12  tdc_pin12 q12 VDDD 0 sg13g2_buf_1
xlq13  tdc_pin13 q13 VDDD 0 sg13g2_buf_1
xlq14  tdc_pin14 q14 VDDD 0 sg13g2_buf_1
xlq15  tdc_pin15 q15 VDDD 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

* trtol is 1, as XSPICE sets it in the settling run. At the default of 7 the
* DTC delay wanders by several picoseconds from edge to edge.
.options method=trap trtol=1

.control
set wr_singlescale
set wr_vecnames
save @SAVED@
tran @STEP@ @STOP_TIME@ 0 @MAX_STEP@ uic
wrdata phase.txt @SAVED@
.endc

.end
