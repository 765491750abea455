v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 60 0 0 {name=p6 lab=pdn1}
C {ipin.sym} 0 90 0 0 {name=p7 lab=pdn2}
C {ipin.sym} 0 120 0 0 {name=p8 lab=pup1}
C {ipin.sym} 0 150 0 0 {name=p9 lab=pup2}
C {ipin.sym} 0 180 0 0 {name=p10 lab=pb}
C {ipin.sym} 0 210 0 0 {name=p11 lab=nb}
C {opin.sym} 0 240 0 0 {name=p12 lab=up}
C {opin.sym} 0 270 0 0 {name=p13 lab=dn}
C {iopin.sym} 0 300 0 0 {name=p14 lab=vdd}
C {iopin.sym} 0 330 0 0 {name=p15 lab=vss}
C {pfet.sym} 200 100 0 0 {name=N1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 220 70 0 0 {name=l1 lab=pdn1b}
C {lab_pin.sym} 180 100 0 0 {name=l2 lab=pdn1}
C {lab_pin.sym} 220 130 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 220 100 0 0 {name=l4 lab=vdd}
C {nfet.sym} 460 100 0 0 {name=N2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 480 70 0 0 {name=l5 lab=pdn1b}
C {lab_pin.sym} 440 100 0 0 {name=l6 lab=pdn1}
C {lab_pin.sym} 480 130 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 480 100 0 0 {name=l8 lab=vss}
C {pfet.sym} 720 100 0 0 {name=N3 model=pmos_lvt nfin=1}
C {lab_pin.sym} 740 70 0 0 {name=l9 lab=pdn2b}
C {lab_pin.sym} 700 100 0 0 {name=l10 lab=pdn2}
C {lab_pin.sym} 740 130 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 740 100 0 0 {name=l12 lab=vdd}
C {nfet.sym} 980 100 0 0 {name=N4 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1000 70 0 0 {name=l13 lab=pdn2b}
C {lab_pin.sym} 960 100 0 0 {name=l14 lab=pdn2}
C {lab_pin.sym} 1000 130 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1000 100 0 0 {name=l16 lab=vss}
C {pfet.sym} 1240 100 0 0 {name=N5 model=pmos_rvt nfin=8}
C {lab_pin.sym} 1260 70 0 0 {name=l17 lab=as1}
C {lab_pin.sym} 1220 100 0 0 {name=l18 lab=pb}
C {lab_pin.sym} 1260 130 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1260 100 0 0 {name=l20 lab=vdd}
T {unit A, 8/42 of Ip = 0.190 Ip, the 47.5% value} 1200 145 0 0 0.2 0.2 {}
C {pfet.sym} 1500 100 0 0 {name=N6 model=pmos_rvt nfin=8}
C {lab_pin.sym} 1520 70 0 0 {name=l21 lab=as2}
C {lab_pin.sym} 1480 100 0 0 {name=l22 lab=pb}
C {lab_pin.sym} 1520 130 0 0 {name=l23 lab=as1}
C {lab_pin.sym} 1520 100 0 0 {name=l24 lab=vdd}
C {pfet.sym} 1760 100 0 0 {name=N7 model=pmos_rvt nfin=8}
C {lab_pin.sym} 1780 70 0 0 {name=l25 lab=as3}
C {lab_pin.sym} 1740 100 0 0 {name=l26 lab=pb}
C {lab_pin.sym} 1780 130 0 0 {name=l27 lab=as2}
C {lab_pin.sym} 1780 100 0 0 {name=l28 lab=vdd}
C {pfet.sym} 2020 100 0 0 {name=N8 model=pmos_rvt nfin=8}
C {lab_pin.sym} 2040 70 0 0 {name=l29 lab=as4}
C {lab_pin.sym} 2000 100 0 0 {name=l30 lab=pb}
C {lab_pin.sym} 2040 130 0 0 {name=l31 lab=as3}
C {lab_pin.sym} 2040 100 0 0 {name=l32 lab=vdd}
C {pfet.sym} 200 300 0 0 {name=N9 model=pmos_rvt nfin=8}
C {lab_pin.sym} 220 270 0 0 {name=l33 lab=as5}
C {lab_pin.sym} 180 300 0 0 {name=l34 lab=pb}
C {lab_pin.sym} 220 330 0 0 {name=l35 lab=as4}
C {lab_pin.sym} 220 300 0 0 {name=l36 lab=vdd}
C {pfet.sym} 460 300 0 0 {name=N10 model=pmos_rvt nfin=8}
C {lab_pin.sym} 480 270 0 0 {name=l37 lab=as6}
C {lab_pin.sym} 440 300 0 0 {name=l38 lab=pb}
C {lab_pin.sym} 480 330 0 0 {name=l39 lab=as5}
C {lab_pin.sym} 480 300 0 0 {name=l40 lab=vdd}
C {pfet.sym} 720 300 0 0 {name=N11 model=pmos_rvt nfin=8}
C {lab_pin.sym} 740 270 0 0 {name=l41 lab=as7}
C {lab_pin.sym} 700 300 0 0 {name=l42 lab=pb}
C {lab_pin.sym} 740 330 0 0 {name=l43 lab=as6}
C {lab_pin.sym} 740 300 0 0 {name=l44 lab=vdd}
C {pfet.sym} 980 300 0 0 {name=N12 model=pmos_rvt nfin=8}
C {lab_pin.sym} 1000 270 0 0 {name=l45 lab=sa}
C {lab_pin.sym} 960 300 0 0 {name=l46 lab=pb}
C {lab_pin.sym} 1000 330 0 0 {name=l47 lab=as7}
C {lab_pin.sym} 1000 300 0 0 {name=l48 lab=vdd}
C {pfet.sym} 1240 300 0 0 {name=N13 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1260 270 0 0 {name=l49 lab=dn}
C {lab_pin.sym} 1220 300 0 0 {name=l50 lab=pdn1b}
C {lab_pin.sym} 1260 330 0 0 {name=l51 lab=sa}
C {lab_pin.sym} 1260 300 0 0 {name=l52 lab=vdd}
T {feeds dn and lowers the down current} 1200 345 0 0 0.2 0.2 {}
C {pfet.sym} 1500 300 0 0 {name=N14 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1520 270 0 0 {name=l53 lab=dn}
C {lab_pin.sym} 1480 300 0 0 {name=l54 lab=pdn2b}
C {lab_pin.sym} 1520 330 0 0 {name=l55 lab=sa}
C {lab_pin.sym} 1520 300 0 0 {name=l56 lab=vdd}
C {pfet.sym} 1760 300 0 0 {name=N15 model=pmos_rvt nfin=7}
C {lab_pin.sym} 1780 270 0 0 {name=l57 lab=bs1}
C {lab_pin.sym} 1740 300 0 0 {name=l58 lab=pb}
C {lab_pin.sym} 1780 330 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1780 300 0 0 {name=l60 lab=vdd}
T {unit B, 7/42 of Ip, A + B = 0.357 Ip for 45% (0.364 ideal)} 1720 345 0 0 0.2 0.2 {}
C {pfet.sym} 2020 300 0 0 {name=N16 model=pmos_rvt nfin=7}
C {lab_pin.sym} 2040 270 0 0 {name=l61 lab=bs2}
C {lab_pin.sym} 2000 300 0 0 {name=l62 lab=pb}
C {lab_pin.sym} 2040 330 0 0 {name=l63 lab=bs1}
C {lab_pin.sym} 2040 300 0 0 {name=l64 lab=vdd}
C {pfet.sym} 200 500 0 0 {name=N17 model=pmos_rvt nfin=7}
C {lab_pin.sym} 220 470 0 0 {name=l65 lab=bs3}
C {lab_pin.sym} 180 500 0 0 {name=l66 lab=pb}
C {lab_pin.sym} 220 530 0 0 {name=l67 lab=bs2}
C {lab_pin.sym} 220 500 0 0 {name=l68 lab=vdd}
C {pfet.sym} 460 500 0 0 {name=N18 model=pmos_rvt nfin=7}
C {lab_pin.sym} 480 470 0 0 {name=l69 lab=bs4}
C {lab_pin.sym} 440 500 0 0 {name=l70 lab=pb}
C {lab_pin.sym} 480 530 0 0 {name=l71 lab=bs3}
C {lab_pin.sym} 480 500 0 0 {name=l72 lab=vdd}
C {pfet.sym} 720 500 0 0 {name=N19 model=pmos_rvt nfin=7}
C {lab_pin.sym} 740 470 0 0 {name=l73 lab=bs5}
C {lab_pin.sym} 700 500 0 0 {name=l74 lab=pb}
C {lab_pin.sym} 740 530 0 0 {name=l75 lab=bs4}
C {lab_pin.sym} 740 500 0 0 {name=l76 lab=vdd}
C {pfet.sym} 980 500 0 0 {name=N20 model=pmos_rvt nfin=7}
C {lab_pin.sym} 1000 470 0 0 {name=l77 lab=bs6}
C {lab_pin.sym} 960 500 0 0 {name=l78 lab=pb}
C {lab_pin.sym} 1000 530 0 0 {name=l79 lab=bs5}
C {lab_pin.sym} 1000 500 0 0 {name=l80 lab=vdd}
C {pfet.sym} 1240 500 0 0 {name=N21 model=pmos_rvt nfin=7}
C {lab_pin.sym} 1260 470 0 0 {name=l81 lab=bs7}
C {lab_pin.sym} 1220 500 0 0 {name=l82 lab=pb}
C {lab_pin.sym} 1260 530 0 0 {name=l83 lab=bs6}
C {lab_pin.sym} 1260 500 0 0 {name=l84 lab=vdd}
C {pfet.sym} 1500 500 0 0 {name=N22 model=pmos_rvt nfin=7}
C {lab_pin.sym} 1520 470 0 0 {name=l85 lab=sb}
C {lab_pin.sym} 1480 500 0 0 {name=l86 lab=pb}
C {lab_pin.sym} 1520 530 0 0 {name=l87 lab=bs7}
C {lab_pin.sym} 1520 500 0 0 {name=l88 lab=vdd}
C {pfet.sym} 1760 500 0 0 {name=N23 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1780 470 0 0 {name=l89 lab=dn}
C {lab_pin.sym} 1740 500 0 0 {name=l90 lab=pdn2b}
C {lab_pin.sym} 1780 530 0 0 {name=l91 lab=sb}
C {lab_pin.sym} 1780 500 0 0 {name=l92 lab=vdd}
C {nfet.sym} 2020 500 0 0 {name=N24 model=nmos_rvt nfin=8}
C {lab_pin.sym} 2040 470 0 0 {name=l93 lab=ta}
C {lab_pin.sym} 2000 500 0 0 {name=l94 lab=nb}
C {lab_pin.sym} 2040 530 0 0 {name=l95 lab=ct1}
C {lab_pin.sym} 2040 500 0 0 {name=l96 lab=vss}
T {unit C, 8/42 of Ip, the 52.5% value} 1980 545 0 0 0.2 0.2 {}
C {nfet.sym} 200 700 0 0 {name=N25 model=nmos_rvt nfin=8}
C {lab_pin.sym} 220 670 0 0 {name=l97 lab=ct1}
C {lab_pin.sym} 180 700 0 0 {name=l98 lab=nb}
C {lab_pin.sym} 220 730 0 0 {name=l99 lab=ct2}
C {lab_pin.sym} 220 700 0 0 {name=l100 lab=vss}
C {nfet.sym} 460 700 0 0 {name=N26 model=nmos_rvt nfin=8}
C {lab_pin.sym} 480 670 0 0 {name=l101 lab=ct2}
C {lab_pin.sym} 440 700 0 0 {name=l102 lab=nb}
C {lab_pin.sym} 480 730 0 0 {name=l103 lab=ct3}
C {lab_pin.sym} 480 700 0 0 {name=l104 lab=vss}
C {nfet.sym} 720 700 0 0 {name=N27 model=nmos_rvt nfin=8}
C {lab_pin.sym} 740 670 0 0 {name=l105 lab=ct3}
C {lab_pin.sym} 700 700 0 0 {name=l106 lab=nb}
C {lab_pin.sym} 740 730 0 0 {name=l107 lab=ct4}
C {lab_pin.sym} 740 700 0 0 {name=l108 lab=vss}
C {nfet.sym} 980 700 0 0 {name=N28 model=nmos_rvt nfin=8}
C {lab_pin.sym} 1000 670 0 0 {name=l109 lab=ct4}
C {lab_pin.sym} 960 700 0 0 {name=l110 lab=nb}
C {lab_pin.sym} 1000 730 0 0 {name=l111 lab=ct5}
C {lab_pin.sym} 1000 700 0 0 {name=l112 lab=vss}
C {nfet.sym} 1240 700 0 0 {name=N29 model=nmos_rvt nfin=8}
C {lab_pin.sym} 1260 670 0 0 {name=l113 lab=ct5}
C {lab_pin.sym} 1220 700 0 0 {name=l114 lab=nb}
C {lab_pin.sym} 1260 730 0 0 {name=l115 lab=ct6}
C {lab_pin.sym} 1260 700 0 0 {name=l116 lab=vss}
C {nfet.sym} 1500 700 0 0 {name=N30 model=nmos_rvt nfin=8}
C {lab_pin.sym} 1520 670 0 0 {name=l117 lab=ct6}
C {lab_pin.sym} 1480 700 0 0 {name=l118 lab=nb}
C {lab_pin.sym} 1520 730 0 0 {name=l119 lab=ct7}
C {lab_pin.sym} 1520 700 0 0 {name=l120 lab=vss}
C {nfet.sym} 1760 700 0 0 {name=N31 model=nmos_rvt nfin=8}
C {lab_pin.sym} 1780 670 0 0 {name=l121 lab=ct7}
C {lab_pin.sym} 1740 700 0 0 {name=l122 lab=nb}
C {lab_pin.sym} 1780 730 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 1780 700 0 0 {name=l124 lab=vss}
C {nfet.sym} 2020 700 0 0 {name=N32 model=nmos_lvt nfin=2}
C {lab_pin.sym} 2040 670 0 0 {name=l125 lab=up}
C {lab_pin.sym} 2000 700 0 0 {name=l126 lab=pup1}
C {lab_pin.sym} 2040 730 0 0 {name=l127 lab=ta}
C {lab_pin.sym} 2040 700 0 0 {name=l128 lab=vss}
T {drains up and lowers the up current} 1980 745 0 0 0.2 0.2 {}
C {nfet.sym} 200 900 0 0 {name=N33 model=nmos_lvt nfin=2}
C {lab_pin.sym} 220 870 0 0 {name=l129 lab=up}
C {lab_pin.sym} 180 900 0 0 {name=l130 lab=pup2}
C {lab_pin.sym} 220 930 0 0 {name=l131 lab=ta}
C {lab_pin.sym} 220 900 0 0 {name=l132 lab=vss}
C {nfet.sym} 460 900 0 0 {name=N34 model=nmos_rvt nfin=7}
C {lab_pin.sym} 480 870 0 0 {name=l133 lab=tb}
C {lab_pin.sym} 440 900 0 0 {name=l134 lab=nb}
C {lab_pin.sym} 480 930 0 0 {name=l135 lab=dt1}
C {lab_pin.sym} 480 900 0 0 {name=l136 lab=vss}
T {unit D, 7/42 of Ip, C + D for 55%} 420 945 0 0 0.2 0.2 {}
C {nfet.sym} 720 900 0 0 {name=N35 model=nmos_rvt nfin=7}
C {lab_pin.sym} 740 870 0 0 {name=l137 lab=dt1}
C {lab_pin.sym} 700 900 0 0 {name=l138 lab=nb}
C {lab_pin.sym} 740 930 0 0 {name=l139 lab=dt2}
C {lab_pin.sym} 740 900 0 0 {name=l140 lab=vss}
C {nfet.sym} 980 900 0 0 {name=N36 model=nmos_rvt nfin=7}
C {lab_pin.sym} 1000 870 0 0 {name=l141 lab=dt2}
C {lab_pin.sym} 960 900 0 0 {name=l142 lab=nb}
C {lab_pin.sym} 1000 930 0 0 {name=l143 lab=dt3}
C {lab_pin.sym} 1000 900 0 0 {name=l144 lab=vss}
C {nfet.sym} 1240 900 0 0 {name=N37 model=nmos_rvt nfin=7}
C {lab_pin.sym} 1260 870 0 0 {name=l145 lab=dt3}
C {lab_pin.sym} 1220 900 0 0 {name=l146 lab=nb}
C {lab_pin.sym} 1260 930 0 0 {name=l147 lab=dt4}
C {lab_pin.sym} 1260 900 0 0 {name=l148 lab=vss}
C {nfet.sym} 1500 900 0 0 {name=N38 model=nmos_rvt nfin=7}
C {lab_pin.sym} 1520 870 0 0 {name=l149 lab=dt4}
C {lab_pin.sym} 1480 900 0 0 {name=l150 lab=nb}
C {lab_pin.sym} 1520 930 0 0 {name=l151 lab=dt5}
C {lab_pin.sym} 1520 900 0 0 {name=l152 lab=vss}
C {nfet.sym} 1760 900 0 0 {name=N39 model=nmos_rvt nfin=7}
C {lab_pin.sym} 1780 870 0 0 {name=l153 lab=dt5}
C {lab_pin.sym} 1740 900 0 0 {name=l154 lab=nb}
C {lab_pin.sym} 1780 930 0 0 {name=l155 lab=dt6}
C {lab_pin.sym} 1780 900 0 0 {name=l156 lab=vss}
C {nfet.sym} 2020 900 0 0 {name=N40 model=nmos_rvt nfin=7}
C {lab_pin.sym} 2040 870 0 0 {name=l157 lab=dt6}
C {lab_pin.sym} 2000 900 0 0 {name=l158 lab=nb}
C {lab_pin.sym} 2040 930 0 0 {name=l159 lab=dt7}
C {lab_pin.sym} 2040 900 0 0 {name=l160 lab=vss}
C {nfet.sym} 200 1100 0 0 {name=N41 model=nmos_rvt nfin=7}
C {lab_pin.sym} 220 1070 0 0 {name=l161 lab=dt7}
C {lab_pin.sym} 180 1100 0 0 {name=l162 lab=nb}
C {lab_pin.sym} 220 1130 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 220 1100 0 0 {name=l164 lab=vss}
C {nfet.sym} 460 1100 0 0 {name=N42 model=nmos_lvt nfin=2}
C {lab_pin.sym} 480 1070 0 0 {name=l165 lab=up}
C {lab_pin.sym} 440 1100 0 0 {name=l166 lab=pup2}
C {lab_pin.sym} 480 1130 0 0 {name=l167 lab=tb}
C {lab_pin.sym} 480 1100 0 0 {name=l168 lab=vss}
