v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {==============================================================
counter_tspc_odd.sch : TSPC Johnson stage that clears to Q high
==============================================================} -940 -520 0 0 0.3 0.3 {}
T {ports} -940 -400 0 0 0.25 0.25 {}
T {input latch} -660 -400 0 0 0.25 0.25 {}
T {precharge stage} -360 -400 0 0 0.25 0.25 {}
T {output stage} 100 -400 0 0 0.25 0.25 {}
T {buffers} 400 -400 0 0 0.25 0.25 {}
T {Reset holds Y high and pulls QB low. The previous stage then holds D high, so X
is already low and neither reset device fights the stage. J is the inverse of Q.} -360 420 0 0 0.2 0.2 {}

C {devices/ipin.sym} -900 -360 0 0 {name=p1 lab=D}
C {devices/ipin.sym} -900 -320 0 0 {name=p2 lab=CK}
C {devices/ipin.sym} -900 -280 0 0 {name=p3 lab=RST}
C {devices/ipin.sym} -900 -240 0 0 {name=p4 lab=RSTN}
C {devices/opin.sym} -800 -360 0 0 {name=p5 lab=QB}
C {devices/opin.sym} -800 -320 0 0 {name=p6 lab=Q}
C {devices/opin.sym} -800 -280 0 0 {name=p7 lab=J}
C {devices/iopin.sym} -900 -180 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} -900 -140 0 0 {name=p9 lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} -600 -300 0 0 {name=MP1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -620 -300 0 0 {name=l1 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} -580 -330 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -580 -270 0 1 {name=l3 sig_type=std_logic lab=X_MID}
C {devices/lab_pin.sym} -580 -300 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {X rises within the low half of
CK at 3.5 GHz, slow corner} -680 -250 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} -600 -140 0 0 {name=MP2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -620 -140 0 0 {name=l5 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} -580 -170 0 1 {name=l6 sig_type=std_logic lab=X_MID}
C {devices/lab_pin.sym} -580 -110 0 1 {name=l7 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} -580 -140 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {as MP1} -680 -90 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} -600 60 0 0 {name=MN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -620 60 0 0 {name=l9 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} -580 30 0 1 {name=l10 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} -580 90 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -580 60 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {X may fall at any time
in the period, so small} -680 110 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} -300 -300 0 0 {name=MP3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -320 -300 0 0 {name=l13 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} -280 -330 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -280 -270 0 1 {name=l15 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} -280 -300 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {precharges Y in the low half
of CK, no series reset device} -380 -250 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} -80 -300 0 0 {name=MPR l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -100 -300 0 0 {name=l17 sig_type=std_logic lab=RSTN}
C {devices/lab_pin.sym} -60 -330 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -60 -270 0 1 {name=l19 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} -60 -300 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {reset only} -160 -250 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} -300 60 0 0 {name=MN2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -320 60 0 0 {name=l21 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} -280 30 0 1 {name=l22 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} -280 90 0 1 {name=l23 sig_type=std_logic lab=Y_MID}
C {devices/lab_pin.sym} -280 60 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {Y must fall before QB sags
far through MN4 and MN5} -380 110 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} -300 220 0 0 {name=MN3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -320 220 0 0 {name=l25 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} -280 190 0 1 {name=l26 sig_type=std_logic lab=Y_MID}
C {devices/lab_pin.sym} -280 250 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -280 220 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {as MN2} -380 270 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 160 -300 0 0 {name=MP4 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 140 -300 0 0 {name=l29 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 180 -330 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 -270 0 1 {name=l31 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 180 -300 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {drives the next stage input
and the Q buffer} 80 -250 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 160 60 0 0 {name=MN4 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 140 60 0 0 {name=l33 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 180 30 0 1 {name=l34 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 180 90 0 1 {name=l35 sig_type=std_logic lab=QB_MID}
C {devices/lab_pin.sym} 180 60 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {narrower than MN2 and MN3
to keep the QB dip shallow} 80 110 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 160 220 0 0 {name=MN5 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 140 220 0 0 {name=l37 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 180 190 0 1 {name=l38 sig_type=std_logic lab=QB_MID}
C {devices/lab_pin.sym} 180 250 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 220 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {as MN4} 80 270 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 160 340 0 0 {name=MNR l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 140 340 0 0 {name=l41 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 180 310 0 1 {name=l42 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 180 370 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 340 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {reset only} 240 330 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 460 -300 0 0 {name=MP6 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 -300 0 0 {name=l45 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 480 -330 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 -270 0 1 {name=l47 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 480 -300 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {Q rises with a whole period
to spare} 380 -250 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 460 60 0 0 {name=MN6 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 60 0 0 {name=l49 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 480 30 0 1 {name=l50 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 480 90 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 60 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {strong fall: the last stage's Q
feeds the first stage, the
slowest hop of the ring} 380 110 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 760 -300 0 0 {name=MP7 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 -300 0 0 {name=l53 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 780 -330 0 1 {name=l54 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 -270 0 1 {name=l55 sig_type=std_logic lab=J}
C {devices/lab_pin.sym} 780 -300 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {drives a COUNT flop, an XOR
input and a short wire} 680 -250 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 760 60 0 0 {name=MN7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 60 0 0 {name=l57 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 780 30 0 1 {name=l58 sig_type=std_logic lab=J}
C {devices/lab_pin.sym} 780 90 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 780 60 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {as MP7} 680 110 0 0 0.2 0.2 {}
