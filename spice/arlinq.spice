* ==============================================================================
* arlinq.spice : ARLINQ loop composed from its cells
* ==============================================================================

* The logic's ports are the nets in lower case. Kit buffers stand for its
* output cells and input pins, on their own supply VDDD, so that VDD carries
* the analog blocks alone.

* A call of this subcircuit has 91 nodes. ngspice reads a node past about the
* hundredth as a parameter of the same name, so a wider call must not give the
* supplies a parameter's name (vdd).

.subckt arlinq fref rst_n en_bias en_dco en_div
+ band[4] band[3] band[2] band[1] band[0]
+ fine[7] fine[6] fine[5] fine[4] fine[3] fine[2] fine[1] fine[0]
+ dtc_ek[19] dtc_ek[18] dtc_ek[17] dtc_ek[16] dtc_ek[15] dtc_ek[14] dtc_ek[13] dtc_ek[12] dtc_ek[11] dtc_ek[10] dtc_ek[9] dtc_ek[8] dtc_ek[7] dtc_ek[6] dtc_ek[5] dtc_ek[4] dtc_ek[3] dtc_ek[2] dtc_ek[1] dtc_ek[0]
+ dtc_eb[19] dtc_eb[18] dtc_eb[17] dtc_eb[16] dtc_eb[15] dtc_eb[14] dtc_eb[13] dtc_eb[12] dtc_eb[11] dtc_eb[10] dtc_eb[9] dtc_eb[8] dtc_eb[7] dtc_eb[6] dtc_eb[5] dtc_eb[4] dtc_eb[3] dtc_eb[2] dtc_eb[1] dtc_eb[0]
+ tdc_q[15] tdc_q[14] tdc_q[13] tdc_q[12] tdc_q[11] tdc_q[10] tdc_q[9] tdc_q[8] tdc_q[7] tdc_q[6] tdc_q[5] tdc_q[4] tdc_q[3] tdc_q[2] tdc_q[1] tdc_q[0]
+ count[7] count[6] count[5] count[4] count[3] count[2] count[1] count[0]
+ early ref_ok CK000 CK090 CK180 CK270 VDD VDDD VSS

* ------------------------------------------------------------------------------
* Analog blocks
* ------------------------------------------------------------------------------

xbias  BIAS_EN IB VBN VDD VSS bias
xdco   TANKP TANKN BANDA[4] BANDA[3] BANDA[2] BANDA[1] BANDA[0] FINEA[7] FINEA[6] FINEA[5] FINEA[4] FINEA[3] FINEA[2] FINEA[1] FINEA[0] IB DCO_EN VDD VSS dco
xcoil  TANKP TANKN VDD coil
xdiv   TANKP TANKN IP IN QP QN VBN DIV_EN VDD VSS div2

xb000  IP IN CK000 VDD VSS phase_buf
xb180  IN IP CK180 VDD VSS phase_buf
xbfb   IP IN CKFB  VDD VSS phase_buf
xb090  QP QN CK090 VDD VSS phase_buf
xb270  QN QP CK270 VDD VSS phase_buf
xbdum  QP QN CKDUM VDD VSS phase_buf

xdtc   FREFB EK[19] EK[18] EK[17] EK[16] EK[15] EK[14] EK[13] EK[12] EK[11] EK[10] EK[9] EK[8] EK[7] EK[6] EK[5] EK[4] EK[3] EK[2] EK[1] EK[0]
+      EB[19] EB[18] EB[17] EB[16] EB[15] EB[14] EB[13] EB[12] EB[11] EB[10] EB[9] EB[8] EB[7] EB[6] EB[5] EB[4] EB[3] EB[2] EB[1] EB[0] FREF_DLY VDD VSS dtc
xcnt   CKFB FREF_DLY RSTNA COUNTA[7] COUNTA[6] COUNTA[5] COUNTA[4] COUNTA[3] COUNTA[2] COUNTA[1] COUNTA[0] EARLYA CK_TDC REF_OKA VDD VSS counter
xtdc   FREF_DLY CK_TDC QA[15] QA[14] QA[13] QA[12] QA[11] QA[10] QA[9] QA[8] QA[7] QA[6] QA[5] QA[4] QA[3] QA[2] QA[1] QA[0] VDD VSS tdc

