cycles: ten reference cycles of the ARLINQ loop, every block as transistors
* ==============================================================================
* cycles.cir : ten-cycle loop run with co-simulated logic
* ==============================================================================

* The composition of spice/arlinq.spice runs around the loop logic under
* d_cosim. arlinq/cycles.py fills in the fields between at signs, and runs the deck
* first for a few nanoseconds to place the reference against the CKFB edges.

.include "$ROOT/spice/arlinq.spice"

* ------------------------------------------------------------------------------
* Supplies, reference and reset
* ------------------------------------------------------------------------------
* vdda feeds the analog blocks alone, and VDDD the kit buffers at the logic's
* pins and the clock inverter. ngspice reads a node that lies past about the
* hundredth node of a subcircuit call as a parameter of the same name, so the
* analog supply must not be called VDD on the arlinq call.

vdd    vdda 0 {vdd}
vddd   VDDD 0 {vdd}

vref   fref_source 0 @FREF_SOURCE@
rref   fref_source fref 50

vrst   rst_n  0 pwl(0 0 @RESET_TIME@ 0 @RESET_END@ {vdd})
ven    enable 0 {vdd}

* ------------------------------------------------------------------------------
* Loop
* ------------------------------------------------------------------------------

xarlinq fref rst_n enable enable enable band4 band3 band2 band1 band0 fine7 fine6 fine5 fine4
+       fine3 fine2 fine1 fine0 ek19 ek18 ek17 ek16 ek15 ek14 ek13 ek12 ek11 ek10 ek9 ek8
+       ek7 ek6 ek5 ek4 ek3 ek2 ek1 ek0 eb19 eb18 eb17 eb16 eb15 eb14 eb13 eb12 eb11 eb10 eb9
+       eb8 eb7 eb6 eb5 eb4 eb3 eb2 eb1 eb0 q15 q14 q13 q12 q11
+       q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 count7 count6 count5 count4 count3 count2 count1
+       count0 early ref_ok ck000 ck090 ck180 ck270 vdda VDDD 0 arlinq

* Each lane drives four sampler clock inputs and 100 fF of estimated wire.
xs000a ck000 vdda 0 sampler_load
xs000b ck000 vdda 0 sampler_load
xs000c ck000 vdda 0 sampler_load
xs000d ck000 vdda 0 sampler_load
xw000  ck000 0 cparasitic C=100f
xs090a ck090 vdda 0 sampler_load
xs090b ck090 vdda 0 sampler_load
xs090c ck090 vdda 0 sampler_load
xs090d ck090 vdda 0 sampler_load
xw090  ck090 0 cparasitic C=100f
xs180a ck180 vdda 0 sampler_load
xs180b ck180 vdda 0 sampler_load
xs180c ck180 vdda 0 sampler_load
xs180d ck180 vdda 0 sampler_load
xw180  ck180 0 cparasitic C=100f
xs270a ck270 vdda 0 sampler_load
xs270b ck270 vdda 0 sampler_load
xs270c ck270 vdda 0 sampler_load
xs270d ck270 vdda 0 sampler_load
xw270  ck270 0 cparasitic C=100f

* ------------------------------------------------------------------------------
* Logic
* ------------------------------------------------------------------------------
* The logic clocks on the FREF falling edge, through a kit inverter.

xclk   clk fref VDDD 0 sg13g2_inv_1

ain    [clk rst_n q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 count7 count6 count5
+      count4 count3 count2 count1 count0 early ref_ok]
+      [d_clk d_rst_n d_q15 d_q14 d_q13 d_q12 d_q11 d_q10 d_q9 d_q8 d_q7 d_q6 d_q5 d_q4 d_q3
+      d_q2 d_q1 d_q0 d_count7 d_count6 d_count5 d_count4 d_count3 d_count2 d_count1 d_count0
+      d_early d_ref_ok] logic_in

alogic [d_clk d_rst_n d_q15 d_q14 d_q13 d_q12 d_q11 d_q10 d_q9 d_q8 d_q7 d_q6 d_q5 d_q4 d_q3
+      d_q2 d_q1 d_q0 d_count7 d_count6 d_count5 d_count4 d_count3 d_count2 d_count1 d_count0
+      d_early d_ref_ok]
+      [d_ek19 d_ek18 d_ek17 d_ek16 d_ek15 d_ek14 d_ek13 d_ek12 d_ek11 d_ek10 d_ek9 d_ek8
+      d_ek7 d_ek6 d_ek5 d_ek4 d_ek3 d_ek2 d_ek1 d_ek0 d_eb19 d_eb18 d_eb17 d_eb16 d_eb15
+      d_eb14 d_eb13 d_eb12 d_eb11 d_eb10 d_eb9 d_eb8 d_eb7 d_eb6 d_eb5 d_eb4 d_eb3 d_eb2
+      d_eb1 d_eb0 d_band4 d_band3 d_band2 d_band1 d_band0 d_fine7 d_fine6
+      d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0 d_lock d_tracking d_saturated
+      d_running] loop_logic

