v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {==============================================================
dtc.sch : 20-stage feed-in-point DTC with FREF buffer
==============================================================} -1240 -420 0 0 0.3 0.3 {}
T {ports} -1240 -330 0 0 0.25 0.25 {}
T {top dummy} -600 -150 0 0 0.25 0.25 {}
T {stages 19 to 0} -100 -150 0 0 0.25 0.25 {}
T {end dummy} 400 -150 0 0 0.25 0.25 {}
T {FREF buffer} -1060 220 0 0 0.25 0.25 {}
T {output buffer} 340 220 0 0 0.25 0.25 {}
T {wire loads} -1060 560 0 0 0.25 0.25 {}
T {The top dummy loads CHAIN[20] as the stage above loads any feed-in point, and the
end dummy loads CHAIN[0] as a stage does, so every feed-in point sees the same nodes.} -600 -280 0 0 0.2 0.2 {}
C {devices/ipin.sym} -1200 -300 0 0 {name=p1 lab=FREF}
C {devices/ipin.sym} -1200 -260 0 0 {name=p2 lab=EK[19:0]}
C {devices/ipin.sym} -1200 -220 0 0 {name=p3 lab=EB[19:0]}
C {devices/opin.sym} -1100 -300 0 0 {name=p4 lab=FREF_DLY}
C {devices/iopin.sym} -1200 -180 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -1200 -140 0 0 {name=p6 lab=VSS}
C {dtc_stage.sym} -500 0 0 0 {name=xtop}
C {devices/lab_pin.sym} -620 -40 0 0 {name=l1 sig_type=std_logic lab=CHTOP}
C {devices/lab_pin.sym} -380 -40 0 1 {name=l2 sig_type=std_logic lab=CHAIN[20]}
C {devices/lab_pin.sym} -560 -100 0 0 {name=l5 sig_type=std_logic lab=FREFP}
C {devices/lab_pin.sym} -480 -100 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -440 -100 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -520 100 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -480 100 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {dtc_stage.sym} 0 0 0 0 {name=xstage[19:0]}
C {devices/lab_pin.sym} -120 -40 0 0 {name=l11 sig_type=std_logic lab=CHAIN[20:1]}
C {devices/lab_pin.sym} 120 -40 0 1 {name=l12 sig_type=std_logic lab=CHAIN[19:0]}
C {devices/lab_pin.sym} -60 -100 0 0 {name=l15 sig_type=std_logic lab=FREFP}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l17 sig_type=std_logic lab=EK[19:0]}
C {devices/lab_pin.sym} 60 -100 0 1 {name=l18 sig_type=std_logic lab=EB[19:0]}
C {devices/lab_pin.sym} -20 100 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 100 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {dtc_stage.sym} 500 0 0 0 {name=xend}
C {devices/lab_pin.sym} 380 -40 0 0 {name=l21 sig_type=std_logic lab=CHAIN[0]}
C {devices/lab_pin.sym} 620 -40 0 1 {name=l22 sig_type=std_logic lab=CHEND}
C {devices/lab_pin.sym} 440 -100 0 0 {name=l25 sig_type=std_logic lab=FREFP}
C {devices/lab_pin.sym} 520 -100 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 560 -100 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 100 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 100 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -1000 300 0 0 {name=MI1P l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -1020 300 0 0 {name=l31 sig_type=std_logic lab=FREF}
C {devices/lab_pin.sym} -980 270 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -980 330 0 1 {name=l33 sig_type=std_logic lab=FREFN}
C {devices/lab_pin.sym} -980 300 0 1 {name=l34 sig_type=std_logic lab=VDD}
T {taper of five, 6 fF on the pin} -1060 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 420 0 0 {name=MI1N l=0.13u w=1.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -1020 420 0 0 {name=l35 sig_type=std_logic lab=FREF}
C {devices/lab_pin.sym} -980 390 0 1 {name=l36 sig_type=std_logic lab=FREFN}
C {devices/lab_pin.sym} -980 450 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -980 420 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {half of MI1P} -1060 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 300 0 0 {name=MI2P l=0.13u w=13u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -820 300 0 0 {name=l39 sig_type=std_logic lab=FREFN}
C {devices/lab_pin.sym} -780 270 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -780 330 0 1 {name=l41 sig_type=std_logic lab=FREFP}
C {devices/lab_pin.sym} -780 300 0 1 {name=l42 sig_type=std_logic lab=VDD}
T {0.2 pF over 22 stages, 40-stage edge rate} -860 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 420 0 0 {name=MI2N l=0.13u w=6.5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -820 420 0 0 {name=l43 sig_type=std_logic lab=FREFN}
C {devices/lab_pin.sym} -780 390 0 1 {name=l44 sig_type=std_logic lab=FREFP}
C {devices/lab_pin.sym} -780 450 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -780 420 0 1 {name=l46 sig_type=std_logic lab=VSS}
T {half of MI2P} -860 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 300 0 0 {name=MPE l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 180 300 0 0 {name=l109 sig_type=std_logic lab=FREFP}
C {devices/lab_pin.sym} 220 270 0 1 {name=l110 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 330 0 1 {name=l111 sig_type=std_logic lab=CHEND}
C {devices/lab_pin.sym} 220 300 0 1 {name=l112 sig_type=std_logic lab=VDD}
T {precharge as MPC in a stage} 140 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=MO1P l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 300 0 0 {name=l63 sig_type=std_logic lab=CHEND}
C {devices/lab_pin.sym} 420 270 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 330 0 1 {name=l65 sig_type=std_logic lab=OBUF1}
C {devices/lab_pin.sym} 420 300 0 1 {name=l66 sig_type=std_logic lab=VDD}
T {timed rise} 340 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 420 0 0 {name=MO1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 420 0 0 {name=l67 sig_type=std_logic lab=CHEND}
C {devices/lab_pin.sym} 420 390 0 1 {name=l68 sig_type=std_logic lab=OBUF1}
C {devices/lab_pin.sym} 420 450 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 420 0 1 {name=l70 sig_type=std_logic lab=VSS}
T {reset only} 340 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=MO2P l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 580 300 0 0 {name=l71 sig_type=std_logic lab=OBUF1}
C {devices/lab_pin.sym} 620 270 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 330 0 1 {name=l73 sig_type=std_logic lab=OBUF2}
C {devices/lab_pin.sym} 620 300 0 1 {name=l74 sig_type=std_logic lab=VDD}
T {clean FREF_DLY fall} 540 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 420 0 0 {name=MO2N l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 420 0 0 {name=l75 sig_type=std_logic lab=OBUF1}
C {devices/lab_pin.sym} 620 390 0 1 {name=l76 sig_type=std_logic lab=OBUF2}
C {devices/lab_pin.sym} 620 450 0 1 {name=l77 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 420 0 1 {name=l78 sig_type=std_logic lab=VSS}
T {timed fall, taper of three} 540 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=MO3P l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 780 300 0 0 {name=l79 sig_type=std_logic lab=OBUF2}
C {devices/lab_pin.sym} 820 270 0 1 {name=l80 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 330 0 1 {name=l81 sig_type=std_logic lab=FREF_DLY}
C {devices/lab_pin.sym} 820 300 0 1 {name=l82 sig_type=std_logic lab=VDD}
T {drives 35 fF off the block} 740 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 420 0 0 {name=MO3N l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 780 420 0 0 {name=l83 sig_type=std_logic lab=OBUF2}
C {devices/lab_pin.sym} 820 390 0 1 {name=l84 sig_type=std_logic lab=FREF_DLY}
C {devices/lab_pin.sym} 820 450 0 1 {name=l85 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 420 0 1 {name=l86 sig_type=std_logic lab=VSS}
T {half of MO3P} 740 470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -1000 650 0 0 {name=CFREF model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} -1000 620 0 0 {name=l87 sig_type=std_logic lab=FREF}
C {devices/lab_pin.sym} -1000 680 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {pin to buffer} -1030 700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -850 650 0 0 {name=CFREFN model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} -850 620 0 0 {name=l89 sig_type=std_logic lab=FREFN}
C {devices/lab_pin.sym} -850 680 0 0 {name=l90 sig_type=std_logic lab=VSS}
T {local} -880 700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -400 650 0 0 {name=CFREFP model=cparasitic C=2.5f spiceprefix=X}
C {devices/lab_pin.sym} -400 620 0 0 {name=l95 sig_type=std_logic lab=FREFP}
C {devices/lab_pin.sym} -400 680 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {trunk to the half-length rail} -430 700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -100 650 0 0 {name=CCHTOP model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} -100 620 0 0 {name=l99 sig_type=std_logic lab=CHTOP}
C {devices/lab_pin.sym} -100 680 0 0 {name=l100 sig_type=std_logic lab=VSS}
T {stub} -130 700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 650 0 0 {name=CCHEND model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 400 620 0 0 {name=l101 sig_type=std_logic lab=CHEND}
C {devices/lab_pin.sym} 400 680 0 0 {name=l102 sig_type=std_logic lab=VSS}
T {to the output buffer} 370 700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 550 650 0 0 {name=COBUF1 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 550 620 0 0 {name=l103 sig_type=std_logic lab=OBUF1}
C {devices/lab_pin.sym} 550 680 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {local} 520 700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 700 650 0 0 {name=COBUF2 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 700 620 0 0 {name=l105 sig_type=std_logic lab=OBUF2}
C {devices/lab_pin.sym} 700 680 0 0 {name=l106 sig_type=std_logic lab=VSS}
T {local} 670 700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 850 650 0 0 {name=CFREFDLY model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 850 620 0 0 {name=l107 sig_type=std_logic lab=FREF_DLY}
C {devices/lab_pin.sym} 850 680 0 0 {name=l108 sig_type=std_logic lab=VSS}
T {buffer to block edge} 820 700 0 0 0.2 0.2 {}
