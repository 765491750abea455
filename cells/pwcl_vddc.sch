v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 60 0 0 {name=p1 lab=vc}
C {ipin.sym} 0 90 0 0 {name=p2 lab=vr}
C {ipin.sym} 0 120 0 0 {name=p3 lab=pbias}
C {ipin.sym} 0 150 0 0 {name=p4 lab=nbias}
C {ipin.sym} 0 180 0 0 {name=p5 lab=fl_en}
C {opin.sym} 0 210 0 0 {name=p6 lab=nbx}
C {opin.sym} 0 240 0 0 {name=p7 lab=pbx}
C {opin.sym} 0 270 0 0 {name=p8 lab=win}
C {iopin.sym} 0 300 0 0 {name=p9 lab=vdd}
C {iopin.sym} 0 330 0 0 {name=p10 lab=vss}
C {pfet.sym} 200 100 0 0 {name=N1 model=pmos_rvt nfin=1}
C {lab_pin.sym} 220 70 0 0 {name=l11 lab=ha}
C {lab_pin.sym} 180 100 0 0 {name=l12 lab=pbias}
C {lab_pin.sym} 220 130 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 220 100 0 0 {name=l14 lab=vdd}
T {ladder current, stacked so vr sees a high impedance} 160 145 0 0 0.2 0.2 {}
C {pfet.sym} 460 100 0 0 {name=N101 model=pmos_rvt nfin=1}
C {lab_pin.sym} 480 70 0 0 {name=l15 lab=h4}
C {lab_pin.sym} 440 100 0 0 {name=l16 lab=pbias}
C {lab_pin.sym} 480 130 0 0 {name=l17 lab=ha}
C {lab_pin.sym} 480 100 0 0 {name=l18 lab=vdd}
C {res.sym} 720 100 0 0 {name=R1 value="\{10k*rfac\}" m=1}
C {lab_pin.sym} 720 70 0 0 {name=l19 lab=h4}
C {lab_pin.sym} 720 130 0 0 {name=l20 lab=h3}
T {25 mV} 680 145 0 0 0.2 0.2 {}
C {res.sym} 980 100 0 0 {name=R2 value="\{10k*rfac\}" m=1}
C {lab_pin.sym} 980 70 0 0 {name=l21 lab=h3}
C {lab_pin.sym} 980 130 0 0 {name=l22 lab=h2}
T {25 mV} 940 145 0 0 0.2 0.2 {}
C {res.sym} 1240 100 0 0 {name=R3 value="\{10k*rfac\}" m=1}
C {lab_pin.sym} 1240 70 0 0 {name=l23 lab=h2}
C {lab_pin.sym} 1240 130 0 0 {name=l24 lab=h1}
T {25 mV} 1200 145 0 0 0.2 0.2 {}
C {res.sym} 1500 100 0 0 {name=R4 value="\{40k*rfac\}" m=1}
C {lab_pin.sym} 1500 70 0 0 {name=l25 lab=h1}
C {lab_pin.sym} 1500 130 0 0 {name=l26 lab=vr}
T {window edge 100 mV} 1460 145 0 0 0.2 0.2 {}
C {res.sym} 1760 100 0 0 {name=R5 value="\{40k*rfac\}" m=1}
C {lab_pin.sym} 1760 70 0 0 {name=l27 lab=vr}
C {lab_pin.sym} 1760 130 0 0 {name=l28 lab=l1}
C {res.sym} 2020 100 0 0 {name=R6 value="\{10k*rfac\}" m=1}
C {lab_pin.sym} 2020 70 0 0 {name=l29 lab=l1}
C {lab_pin.sym} 2020 130 0 0 {name=l30 lab=l2}
C {res.sym} 200 300 0 0 {name=R7 value="\{10k*rfac\}" m=1}
C {lab_pin.sym} 200 270 0 0 {name=l31 lab=l2}
C {lab_pin.sym} 200 330 0 0 {name=l32 lab=l3}
C {res.sym} 460 300 0 0 {name=R8 value="\{10k*rfac\}" m=1}
C {lab_pin.sym} 460 270 0 0 {name=l33 lab=l3}
C {lab_pin.sym} 460 330 0 0 {name=l34 lab=l4}
C {nfet.sym} 720 300 0 0 {name=N2 model=nmos_rvt nfin=1}
C {lab_pin.sym} 740 270 0 0 {name=l35 lab=la}
C {lab_pin.sym} 700 300 0 0 {name=l36 lab=nbias}
C {lab_pin.sym} 740 330 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 740 300 0 0 {name=l38 lab=vss}
T {matched sink, the difference flows into vr} 680 345 0 0 0.2 0.2 {}
C {nfet.sym} 980 300 0 0 {name=N102 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1000 270 0 0 {name=l39 lab=l4}
C {lab_pin.sym} 960 300 0 0 {name=l40 lab=nbias}
C {lab_pin.sym} 1000 330 0 0 {name=l41 lab=la}
C {lab_pin.sym} 1000 300 0 0 {name=l42 lab=vss}
C {pfet.sym} 1240 300 0 0 {name=N3 model=pmos_rvt nfin=1}
C {lab_pin.sym} 1260 270 0 0 {name=l43 lab=dha}
C {lab_pin.sym} 1220 300 0 0 {name=l44 lab=pbias}
C {lab_pin.sym} 1260 330 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 1260 300 0 0 {name=l46 lab=vdd}
T {dummy ladder, same load on vc} 1200 345 0 0 0.2 0.2 {}
C {pfet.sym} 1500 300 0 0 {name=N103 model=pmos_rvt nfin=1}
C {lab_pin.sym} 1520 270 0 0 {name=l47 lab=dh}
C {lab_pin.sym} 1480 300 0 0 {name=l48 lab=pbias}
C {lab_pin.sym} 1520 330 0 0 {name=l49 lab=dha}
C {lab_pin.sym} 1520 300 0 0 {name=l50 lab=vdd}
C {res.sym} 1760 300 0 0 {name=R9 value="\{70k*rfac\}" m=1}
C {lab_pin.sym} 1760 270 0 0 {name=l51 lab=dh}
C {lab_pin.sym} 1760 330 0 0 {name=l52 lab=vc}
C {res.sym} 2020 300 0 0 {name=R10 value="\{70k*rfac\}" m=1}
C {lab_pin.sym} 2020 270 0 0 {name=l53 lab=vc}
C {lab_pin.sym} 2020 330 0 0 {name=l54 lab=dl}
C {nfet.sym} 200 500 0 0 {name=N4 model=nmos_rvt nfin=1}
C {lab_pin.sym} 220 470 0 0 {name=l55 lab=dla}
C {lab_pin.sym} 180 500 0 0 {name=l56 lab=nbias}
C {lab_pin.sym} 220 530 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 220 500 0 0 {name=l58 lab=vss}
C {nfet.sym} 460 500 0 0 {name=N104 model=nmos_rvt nfin=1}
C {lab_pin.sym} 480 470 0 0 {name=l59 lab=dl}
C {lab_pin.sym} 440 500 0 0 {name=l60 lab=nbias}
C {lab_pin.sym} 480 530 0 0 {name=l61 lab=dla}
C {lab_pin.sym} 480 500 0 0 {name=l62 lab=vss}
C {nfet.sym} 720 500 0 0 {name=N5 model=nmos_slvt nfin=2}
C {lab_pin.sym} 740 470 0 0 {name=l63 lab=hi1_a}
C {lab_pin.sym} 700 500 0 0 {name=l64 lab=vc}
C {lab_pin.sym} 740 530 0 0 {name=l65 lab=hi1_t}
C {lab_pin.sym} 740 500 0 0 {name=l66 lab=vss}
T {comparator, output high when outside} 680 545 0 0 0.2 0.2 {}
C {nfet.sym} 980 500 0 0 {name=N6 model=nmos_slvt nfin=2}
C {lab_pin.sym} 1000 470 0 0 {name=l67 lab=hi1}
C {lab_pin.sym} 960 500 0 0 {name=l68 lab=h1}
C {lab_pin.sym} 1000 530 0 0 {name=l69 lab=hi1_t}
C {lab_pin.sym} 1000 500 0 0 {name=l70 lab=vss}
C {pfet.sym} 1240 500 0 0 {name=N7 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1260 470 0 0 {name=l71 lab=hi1_a}
C {lab_pin.sym} 1220 500 0 0 {name=l72 lab=hi1_a}
C {lab_pin.sym} 1260 530 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 1260 500 0 0 {name=l74 lab=vdd}
C {pfet.sym} 1500 500 0 0 {name=N8 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1520 470 0 0 {name=l75 lab=hi1}
C {lab_pin.sym} 1480 500 0 0 {name=l76 lab=hi1_a}
C {lab_pin.sym} 1520 530 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 1520 500 0 0 {name=l78 lab=vdd}
C {nfet.sym} 1760 500 0 0 {name=N9 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1780 470 0 0 {name=l79 lab=hi1_t}
C {lab_pin.sym} 1740 500 0 0 {name=l80 lab=nbias}
C {lab_pin.sym} 1780 530 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 1780 500 0 0 {name=l82 lab=vss}
T {5 uA} 1720 545 0 0 0.2 0.2 {}
C {nfet.sym} 2020 500 0 0 {name=N10 model=nmos_slvt nfin=2}
C {lab_pin.sym} 2040 470 0 0 {name=l83 lab=lo1_a}
C {lab_pin.sym} 2000 500 0 0 {name=l84 lab=l1}
C {lab_pin.sym} 2040 530 0 0 {name=l85 lab=lo1_t}
C {lab_pin.sym} 2040 500 0 0 {name=l86 lab=vss}
C {nfet.sym} 200 700 0 0 {name=N11 model=nmos_slvt nfin=2}
C {lab_pin.sym} 220 670 0 0 {name=l87 lab=lo1}
C {lab_pin.sym} 180 700 0 0 {name=l88 lab=vc}
C {lab_pin.sym} 220 730 0 0 {name=l89 lab=lo1_t}
C {lab_pin.sym} 220 700 0 0 {name=l90 lab=vss}
C {pfet.sym} 460 700 0 0 {name=N12 model=pmos_lvt nfin=1}
C {lab_pin.sym} 480 670 0 0 {name=l91 lab=lo1_a}
C {lab_pin.sym} 440 700 0 0 {name=l92 lab=lo1_a}
C {lab_pin.sym} 480 730 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 480 700 0 0 {name=l94 lab=vdd}
C {pfet.sym} 720 700 0 0 {name=N13 model=pmos_lvt nfin=1}
C {lab_pin.sym} 740 670 0 0 {name=l95 lab=lo1}
C {lab_pin.sym} 700 700 0 0 {name=l96 lab=lo1_a}
C {lab_pin.sym} 740 730 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 740 700 0 0 {name=l98 lab=vdd}
C {nfet.sym} 980 700 0 0 {name=N14 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1000 670 0 0 {name=l99 lab=lo1_t}
C {lab_pin.sym} 960 700 0 0 {name=l100 lab=nbias}
C {lab_pin.sym} 1000 730 0 0 {name=l101 lab=vss}
C {lab_pin.sym} 1000 700 0 0 {name=l102 lab=vss}
C {nfet.sym} 1240 700 0 0 {name=N15 model=nmos_slvt nfin=2}
C {lab_pin.sym} 1260 670 0 0 {name=l103 lab=hi2_a}
C {lab_pin.sym} 1220 700 0 0 {name=l104 lab=vc}
C {lab_pin.sym} 1260 730 0 0 {name=l105 lab=hi2_t}
C {lab_pin.sym} 1260 700 0 0 {name=l106 lab=vss}
C {nfet.sym} 1500 700 0 0 {name=N16 model=nmos_slvt nfin=2}
C {lab_pin.sym} 1520 670 0 0 {name=l107 lab=hi2}
C {lab_pin.sym} 1480 700 0 0 {name=l108 lab=h2}
C {lab_pin.sym} 1520 730 0 0 {name=l109 lab=hi2_t}
C {lab_pin.sym} 1520 700 0 0 {name=l110 lab=vss}
C {pfet.sym} 1760 700 0 0 {name=N17 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1780 670 0 0 {name=l111 lab=hi2_a}
C {lab_pin.sym} 1740 700 0 0 {name=l112 lab=hi2_a}
C {lab_pin.sym} 1780 730 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 1780 700 0 0 {name=l114 lab=vdd}
C {pfet.sym} 2020 700 0 0 {name=N18 model=pmos_lvt nfin=1}
C {lab_pin.sym} 2040 670 0 0 {name=l115 lab=hi2}
C {lab_pin.sym} 2000 700 0 0 {name=l116 lab=hi2_a}
C {lab_pin.sym} 2040 730 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 2040 700 0 0 {name=l118 lab=vdd}
C {nfet.sym} 200 900 0 0 {name=N19 model=nmos_rvt nfin=1}
C {lab_pin.sym} 220 870 0 0 {name=l119 lab=hi2_t}
C {lab_pin.sym} 180 900 0 0 {name=l120 lab=nbias}
C {lab_pin.sym} 220 930 0 0 {name=l121 lab=vss}
C {lab_pin.sym} 220 900 0 0 {name=l122 lab=vss}
C {nfet.sym} 460 900 0 0 {name=N20 model=nmos_slvt nfin=2}
C {lab_pin.sym} 480 870 0 0 {name=l123 lab=lo2_a}
C {lab_pin.sym} 440 900 0 0 {name=l124 lab=l2}
C {lab_pin.sym} 480 930 0 0 {name=l125 lab=lo2_t}
C {lab_pin.sym} 480 900 0 0 {name=l126 lab=vss}
C {nfet.sym} 720 900 0 0 {name=N21 model=nmos_slvt nfin=2}
C {lab_pin.sym} 740 870 0 0 {name=l127 lab=lo2}
C {lab_pin.sym} 700 900 0 0 {name=l128 lab=vc}
C {lab_pin.sym} 740 930 0 0 {name=l129 lab=lo2_t}
C {lab_pin.sym} 740 900 0 0 {name=l130 lab=vss}
C {pfet.sym} 980 900 0 0 {name=N22 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1000 870 0 0 {name=l131 lab=lo2_a}
C {lab_pin.sym} 960 900 0 0 {name=l132 lab=lo2_a}
C {lab_pin.sym} 1000 930 0 0 {name=l133 lab=vdd}
C {lab_pin.sym} 1000 900 0 0 {name=l134 lab=vdd}
C {pfet.sym} 1240 900 0 0 {name=N23 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1260 870 0 0 {name=l135 lab=lo2}
C {lab_pin.sym} 1220 900 0 0 {name=l136 lab=lo2_a}
C {lab_pin.sym} 1260 930 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 1260 900 0 0 {name=l138 lab=vdd}
C {nfet.sym} 1500 900 0 0 {name=N24 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1520 870 0 0 {name=l139 lab=lo2_t}
C {lab_pin.sym} 1480 900 0 0 {name=l140 lab=nbias}
C {lab_pin.sym} 1520 930 0 0 {name=l141 lab=vss}
C {lab_pin.sym} 1520 900 0 0 {name=l142 lab=vss}
C {nfet.sym} 1760 900 0 0 {name=N25 model=nmos_slvt nfin=2}
C {lab_pin.sym} 1780 870 0 0 {name=l143 lab=hi3_a}
C {lab_pin.sym} 1740 900 0 0 {name=l144 lab=vc}
C {lab_pin.sym} 1780 930 0 0 {name=l145 lab=hi3_t}
C {lab_pin.sym} 1780 900 0 0 {name=l146 lab=vss}
C {nfet.sym} 2020 900 0 0 {name=N26 model=nmos_slvt nfin=2}
C {lab_pin.sym} 2040 870 0 0 {name=l147 lab=hi3}
C {lab_pin.sym} 2000 900 0 0 {name=l148 lab=h3}
C {lab_pin.sym} 2040 930 0 0 {name=l149 lab=hi3_t}
C {lab_pin.sym} 2040 900 0 0 {name=l150 lab=vss}
C {pfet.sym} 200 1100 0 0 {name=N27 model=pmos_lvt nfin=1}
C {lab_pin.sym} 220 1070 0 0 {name=l151 lab=hi3_a}
C {lab_pin.sym} 180 1100 0 0 {name=l152 lab=hi3_a}
C {lab_pin.sym} 220 1130 0 0 {name=l153 lab=vdd}
C {lab_pin.sym} 220 1100 0 0 {name=l154 lab=vdd}
C {pfet.sym} 460 1100 0 0 {name=N28 model=pmos_lvt nfin=1}
C {lab_pin.sym} 480 1070 0 0 {name=l155 lab=hi3}
C {lab_pin.sym} 440 1100 0 0 {name=l156 lab=hi3_a}
C {lab_pin.sym} 480 1130 0 0 {name=l157 lab=vdd}
C {lab_pin.sym} 480 1100 0 0 {name=l158 lab=vdd}
C {nfet.sym} 720 1100 0 0 {name=N29 model=nmos_rvt nfin=1}
C {lab_pin.sym} 740 1070 0 0 {name=l159 lab=hi3_t}
C {lab_pin.sym} 700 1100 0 0 {name=l160 lab=nbias}
C {lab_pin.sym} 740 1130 0 0 {name=l161 lab=vss}
C {lab_pin.sym} 740 1100 0 0 {name=l162 lab=vss}
C {nfet.sym} 980 1100 0 0 {name=N30 model=nmos_slvt nfin=2}
C {lab_pin.sym} 1000 1070 0 0 {name=l163 lab=lo3_a}
C {lab_pin.sym} 960 1100 0 0 {name=l164 lab=l3}
C {lab_pin.sym} 1000 1130 0 0 {name=l165 lab=lo3_t}
C {lab_pin.sym} 1000 1100 0 0 {name=l166 lab=vss}
C {nfet.sym} 1240 1100 0 0 {name=N31 model=nmos_slvt nfin=2}
C {lab_pin.sym} 1260 1070 0 0 {name=l167 lab=lo3}
C {lab_pin.sym} 1220 1100 0 0 {name=l168 lab=vc}
C {lab_pin.sym} 1260 1130 0 0 {name=l169 lab=lo3_t}
C {lab_pin.sym} 1260 1100 0 0 {name=l170 lab=vss}
C {pfet.sym} 1500 1100 0 0 {name=N32 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1520 1070 0 0 {name=l171 lab=lo3_a}
C {lab_pin.sym} 1480 1100 0 0 {name=l172 lab=lo3_a}
C {lab_pin.sym} 1520 1130 0 0 {name=l173 lab=vdd}
C {lab_pin.sym} 1520 1100 0 0 {name=l174 lab=vdd}
C {pfet.sym} 1760 1100 0 0 {name=N33 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1780 1070 0 0 {name=l175 lab=lo3}
C {lab_pin.sym} 1740 1100 0 0 {name=l176 lab=lo3_a}
C {lab_pin.sym} 1780 1130 0 0 {name=l177 lab=vdd}
C {lab_pin.sym} 1780 1100 0 0 {name=l178 lab=vdd}
C {nfet.sym} 2020 1100 0 0 {name=N34 model=nmos_rvt nfin=1}
C {lab_pin.sym} 2040 1070 0 0 {name=l179 lab=lo3_t}
C {lab_pin.sym} 2000 1100 0 0 {name=l180 lab=nbias}
C {lab_pin.sym} 2040 1130 0 0 {name=l181 lab=vss}
C {lab_pin.sym} 2040 1100 0 0 {name=l182 lab=vss}
C {nfet.sym} 200 1300 0 0 {name=N35 model=nmos_slvt nfin=2}
C {lab_pin.sym} 220 1270 0 0 {name=l183 lab=hi4_a}
C {lab_pin.sym} 180 1300 0 0 {name=l184 lab=vc}
C {lab_pin.sym} 220 1330 0 0 {name=l185 lab=hi4_t}
C {lab_pin.sym} 220 1300 0 0 {name=l186 lab=vss}
C {nfet.sym} 460 1300 0 0 {name=N36 model=nmos_slvt nfin=2}
C {lab_pin.sym} 480 1270 0 0 {name=l187 lab=hi4}
C {lab_pin.sym} 440 1300 0 0 {name=l188 lab=h4}
C {lab_pin.sym} 480 1330 0 0 {name=l189 lab=hi4_t}
C {lab_pin.sym} 480 1300 0 0 {name=l190 lab=vss}
C {pfet.sym} 720 1300 0 0 {name=N37 model=pmos_lvt nfin=1}
C {lab_pin.sym} 740 1270 0 0 {name=l191 lab=hi4_a}
C {lab_pin.sym} 700 1300 0 0 {name=l192 lab=hi4_a}
C {lab_pin.sym} 740 1330 0 0 {name=l193 lab=vdd}
C {lab_pin.sym} 740 1300 0 0 {name=l194 lab=vdd}
C {pfet.sym} 980 1300 0 0 {name=N38 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1000 1270 0 0 {name=l195 lab=hi4}
C {lab_pin.sym} 960 1300 0 0 {name=l196 lab=hi4_a}
C {lab_pin.sym} 1000 1330 0 0 {name=l197 lab=vdd}
C {lab_pin.sym} 1000 1300 0 0 {name=l198 lab=vdd}
C {nfet.sym} 1240 1300 0 0 {name=N39 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1260 1270 0 0 {name=l199 lab=hi4_t}
C {lab_pin.sym} 1220 1300 0 0 {name=l200 lab=nbias}
C {lab_pin.sym} 1260 1330 0 0 {name=l201 lab=vss}
C {lab_pin.sym} 1260 1300 0 0 {name=l202 lab=vss}
C {nfet.sym} 1500 1300 0 0 {name=N40 model=nmos_slvt nfin=2}
C {lab_pin.sym} 1520 1270 0 0 {name=l203 lab=lo4_a}
C {lab_pin.sym} 1480 1300 0 0 {name=l204 lab=l4}
C {lab_pin.sym} 1520 1330 0 0 {name=l205 lab=lo4_t}
C {lab_pin.sym} 1520 1300 0 0 {name=l206 lab=vss}
C {nfet.sym} 1760 1300 0 0 {name=N41 model=nmos_slvt nfin=2}
C {lab_pin.sym} 1780 1270 0 0 {name=l207 lab=lo4}
C {lab_pin.sym} 1740 1300 0 0 {name=l208 lab=vc}
C {lab_pin.sym} 1780 1330 0 0 {name=l209 lab=lo4_t}
C {lab_pin.sym} 1780 1300 0 0 {name=l210 lab=vss}
C {pfet.sym} 2020 1300 0 0 {name=N42 model=pmos_lvt nfin=1}
C {lab_pin.sym} 2040 1270 0 0 {name=l211 lab=lo4_a}
C {lab_pin.sym} 2000 1300 0 0 {name=l212 lab=lo4_a}
C {lab_pin.sym} 2040 1330 0 0 {name=l213 lab=vdd}
C {lab_pin.sym} 2040 1300 0 0 {name=l214 lab=vdd}
C {pfet.sym} 200 1500 0 0 {name=N43 model=pmos_lvt nfin=1}
C {lab_pin.sym} 220 1470 0 0 {name=l215 lab=lo4}
C {lab_pin.sym} 180 1500 0 0 {name=l216 lab=lo4_a}
C {lab_pin.sym} 220 1530 0 0 {name=l217 lab=vdd}
C {lab_pin.sym} 220 1500 0 0 {name=l218 lab=vdd}
C {nfet.sym} 460 1500 0 0 {name=N44 model=nmos_rvt nfin=1}
C {lab_pin.sym} 480 1470 0 0 {name=l219 lab=lo4_t}
C {lab_pin.sym} 440 1500 0 0 {name=l220 lab=nbias}
C {lab_pin.sym} 480 1530 0 0 {name=l221 lab=vss}
C {lab_pin.sym} 480 1500 0 0 {name=l222 lab=vss}
C {pfet.sym} 720 1500 0 0 {name=N45 model=pmos_lvt nfin=1}
C {lab_pin.sym} 740 1470 0 0 {name=l223 lab=nor_m}
C {lab_pin.sym} 700 1500 0 0 {name=l224 lab=hi1}
C {lab_pin.sym} 740 1530 0 0 {name=l225 lab=vdd}
C {lab_pin.sym} 740 1500 0 0 {name=l226 lab=vdd}
T {win = neither window comparator tripped} 680 1545 0 0 0.2 0.2 {}
C {pfet.sym} 980 1500 0 0 {name=N46 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1000 1470 0 0 {name=l227 lab=win}
C {lab_pin.sym} 960 1500 0 0 {name=l228 lab=lo1}
C {lab_pin.sym} 1000 1530 0 0 {name=l229 lab=nor_m}
C {lab_pin.sym} 1000 1500 0 0 {name=l230 lab=vdd}
C {nfet.sym} 1240 1500 0 0 {name=N47 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1260 1470 0 0 {name=l231 lab=win}
C {lab_pin.sym} 1220 1500 0 0 {name=l232 lab=hi1}
C {lab_pin.sym} 1260 1530 0 0 {name=l233 lab=vss}
C {lab_pin.sym} 1260 1500 0 0 {name=l234 lab=vss}
T {rvt: a comparator low sits near 0.15 V} 1200 1545 0 0 0.2 0.2 {}
C {nfet.sym} 1500 1500 0 0 {name=N48 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1520 1470 0 0 {name=l235 lab=win}
C {lab_pin.sym} 1480 1500 0 0 {name=l236 lab=lo1}
C {lab_pin.sym} 1520 1530 0 0 {name=l237 lab=vss}
C {lab_pin.sym} 1520 1500 0 0 {name=l238 lab=vss}
C {pfet.sym} 1760 1500 0 0 {name=N49 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1780 1470 0 0 {name=l239 lab=outside}
C {lab_pin.sym} 1740 1500 0 0 {name=l240 lab=win}
C {lab_pin.sym} 1780 1530 0 0 {name=l241 lab=vdd}
C {lab_pin.sym} 1780 1500 0 0 {name=l242 lab=vdd}
C {nfet.sym} 2020 1500 0 0 {name=N50 model=nmos_lvt nfin=1}
C {lab_pin.sym} 2040 1470 0 0 {name=l243 lab=outside}
C {lab_pin.sym} 2000 1500 0 0 {name=l244 lab=win}
C {lab_pin.sym} 2040 1530 0 0 {name=l245 lab=vss}
C {lab_pin.sym} 2040 1500 0 0 {name=l246 lab=vss}
C {pfet.sym} 200 1700 0 0 {name=N51 model=pmos_lvt nfin=1}
C {lab_pin.sym} 220 1670 0 0 {name=l247 lab=off}
C {lab_pin.sym} 180 1700 0 0 {name=l248 lab=fl_en}
C {lab_pin.sym} 220 1730 0 0 {name=l249 lab=vdd}
C {lab_pin.sym} 220 1700 0 0 {name=l250 lab=vdd}
T {off = not (fl_en and outside)} 160 1745 0 0 0.2 0.2 {}
C {pfet.sym} 460 1700 0 0 {name=N52 model=pmos_lvt nfin=1}
C {lab_pin.sym} 480 1670 0 0 {name=l251 lab=off}
C {lab_pin.sym} 440 1700 0 0 {name=l252 lab=outside}
C {lab_pin.sym} 480 1730 0 0 {name=l253 lab=vdd}
C {lab_pin.sym} 480 1700 0 0 {name=l254 lab=vdd}
C {nfet.sym} 720 1700 0 0 {name=N53 model=nmos_lvt nfin=1}
C {lab_pin.sym} 740 1670 0 0 {name=l255 lab=off}
C {lab_pin.sym} 700 1700 0 0 {name=l256 lab=fl_en}
C {lab_pin.sym} 740 1730 0 0 {name=l257 lab=nand_m}
C {lab_pin.sym} 740 1700 0 0 {name=l258 lab=vss}
C {nfet.sym} 980 1700 0 0 {name=N54 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1000 1670 0 0 {name=l259 lab=nand_m}
C {lab_pin.sym} 960 1700 0 0 {name=l260 lab=outside}
C {lab_pin.sym} 1000 1730 0 0 {name=l261 lab=vss}
C {lab_pin.sym} 1000 1700 0 0 {name=l262 lab=vss}
C {pfet.sym} 1240 1700 0 0 {name=N55 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1260 1670 0 0 {name=l263 lab=on}
C {lab_pin.sym} 1220 1700 0 0 {name=l264 lab=off}
C {lab_pin.sym} 1260 1730 0 0 {name=l265 lab=vdd}
C {lab_pin.sym} 1260 1700 0 0 {name=l266 lab=vdd}
C {nfet.sym} 1500 1700 0 0 {name=N56 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1520 1670 0 0 {name=l267 lab=on}
C {lab_pin.sym} 1480 1700 0 0 {name=l268 lab=off}
C {lab_pin.sym} 1520 1730 0 0 {name=l269 lab=vss}
C {lab_pin.sym} 1520 1700 0 0 {name=l270 lab=vss}
C {nfet.sym} 1760 1700 0 0 {name=N57 model=nmos_rvt nfin=4}
C {lab_pin.sym} 1780 1670 0 0 {name=l271 lab=s1}
C {lab_pin.sym} 1740 1700 0 0 {name=l272 lab=nbias}
C {lab_pin.sym} 1780 1730 0 0 {name=l273 lab=vss}
C {lab_pin.sym} 1780 1700 0 0 {name=l274 lab=vss}
T {branch unit, 2 Ip} 1720 1745 0 0 0.2 0.2 {}
C {nfet.sym} 2020 1700 0 0 {name=N58 model=nmos_lvt nfin=2}
C {lab_pin.sym} 2040 1670 0 0 {name=l275 lab=sum}
C {lab_pin.sym} 2000 1700 0 0 {name=l276 lab=hi1}
C {lab_pin.sym} 2040 1730 0 0 {name=l277 lab=s1}
C {lab_pin.sym} 2040 1700 0 0 {name=l278 lab=vss}
T {NMOS pass near ground} 1980 1745 0 0 0.2 0.2 {}
C {nfet.sym} 200 1900 0 0 {name=N59 model=nmos_lvt nfin=2}
C {lab_pin.sym} 220 1870 0 0 {name=l279 lab=sum}
C {lab_pin.sym} 180 1900 0 0 {name=l280 lab=lo1}
C {lab_pin.sym} 220 1930 0 0 {name=l281 lab=s1}
C {lab_pin.sym} 220 1900 0 0 {name=l282 lab=vss}
C {nfet.sym} 460 1900 0 0 {name=N60 model=nmos_rvt nfin=4}
C {lab_pin.sym} 480 1870 0 0 {name=l283 lab=s2}
C {lab_pin.sym} 440 1900 0 0 {name=l284 lab=nbias}
C {lab_pin.sym} 480 1930 0 0 {name=l285 lab=vss}
C {lab_pin.sym} 480 1900 0 0 {name=l286 lab=vss}
C {nfet.sym} 720 1900 0 0 {name=N61 model=nmos_lvt nfin=2}
C {lab_pin.sym} 740 1870 0 0 {name=l287 lab=sum}
C {lab_pin.sym} 700 1900 0 0 {name=l288 lab=hi2}
C {lab_pin.sym} 740 1930 0 0 {name=l289 lab=s2}
C {lab_pin.sym} 740 1900 0 0 {name=l290 lab=vss}
T {NMOS pass near ground} 680 1945 0 0 0.2 0.2 {}
C {nfet.sym} 980 1900 0 0 {name=N62 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1000 1870 0 0 {name=l291 lab=sum}
C {lab_pin.sym} 960 1900 0 0 {name=l292 lab=lo2}
C {lab_pin.sym} 1000 1930 0 0 {name=l293 lab=s2}
C {lab_pin.sym} 1000 1900 0 0 {name=l294 lab=vss}
C {nfet.sym} 1240 1900 0 0 {name=N63 model=nmos_rvt nfin=4}
C {lab_pin.sym} 1260 1870 0 0 {name=l295 lab=s3}
C {lab_pin.sym} 1220 1900 0 0 {name=l296 lab=nbias}
C {lab_pin.sym} 1260 1930 0 0 {name=l297 lab=vss}
C {lab_pin.sym} 1260 1900 0 0 {name=l298 lab=vss}
C {nfet.sym} 1500 1900 0 0 {name=N64 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1520 1870 0 0 {name=l299 lab=sum}
C {lab_pin.sym} 1480 1900 0 0 {name=l300 lab=hi3}
C {lab_pin.sym} 1520 1930 0 0 {name=l301 lab=s3}
C {lab_pin.sym} 1520 1900 0 0 {name=l302 lab=vss}
T {NMOS pass near ground} 1460 1945 0 0 0.2 0.2 {}
C {nfet.sym} 1760 1900 0 0 {name=N65 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1780 1870 0 0 {name=l303 lab=sum}
C {lab_pin.sym} 1740 1900 0 0 {name=l304 lab=lo3}
C {lab_pin.sym} 1780 1930 0 0 {name=l305 lab=s3}
C {lab_pin.sym} 1780 1900 0 0 {name=l306 lab=vss}
C {nfet.sym} 2020 1900 0 0 {name=N66 model=nmos_rvt nfin=4}
C {lab_pin.sym} 2040 1870 0 0 {name=l307 lab=s4}
C {lab_pin.sym} 2000 1900 0 0 {name=l308 lab=nbias}
C {lab_pin.sym} 2040 1930 0 0 {name=l309 lab=vss}
C {lab_pin.sym} 2040 1900 0 0 {name=l310 lab=vss}
C {nfet.sym} 200 2100 0 0 {name=N67 model=nmos_lvt nfin=2}
C {lab_pin.sym} 220 2070 0 0 {name=l311 lab=sum}
C {lab_pin.sym} 180 2100 0 0 {name=l312 lab=hi4}
C {lab_pin.sym} 220 2130 0 0 {name=l313 lab=s4}
C {lab_pin.sym} 220 2100 0 0 {name=l314 lab=vss}
T {NMOS pass near ground} 160 2145 0 0 0.2 0.2 {}
C {nfet.sym} 460 2100 0 0 {name=N68 model=nmos_lvt nfin=2}
C {lab_pin.sym} 480 2070 0 0 {name=l315 lab=sum}
C {lab_pin.sym} 440 2100 0 0 {name=l316 lab=lo4}
C {lab_pin.sym} 480 2130 0 0 {name=l317 lab=s4}
C {lab_pin.sym} 480 2100 0 0 {name=l318 lab=vss}
C {nfet.sym} 720 2100 0 0 {name=N69 model=nmos_lvt nfin=4}
C {lab_pin.sym} 740 2070 0 0 {name=l319 lab=pbx}
C {lab_pin.sym} 700 2100 0 0 {name=l320 lab=fl_en}
C {lab_pin.sym} 740 2130 0 0 {name=l321 lab=sum}
C {lab_pin.sym} 740 2100 0 0 {name=l322 lab=vss}
T {fast-lock enable} 680 2145 0 0 0.2 0.2 {}
C {pfet.sym} 980 2100 0 0 {name=N70 model=pmos_lvt nfin=8}
C {lab_pin.sym} 1000 2070 0 0 {name=l323 lab=pbx}
C {lab_pin.sym} 960 2100 0 0 {name=l324 lab=pbx}
C {lab_pin.sym} 1000 2130 0 0 {name=l325 lab=vdd}
C {lab_pin.sym} 1000 2100 0 0 {name=l326 lab=vdd}
T {branch line, 1:1 to each pump} 940 2145 0 0 0.2 0.2 {}
C {pfet.sym} 1240 2100 0 0 {name=N71 model=pmos_lvt nfin=8}
C {lab_pin.sym} 1260 2070 0 0 {name=l327 lab=nbx}
C {lab_pin.sym} 1220 2100 0 0 {name=l328 lab=pbx}
C {lab_pin.sym} 1260 2130 0 0 {name=l329 lab=vdd}
C {lab_pin.sym} 1260 2100 0 0 {name=l330 lab=vdd}
C {nfet.sym} 1500 2100 0 0 {name=N72 model=nmos_lvt nfin=8}
C {lab_pin.sym} 1520 2070 0 0 {name=l331 lab=nbx}
C {lab_pin.sym} 1480 2100 0 0 {name=l332 lab=nbx}
C {lab_pin.sym} 1520 2130 0 0 {name=l333 lab=vss}
C {lab_pin.sym} 1520 2100 0 0 {name=l334 lab=vss}
C {nfet.sym} 1760 2100 0 0 {name=N73 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1780 2070 0 0 {name=l335 lab=nbx}
C {lab_pin.sym} 1740 2100 0 0 {name=l336 lab=off}
C {lab_pin.sym} 1780 2130 0 0 {name=l337 lab=vss}
C {lab_pin.sym} 1780 2100 0 0 {name=l338 lab=vss}
T {branch lines shut hard in the window} 1720 2145 0 0 0.2 0.2 {}
C {pfet.sym} 2020 2100 0 0 {name=N74 model=pmos_lvt nfin=1}
C {lab_pin.sym} 2040 2070 0 0 {name=l339 lab=pbx}
C {lab_pin.sym} 2000 2100 0 0 {name=l340 lab=on}
C {lab_pin.sym} 2040 2130 0 0 {name=l341 lab=vdd}
C {lab_pin.sym} 2040 2100 0 0 {name=l342 lab=vdd}
