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
L 4 -100 -30 -80 -30 {}
L 4 -100 0 -80 0 {}
L 4 -100 30 -80 30 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 -20 -80 -20 -60 {}
L 4 20 60 20 80 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=FREF_DLY dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=CK dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=CKB dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=PASSED dir=out}
B 5 97.5 17.5 102.5 22.5 {name=CK_TDC dir=out}
B 5 -22.5 -82.5 -17.5 -77.5 {name=VDD dir=inout}
B 5 17.5 77.5 22.5 82.5 {name=VSS dir=inout}
T {FREF_DLY} -75 -38 0 0 0.15 0.15 {}
T {CK} -75 -8 0 0 0.15 0.15 {}
T {CKB} -75 22 0 0 0.15 0.15 {}
T {PASSED} 75 -28 0 1 0.15 0.15 {}
T {CK_TDC} 75 12 0 1 0.15 0.15 {}
T {VDD} -30 -55 0 0 0.15 0.15 {}
T {VSS} 10 45 0 0 0.15 0.15 {}
T {@symname} -80 -100 0 0 0.2 0.2 {}
T {@name} 30 -80 0 0 0.2 0.2 {}
