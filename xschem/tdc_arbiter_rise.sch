v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {==============================================================
tdc_arbiter_rise.sch : arbiter for rising line edges
==============================================================} -600 -560 0 0 0.3 0.3 {}
T {ports} -600 -440 0 0 0.25 0.25 {}
T {mutex, grants active high} -40 -440 0 0 0.25 0.25 {}
T {held latch, opaque while ENB is high} 760 -440 0 0 0.25 0.25 {}
T {output} 1560 -440 0 0 0.25 0.25 {}
T {The input inverters give both lines a fixed load whatever the mutex has decided,
and the grant inverters do the same for the mutex, whose decision would otherwise
lean towards the state left in the latch. SB and FB fall, so the mutex is a NOR
pair. It keeps its decision only while both inputs are held, and the grants can
flip when the lines re-arm, so ENB closes the latch after the last START tap and
opens it only once both lines are idle. HELD is high when S rose first.} -40 700 0 0 0.2 0.2 {}

C {devices/ipin.sym} -560 -400 0 0 {name=p1 lab=S}
C {devices/ipin.sym} -560 -360 0 0 {name=p2 lab=F}
C {devices/ipin.sym} -560 -320 0 0 {name=p3 lab=ENB}
C {devices/opin.sym} -460 -400 0 0 {name=p4 lab=Q}
C {devices/iopin.sym} -560 -260 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -560 -220 0 0 {name=p6 lab=VSS}

T {input buffers} -440 -100 0 0 0.25 0.25 {}

