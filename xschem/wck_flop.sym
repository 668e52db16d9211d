v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -20 60 -20 60 100 -60 100 -60 -20 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=VDDL dir=inout}
L 4 -80 0 -60 0 {}
T {VDDL} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=VSSL dir=inout}
L 4 -80 20 -60 20 {}
T {VSSL} -55 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=D dir=in}
L 4 -80 40 -60 40 {}
T {D} -55 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=CK dir=in}
L 4 -80 60 -60 60 {}
T {CK} -55 54 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=CKB dir=in}
L 4 -80 80 -60 80 {}
T {CKB} -55 74 0 0 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=Q dir=out}
L 4 80 0 60 0 {}
T {Q} 55 -6 0 1 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=QN dir=out}
L 4 80 20 60 20 {}
T {QN} 55 14 0 1 0.15 0.15 {}
T {@symname} -55 105 0 0 0.2 0.2 {}
T {@name} -55 -35 0 0 0.2 0.2 {}
