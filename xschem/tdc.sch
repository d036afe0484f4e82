v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {==============================================================
tdc.sch : 4-bit vernier TDC between FREF_DLY and CK_TDC
==============================================================} -800 -620 0 0 0.3 0.3 {}
T {ports} -800 -500 0 0 0.25 0.25 {}
T {stop gate copy} -500 -240 0 0 0.25 0.25 {}
T {edge capture} -140 -500 0 0 0.25 0.25 {}
T {vernier lines, nodes 0 to 20} 260 -500 0 0 0.25 0.25 {}
T {arbiters, node k sets bit k-1 of Q} 660 -500 0 0 0.25 0.25 {}
T {latch enables} 1160 -500 0 0 0.25 0.25 {}
T {wire loads} -140 300 0 0 0.25 0.25 {}
T {START runs down the slow line and STOP down the fast one. Arbiter k reads 1 when START
reached node k first, so Q is a thermometer code that fills from bit 0. Nodes 17 to 20 only
load node 16 like the others and start the latch enables. After a further delay of
about 0.3 ns at tt, EN and ENB close every arbiter latch, and they open them again
after both lines are idle, so Q holds from the decision until the next conversion. Both lines re-arm while START is low.} 260 420 0 0 0.2 0.2 {}

C {devices/ipin.sym} -760 -460 0 0 {name=p1 lab=START}
C {devices/ipin.sym} -760 -420 0 0 {name=p2 lab=STOP}
C {devices/opin.sym} -660 -460 0 0 {name=p3 lab=Q[15:0]}
C {devices/iopin.sym} -760 -360 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -760 -320 0 0 {name=p5 lab=VSS}

C {tdc_replica.sym} -400 -120 0 0 {name=xreplica}
C {devices/lab_pin.sym} -500 -140 0 0 {name=l81 sig_type=std_logic lab=START}
C {devices/lab_pin.sym} -300 -140 0 1 {name=l82 sig_type=std_logic lab=START_GATED}
C {devices/lab_pin.sym} -420 -200 0 0 {name=l83 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -380 -40 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {START passes a copy of the counter stop gate, so
the offset follows the CK to CK_TDC delay} -500 -20 0 0 0.2 0.2 {}

C {tdc_capture.sym} 0 -380 0 0 {name=xcapture_start}
C {devices/lab_pin.sym} -100 -400 0 0 {name=l1 sig_type=std_logic lab=START_GATED}
C {devices/lab_pin.sym} -100 -360 0 0 {name=l2 sig_type=std_logic lab=START}
C {devices/lab_pin.sym} 100 -400 0 1 {name=l3 sig_type=std_logic lab=S[0]}
C {devices/lab_pin.sym} -20 -460 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l5 sig_type=std_logic lab=VSS}

