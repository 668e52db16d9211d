v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {dac_cell.sym} 0 0 0 0 {name=XT1 wt=16}
C {devices/lab_pin.sym} -80 180 0 0 {name=lw0 sig_type=std_logic lab=WCK}
C {devices/lab_pin.sym} -80 0 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -80 20 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -80 40 0 0 {name=l3 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} -80 60 0 0 {name=l4 sig_type=std_logic lab=VSSL}
C {devices/lab_pin.sym} -80 80 0 0 {name=l5 sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} -80 100 0 0 {name=l6 sig_type=std_logic lab=LO}
C {devices/lab_pin.sym} -80 120 0 0 {name=l7 sig_type=std_logic lab=LOB}
C {devices/lab_pin.sym} -80 140 0 0 {name=l8 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} -80 160 0 0 {name=l9 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 80 0 0 0 {name=l10 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 80 20 0 0 {name=l11 sig_type=std_logic lab=OUTN}
C {dac_cell.sym} 400 0 0 0 {name=XT2 wt=16}
C {devices/lab_pin.sym} 320 180 0 0 {name=lw1 sig_type=std_logic lab=WCK}
C {devices/lab_pin.sym} 320 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 20 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 40 0 0 {name=l14 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 320 60 0 0 {name=l15 sig_type=std_logic lab=VSSL}
C {devices/lab_pin.sym} 320 80 0 0 {name=l16 sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} 320 100 0 0 {name=l17 sig_type=std_logic lab=LO}
C {devices/lab_pin.sym} 320 120 0 0 {name=l18 sig_type=std_logic lab=LOB}
C {devices/lab_pin.sym} 320 140 0 0 {name=l19 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 320 160 0 0 {name=l20 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 480 0 0 0 {name=l21 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 480 20 0 0 {name=l22 sig_type=std_logic lab=OUTN}
C {dac_cell.sym} 800 0 0 0 {name=XT3 wt=16}
C {devices/lab_pin.sym} 720 180 0 0 {name=lw2 sig_type=std_logic lab=WCK}
C {devices/lab_pin.sym} 720 0 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 20 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 40 0 0 {name=l25 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 720 60 0 0 {name=l26 sig_type=std_logic lab=VSSL}
C {devices/lab_pin.sym} 720 80 0 0 {name=l27 sig_type=std_logic lab=T3}
C {devices/lab_pin.sym} 720 100 0 0 {name=l28 sig_type=std_logic lab=LO}
C {devices/lab_pin.sym} 720 120 0 0 {name=l29 sig_type=std_logic lab=LOB}
C {devices/lab_pin.sym} 720 140 0 0 {name=l30 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 720 160 0 0 {name=l31 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 880 0 0 0 {name=l32 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 880 20 0 0 {name=l33 sig_type=std_logic lab=OUTN}
C {dac_cell.sym} 1200 0 0 0 {name=XT4 wt=16}
C {devices/lab_pin.sym} 1120 180 0 0 {name=lw3 sig_type=std_logic lab=WCK}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l34 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1120 20 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 40 0 0 {name=l36 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 1120 60 0 0 {name=l37 sig_type=std_logic lab=VSSL}
C {devices/lab_pin.sym} 1120 80 0 0 {name=l38 sig_type=std_logic lab=T4}
C {devices/lab_pin.sym} 1120 100 0 0 {name=l39 sig_type=std_logic lab=LO}
C {devices/lab_pin.sym} 1120 120 0 0 {name=l40 sig_type=std_logic lab=LOB}
C {devices/lab_pin.sym} 1120 140 0 0 {name=l41 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 1120 160 0 0 {name=l42 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l43 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1280 20 0 0 {name=l44 sig_type=std_logic lab=OUTN}
C {dac_cell.sym} 1600 0 0 0 {name=XT5 wt=16}
C {devices/lab_pin.sym} 1520 180 0 0 {name=lw4 sig_type=std_logic lab=WCK}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l45 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1520 20 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 40 0 0 {name=l47 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 1520 60 0 0 {name=l48 sig_type=std_logic lab=VSSL}
C {devices/lab_pin.sym} 1520 80 0 0 {name=l49 sig_type=std_logic lab=T5}
C {devices/lab_pin.sym} 1520 100 0 0 {name=l50 sig_type=std_logic lab=LO}
C {devices/lab_pin.sym} 1520 120 0 0 {name=l51 sig_type=std_logic lab=LOB}
C {devices/lab_pin.sym} 1520 140 0 0 {name=l52 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 1520 160 0 0 {name=l53 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l54 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1680 20 0 0 {name=l55 sig_type=std_logic lab=OUTN}
C {dac_cell.sym} 0 300 0 0 {name=XT6 wt=16}
C {devices/lab_pin.sym} -80 480 0 0 {name=lw5 sig_type=std_logic lab=WCK}
C {devices/lab_pin.sym} -80 300 0 0 {name=l56 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -80 320 0 0 {name=l57 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -80 340 0 0 {name=l58 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} -80 360 0 0 {name=l59 sig_type=std_logic lab=VSSL}
C {devices/lab_pin.sym} -80 380 0 0 {name=l60 sig_type=std_logic lab=T6}
C {devices/lab_pin.sym} -80 400 0 0 {name=l61 sig_type=std_logic lab=LO}
C {devices/lab_pin.sym} -80 420 0 0 {name=l62 sig_type=std_logic lab=LOB}
C {devices/lab_pin.sym} -80 440 0 0 {name=l63 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} -80 460 0 0 {name=l64 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 80 300 0 0 {name=l65 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 80 320 0 0 {name=l66 sig_type=std_logic lab=OUTN}
C {dac_cell.sym} 400 300 0 0 {name=XT7 wt=16}
C {devices/lab_pin.sym} 320 480 0 0 {name=lw6 sig_type=std_logic lab=WCK}
C {devices/lab_pin.sym} 320 300 0 0 {name=l67 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 320 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 340 0 0 {name=l69 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 320 360 0 0 {name=l70 sig_type=std_logic lab=VSSL}
C {devices/lab_pin.sym} 320 380 0 0 {name=l71 sig_type=std_logic lab=T7}
C {devices/lab_pin.sym} 320 400 0 0 {name=l72 sig_type=std_logic lab=LO}
C {devices/lab_pin.sym} 320 420 0 0 {name=l73 sig_type=std_logic lab=LOB}
C {devices/lab_pin.sym} 320 440 0 0 {name=l74 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 320 460 0 0 {name=l75 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 480 300 0 0 {name=l76 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 480 320 0 0 {name=l77 sig_type=std_logic lab=OUTN}
C {dac_cell.sym} 800 300 0 0 {name=XT8 wt=16}
C {devices/lab_pin.sym} 720 480 0 0 {name=lw7 sig_type=std_logic lab=WCK}
C {devices/lab_pin.sym} 720 300 0 0 {name=l78 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 320 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 340 0 0 {name=l80 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 720 360 0 0 {name=l81 sig_type=std_logic lab=VSSL}
C {devices/lab_pin.sym} 720 380 0 0 {name=l82 sig_type=std_logic lab=T8}
C {devices/lab_pin.sym} 720 400 0 0 {name=l83 sig_type=std_logic lab=LO}
C {devices/lab_pin.sym} 720 420 0 0 {name=l84 sig_type=std_logic lab=LOB}
C {devices/lab_pin.sym} 720 440 0 0 {name=l85 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 720 460 0 0 {name=l86 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 880 300 0 0 {name=l87 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 880 320 0 0 {name=l88 sig_type=std_logic lab=OUTN}
C {dac_cell.sym} 1200 300 0 0 {name=XT9 wt=16}
C {devices/lab_pin.sym} 1120 480 0 0 {name=lw8 sig_type=std_logic lab=WCK}
C {devices/lab_pin.sym} 1120 300 0 0 {name=l89 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1120 320 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 340 0 0 {name=l91 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 1120 360 0 0 {name=l92 sig_type=std_logic lab=VSSL}
C {devices/lab_pin.sym} 1120 380 0 0 {name=l93 sig_type=std_logic lab=T9}
C {devices/lab_pin.sym} 1120 400 0 0 {name=l94 sig_type=std_logic lab=LO}
C {devices/lab_pin.sym} 1120 420 0 0 {name=l95 sig_type=std_logic lab=LOB}
C {devices/lab_pin.sym} 1120 440 0 0 {name=l96 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 1120 460 0 0 {name=l97 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 1280 300 0 0 {name=l98 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1280 320 0 0 {name=l99 sig_type=std_logic lab=OUTN}
C {dac_cell.sym} 1600 300 0 0 {name=XT10 wt=16}
C {devices/lab_pin.sym} 1520 480 0 0 {name=lw9 sig_type=std_logic lab=WCK}
C {devices/lab_pin.sym} 1520 300 0 0 {name=l100 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1520 320 0 0 {name=l101 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 340 0 0 {name=l102 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 1520 360 0 0 {name=l103 sig_type=std_logic lab=VSSL}
C {devices/lab_pin.sym} 1520 380 0 0 {name=l104 sig_type=std_logic lab=T10}
C {devices/lab_pin.sym} 1520 400 0 0 {name=l105 sig_type=std_logic lab=LO}
C {devices/lab_pin.sym} 1520 420 0 0 {name=l106 sig_type=std_logic lab=LOB}
C {devices/lab_pin.sym} 1520 440 0 0 {name=l107 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 1520 460 0 0 {name=l108 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 1680 300 0 0 {name=l109 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1680 320 0 0 {name=l110 sig_type=std_logic lab=OUTN}
C {dac_cell.sym} 0 600 0 0 {name=XT11 wt=16}
C {devices/lab_pin.sym} -80 780 0 0 {name=lw10 sig_type=std_logic lab=WCK}
C {devices/lab_pin.sym} -80 600 0 0 {name=l111 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -80 620 0 0 {name=l112 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -80 640 0 0 {name=l113 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} -80 660 0 0 {name=l114 sig_type=std_logic lab=VSSL}
C {devices/lab_pin.sym} -80 680 0 0 {name=l115 sig_type=std_logic lab=T11}
C {devices/lab_pin.sym} -80 700 0 0 {name=l116 sig_type=std_logic lab=LO}
C {devices/lab_pin.sym} -80 720 0 0 {name=l117 sig_type=std_logic lab=LOB}
C {devices/lab_pin.sym} -80 740 0 0 {name=l118 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} -80 760 0 0 {name=l119 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 80 600 0 0 {name=l120 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 80 620 0 0 {name=l121 sig_type=std_logic lab=OUTN}
C {dac_cell.sym} 400 600 0 0 {name=XT12 wt=16}
C {devices/lab_pin.sym} 320 780 0 0 {name=lw11 sig_type=std_logic lab=WCK}
C {devices/lab_pin.sym} 320 600 0 0 {name=l122 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 620 0 0 {name=l123 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 640 0 0 {name=l124 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 320 660 0 0 {name=l125 sig_type=std_logic lab=VSSL}
C {devices/lab_pin.sym} 320 680 0 0 {name=l126 sig_type=std_logic lab=T12}
C {devices/lab_pin.sym} 320 700 0 0 {name=l127 sig_type=std_logic lab=LO}
C {devices/lab_pin.sym} 320 720 0 0 {name=l128 sig_type=std_logic lab=LOB}
C {devices/lab_pin.sym} 320 740 0 0 {name=l129 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 320 760 0 0 {name=l130 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 480 600 0 0 {name=l131 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 480 620 0 0 {name=l132 sig_type=std_logic lab=OUTN}
C {dac_cell.sym} 800 600 0 0 {name=XT13 wt=16}
C {devices/lab_pin.sym} 720 780 0 0 {name=lw12 sig_type=std_logic lab=WCK}
C {devices/lab_pin.sym} 720 600 0 0 {name=l133 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 620 0 0 {name=l134 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 640 0 0 {name=l135 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 720 660 0 0 {name=l136 sig_type=std_logic lab=VSSL}
C {devices/lab_pin.sym} 720 680 0 0 {name=l137 sig_type=std_logic lab=T13}
C {devices/lab_pin.sym} 720 700 0 0 {name=l138 sig_type=std_logic lab=LO}
C {devices/lab_pin.sym} 720 720 0 0 {name=l139 sig_type=std_logic lab=LOB}
C {devices/lab_pin.sym} 720 740 0 0 {name=l140 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 720 760 0 0 {name=l141 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 880 600 0 0 {name=l142 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 880 620 0 0 {name=l143 sig_type=std_logic lab=OUTN}
C {dac_cell.sym} 1200 600 0 0 {name=XT14 wt=16}
C {devices/lab_pin.sym} 1120 780 0 0 {name=lw13 sig_type=std_logic lab=WCK}
C {devices/lab_pin.sym} 1120 600 0 0 {name=l144 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1120 620 0 0 {name=l145 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 640 0 0 {name=l146 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 1120 660 0 0 {name=l147 sig_type=std_logic lab=VSSL}
C {devices/lab_pin.sym} 1120 680 0 0 {name=l148 sig_type=std_logic lab=T14}
C {devices/lab_pin.sym} 1120 700 0 0 {name=l149 sig_type=std_logic lab=LO}
C {devices/lab_pin.sym} 1120 720 0 0 {name=l150 sig_type=std_logic lab=LOB}
C {devices/lab_pin.sym} 1120 740 0 0 {name=l151 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 1120 760 0 0 {name=l152 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 1280 600 0 0 {name=l153 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1280 620 0 0 {name=l154 sig_type=std_logic lab=OUTN}
C {dac_cell.sym} 1600 600 0 0 {name=XT15 wt=16}
C {devices/lab_pin.sym} 1520 780 0 0 {name=lw14 sig_type=std_logic lab=WCK}
C {devices/lab_pin.sym} 1520 600 0 0 {name=l155 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1520 620 0 0 {name=l156 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 640 0 0 {name=l157 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 1520 660 0 0 {name=l158 sig_type=std_logic lab=VSSL}
C {devices/lab_pin.sym} 1520 680 0 0 {name=l159 sig_type=std_logic lab=T15}
C {devices/lab_pin.sym} 1520 700 0 0 {name=l160 sig_type=std_logic lab=LO}
C {devices/lab_pin.sym} 1520 720 0 0 {name=l161 sig_type=std_logic lab=LOB}
C {devices/lab_pin.sym} 1520 740 0 0 {name=l162 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 1520 760 0 0 {name=l163 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 1680 600 0 0 {name=l164 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1680 620 0 0 {name=l165 sig_type=std_logic lab=OUTN}
C {dac_cell.sym} 0 900 0 0 {name=XB3 wt=8}
C {devices/lab_pin.sym} -80 1080 0 0 {name=lw15 sig_type=std_logic lab=WCK}
C {devices/lab_pin.sym} -80 900 0 0 {name=l166 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -80 920 0 0 {name=l167 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -80 940 0 0 {name=l168 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} -80 960 0 0 {name=l169 sig_type=std_logic lab=VSSL}
C {devices/lab_pin.sym} -80 980 0 0 {name=l170 sig_type=std_logic lab=B3}
C {devices/lab_pin.sym} -80 1000 0 0 {name=l171 sig_type=std_logic lab=LO}
C {devices/lab_pin.sym} -80 1020 0 0 {name=l172 sig_type=std_logic lab=LOB}
C {devices/lab_pin.sym} -80 1040 0 0 {name=l173 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} -80 1060 0 0 {name=l174 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 80 900 0 0 {name=l175 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 80 920 0 0 {name=l176 sig_type=std_logic lab=OUTN}
C {dac_cell.sym} 400 900 0 0 {name=XB2 wt=4}
C {devices/lab_pin.sym} 320 1080 0 0 {name=lw16 sig_type=std_logic lab=WCK}
C {devices/lab_pin.sym} 320 900 0 0 {name=l177 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 920 0 0 {name=l178 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 940 0 0 {name=l179 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 320 960 0 0 {name=l180 sig_type=std_logic lab=VSSL}
C {devices/lab_pin.sym} 320 980 0 0 {name=l181 sig_type=std_logic lab=B2}
C {devices/lab_pin.sym} 320 1000 0 0 {name=l182 sig_type=std_logic lab=LO}
C {devices/lab_pin.sym} 320 1020 0 0 {name=l183 sig_type=std_logic lab=LOB}
C {devices/lab_pin.sym} 320 1040 0 0 {name=l184 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 320 1060 0 0 {name=l185 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 480 900 0 0 {name=l186 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 480 920 0 0 {name=l187 sig_type=std_logic lab=OUTN}
C {dac_cell.sym} 800 900 0 0 {name=XB1 wt=2}
C {devices/lab_pin.sym} 720 1080 0 0 {name=lw17 sig_type=std_logic lab=WCK}
C {devices/lab_pin.sym} 720 900 0 0 {name=l188 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 920 0 0 {name=l189 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 940 0 0 {name=l190 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 720 960 0 0 {name=l191 sig_type=std_logic lab=VSSL}
C {devices/lab_pin.sym} 720 980 0 0 {name=l192 sig_type=std_logic lab=B1}
C {devices/lab_pin.sym} 720 1000 0 0 {name=l193 sig_type=std_logic lab=LO}
C {devices/lab_pin.sym} 720 1020 0 0 {name=l194 sig_type=std_logic lab=LOB}
C {devices/lab_pin.sym} 720 1040 0 0 {name=l195 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 720 1060 0 0 {name=l196 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 880 900 0 0 {name=l197 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 880 920 0 0 {name=l198 sig_type=std_logic lab=OUTN}
C {dac_cell.sym} 1200 900 0 0 {name=XB0 wt=1}
C {devices/lab_pin.sym} 1120 1080 0 0 {name=lw18 sig_type=std_logic lab=WCK}
C {devices/lab_pin.sym} 1120 900 0 0 {name=l199 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1120 920 0 0 {name=l200 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 940 0 0 {name=l201 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 1120 960 0 0 {name=l202 sig_type=std_logic lab=VSSL}
C {devices/lab_pin.sym} 1120 980 0 0 {name=l203 sig_type=std_logic lab=B0}
C {devices/lab_pin.sym} 1120 1000 0 0 {name=l204 sig_type=std_logic lab=LO}
C {devices/lab_pin.sym} 1120 1020 0 0 {name=l205 sig_type=std_logic lab=LOB}
C {devices/lab_pin.sym} 1120 1040 0 0 {name=l206 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 1120 1060 0 0 {name=l207 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 1280 900 0 0 {name=l208 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1280 920 0 0 {name=l209 sig_type=std_logic lab=OUTN}
T {Nineteen separate cells so every one draws its own mismatch, T1 to T15 weight 16, B3 to B0 weights 8 4 2 1} 0 -100 0 0 0.2 0.2 {}
C {devices/iopin.sym} -600 0 0 0 {name=p210 lab=VDD}
C {devices/iopin.sym} -600 40 0 0 {name=p211 lab=VSS}
C {devices/iopin.sym} -600 80 0 0 {name=p212 lab=VDDL}
C {devices/iopin.sym} -600 120 0 0 {name=p213 lab=VSSL}
C {devices/ipin.sym} -600 160 0 0 {name=p214 lab=T1}
C {devices/ipin.sym} -600 200 0 0 {name=p215 lab=T2}
C {devices/ipin.sym} -600 240 0 0 {name=p216 lab=T3}
C {devices/ipin.sym} -600 280 0 0 {name=p217 lab=T4}
C {devices/ipin.sym} -600 320 0 0 {name=p218 lab=T5}
C {devices/ipin.sym} -600 360 0 0 {name=p219 lab=T6}
C {devices/ipin.sym} -600 400 0 0 {name=p220 lab=T7}
C {devices/ipin.sym} -600 440 0 0 {name=p221 lab=T8}
C {devices/ipin.sym} -600 480 0 0 {name=p222 lab=T9}
C {devices/ipin.sym} -600 520 0 0 {name=p223 lab=T10}
C {devices/ipin.sym} -600 560 0 0 {name=p224 lab=T11}
C {devices/ipin.sym} -600 600 0 0 {name=p225 lab=T12}
C {devices/ipin.sym} -600 640 0 0 {name=p226 lab=T13}
C {devices/ipin.sym} -600 680 0 0 {name=p227 lab=T14}
C {devices/ipin.sym} -600 720 0 0 {name=p228 lab=T15}
C {devices/ipin.sym} -600 760 0 0 {name=p229 lab=B0}
C {devices/ipin.sym} -600 800 0 0 {name=p230 lab=B1}
C {devices/ipin.sym} -600 840 0 0 {name=p231 lab=B2}
C {devices/ipin.sym} -600 880 0 0 {name=p232 lab=B3}
C {devices/ipin.sym} -600 920 0 0 {name=p233 lab=LO}
C {devices/ipin.sym} -600 960 0 0 {name=p234 lab=LOB}
C {devices/ipin.sym} -600 980 0 0 {name=p239 lab=WCK}
C {devices/ipin.sym} -600 1000 0 0 {name=p235 lab=VB}
C {devices/ipin.sym} -600 1040 0 0 {name=p236 lab=VCAS}
C {devices/opin.sym} -600 1080 0 0 {name=p237 lab=OUTP}
C {devices/opin.sym} -600 1120 0 0 {name=p238 lab=OUTN}
