v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {==============================================================
counter_stop.sch : TDC stop gate and passed-edge flag
==============================================================} -940 -620 0 0 0.3 0.3 {}
T {ports} -940 -500 0 0 0.25 0.25 {}
T {enable node} -660 -500 0 0 0.25 0.25 {}
T {stop gate} 40 -500 0 0 0.25 0.25 {}
T {passed flag} 640 -500 0 0 0.25 0.25 {}
T {CK_TDC is the NAND of CK, FREF_DLY and ENABLE, inverted. ENABLE is precharged while CK is low and
is discharged by each CK rise that finds FREF_DLY low, so a reference edge that arrives while CK is
high cannot start a runt pulse. The first CK rise after FREF_DLY therefore passes, and FREF_DLY only
has to lead it by the delay of the FREF_B inverter. The NAND latch sets PASSED during that pulse and
clears it when FREF_DLY falls. PASSED discharges ENABLE while CK is low, so later CK edges are blocked.
CK is the top device of the NAND stack, because it is always the last input to arrive.} -660 480 0 0 0.2 0.2 {}

C {devices/ipin.sym} -900 -460 0 0 {name=p1 lab=FREF_DLY}
C {devices/ipin.sym} -900 -420 0 0 {name=p2 lab=CK}
C {devices/ipin.sym} -900 -380 0 0 {name=p3 lab=CKB}
C {devices/opin.sym} -780 -460 0 0 {name=p4 lab=PASSED}
C {devices/opin.sym} -780 -420 0 0 {name=p5 lab=CK_TDC}
C {devices/iopin.sym} -900 -320 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -900 -280 0 0 {name=p7 lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} -600 -380 0 0 {name=MFP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -620 -380 0 0 {name=l1 sig_type=std_logic lab=FREF_DLY}
C {devices/lab_pin.sym} -580 -410 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -580 -350 0 1 {name=l3 sig_type=std_logic lab=FREF_B}
C {devices/lab_pin.sym} -580 -380 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {FREF_B rises nanoseconds
before the next reference edge} -680 -330 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} -600 -220 0 0 {name=MFN l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -620 -220 0 0 {name=l5 sig_type=std_logic lab=FREF_DLY}
C {devices/lab_pin.sym} -580 -250 0 1 {name=l6 sig_type=std_logic lab=FREF_B}
C {devices/lab_pin.sym} -580 -190 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -580 -220 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {its fall sets the setup time
of the gate, so strong} -680 -170 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} -380 -380 0 0 {name=MENP l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -400 -380 0 0 {name=l9 sig_type=std_logic lab=PASSED}
C {devices/lab_pin.sym} -360 -410 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -360 -350 0 1 {name=l11 sig_type=std_logic lab=ENABLE_TOP}
C {devices/lab_pin.sym} -360 -380 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {precharges ENABLE fully in
the low half of CK at 3.5 GHz} -460 -330 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} -380 -220 0 0 {name=MENC l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -400 -220 0 0 {name=l13 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} -360 -250 0 1 {name=l14 sig_type=std_logic lab=ENABLE_TOP}
C {devices/lab_pin.sym} -360 -190 0 1 {name=l15 sig_type=std_logic lab=ENABLE}
C {devices/lab_pin.sym} -360 -220 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {as MENP} -460 -170 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} -380 -40 0 0 {name=MBLC l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -400 -40 0 0 {name=l17 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} -360 -70 0 1 {name=l18 sig_type=std_logic lab=ENABLE}
C {devices/lab_pin.sym} -360 -10 0 1 {name=l19 sig_type=std_logic lab=BLOCK_MID}
C {devices/lab_pin.sym} -360 -40 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {empties ENABLE early in the
high half of CK} -460 10 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} -380 100 0 0 {name=MBLF l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -400 100 0 0 {name=l21 sig_type=std_logic lab=FREF_B}
C {devices/lab_pin.sym} -360 70 0 1 {name=l22 sig_type=std_logic lab=BLOCK_MID}
C {devices/lab_pin.sym} -360 130 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -360 100 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {as MBLC} -460 150 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} -160 -40 0 0 {name=MDNP l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -180 -40 0 0 {name=l25 sig_type=std_logic lab=PASSED}
C {devices/lab_pin.sym} -140 -70 0 1 {name=l26 sig_type=std_logic lab=ENABLE}
C {devices/lab_pin.sym} -140 -10 0 1 {name=l27 sig_type=std_logic lab=DONE_MID}
C {devices/lab_pin.sym} -140 -40 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {empties ENABLE within one
low half of CK} -240 10 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} -160 100 0 0 {name=MDNC l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -180 100 0 0 {name=l29 sig_type=std_logic lab=CKB}
C {devices/lab_pin.sym} -140 70 0 1 {name=l30 sig_type=std_logic lab=DONE_MID}
C {devices/lab_pin.sym} -140 130 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -140 100 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {as MDNP} -240 150 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 100 -380 0 0 {name=MSCP l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 80 -380 0 0 {name=l33 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 120 -410 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 -350 0 1 {name=l35 sig_type=std_logic lab=STOP_B}
C {devices/lab_pin.sym} 120 -380 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {ends the pulse with CK} 20 -330 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 100 -240 0 0 {name=MSFP l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 80 -240 0 0 {name=l37 sig_type=std_logic lab=FREF_DLY}
C {devices/lab_pin.sym} 120 -270 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 -210 0 1 {name=l39 sig_type=std_logic lab=STOP_B}
C {devices/lab_pin.sym} 120 -240 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {not timed} 20 -190 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 300 -240 0 0 {name=MSEP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 280 -240 0 0 {name=l41 sig_type=std_logic lab=ENABLE}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 -210 0 1 {name=l43 sig_type=std_logic lab=STOP_B}
C {devices/lab_pin.sym} 320 -240 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {small load on ENABLE} 220 -190 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 100 -40 0 0 {name=MSCN l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 80 -40 0 0 {name=l45 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 120 -70 0 1 {name=l46 sig_type=std_logic lab=STOP_B}
C {devices/lab_pin.sym} 120 -10 0 1 {name=l47 sig_type=std_logic lab=STOP_MID}
C {devices/lab_pin.sym} 120 -40 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {three-high stack sets the
CK to CK_TDC delay, so wide} 20 10 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=MSFN l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 80 100 0 0 {name=l49 sig_type=std_logic lab=FREF_DLY}
C {devices/lab_pin.sym} 120 70 0 1 {name=l50 sig_type=std_logic lab=STOP_MID}
C {devices/lab_pin.sym} 120 130 0 1 {name=l51 sig_type=std_logic lab=STOP_LOW}
C {devices/lab_pin.sym} 120 100 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {as MSCN} 20 150 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 100 240 0 0 {name=MSEN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 80 240 0 0 {name=l53 sig_type=std_logic lab=ENABLE}
C {devices/lab_pin.sym} 120 210 0 1 {name=l54 sig_type=std_logic lab=STOP_LOW}
C {devices/lab_pin.sym} 120 270 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 240 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {narrower: ENABLE must precharge
in the low half of CK} 20 290 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 440 -380 0 0 {name=MOUTP l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -380 0 0 {name=l57 sig_type=std_logic lab=STOP_B}
C {devices/lab_pin.sym} 460 -410 0 1 {name=l58 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 460 -350 0 1 {name=l59 sig_type=std_logic lab=CK_TDC}
C {devices/lab_pin.sym} 460 -380 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {drives the TDC stop input,
about 20 fF, with a sharp edge} 360 -330 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 440 -40 0 0 {name=MOUTN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -40 0 0 {name=l61 sig_type=std_logic lab=STOP_B}
C {devices/lab_pin.sym} 460 -70 0 1 {name=l62 sig_type=std_logic lab=CK_TDC}
C {devices/lab_pin.sym} 460 -10 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 460 -40 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {half of MOUTP} 360 10 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 700 -380 0 0 {name=MSETP l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 680 -380 0 0 {name=l65 sig_type=std_logic lab=STOP_B}
C {devices/lab_pin.sym} 720 -410 0 1 {name=l66 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 -350 0 1 {name=l67 sig_type=std_logic lab=PASSED}
C {devices/lab_pin.sym} 720 -380 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {sets PASSED within the pulse
at 3.5 GHz, slow corner} 620 -330 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 700 -240 0 0 {name=MHLDP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 680 -240 0 0 {name=l69 sig_type=std_logic lab=PASSED_B}
C {devices/lab_pin.sym} 720 -270 0 1 {name=l70 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 -210 0 1 {name=l71 sig_type=std_logic lab=PASSED}
C {devices/lab_pin.sym} 720 -240 0 1 {name=l72 sig_type=std_logic lab=VDD}
T {latch hold, not timed} 620 -190 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 700 -40 0 0 {name=MSETN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 680 -40 0 0 {name=l73 sig_type=std_logic lab=STOP_B}
C {devices/lab_pin.sym} 720 -70 0 1 {name=l74 sig_type=std_logic lab=PASSED}
C {devices/lab_pin.sym} 720 -10 0 1 {name=l75 sig_type=std_logic lab=FLAG_MID}
C {devices/lab_pin.sym} 720 -40 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {clears PASSED when FREF_DLY
falls, not timed} 620 10 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 700 100 0 0 {name=MHLDN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 680 100 0 0 {name=l77 sig_type=std_logic lab=PASSED_B}
C {devices/lab_pin.sym} 720 70 0 1 {name=l78 sig_type=std_logic lab=FLAG_MID}
C {devices/lab_pin.sym} 720 130 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 100 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {as MSETN} 620 150 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 960 -380 0 0 {name=MCLFP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 940 -380 0 0 {name=l81 sig_type=std_logic lab=FREF_DLY}
C {devices/lab_pin.sym} 980 -410 0 1 {name=l82 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 980 -350 0 1 {name=l83 sig_type=std_logic lab=PASSED_B}
C {devices/lab_pin.sym} 980 -380 0 1 {name=l84 sig_type=std_logic lab=VDD}
T {clear input} 880 -330 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 960 -240 0 0 {name=MCLPP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 940 -240 0 0 {name=l85 sig_type=std_logic lab=PASSED}
C {devices/lab_pin.sym} 980 -270 0 1 {name=l86 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 980 -210 0 1 {name=l87 sig_type=std_logic lab=PASSED_B}
C {devices/lab_pin.sym} 980 -240 0 1 {name=l88 sig_type=std_logic lab=VDD}
T {latch hold} 880 -190 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 960 -40 0 0 {name=MCLPN l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 940 -40 0 0 {name=l89 sig_type=std_logic lab=PASSED}
C {devices/lab_pin.sym} 980 -70 0 1 {name=l90 sig_type=std_logic lab=PASSED_B}
C {devices/lab_pin.sym} 980 -10 0 1 {name=l91 sig_type=std_logic lab=CLEAR_MID}
C {devices/lab_pin.sym} 980 -40 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {PASSED_B falls before the
pulse ends, so the latch holds} 880 10 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 960 100 0 0 {name=MCLFN l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 940 100 0 0 {name=l93 sig_type=std_logic lab=FREF_DLY}
C {devices/lab_pin.sym} 980 70 0 1 {name=l94 sig_type=std_logic lab=CLEAR_MID}
C {devices/lab_pin.sym} 980 130 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 980 100 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {as MCLPN} 880 150 0 0 0.2 0.2 {}
