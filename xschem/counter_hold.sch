v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {==============================================================
counter_hold.sch : static TSPC flop for COUNT and EARLY
==============================================================} -940 -520 0 0 0.3 0.3 {}
T {ports} -940 -400 0 0 0.25 0.25 {}
T {input latch} -660 -400 0 0 0.25 0.25 {}
T {precharge stage} -360 -400 0 0 0.25 0.25 {}
T {output stage} 100 -400 0 0 0.25 0.25 {}
T {keeper and output} 400 -400 0 0 0.25 0.25 {}
T {CK is CKR, high or low for about 4 ns. MPK holds Y and the weak inverter MPQ/MNQ
holds QB, so Q stays valid for the whole reference period. The clock devices are
small because nine of these load CKR.} -360 420 0 0 0.2 0.2 {}

C {devices/ipin.sym} -900 -360 0 0 {name=p1 lab=D}
C {devices/ipin.sym} -900 -320 0 0 {name=p2 lab=CK}
C {devices/ipin.sym} -900 -280 0 0 {name=p3 lab=RST}
C {devices/opin.sym} -800 -360 0 0 {name=p4 lab=Q}
C {devices/iopin.sym} -900 -220 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -900 -180 0 0 {name=p6 lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} -600 -300 0 0 {name=MP1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -620 -300 0 0 {name=l1 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} -580 -330 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -580 -270 0 1 {name=l3 sig_type=std_logic lab=X_MID}
C {devices/lab_pin.sym} -580 -300 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {the rise of X sets the setup
time against a falling J} -680 -250 0 0 0.2 0.2 {}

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
T {setup against a rising J} -680 110 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} -300 -300 0 0 {name=MPR l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -320 -300 0 0 {name=l13 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} -280 -330 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -280 -270 0 1 {name=l15 sig_type=std_logic lab=Y_TOP}
C {devices/lab_pin.sym} -280 -300 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {precharge has nanoseconds} -380 -250 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} -300 -140 0 0 {name=MP3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -320 -140 0 0 {name=l17 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} -280 -170 0 1 {name=l18 sig_type=std_logic lab=Y_TOP}
C {devices/lab_pin.sym} -280 -110 0 1 {name=l19 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} -280 -140 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {as MPR} -380 -90 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} -300 60 0 0 {name=MN2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -320 60 0 0 {name=l21 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} -280 30 0 1 {name=l22 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} -280 90 0 1 {name=l23 sig_type=std_logic lab=Y_MID}
C {devices/lab_pin.sym} -280 60 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {Y falls before the next J
edge, which sets the hold time} -380 110 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} -300 220 0 0 {name=MN3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -320 220 0 0 {name=l25 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} -280 190 0 1 {name=l26 sig_type=std_logic lab=Y_MID}
C {devices/lab_pin.sym} -280 250 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -280 220 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {as MN2, narrower for CKR load} -380 270 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} -80 60 0 0 {name=MNR l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -100 60 0 0 {name=l29 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} -60 30 0 1 {name=l30 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} -60 90 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -60 60 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {reset only} -160 110 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} -80 -300 0 0 {name=MPK l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -100 -300 0 0 {name=l33 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} -60 -330 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -60 -270 0 1 {name=l35 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} -60 -300 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {weak keeper, loses to MN2/MN3} -160 -250 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 160 -300 0 0 {name=MP4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 140 -300 0 0 {name=l37 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 180 -330 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 -270 0 1 {name=l39 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 180 -300 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {light QB load} 80 -250 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 160 60 0 0 {name=MN4 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 140 60 0 0 {name=l41 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 180 30 0 1 {name=l42 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 180 90 0 1 {name=l43 sig_type=std_logic lab=QB_MID}
C {devices/lab_pin.sym} 180 60 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {small CKR load} 80 110 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 160 220 0 0 {name=MN5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 140 220 0 0 {name=l45 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 180 190 0 1 {name=l46 sig_type=std_logic lab=QB_MID}
C {devices/lab_pin.sym} 180 250 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 220 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {overrides the QB keeper} 80 270 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 460 -300 0 0 {name=MPQ l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 -300 0 0 {name=l49 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 480 -330 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 -270 0 1 {name=l51 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 480 -300 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {weak keeper} 380 -250 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 460 60 0 0 {name=MNQ l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 60 0 0 {name=l53 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 480 30 0 1 {name=l54 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 480 90 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 60 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {weak keeper} 380 110 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 760 -300 0 0 {name=MP6 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 -300 0 0 {name=l57 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 780 -330 0 1 {name=l58 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 -270 0 1 {name=l59 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 780 -300 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {drives 100 um of wire and a
logic input at 125 MHz} 680 -250 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 760 60 0 0 {name=MN6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 60 0 0 {name=l61 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 780 30 0 1 {name=l62 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 780 90 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 780 60 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {as MP6} 680 110 0 0 0.2 0.2 {}