* ------------------------------------------------------------------------------
* Buffer loads inside the loop
* ------------------------------------------------------------------------------
* Every buffer carries the lane load of four sampler inputs and 100 fF, which
* switches 188 fC at tt. The counter's clock input switches 117 fC, so CKFB
* gets 60 fF of wire on top to match.

xdumload0 CKDUM VDD VSS sampler_load
xdumload1 CKDUM VDD VSS sampler_load
xdumload2 CKDUM VDD VSS sampler_load
xdumload3 CKDUM VDD VSS sampler_load
xdumwire  CKDUM VSS cparasitic C=100f
xfbwire   CKFB  VSS cparasitic C=60f

* ------------------------------------------------------------------------------
* Reference input
* ------------------------------------------------------------------------------

xfref  FREFB fref VDDD VSS sg13g2_buf_4

* ------------------------------------------------------------------------------
* Logic outputs
* ------------------------------------------------------------------------------

xen0   BIAS_EN en_bias VDDD VSS sg13g2_buf_1
xen1   DCO_EN en_dco VDDD VSS sg13g2_buf_1
xen2   DIV_EN en_div VDDD VSS sg13g2_buf_1
xrst   RSTNA rst_n VDDD VSS sg13g2_buf_1
xband0 BANDA[0] band[0] VDDD VSS sg13g2_buf_1
xband1 BANDA[1] band[1] VDDD VSS sg13g2_buf_1
xband2 BANDA[2] band[2] VDDD VSS sg13g2_buf_1
xband3 BANDA[3] band[3] VDDD VSS sg13g2_buf_1
xband4 BANDA[4] band[4] VDDD VSS sg13g2_buf_1
xfine0 FINEA[0] fine[0] VDDD VSS sg13g2_buf_1
xfine1 FINEA[1] fine[1] VDDD VSS sg13g2_buf_1
xfine2 FINEA[2] fine[2] VDDD VSS sg13g2_buf_1
xfine3 FINEA[3] fine[3] VDDD VSS sg13g2_buf_1
xfine4 FINEA[4] fine[4] VDDD VSS sg13g2_buf_1
xfine5 FINEA[5] fine[5] VDDD VSS sg13g2_buf_1
xfine6 FINEA[6] fine[6] VDDD VSS sg13g2_buf_1
xfine7 FINEA[7] fine[7] VDDD VSS sg13g2_buf_1
xek0 EK[0] dtc_ek[0] VDDD VSS sg13g2_buf_1
xek1 EK[1] dtc_ek[1] VDDD VSS sg13g2_buf_1
xek2 EK[2] dtc_ek[2] VDDD VSS sg13g2_buf_1
xek3 EK[3] dtc_ek[3] VDDD VSS sg13g2_buf_1
xek4 EK[4] dtc_ek[4] VDDD VSS sg13g2_buf_1
xek5 EK[5] dtc_ek[5] VDDD VSS sg13g2_buf_1
xek6 EK[6] dtc_ek[6] VDDD VSS sg13g2_buf_1
xek7 EK[7] dtc_ek[7] VDDD VSS sg13g2_buf_1
xek8 EK[8] dtc_ek[8] VDDD VSS sg13g2_buf_1
xek9 EK[9] dtc_ek[9] VDDD VSS sg13g2_buf_1
xek10 EK[10] dtc_ek[10] VDDD VSS sg13g2_buf_1
xek11 EK[11] dtc_ek[11] VDDD VSS sg13g2_buf_1
xek12 EK[12] dtc_ek[12] VDDD VSS sg13g2_buf_1
xek13 EK[13] dtc_ek[13] VDDD VSS sg13g2_buf_1
xek14 EK[14] dtc_ek[14] VDDD VSS sg13g2_buf_1
xek15 EK[15] dtc_ek[15] VDDD VSS sg13g2_buf_1
xek16 EK[16] dtc_ek[16] VDDD VSS sg13g2_buf_1
xek17 EK[17] dtc_ek[17] VDDD VSS sg13g2_buf_1
xek18 EK[18] dtc_ek[18] VDDD VSS sg13g2_buf_1
xek19 EK[19] dtc_ek[19] VDDD VSS sg13g2_buf_1
xeb0 EB[0] dtc_eb[0] VDDD VSS sg13g2_buf_1
xeb1 EB[1] dtc_eb[1] VDDD VSS sg13g2_buf_1
xeb2 EB[2] dtc_eb[2] VDDD VSS sg13g2_buf_1
xeb3 EB[3] dtc_eb[3] VDDD VSS sg13g2_buf_1
xeb4 EB[4] dtc_eb[4] VDDD VSS sg13g2_buf_1
xeb5 EB[5] dtc_eb[5] VDDD VSS sg13g2_buf_1
xeb6 EB[6] dtc_eb[6] VDDD VSS sg13g2_buf_1
xeb7 EB[7] dtc_eb[7] VDDD VSS sg13g2_buf_1
xeb8 EB[8] dtc_eb[8] VDDD VSS sg13g2_buf_1
xeb9 EB[9] dtc_eb[9] VDDD VSS sg13g2_buf_1
xeb10 EB[10] dtc_eb[10] VDDD VSS sg13g2_buf_1
xeb11 EB[11] dtc_eb[11] VDDD VSS sg13g2_buf_1
xeb12 EB[12] dtc_eb[12] VDDD VSS sg13g2_buf_1
xeb13 EB[13] dtc_eb[13] VDDD VSS sg13g2_buf_1
xeb14 EB[14] dtc_eb[14] VDDD VSS sg13g2_buf_1
xeb15 EB[15] dtc_eb[15] VDDD VSS sg13g2_buf_1
xeb16 EB[16] dtc_eb[16] VDDD VSS sg13g2_buf_1
xeb17 EB[17] dtc_eb[17] VDDD VSS sg13g2_buf_1
xeb18 EB[18] dtc_eb[18] VDDD VSS sg13g2_buf_1
xeb19 EB[19] dtc_eb[19] VDDD VSS sg13g2_buf_1

