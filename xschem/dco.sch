v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {==========================================================
dco.sch : NMOS cross-coupled LC DCO with coarse and fine banks
==========================================================} -700 -400 0 0 0.35 0.35 {}

T {---- core ----} -700 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=120u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=TANKP}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=TANKN}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {120u: start-up gain 2.5 at slow, band 0} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2 l=0.13u w=120u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 sig_type=std_logic lab=TANKN}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=TANKP}
C {devices/lab_pin.sym} 420 30 0 0 {name=l7 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {matches M1} 340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M3 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l9 sig_type=std_logic lab=TANKP}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=TANKP}
C {devices/lab_pin.sym} 820 30 0 0 {name=l11 sig_type=std_logic lab=TANKN}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {16u: holds the swing under 0.45 V a side at fast} 740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M4 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l13 sig_type=std_logic lab=TANKN}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=TANKN}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l15 sig_type=std_logic lab=TANKP}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {matches M3} 1140 50 0 0 0.2 0.2 {}
T {M3 and M4 conduct only near the peaks of the differential swing. They hold the swing at fast
while the tail still carries the current that start-up at slow needs.} 1500 -40 0 0 0.22 0.22 {}

T {---- tail and bias ----} -700 240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M5 l=0.5u w=2u ng=1 m=58 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l17 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} -20 400 0 0 {name=l18 sig_type=std_logic lab=VB_TAIL}
C {devices/lab_pin.sym} 20 430 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 400 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {58 units: 2.9 mA in band 31} -60 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=M6 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 0 {name=l21 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 380 400 0 0 {name=l22 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 420 430 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 400 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {unit cell of the bias cell at 50 uA} 340 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 370 0 0 {name=l25 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 780 400 0 0 {name=l26 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 820 430 0 0 {name=l27 sig_type=std_logic lab=VB_IN}
C {devices/lab_pin.sym} 820 400 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {pass device, no DC current} 740 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l29 sig_type=std_logic lab=VB_TAIL}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l30 sig_type=std_logic lab=EN_N}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {discharges 0.94 pF in a few ns} 1140 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 400 0 0 {name=R1 w=0.5e-6 l=38e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1600 370 0 0 {name=l33 sig_type=std_logic lab=VB_IN}
C {devices/lab_pin.sym} 1600 430 0 0 {name=l34 sig_type=std_logic lab=VB_TAIL}
T {20 kOhm with C1: pole at 8 MHz} 1540 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1900 400 0 0 {name=C1 model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 370 0 0 {name=l35 sig_type=std_logic lab=VB_TAIL}
C {devices/lab_pin.sym} 1900 430 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {0.94 pF filter cap} 1840 450 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2300 400 0 0 {name=x1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 2260 400 0 0 {name=l37 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 2340 400 0 0 {name=l38 sig_type=std_logic lab=EN_N}
T {static, smallest cell} 2240 450 0 0 0.2 0.2 {}

T {---- band-dependent tail segments (on while the BAND bit is low) ----} -700 640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=M9 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 0 {name=l39 sig_type=std_logic lab=SEGMENT[0]}
C {devices/lab_pin.sym} -20 800 0 0 {name=l40 sig_type=std_logic lab=VB_TAIL}
C {devices/lab_pin.sym} 20 830 0 0 {name=l41 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 800 0 0 {name=l42 sig_type=std_logic lab=VSS}
T {1 unit: 50 uA per band step} -60 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=M10 l=0.5u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 770 0 0 {name=l43 sig_type=std_logic lab=SEGMENT[1]}
C {devices/lab_pin.sym} 380 800 0 0 {name=l44 sig_type=std_logic lab=VB_TAIL}
C {devices/lab_pin.sym} 420 830 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 800 0 0 {name=l46 sig_type=std_logic lab=VSS}
T {2 units, binary} 340 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 800 0 0 {name=M11 l=0.5u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 770 0 0 {name=l47 sig_type=std_logic lab=SEGMENT[2]}
C {devices/lab_pin.sym} 780 800 0 0 {name=l48 sig_type=std_logic lab=VB_TAIL}
C {devices/lab_pin.sym} 820 830 0 0 {name=l49 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 800 0 0 {name=l50 sig_type=std_logic lab=VSS}
T {4 units, binary} 740 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=M12 l=0.5u w=2u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 770 0 0 {name=l51 sig_type=std_logic lab=SEGMENT[3]}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l52 sig_type=std_logic lab=VB_TAIL}
C {devices/lab_pin.sym} 1220 830 0 0 {name=l53 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l54 sig_type=std_logic lab=VSS}
T {8 units, binary} 1140 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 800 0 0 {name=M13 l=0.5u w=2u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 770 0 0 {name=l55 sig_type=std_logic lab=SEGMENT[4]}
C {devices/lab_pin.sym} 1580 800 0 0 {name=l56 sig_type=std_logic lab=VB_TAIL}
C {devices/lab_pin.sym} 1620 830 0 0 {name=l57 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 800 0 0 {name=l58 sig_type=std_logic lab=VSS}
T {16 units, binary} 1540 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=M14 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l59 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l60 sig_type=std_logic lab=BAND_N[0]}
C {devices/lab_pin.sym} 20 1130 0 0 {name=l61 sig_type=std_logic lab=SEGMENT[0]}
C {devices/lab_pin.sym} 20 1100 0 0 {name=l62 sig_type=std_logic lab=VSS}
T {2u per unit: 0.11 V drop keeps the segment saturated} -60 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1100 0 0 {name=M15 l=0.13u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1070 0 0 {name=l63 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 380 1100 0 0 {name=l64 sig_type=std_logic lab=BAND_N[1]}
C {devices/lab_pin.sym} 420 1130 0 0 {name=l65 sig_type=std_logic lab=SEGMENT[1]}
C {devices/lab_pin.sym} 420 1100 0 0 {name=l66 sig_type=std_logic lab=VSS}
T {scales with its segment} 340 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1100 0 0 {name=M16 l=0.13u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1070 0 0 {name=l67 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 780 1100 0 0 {name=l68 sig_type=std_logic lab=BAND_N[2]}
C {devices/lab_pin.sym} 820 1130 0 0 {name=l69 sig_type=std_logic lab=SEGMENT[2]}
C {devices/lab_pin.sym} 820 1100 0 0 {name=l70 sig_type=std_logic lab=VSS}
T {scales with its segment} 740 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1100 0 0 {name=M17 l=0.13u w=2u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1070 0 0 {name=l71 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1180 1100 0 0 {name=l72 sig_type=std_logic lab=BAND_N[3]}
C {devices/lab_pin.sym} 1220 1130 0 0 {name=l73 sig_type=std_logic lab=SEGMENT[3]}
C {devices/lab_pin.sym} 1220 1100 0 0 {name=l74 sig_type=std_logic lab=VSS}
T {scales with its segment} 1140 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1100 0 0 {name=M18 l=0.13u w=2u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1070 0 0 {name=l75 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1580 1100 0 0 {name=l76 sig_type=std_logic lab=BAND_N[4]}
C {devices/lab_pin.sym} 1620 1130 0 0 {name=l77 sig_type=std_logic lab=SEGMENT[4]}
C {devices/lab_pin.sym} 1620 1100 0 0 {name=l78 sig_type=std_logic lab=VSS}
T {scales with its segment} 1540 1150 0 0 0.2 0.2 {}

T {---- coarse bank: 31 units of 3.55 um cap_cmim a side, binary ----} -700 1340 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 1500 0 0 {name=C2 model=cap_cmim w=3.55e-6 l=3.55e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1470 0 0 {name=l79 sig_type=std_logic lab=TANKP}
C {devices/lab_pin.sym} 0 1530 0 0 {name=l80 sig_type=std_logic lab=CAP_P[0]}
T {19 fF unit: 30 MHz band step} -60 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 1500 0 0 {name=C3 model=cap_cmim w=3.55e-6 l=3.55e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 1470 0 0 {name=l81 sig_type=std_logic lab=TANKN}
C {devices/lab_pin.sym} 200 1530 0 0 {name=l82 sig_type=std_logic lab=CAP_N[0]}
T {matches C2} 140 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 1500 0 0 {name=C4 model=cap_cmim w=3.55e-6 l=3.55e-6 m=2 spiceprefix=X}
C {devices/lab_pin.sym} 400 1470 0 0 {name=l83 sig_type=std_logic lab=TANKP}
C {devices/lab_pin.sym} 400 1530 0 0 {name=l84 sig_type=std_logic lab=CAP_P[1]}
T {2 units} 340 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 1500 0 0 {name=C5 model=cap_cmim w=3.55e-6 l=3.55e-6 m=2 spiceprefix=X}
C {devices/lab_pin.sym} 600 1470 0 0 {name=l85 sig_type=std_logic lab=TANKN}
C {devices/lab_pin.sym} 600 1530 0 0 {name=l86 sig_type=std_logic lab=CAP_N[1]}
T {2 units} 540 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 1500 0 0 {name=C6 model=cap_cmim w=3.55e-6 l=3.55e-6 m=4 spiceprefix=X}
C {devices/lab_pin.sym} 800 1470 0 0 {name=l87 sig_type=std_logic lab=TANKP}
C {devices/lab_pin.sym} 800 1530 0 0 {name=l88 sig_type=std_logic lab=CAP_P[2]}
T {4 units} 740 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 1500 0 0 {name=C7 model=cap_cmim w=3.55e-6 l=3.55e-6 m=4 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1470 0 0 {name=l89 sig_type=std_logic lab=TANKN}
C {devices/lab_pin.sym} 1000 1530 0 0 {name=l90 sig_type=std_logic lab=CAP_N[2]}
T {4 units} 940 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1500 0 0 {name=C8 model=cap_cmim w=3.55e-6 l=3.55e-6 m=8 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1470 0 0 {name=l91 sig_type=std_logic lab=TANKP}
C {devices/lab_pin.sym} 1200 1530 0 0 {name=l92 sig_type=std_logic lab=CAP_P[3]}
T {8 units} 1140 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 1500 0 0 {name=C9 model=cap_cmim w=3.55e-6 l=3.55e-6 m=8 spiceprefix=X}
C {devices/lab_pin.sym} 1400 1470 0 0 {name=l93 sig_type=std_logic lab=TANKN}
C {devices/lab_pin.sym} 1400 1530 0 0 {name=l94 sig_type=std_logic lab=CAP_N[3]}
T {8 units} 1340 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 1500 0 0 {name=C10 model=cap_cmim w=3.55e-6 l=3.55e-6 m=16 spiceprefix=X}
C {devices/lab_pin.sym} 1600 1470 0 0 {name=l95 sig_type=std_logic lab=TANKP}
C {devices/lab_pin.sym} 1600 1530 0 0 {name=l96 sig_type=std_logic lab=CAP_P[4]}
T {16 units} 1540 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 1500 0 0 {name=C11 model=cap_cmim w=3.55e-6 l=3.55e-6 m=16 spiceprefix=X}
C {devices/lab_pin.sym} 1800 1470 0 0 {name=l97 sig_type=std_logic lab=TANKN}
C {devices/lab_pin.sym} 1800 1530 0 0 {name=l98 sig_type=std_logic lab=CAP_N[4]}
T {16 units} 1740 1580 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=M19 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1770 0 0 {name=l99 sig_type=std_logic lab=CAP_P[0]}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l100 sig_type=std_logic lab=BAND_N[0]}
C {devices/lab_pin.sym} 20 1830 0 0 {name=l101 sig_type=std_logic lab=CAP_N[0]}
C {devices/lab_pin.sym} 20 1800 0 0 {name=l102 sig_type=std_logic lab=VSS}
T {8u per unit: Q 24 on, 25% of the unit left off} -60 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1800 0 0 {name=M20 l=0.13u w=8u ng=2 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1770 0 0 {name=l103 sig_type=std_logic lab=CAP_P[1]}
C {devices/lab_pin.sym} 380 1800 0 0 {name=l104 sig_type=std_logic lab=BAND_N[1]}
C {devices/lab_pin.sym} 420 1830 0 0 {name=l105 sig_type=std_logic lab=CAP_N[1]}
C {devices/lab_pin.sym} 420 1800 0 0 {name=l106 sig_type=std_logic lab=VSS}
T {scales with its caps} 340 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1800 0 0 {name=M21 l=0.13u w=8u ng=2 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1770 0 0 {name=l107 sig_type=std_logic lab=CAP_P[2]}
C {devices/lab_pin.sym} 780 1800 0 0 {name=l108 sig_type=std_logic lab=BAND_N[2]}
C {devices/lab_pin.sym} 820 1830 0 0 {name=l109 sig_type=std_logic lab=CAP_N[2]}
C {devices/lab_pin.sym} 820 1800 0 0 {name=l110 sig_type=std_logic lab=VSS}
T {scales with its caps} 740 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1800 0 0 {name=M22 l=0.13u w=8u ng=2 m=8 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1770 0 0 {name=l111 sig_type=std_logic lab=CAP_P[3]}
C {devices/lab_pin.sym} 1180 1800 0 0 {name=l112 sig_type=std_logic lab=BAND_N[3]}
C {devices/lab_pin.sym} 1220 1830 0 0 {name=l113 sig_type=std_logic lab=CAP_N[3]}
C {devices/lab_pin.sym} 1220 1800 0 0 {name=l114 sig_type=std_logic lab=VSS}
T {scales with its caps} 1140 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1800 0 0 {name=M23 l=0.13u w=8u ng=2 m=16 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1770 0 0 {name=l115 sig_type=std_logic lab=CAP_P[4]}
C {devices/lab_pin.sym} 1580 1800 0 0 {name=l116 sig_type=std_logic lab=BAND_N[4]}
C {devices/lab_pin.sym} 1620 1830 0 0 {name=l117 sig_type=std_logic lab=CAP_N[4]}
C {devices/lab_pin.sym} 1620 1800 0 0 {name=l118 sig_type=std_logic lab=VSS}
T {scales with its caps} 1540 1880 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 2100 0 0 {name=M24 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2070 0 0 {name=l119 sig_type=std_logic lab=CAP_P[0]}
C {devices/lab_pin.sym} -20 2100 0 0 {name=l120 sig_type=std_logic lab=BAND_N[0]}
C {devices/lab_pin.sym} 20 2130 0 0 {name=l121 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 2100 0 0 {name=l122 sig_type=std_logic lab=VSS}
T {1u per unit: sets DC only} -60 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2100 0 0 {name=M25 l=0.13u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 2070 0 0 {name=l123 sig_type=std_logic lab=CAP_P[1]}
C {devices/lab_pin.sym} 380 2100 0 0 {name=l124 sig_type=std_logic lab=BAND_N[1]}
C {devices/lab_pin.sym} 420 2130 0 0 {name=l125 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 2100 0 0 {name=l126 sig_type=std_logic lab=VSS}
T {scales with its caps} 340 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2100 0 0 {name=M26 l=0.13u w=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 2070 0 0 {name=l127 sig_type=std_logic lab=CAP_P[2]}
C {devices/lab_pin.sym} 780 2100 0 0 {name=l128 sig_type=std_logic lab=BAND_N[2]}
C {devices/lab_pin.sym} 820 2130 0 0 {name=l129 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 2100 0 0 {name=l130 sig_type=std_logic lab=VSS}
T {scales with its caps} 740 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2100 0 0 {name=M27 l=0.13u w=1u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 2070 0 0 {name=l131 sig_type=std_logic lab=CAP_P[3]}
C {devices/lab_pin.sym} 1180 2100 0 0 {name=l132 sig_type=std_logic lab=BAND_N[3]}
C {devices/lab_pin.sym} 1220 2130 0 0 {name=l133 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 2100 0 0 {name=l134 sig_type=std_logic lab=VSS}
T {scales with its caps} 1140 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2100 0 0 {name=M28 l=0.13u w=1u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 2070 0 0 {name=l135 sig_type=std_logic lab=CAP_P[4]}
C {devices/lab_pin.sym} 1580 2100 0 0 {name=l136 sig_type=std_logic lab=BAND_N[4]}
C {devices/lab_pin.sym} 1620 2130 0 0 {name=l137 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 2100 0 0 {name=l138 sig_type=std_logic lab=VSS}
T {scales with its caps} 1540 2150 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=M29 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2370 0 0 {name=l139 sig_type=std_logic lab=CAP_N[0]}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l140 sig_type=std_logic lab=BAND_N[0]}
C {devices/lab_pin.sym} 20 2430 0 0 {name=l141 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 2400 0 0 {name=l142 sig_type=std_logic lab=VSS}
T {matches M24} -60 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2400 0 0 {name=M30 l=0.13u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 2370 0 0 {name=l143 sig_type=std_logic lab=CAP_N[1]}
C {devices/lab_pin.sym} 380 2400 0 0 {name=l144 sig_type=std_logic lab=BAND_N[1]}
C {devices/lab_pin.sym} 420 2430 0 0 {name=l145 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 2400 0 0 {name=l146 sig_type=std_logic lab=VSS}
T {matches M25} 340 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2400 0 0 {name=M31 l=0.13u w=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 2370 0 0 {name=l147 sig_type=std_logic lab=CAP_N[2]}
C {devices/lab_pin.sym} 780 2400 0 0 {name=l148 sig_type=std_logic lab=BAND_N[2]}
C {devices/lab_pin.sym} 820 2430 0 0 {name=l149 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 2400 0 0 {name=l150 sig_type=std_logic lab=VSS}
T {matches M26} 740 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2400 0 0 {name=M32 l=0.13u w=1u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 2370 0 0 {name=l151 sig_type=std_logic lab=CAP_N[3]}
C {devices/lab_pin.sym} 1180 2400 0 0 {name=l152 sig_type=std_logic lab=BAND_N[3]}
C {devices/lab_pin.sym} 1220 2430 0 0 {name=l153 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 2400 0 0 {name=l154 sig_type=std_logic lab=VSS}
T {matches M27} 1140 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2400 0 0 {name=M33 l=0.13u w=1u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 2370 0 0 {name=l155 sig_type=std_logic lab=CAP_N[4]}
C {devices/lab_pin.sym} 1580 2400 0 0 {name=l156 sig_type=std_logic lab=BAND_N[4]}
C {devices/lab_pin.sym} 1620 2430 0 0 {name=l157 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 2400 0 0 {name=l158 sig_type=std_logic lab=VSS}
T {matches M28} 1540 2450 0 0 0.2 0.2 {}

C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 2700 0 0 {name=x2[4:0] VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} -40 2700 0 0 {name=l159 sig_type=std_logic lab=BAND[4:0]}
C {devices/lab_pin.sym} 40 2700 0 0 {name=l160 sig_type=std_logic lab=BAND_N[4:0]}
T {static gate drive, smallest cell} -60 2750 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 400 2700 0 0 {name=R2[4:0] w=0.5e-6 l=34e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 2670 0 0 {name=l161 sig_type=std_logic lab=BAND[4:0]}
C {devices/lab_pin.sym} 400 2730 0 0 {name=l162 sig_type=std_logic lab=CAP_P[4:0]}
T {100 kOhm pair: VDD/2 while off} 340 2770 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 600 2700 0 0 {name=R3[4:0] w=0.5e-6 l=34e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 2670 0 0 {name=l163 sig_type=std_logic lab=CAP_P[4:0]}
C {devices/lab_pin.sym} 600 2730 0 0 {name=l164 sig_type=std_logic lab=VSS}
T {matches R2} 540 2800 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 800 2700 0 0 {name=R4[4:0] w=0.5e-6 l=34e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 2670 0 0 {name=l165 sig_type=std_logic lab=BAND[4:0]}
C {devices/lab_pin.sym} 800 2730 0 0 {name=l166 sig_type=std_logic lab=CAP_N[4:0]}
T {matches R2} 740 2770 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1000 2700 0 0 {name=R5[4:0] w=0.5e-6 l=34e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 2670 0 0 {name=l167 sig_type=std_logic lab=CAP_N[4:0]}
C {devices/lab_pin.sym} 1000 2730 0 0 {name=l168 sig_type=std_logic lab=VSS}
T {matches R2} 940 2800 0 0 0.2 0.2 {}
T {A switched-off unit is biased at VDD/2, not at VDD, so that its switch gate sees at most
VDD/2 plus the coupled swing (about 1.0 V at fast) instead of VDD plus the swing.} 1200 2660 0 0 0.22 0.22 {}

T {---- fine bank: 255 minimum varactors a side behind a capacitive divider ----} -700 2940 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 3100 0 0 {name=C12 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 3070 0 0 {name=l169 sig_type=std_logic lab=TANKP}
C {devices/lab_pin.sym} 0 3130 0 0 {name=l170 sig_type=std_logic lab=VAR_P}
T {0.6 pF coupling: LSB 0.42 MHz at 6.25 GHz} -60 3150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 3100 0 0 {name=C13 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 3070 0 0 {name=l171 sig_type=std_logic lab=TANKN}
C {devices/lab_pin.sym} 400 3130 0 0 {name=l172 sig_type=std_logic lab=VAR_N}
T {matches C12} 340 3150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 3100 0 0 {name=C14 model=cap_cmim w=11.2e-6 l=11.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 3070 0 0 {name=l173 sig_type=std_logic lab=VAR_P}
C {devices/lab_pin.sym} 800 3130 0 0 {name=l174 sig_type=std_logic lab=VAR_N}
T {0.19 pF across: flattens the LSB over the codes} 740 3150 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1200 3100 0 0 {name=R6 w=0.5e-6 l=68e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 3070 0 0 {name=l175 sig_type=std_logic lab=VAR_P}
C {devices/lab_pin.sym} 1200 3130 0 0 {name=l176 sig_type=std_logic lab=VAR_BIAS}
T {200 kOhm: under 1% of the tank loss} 1140 3150 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1600 3100 0 0 {name=R7 w=0.5e-6 l=68e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1600 3070 0 0 {name=l177 sig_type=std_logic lab=VAR_N}
C {devices/lab_pin.sym} 1600 3130 0 0 {name=l178 sig_type=std_logic lab=VAR_BIAS}
T {matches R6} 1540 3150 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 3400 0 0 {name=R8 w=0.5e-6 l=34e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 3370 0 0 {name=l179 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 3430 0 0 {name=l180 sig_type=std_logic lab=VAR_BIAS}
T {4 x 100 kOhm: 3 uA, VAR_BIAS at 3/4 VDD} -60 3450 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 400 3400 0 0 {name=R9 w=0.5e-6 l=34e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 3370 0 0 {name=l181 sig_type=std_logic lab=VAR_BIAS}
C {devices/lab_pin.sym} 400 3430 0 0 {name=l182 sig_type=std_logic lab=DIVIDER[0]}
T {matches R8} 340 3450 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 800 3400 0 0 {name=R10 w=0.5e-6 l=34e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 3370 0 0 {name=l183 sig_type=std_logic lab=DIVIDER[0]}
C {devices/lab_pin.sym} 800 3430 0 0 {name=l184 sig_type=std_logic lab=DIVIDER[1]}
T {matches R8} 740 3450 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1200 3400 0 0 {name=R11 w=0.5e-6 l=34e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 3370 0 0 {name=l185 sig_type=std_logic lab=DIVIDER[1]}
C {devices/lab_pin.sym} 1200 3430 0 0 {name=l186 sig_type=std_logic lab=VSS}
T {matches R8} 1140 3450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 3400 0 0 {name=C15 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 3370 0 0 {name=l187 sig_type=std_logic lab=VAR_BIAS}
C {devices/lab_pin.sym} 1600 3430 0 0 {name=l188 sig_type=std_logic lab=VSS}
T {0.15 pF decoupling of the bias} 1540 3450 0 0 0.2 0.2 {}
T {The varactor gates sit at 3/4 VDD behind C12 and C13, so no oxide sees the VDD centre tap
plus the swing. FINE drives source and drain. A low bit inverts the channel (1.22 fF a device)
and a high bit depletes it (0.61 fF), so a larger code gives a higher frequency.} 1900 3060 0 0 0.22 0.22 {}

C {sg13g2_pr/sg13_lv_rf_nmos.sym} 0 3700 0 0 {name=M34 l=0.13u w=0.15u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 3670 0 0 {name=l189 sig_type=std_logic lab=FINE[0]}
C {devices/lab_pin.sym} -20 3700 0 0 {name=l190 sig_type=std_logic lab=VAR_P}
C {devices/lab_pin.sym} 20 3730 0 0 {name=l191 sig_type=std_logic lab=FINE[0]}
C {devices/lab_pin.sym} 20 3700 0 0 {name=l192 sig_type=std_logic lab=VSS}
T {minimum device: one LSB} -60 3750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 400 3700 0 0 {name=M35 l=0.13u w=0.15u ng=1 m=2 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 3670 0 0 {name=l193 sig_type=std_logic lab=FINE[1]}
C {devices/lab_pin.sym} 380 3700 0 0 {name=l194 sig_type=std_logic lab=VAR_P}
C {devices/lab_pin.sym} 420 3730 0 0 {name=l195 sig_type=std_logic lab=FINE[1]}
C {devices/lab_pin.sym} 420 3700 0 0 {name=l196 sig_type=std_logic lab=VSS}
T {2 LSB} 340 3750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 800 3700 0 0 {name=M36 l=0.13u w=0.15u ng=1 m=4 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 3670 0 0 {name=l197 sig_type=std_logic lab=FINE[2]}
C {devices/lab_pin.sym} 780 3700 0 0 {name=l198 sig_type=std_logic lab=VAR_P}
C {devices/lab_pin.sym} 820 3730 0 0 {name=l199 sig_type=std_logic lab=FINE[2]}
C {devices/lab_pin.sym} 820 3700 0 0 {name=l200 sig_type=std_logic lab=VSS}
T {4 LSB} 740 3750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1200 3700 0 0 {name=M37 l=0.13u w=0.15u ng=1 m=8 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 3670 0 0 {name=l201 sig_type=std_logic lab=FINE[3]}
C {devices/lab_pin.sym} 1180 3700 0 0 {name=l202 sig_type=std_logic lab=VAR_P}
C {devices/lab_pin.sym} 1220 3730 0 0 {name=l203 sig_type=std_logic lab=FINE[3]}
C {devices/lab_pin.sym} 1220 3700 0 0 {name=l204 sig_type=std_logic lab=VSS}
T {8 LSB} 1140 3750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1600 3700 0 0 {name=M38 l=0.13u w=0.15u ng=1 m=16 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 3670 0 0 {name=l205 sig_type=std_logic lab=FINE[4]}
C {devices/lab_pin.sym} 1580 3700 0 0 {name=l206 sig_type=std_logic lab=VAR_P}
C {devices/lab_pin.sym} 1620 3730 0 0 {name=l207 sig_type=std_logic lab=FINE[4]}
C {devices/lab_pin.sym} 1620 3700 0 0 {name=l208 sig_type=std_logic lab=VSS}
T {16 LSB} 1540 3750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2000 3700 0 0 {name=M39 l=0.13u w=0.15u ng=1 m=32 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 3670 0 0 {name=l209 sig_type=std_logic lab=FINE[5]}
C {devices/lab_pin.sym} 1980 3700 0 0 {name=l210 sig_type=std_logic lab=VAR_P}
C {devices/lab_pin.sym} 2020 3730 0 0 {name=l211 sig_type=std_logic lab=FINE[5]}
C {devices/lab_pin.sym} 2020 3700 0 0 {name=l212 sig_type=std_logic lab=VSS}
T {32 LSB} 1940 3750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2400 3700 0 0 {name=M40 l=0.13u w=0.15u ng=1 m=64 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 3670 0 0 {name=l213 sig_type=std_logic lab=FINE[6]}
C {devices/lab_pin.sym} 2380 3700 0 0 {name=l214 sig_type=std_logic lab=VAR_P}
C {devices/lab_pin.sym} 2420 3730 0 0 {name=l215 sig_type=std_logic lab=FINE[6]}
C {devices/lab_pin.sym} 2420 3700 0 0 {name=l216 sig_type=std_logic lab=VSS}
T {64 LSB} 2340 3750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2800 3700 0 0 {name=M41 l=0.13u w=0.15u ng=1 m=128 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 3670 0 0 {name=l217 sig_type=std_logic lab=FINE[7]}
C {devices/lab_pin.sym} 2780 3700 0 0 {name=l218 sig_type=std_logic lab=VAR_P}
C {devices/lab_pin.sym} 2820 3730 0 0 {name=l219 sig_type=std_logic lab=FINE[7]}
C {devices/lab_pin.sym} 2820 3700 0 0 {name=l220 sig_type=std_logic lab=VSS}
T {128 LSB} 2740 3750 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_rf_nmos.sym} 0 4000 0 0 {name=M42 l=0.13u w=0.15u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 3970 0 0 {name=l221 sig_type=std_logic lab=FINE[0]}
C {devices/lab_pin.sym} -20 4000 0 0 {name=l222 sig_type=std_logic lab=VAR_N}
C {devices/lab_pin.sym} 20 4030 0 0 {name=l223 sig_type=std_logic lab=FINE[0]}
C {devices/lab_pin.sym} 20 4000 0 0 {name=l224 sig_type=std_logic lab=VSS}
T {matches M34} -60 4050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 400 4000 0 0 {name=M43 l=0.13u w=0.15u ng=1 m=2 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 3970 0 0 {name=l225 sig_type=std_logic lab=FINE[1]}
C {devices/lab_pin.sym} 380 4000 0 0 {name=l226 sig_type=std_logic lab=VAR_N}
C {devices/lab_pin.sym} 420 4030 0 0 {name=l227 sig_type=std_logic lab=FINE[1]}
C {devices/lab_pin.sym} 420 4000 0 0 {name=l228 sig_type=std_logic lab=VSS}
T {matches M35} 340 4050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 800 4000 0 0 {name=M44 l=0.13u w=0.15u ng=1 m=4 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 3970 0 0 {name=l229 sig_type=std_logic lab=FINE[2]}
C {devices/lab_pin.sym} 780 4000 0 0 {name=l230 sig_type=std_logic lab=VAR_N}
C {devices/lab_pin.sym} 820 4030 0 0 {name=l231 sig_type=std_logic lab=FINE[2]}
C {devices/lab_pin.sym} 820 4000 0 0 {name=l232 sig_type=std_logic lab=VSS}
T {matches M36} 740 4050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1200 4000 0 0 {name=M45 l=0.13u w=0.15u ng=1 m=8 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 3970 0 0 {name=l233 sig_type=std_logic lab=FINE[3]}
C {devices/lab_pin.sym} 1180 4000 0 0 {name=l234 sig_type=std_logic lab=VAR_N}
C {devices/lab_pin.sym} 1220 4030 0 0 {name=l235 sig_type=std_logic lab=FINE[3]}
C {devices/lab_pin.sym} 1220 4000 0 0 {name=l236 sig_type=std_logic lab=VSS}
T {matches M37} 1140 4050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1600 4000 0 0 {name=M46 l=0.13u w=0.15u ng=1 m=16 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 3970 0 0 {name=l237 sig_type=std_logic lab=FINE[4]}
C {devices/lab_pin.sym} 1580 4000 0 0 {name=l238 sig_type=std_logic lab=VAR_N}
C {devices/lab_pin.sym} 1620 4030 0 0 {name=l239 sig_type=std_logic lab=FINE[4]}
C {devices/lab_pin.sym} 1620 4000 0 0 {name=l240 sig_type=std_logic lab=VSS}
T {matches M38} 1540 4050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2000 4000 0 0 {name=M47 l=0.13u w=0.15u ng=1 m=32 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 3970 0 0 {name=l241 sig_type=std_logic lab=FINE[5]}
C {devices/lab_pin.sym} 1980 4000 0 0 {name=l242 sig_type=std_logic lab=VAR_N}
C {devices/lab_pin.sym} 2020 4030 0 0 {name=l243 sig_type=std_logic lab=FINE[5]}
C {devices/lab_pin.sym} 2020 4000 0 0 {name=l244 sig_type=std_logic lab=VSS}
T {matches M39} 1940 4050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2400 4000 0 0 {name=M48 l=0.13u w=0.15u ng=1 m=64 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 3970 0 0 {name=l245 sig_type=std_logic lab=FINE[6]}
C {devices/lab_pin.sym} 2380 4000 0 0 {name=l246 sig_type=std_logic lab=VAR_N}
C {devices/lab_pin.sym} 2420 4030 0 0 {name=l247 sig_type=std_logic lab=FINE[6]}
C {devices/lab_pin.sym} 2420 4000 0 0 {name=l248 sig_type=std_logic lab=VSS}
T {matches M40} 2340 4050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2800 4000 0 0 {name=M49 l=0.13u w=0.15u ng=1 m=128 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 3970 0 0 {name=l249 sig_type=std_logic lab=FINE[7]}
C {devices/lab_pin.sym} 2780 4000 0 0 {name=l250 sig_type=std_logic lab=VAR_N}
C {devices/lab_pin.sym} 2820 4030 0 0 {name=l251 sig_type=std_logic lab=FINE[7]}
C {devices/lab_pin.sym} 2820 4000 0 0 {name=l252 sig_type=std_logic lab=VSS}
T {matches M41} 2740 4050 0 0 0.2 0.2 {}

T {---- estimated wire loads ----} -700 4240 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 4400 0 0 {name=C16 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 0 4370 0 0 {name=l253 sig_type=std_logic lab=TANKP}
C {devices/lab_pin.sym} 0 4430 0 0 {name=l254 sig_type=std_logic lab=VSS}
T {tank bus to coil and banks} -60 4450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 4400 0 0 {name=C17 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 300 4370 0 0 {name=l255 sig_type=std_logic lab=TANKN}
C {devices/lab_pin.sym} 300 4430 0 0 {name=l256 sig_type=std_logic lab=VSS}
T {tank bus to coil and banks} 240 4480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 4400 0 0 {name=C18 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 600 4370 0 0 {name=l257 sig_type=std_logic lab=VAR_P}
C {devices/lab_pin.sym} 600 4430 0 0 {name=l258 sig_type=std_logic lab=VSS}
T {gate bus of 255 varactors} 540 4450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 4400 0 0 {name=C19 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 900 4370 0 0 {name=l259 sig_type=std_logic lab=VAR_N}
C {devices/lab_pin.sym} 900 4430 0 0 {name=l260 sig_type=std_logic lab=VSS}
T {gate bus of 255 varactors} 840 4480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 4400 0 0 {name=C20 model=cparasitic C=15f spiceprefix=X}
C {devices/lab_pin.sym} 1200 4370 0 0 {name=l261 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1200 4430 0 0 {name=l262 sig_type=std_logic lab=VSS}
T {pair sources to tail devices} 1140 4450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 4400 0 0 {name=C21 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 1500 4370 0 0 {name=l263 sig_type=std_logic lab=CAP_P[0]}
C {devices/lab_pin.sym} 1500 4430 0 0 {name=l264 sig_type=std_logic lab=VSS}
T {switch node, 1 fF per unit} 1440 4450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 4400 0 0 {name=C22 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1800 4370 0 0 {name=l265 sig_type=std_logic lab=CAP_P[1]}
C {devices/lab_pin.sym} 1800 4430 0 0 {name=l266 sig_type=std_logic lab=VSS}
T {scales with the bit} 1740 4450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 4400 0 0 {name=C23 model=cparasitic C=4f spiceprefix=X}
C {devices/lab_pin.sym} 2100 4370 0 0 {name=l267 sig_type=std_logic lab=CAP_P[2]}
C {devices/lab_pin.sym} 2100 4430 0 0 {name=l268 sig_type=std_logic lab=VSS}
T {scales with the bit} 2040 4450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2400 4400 0 0 {name=C24 model=cparasitic C=8f spiceprefix=X}
C {devices/lab_pin.sym} 2400 4370 0 0 {name=l269 sig_type=std_logic lab=CAP_P[3]}
C {devices/lab_pin.sym} 2400 4430 0 0 {name=l270 sig_type=std_logic lab=VSS}
T {scales with the bit} 2340 4450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2700 4400 0 0 {name=C25 model=cparasitic C=16f spiceprefix=X}
C {devices/lab_pin.sym} 2700 4370 0 0 {name=l271 sig_type=std_logic lab=CAP_P[4]}
C {devices/lab_pin.sym} 2700 4430 0 0 {name=l272 sig_type=std_logic lab=VSS}
T {scales with the bit} 2640 4450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3000 4400 0 0 {name=C26 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 3000 4370 0 0 {name=l273 sig_type=std_logic lab=CAP_N[0]}
C {devices/lab_pin.sym} 3000 4430 0 0 {name=l274 sig_type=std_logic lab=VSS}
T {matches C21} 2940 4450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3300 4400 0 0 {name=C27 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 3300 4370 0 0 {name=l275 sig_type=std_logic lab=CAP_N[1]}
C {devices/lab_pin.sym} 3300 4430 0 0 {name=l276 sig_type=std_logic lab=VSS}
T {matches C22} 3240 4450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3600 4400 0 0 {name=C28 model=cparasitic C=4f spiceprefix=X}
C {devices/lab_pin.sym} 3600 4370 0 0 {name=l277 sig_type=std_logic lab=CAP_N[2]}
C {devices/lab_pin.sym} 3600 4430 0 0 {name=l278 sig_type=std_logic lab=VSS}
T {matches C23} 3540 4450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3900 4400 0 0 {name=C29 model=cparasitic C=8f spiceprefix=X}
C {devices/lab_pin.sym} 3900 4370 0 0 {name=l279 sig_type=std_logic lab=CAP_N[3]}
C {devices/lab_pin.sym} 3900 4430 0 0 {name=l280 sig_type=std_logic lab=VSS}
T {matches C24} 3840 4450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4200 4400 0 0 {name=C30 model=cparasitic C=16f spiceprefix=X}
C {devices/lab_pin.sym} 4200 4370 0 0 {name=l281 sig_type=std_logic lab=CAP_N[4]}
C {devices/lab_pin.sym} 4200 4430 0 0 {name=l282 sig_type=std_logic lab=VSS}
T {matches C25} 4140 4450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4500 4400 0 0 {name=C31[7:0] model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 4500 4370 0 0 {name=l283 sig_type=std_logic lab=FINE[7:0]}
C {devices/lab_pin.sym} 4500 4430 0 0 {name=l284 sig_type=std_logic lab=VSS}
T {varactor control lines} 4440 4450 0 0 0.2 0.2 {}

C {devices/iopin.sym} -600 -100 0 0 {name=p1 lab=TANKP}
C {devices/iopin.sym} -600 -60 0 0 {name=p2 lab=TANKN}
C {devices/ipin.sym} -600 -20 0 0 {name=p3 lab=BAND[4:0]}
C {devices/ipin.sym} -600 20 0 0 {name=p4 lab=FINE[7:0]}
C {devices/iopin.sym} -600 60 0 0 {name=p5 lab=IB}
C {devices/ipin.sym} -600 100 0 0 {name=p6 lab=EN}
C {devices/iopin.sym} -600 140 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -600 180 0 0 {name=p8 lab=VSS}
