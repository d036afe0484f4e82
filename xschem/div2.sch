v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {==============================================================
div2.sch : CML divide-by-two master-slave latch pair
==============================================================} -560 -820 0 0 0.4 0.4 {}

T {---- Ports ----} -560 -620 0 0 0.3 0.3 {}
C {devices/ipin.sym} -500 -540 0 0 {name=p1 lab=CKP}
C {devices/ipin.sym} -500 -500 0 0 {name=p2 lab=CKN}
C {devices/opin.sym} -400 -540 0 0 {name=p3 lab=IP}
C {devices/opin.sym} -400 -500 0 0 {name=p4 lab=IN}
C {devices/opin.sym} -400 -460 0 0 {name=p5 lab=QP}
C {devices/opin.sym} -400 -420 0 0 {name=p6 lab=QN}
C {devices/ipin.sym} -500 -460 0 0 {name=p7 lab=VBN}
C {devices/ipin.sym} -500 -420 0 0 {name=p8 lab=EN}
C {devices/iopin.sym} -500 -380 0 0 {name=p9 lab=VDD}
C {devices/iopin.sym} -500 -340 0 0 {name=p10 lab=VSS}
T {The master is transparent while CKP is high and
drives I, the slave follows half a clock later and
drives Q. The tank sits at VDD, so the clock is
AC coupled and the gates are biased at 0.71 VDD.} -560 -280 0 0 0.2 0.2 {}

