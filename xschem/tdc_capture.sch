v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {==============================================================
tdc_capture.sch : armed edge capture into a held line input
==============================================================} -600 -420 0 0 0.3 0.3 {}
T {ports} -600 -300 0 0 0.25 0.25 {}
T {capture gate, OUT = not((IN or HOLD) and ARM)} -80 -300 0 0 0.25 0.25 {}
T {keeper} 720 -300 0 0 0.25 0.25 {}
T {OUT falls on the first IN edge while ARM is high and stays low through later IN pulses,
because HOLD takes over from IN. ARM low releases OUT and ignores IN. Both copies are armed by
START, and the START copy takes IN from the stop gate copy, so ARM is already high when either
IN edge arrives and both OUT edges pass the same two-high stack.} -80 300 0 0 0.2 0.2 {}

C {devices/ipin.sym} -560 -260 0 0 {name=p1 lab=IN}
C {devices/ipin.sym} -560 -220 0 0 {name=p2 lab=ARM}
C {devices/opin.sym} -460 -260 0 0 {name=p3 lab=OUT}
C {devices/iopin.sym} -560 -160 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -560 -120 0 0 {name=p5 lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 -180 0 0 {name=MINP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 -180 0 0 {name=l1 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 20 -210 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l3 sig_type=std_logic lab=PULL}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {only holds OUT high while armed} 60 -230 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MHOLDP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l5 sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l6 sig_type=std_logic lab=PULL}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l7 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {as MINP} 60 -40 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 80 0 0 {name=MINN l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 80 0 0 {name=l9 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 20 50 0 1 {name=l10 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 20 110 0 1 {name=l11 sig_type=std_logic lab=STACK}
C {devices/lab_pin.sym} 20 80 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {timed edge, twice the stage NMOS
against the two-high stack} 60 110 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MARMN l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 200 0 0 {name=l13 sig_type=std_logic lab=ARM}
C {devices/lab_pin.sym} 20 170 0 1 {name=l14 sig_type=std_logic lab=STACK}
C {devices/lab_pin.sym} 20 230 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 200 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {as MINN} 60 230 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 400 -60 0 0 {name=MARMP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 -60 0 0 {name=l17 sig_type=std_logic lab=ARM}
C {devices/lab_pin.sym} 420 -90 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l19 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 420 -60 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {re-arm, has the low half of START} 460 -110 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 400 80 0 0 {name=MHOLDN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 80 0 0 {name=l21 sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} 420 50 0 1 {name=l22 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 420 110 0 1 {name=l23 sig_type=std_logic lab=STACK}
C {devices/lab_pin.sym} 420 80 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {only holds OUT low} 460 110 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 800 -60 0 0 {name=MKEEPP l=0.26u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 780 -60 0 0 {name=l25 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 820 -90 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l27 sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} 820 -60 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {small load on OUT, not timed,
so twice minimum length} 860 -110 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 800 80 0 0 {name=MKEEPN l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 780 80 0 0 {name=l29 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 820 50 0 1 {name=l30 sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} 820 110 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 80 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {as MKEEPP, HOLD must rise
within the STOP pulse} 860 110 0 0 0.2 0.2 {}
