v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 60 0 0 {name=p6 lab=vc}
C {ipin.sym} 0 90 0 0 {name=p7 lab=vr}
C {ipin.sym} 0 120 0 0 {name=p8 lab=pbias}
C {ipin.sym} 0 150 0 0 {name=p9 lab=nbias}
C {ipin.sym} 0 180 0 0 {name=p10 lab=fl_en}
C {ipin.sym} 0 210 0 0 {name=p11 lab=stby}
C {ipin.sym} 0 240 0 0 {name=p12 lab=stbyb}
C {opin.sym} 0 270 0 0 {name=p13 lab=nbx}
C {opin.sym} 0 300 0 0 {name=p14 lab=pbx}
C {opin.sym} 0 330 0 0 {name=p15 lab=win}
C {opin.sym} 0 345 0 0 {name=p18 lab=park}
C {opin.sym} 0 350 0 0 {name=p19 lab=parkc}
C {iopin.sym} 0 360 0 0 {name=p16 lab=vdd}
C {iopin.sym} 0 390 0 0 {name=p17 lab=vss}
C {nfet.sym} 200 100 0 0 {name=N1 model=nmos_slvt nfin=1024}
C {lab_pin.sym} 220 70 0 0 {name=l1 lab=ba}
C {lab_pin.sym} 180 100 0 0 {name=l2 lab=vrb}
C {lab_pin.sym} 220 130 0 0 {name=l3 lab=bs1}
C {lab_pin.sym} 220 100 0 0 {name=l4 lab=vss}
T {ladder buffer input pair, stacked on N101 and N102. vrb on the diode side, because the output stage inverts} 160 145 0 0 0.2 0.2 {}
C {nfet.sym} 460 100 0 0 {name=N2 model=nmos_slvt nfin=1024}
C {lab_pin.sym} 480 70 0 0 {name=l5 lab=bo}
C {lab_pin.sym} 440 100 0 0 {name=l6 lab=vr}
C {lab_pin.sym} 480 130 0 0 {name=l7 lab=bs2}
C {lab_pin.sym} 480 100 0 0 {name=l8 lab=vss}
C {pfet.sym} 720 100 0 0 {name=N3 model=pmos_lvt nfin=256}
C {lab_pin.sym} 740 70 0 0 {name=l9 lab=ba}
C {lab_pin.sym} 700 100 0 0 {name=l10 lab=ba}
C {lab_pin.sym} 740 130 0 0 {name=l11 lab=bp3}
C {lab_pin.sym} 740 100 0 0 {name=l12 lab=vdd}
C {pfet.sym} 980 100 0 0 {name=N4 model=pmos_lvt nfin=256}
C {lab_pin.sym} 1000 70 0 0 {name=l13 lab=bo}
C {lab_pin.sym} 960 100 0 0 {name=l14 lab=ba}
C {lab_pin.sym} 1000 130 0 0 {name=l15 lab=bp4}
C {lab_pin.sym} 1000 100 0 0 {name=l16 lab=vdd}
C {nfet.sym} 1240 100 0 0 {name=N5 model=nmos_rvt nfin=8}
C {lab_pin.sym} 1260 70 0 0 {name=l17 lab=bt}
C {lab_pin.sym} 1220 100 0 0 {name=l18 lab=nbias}
C {lab_pin.sym} 1260 130 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1260 100 0 0 {name=l20 lab=vss}
T {40 uA, so vrb follows vr soon after standby exit; at 10 uA it took over 3 ns} 1200 145 0 0 0.2 0.2 {}
C {pfet.sym} 1500 100 0 0 {name=N6 model=pmos_lvt nfin=32}
C {lab_pin.sym} 1520 70 0 0 {name=l21 lab=ha}
C {lab_pin.sym} 1480 100 0 0 {name=l22 lab=stby}
C {lab_pin.sym} 1520 130 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1520 100 0 0 {name=l24 lab=vdd}
C {res.sym} 1780 100 0 0 {name=R9 value="\{13k*rfac\}" m=1}
C {lab_pin.sym} 1780 70 0 0 {name=l509 lab=h4}
C {lab_pin.sym} 1780 130 0 0 {name=l510 lab=ha}
T {ladder from the rails, 20 uA. Every tap is a resistor ratio of vdd - vrb or vrb, and no current source moves it. The switch cuts it in standby} 1460 145 0 0 0.2 0.2 {}
C {res.sym} 2020 100 0 0 {name=R1 value="\{1k*rfac\}" m=1}
C {lab_pin.sym} 2020 70 0 0 {name=l29 lab=h4}
C {lab_pin.sym} 2020 130 0 0 {name=l30 lab=h3}
T {20 mV steps at tt} 1980 145 0 0 0.2 0.2 {}
C {res.sym} 200 300 0 0 {name=R2 value="\{1k*rfac\}" m=1}
C {lab_pin.sym} 200 270 0 0 {name=l31 lab=h3}
C {lab_pin.sym} 200 330 0 0 {name=l32 lab=h2}
C {res.sym} 460 300 0 0 {name=R3 value="\{1k*rfac\}" m=1}
C {lab_pin.sym} 460 270 0 0 {name=l33 lab=h2}
C {lab_pin.sym} 460 330 0 0 {name=l34 lab=h1}
C {res.sym} 720 300 0 0 {name=R4 value="\{1.5k*rfac\}" m=1}
C {lab_pin.sym} 720 270 0 0 {name=l35 lab=h1}
C {lab_pin.sym} 720 330 0 0 {name=l36 lab=vrb}
T {upper window edge 30 mV at tt, vdd/2 times 1.5k/17.5k. Standby exit enters the window from above, so this edge sets where the branches latch off, and it lies as close to the lock points as their offsets allow} 680 345 0 0 0.2 0.2 {}
C {res.sym} 980 300 0 0 {name=R5 value="\{2.35k*rfac\}" m=1}
C {lab_pin.sym} 980 270 0 0 {name=l37 lab=vrb}
C {lab_pin.sym} 980 330 0 0 {name=l38 lab=l1}
C {res.sym} 1240 300 0 0 {name=R6 value="\{1k*rfac\}" m=1}
C {lab_pin.sym} 1240 270 0 0 {name=l39 lab=l1}
C {lab_pin.sym} 1240 330 0 0 {name=l40 lab=l2}
C {res.sym} 1500 300 0 0 {name=R7 value="\{1k*rfac\}" m=1}
C {lab_pin.sym} 1500 270 0 0 {name=l41 lab=l2}
C {lab_pin.sym} 1500 330 0 0 {name=l42 lab=l3}
C {res.sym} 1760 300 0 0 {name=R8 value="\{1k*rfac\}" m=1}
C {lab_pin.sym} 1760 270 0 0 {name=l43 lab=l3}
C {lab_pin.sym} 1760 330 0 0 {name=l44 lab=l4}
C {res.sym} 2040 300 0 0 {name=R10 value="\{12.15k*rfac\}" m=1}
C {lab_pin.sym} 2040 270 0 0 {name=l511 lab=l4}
C {lab_pin.sym} 2040 330 0 0 {name=l512 lab=la}
C {nfet.sym} 200 500 0 0 {name=N9 model=nmos_lvt nfin=32}
C {lab_pin.sym} 220 470 0 0 {name=l49 lab=la}
C {lab_pin.sym} 180 500 0 0 {name=l50 lab=stbyb}
C {lab_pin.sym} 220 530 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 220 500 0 0 {name=l52 lab=vss}
C {nfet.sym} 460 500 0 0 {name=N10 model=nmos_slvt nfin=512}
C {lab_pin.sym} 480 470 0 0 {name=l53 lab=hi1_a}
C {lab_pin.sym} 440 500 0 0 {name=l54 lab=vc}
C {lab_pin.sym} 480 530 0 0 {name=l55 lab=hi1_t}
C {lab_pin.sym} 480 500 0 0 {name=l56 lab=vss}
T {window comparator, 512-fin pair and 256-fin mirror for 2 to 3 mV offset sigma, high when outside} 420 545 0 0 0.2 0.2 {}
C {nfet.sym} 720 500 0 0 {name=N11 model=nmos_slvt nfin=512}
C {lab_pin.sym} 740 470 0 0 {name=l57 lab=hi1_o}
C {lab_pin.sym} 700 500 0 0 {name=l58 lab=h1}
C {lab_pin.sym} 740 530 0 0 {name=l59 lab=hi1_t}
C {lab_pin.sym} 740 500 0 0 {name=l60 lab=vss}
C {pfet.sym} 980 500 0 0 {name=N12 model=pmos_lvt nfin=256}
C {lab_pin.sym} 1000 470 0 0 {name=l61 lab=hi1_a}
C {lab_pin.sym} 960 500 0 0 {name=l62 lab=hi1_a}
C {lab_pin.sym} 1000 530 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 1000 500 0 0 {name=l64 lab=vdd}
C {pfet.sym} 1240 500 0 0 {name=N13 model=pmos_lvt nfin=256}
C {lab_pin.sym} 1260 470 0 0 {name=l65 lab=hi1_o}
C {lab_pin.sym} 1220 500 0 0 {name=l66 lab=hi1_a}
C {lab_pin.sym} 1260 530 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 1260 500 0 0 {name=l68 lab=vdd}
C {nfet.sym} 1500 500 0 0 {name=N14 model=nmos_rvt nfin=4}
C {lab_pin.sym} 1520 470 0 0 {name=l69 lab=hi1_t}
C {lab_pin.sym} 1480 500 0 0 {name=l70 lab=nbias}
C {lab_pin.sym} 1520 530 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1520 500 0 0 {name=l72 lab=vss}
T {20 uA} 1460 545 0 0 0.2 0.2 {}
C {nfet.sym} 1760 500 0 0 {name=N15 model=nmos_slvt nfin=512}
C {lab_pin.sym} 1780 470 0 0 {name=l73 lab=lo1_a}
C {lab_pin.sym} 1740 500 0 0 {name=l74 lab=l1}
C {lab_pin.sym} 1780 530 0 0 {name=l75 lab=lo1_t}
C {lab_pin.sym} 1780 500 0 0 {name=l76 lab=vss}
C {nfet.sym} 2020 500 0 0 {name=N16 model=nmos_slvt nfin=512}
C {lab_pin.sym} 2040 470 0 0 {name=l77 lab=lo1_o}
C {lab_pin.sym} 2000 500 0 0 {name=l78 lab=vc}
C {lab_pin.sym} 2040 530 0 0 {name=l79 lab=lo1_t}
C {lab_pin.sym} 2040 500 0 0 {name=l80 lab=vss}
C {pfet.sym} 200 700 0 0 {name=N17 model=pmos_lvt nfin=256}
C {lab_pin.sym} 220 670 0 0 {name=l81 lab=lo1_a}
C {lab_pin.sym} 180 700 0 0 {name=l82 lab=lo1_a}
C {lab_pin.sym} 220 730 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 220 700 0 0 {name=l84 lab=vdd}
C {pfet.sym} 460 700 0 0 {name=N18 model=pmos_lvt nfin=256}
C {lab_pin.sym} 480 670 0 0 {name=l85 lab=lo1_o}
C {lab_pin.sym} 440 700 0 0 {name=l86 lab=lo1_a}
C {lab_pin.sym} 480 730 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 480 700 0 0 {name=l88 lab=vdd}
C {nfet.sym} 720 700 0 0 {name=N19 model=nmos_rvt nfin=4}
C {lab_pin.sym} 740 670 0 0 {name=l89 lab=lo1_t}
C {lab_pin.sym} 700 700 0 0 {name=l90 lab=nbias}
C {lab_pin.sym} 740 730 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 740 700 0 0 {name=l92 lab=vss}
C {nfet.sym} 980 700 0 0 {name=N20 model=nmos_slvt nfin=2}
C {lab_pin.sym} 1000 670 0 0 {name=l93 lab=hi2_a}
C {lab_pin.sym} 960 700 0 0 {name=l94 lab=vc}
C {lab_pin.sym} 1000 730 0 0 {name=l95 lab=hi2_t}
C {lab_pin.sym} 1000 700 0 0 {name=l96 lab=vss}
T {region comparator} 940 745 0 0 0.2 0.2 {}
C {nfet.sym} 1240 700 0 0 {name=N21 model=nmos_slvt nfin=2}
C {lab_pin.sym} 1260 670 0 0 {name=l97 lab=hi2}
C {lab_pin.sym} 1220 700 0 0 {name=l98 lab=h2}
C {lab_pin.sym} 1260 730 0 0 {name=l99 lab=hi2_t}
C {lab_pin.sym} 1260 700 0 0 {name=l100 lab=vss}
C {pfet.sym} 1500 700 0 0 {name=N22 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1520 670 0 0 {name=l101 lab=hi2_a}
C {lab_pin.sym} 1480 700 0 0 {name=l102 lab=hi2_a}
C {lab_pin.sym} 1520 730 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 1520 700 0 0 {name=l104 lab=vdd}
C {pfet.sym} 1760 700 0 0 {name=N23 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1780 670 0 0 {name=l105 lab=hi2}
C {lab_pin.sym} 1740 700 0 0 {name=l106 lab=hi2_a}
C {lab_pin.sym} 1780 730 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 1780 700 0 0 {name=l108 lab=vdd}
C {nfet.sym} 2020 700 0 0 {name=N24 model=nmos_rvt nfin=1}
C {lab_pin.sym} 2040 670 0 0 {name=l109 lab=hi2_t}
C {lab_pin.sym} 2000 700 0 0 {name=l110 lab=nbias}
C {lab_pin.sym} 2040 730 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 2040 700 0 0 {name=l112 lab=vss}
T {5 uA} 1980 745 0 0 0.2 0.2 {}
C {nfet.sym} 200 900 0 0 {name=N25 model=nmos_slvt nfin=2}
C {lab_pin.sym} 220 870 0 0 {name=l113 lab=lo2_a}
C {lab_pin.sym} 180 900 0 0 {name=l114 lab=l2}
C {lab_pin.sym} 220 930 0 0 {name=l115 lab=lo2_t}
C {lab_pin.sym} 220 900 0 0 {name=l116 lab=vss}
C {nfet.sym} 460 900 0 0 {name=N26 model=nmos_slvt nfin=2}
C {lab_pin.sym} 480 870 0 0 {name=l117 lab=lo2}
C {lab_pin.sym} 440 900 0 0 {name=l118 lab=vc}
C {lab_pin.sym} 480 930 0 0 {name=l119 lab=lo2_t}
C {lab_pin.sym} 480 900 0 0 {name=l120 lab=vss}
C {pfet.sym} 720 900 0 0 {name=N27 model=pmos_lvt nfin=1}
C {lab_pin.sym} 740 870 0 0 {name=l121 lab=lo2_a}
C {lab_pin.sym} 700 900 0 0 {name=l122 lab=lo2_a}
C {lab_pin.sym} 740 930 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 740 900 0 0 {name=l124 lab=vdd}
C {pfet.sym} 980 900 0 0 {name=N28 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1000 870 0 0 {name=l125 lab=lo2}
C {lab_pin.sym} 960 900 0 0 {name=l126 lab=lo2_a}
C {lab_pin.sym} 1000 930 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} 1000 900 0 0 {name=l128 lab=vdd}
C {nfet.sym} 1240 900 0 0 {name=N29 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1260 870 0 0 {name=l129 lab=lo2_t}
C {lab_pin.sym} 1220 900 0 0 {name=l130 lab=nbias}
C {lab_pin.sym} 1260 930 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 1260 900 0 0 {name=l132 lab=vss}
C {nfet.sym} 1500 900 0 0 {name=N30 model=nmos_slvt nfin=2}
C {lab_pin.sym} 1520 870 0 0 {name=l133 lab=hi3_a}
C {lab_pin.sym} 1480 900 0 0 {name=l134 lab=vc}
C {lab_pin.sym} 1520 930 0 0 {name=l135 lab=hi3_t}
C {lab_pin.sym} 1520 900 0 0 {name=l136 lab=vss}
C {nfet.sym} 1760 900 0 0 {name=N31 model=nmos_slvt nfin=2}
C {lab_pin.sym} 1780 870 0 0 {name=l137 lab=hi3}
C {lab_pin.sym} 1740 900 0 0 {name=l138 lab=h3}
C {lab_pin.sym} 1780 930 0 0 {name=l139 lab=hi3_t}
C {lab_pin.sym} 1780 900 0 0 {name=l140 lab=vss}
C {pfet.sym} 2020 900 0 0 {name=N32 model=pmos_lvt nfin=1}
C {lab_pin.sym} 2040 870 0 0 {name=l141 lab=hi3_a}
C {lab_pin.sym} 2000 900 0 0 {name=l142 lab=hi3_a}
C {lab_pin.sym} 2040 930 0 0 {name=l143 lab=vdd}
C {lab_pin.sym} 2040 900 0 0 {name=l144 lab=vdd}
C {pfet.sym} 200 1100 0 0 {name=N33 model=pmos_lvt nfin=1}
C {lab_pin.sym} 220 1070 0 0 {name=l145 lab=hi3}
C {lab_pin.sym} 180 1100 0 0 {name=l146 lab=hi3_a}
C {lab_pin.sym} 220 1130 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 220 1100 0 0 {name=l148 lab=vdd}
C {nfet.sym} 460 1100 0 0 {name=N34 model=nmos_rvt nfin=1}
C {lab_pin.sym} 480 1070 0 0 {name=l149 lab=hi3_t}
C {lab_pin.sym} 440 1100 0 0 {name=l150 lab=nbias}
C {lab_pin.sym} 480 1130 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 480 1100 0 0 {name=l152 lab=vss}
C {nfet.sym} 720 1100 0 0 {name=N35 model=nmos_slvt nfin=2}
C {lab_pin.sym} 740 1070 0 0 {name=l153 lab=lo3_a}
C {lab_pin.sym} 700 1100 0 0 {name=l154 lab=l3}
C {lab_pin.sym} 740 1130 0 0 {name=l155 lab=lo3_t}
C {lab_pin.sym} 740 1100 0 0 {name=l156 lab=vss}
C {nfet.sym} 980 1100 0 0 {name=N36 model=nmos_slvt nfin=2}
C {lab_pin.sym} 1000 1070 0 0 {name=l157 lab=lo3}
C {lab_pin.sym} 960 1100 0 0 {name=l158 lab=vc}
C {lab_pin.sym} 1000 1130 0 0 {name=l159 lab=lo3_t}
C {lab_pin.sym} 1000 1100 0 0 {name=l160 lab=vss}
C {pfet.sym} 1240 1100 0 0 {name=N37 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1260 1070 0 0 {name=l161 lab=lo3_a}
C {lab_pin.sym} 1220 1100 0 0 {name=l162 lab=lo3_a}
C {lab_pin.sym} 1260 1130 0 0 {name=l163 lab=vdd}
C {lab_pin.sym} 1260 1100 0 0 {name=l164 lab=vdd}
C {pfet.sym} 1500 1100 0 0 {name=N38 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1520 1070 0 0 {name=l165 lab=lo3}
C {lab_pin.sym} 1480 1100 0 0 {name=l166 lab=lo3_a}
C {lab_pin.sym} 1520 1130 0 0 {name=l167 lab=vdd}
C {lab_pin.sym} 1520 1100 0 0 {name=l168 lab=vdd}
C {nfet.sym} 1760 1100 0 0 {name=N39 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1780 1070 0 0 {name=l169 lab=lo3_t}
C {lab_pin.sym} 1740 1100 0 0 {name=l170 lab=nbias}
C {lab_pin.sym} 1780 1130 0 0 {name=l171 lab=vss}
C {lab_pin.sym} 1780 1100 0 0 {name=l172 lab=vss}
C {nfet.sym} 2020 1100 0 0 {name=N40 model=nmos_slvt nfin=2}
C {lab_pin.sym} 2040 1070 0 0 {name=l173 lab=hi4_a}
C {lab_pin.sym} 2000 1100 0 0 {name=l174 lab=vc}
C {lab_pin.sym} 2040 1130 0 0 {name=l175 lab=hi4_t}
C {lab_pin.sym} 2040 1100 0 0 {name=l176 lab=vss}
C {nfet.sym} 200 1300 0 0 {name=N41 model=nmos_slvt nfin=2}
C {lab_pin.sym} 220 1270 0 0 {name=l177 lab=hi4}
C {lab_pin.sym} 180 1300 0 0 {name=l178 lab=h4}
C {lab_pin.sym} 220 1330 0 0 {name=l179 lab=hi4_t}
C {lab_pin.sym} 220 1300 0 0 {name=l180 lab=vss}
C {pfet.sym} 460 1300 0 0 {name=N42 model=pmos_lvt nfin=1}
C {lab_pin.sym} 480 1270 0 0 {name=l181 lab=hi4_a}
C {lab_pin.sym} 440 1300 0 0 {name=l182 lab=hi4_a}
C {lab_pin.sym} 480 1330 0 0 {name=l183 lab=vdd}
C {lab_pin.sym} 480 1300 0 0 {name=l184 lab=vdd}
C {pfet.sym} 720 1300 0 0 {name=N43 model=pmos_lvt nfin=1}
C {lab_pin.sym} 740 1270 0 0 {name=l185 lab=hi4}
C {lab_pin.sym} 700 1300 0 0 {name=l186 lab=hi4_a}
C {lab_pin.sym} 740 1330 0 0 {name=l187 lab=vdd}
C {lab_pin.sym} 740 1300 0 0 {name=l188 lab=vdd}
C {nfet.sym} 980 1300 0 0 {name=N44 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1000 1270 0 0 {name=l189 lab=hi4_t}
C {lab_pin.sym} 960 1300 0 0 {name=l190 lab=nbias}
C {lab_pin.sym} 1000 1330 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 1000 1300 0 0 {name=l192 lab=vss}
C {nfet.sym} 1240 1300 0 0 {name=N45 model=nmos_slvt nfin=2}
C {lab_pin.sym} 1260 1270 0 0 {name=l193 lab=lo4_a}
C {lab_pin.sym} 1220 1300 0 0 {name=l194 lab=l4}
C {lab_pin.sym} 1260 1330 0 0 {name=l195 lab=lo4_t}
C {lab_pin.sym} 1260 1300 0 0 {name=l196 lab=vss}
C {nfet.sym} 1500 1300 0 0 {name=N46 model=nmos_slvt nfin=2}
C {lab_pin.sym} 1520 1270 0 0 {name=l197 lab=lo4}
C {lab_pin.sym} 1480 1300 0 0 {name=l198 lab=vc}
C {lab_pin.sym} 1520 1330 0 0 {name=l199 lab=lo4_t}
C {lab_pin.sym} 1520 1300 0 0 {name=l200 lab=vss}
C {pfet.sym} 1760 1300 0 0 {name=N47 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1780 1270 0 0 {name=l201 lab=lo4_a}
C {lab_pin.sym} 1740 1300 0 0 {name=l202 lab=lo4_a}
C {lab_pin.sym} 1780 1330 0 0 {name=l203 lab=vdd}
C {lab_pin.sym} 1780 1300 0 0 {name=l204 lab=vdd}
C {pfet.sym} 2020 1300 0 0 {name=N48 model=pmos_lvt nfin=1}
C {lab_pin.sym} 2040 1270 0 0 {name=l205 lab=lo4}
C {lab_pin.sym} 2000 1300 0 0 {name=l206 lab=lo4_a}
C {lab_pin.sym} 2040 1330 0 0 {name=l207 lab=vdd}
C {lab_pin.sym} 2040 1300 0 0 {name=l208 lab=vdd}
C {nfet.sym} 200 1500 0 0 {name=N49 model=nmos_rvt nfin=1}
C {lab_pin.sym} 220 1470 0 0 {name=l209 lab=lo4_t}
C {lab_pin.sym} 180 1500 0 0 {name=l210 lab=nbias}
C {lab_pin.sym} 220 1530 0 0 {name=l211 lab=vss}
C {lab_pin.sym} 220 1500 0 0 {name=l212 lab=vss}
C {pfet.sym} 460 1500 0 0 {name=N50 model=pmos_lvt nfin=1}
C {lab_pin.sym} 480 1470 0 0 {name=l213 lab=hi1_o}
C {lab_pin.sym} 440 1500 0 0 {name=l214 lab=stbyb}
C {lab_pin.sym} 480 1530 0 0 {name=l215 lab=vdd}
C {lab_pin.sym} 480 1500 0 0 {name=l216 lab=vdd}
T {first stages off in standby} 420 1545 0 0 0.2 0.2 {}
C {pfet.sym} 720 1500 0 0 {name=N51 model=pmos_lvt nfin=1}
C {lab_pin.sym} 740 1470 0 0 {name=l217 lab=lo1_o}
C {lab_pin.sym} 700 1500 0 0 {name=l218 lab=stbyb}
C {lab_pin.sym} 740 1530 0 0 {name=l219 lab=vdd}
C {lab_pin.sym} 740 1500 0 0 {name=l220 lab=vdd}
C {pfet.sym} 980 1500 0 0 {name=N52 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1000 1470 0 0 {name=l221 lab=nor_m}
C {lab_pin.sym} 960 1500 0 0 {name=l222 lab=hi1}
C {lab_pin.sym} 1000 1530 0 0 {name=l223 lab=vdd}
C {lab_pin.sym} 1000 1500 0 0 {name=l224 lab=vdd}
T {win = neither window comparator tripped} 940 1545 0 0 0.2 0.2 {}
C {pfet.sym} 1240 1500 0 0 {name=N53 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1260 1470 0 0 {name=l225 lab=win}
C {lab_pin.sym} 1220 1500 0 0 {name=l226 lab=lo1}
C {lab_pin.sym} 1260 1530 0 0 {name=l227 lab=nor_m}
C {lab_pin.sym} 1260 1500 0 0 {name=l228 lab=vdd}
C {nfet.sym} 1500 1500 0 0 {name=N54 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1520 1470 0 0 {name=l229 lab=win}
C {lab_pin.sym} 1480 1500 0 0 {name=l230 lab=hi1}
C {lab_pin.sym} 1520 1530 0 0 {name=l231 lab=vss}
C {lab_pin.sym} 1520 1500 0 0 {name=l232 lab=vss}
T {1 fin, logic} 1460 1545 0 0 0.2 0.2 {}
C {nfet.sym} 1760 1500 0 0 {name=N55 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1780 1470 0 0 {name=l233 lab=win}
C {lab_pin.sym} 1740 1500 0 0 {name=l234 lab=lo1}
C {lab_pin.sym} 1780 1530 0 0 {name=l235 lab=vss}
C {lab_pin.sym} 1780 1500 0 0 {name=l236 lab=vss}
C {pfet.sym} 2020 1500 0 0 {name=N56 model=pmos_lvt nfin=1}
C {lab_pin.sym} 2040 1470 0 0 {name=l237 lab=rs_m}
C {lab_pin.sym} 2000 1500 0 0 {name=l238 lab=stby}
C {lab_pin.sym} 2040 1530 0 0 {name=l239 lab=vdd}
C {lab_pin.sym} 2040 1500 0 0 {name=l240 lab=vdd}
T {clear = win and not stby} 1980 1545 0 0 0.2 0.2 {}
C {pfet.sym} 200 1700 0 0 {name=N57 model=pmos_lvt nfin=1}
C {lab_pin.sym} 220 1670 0 0 {name=l241 lab=clr}
C {lab_pin.sym} 180 1700 0 0 {name=l242 lab=winb}
C {lab_pin.sym} 220 1730 0 0 {name=l243 lab=rs_m}
C {lab_pin.sym} 220 1700 0 0 {name=l244 lab=vdd}
C {nfet.sym} 460 1700 0 0 {name=N58 model=nmos_lvt nfin=1}
C {lab_pin.sym} 480 1670 0 0 {name=l245 lab=clr}
C {lab_pin.sym} 440 1700 0 0 {name=l246 lab=stby}
C {lab_pin.sym} 480 1730 0 0 {name=l247 lab=vss}
C {lab_pin.sym} 480 1700 0 0 {name=l248 lab=vss}
C {nfet.sym} 720 1700 0 0 {name=N59 model=nmos_lvt nfin=1}
C {lab_pin.sym} 740 1670 0 0 {name=l249 lab=clr}
C {lab_pin.sym} 700 1700 0 0 {name=l250 lab=winb}
C {lab_pin.sym} 740 1730 0 0 {name=l251 lab=vss}
C {lab_pin.sym} 740 1700 0 0 {name=l252 lab=vss}
C {pfet.sym} 980 1700 0 0 {name=N60 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1000 1670 0 0 {name=l253 lab=winb}
C {lab_pin.sym} 960 1700 0 0 {name=l254 lab=win}
C {lab_pin.sym} 1000 1730 0 0 {name=l255 lab=vdd}
C {lab_pin.sym} 1000 1700 0 0 {name=l256 lab=vdd}
C {nfet.sym} 1240 1700 0 0 {name=N61 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1260 1670 0 0 {name=l257 lab=winb}
C {lab_pin.sym} 1220 1700 0 0 {name=l258 lab=win}
C {lab_pin.sym} 1260 1730 0 0 {name=l259 lab=vss}
C {lab_pin.sym} 1260 1700 0 0 {name=l260 lab=vss}
C {pfet.sym} 1500 1700 0 0 {name=N62 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1520 1670 0 0 {name=l261 lab=q_m}
C {lab_pin.sym} 1480 1700 0 0 {name=l262 lab=clr}
C {lab_pin.sym} 1520 1730 0 0 {name=l263 lab=vdd}
C {lab_pin.sym} 1520 1700 0 0 {name=l264 lab=vdd}
T {branch latch, set in standby and cleared at the first window entry} 1460 1745 0 0 0.2 0.2 {}
C {pfet.sym} 1760 1700 0 0 {name=N63 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1780 1670 0 0 {name=l265 lab=armed}
C {lab_pin.sym} 1740 1700 0 0 {name=l266 lab=qb}
C {lab_pin.sym} 1780 1730 0 0 {name=l267 lab=q_m}
C {lab_pin.sym} 1780 1700 0 0 {name=l268 lab=vdd}
C {nfet.sym} 2020 1700 0 0 {name=N64 model=nmos_lvt nfin=1}
C {lab_pin.sym} 2040 1670 0 0 {name=l269 lab=armed}
C {lab_pin.sym} 2000 1700 0 0 {name=l270 lab=clr}
C {lab_pin.sym} 2040 1730 0 0 {name=l271 lab=vss}
C {lab_pin.sym} 2040 1700 0 0 {name=l272 lab=vss}
C {nfet.sym} 200 1900 0 0 {name=N65 model=nmos_lvt nfin=1}
C {lab_pin.sym} 220 1870 0 0 {name=l273 lab=armed}
C {lab_pin.sym} 180 1900 0 0 {name=l274 lab=qb}
C {lab_pin.sym} 220 1930 0 0 {name=l275 lab=vss}
C {lab_pin.sym} 220 1900 0 0 {name=l276 lab=vss}
C {pfet.sym} 460 1900 0 0 {name=N66 model=pmos_lvt nfin=1}
C {lab_pin.sym} 480 1870 0 0 {name=l277 lab=qb_m}
C {lab_pin.sym} 440 1900 0 0 {name=l278 lab=stby}
C {lab_pin.sym} 480 1930 0 0 {name=l279 lab=vdd}
C {lab_pin.sym} 480 1900 0 0 {name=l280 lab=vdd}
C {pfet.sym} 720 1900 0 0 {name=N67 model=pmos_lvt nfin=1}
C {lab_pin.sym} 740 1870 0 0 {name=l281 lab=qb}
C {lab_pin.sym} 700 1900 0 0 {name=l282 lab=armed}
C {lab_pin.sym} 740 1930 0 0 {name=l283 lab=qb_m}
C {lab_pin.sym} 740 1900 0 0 {name=l284 lab=vdd}
C {nfet.sym} 980 1900 0 0 {name=N68 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1000 1870 0 0 {name=l285 lab=qb}
C {lab_pin.sym} 960 1900 0 0 {name=l286 lab=stby}
C {lab_pin.sym} 1000 1930 0 0 {name=l287 lab=vss}
C {lab_pin.sym} 1000 1900 0 0 {name=l288 lab=vss}
C {nfet.sym} 1240 1900 0 0 {name=N69 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1260 1870 0 0 {name=l289 lab=qb}
C {lab_pin.sym} 1220 1900 0 0 {name=l290 lab=armed}
C {lab_pin.sym} 1260 1930 0 0 {name=l291 lab=vss}
C {lab_pin.sym} 1260 1900 0 0 {name=l292 lab=vss}
C {pfet.sym} 1500 1900 0 0 {name=N70 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1520 1870 0 0 {name=l293 lab=off}
C {lab_pin.sym} 1480 1900 0 0 {name=l294 lab=fl_en}
C {lab_pin.sym} 1520 1930 0 0 {name=l295 lab=vdd}
C {lab_pin.sym} 1520 1900 0 0 {name=l296 lab=vdd}
T {off = not (fl_en and armed and not stby)} 1460 1945 0 0 0.2 0.2 {}
C {pfet.sym} 1760 1900 0 0 {name=N71 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1780 1870 0 0 {name=l297 lab=off}
C {lab_pin.sym} 1740 1900 0 0 {name=l298 lab=armed}
C {lab_pin.sym} 1780 1930 0 0 {name=l299 lab=vdd}
C {lab_pin.sym} 1780 1900 0 0 {name=l300 lab=vdd}
C {pfet.sym} 2020 1900 0 0 {name=N72 model=pmos_lvt nfin=1}
C {lab_pin.sym} 2040 1870 0 0 {name=l301 lab=off}
C {lab_pin.sym} 2000 1900 0 0 {name=l302 lab=stbyb}
C {lab_pin.sym} 2040 1930 0 0 {name=l303 lab=vdd}
C {lab_pin.sym} 2040 1900 0 0 {name=l304 lab=vdd}
T {on stbyb like its pull-down. On stby it fought the stack after exit and held the branches off} 1980 1945 0 0 0.2 0.2 {}
C {nfet.sym} 200 2100 0 0 {name=N73 model=nmos_lvt nfin=1}
C {lab_pin.sym} 220 2070 0 0 {name=l305 lab=off}
C {lab_pin.sym} 180 2100 0 0 {name=l306 lab=fl_en}
C {lab_pin.sym} 220 2130 0 0 {name=l307 lab=nand_m}
C {lab_pin.sym} 220 2100 0 0 {name=l308 lab=vss}
C {nfet.sym} 460 2100 0 0 {name=N74 model=nmos_lvt nfin=1}
C {lab_pin.sym} 480 2070 0 0 {name=l309 lab=nand_m}
C {lab_pin.sym} 440 2100 0 0 {name=l310 lab=armed}
C {lab_pin.sym} 480 2130 0 0 {name=l311 lab=nand_n}
C {lab_pin.sym} 480 2100 0 0 {name=l312 lab=vss}
C {nfet.sym} 720 2100 0 0 {name=N75 model=nmos_lvt nfin=1}
C {lab_pin.sym} 740 2070 0 0 {name=l313 lab=nand_n}
C {lab_pin.sym} 700 2100 0 0 {name=l314 lab=stbyb}
C {lab_pin.sym} 740 2130 0 0 {name=l315 lab=vss}
C {lab_pin.sym} 740 2100 0 0 {name=l316 lab=vss}
C {pfet.sym} 980 2100 0 0 {name=N76 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1000 2070 0 0 {name=l317 lab=on}
C {lab_pin.sym} 960 2100 0 0 {name=l318 lab=off}
C {lab_pin.sym} 1000 2130 0 0 {name=l319 lab=vdd}
C {lab_pin.sym} 1000 2100 0 0 {name=l320 lab=vdd}
C {nfet.sym} 1240 2100 0 0 {name=N77 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1260 2070 0 0 {name=l321 lab=on}
C {lab_pin.sym} 1220 2100 0 0 {name=l322 lab=off}
C {lab_pin.sym} 1260 2130 0 0 {name=l323 lab=vss}
C {lab_pin.sym} 1260 2100 0 0 {name=l324 lab=vss}
C {nfet.sym} 1500 2100 0 0 {name=N78 model=nmos_rvt nfin=16}
C {lab_pin.sym} 1520 2070 0 0 {name=l325 lab=s1}
C {lab_pin.sym} 1480 2100 0 0 {name=l326 lab=nbias}
C {lab_pin.sym} 1520 2130 0 0 {name=l327 lab=vss}
C {lab_pin.sym} 1520 2100 0 0 {name=l328 lab=vss}
T {window-side unit, 80 uA = 2 Ip. It alone runs while hi1 lags the window entry, and at 4 Ip the loop overshot at ss} 1460 2145 0 0 0.2 0.2 {}
C {nfet.sym} 1760 2100 0 0 {name=N79 model=nmos_lvt nfin=16}
C {lab_pin.sym} 1780 2070 0 0 {name=l329 lab=sum}
C {lab_pin.sym} 1740 2100 0 0 {name=l330 lab=hi1}
C {lab_pin.sym} 1780 2130 0 0 {name=l331 lab=s1}
C {lab_pin.sym} 1780 2100 0 0 {name=l332 lab=vss}
T {NMOS pass near ground, 16 fins as for the 4 Ip units} 1720 2145 0 0 0.2 0.2 {}
C {nfet.sym} 2020 2100 0 0 {name=N80 model=nmos_lvt nfin=16}
C {lab_pin.sym} 2040 2070 0 0 {name=l333 lab=sum}
C {lab_pin.sym} 2000 2100 0 0 {name=l334 lab=lo1}
C {lab_pin.sym} 2040 2130 0 0 {name=l335 lab=s1}
C {lab_pin.sym} 2040 2100 0 0 {name=l336 lab=vss}
C {nfet.sym} 200 2300 0 0 {name=N81 model=nmos_rvt nfin=32}
C {lab_pin.sym} 220 2270 0 0 {name=l337 lab=s2}
C {lab_pin.sym} 180 2300 0 0 {name=l338 lab=nbias}
C {lab_pin.sym} 220 2330 0 0 {name=l339 lab=vss}
C {lab_pin.sym} 220 2300 0 0 {name=l340 lab=vss}
T {inner unit, 160 uA = 4 Ip. At 2 Ip the approach from 85 mV took 4.5 ns at ss} 160 2345 0 0 0.2 0.2 {}
C {nfet.sym} 460 2300 0 0 {name=N82 model=nmos_lvt nfin=16}
C {lab_pin.sym} 480 2270 0 0 {name=l341 lab=sum}
C {lab_pin.sym} 440 2300 0 0 {name=l342 lab=hi2}
C {lab_pin.sym} 480 2330 0 0 {name=l343 lab=s2}
C {lab_pin.sym} 480 2300 0 0 {name=l344 lab=vss}
C {nfet.sym} 720 2300 0 0 {name=N83 model=nmos_lvt nfin=16}
C {lab_pin.sym} 740 2270 0 0 {name=l345 lab=sum}
C {lab_pin.sym} 700 2300 0 0 {name=l346 lab=lo2}
C {lab_pin.sym} 740 2330 0 0 {name=l347 lab=s2}
C {lab_pin.sym} 740 2300 0 0 {name=l348 lab=vss}
C {nfet.sym} 980 2300 0 0 {name=N84 model=nmos_rvt nfin=32}
C {lab_pin.sym} 1000 2270 0 0 {name=l349 lab=s3}
C {lab_pin.sym} 960 2300 0 0 {name=l350 lab=nbias}
C {lab_pin.sym} 1000 2330 0 0 {name=l351 lab=vss}
C {lab_pin.sym} 1000 2300 0 0 {name=l352 lab=vss}
C {nfet.sym} 1240 2300 0 0 {name=N85 model=nmos_lvt nfin=16}
C {lab_pin.sym} 1260 2270 0 0 {name=l353 lab=sum}
C {lab_pin.sym} 1220 2300 0 0 {name=l354 lab=hi3}
C {lab_pin.sym} 1260 2330 0 0 {name=l355 lab=s3}
C {lab_pin.sym} 1260 2300 0 0 {name=l356 lab=vss}
C {nfet.sym} 1500 2300 0 0 {name=N86 model=nmos_lvt nfin=16}
C {lab_pin.sym} 1520 2270 0 0 {name=l357 lab=sum}
C {lab_pin.sym} 1480 2300 0 0 {name=l358 lab=lo3}
C {lab_pin.sym} 1520 2330 0 0 {name=l359 lab=s3}
C {lab_pin.sym} 1520 2300 0 0 {name=l360 lab=vss}
C {nfet.sym} 1760 2300 0 0 {name=N87 model=nmos_rvt nfin=96}
C {lab_pin.sym} 1780 2270 0 0 {name=l361 lab=s4}
C {lab_pin.sym} 1740 2300 0 0 {name=l362 lab=nbias}
C {lab_pin.sym} 1780 2330 0 0 {name=l363 lab=vss}
C {lab_pin.sym} 1780 2300 0 0 {name=l364 lab=vss}
T {outer unit, 480 uA = 12 Ip, so the outer region runs at 22 Ip. At 16 Ip the lock case at ss relocked in 42 ns} 1720 2345 0 0 0.2 0.2 {}
C {nfet.sym} 2020 2300 0 0 {name=N88 model=nmos_lvt nfin=48}
C {lab_pin.sym} 2040 2270 0 0 {name=l365 lab=sum}
C {lab_pin.sym} 2000 2300 0 0 {name=l366 lab=hi4}
C {lab_pin.sym} 2040 2330 0 0 {name=l367 lab=s4}
C {lab_pin.sym} 2040 2300 0 0 {name=l368 lab=vss}
T {48 fins pass the outer unit} 1980 2345 0 0 0.2 0.2 {}
C {nfet.sym} 200 2500 0 0 {name=N89 model=nmos_lvt nfin=48}
C {lab_pin.sym} 220 2470 0 0 {name=l369 lab=sum}
C {lab_pin.sym} 180 2500 0 0 {name=l370 lab=lo4}
C {lab_pin.sym} 220 2530 0 0 {name=l371 lab=s4}
C {lab_pin.sym} 220 2500 0 0 {name=l372 lab=vss}
C {nfet.sym} 460 2500 0 0 {name=N90 model=nmos_lvt nfin=64}
C {lab_pin.sym} 480 2470 0 0 {name=l373 lab=pbx}
C {lab_pin.sym} 440 2500 0 0 {name=l374 lab=on}
C {lab_pin.sym} 480 2530 0 0 {name=l375 lab=sum}
C {lab_pin.sym} 480 2500 0 0 {name=l376 lab=vss}
T {branch enable when fast lock is on, the latch set and stby low. 64 fins for 22 Ip} 420 2545 0 0 0.2 0.2 {}
C {pfet.sym} 720 2500 0 0 {name=N91 model=pmos_lvt nfin=96}
C {lab_pin.sym} 740 2470 0 0 {name=l377 lab=pbx}
C {lab_pin.sym} 700 2500 0 0 {name=l378 lab=pbx}
C {lab_pin.sym} 740 2530 0 0 {name=l379 lab=vdd}
C {lab_pin.sym} 740 2500 0 0 {name=l380 lab=vdd}
T {branch line, 1:1 to each pump's 96-fin branch} 680 2545 0 0 0.2 0.2 {}
C {pfet.sym} 980 2500 0 0 {name=N92 model=pmos_lvt nfin=96}
C {lab_pin.sym} 1000 2470 0 0 {name=l381 lab=nbx}
C {lab_pin.sym} 960 2500 0 0 {name=l382 lab=pbx}
C {lab_pin.sym} 1000 2530 0 0 {name=l383 lab=vdd}
C {lab_pin.sym} 1000 2500 0 0 {name=l384 lab=vdd}
C {nfet.sym} 1240 2500 0 0 {name=N93 model=nmos_lvt nfin=96}
C {lab_pin.sym} 1260 2470 0 0 {name=l385 lab=nbx}
C {lab_pin.sym} 1220 2500 0 0 {name=l386 lab=nbx}
C {lab_pin.sym} 1260 2530 0 0 {name=l387 lab=vss}
C {lab_pin.sym} 1260 2500 0 0 {name=l388 lab=vss}
C {nfet.sym} 1500 2500 0 0 {name=N94 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1520 2470 0 0 {name=l389 lab=nbx}
C {lab_pin.sym} 1480 2500 0 0 {name=l390 lab=off}
C {lab_pin.sym} 1520 2530 0 0 {name=l391 lab=vss}
C {lab_pin.sym} 1520 2500 0 0 {name=l392 lab=vss}
T {branch lines shut hard when latched off} 1460 2545 0 0 0.2 0.2 {}
C {pfet.sym} 1760 2500 0 0 {name=N95 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1780 2470 0 0 {name=l393 lab=pbx}
C {lab_pin.sym} 1740 2500 0 0 {name=l394 lab=on}
C {lab_pin.sym} 1780 2530 0 0 {name=l395 lab=vdd}
C {lab_pin.sym} 1780 2500 0 0 {name=l396 lab=vdd}
C {nfet.sym} 200 2700 0 0 {name=N96 model=nmos_slvt nfin=64}
C {lab_pin.sym} 220 2670 0 0 {name=l397 lab=pa}
C {lab_pin.sym} 180 2700 0 0 {name=l398 lab=vr}
C {lab_pin.sym} 220 2730 0 0 {name=l399 lab=pt}
C {lab_pin.sym} 220 2700 0 0 {name=l400 lab=vss}
T {park buffer holds pump N's park node at vr. 64-fin pair and 32-fin mirror, because the offset between the two buffers moves the lock point by 0.0065% a mV} 160 2745 0 0 0.2 0.2 {}
C {nfet.sym} 460 2700 0 0 {name=N97 model=nmos_slvt nfin=64}
C {lab_pin.sym} 480 2670 0 0 {name=l401 lab=park}
C {lab_pin.sym} 440 2700 0 0 {name=l402 lab=park}
C {lab_pin.sym} 480 2730 0 0 {name=l403 lab=pt}
C {lab_pin.sym} 480 2700 0 0 {name=l404 lab=vss}
C {pfet.sym} 720 2700 0 0 {name=N98 model=pmos_lvt nfin=32}
C {lab_pin.sym} 740 2670 0 0 {name=l405 lab=pa}
C {lab_pin.sym} 700 2700 0 0 {name=l406 lab=pa}
C {lab_pin.sym} 740 2730 0 0 {name=l407 lab=vdd}
C {lab_pin.sym} 740 2700 0 0 {name=l408 lab=vdd}
C {pfet.sym} 980 2700 0 0 {name=N99 model=pmos_lvt nfin=32}
C {lab_pin.sym} 1000 2670 0 0 {name=l409 lab=park}
C {lab_pin.sym} 960 2700 0 0 {name=l410 lab=pa}
C {lab_pin.sym} 1000 2730 0 0 {name=l411 lab=vdd}
C {lab_pin.sym} 1000 2700 0 0 {name=l412 lab=vdd}
C {nfet.sym} 1240 2700 0 0 {name=N100 model=nmos_rvt nfin=12}
C {lab_pin.sym} 1260 2670 0 0 {name=l413 lab=pt}
C {lab_pin.sym} 1220 2700 0 0 {name=l414 lab=nbias}
C {lab_pin.sym} 1260 2730 0 0 {name=l415 lab=vss}
C {lab_pin.sym} 1260 2700 0 0 {name=l416 lab=vss}
T {60 uA tail, the park current is up to about 10 uA} 1200 2745 0 0 0.2 0.2 {}
C {nfet.sym} 200 2900 0 0 {name=N101 model=nmos_slvt nfin=1024}
C {lab_pin.sym} 220 2870 0 0 {name=l417 lab=bs1}
C {lab_pin.sym} 180 2900 0 0 {name=l418 lab=vrb}
C {lab_pin.sym} 220 2930 0 0 {name=l419 lab=bt}
C {lab_pin.sym} 220 2900 0 0 {name=l420 lab=vss}
T {1024-fin pair and 256-fin mirror for 1.1 mV offset sigma at tt} 160 2945 0 0 0.2 0.2 {}
C {nfet.sym} 460 2900 0 0 {name=N102 model=nmos_slvt nfin=1024}
C {lab_pin.sym} 480 2870 0 0 {name=l421 lab=bs2}
C {lab_pin.sym} 440 2900 0 0 {name=l422 lab=vr}
C {lab_pin.sym} 480 2930 0 0 {name=l423 lab=bt}
C {lab_pin.sym} 480 2900 0 0 {name=l424 lab=vss}
C {pfet.sym} 720 2900 0 0 {name=N103 model=pmos_lvt nfin=256}
C {lab_pin.sym} 740 2870 0 0 {name=l425 lab=bp3}
C {lab_pin.sym} 700 2900 0 0 {name=l426 lab=ba}
C {lab_pin.sym} 740 2930 0 0 {name=l427 lab=vdd}
C {lab_pin.sym} 740 2900 0 0 {name=l428 lab=vdd}
C {pfet.sym} 980 2900 0 0 {name=N104 model=pmos_lvt nfin=256}
C {lab_pin.sym} 1000 2870 0 0 {name=l429 lab=bp4}
C {lab_pin.sym} 960 2900 0 0 {name=l430 lab=ba}
C {lab_pin.sym} 1000 2930 0 0 {name=l431 lab=vdd}
C {lab_pin.sym} 1000 2900 0 0 {name=l432 lab=vdd}
C {pfet.sym} 1240 2900 0 0 {name=N105 model=pmos_lvt nfin=128}
C {lab_pin.sym} 1260 2870 0 0 {name=l433 lab=hi1_n}
C {lab_pin.sym} 1220 2900 0 0 {name=l434 lab=hi1_o}
C {lab_pin.sym} 1260 2930 0 0 {name=l435 lab=vdd}
C {lab_pin.sym} 1260 2900 0 0 {name=l436 lab=vdd}
T {second stage, twice the mirror at twice its current, so it balances at the mirror's level} 1200 2945 0 0 0.2 0.2 {}
C {nfet.sym} 1500 2900 0 0 {name=N106 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1520 2870 0 0 {name=l437 lab=hi1_n}
C {lab_pin.sym} 1480 2900 0 0 {name=l438 lab=nbias}
C {lab_pin.sym} 1520 2930 0 0 {name=l439 lab=vss}
C {lab_pin.sym} 1520 2900 0 0 {name=l440 lab=vss}
T {5 uA} 1460 2945 0 0 0.2 0.2 {}
C {nfet.sym} 1760 2900 0 0 {name=N107 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1780 2870 0 0 {name=l441 lab=hi1_n}
C {lab_pin.sym} 1740 2900 0 0 {name=l442 lab=stby}
C {lab_pin.sym} 1780 2930 0 0 {name=l443 lab=vss}
C {lab_pin.sym} 1780 2900 0 0 {name=l444 lab=vss}
T {standby reads as tripped} 1720 2945 0 0 0.2 0.2 {}
C {pfet.sym} 2020 2900 0 0 {name=N108 model=pmos_lvt nfin=1}
C {lab_pin.sym} 2040 2870 0 0 {name=l445 lab=hi1}
C {lab_pin.sym} 2000 2900 0 0 {name=l446 lab=hi1_n}
C {lab_pin.sym} 2040 2930 0 0 {name=l447 lab=vdd}
C {lab_pin.sym} 2040 2900 0 0 {name=l448 lab=vdd}
T {hi1 high when outside} 1980 2945 0 0 0.2 0.2 {}
C {nfet.sym} 200 3100 0 0 {name=N109 model=nmos_lvt nfin=1}
C {lab_pin.sym} 220 3070 0 0 {name=l449 lab=hi1}
C {lab_pin.sym} 180 3100 0 0 {name=l450 lab=hi1_n}
C {lab_pin.sym} 220 3130 0 0 {name=l451 lab=vss}
C {lab_pin.sym} 220 3100 0 0 {name=l452 lab=vss}
C {pfet.sym} 460 3100 0 0 {name=N110 model=pmos_lvt nfin=128}
C {lab_pin.sym} 480 3070 0 0 {name=l453 lab=lo1_n}
C {lab_pin.sym} 440 3100 0 0 {name=l454 lab=lo1_o}
C {lab_pin.sym} 480 3130 0 0 {name=l455 lab=vdd}
C {lab_pin.sym} 480 3100 0 0 {name=l456 lab=vdd}
T {second stage as for hi1} 420 3145 0 0 0.2 0.2 {}
C {nfet.sym} 720 3100 0 0 {name=N111 model=nmos_rvt nfin=1}
C {lab_pin.sym} 740 3070 0 0 {name=l457 lab=lo1_n}
C {lab_pin.sym} 700 3100 0 0 {name=l458 lab=nbias}
C {lab_pin.sym} 740 3130 0 0 {name=l459 lab=vss}
C {lab_pin.sym} 740 3100 0 0 {name=l460 lab=vss}
C {nfet.sym} 980 3100 0 0 {name=N112 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1000 3070 0 0 {name=l461 lab=lo1_n}
C {lab_pin.sym} 960 3100 0 0 {name=l462 lab=stby}
C {lab_pin.sym} 1000 3130 0 0 {name=l463 lab=vss}
C {lab_pin.sym} 1000 3100 0 0 {name=l464 lab=vss}
C {pfet.sym} 1240 3100 0 0 {name=N113 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1260 3070 0 0 {name=l465 lab=lo1}
C {lab_pin.sym} 1220 3100 0 0 {name=l466 lab=lo1_n}
C {lab_pin.sym} 1260 3130 0 0 {name=l467 lab=vdd}
C {lab_pin.sym} 1260 3100 0 0 {name=l468 lab=vdd}
C {nfet.sym} 1500 3100 0 0 {name=N114 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1520 3070 0 0 {name=l469 lab=lo1}
C {lab_pin.sym} 1480 3100 0 0 {name=l470 lab=lo1_n}
C {lab_pin.sym} 1520 3130 0 0 {name=l471 lab=vss}
C {lab_pin.sym} 1520 3100 0 0 {name=l472 lab=vss}
C {nfet.sym} 200 3300 0 0 {name=N115 model=nmos_slvt nfin=64}
C {lab_pin.sym} 220 3270 0 0 {name=l473 lab=qa}
C {lab_pin.sym} 180 3300 0 0 {name=l474 lab=vc}
C {lab_pin.sym} 220 3330 0 0 {name=l475 lab=qt}
C {lab_pin.sym} 220 3300 0 0 {name=l476 lab=vss}
T {park buffer for pump P, a copy of the one at vr. Parked at vc, pump P's switch nodes do not move with vc - vr} 160 3345 0 0 0.2 0.2 {}
C {nfet.sym} 460 3300 0 0 {name=N116 model=nmos_slvt nfin=64}
C {lab_pin.sym} 480 3270 0 0 {name=l477 lab=parkc}
C {lab_pin.sym} 440 3300 0 0 {name=l478 lab=parkc}
C {lab_pin.sym} 480 3330 0 0 {name=l479 lab=qt}
C {lab_pin.sym} 480 3300 0 0 {name=l480 lab=vss}
C {pfet.sym} 720 3300 0 0 {name=N117 model=pmos_lvt nfin=32}
C {lab_pin.sym} 740 3270 0 0 {name=l481 lab=qa}
C {lab_pin.sym} 700 3300 0 0 {name=l482 lab=qa}
C {lab_pin.sym} 740 3330 0 0 {name=l483 lab=vdd}
C {lab_pin.sym} 740 3300 0 0 {name=l484 lab=vdd}
C {pfet.sym} 980 3300 0 0 {name=N118 model=pmos_lvt nfin=32}
C {lab_pin.sym} 1000 3270 0 0 {name=l485 lab=parkc}
C {lab_pin.sym} 960 3300 0 0 {name=l486 lab=qa}
C {lab_pin.sym} 1000 3330 0 0 {name=l487 lab=vdd}
C {lab_pin.sym} 1000 3300 0 0 {name=l488 lab=vdd}
C {nfet.sym} 1240 3300 0 0 {name=N119 model=nmos_rvt nfin=12}
C {lab_pin.sym} 1260 3270 0 0 {name=l489 lab=qt}
C {lab_pin.sym} 1220 3300 0 0 {name=l490 lab=nbias}
C {lab_pin.sym} 1260 3330 0 0 {name=l491 lab=vss}
C {lab_pin.sym} 1260 3300 0 0 {name=l492 lab=vss}
T {60 uA tail, the park current of pump P is up to about 10 uA} 1200 3345 0 0 0.2 0.2 {}
C {pfet.sym} 200 3500 0 0 {name=N120 model=pmos_lvt nfin=1024}
C {lab_pin.sym} 220 3470 0 0 {name=l493 lab=vrb}
C {lab_pin.sym} 180 3500 0 0 {name=l494 lab=bo}
C {lab_pin.sym} 220 3530 0 0 {name=l495 lab=bq}
C {lab_pin.sym} 220 3500 0 0 {name=l496 lab=vdd}
C {pfet.sym} 460 3500 0 0 {name=N121 model=pmos_lvt nfin=1024}
C {lab_pin.sym} 480 3470 0 0 {name=l497 lab=bq}
C {lab_pin.sym} 440 3500 0 0 {name=l498 lab=bo}
C {lab_pin.sym} 480 3530 0 0 {name=l499 lab=vdd}
C {lab_pin.sym} 480 3500 0 0 {name=l500 lab=vdd}
C {nfet.sym} 720 3500 0 0 {name=N122 model=nmos_rvt nfin=16}
C {lab_pin.sym} 740 3470 0 0 {name=l501 lab=vrb}
C {lab_pin.sym} 700 3500 0 0 {name=l502 lab=nbias}
C {lab_pin.sym} 740 3530 0 0 {name=l503 lab=vss}
C {lab_pin.sym} 740 3500 0 0 {name=l504 lab=vss}
C {res.sym} 980 3500 0 0 {name=R11 value="\{0.5k*rfac\}" m=1}
C {lab_pin.sym} 980 3470 0 0 {name=l505 lab=bo}
C {lab_pin.sym} 980 3530 0 0 {name=l506 lab=bz}
C {capa.sym} 1240 3500 0 0 {name=C1 value="\{100f*cfac\}" m=1}
C {lab_pin.sym} 1240 3470 0 0 {name=l507 lab=bz}
C {lab_pin.sym} 1240 3530 0 0 {name=l508 lab=vrb}
T {LADDER BUFFER OUTPUT} 160 3420 0 0 0.3 0.3 {}
T {output stack at the mirror's density, so both input drains sit at the same voltage and the stage adds no systematic offset} 160 3545 0 0 0.2 0.2 {}
T {80 uA sink; the output stack at 80 uA keeps the mirror's density} 680 3545 0 0 0.2 0.2 {}
T {Miller compensation with a nulling resistor} 940 3545 0 0 0.2 0.2 {}
T {lower window edge 47 mV at tt, so the lock points from 40% input at ss sit inside it with their offsets} 940 345 0 0 0.2 0.2 {}
