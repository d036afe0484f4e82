v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {==============================================================
phase_buf.sch : CML-to-CMOS lane clock buffer
==============================================================} -560 -620 0 0 0.4 0.4 {}

T {---- Ports ----} -560 -420 0 0 0.3 0.3 {}
C {devices/ipin.sym} -500 -340 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -500 -300 0 0 {name=p2 lab=INN}
C {devices/opin.sym} -400 -340 0 0 {name=p3 lab=OUT}
C {devices/iopin.sym} -500 -260 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -500 -220 0 0 {name=p5 lab=VSS}
T {Matched devices are drawn as arrays of unit
instances. The kit's mismatch model draws one
length error per instance whatever its width,
and the unit arrays average it as the layout will.} -560 -160 0 0 0.2 0.2 {}

T {---- Input stage ----} -40 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Minput_p[3:0] l=0.2u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=first_n}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=input_tail}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=Minput_n[3:0] l=0.2u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l5 sig_type=std_logic lab=first_p}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 220 30 0 1 {name=l7 sig_type=std_logic lab=input_tail}
C {devices/lab_pin.sym} 220 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {8 um by 0.2 um a side. Its offset over the
divider slope moves the edge, but 16 um loads
the divider so far that the lanes lose their
swing at the slow corner} 260 20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -160 0 0 {name=Rload_n w=2e-6 l=9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -190 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 -130 0 1 {name=l10 sig_type=std_logic lab=first_n}
C {sg13g2_pr/rppd.sym} 200 -160 0 0 {name=Rload_p w=2e-6 l=9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 -190 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 200 -130 0 1 {name=l12 sig_type=std_logic lab=first_p}
T {1.2 kohm; 2 um wide for
width matching} 240 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 160 0 0 {name=Rtail_input w=2e-6 l=3.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 100 130 0 1 {name=l13 sig_type=std_logic lab=input_tail}
C {devices/lab_pin.sym} 100 190 0 1 {name=l14 sig_type=std_logic lab=VSS}
T {Resistor tail, about 0.8 mA. A mirror
from a local reference spread the
edge with its own offset} 140 170 0 0 0.2 0.2 {}

T {---- Mirror stage ----} 560 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=Mota_in_p[3:0] l=0.2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l15 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 580 0 0 0 {name=l16 sig_type=std_logic lab=first_n}
C {devices/lab_pin.sym} 620 30 0 1 {name=l17 sig_type=std_logic lab=ota_tail}
C {devices/lab_pin.sym} 620 0 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=Mota_in_n[3:0] l=0.2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l19 sig_type=std_logic lab=ota_out}
C {devices/lab_pin.sym} 780 0 0 0 {name=l20 sig_type=std_logic lab=first_p}
C {devices/lab_pin.sym} 820 30 0 1 {name=l21 sig_type=std_logic lab=ota_tail}
C {devices/lab_pin.sym} 820 0 0 1 {name=l22 sig_type=std_logic lab=VSS}
T {Inputs crossed so that ota_out
follows INN; unit arrays average
the length draws} 860 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -160 0 0 {name=Mmirror_diode[3:0] l=0.2u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -190 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 580 -160 0 0 {name=l24 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 620 -130 0 1 {name=l25 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 620 -160 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -160 0 0 {name=Mmirror_out[3:0] l=0.2u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -190 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 -160 0 0 {name=l28 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 820 -130 0 1 {name=l29 sig_type=std_logic lab=ota_out}
C {devices/lab_pin.sym} 820 -160 0 1 {name=l30 sig_type=std_logic lab=VDD}
T {24 um keeps the mirror level near
mid-swing; at 8 um it sat 0.1 V above
the tail at the slow corner and the
output swing was clipped below} 860 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 160 0 0 {name=Rtail_ota w=2e-6 l=2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 700 130 0 1 {name=l31 sig_type=std_logic lab=ota_tail}
C {devices/lab_pin.sym} 700 190 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {About 1 mA. It sets the swing at
ota_out, which is smallest at the
slow corner} 740 170 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 700 -420 0 0 {name=Rlevel w=0.5e-6 l=20e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 700 -450 0 1 {name=l71 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 700 -390 0 1 {name=l72 sig_type=std_logic lab=ota_out}
T {About 10 kohm. It holds ota_out near
the mirror level whatever the offset, so
the coupling capacitor starts close to
its working charge} 740 -460 0 0 0.2 0.2 {}

T {---- Self-biased inverter ----} 1060 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1100 0 0 0 {name=Ccouple model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -30 0 1 {name=l33 sig_type=std_logic lab=ota_out}
C {devices/lab_pin.sym} 1100 30 0 1 {name=l34 sig_type=std_logic lab=inv_in}
T {150 fF, several times
the inverter input} 1140 20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 -160 0 0 {name=Rself w=0.5e-6 l=10e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1100 -190 0 1 {name=l35 sig_type=std_logic lab=inv_out}
C {devices/lab_pin.sym} 1100 -130 0 1 {name=l36 sig_type=std_logic lab=inv_in}
T {5 kohm: the input sits at the inverter's
own threshold, so its offset and the
stage levels do not move the edges} 1140 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -40 0 0 {name=Minv_p[7:0] l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 -70 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1280 -40 0 0 {name=l38 sig_type=std_logic lab=inv_in}
C {devices/lab_pin.sym} 1320 -10 0 1 {name=l39 sig_type=std_logic lab=inv_out}
C {devices/lab_pin.sym} 1320 -40 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 100 0 0 {name=Minv_n[7:0] l=0.13u w=1.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 70 0 1 {name=l41 sig_type=std_logic lab=inv_out}
C {devices/lab_pin.sym} 1280 100 0 0 {name=l42 sig_type=std_logic lab=inv_in}
C {devices/lab_pin.sym} 1320 130 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 100 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {9 um / 19 um total. It works as a
linear amplifier at the slow corner} 1360 120 0 0 0.2 0.2 {}

T {---- Self-biased predriver ----} 1430 -380 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1400 -300 0 0 {name=Ccouple_pre model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -330 0 1 {name=l73 sig_type=std_logic lab=inv_out}
C {devices/lab_pin.sym} 1400 -270 0 1 {name=l74 sig_type=std_logic lab=pre_in}
T {215 fF} 1440 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1560 -440 0 0 {name=Rself_pre w=0.5e-6 l=10e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1560 -470 0 1 {name=l75 sig_type=std_logic lab=predrive}
C {devices/lab_pin.sym} 1560 -410 0 1 {name=l76 sig_type=std_logic lab=pre_in}
T {5 kohm. A DC-coupled predriver sliced
inv_out at its own threshold, which
moved the edge by about 1.5 ps rms at
the slow corner} 1600 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1450 -200 0 0 {name=Mpre_p[7:0] l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1470 -230 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1430 -200 0 0 {name=l64 sig_type=std_logic lab=pre_in}
C {devices/lab_pin.sym} 1470 -170 0 1 {name=l65 sig_type=std_logic lab=predrive}
C {devices/lab_pin.sym} 1470 -200 0 1 {name=l66 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1450 240 0 0 {name=Mpre_n[7:0] l=0.13u w=1.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1470 210 0 1 {name=l67 sig_type=std_logic lab=predrive}
C {devices/lab_pin.sym} 1430 240 0 0 {name=l68 sig_type=std_logic lab=pre_in}
C {devices/lab_pin.sym} 1470 270 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1470 240 0 1 {name=l70 sig_type=std_logic lab=VSS}
T {Same size as the inverter, and biased
the same way, so it slices inv_out at
its mean at every corner} 1500 250 0 0 0.2 0.2 {}

T {---- Driver ----} 1560 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -40 0 0 {name=Mdrive_p[7:0] l=0.13u w=4.25u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -70 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 -40 0 0 {name=l46 sig_type=std_logic lab=predrive}
C {devices/lab_pin.sym} 1620 -10 0 1 {name=l47 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1620 -40 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 100 0 0 {name=Mdrive_n[7:0] l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 70 0 1 {name=l49 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1580 100 0 0 {name=l50 sig_type=std_logic lab=predrive}
C {devices/lab_pin.sym} 1620 130 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 100 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {16 um / 34 um total drives four
samplers and 100 fF of wire} 1660 120 0 0 0.2 0.2 {}

T {---- Wire loads ----} 1900 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 1960 -160 0 0 {name=Cfirst_n model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1960 -190 0 1 {name=l53 sig_type=std_logic lab=first_n}
C {devices/lab_pin.sym} 1960 -130 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2060 -160 0 0 {name=Cfirst_p model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 2060 -190 0 1 {name=l55 sig_type=std_logic lab=first_p}
C {devices/lab_pin.sym} 2060 -130 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2160 -160 0 0 {name=Cota_out model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 2160 -190 0 1 {name=l57 sig_type=std_logic lab=ota_out}
C {devices/lab_pin.sym} 2160 -130 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2260 -160 0 0 {name=Cpredrive model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 2260 -190 0 1 {name=l59 sig_type=std_logic lab=predrive}
C {devices/lab_pin.sym} 2260 -130 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {Local routing; predrive
spans the driver array} 2300 -140 0 0 0.2 0.2 {}
