v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 -100 80 100 80 {}
L 4 -100 -80 -100 80 {}
L 4 100 -80 100 80 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 0 -100 0 {}
L 4 100 -40 120 -40 {}
L 4 -20 -100 -20 -80 {}
L 4 20 80 20 100 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=START dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=STOP dir=in}
B 5 117.5 -42.5 122.5 -37.5 {name=Q[15:0] dir=out}
B 5 -22.5 -102.5 -17.5 -97.5 {name=VDD dir=inout}
B 5 17.5 97.5 22.5 102.5 {name=VSS dir=inout}
T {START} -95 -48 0 0 0.15 0.15 {}
T {STOP} -95 -8 0 0 0.15 0.15 {}
T {Q[15:0]} 95 -48 0 1 0.15 0.15 {}
T {VDD} -30 -75 0 0 0.15 0.15 {}
T {VSS} 10 65 0 0 0.15 0.15 {}
T {@symname} -20 10 0 0 0.25 0.25 {}
T {@name} 105 -100 0 0 0.2 0.2 {}
