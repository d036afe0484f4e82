v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================
bias.sch : constant-gm reference with start-up and enable
==============================================================} -760 -520 0 0 0.4 0.4 {}

T {---- Ports ----} -760 -300 0 0 0.3 0.3 {}
C {devices/ipin.sym} -700 -220 0 0 {name=p1 lab=EN}
C {devices/opin.sym} -700 -180 0 0 {name=p2 lab=IB}
C {devices/opin.sym} -700 -140 0 0 {name=p3 lab=VBN}
C {devices/iopin.sym} -700 -100 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -700 -60 0 0 {name=p5 lab=VSS}

T {---- PMOS mirror ----} -40 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=Mmirror l=2u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l2 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l3 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {Unit 50 uA source. l=2u for output
resistance, 4u fingers because one
wide finger models 0.1 V weaker.} 60 -40 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=Mpdiode l=2u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l6 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l7 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {Unit diode, matches every
PMOS copy} 460 -40 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 800 -100 0 0 {name=Mcascode_source l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -130 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l10 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 820 -70 0 1 {name=l11 sig_type=std_logic lab=cascode}
C {devices/lab_pin.sym} 820 -100 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {Quarter unit, 12.5 uA
for the cascode bias} 860 -40 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -100 0 0 {name=Mib l=2u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -130 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l14 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 1220 -70 0 1 {name=l15 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 1220 -100 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {Unit copy, 50 uA into
the DCO diode} 1260 -40 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -100 0 0 {name=Mvbn_source l=2u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -130 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 -100 0 0 {name=l18 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 1620 -70 0 1 {name=l19 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1620 -100 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {Unit copy, 50 uA into
the VBN diode} 1660 -40 0 0 0.2 0.2 {}

T {---- NMOS core and resistor ----} -40 200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=Mdiode l=2u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l21 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} -20 400 0 0 {name=l22 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 20 430 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 400 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {Core diode, moderate inversion
at 50 uA. l=2u for matching and
output resistance.} 60 460 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=Mcascode l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 1 {name=l25 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 380 300 0 0 {name=l26 sig_type=std_logic lab=cascode}
C {devices/lab_pin.sym} 420 330 0 1 {name=l27 sig_type=std_logic lab=stack}
C {devices/lab_pin.sym} 420 300 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {Holds the Mdegen drain
against VDD. Wide and short
for a low Vgs.} 460 240 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 400 500 0 0 {name=Mdegen l=2u w=16u ng=4 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 470 0 1 {name=l29 sig_type=std_logic lab=stack}
C {devices/lab_pin.sym} 380 500 0 0 {name=l30 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 420 530 0 1 {name=l31 sig_type=std_logic lab=resistor_top}
C {devices/lab_pin.sym} 420 500 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {m=4 of the core diode
sets K = 4} 460 520 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 420 700 0 0 {name=Rppd w=1e-6 l=3.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 420 670 0 1 {name=l33 sig_type=std_logic lab=resistor_top}
C {devices/lab_pin.sym} 420 730 0 1 {name=l34 sig_type=std_logic lab=resistor_tap}
T {About 0.87 kohm, flat over
temperature, small area} 500 680 0 0 0.2 0.2 {}

C {sg13g2_pr/rsil.sym} 420 900 0 0 {name=Rsil w=0.5e-6 l=72e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 420 870 0 1 {name=l35 sig_type=std_logic lab=resistor_tap}
C {devices/lab_pin.sym} 420 930 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {About 1.0 kohm. Its +3100 ppm/K
cancels most of the hot rise that
rppd alone gives at slow.} 500 880 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=Mcascode_diode l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 370 0 1 {name=l37 sig_type=std_logic lab=cascode}
C {devices/lab_pin.sym} 780 400 0 0 {name=l38 sig_type=std_logic lab=cascode}
C {devices/lab_pin.sym} 820 430 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 400 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {Narrow and long, lifts the
cascode gate to about 0.6 V} 860 460 0 0 0.2 0.2 {}

T {---- Outputs ----} 1160 200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=Mvbn l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 370 0 1 {name=l41 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l42 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1620 430 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 400 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {The divider tail unit,
w=2u l=0.5u at 50 uA} 1660 460 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=Moff_ib l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l45 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l46 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {Minimum switch, IB to
VSS when disabled} 1260 460 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 2000 400 0 0 {name=Moff_vbn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 370 0 1 {name=l49 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l50 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} 2020 430 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 400 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {Minimum switch, VBN to
VSS when disabled} 2060 460 0 0 0.2 0.2 {}

T {---- Start-up ----} 2360 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -100 0 0 {name=Mload l=20u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -130 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2380 -100 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2420 -70 0 1 {name=l55 sig_type=std_logic lab=load}
C {devices/lab_pin.sym} 2420 -100 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {Weak pull-up of about 1 uA. Its gate
stays at VSS, so the channel never switches.} 2460 -40 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -100 0 0 {name=Mload_switch l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 -130 0 1 {name=l57 sig_type=std_logic lab=load}
C {devices/lab_pin.sym} 2780 -100 0 0 {name=l58 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} 2820 -70 0 1 {name=l59 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 2820 -100 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {The switch sits below Mload and is kept
small. Switching the long channel itself
kicked the start node 0.45 V below VSS.} 2860 -40 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 2400 400 0 0 {name=Msense l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 370 0 1 {name=l61 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 2380 400 0 0 {name=l62 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 2420 430 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2420 400 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {Outdrives Mload at every
corner once ngate is up} 2460 460 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 2800 400 0 0 {name=Minject l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 370 0 1 {name=l65 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 2780 400 0 0 {name=l66 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 2820 430 0 1 {name=l67 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 2820 400 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {Source on ngate, so it is
reverse biased in operation} 2860 460 0 0 0.2 0.2 {}

T {---- Enable ----} 3160 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -100 0 0 {name=Minv_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3220 -130 0 1 {name=l69 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3180 -100 0 0 {name=l70 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 3220 -70 0 1 {name=l71 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} 3220 -100 0 1 {name=l72 sig_type=std_logic lab=VDD}
T {Minimum inverter,
drives switch gates only} 3260 -40 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 3200 400 0 0 {name=Minv_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3220 370 0 1 {name=l73 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} 3180 400 0 0 {name=l74 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 3220 430 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3220 400 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {Minimum inverter} 3260 460 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -100 0 0 {name=Moff_pgate l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3620 -130 0 1 {name=l77 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3580 -100 0 0 {name=l78 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 3620 -70 0 1 {name=l79 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 3620 -100 0 1 {name=l80 sig_type=std_logic lab=VDD}
T {Minimum switch, every PMOS
gate to VDD when disabled} 3660 -40 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 3600 400 0 0 {name=Moff_ngate l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3620 370 0 1 {name=l81 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 3580 400 0 0 {name=l82 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} 3620 430 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3620 400 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {Minimum switch, core
diode gate to VSS} 3660 460 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 4000 400 0 0 {name=Moff_start l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4020 370 0 1 {name=l85 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 4020 430 0 1 {name=l86 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3980 400 0 0 {name=l87 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} 4020 400 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {Narrow, to keep its gate
edge off the start node} 4060 460 0 0 0.2 0.2 {}

T {---- Wire loads ----} -40 1100 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 1300 0 0 {name=Cpgate model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 0 1270 0 1 {name=l89 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 0 1330 0 1 {name=l90 sig_type=std_logic lab=VSS}
T {Gate line along
five PMOS} 40 1340 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cpara.sym} 400 1300 0 0 {name=Cngate model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 400 1270 0 1 {name=l91 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 400 1330 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {Core gate line} 440 1340 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cpara.sym} 800 1300 0 0 {name=Cib model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 800 1270 0 1 {name=l93 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 800 1330 0 1 {name=l94 sig_type=std_logic lab=VSS}
T {IB to the cell edge} 840 1340 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cpara.sym} 1200 1300 0 0 {name=Cvbn model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1200 1270 0 1 {name=l95 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1200 1330 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {VBN to the cell edge} 1240 1340 0 0 0.2 0.2 {}
