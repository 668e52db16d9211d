v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname wt=@wt"
template="name=x1 wt=16"
}
V {}
S {}
E {}
P 4 5 -60 -20 60 -20 60 200 -60 200 -60 -20 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=VDD dir=inout}
L 4 -80 0 -60 0 {}
T {VDD} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=VSS dir=inout}
L 4 -80 20 -60 20 {}
T {VSS} -55 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=VDDL dir=inout}
L 4 -80 40 -60 40 {}
T {VDDL} -55 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=VSSL dir=inout}
L 4 -80 60 -60 60 {}
T {VSSL} -55 54 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=D dir=in}
L 4 -80 80 -60 80 {}
T {D} -55 74 0 0 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=LO dir=in}
L 4 -80 100 -60 100 {}
T {LO} -55 94 0 0 0.15 0.15 {}
B 5 -82.5 117.5 -77.5 122.5 {name=LOB dir=in}
L 4 -80 120 -60 120 {}
T {LOB} -55 114 0 0 0.15 0.15 {}
B 5 -82.5 177.5 -77.5 182.5 {name=WCK dir=in}
L 4 -80 180 -60 180 {}
T {WCK} -55 174 0 0 0.15 0.15 {}
B 5 -82.5 137.5 -77.5 142.5 {name=VB dir=in}
L 4 -80 140 -60 140 {}
T {VB} -55 134 0 0 0.15 0.15 {}
B 5 -82.5 157.5 -77.5 162.5 {name=VCAS dir=in}
L 4 -80 160 -60 160 {}
T {VCAS} -55 154 0 0 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=OUTP dir=inout}
L 4 80 0 60 0 {}
T {OUTP} 55 -6 0 1 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=OUTN dir=inout}
L 4 80 20 60 20 {}
T {OUTN} 55 14 0 1 0.15 0.15 {}
T {@symname} -55 205 0 0 0.2 0.2 {}
T {@name} -55 -35 0 0 0.2 0.2 {}
