v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {==============================================================
counter_retime.sch : falling-edge TSPC flop making CKR
==============================================================} -940 -520 0 0 0.3 0.3 {}
T {ports} -940 -400 0 0 0.25 0.25 {}
T {input latch} -660 -400 0 0 0.25 0.25 {}
T {predischarge stage} -360 -400 0 0 0.25 0.25 {}
T {output stage} -60 -400 0 0 0.25 0.25 {}
T {CKR driver} 240 -400 0 0 0.25 0.25 {}
T {The flop is the n-type dual of the Johnson stage, clocked by CK itself, so CKR
needs no clock inverter. Three stages lie between the CK fall and the CKR rise,
about as many as from a CK rise to a J edge, so the COUNT flops sample in the
middle of the J data window.} -360 420 0 0 0.2 0.2 {}

C {devices/ipin.sym} -900 -360 0 0 {name=p1 lab=D}
C {devices/ipin.sym} -900 -320 0 0 {name=p2 lab=CK}
C {devices/opin.sym} -800 -360 0 0 {name=p3 lab=CKR}
C {devices/iopin.sym} -900 -260 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -900 -220 0 0 {name=p5 lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} -600 -300 0 0 {name=MP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -620 -300 0 0 {name=l1 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} -580 -330 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -580 -270 0 1 {name=l3 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} -580 -300 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {X rises after FREF_DLY
falls, nanoseconds away} -680 -250 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} -600 60 0 0 {name=MN1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -620 60 0 0 {name=l5 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} -580 30 0 1 {name=l6 sig_type=std_logic lab=X_MID}
C {devices/lab_pin.sym} -580 90 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -580 60 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {wide for a short setup time
before the CK fall} -680 110 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} -600 220 0 0 {name=MN2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -620 220 0 0 {name=l9 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} -580 190 0 1 {name=l10 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} -580 250 0 1 {name=l11 sig_type=std_logic lab=X_MID}
C {devices/lab_pin.sym} -580 220 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {as MN1} -680 270 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} -300 -300 0 0 {name=MP2 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -320 -300 0 0 {name=l13 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} -280 -330 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -280 -270 0 1 {name=l15 sig_type=std_logic lab=Y_TOP}
C {devices/lab_pin.sym} -280 -300 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {narrower than MP3 to keep
the load on X light} -380 -250 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} -300 -140 0 0 {name=MP3 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -320 -140 0 0 {name=l17 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} -280 -170 0 1 {name=l18 sig_type=std_logic lab=Y_TOP}
C {devices/lab_pin.sym} -280 -110 0 1 {name=l19 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} -280 -140 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {next to Y, so Y rises as
soon as CK falls} -380 -90 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} -300 60 0 0 {name=MN3 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -320 60 0 0 {name=l21 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} -280 30 0 1 {name=l22 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} -280 90 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -280 60 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {clears Y while CK is high,
which is not timed} -380 110 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MP4 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l25 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l27 sig_type=std_logic lab=QB_TOP}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {QB rises when FREF_DLY
has fallen, not timed} -80 -250 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 -140 0 0 {name=MP5 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 -140 0 0 {name=l29 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l30 sig_type=std_logic lab=QB_TOP}
C {devices/lab_pin.sym} 20 -110 0 1 {name=l31 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 20 -140 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {as MP4} -80 -90 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MN4 l=0.13u w=1.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 60 0 0 {name=l33 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 20 30 0 1 {name=l34 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 20 90 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 60 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {pulls the CKR driver input down,
the timed edge, narrowed to centre
CKR in the J window at slow} -80 110 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=MP6 l=0.13u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l37 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 320 -330 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l39 sig_type=std_logic lab=CKR}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {drives nine COUNT and EARLY
clock inputs and the CKR wire} 220 -250 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 300 60 0 0 {name=MN6 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 60 0 0 {name=l41 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 320 30 0 1 {name=l42 sig_type=std_logic lab=CKR}
C {devices/lab_pin.sym} 320 90 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 60 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {half of MP6} 220 110 0 0 0.2 0.2 {}
