v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {==============================================================
tdc_stage.sch : one vernier stage of the slow and fast lines
==============================================================} -600 -420 0 0 0.3 0.3 {}
T {ports} -600 -300 0 0 0.25 0.25 {}
T {slow line (START)} -80 -260 0 0 0.25 0.25 {}
T {fast line (STOP)} 320 -260 0 0 0.25 0.25 {}
T {LSB trim} 720 -260 0 0 0.25 0.25 {}
T {wire loads} 1040 -260 0 0 0.25 0.25 {}
T {The two lines are identical except for MTRIMN and MTRIMP on SO, so the LSB is the delay
that the trim adds. Both lines invert, so every second arbiter sees falling edges.} -80 260 0 0 0.2 0.2 {}

C {devices/ipin.sym} -560 -260 0 0 {name=p1 lab=SI}
C {devices/ipin.sym} -560 -220 0 0 {name=p2 lab=FI}
C {devices/opin.sym} -460 -260 0 0 {name=p3 lab=SO}
C {devices/opin.sym} -460 -220 0 0 {name=p4 lab=FO}
C {devices/iopin.sym} -560 -160 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -560 -120 0 0 {name=p6 lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=MSLOWP l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 -120 0 0 {name=l1 sig_type=std_logic lab=SI}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l3 sig_type=std_logic lab=SO}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {twice MSLOWN for equal edges} 60 -170 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MSLOWN l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 60 0 0 {name=l5 sig_type=std_logic lab=SI}
C {devices/lab_pin.sym} 20 30 0 1 {name=l6 sig_type=std_logic lab=SO}
C {devices/lab_pin.sym} 20 90 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 60 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {wide against the arbiter and wire
load, minimum length because 16
stages must settle within 1 ns} 60 100 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 400 -120 0 0 {name=MFASTP l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 -120 0 0 {name=l9 sig_type=std_logic lab=FI}
C {devices/lab_pin.sym} 420 -150 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 -90 0 1 {name=l11 sig_type=std_logic lab=FO}
C {devices/lab_pin.sym} 420 -120 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {as MSLOWP} 460 -170 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 400 60 0 0 {name=MFASTN l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 60 0 0 {name=l13 sig_type=std_logic lab=FI}
C {devices/lab_pin.sym} 420 30 0 1 {name=l14 sig_type=std_logic lab=FO}
C {devices/lab_pin.sym} 420 90 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 60 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {as MSLOWN} 460 100 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 800 -120 0 0 {name=MTRIMP l=0.26u w=0.48u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 780 -120 0 0 {name=l17 sig_type=std_logic lab=SO}
C {devices/lab_pin.sym} 820 -150 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 -90 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 -120 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {gate load for falling SO, as MTRIMN} 860 -170 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 800 60 0 0 {name=MTRIMN l=0.26u w=0.48u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 780 60 0 0 {name=l21 sig_type=std_logic lab=SO}
C {devices/lab_pin.sym} 820 30 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 90 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 60 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {gate load for rising SO, w sets the
LSB (4.0 ps at tt), twice minimum
length for matching} 860 100 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cpara.sym} 1100 -20 0 0 {name=CWSLOW model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 1100 -50 0 0 {name=l25 sig_type=std_logic lab=SO}
C {devices/lab_pin.sym} 1100 10 0 0 {name=l26 sig_type=std_logic lab=VSS}
T {10 um, one stage pitch
and the arbiter tap} 1120 30 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cpara.sym} 1300 -20 0 0 {name=CWFAST model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 1300 -50 0 0 {name=l27 sig_type=std_logic lab=FO}
C {devices/lab_pin.sym} 1300 10 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {as CWSLOW} 1320 30 0 0 0.2 0.2 {}
