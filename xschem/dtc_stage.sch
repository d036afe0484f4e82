v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {==============================================================
dtc_stage.sch : DTC clock feeder and gated delay element
==============================================================} -1240 -420 0 0 0.3 0.3 {}
T {ports} -1240 -330 0 0 0.25 0.25 {}
T {enable gate} -1030 -270 0 0 0.25 0.25 {}
T {clock feeder} -640 -150 0 0 0.25 0.25 {}
T {delay element, first inverter} -340 -270 0 0 0.25 0.25 {}
T {delay element, second inverter} -40 -270 0 0 0.25 0.25 {}
T {wire loads} -900 300 0 0 0.25 0.25 {}
T {Only the rising FREF edge is timed. MID rises through the PMOS stack and OUT
falls through MN1R, so those three devices are wide and the rest only reset the
stage. ENB is low only while EB and FREF are high. MN2L holds MID low in a
disabled stage, because a floating MID launched a false edge when EB was raised,
and it clears every MID at once when FREF falls, because a reset that rippled
through the weak devices did not finish within the low half of FREF.} -340 280 0 0 0.2 0.2 {}
C {devices/iopin.sym} -1200 -300 0 0 {name=p1 lab=IN}
C {devices/opin.sym} -1100 -300 0 0 {name=p2 lab=OUT}
C {devices/ipin.sym} -1200 -220 0 0 {name=p5 lab=FREF}
C {devices/ipin.sym} -1200 -140 0 0 {name=p7 lab=EK}
C {devices/ipin.sym} -1200 -100 0 0 {name=p8 lab=EB}
C {devices/iopin.sym} -1200 -60 0 0 {name=p9 lab=VDD}
C {devices/iopin.sym} -1200 -20 0 0 {name=p10 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -950 -180 0 0 {name=MEBP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -970 -180 0 0 {name=l1 sig_type=std_logic lab=EB}
C {devices/lab_pin.sym} -930 -210 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -930 -150 0 1 {name=l3 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} -930 -180 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {reset only} -1030 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -180 0 0 {name=MFRP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -820 -180 0 0 {name=l93 sig_type=std_logic lab=FREF}
C {devices/lab_pin.sym} -780 -210 0 1 {name=l94 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -780 -150 0 1 {name=l95 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} -780 -180 0 1 {name=l96 sig_type=std_logic lab=VDD}
T {reset only} -880 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 60 0 0 {name=MFRN l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -820 60 0 0 {name=l5 sig_type=std_logic lab=FREF}
C {devices/lab_pin.sym} -780 30 0 1 {name=l6 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} -780 90 0 1 {name=l7 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} -780 60 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {ENB low within the feed delay} -900 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 180 0 0 {name=MEBN l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -820 180 0 0 {name=l97 sig_type=std_logic lab=EB}
C {devices/lab_pin.sym} -780 150 0 1 {name=l98 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} -780 210 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -780 180 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {as MFRN, static EB at the rail} -900 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -550 -60 0 0 {name=MPC l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -570 -60 0 0 {name=l9 sig_type=std_logic lab=FREF}
C {devices/lab_pin.sym} -530 -90 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -530 -30 0 1 {name=l11 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} -530 -60 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {precharge has 4 ns, keep IN light} -640 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -550 60 0 0 {name=MNK l=0.13u w=1.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -570 60 0 0 {name=l13 sig_type=std_logic lab=EK}
C {devices/lab_pin.sym} -530 30 0 1 {name=l14 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} -530 90 0 1 {name=l15 sig_type=std_logic lab=FEED}
C {devices/lab_pin.sym} -530 60 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {feed edge near a stage edge} -640 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -550 180 0 0 {name=MNF l=0.13u w=1.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -570 180 0 0 {name=l17 sig_type=std_logic lab=FREF}
C {devices/lab_pin.sym} -530 150 0 1 {name=l18 sig_type=std_logic lab=FEED}
C {devices/lab_pin.sym} -530 210 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -530 180 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {as MNK, static EK next to IN} -640 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -250 -180 0 0 {name=MP2L l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -270 -180 0 0 {name=l21 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} -230 -210 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -230 -150 0 1 {name=l23 sig_type=std_logic lab=UP1}
C {devices/lab_pin.sym} -230 -180 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {2x MP1L, stack costs little} -150 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -250 -60 0 0 {name=MP1L l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -270 -60 0 0 {name=l25 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} -230 -90 0 1 {name=l26 sig_type=std_logic lab=UP1}
C {devices/lab_pin.sym} -230 -30 0 1 {name=l27 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} -230 -60 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {timed rise, sets the slow step} -150 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -250 60 0 0 {name=MN1L l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -270 60 0 0 {name=l29 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} -230 30 0 1 {name=l30 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} -230 90 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -230 60 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {reset only, small IN load} -150 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -250 180 0 0 {name=MN2L l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -270 180 0 0 {name=l33 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} -230 150 0 1 {name=l34 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} -230 210 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -230 180 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {clears MID while ENB is high} -150 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 50 -180 0 0 {name=MP2R l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 30 -180 0 0 {name=l37 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 70 -210 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 70 -150 0 1 {name=l39 sig_type=std_logic lab=UP2}
C {devices/lab_pin.sym} 70 -180 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {reset only} 150 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 50 -60 0 0 {name=MP1R l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 30 -60 0 0 {name=l41 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 70 -90 0 1 {name=l42 sig_type=std_logic lab=UP2}
C {devices/lab_pin.sym} 70 -30 0 1 {name=l43 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 70 -60 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {reset only, small MID load} 150 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 50 60 0 0 {name=MN1R l=0.13u w=5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 30 60 0 0 {name=l45 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 70 30 0 1 {name=l46 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 70 90 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 70 60 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {timed fall, single device} 150 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -800 400 0 0 {name=CIN model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} -800 370 0 0 {name=l77 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} -800 430 0 0 {name=l78 sig_type=std_logic lab=VSS}
T {link from the stage above} -830 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -600 400 0 0 {name=CMID model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} -600 370 0 0 {name=l79 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} -600 430 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {inside the stage} -630 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 400 0 0 {name=CFREF model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 0 370 0 0 {name=l85 sig_type=std_logic lab=FREF}
C {devices/lab_pin.sym} 0 430 0 0 {name=l86 sig_type=std_logic lab=VSS}
T {share of the FREF rail} -30 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 400 0 0 {name=CEK model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 400 370 0 0 {name=l89 sig_type=std_logic lab=EK}
C {devices/lab_pin.sym} 400 430 0 0 {name=l90 sig_type=std_logic lab=VSS}
T {local control wire} 370 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 400 0 0 {name=CEB model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 600 370 0 0 {name=l91 sig_type=std_logic lab=EB}
C {devices/lab_pin.sym} 600 430 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {local control wire} 570 450 0 0 0.2 0.2 {}