T {---- Clock coupling ----} -40 -620 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 -500 0 0 {name=Cclock_p model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -530 0 1 {name=l1 sig_type=std_logic lab=CKP}
C {devices/lab_pin.sym} 0 -470 0 1 {name=l2 sig_type=std_logic lab=clock_p}
C {sg13g2_pr/cap_cmim.sym} 200 -500 0 0 {name=Cclock_n model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -530 0 1 {name=l3 sig_type=std_logic lab=CKN}
C {devices/lab_pin.sym} 200 -470 0 1 {name=l4 sig_type=std_logic lab=clock_n}
T {490 fF, about five times the clock
gates, so most of the tank swing arrives} 240 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -340 0 0 {name=Rclock_p w=0.5e-6 l=40e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -370 0 1 {name=l5 sig_type=std_logic lab=clock_bias}
C {devices/lab_pin.sym} 0 -310 0 1 {name=l6 sig_type=std_logic lab=clock_p}
C {sg13g2_pr/rppd.sym} 200 -340 0 0 {name=Rclock_n w=0.5e-6 l=40e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 -370 0 1 {name=l7 sig_type=std_logic lab=clock_bias}
C {devices/lab_pin.sym} 200 -310 0 1 {name=l8 sig_type=std_logic lab=clock_n}
T {21 kohm, corner 16 MHz} 240 -330 0 0 0.2 0.2 {}

T {---- Clock gate bias ----} -40 -220 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 -120 0 0 {name=Rbias_top w=1e-6 l=27e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -150 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 -90 0 1 {name=l10 sig_type=std_logic lab=clock_bias}
C {sg13g2_pr/rppd.sym} 0 20 0 0 {name=Rbias_bottom w=1e-6 l=65e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -10 0 1 {name=l11 sig_type=std_logic lab=clock_bias}
C {devices/lab_pin.sym} 0 50 0 1 {name=l12 sig_type=std_logic lab=bias_foot}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 140 0 0 {name=Mbias_enable l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 0 110 0 1 {name=l13 sig_type=std_logic lab=bias_foot}
C {devices/lab_pin.sym} -40 140 0 0 {name=l14 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 0 170 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 0 140 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {7 k over 17 k: 0.71 VDD, 50 uA. At 0.83 VDD
the clock pair leaves saturation and the divider
stops at 5.7 GHz at the slow corner.} 40 -110 0 0 0.2 0.2 {}
T {Opens the divider when disabled} 40 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 20 0 0 {name=Cbias model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -10 0 1 {name=l17 sig_type=std_logic lab=clock_bias}
C {devices/lab_pin.sym} 200 50 0 1 {name=l18 sig_type=std_logic lab=VSS}
T {150 fF decoupling} 240 30 0 0 0.2 0.2 {}

T {---- Enable ----} 560 -620 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -500 0 0 {name=Menable_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -530 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 580 -500 0 0 {name=l20 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 620 -470 0 1 {name=l21 sig_type=std_logic lab=enable_n}
C {devices/lab_pin.sym} 620 -500 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -380 0 0 {name=Menable_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -410 0 1 {name=l23 sig_type=std_logic lab=enable_n}
C {devices/lab_pin.sym} 580 -380 0 0 {name=l24 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 620 -350 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 -380 0 1 {name=l26 sig_type=std_logic lab=VSS}
T {Minimum inverter} 660 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -500 0 0 {name=Mpass_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -530 0 1 {name=l27 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 780 -500 0 0 {name=l28 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 820 -470 0 1 {name=l29 sig_type=std_logic lab=tail_gate}
C {devices/lab_pin.sym} 820 -500 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -380 0 0 {name=Mpass_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -410 0 1 {name=l31 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 780 -380 0 0 {name=l32 sig_type=std_logic lab=enable_n}
C {devices/lab_pin.sym} 820 -350 0 1 {name=l33 sig_type=std_logic lab=tail_gate}
C {devices/lab_pin.sym} 820 -380 0 1 {name=l34 sig_type=std_logic lab=VDD}
T {Pass gate, no DC current,
so VBN reaches the tails} 860 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -240 0 0 {name=Mtail_off l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -270 0 1 {name=l35 sig_type=std_logic lab=tail_gate}
C {devices/lab_pin.sym} 780 -240 0 0 {name=l36 sig_type=std_logic lab=enable_n}
C {devices/lab_pin.sym} 820 -210 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 -240 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {Grounds the tails when disabled} 860 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 -240 0 0 {name=Ctail_gate model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -270 0 1 {name=l39 sig_type=std_logic lab=tail_gate}
C {devices/lab_pin.sym} 1000 -210 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {340 fF holds the tail gates
against drain coupling at 2 f} 1040 -230 0 0 0.2 0.2 {}

T {---- Tails ----} 1360 180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 300 0 0 {name=Mtail_master l=0.5u w=2u ng=1 m=56 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 270 0 1 {name=l41 sig_type=std_logic lab=tail_master}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l42 sig_type=std_logic lab=tail_gate}
C {devices/lab_pin.sym} 1420 330 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 300 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 300 0 0 {name=Mtail_slave l=0.5u w=2u ng=1 m=56 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 270 0 1 {name=l45 sig_type=std_logic lab=tail_slave}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l46 sig_type=std_logic lab=tail_gate}
C {devices/lab_pin.sym} 1820 330 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 300 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {56 VBN units, 2.8 mA a latch;
40 left the slow corner short of swing} 1860 320 0 0 0.2 0.2 {}

T {---- Clock pairs ----} 1360 20 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 120 0 0 {name=Mclock_master_track l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 90 0 1 {name=l49 sig_type=std_logic lab=master_track}
C {devices/lab_pin.sym} 1280 120 0 0 {name=l50 sig_type=std_logic lab=clock_p}
C {devices/lab_pin.sym} 1320 150 0 1 {name=l51 sig_type=std_logic lab=tail_master}
C {devices/lab_pin.sym} 1320 120 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 120 0 0 {name=Mclock_master_hold l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 90 0 1 {name=l53 sig_type=std_logic lab=master_hold}
C {devices/lab_pin.sym} 1480 120 0 0 {name=l54 sig_type=std_logic lab=clock_n}
C {devices/lab_pin.sym} 1520 150 0 1 {name=l55 sig_type=std_logic lab=tail_master}
C {devices/lab_pin.sym} 1520 120 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 120 0 0 {name=Mclock_slave_track l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 90 0 1 {name=l57 sig_type=std_logic lab=slave_track}
C {devices/lab_pin.sym} 1680 120 0 0 {name=l58 sig_type=std_logic lab=clock_n}
C {devices/lab_pin.sym} 1720 150 0 1 {name=l59 sig_type=std_logic lab=tail_slave}
C {devices/lab_pin.sym} 1720 120 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 120 0 0 {name=Mclock_slave_hold l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 90 0 1 {name=l61 sig_type=std_logic lab=slave_hold}
C {devices/lab_pin.sym} 1880 120 0 0 {name=l62 sig_type=std_logic lab=clock_p}
C {devices/lab_pin.sym} 1920 150 0 1 {name=l63 sig_type=std_logic lab=tail_slave}
C {devices/lab_pin.sym} 1920 120 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {Wide, so the clock steers the
whole tail at low overdrive} 1960 140 0 0 0.2 0.2 {}

T {---- Master latch ----} 1260 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -60 0 0 {name=Mmaster_track_n l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -90 0 1 {name=l65 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 1180 -60 0 0 {name=l66 sig_type=std_logic lab=QN}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l67 sig_type=std_logic lab=master_track}
C {devices/lab_pin.sym} 1220 -60 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -60 0 0 {name=Mmaster_track_p l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 -90 0 1 {name=l69 sig_type=std_logic lab=IP}
C {devices/lab_pin.sym} 1280 -60 0 0 {name=l70 sig_type=std_logic lab=QP}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l71 sig_type=std_logic lab=master_track}
C {devices/lab_pin.sym} 1320 -60 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1450 -60 0 0 {name=Mmaster_hold_n l=0.13u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1470 -90 0 1 {name=l73 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 1430 -60 0 0 {name=l74 sig_type=std_logic lab=IP}
C {devices/lab_pin.sym} 1470 -30 0 1 {name=l75 sig_type=std_logic lab=master_hold}
C {devices/lab_pin.sym} 1470 -60 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 -60 0 0 {name=Mmaster_hold_p l=0.13u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1570 -90 0 1 {name=l77 sig_type=std_logic lab=IP}
C {devices/lab_pin.sym} 1530 -60 0 0 {name=l78 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 1570 -30 0 1 {name=l79 sig_type=std_logic lab=master_hold}
C {devices/lab_pin.sym} 1570 -60 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {Track pair takes the inverted slave
output; the hold pair is 3/4 of it
for regeneration without slowing I} 1200 0 0 0 0.2 0.2 {}

T {---- Slave latch ----} 1700 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 -60 0 0 {name=Mslave_track_n l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1670 -90 0 1 {name=l81 sig_type=std_logic lab=QN}
C {devices/lab_pin.sym} 1630 -60 0 0 {name=l82 sig_type=std_logic lab=IP}
C {devices/lab_pin.sym} 1670 -30 0 1 {name=l83 sig_type=std_logic lab=slave_track}
C {devices/lab_pin.sym} 1670 -60 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 -60 0 0 {name=Mslave_track_p l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1770 -90 0 1 {name=l85 sig_type=std_logic lab=QP}
C {devices/lab_pin.sym} 1730 -60 0 0 {name=l86 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 1770 -30 0 1 {name=l87 sig_type=std_logic lab=slave_track}
C {devices/lab_pin.sym} 1770 -60 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -60 0 0 {name=Mslave_hold_n l=0.13u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 -90 0 1 {name=l89 sig_type=std_logic lab=QN}
C {devices/lab_pin.sym} 1880 -60 0 0 {name=l90 sig_type=std_logic lab=QP}
C {devices/lab_pin.sym} 1920 -30 0 1 {name=l91 sig_type=std_logic lab=slave_hold}
C {devices/lab_pin.sym} 1920 -60 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -60 0 0 {name=Mslave_hold_p l=0.13u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -90 0 1 {name=l93 sig_type=std_logic lab=QP}
C {devices/lab_pin.sym} 1980 -60 0 0 {name=l94 sig_type=std_logic lab=QN}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l95 sig_type=std_logic lab=slave_hold}
C {devices/lab_pin.sym} 2020 -60 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {Same sizes as the master, so
Q trails I by exactly half a clock} 1700 0 0 0 0.2 0.2 {}

T {---- Loads ----} 1260 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1300 -300 0 0 {name=Rload_ip w=4e-6 l=2.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1300 -330 0 1 {name=l97 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1300 -270 0 1 {name=l98 sig_type=std_logic lab=IP}
C {sg13g2_pr/rppd.sym} 1400 -300 0 0 {name=Rload_in w=4e-6 l=2.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1400 -330 0 1 {name=l99 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1400 -270 0 1 {name=l100 sig_type=std_logic lab=IN}
C {sg13g2_pr/rppd.sym} 1700 -300 0 0 {name=Rload_qp w=4e-6 l=2.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1700 -330 0 1 {name=l101 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1700 -270 0 1 {name=l102 sig_type=std_logic lab=QP}
C {sg13g2_pr/rppd.sym} 1800 -300 0 0 {name=Rload_qn w=4e-6 l=2.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1800 -330 0 1 {name=l103 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1800 -270 0 1 {name=l104 sig_type=std_logic lab=QN}
T {200 ohm: 0.56 V full
swing at 2.8 mA} 1840 -290 0 0 0.2 0.2 {}

T {---- Wire loads ----} 2160 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 2200 -300 0 0 {name=Cwire_ip model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 2200 -330 0 1 {name=l105 sig_type=std_logic lab=IP}
C {devices/lab_pin.sym} 2200 -270 0 1 {name=l106 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2300 -300 0 0 {name=Cwire_in model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 2300 -330 0 1 {name=l107 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 2300 -270 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2400 -300 0 0 {name=Cwire_qp model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 2400 -330 0 1 {name=l109 sig_type=std_logic lab=QP}
C {devices/lab_pin.sym} 2400 -270 0 1 {name=l110 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2500 -300 0 0 {name=Cwire_qn model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 2500 -330 0 1 {name=l111 sig_type=std_logic lab=QN}
C {devices/lab_pin.sym} 2500 -270 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2600 -300 0 0 {name=Cwire_clock_p model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 2600 -330 0 1 {name=l113 sig_type=std_logic lab=clock_p}
C {devices/lab_pin.sym} 2600 -270 0 1 {name=l114 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2700 -300 0 0 {name=Cwire_clock_n model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 2700 -330 0 1 {name=l115 sig_type=std_logic lab=clock_n}
C {devices/lab_pin.sym} 2700 -270 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {Each output runs to three
buffers; clock gates are local} 2740 -290 0 0 0.2 0.2 {}
