v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {==========================================================
coil.sch : pi model of the centre-tapped tank coil
==========================================================} -320 -380 0 0 0.35 0.35 {}
T {Two 0.375 nH halves with k = 0.6 give 1.2 nH differential.
The series loss sets Q = coil_q at 6.25 GHz, and Q rises
with frequency across the bands.} -320 -260 0 0 0.25 0.25 {}
C {devices/ind.sym} -200 -60 0 0 {name=L1 value=0.375n m=1}
C {devices/lab_pin.sym} -200 -90 0 0 {name=l1 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} -200 -30 0 0 {name=l2 sig_type=std_logic lab=P1}
T {half winding, 1.2 nH differential with K1} -180 -80 0 0 0.2 0.2 {}
C {devices/res.sym} -200 60 0 0 {name=R1 value="\{2*3.14159265*6.25e9*1.2e-9/(2*coil_q)\}" m=1}
C {devices/lab_pin.sym} -200 30 0 0 {name=l3 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} -200 90 0 0 {name=l4 sig_type=std_logic lab=CT}
T {half the series loss for Q = coil_q at 6.25 GHz} -180 40 0 0 0.2 0.2 {}
C {devices/ind.sym} 200 -60 0 0 {name=L2 value=0.375n m=1}
C {devices/lab_pin.sym} 200 -90 0 0 {name=l5 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l6 sig_type=std_logic lab=N}
T {half winding, dot at the centre-tap side} 220 -80 0 0 0.2 0.2 {}
C {devices/res.sym} 200 60 0 0 {name=R2 value="\{2*3.14159265*6.25e9*1.2e-9/(2*coil_q)\}" m=1}
C {devices/lab_pin.sym} 200 30 0 0 {name=l7 sig_type=std_logic lab=CT}
C {devices/lab_pin.sym} 200 90 0 0 {name=l8 sig_type=std_logic lab=N1}
T {half the series loss for Q = coil_q at 6.25 GHz} 220 40 0 0 0.2 0.2 {}
C {devices/k.sym} 0 -160 0 0 {name=K1 K=0.6 L1=L1 L2=L2}
T {coupling of interleaved halves} 20 -170 0 0 0.2 0.2 {}
C {devices/capa.sym} -200 220 0 0 {name=C1 value=30f m=1}
C {devices/lab_pin.sym} -200 190 0 0 {name=l9 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} -200 250 0 0 {name=l10 sig_type=std_logic lab=0}
T {winding to substrate, P half} -180 200 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 220 0 0 {name=C2 value=30f m=1}
C {devices/lab_pin.sym} 200 190 0 0 {name=l11 sig_type=std_logic lab=N}
C {devices/lab_pin.sym} 200 250 0 0 {name=l12 sig_type=std_logic lab=0}
T {winding to substrate, N half} 220 200 0 0 0.2 0.2 {}
C {devices/iopin.sym} 500 -60 0 0 {name=p1 lab=P}
C {devices/iopin.sym} 500 -20 0 0 {name=p2 lab=N}
C {devices/iopin.sym} 500 20 0 0 {name=p3 lab=CT}
