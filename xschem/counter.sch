v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {==============================================================
counter.sch : CKFB Johnson counter, retiming, stop gate, watchdog
==============================================================} -1800 -1100 0 0 0.3 0.3 {}
T {ports} -1800 -960 0 0 0.25 0.25 {}
T {reset and clock inverters} -1460 -960 0 0 0.25 0.25 {}
T {Johnson ring} -1460 -460 0 0 0.25 0.25 {}
T {retiming and sampled count} -1460 -40 0 0 0.25 0.25 {}
T {stop gate and early flag} -560 -40 0 0 0.25 0.25 {}
T {reference watchdog} -1460 400 0 0 0.25 0.25 {}
T {wire loads} 400 -460 0 0 0.25 0.25 {}
T {The ring shifts on every CK rise. Each stage inverts, so the chain runs through the QB outputs and
the last stage closes the ring through its Q buffer, which gives J <= \{J[6:0], ~J[7]\}. Odd stages
are built to clear to Q high, so every J is zero in reset. The J taps hang off the chain, one
inverter on even stages and two on odd ones, and place the J data window around the CKR edge.} -1460 -160 0 0 0.2 0.2 {}
T {CKR rises about three gate delays after the first CK fall that follows FREF_DLY. EARLY samples
PASSED at that CKR edge, so it is 1 exactly when the stop gate passed its CK edge before the fall,
which is when CK was low at FREF_DLY. The flag and the count are thus taken at the same instant,
and a reading whose retiming slips by a cycle still gives a consistent count and sign.} -1460 280 0 0 0.2 0.2 {}
T {CK8 is J[3] xor J[7], CK/8, glitch free because one J bit changes per CK cycle. Each FREF_DLY
rise clears the ripple counter through a pulse of about 0.4 ns. The eighth CK8 rise after the clear sets
LOST, so REF_OK falls 56 to 64 CK cycles after the last reference edge plus the ripple delay, and
the next FREF_DLY edge raises it again. The D input of LOST is tied to VDD.} -1460 1000 0 0 0.2 0.2 {}