aout   [d_ek19 d_ek18 d_ek17 d_ek16 d_ek15 d_ek14 d_ek13 d_ek12 d_ek11 d_ek10 d_ek9 d_ek8
+      d_ek7 d_ek6 d_ek5 d_ek4 d_ek3 d_ek2 d_ek1 d_ek0 d_eb19 d_eb18 d_eb17 d_eb16 d_eb15
+      d_eb14 d_eb13 d_eb12 d_eb11 d_eb10 d_eb9 d_eb8 d_eb7 d_eb6 d_eb5 d_eb4 d_eb3 d_eb2
+      d_eb1 d_eb0 d_band4 d_band3 d_band2 d_band1 d_band0 d_fine7 d_fine6
+      d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0]
+      [l_ek19 l_ek18 l_ek17 l_ek16 l_ek15 l_ek14 l_ek13 l_ek12 l_ek11 l_ek10 l_ek9 l_ek8
+      l_ek7 l_ek6 l_ek5 l_ek4 l_ek3 l_ek2 l_ek1 l_ek0 l_eb19 l_eb18 l_eb17 l_eb16 l_eb15
+      l_eb14 l_eb13 l_eb12 l_eb11 l_eb10 l_eb9 l_eb8 l_eb7 l_eb6 l_eb5 l_eb4 l_eb3 l_eb2
+      l_eb1 l_eb0 l_band4 l_band3 l_band2 l_band1 l_band0 l_fine7 l_fine6
+      l_fine5 l_fine4 l_fine3 l_fine2 l_fine1 l_fine0] logic_out

* The logic's output cells, seen through their own resistance.
rek19   l_ek19   ek19   {rlogic}
rek18   l_ek18   ek18   {rlogic}
rek17   l_ek17   ek17   {rlogic}
rek16   l_ek16   ek16   {rlogic}
rek15   l_ek15   ek15   {rlogic}
rek14   l_ek14   ek14   {rlogic}
rek13   l_ek13   ek13   {rlogic}
rek12   l_ek12   ek12   {rlogic}
rek11   l_ek11   ek11   {rlogic}
rek10   l_ek10   ek10   {rlogic}
rek9    l_ek9    ek9    {rlogic}
rek8    l_ek8    ek8    {rlogic}
rek7    l_ek7    ek7    {rlogic}
rek6    l_ek6    ek6    {rlogic}
rek5    l_ek5    ek5    {rlogic}
rek4    l_ek4    ek4    {rlogic}
rek3    l_ek3    ek3    {rlogic}
rek2    l_ek2    ek2    {rlogic}
rek1    l_ek1    ek1    {rlogic}
rek0    l_ek0    ek0    {rlogic}
reb19   l_eb19   eb19   {rlogic}
reb18   l_eb18   eb18   {rlogic}
reb17   l_eb17   eb17   {rlogic}
reb16   l_eb16   eb16   {rlogic}
reb15   l_eb15   eb15   {rlogic}
reb14   l_eb14   eb14   {rlogic}
reb13   l_eb13   eb13   {rlogic}
reb12   l_eb12   eb12   {rlogic}
reb11   l_eb11   eb11   {rlogic}
reb10   l_eb10   eb10   {rlogic}
reb9    l_eb9    eb9    {rlogic}
reb8    l_eb8    eb8    {rlogic}
reb7    l_eb7    eb7    {rlogic}
reb6    l_eb6    eb6    {rlogic}
reb5    l_eb5    eb5    {rlogic}
reb4    l_eb4    eb4    {rlogic}
reb3    l_eb3    eb3    {rlogic}
reb2    l_eb2    eb2    {rlogic}
reb1    l_eb1    eb1    {rlogic}
reb0    l_eb0    eb0    {rlogic}
rband4  l_band4  band4  {rlogic}
rband3  l_band3  band3  {rlogic}
rband2  l_band2  band2  {rlogic}
rband1  l_band1  band1  {rlogic}
rband0  l_band0  band0  {rlogic}
rfine7  l_fine7  fine7  {rlogic}
rfine6  l_fine6  fine6  {rlogic}
rfine5  l_fine5  fine5  {rlogic}
rfine4  l_fine4  fine4  {rlogic}
rfine3  l_fine3  fine3  {rlogic}
rfine2  l_fine2  fine2  {rlogic}
rfine1  l_fine1  fine1  {rlogic}
rfine0  l_fine0  fine0  {rlogic}

* Bridges default to 1 ns delays, so every delay and edge is set here.
.param rlogic = 2k
.model logic_in   adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model logic_out  dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=@EDGE@ t_fall=@EDGE@
.model loop_logic d_cosim simulation="ivlng" sim_args=["@VVP@"] delay=1p

* ------------------------------------------------------------------------------
* Start and run
* ------------------------------------------------------------------------------
* The tank starts near a zero crossing with the coil current of its steady
* swing: a differential offset of swing/Q drives that current through the
* coil's series loss at the operating point. The logic's outputs read zero
* at the operating point, so the inputs of its output cells are held at the
* preset codes and DTC code 0 there, which the first clock after reset loads.

* Newton does not find the operating point from scratch, because the phase
* buffers self-bias at mid-rail and leave the sampler latches and the counter
* near metastable points. A first run solves it with a 1 GOhm shunt on every
* node, and its node voltages come back here as .nodeset for the real one.

.ic @START@
@NODESET@
.options method=trap @OPTIONS@

* The fine varactors carry the kit's RF model, whose non-quasi-static charge
* states relax far faster than the 5 ps step of the run. After a FINE line
* switches, the trapezoidal rule leaves them ringing from point to point; their
* charges lie below chgtol, so the truncation error test does not see it, and at
* fast the ringing stopped the run on FINEA[0] (note on the ten-cycle run at the
* fast corner). The pacer device (clock_pacer.osdi, built by make) therefore
* limits the step to @PACE_STEP@ during the start-up and for @PACE_WIDTH@ after every logic
* clock, when the FINE lines switch.

npacer pace pacer
.model pacer clock_pacer @PACER@

* ngspice lowers trtol to 1 for the whole circuit when it holds XSPICE devices,
* which nearly doubles the time points. The analog default of 7 is restored.

.control
pre_osdi $ROOT/build/osdi/clock_pacer.osdi
set xtrtol=7
set wr_singlescale
set wr_vecnames
@ANALYSIS@
.endc

.end
