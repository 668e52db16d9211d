v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname wt=@wt"
template="name=x1 wt=16"
}
V {}
S {}
E {}
P 4 5 -60 -20 60 -20 60 60 -60 60 -60 -20 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=VDDL dir=inout}
L 4 -80 0 -60 0 {}
T {VDDL} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=VSSL dir=inout}
L 4 -80 20 -60 20 {}
T {VSSL} -55 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=IN dir=in}
L 4 -80 40 -60 40 {}
T {IN} -55 34 0 0 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=OUT dir=out}
L 4 80 0 60 0 {}
T {OUT} 55 -6 0 1 0.15 0.15 {}
T {@symname} -55 65 0 0 0.2 0.2 {}
T {@name} -55 -35 0 0 0.2 0.2 {}
