v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {==============================================================
sampler_load.sch : StrongARM lane sampler clock load
==============================================================} -560 -620 0 0 0.4 0.4 {}

T {---- Ports ----} -560 -420 0 0 0.3 0.3 {}
C {devices/iopin.sym} -500 -340 0 0 {name=p1 lab=CK}
C {devices/iopin.sym} -500 -300 0 0 {name=p2 lab=VDD}
C {devices/iopin.sym} -500 -260 0 0 {name=p3 lab=VSS}
T {The input pair gates sit at VDD as the line
common mode, so the tail, the inner nodes and
the outputs swing each cycle as in the sampler.
No PMOS latch: both outputs fall together, which
keeps the load the same in every run.} -560 -200 0 0 0.2 0.2 {}

T {---- Clocked tail ----} -60 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=Mtail l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -20 60 0 0 {name=l2 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 20 90 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 60 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {Sampler tail as specified} 60 80 0 0 0.2 0.2 {}

T {---- Input pair ----} 160 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 60 0 0 {name=Minput_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 30 0 1 {name=l5 sig_type=std_logic lab=inner_p}
C {devices/lab_pin.sym} 180 60 0 0 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 90 0 1 {name=l7 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 220 60 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 60 0 0 {name=Minput_n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 1 {name=l9 sig_type=std_logic lab=inner_n}
C {devices/lab_pin.sym} 380 60 0 0 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 90 0 1 {name=l11 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 420 60 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {Half the tail width, a usual
StrongARM input pair} 460 80 0 0 0.2 0.2 {}

T {---- NMOS latch ----} 160 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -160 0 0 {name=Mlatch_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -190 0 1 {name=l13 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 180 -160 0 0 {name=l14 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l15 sig_type=std_logic lab=inner_p}
C {devices/lab_pin.sym} 220 -160 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -160 0 0 {name=Mlatch_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -190 0 1 {name=l17 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 380 -160 0 0 {name=l18 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l19 sig_type=std_logic lab=inner_n}
C {devices/lab_pin.sym} 420 -160 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {Set the swing of the
precharge drains} 460 -140 0 0 0.2 0.2 {}

T {---- Precharge ----} 640 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -160 0 0 {name=Mprecharge_out_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -190 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 680 -160 0 0 {name=l22 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 720 -130 0 1 {name=l23 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 720 -160 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -160 0 0 {name=Mprecharge_out_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -190 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 880 -160 0 0 {name=l26 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 920 -130 0 1 {name=l27 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 920 -160 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 60 0 0 {name=Mprecharge_inner_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 30 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 680 60 0 0 {name=l30 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 720 90 0 1 {name=l31 sig_type=std_logic lab=inner_p}
C {devices/lab_pin.sym} 720 60 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 60 0 0 {name=Mprecharge_inner_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 30 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 880 60 0 0 {name=l34 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 920 90 0 1 {name=l35 sig_type=std_logic lab=inner_n}
C {devices/lab_pin.sym} 920 60 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {Four precharge devices
as specified} 960 80 0 0 0.2 0.2 {}

T {---- Wire loads ----} 1140 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 1200 -160 0 0 {name=Cout_p model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1200 -190 0 1 {name=l37 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 1200 -130 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1300 -160 0 0 {name=Cout_n model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1300 -190 0 1 {name=l39 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 1300 -130 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {Output latch input
and its wire} 1340 -140 0 0 0.2 0.2 {}
