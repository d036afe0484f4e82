v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -70 80 -70 {}
L 4 -80 70 80 70 {}
L 4 -80 -70 -80 70 {}
L 4 80 -70 80 70 {}
L 4 -100 -45 -80 -45 {}
L 4 -100 -15 -80 -15 {}
L 4 -100 15 -80 15 {}
L 4 -100 45 -80 45 {}
L 4 80 -30 100 -30 {}
L 4 80 0 100 0 {}
L 4 80 30 100 30 {}
L 4 -20 -90 -20 -70 {}
L 4 20 70 20 90 {}
B 5 -102.5 -47.5 -97.5 -42.5 {name=D dir=in}
B 5 -102.5 -17.5 -97.5 -12.5 {name=CK dir=in}
B 5 -102.5 12.5 -97.5 17.5 {name=RST dir=in}
B 5 -102.5 42.5 -97.5 47.5 {name=RSTN dir=in}
B 5 97.5 -32.5 102.5 -27.5 {name=QB dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=Q dir=out}
B 5 97.5 27.5 102.5 32.5 {name=J dir=out}
B 5 -22.5 -92.5 -17.5 -87.5 {name=VDD dir=inout}
B 5 17.5 87.5 22.5 92.5 {name=VSS dir=inout}
T {D} -75 -53 0 0 0.15 0.15 {}
T {CK} -75 -23 0 0 0.15 0.15 {}
T {RST} -75 7 0 0 0.15 0.15 {}
T {RSTN} -75 37 0 0 0.15 0.15 {}
T {QB} 75 -38 0 1 0.15 0.15 {}
T {Q} 75 -8 0 1 0.15 0.15 {}
T {J} 75 22 0 1 0.15 0.15 {}
T {VDD} -30 -65 0 0 0.15 0.15 {}
T {VSS} 10 55 0 0 0.15 0.15 {}
T {@symname} -80 -110 0 0 0.2 0.2 {}
T {@name} 30 -90 0 0 0.2 0.2 {}
