settle_phase: DTC and TDC transfer for the settling-run fit
* ==============================================================================
* settle_phase.cir : DTC and TDC transfer for the settling-run fit
* ==============================================================================

* The reference, the DTC codes and the STOP ramps are written by arlinq/fit.py.
* Drivers and loads are those of the settling run: the reference buffer, kit
* inverters on EK and EB fed the complement, a kit buffer on STOP, a kit buffer
* input standing for the counter on FREF_DLY, and the logic's input buffers on Q.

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

xek0  ek0  ek_n0  VDDD 0 sg13g2_inv_1
xek1  ek1  ek_n1  VDDD 0 sg13g2_inv_1
xek2  ek2  ek_n2  VDDD 0 sg13g2_inv_1
xek3  ek3  ek_n3  VDDD 0 sg13g2_inv_1
xek4  ek4  ek_n4  VDDD 0 sg13g2_inv_1
xek5  ek5  ek_n5  VDDD 0 sg13g2_inv_1
xek6  ek6  ek_n6  VDDD 0 sg13g2_inv_1
xek7  ek7  ek_n7  VDDD 0 sg13g2_inv_1
xek8  ek8  ek_n8  VDDD 0 sg13g2_inv_1
xek9  ek9  ek_n9  VDDD 0 sg13g2_inv_1
xek10 ek10 ek_n10 VDDD 0 sg13g2_inv_1
xek11 ek11 ek_n11 VDDD 0 sg13g2_inv_1
xek12 ek12 ek_n12 VDDD 0 sg13g2_inv_1
xek13 ek13 ek_n13 VDDD 0 sg13g2_inv_1
xek14 ek14 ek_n14 VDDD 0 sg13g2_inv_1
xek15 ek15 ek_n15 VDDD 0 sg13g2_inv_1
xek16 ek16 ek_n16 VDDD 0 sg13g2_inv_1
xek17 ek17 ek_n17 VDDD 0 sg13g2_inv_1
xek18 ek18 ek_n18 VDDD 0 sg13g2_inv_1
xek19 ek19 ek_n19 VDDD 0 sg13g2_inv_1
xek20 ek20 ek_n20 VDDD 0 sg13g2_inv_1
xek21 ek21 ek_n21 VDDD 0 sg13g2_inv_1
xek22 ek22 ek_n22 VDDD 0 sg13g2_inv_1
xek23 ek23 ek_n23 VDDD 0 sg13g2_inv_1
xek24 ek24 ek_n24 VDDD 0 sg13g2_inv_1
xek25 ek25 ek_n25 VDDD 0 sg13g2_inv_1
xek26 ek26 ek_n26 VDDD 0 sg13g2_inv_1
xek27 ek27 ek_n27 VDDD 0 sg13g2_inv_1
xek28 ek28 ek_n28 VDDD 0 sg13g2_inv_1
xek29 ek29 ek_n29 VDDD 0 sg13g2_inv_1
xek30 ek30 ek_n30 VDDD 0 sg13g2_inv_1
xek31 ek31 ek_n31 VDDD 0 sg13g2_inv_1
xek32 ek32 ek_n32 VDDD 0 sg13g2_inv_1
xek33 ek33 ek_n33 VDDD 0 sg13g2_inv_1
xek34 ek34 ek_n34 VDDD 0 sg13g2_inv_1
xek35 ek35 ek_n35 VDDD 0 sg13g2_inv_1
xek36 ek36 ek_n36 VDDD 0 sg13g2_inv_1
xek37 ek37 ek_n37 VDDD 0 sg13g2_inv_1
xek38 ek38 ek_n38 VDDD 0 sg13g2_inv_1
xek39 ek39 ek_n39 VDDD 0 sg13g2_inv_1
xeb0  eb0  eb_n0  VDDD 0 sg13g2_inv_1
xeb1  eb1  eb_n1  VDDD 0 sg13g2_inv_1
xeb2  eb2  eb_n2  VDDD 0 sg13g2_inv_1
xeb3  eb3  eb_n3  VDDD 0 sg13g2_inv_1
xeb4  eb4  eb_n4  VDDD 0 sg13g2_inv_1
xeb5  eb5  eb_n5  VDDD 0 sg13g2_inv_1
xeb6  eb6  eb_n6  VDDD 0 sg13g2_inv_1
xeb7  eb7  eb_n7  VDDD 0 sg13g2_inv_1
xeb8  eb8  eb_n8  VDDD 0 sg13g2_inv_1
xeb9  eb9  eb_n9  VDDD 0 sg13g2_inv_1
xeb10 eb10 eb_n10 VDDD 0 sg13g2_inv_1
xeb11 eb11 eb_n11 VDDD 0 sg13g2_inv_1
xeb12 eb12 eb_n12 VDDD 0 sg13g2_inv_1
xeb13 eb13 eb_n13 VDDD 0 sg13g2_inv_1
xeb14 eb14 eb_n14 VDDD 0 sg13g2_inv_1
xeb15 eb15 eb_n15 VDDD 0 sg13g2_inv_1
xeb16 eb16 eb_n16 VDDD 0 sg13g2_inv_1
xeb17 eb17 eb_n17 VDDD 0 sg13g2_inv_1
xeb18 eb18 eb_n18 VDDD 0 sg13g2_inv_1
xeb19 eb19 eb_n19 VDDD 0 sg13g2_inv_1
xeb20 eb20 eb_n20 VDDD 0 sg13g2_inv_1
xeb21 eb21 eb_n21 VDDD 0 sg13g2_inv_1
xeb22 eb22 eb_n22 VDDD 0 sg13g2_inv_1
xeb23 eb23 eb_n23 VDDD 0 sg13g2_inv_1
xeb24 eb24 eb_n24 VDDD 0 sg13g2_inv_1
xeb25 eb25 eb_n25 VDDD 0 sg13g2_inv_1
xeb26 eb26 eb_n26 VDDD 0 sg13g2_inv_1
xeb27 eb27 eb_n27 VDDD 0 sg13g2_inv_1
xeb28 eb28 eb_n28 VDDD 0 sg13g2_inv_1
xeb29 eb29 eb_n29 VDDD 0 sg13g2_inv_1
xeb30 eb30 eb_n30 VDDD 0 sg13g2_inv_1
xeb31 eb31 eb_n31 VDDD 0 sg13g2_inv_1
xeb32 eb32 eb_n32 VDDD 0 sg13g2_inv_1
xeb33 eb33 eb_n33 VDDD 0 sg13g2_inv_1
xeb34 eb34 eb_n34 VDDD 0 sg13g2_inv_1
xeb35 eb35 eb_n35 VDDD 0 sg13g2_inv_1
xeb36 eb36 eb_n36 VDDD 0 sg13g2_inv_1
xeb37 eb37 eb_n37 VDDD 0 sg13g2_inv_1
xeb38 eb38 eb_n38 VDDD 0 sg13g2_inv_1
xeb39 eb39 eb_n39 VDDD 0 sg13g2_inv_1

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

* trtol is that of the settling run, where XSPICE sets it. At the default of 7
* the DTC delay wanders by several picoseconds from edge to edge.
.options method=trap trtol=@TRTOL@

.control
set wr_singlescale
set wr_vecnames
save @SAVED@
tran @STEP@ @STOP_TIME@ 0 @MAX_STEP@ uic
wrdata phase.txt @SAVED@
.endc

.end
