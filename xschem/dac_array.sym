v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -20 60 -20 60 560 -60 560 -60 -20 {}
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
B 5 -82.5 77.5 -77.5 82.5 {name=T1 dir=in}
L 4 -80 80 -60 80 {}
T {T1} -55 74 0 0 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=T2 dir=in}
L 4 -80 100 -60 100 {}
T {T2} -55 94 0 0 0.15 0.15 {}
B 5 -82.5 117.5 -77.5 122.5 {name=T3 dir=in}
L 4 -80 120 -60 120 {}
T {T3} -55 114 0 0 0.15 0.15 {}
B 5 -82.5 137.5 -77.5 142.5 {name=T4 dir=in}
L 4 -80 140 -60 140 {}
T {T4} -55 134 0 0 0.15 0.15 {}
B 5 -82.5 157.5 -77.5 162.5 {name=T5 dir=in}
L 4 -80 160 -60 160 {}
T {T5} -55 154 0 0 0.15 0.15 {}
B 5 -82.5 177.5 -77.5 182.5 {name=T6 dir=in}
L 4 -80 180 -60 180 {}
T {T6} -55 174 0 0 0.15 0.15 {}
B 5 -82.5 197.5 -77.5 202.5 {name=T7 dir=in}
L 4 -80 200 -60 200 {}
T {T7} -55 194 0 0 0.15 0.15 {}
B 5 -82.5 217.5 -77.5 222.5 {name=T8 dir=in}
L 4 -80 220 -60 220 {}
T {T8} -55 214 0 0 0.15 0.15 {}
B 5 -82.5 237.5 -77.5 242.5 {name=T9 dir=in}
L 4 -80 240 -60 240 {}
T {T9} -55 234 0 0 0.15 0.15 {}
B 5 -82.5 257.5 -77.5 262.5 {name=T10 dir=in}
L 4 -80 260 -60 260 {}
T {T10} -55 254 0 0 0.15 0.15 {}
B 5 -82.5 277.5 -77.5 282.5 {name=T11 dir=in}
L 4 -80 280 -60 280 {}
T {T11} -55 274 0 0 0.15 0.15 {}
B 5 -82.5 297.5 -77.5 302.5 {name=T12 dir=in}
L 4 -80 300 -60 300 {}
T {T12} -55 294 0 0 0.15 0.15 {}
B 5 -82.5 317.5 -77.5 322.5 {name=T13 dir=in}
L 4 -80 320 -60 320 {}
T {T13} -55 314 0 0 0.15 0.15 {}
B 5 -82.5 337.5 -77.5 342.5 {name=T14 dir=in}
L 4 -80 340 -60 340 {}
T {T14} -55 334 0 0 0.15 0.15 {}
B 5 -82.5 357.5 -77.5 362.5 {name=T15 dir=in}
L 4 -80 360 -60 360 {}
T {T15} -55 354 0 0 0.15 0.15 {}
B 5 -82.5 377.5 -77.5 382.5 {name=B0 dir=in}
L 4 -80 380 -60 380 {}
T {B0} -55 374 0 0 0.15 0.15 {}
B 5 -82.5 397.5 -77.5 402.5 {name=B1 dir=in}
L 4 -80 400 -60 400 {}
T {B1} -55 394 0 0 0.15 0.15 {}
B 5 -82.5 417.5 -77.5 422.5 {name=B2 dir=in}
L 4 -80 420 -60 420 {}
T {B2} -55 414 0 0 0.15 0.15 {}
B 5 -82.5 437.5 -77.5 442.5 {name=B3 dir=in}
L 4 -80 440 -60 440 {}
T {B3} -55 434 0 0 0.15 0.15 {}
B 5 -82.5 457.5 -77.5 462.5 {name=LO dir=in}
L 4 -80 460 -60 460 {}
T {LO} -55 454 0 0 0.15 0.15 {}
B 5 -82.5 477.5 -77.5 482.5 {name=LOB dir=in}
L 4 -80 480 -60 480 {}
T {LOB} -55 474 0 0 0.15 0.15 {}
B 5 -82.5 537.5 -77.5 542.5 {name=WCK dir=in}
L 4 -80 540 -60 540 {}
T {WCK} -55 534 0 0 0.15 0.15 {}
B 5 -82.5 497.5 -77.5 502.5 {name=VB dir=in}
L 4 -80 500 -60 500 {}
T {VB} -55 494 0 0 0.15 0.15 {}
B 5 -82.5 517.5 -77.5 522.5 {name=VCAS dir=in}
L 4 -80 520 -60 520 {}
T {VCAS} -55 514 0 0 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=OUTP dir=out}
L 4 80 0 60 0 {}
T {OUTP} 55 -6 0 1 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=OUTN dir=out}
L 4 80 20 60 20 {}
T {OUTN} 55 14 0 1 0.15 0.15 {}
T {@symname} -55 565 0 0 0.2 0.2 {}
T {@name} -55 -35 0 0 0.2 0.2 {}
