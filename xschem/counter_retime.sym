v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -50 80 -50 {}
L 4 -80 50 80 50 {}
L 4 -80 -50 -80 50 {}
L 4 80 -50 80 50 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 80 0 100 0 {}
L 4 -20 -70 -20 -50 {}
L 4 20 50 20 70 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=D dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=CK dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=CKR dir=out}
B 5 -22.5 -72.5 -17.5 -67.5 {name=VDD dir=inout}
B 5 17.5 67.5 22.5 72.5 {name=VSS dir=inout}
T {D} -75 -28 0 0 0.15 0.15 {}
T {CK} -75 12 0 0 0.15 0.15 {}
T {CKR} 75 -8 0 1 0.15 0.15 {}
T {VDD} -30 -45 0 0 0.15 0.15 {}
T {VSS} 10 35 0 0 0.15 0.15 {}
T {@symname} -80 -90 0 0 0.2 0.2 {}
T {@name} 30 -70 0 0 0.2 0.2 {}