C {devices/ipin.sym} -1760 -920 0 0 {name=p1 lab=CK}
C {devices/ipin.sym} -1760 -880 0 0 {name=p2 lab=FREF_DLY}
C {devices/ipin.sym} -1760 -840 0 0 {name=p3 lab=RSTN}
C {devices/opin.sym} -1640 -920 0 0 {name=p4 lab=COUNT[7:0]}
C {devices/opin.sym} -1640 -880 0 0 {name=p5 lab=EARLY}
C {devices/opin.sym} -1640 -840 0 0 {name=p6 lab=CK_TDC}
C {devices/opin.sym} -1640 -800 0 0 {name=p7 lab=REF_OK}
C {devices/iopin.sym} -1760 -760 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} -1760 -720 0 0 {name=p9 lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} -1400 -880 0 0 {name=MRSTP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -1420 -880 0 0 {name=l1 sig_type=std_logic lab=RSTN}
C {devices/lab_pin.sym} -1380 -910 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -1380 -850 0 1 {name=l3 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} -1380 -880 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {RST drives about 25 fF} -1480 -830 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} -1400 -680 0 0 {name=MRSTN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -1420 -680 0 0 {name=l5 sig_type=std_logic lab=RSTN}
C {devices/lab_pin.sym} -1380 -710 0 1 {name=l6 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} -1380 -650 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -1380 -680 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {RST falls well inside one CK
period after RSTN rises} -1480 -630 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} -1100 -880 0 0 {name=MCKBP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -1120 -880 0 0 {name=l9 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} -1080 -910 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -1080 -850 0 1 {name=l11 sig_type=std_logic lab=CKB}
C {devices/lab_pin.sym} -1080 -880 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {CKB only gates the stop
gate's ENABLE discharge} -1180 -830 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} -1100 -680 0 0 {name=MCKBN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -1120 -680 0 0 {name=l13 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} -1080 -710 0 1 {name=l14 sig_type=std_logic lab=CKB}
C {devices/lab_pin.sym} -1080 -650 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -1080 -680 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {as MCKBP} -1180 -630 0 0 0.2 0.2 {}

C {counter_tspc_even.sym} -1300 -300 0 0 {name=xring0}
C {devices/lab_pin.sym} -1400 -330 0 0 {name=l17 sig_type=std_logic lab=LOOP}
C {devices/lab_pin.sym} -1400 -300 0 0 {name=l18 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} -1400 -270 0 0 {name=l19 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} -1200 -320 0 1 {name=l20 sig_type=std_logic lab=CHAIN[0]}
C {devices/lab_pin.sym} -1200 -280 0 1 {name=l21 sig_type=std_logic lab=J[0]}
C {devices/lab_pin.sym} -1320 -380 0 0 {name=l22 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -1280 -220 0 1 {name=l23 sig_type=std_logic lab=VSS}
T {ring stage, sized in its cell} -1380 -200 0 0 0.2 0.2 {}

C {counter_tspc_odd.sym} -1000 -300 0 0 {name=xring1}
C {devices/lab_pin.sym} -1100 -345 0 0 {name=l24 sig_type=std_logic lab=CHAIN[0]}
C {devices/lab_pin.sym} -1100 -315 0 0 {name=l25 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} -1100 -285 0 0 {name=l26 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} -1100 -255 0 0 {name=l27 sig_type=std_logic lab=RSTN}
C {devices/lab_pin.sym} -900 -330 0 1 {name=l28 sig_type=std_logic lab=CHAIN[1]}
C {devices/lab_pin.sym} -900 -300 0 1 {name=l29 sig_type=std_logic lab=STATE[1]}
C {devices/lab_pin.sym} -900 -270 0 1 {name=l30 sig_type=std_logic lab=J[1]}
C {devices/lab_pin.sym} -1020 -390 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -980 -210 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {ring stage, sized in its cell} -1080 -200 0 0 0.2 0.2 {}

C {counter_tspc_even.sym} -700 -300 0 0 {name=xring2}
C {devices/lab_pin.sym} -800 -330 0 0 {name=l33 sig_type=std_logic lab=CHAIN[1]}
C {devices/lab_pin.sym} -800 -300 0 0 {name=l34 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} -800 -270 0 0 {name=l35 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} -600 -320 0 1 {name=l36 sig_type=std_logic lab=CHAIN[2]}
C {devices/lab_pin.sym} -600 -280 0 1 {name=l37 sig_type=std_logic lab=J[2]}
C {devices/lab_pin.sym} -720 -380 0 0 {name=l38 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -680 -220 0 1 {name=l39 sig_type=std_logic lab=VSS}
T {as xring0} -780 -200 0 0 0.2 0.2 {}

C {counter_tspc_odd.sym} -400 -300 0 0 {name=xring3}
C {devices/lab_pin.sym} -500 -345 0 0 {name=l40 sig_type=std_logic lab=CHAIN[2]}
C {devices/lab_pin.sym} -500 -315 0 0 {name=l41 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} -500 -285 0 0 {name=l42 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} -500 -255 0 0 {name=l43 sig_type=std_logic lab=RSTN}
C {devices/lab_pin.sym} -300 -330 0 1 {name=l44 sig_type=std_logic lab=CHAIN[3]}
C {devices/lab_pin.sym} -300 -300 0 1 {name=l45 sig_type=std_logic lab=STATE[3]}
C {devices/lab_pin.sym} -300 -270 0 1 {name=l46 sig_type=std_logic lab=J[3]}
C {devices/lab_pin.sym} -420 -390 0 0 {name=l47 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -380 -210 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {as xring1} -480 -200 0 0 0.2 0.2 {}

C {counter_tspc_even.sym} -100 -300 0 0 {name=xring4}
C {devices/lab_pin.sym} -200 -330 0 0 {name=l49 sig_type=std_logic lab=CHAIN[3]}
C {devices/lab_pin.sym} -200 -300 0 0 {name=l50 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} -200 -270 0 0 {name=l51 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 0 -320 0 1 {name=l52 sig_type=std_logic lab=CHAIN[4]}
C {devices/lab_pin.sym} 0 -280 0 1 {name=l53 sig_type=std_logic lab=J[4]}
C {devices/lab_pin.sym} -120 -380 0 0 {name=l54 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -80 -220 0 1 {name=l55 sig_type=std_logic lab=VSS}
T {as xring0} -180 -200 0 0 0.2 0.2 {}

C {counter_tspc_odd.sym} 200 -300 0 0 {name=xring5}
C {devices/lab_pin.sym} 100 -345 0 0 {name=l56 sig_type=std_logic lab=CHAIN[4]}
C {devices/lab_pin.sym} 100 -315 0 0 {name=l57 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 100 -285 0 0 {name=l58 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 100 -255 0 0 {name=l59 sig_type=std_logic lab=RSTN}
C {devices/lab_pin.sym} 300 -330 0 1 {name=l60 sig_type=std_logic lab=CHAIN[5]}
C {devices/lab_pin.sym} 300 -300 0 1 {name=l61 sig_type=std_logic lab=STATE[5]}
C {devices/lab_pin.sym} 300 -270 0 1 {name=l62 sig_type=std_logic lab=J[5]}
C {devices/lab_pin.sym} 180 -390 0 0 {name=l63 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 -210 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {as xring1} 120 -200 0 0 0.2 0.2 {}

C {counter_tspc_even.sym} 500 -300 0 0 {name=xring6}
C {devices/lab_pin.sym} 400 -330 0 0 {name=l65 sig_type=std_logic lab=CHAIN[5]}
C {devices/lab_pin.sym} 400 -300 0 0 {name=l66 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 400 -270 0 0 {name=l67 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 600 -320 0 1 {name=l68 sig_type=std_logic lab=CHAIN[6]}
C {devices/lab_pin.sym} 600 -280 0 1 {name=l69 sig_type=std_logic lab=J[6]}
C {devices/lab_pin.sym} 480 -380 0 0 {name=l70 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 -220 0 1 {name=l71 sig_type=std_logic lab=VSS}
T {as xring0} 420 -200 0 0 0.2 0.2 {}

C {counter_tspc_odd.sym} 800 -300 0 0 {name=xring7}
C {devices/lab_pin.sym} 700 -345 0 0 {name=l72 sig_type=std_logic lab=CHAIN[6]}
C {devices/lab_pin.sym} 700 -315 0 0 {name=l73 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 700 -285 0 0 {name=l74 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 700 -255 0 0 {name=l75 sig_type=std_logic lab=RSTN}
C {devices/lab_pin.sym} 900 -330 0 1 {name=l76 sig_type=std_logic lab=CHAIN[7]}
C {devices/lab_pin.sym} 900 -300 0 1 {name=l77 sig_type=std_logic lab=LOOP}
C {devices/lab_pin.sym} 900 -270 0 1 {name=l78 sig_type=std_logic lab=J[7]}
C {devices/lab_pin.sym} 780 -390 0 0 {name=l79 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 -210 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {as xring1, Q closes the ring} 720 -200 0 0 0.2 0.2 {}

C {counter_retime.sym} -1300 100 0 0 {name=xretime}
C {devices/lab_pin.sym} -1400 80 0 0 {name=l81 sig_type=std_logic lab=FREF_DLY}
C {devices/lab_pin.sym} -1400 120 0 0 {name=l82 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} -1200 100 0 1 {name=l83 sig_type=std_logic lab=CKR}
C {devices/lab_pin.sym} -1320 30 0 0 {name=l84 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -1280 170 0 1 {name=l85 sig_type=std_logic lab=VSS}
T {sized in its cell} -1380 190 0 0 0.2 0.2 {}

C {counter_hold.sym} -900 100 0 0 {name=xcount[7:0]}
C {devices/lab_pin.sym} -1000 70 0 0 {name=l86 sig_type=std_logic lab=J[7:0]}
C {devices/lab_pin.sym} -1000 100 0 0 {name=l87 sig_type=std_logic lab=CKR}
C {devices/lab_pin.sym} -1000 130 0 0 {name=l88 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} -800 100 0 1 {name=l89 sig_type=std_logic lab=COUNT[7:0]}
C {devices/lab_pin.sym} -920 20 0 0 {name=l90 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -880 180 0 1 {name=l91 sig_type=std_logic lab=VSS}
T {static outputs, sized in
their cell} -980 200 0 0 0.2 0.2 {}

C {counter_hold.sym} -400 100 0 0 {name=xearly}
C {devices/lab_pin.sym} -500 70 0 0 {name=l92 sig_type=std_logic lab=PASSED}
C {devices/lab_pin.sym} -500 100 0 0 {name=l93 sig_type=std_logic lab=CKR}
C {devices/lab_pin.sym} -500 130 0 0 {name=l94 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} -300 100 0 1 {name=l95 sig_type=std_logic lab=EARLY}
C {devices/lab_pin.sym} -420 20 0 0 {name=l96 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -380 180 0 1 {name=l97 sig_type=std_logic lab=VSS}
T {as xcount} -480 200 0 0 0.2 0.2 {}

C {counter_stop.sym} 0 100 0 0 {name=xstop}
C {devices/lab_pin.sym} -100 70 0 0 {name=l98 sig_type=std_logic lab=FREF_DLY}
C {devices/lab_pin.sym} -100 100 0 0 {name=l99 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} -100 130 0 0 {name=l100 sig_type=std_logic lab=CKB}
C {devices/lab_pin.sym} 100 80 0 1 {name=l101 sig_type=std_logic lab=PASSED}
C {devices/lab_pin.sym} 100 120 0 1 {name=l102 sig_type=std_logic lab=CK_TDC}
C {devices/lab_pin.sym} -20 20 0 0 {name=l103 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 180 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {sized in its cell} -80 200 0 0 0.2 0.2 {}

C {sg13g2_stdcells/sg13g2_xor2_1.sym} -1300 500 0 0 {name=xdivide VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} -1360 480 0 0 {name=l105 sig_type=std_logic lab=J[3]}
C {devices/lab_pin.sym} -1360 520 0 0 {name=l106 sig_type=std_logic lab=J[7]}
C {devices/lab_pin.sym} -1240 500 0 1 {name=l107 sig_type=std_logic lab=CK8}
T {unit drive, 440 MHz at most} -1380 550 0 0 0.2 0.2 {}

C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} -1000 500 0 0 {name=xlate VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} -1040 500 0 0 {name=l108 sig_type=std_logic lab=FREF_DLY}
C {devices/lab_pin.sym} -960 500 0 1 {name=l109 sig_type=std_logic lab=FREF_LATE}
T {sets the clear pulse width} -1080 550 0 0 0.2 0.2 {}

C {sg13g2_stdcells/sg13g2_inv_1.sym} -800 500 0 0 {name=xlate_b VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} -840 500 0 0 {name=l110 sig_type=std_logic lab=FREF_LATE}
C {devices/lab_pin.sym} -760 500 0 1 {name=l111 sig_type=std_logic lab=FREF_LATE_B}
T {unit drive} -880 550 0 0 0.2 0.2 {}

C {sg13g2_stdcells/sg13g2_nand2_1.sym} -550 500 0 0 {name=xedge VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} -610 480 0 0 {name=l112 sig_type=std_logic lab=FREF_DLY}
C {devices/lab_pin.sym} -610 520 0 0 {name=l113 sig_type=std_logic lab=FREF_LATE_B}
C {devices/lab_pin.sym} -490 500 0 1 {name=l114 sig_type=std_logic lab=EDGE_B}
T {unit drive} -630 550 0 0 0.2 0.2 {}

C {sg13g2_stdcells/sg13g2_and2_1.sym} -250 500 0 0 {name=xclear VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} -310 480 0 0 {name=l115 sig_type=std_logic lab=EDGE_B}
C {devices/lab_pin.sym} -310 520 0 0 {name=l116 sig_type=std_logic lab=RSTN}
C {devices/lab_pin.sym} -190 500 0 1 {name=l117 sig_type=std_logic lab=WATCH_RESET_B}
T {drives four reset inputs} -330 550 0 0 0.2 0.2 {}

C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} -1300 800 0 0 {name=xtick0 VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} -1390 780 0 0 {name=l118 sig_type=std_logic lab=CK8}
C {devices/lab_pin.sym} -1390 800 0 0 {name=l119 sig_type=std_logic lab=TICK_B[0]}
C {devices/lab_pin.sym} -1390 820 0 0 {name=l120 sig_type=std_logic lab=WATCH_RESET_B}
C {devices/lab_pin.sym} -1210 780 0 1 {name=l121 sig_type=std_logic lab=TICK[0]}
C {devices/lab_pin.sym} -1210 800 0 1 {name=l122 sig_type=std_logic lab=TICK_B[0]}
T {unit drive, toggles at CK/16} -1380 860 0 0 0.2 0.2 {}

C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} -950 800 0 0 {name=xtick1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} -1040 780 0 0 {name=l123 sig_type=std_logic lab=TICK_B[0]}
C {devices/lab_pin.sym} -1040 800 0 0 {name=l124 sig_type=std_logic lab=TICK_B[1]}
C {devices/lab_pin.sym} -1040 820 0 0 {name=l125 sig_type=std_logic lab=WATCH_RESET_B}
C {devices/lab_pin.sym} -860 780 0 1 {name=l126 sig_type=std_logic lab=TICK[1]}
C {devices/lab_pin.sym} -860 800 0 1 {name=l127 sig_type=std_logic lab=TICK_B[1]}
T {unit drive} -1030 860 0 0 0.2 0.2 {}

C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} -600 800 0 0 {name=xtick2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} -690 780 0 0 {name=l128 sig_type=std_logic lab=TICK_B[1]}
C {devices/lab_pin.sym} -690 800 0 0 {name=l129 sig_type=std_logic lab=TICK_B[2]}
C {devices/lab_pin.sym} -690 820 0 0 {name=l130 sig_type=std_logic lab=WATCH_RESET_B}
C {devices/lab_pin.sym} -510 780 0 1 {name=l131 sig_type=std_logic lab=TICK[2]}
C {devices/lab_pin.sym} -510 800 0 1 {name=l132 sig_type=std_logic lab=TICK_B[2]}
T {unit drive} -680 860 0 0 0.2 0.2 {}

C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} -250 800 0 0 {name=xlost VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} -340 780 0 0 {name=l133 sig_type=std_logic lab=TICK_B[2]}
C {devices/lab_pin.sym} -340 800 0 0 {name=l134 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -340 820 0 0 {name=l135 sig_type=std_logic lab=WATCH_RESET_B}
C {devices/lab_pin.sym} -160 780 0 1 {name=l136 sig_type=std_logic lab=LOST}
C {devices/lab_pin.sym} -160 800 0 1 {name=l137 sig_type=std_logic lab=REF_OK}
T {unit drive into the logic input} -330 860 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cpara.sym} 460 -380 0 0 {name=Cck model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 460 -410 0 0 {name=l138 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 460 -350 0 0 {name=l139 sig_type=std_logic lab=VSS}
T {about 80 um along ten clock inputs} 480 -380 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cpara.sym} 460 -260 0 0 {name=Cckr model=cparasitic C=6f spiceprefix=X}
C {devices/lab_pin.sym} 460 -290 0 0 {name=l140 sig_type=std_logic lab=CKR}
C {devices/lab_pin.sym} 460 -230 0 0 {name=l141 sig_type=std_logic lab=VSS}
T {about 50 um along nine flops} 480 -260 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cpara.sym} 460 -140 0 0 {name=Cfref model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 460 -170 0 0 {name=l142 sig_type=std_logic lab=FREF_DLY}
C {devices/lab_pin.sym} 460 -110 0 0 {name=l143 sig_type=std_logic lab=VSS}
T {retiming flop, stop gate, watchdog} 480 -140 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cpara.sym} 460 -20 0 0 {name=Cloop model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 460 -50 0 0 {name=l144 sig_type=std_logic lab=LOOP}
C {devices/lab_pin.sym} 460 10 0 0 {name=l145 sig_type=std_logic lab=VSS}
T {ring folded, last stage beside the first} 480 -20 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cpara.sym} 460 100 0 0 {name=Cj[7:0] model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 460 70 0 0 {name=l146 sig_type=std_logic lab=J[7:0]}
C {devices/lab_pin.sym} 460 130 0 0 {name=l147 sig_type=std_logic lab=VSS}
T {ring to COUNT flops, about 20 um} 480 100 0 0 0.2 0.2 {}