* ------------------------------------------------------------------------------
* Logic inputs
* ------------------------------------------------------------------------------

xq0 tdc_q[0] QA[0] VDDD VSS sg13g2_buf_1
xq1 tdc_q[1] QA[1] VDDD VSS sg13g2_buf_1
xq2 tdc_q[2] QA[2] VDDD VSS sg13g2_buf_1
xq3 tdc_q[3] QA[3] VDDD VSS sg13g2_buf_1
xq4 tdc_q[4] QA[4] VDDD VSS sg13g2_buf_1
xq5 tdc_q[5] QA[5] VDDD VSS sg13g2_buf_1
xq6 tdc_q[6] QA[6] VDDD VSS sg13g2_buf_1
xq7 tdc_q[7] QA[7] VDDD VSS sg13g2_buf_1
xq8 tdc_q[8] QA[8] VDDD VSS sg13g2_buf_1
xq9 tdc_q[9] QA[9] VDDD VSS sg13g2_buf_1
xq10 tdc_q[10] QA[10] VDDD VSS sg13g2_buf_1
xq11 tdc_q[11] QA[11] VDDD VSS sg13g2_buf_1
xq12 tdc_q[12] QA[12] VDDD VSS sg13g2_buf_1
xq13 tdc_q[13] QA[13] VDDD VSS sg13g2_buf_1
xq14 tdc_q[14] QA[14] VDDD VSS sg13g2_buf_1
xq15 tdc_q[15] QA[15] VDDD VSS sg13g2_buf_1
xcount0 count[0] COUNTA[0] VDDD VSS sg13g2_buf_1
xcount1 count[1] COUNTA[1] VDDD VSS sg13g2_buf_1
xcount2 count[2] COUNTA[2] VDDD VSS sg13g2_buf_1
xcount3 count[3] COUNTA[3] VDDD VSS sg13g2_buf_1
xcount4 count[4] COUNTA[4] VDDD VSS sg13g2_buf_1
xcount5 count[5] COUNTA[5] VDDD VSS sg13g2_buf_1
xcount6 count[6] COUNTA[6] VDDD VSS sg13g2_buf_1
xcount7 count[7] COUNTA[7] VDDD VSS sg13g2_buf_1
xearly early EARLYA VDDD VSS sg13g2_buf_1
xrefok ref_ok REF_OKA VDDD VSS sg13g2_buf_1

.ends arlinq
