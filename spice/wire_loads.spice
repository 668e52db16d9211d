* Nahanni-TX estimated wire loads of the lines between blocks that are not drawn

.subckt nahanni_wires VSS LO LOB WCK VB VCAS OUTP OUTN
+ T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 B0 B1 B2 B3
* LO, LOB and WCK from the driver to the row's centre feed, about 100 um
* each; the extraction carries them along the row
clo LO VSS 20f
clob LOB VSS 20f
cwck WCK VSS 20f

* bias lines from the bias block to the grid's edge, about 200 um
cvb VB VSS 40f
cvcas VCAS VSS 40f

* outputs to their pads
coutp OUTP VSS 0.15p
coutn OUTN VSS 0.15p

* data lines from the logic
ct1 T1 VSS 20f
ct2 T2 VSS 20f
ct3 T3 VSS 20f
ct4 T4 VSS 20f
ct5 T5 VSS 20f
ct6 T6 VSS 20f
ct7 T7 VSS 20f
ct8 T8 VSS 20f
ct9 T9 VSS 20f
ct10 T10 VSS 20f
ct11 T11 VSS 20f
ct12 T12 VSS 20f
ct13 T13 VSS 20f
ct14 T14 VSS 20f
ct15 T15 VSS 20f
cb0 B0 VSS 20f
cb1 B1 VSS 20f
cb2 B2 VSS 20f
cb3 B3 VSS 20f
.ends nahanni_wires
