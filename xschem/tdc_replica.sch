v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {==============================================================
tdc_replica.sch : copy of the counter stop gate for START
==============================================================} -600 -620 0 0 0.3 0.3 {}
T {ports} -600 -500 0 0 0.25 0.25 {}
T {stop gate copy, CK = IN} -160 -500 0 0 0.25 0.25 {}
T {passed flag load} 600 -500 0 0 0.25 0.25 {}
T {The devices and sizes are those of counter_stop from CK to CK_TDC. The FREF_DLY and ENABLE
inputs are tied high, as they are when the watched CK edge arrives, so IN times the edge through
the top of the three-high stack. Sizes must change together with counter_stop.} -160 420 0 0 0.2 0.2 {}

C {devices/ipin.sym} -560 -460 0 0 {name=p1 lab=IN}
C {devices/opin.sym} -460 -460 0 0 {name=p2 lab=OUT}
C {devices/iopin.sym} -560 -400 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -560 -360 0 0 {name=p4 lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} -100 -380 0 0 {name=MSCP l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -120 -380 0 0 {name=l1 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} -80 -410 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -80 -350 0 1 {name=l3 sig_type=std_logic lab=STOP_B}
C {devices/lab_pin.sym} -80 -380 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {as counter_stop MSCP} -180 -330 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 100 -380 0 0 {name=MSFP l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 80 -380 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 -410 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 -350 0 1 {name=l7 sig_type=std_logic lab=STOP_B}
C {devices/lab_pin.sym} 120 -380 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {off, drain load only} 20 -330 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 300 -380 0 0 {name=MSEP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 280 -380 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 -410 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 -350 0 1 {name=l11 sig_type=std_logic lab=STOP_B}
C {devices/lab_pin.sym} 320 -380 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {as MSFP} 220 -330 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} -100 -180 0 0 {name=MSCN l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -120 -180 0 0 {name=l13 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} -80 -210 0 1 {name=l14 sig_type=std_logic lab=STOP_B}
C {devices/lab_pin.sym} -80 -150 0 1 {name=l15 sig_type=std_logic lab=STOP_MID}
C {devices/lab_pin.sym} -80 -180 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {as counter_stop MSCN} -180 -130 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} -100 -40 0 0 {name=MSFN l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -120 -40 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -80 -70 0 1 {name=l18 sig_type=std_logic lab=STOP_MID}
C {devices/lab_pin.sym} -80 -10 0 1 {name=l19 sig_type=std_logic lab=STOP_LOW}
C {devices/lab_pin.sym} -80 -40 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {on, as counter_stop MSFN} -180 10 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} -100 100 0 0 {name=MSEN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -120 100 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -80 70 0 1 {name=l22 sig_type=std_logic lab=STOP_LOW}
C {devices/lab_pin.sym} -80 130 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -80 100 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {on, as counter_stop MSEN} -180 150 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 300 -180 0 0 {name=MOUTP l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 280 -180 0 0 {name=l25 sig_type=std_logic lab=STOP_B}
C {devices/lab_pin.sym} 320 -210 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 -150 0 1 {name=l27 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 320 -180 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {as counter_stop MOUTP} 220 -130 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 300 -20 0 0 {name=MOUTN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 -20 0 0 {name=l29 sig_type=std_logic lab=STOP_B}
C {devices/lab_pin.sym} 320 -50 0 1 {name=l30 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 320 10 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 -20 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {as counter_stop MOUTN} 220 30 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 700 -380 0 0 {name=MSETP l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 680 -380 0 0 {name=l33 sig_type=std_logic lab=STOP_B}
C {devices/lab_pin.sym} 720 -410 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 -350 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 -380 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {gate load of the PASSED latch
set device} 620 -330 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 700 -180 0 0 {name=MSETN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 680 -180 0 0 {name=l37 sig_type=std_logic lab=STOP_B}
C {devices/lab_pin.sym} 720 -210 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 -150 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 -180 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {as MSETP} 620 -130 0 0 0.2 0.2 {}
