v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 80 -60 80 60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 40 -80 40 {}
L 4 80 -40 100 -40 {}
L 4 -20 -80 -20 -60 {}
L 4 20 60 20 80 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=S dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=F dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=ENB dir=in}
B 5 97.5 -42.5 102.5 -37.5 {name=Q dir=out}
B 5 -22.5 -82.5 -17.5 -77.5 {name=VDD dir=inout}
B 5 17.5 77.5 22.5 82.5 {name=VSS dir=inout}
T {S} -75 -48 0 0 0.15 0.15 {}
T {F} -75 -8 0 0 0.15 0.15 {}
T {ENB} -75 32 0 0 0.15 0.15 {}
T {Q} 75 -48 0 1 0.15 0.15 {}
T {VDD} -30 -55 0 0 0.15 0.15 {}
T {VSS} 10 45 0 0 0.15 0.15 {}
T {@symname} -60 -20 0 0 0.18 0.18 {}
T {@name} 85 -80 0 0 0.2 0.2 {}