C {tdc_capture.sym} 0 -120 0 0 {name=xcapture_stop}
C {devices/lab_pin.sym} -100 -140 0 0 {name=l6 sig_type=std_logic lab=STOP}
C {devices/lab_pin.sym} -100 -100 0 0 {name=l7 sig_type=std_logic lab=START}
C {devices/lab_pin.sym} 100 -140 0 1 {name=l8 sig_type=std_logic lab=F[0]}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -40 0 1 {name=l10 sig_type=std_logic lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 80 0 0 {name=MOFFSETP l=0.26u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 80 0 0 {name=l57 sig_type=std_logic lab=S[0]}
C {devices/lab_pin.sym} 20 50 0 1 {name=l58 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 110 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 80 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {as MOFFSETN} 60 40 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MOFFSETN l=0.26u w=1.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 200 0 0 {name=l61 sig_type=std_logic lab=S[0]}
C {devices/lab_pin.sym} 20 170 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 230 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 200 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {adds about 12 ps at tt, so the lock
point clears the stop gate also with
a CK edge as slow as in the counter
testbench; long for matching} 60 210 0 0 0.2 0.2 {}

C {tdc_stage.sym} 400 -260 0 0 {name=xstage[19:0]}
C {devices/lab_pin.sym} 300 -280 0 0 {name=l11 sig_type=std_logic lab=S[19:0]}
C {devices/lab_pin.sym} 300 -240 0 0 {name=l12 sig_type=std_logic lab=F[19:0]}
C {devices/lab_pin.sym} 500 -280 0 1 {name=l13 sig_type=std_logic lab=S[20:1]}
C {devices/lab_pin.sym} 500 -240 0 1 {name=l14 sig_type=std_logic lab=F[20:1]}
C {devices/lab_pin.sym} 380 -340 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 -180 0 1 {name=l16 sig_type=std_logic lab=VSS}

C {tdc_arbiter_rise.sym} 800 -360 0 0 {name=xrise[7:0]}
C {devices/lab_pin.sym} 700 -400 0 0 {name=l17 sig_type=std_logic lab=S[15:1:2]}
C {devices/lab_pin.sym} 700 -360 0 0 {name=l18 sig_type=std_logic lab=F[15:1:2]}
C {devices/lab_pin.sym} 700 -320 0 0 {name=l19 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 900 -400 0 1 {name=l20 sig_type=std_logic lab=Q[14:0:2]}
C {devices/lab_pin.sym} 780 -440 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 -280 0 1 {name=l22 sig_type=std_logic lab=VSS}

C {tdc_arbiter_fall.sym} 800 -100 0 0 {name=xfall[7:0]}
C {devices/lab_pin.sym} 700 -140 0 0 {name=l23 sig_type=std_logic lab=S[16:2:2]}
C {devices/lab_pin.sym} 700 -100 0 0 {name=l24 sig_type=std_logic lab=F[16:2:2]}
C {devices/lab_pin.sym} 700 -60 0 0 {name=l25 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 900 -140 0 1 {name=l26 sig_type=std_logic lab=Q[15:1:2]}
C {devices/lab_pin.sym} 780 -180 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 -20 0 1 {name=l28 sig_type=std_logic lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -720 0 0 {name=MWAIT1P l=0.4u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 -720 0 0 {name=l65 sig_type=std_logic lab=S[20]}
C {devices/lab_pin.sym} 1220 -750 0 1 {name=l66 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 -690 0 1 {name=l67 sig_type=std_logic lab=WAIT}
C {devices/lab_pin.sym} 1220 -720 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {as MWAIT1N} 1250 -770 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -600 0 0 {name=MWAIT1N l=0.4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 -600 0 0 {name=l69 sig_type=std_logic lab=S[20]}
C {devices/lab_pin.sym} 1220 -630 0 1 {name=l70 sig_type=std_logic lab=WAIT}
C {devices/lab_pin.sym} 1220 -570 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 -600 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {long and weak on purpose, holds
the latches open for the slowest
mutex at node 16} 1250 -590 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -720 0 0 {name=MWAIT2P l=0.4u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 -720 0 0 {name=l73 sig_type=std_logic lab=WAIT}
C {devices/lab_pin.sym} 1620 -750 0 1 {name=l74 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 -690 0 1 {name=l75 sig_type=std_logic lab=DONE}
C {devices/lab_pin.sym} 1620 -720 0 1 {name=l76 sig_type=std_logic lab=VDD}
T {as MWAIT1P} 1650 -770 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -600 0 0 {name=MWAIT2N l=0.4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 -600 0 0 {name=l77 sig_type=std_logic lab=WAIT}
C {devices/lab_pin.sym} 1620 -630 0 1 {name=l78 sig_type=std_logic lab=DONE}
C {devices/lab_pin.sym} 1620 -570 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 -600 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {as MWAIT1N} 1650 -590 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -400 0 0 {name=MENBP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l29 sig_type=std_logic lab=DONE}
C {devices/lab_pin.sym} 1220 -430 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 -370 0 1 {name=l31 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1220 -400 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {twice MENBN} 1250 -450 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -280 0 0 {name=MENBN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 -280 0 0 {name=l33 sig_type=std_logic lab=DONE}
C {devices/lab_pin.sym} 1220 -310 0 1 {name=l34 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1220 -250 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 -280 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {16 gates and 8 fF of wire
in about 60 ps at tt} 1250 -260 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -140 0 0 {name=MENP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 -140 0 0 {name=l37 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1220 -170 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 -110 0 1 {name=l39 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1220 -140 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {as MENBP} 1250 -190 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -20 0 0 {name=MENN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 -20 0 0 {name=l41 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1220 -50 0 1 {name=l42 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1220 10 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 -20 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {as MENBN} 1250 0 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cpara.sym} -100 380 0 0 {name=CWSTART model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} -100 350 0 0 {name=l45 sig_type=std_logic lab=START}
C {devices/lab_pin.sym} -100 410 0 0 {name=l46 sig_type=std_logic lab=VSS}
T {20 um to both captures} -80 420 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cpara.sym} -300 380 0 0 {name=CWGATED model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} -300 350 0 0 {name=l85 sig_type=std_logic lab=START_GATED}
C {devices/lab_pin.sym} -300 410 0 0 {name=l86 sig_type=std_logic lab=VSS}
T {as CWSTOP, so the copy sees
the load of the stop gate} -280 420 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cpara.sym} 100 380 0 0 {name=CWSTOP model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 100 350 0 0 {name=l47 sig_type=std_logic lab=STOP}
C {devices/lab_pin.sym} 100 410 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {10 um} 120 420 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cpara.sym} 300 380 0 0 {name=CWSLOW0 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 300 350 0 0 {name=l49 sig_type=std_logic lab=S[0]}
C {devices/lab_pin.sym} 300 410 0 0 {name=l50 sig_type=std_logic lab=VSS}
T {one stage pitch} 320 420 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cpara.sym} 500 380 0 0 {name=CWFAST0 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 500 350 0 0 {name=l51 sig_type=std_logic lab=F[0]}
C {devices/lab_pin.sym} 500 410 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {as CWSLOW0} 520 420 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cpara.sym} 1100 380 0 0 {name=CWENB model=cparasitic C=8f spiceprefix=X}
C {devices/lab_pin.sym} 1100 350 0 0 {name=l53 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1100 410 0 0 {name=l54 sig_type=std_logic lab=VSS}
T {80 um along the arbiters} 1120 420 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cpara.sym} 1300 380 0 0 {name=CWEN model=cparasitic C=8f spiceprefix=X}
C {devices/lab_pin.sym} 1300 350 0 0 {name=l55 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1300 410 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {as CWENB} 1320 420 0 0 0.2 0.2 {}
