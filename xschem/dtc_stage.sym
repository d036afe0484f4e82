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
L 4 100 -40 120 -40 {}
L 4 -60 -100 -60 -80 {}
L 4 20 -100 20 -80 {}
L 4 60 -100 60 -80 {}
L 4 -20 80 -20 100 {}
L 4 20 80 20 100 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=IN dir=inout}
B 5 117.5 -42.5 122.5 -37.5 {name=OUT dir=out}
B 5 -62.5 -102.5 -57.5 -97.5 {name=FREF dir=in}
B 5 17.5 -102.5 22.5 -97.5 {name=EK dir=in}
B 5 57.5 -102.5 62.5 -97.5 {name=EB dir=in}
B 5 -22.5 97.5 -17.5 102.5 {name=VDD dir=inout}
B 5 17.5 97.5 22.5 102.5 {name=VSS dir=inout}
T {IN} -95 -48 0 0 0.2 0.2 {}
T {OUT} 95 -48 0 1 0.2 0.2 {}
T {FREF} -70 -76 0 0 0.15 0.15 {}
T {EK} 14 -76 0 0 0.15 0.15 {}
T {EB} 54 -76 0 0 0.15 0.15 {}
T {VDD} -30 66 0 0 0.15 0.15 {}
T {VSS} 12 66 0 0 0.15 0.15 {}
T {@symname} -40 -10 0 0 0.25 0.25 {}
T {@name} 105 -100 0 0 0.2 0.2 {}