C {sg13g2_pr/sg13_lv_pmos.sym} -400 -20 0 0 {name=MSBUFP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -420 -20 0 0 {name=l89 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} -380 -50 0 1 {name=l90 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -380 10 0 1 {name=l91 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} -380 -20 0 1 {name=l92 sig_type=std_logic lab=VDD}
T {twice MSBUFN, switches near VDD/2} -350 -70 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} -400 100 0 0 {name=MSBUFN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -420 100 0 0 {name=l93 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} -380 70 0 1 {name=l94 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} -380 130 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -380 100 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {fixed load on the line, drives
one mutex input, minimum length} -350 120 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} -400 240 0 0 {name=MFBUFP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -420 240 0 0 {name=l97 sig_type=std_logic lab=F}
C {devices/lab_pin.sym} -380 210 0 1 {name=l98 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -380 270 0 1 {name=l99 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} -380 240 0 1 {name=l100 sig_type=std_logic lab=VDD}
T {as MSBUFP} -350 190 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} -400 360 0 0 {name=MFBUFN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -420 360 0 0 {name=l101 sig_type=std_logic lab=F}
C {devices/lab_pin.sym} -380 330 0 1 {name=l102 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} -380 390 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -380 360 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {as MSBUFN} -350 380 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MGSP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l1 sig_type=std_logic lab=GF}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l3 sig_type=std_logic lab=GSX}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {stack of two, as MGSP2} 50 -350 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 -180 0 0 {name=MGSP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 -180 0 0 {name=l5 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 20 -210 0 1 {name=l6 sig_type=std_logic lab=GSX}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l7 sig_type=std_logic lab=GS}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {input next to GS} 50 -140 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MGSN1 l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 60 0 0 {name=l9 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 20 30 0 1 {name=l10 sig_type=std_logic lab=GS}
C {devices/lab_pin.sym} 20 90 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 60 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {releases GS only} 50 80 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 180 0 0 {name=MGSN2 l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 180 0 0 {name=l13 sig_type=std_logic lab=GF}
C {devices/lab_pin.sym} 20 150 0 1 {name=l14 sig_type=std_logic lab=GS}
C {devices/lab_pin.sym} 20 210 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 180 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {as MGSN1} 50 220 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=MGFP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l17 sig_type=std_logic lab=GS}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l19 sig_type=std_logic lab=GFX}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {mirror of MGSP1} 450 -350 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 400 -180 0 0 {name=MGFP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 -180 0 0 {name=l21 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 420 -210 0 1 {name=l22 sig_type=std_logic lab=GFX}
C {devices/lab_pin.sym} 420 -150 0 1 {name=l23 sig_type=std_logic lab=GF}
C {devices/lab_pin.sym} 420 -180 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {mirror of MGSP2} 450 -140 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 400 60 0 0 {name=MGFN1 l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 60 0 0 {name=l25 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 420 30 0 1 {name=l26 sig_type=std_logic lab=GF}
C {devices/lab_pin.sym} 420 90 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 60 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {mirror of MGSN1} 450 80 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 400 180 0 0 {name=MGFN2 l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 180 0 0 {name=l29 sig_type=std_logic lab=GS}
C {devices/lab_pin.sym} 420 150 0 1 {name=l30 sig_type=std_logic lab=GF}
C {devices/lab_pin.sym} 420 210 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 180 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {mirror of MGSN2} 450 220 0 0 0.2 0.2 {}

T {grant buffers} -40 360 0 0 0.25 0.25 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=MGSIP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 440 0 0 {name=l105 sig_type=std_logic lab=GS}
C {devices/lab_pin.sym} 20 410 0 1 {name=l106 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 470 0 1 {name=l107 sig_type=std_logic lab=GSI}
C {devices/lab_pin.sym} 20 440 0 1 {name=l108 sig_type=std_logic lab=VDD}
T {twice MGSIN} 50 390 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 560 0 0 {name=MGSIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 560 0 0 {name=l109 sig_type=std_logic lab=GS}
C {devices/lab_pin.sym} 20 530 0 1 {name=l110 sig_type=std_logic lab=GSI}
C {devices/lab_pin.sym} 20 590 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 560 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {small, gives GS a load that does
not depend on the latch state} 50 580 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 400 440 0 0 {name=MGFIP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 440 0 0 {name=l113 sig_type=std_logic lab=GF}
C {devices/lab_pin.sym} 420 410 0 1 {name=l114 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 470 0 1 {name=l115 sig_type=std_logic lab=GFI}
C {devices/lab_pin.sym} 420 440 0 1 {name=l116 sig_type=std_logic lab=VDD}
T {mirror of MGSIP} 450 390 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 400 560 0 0 {name=MGFIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 560 0 0 {name=l117 sig_type=std_logic lab=GF}
C {devices/lab_pin.sym} 420 530 0 1 {name=l118 sig_type=std_logic lab=GFI}
C {devices/lab_pin.sym} 420 590 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 560 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {mirror of MGSIN} 450 580 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=MHP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l33 sig_type=std_logic lab=GSI}
C {devices/lab_pin.sym} 820 -330 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 -270 0 1 {name=l35 sig_type=std_logic lab=HX}
C {devices/lab_pin.sym} 820 -300 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {series pair sets HELD} 850 -350 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 800 -180 0 0 {name=MHP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 780 -180 0 0 {name=l37 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 820 -210 0 1 {name=l38 sig_type=std_logic lab=HX}
C {devices/lab_pin.sym} 820 -150 0 1 {name=l39 sig_type=std_logic lab=HELD}
C {devices/lab_pin.sym} 820 -180 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {as MHP1} 850 -140 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -240 0 0 {name=MHP3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 -240 0 0 {name=l41 sig_type=std_logic lab=HELDB}
C {devices/lab_pin.sym} 1020 -270 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 -210 0 1 {name=l43 sig_type=std_logic lab=HELD}
C {devices/lab_pin.sym} 1020 -240 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {feedback, keeps only} 1050 -290 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 800 60 0 0 {name=MHN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 780 60 0 0 {name=l45 sig_type=std_logic lab=GSI}
C {devices/lab_pin.sym} 820 30 0 1 {name=l46 sig_type=std_logic lab=HELD}
C {devices/lab_pin.sym} 820 90 0 1 {name=l47 sig_type=std_logic lab=HY}
C {devices/lab_pin.sym} 820 60 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {clears HELD, in the Q path} 850 80 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 800 180 0 0 {name=MHN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 780 180 0 0 {name=l49 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 820 150 0 1 {name=l50 sig_type=std_logic lab=HELD}
C {devices/lab_pin.sym} 820 210 0 1 {name=l51 sig_type=std_logic lab=HY}
C {devices/lab_pin.sym} 820 180 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {as MHN1} 850 220 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1000 120 0 0 {name=MHN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 120 0 0 {name=l53 sig_type=std_logic lab=HELDB}
C {devices/lab_pin.sym} 1020 90 0 1 {name=l54 sig_type=std_logic lab=HY}
C {devices/lab_pin.sym} 1020 150 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 120 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {as MHN1} 1050 160 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=MBP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l57 sig_type=std_logic lab=GFI}
C {devices/lab_pin.sym} 1220 -330 0 1 {name=l58 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 -270 0 1 {name=l59 sig_type=std_logic lab=BX}
C {devices/lab_pin.sym} 1220 -300 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {mirror of MHP1} 1250 -350 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -180 0 0 {name=MBP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 -180 0 0 {name=l61 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1220 -210 0 1 {name=l62 sig_type=std_logic lab=BX}
C {devices/lab_pin.sym} 1220 -150 0 1 {name=l63 sig_type=std_logic lab=HELDB}
C {devices/lab_pin.sym} 1220 -180 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {mirror of MHP2} 1250 -140 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -240 0 0 {name=MBP3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 -240 0 0 {name=l65 sig_type=std_logic lab=HELD}
C {devices/lab_pin.sym} 1420 -270 0 1 {name=l66 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 -210 0 1 {name=l67 sig_type=std_logic lab=HELDB}
C {devices/lab_pin.sym} 1420 -240 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {mirror of MHP3} 1450 -290 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1200 60 0 0 {name=MBN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 60 0 0 {name=l69 sig_type=std_logic lab=GFI}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l70 sig_type=std_logic lab=HELDB}
C {devices/lab_pin.sym} 1220 90 0 1 {name=l71 sig_type=std_logic lab=BY}
C {devices/lab_pin.sym} 1220 60 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {mirror of MHN1} 1250 80 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1200 180 0 0 {name=MBN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 180 0 0 {name=l73 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1220 150 0 1 {name=l74 sig_type=std_logic lab=HELDB}
C {devices/lab_pin.sym} 1220 210 0 1 {name=l75 sig_type=std_logic lab=BY}
C {devices/lab_pin.sym} 1220 180 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {mirror of MHN2} 1250 220 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1400 120 0 0 {name=MBN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 120 0 0 {name=l77 sig_type=std_logic lab=HELD}
C {devices/lab_pin.sym} 1420 90 0 1 {name=l78 sig_type=std_logic lab=BY}
C {devices/lab_pin.sym} 1420 150 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 120 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {mirror of MHN3} 1450 160 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -180 0 0 {name=MQP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 -180 0 0 {name=l81 sig_type=std_logic lab=HELDB}
C {devices/lab_pin.sym} 1620 -210 0 1 {name=l82 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 -150 0 1 {name=l83 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1620 -180 0 1 {name=l84 sig_type=std_logic lab=VDD}
T {drives one logic input
and its wire, twice MQN} 1650 -230 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1600 60 0 0 {name=MQN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 60 0 0 {name=l85 sig_type=std_logic lab=HELDB}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l86 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1620 90 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 60 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {in the Q path, minimum length} 1650 80 0 0 0.2 0.2 {}
