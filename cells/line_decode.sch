v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 60 0 0 {name=p1 lab=c3}
C {ipin.sym} 0 90 0 0 {name=p2 lab=cb3}
C {ipin.sym} 0 120 0 0 {name=p3 lab=c4}
C {ipin.sym} 0 150 0 0 {name=p4 lab=cb4}
C {ipin.sym} 0 180 0 0 {name=p5 lab=c5}
C {ipin.sym} 0 210 0 0 {name=p6 lab=cb5}
C {ipin.sym} 0 240 0 0 {name=p7 lab=c6}
C {ipin.sym} 0 270 0 0 {name=p8 lab=cb6}
C {opin.sym} 0 300 0 0 {name=p9 lab=p0}
C {opin.sym} 0 330 0 0 {name=p10 lab=p1}
C {opin.sym} 0 360 0 0 {name=p11 lab=p2}
C {opin.sym} 0 390 0 0 {name=p12 lab=p3}
C {opin.sym} 0 420 0 0 {name=p13 lab=q0}
C {opin.sym} 0 450 0 0 {name=p14 lab=q1}
C {opin.sym} 0 480 0 0 {name=p15 lab=q2}
C {opin.sym} 0 510 0 0 {name=p16 lab=q3}
C {iopin.sym} 0 540 0 0 {name=p17 lab=vdd}
C {iopin.sym} 0 570 0 0 {name=p18 lab=vss}
C {nfet.sym} 200 100 0 0 {name=NNp0n1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 220 70 0 0 {name=l19 lab=p0}
C {lab_pin.sym} 180 100 0 0 {name=l20 lab=c3}
C {lab_pin.sym} 220 130 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 220 100 0 0 {name=l22 lab=vss}
T {NOR p0 pull-down 1 fin LVT: a select moves once a load} 160 145 0 0 0.2 0.2 {}
C {nfet.sym} 460 100 0 0 {name=NNp0n2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 480 70 0 0 {name=l23 lab=p0}
C {lab_pin.sym} 440 100 0 0 {name=l24 lab=c4}
C {lab_pin.sym} 480 130 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 480 100 0 0 {name=l26 lab=vss}
T {NOR p0 pull-down 1 fin LVT: a select moves once a load} 420 145 0 0 0.2 0.2 {}
C {pfet.sym} 720 100 0 0 {name=NNp0p1 model=pmos_lvt nfin=2}
C {lab_pin.sym} 740 70 0 0 {name=l27 lab=p0}
C {lab_pin.sym} 700 100 0 0 {name=l28 lab=c3}
C {lab_pin.sym} 740 130 0 0 {name=l29 lab=Np0_m}
C {lab_pin.sym} 740 100 0 0 {name=l30 lab=vdd}
T {2 fins in series, so the rise matches the 1-fin pull-down} 680 145 0 0 0.2 0.2 {}
C {pfet.sym} 980 100 0 0 {name=NNp0p2 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1000 70 0 0 {name=l31 lab=Np0_m}
C {lab_pin.sym} 960 100 0 0 {name=l32 lab=c4}
C {lab_pin.sym} 1000 130 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 1000 100 0 0 {name=l34 lab=vdd}
T {2 fins in series, so the rise matches the 1-fin pull-down} 940 145 0 0 0.2 0.2 {}
C {nfet.sym} 1240 100 0 0 {name=NNp1n1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1260 70 0 0 {name=l35 lab=p1}
C {lab_pin.sym} 1220 100 0 0 {name=l36 lab=cb3}
C {lab_pin.sym} 1260 130 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 1260 100 0 0 {name=l38 lab=vss}
T {NOR p1 pull-down 1 fin LVT: a select moves once a load} 1200 145 0 0 0.2 0.2 {}
C {nfet.sym} 1500 100 0 0 {name=NNp1n2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1520 70 0 0 {name=l39 lab=p1}
C {lab_pin.sym} 1480 100 0 0 {name=l40 lab=c4}
C {lab_pin.sym} 1520 130 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 1520 100 0 0 {name=l42 lab=vss}
T {NOR p1 pull-down 1 fin LVT: a select moves once a load} 1460 145 0 0 0.2 0.2 {}
C {pfet.sym} 1760 100 0 0 {name=NNp1p1 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1780 70 0 0 {name=l43 lab=p1}
C {lab_pin.sym} 1740 100 0 0 {name=l44 lab=cb3}
C {lab_pin.sym} 1780 130 0 0 {name=l45 lab=Np1_m}
C {lab_pin.sym} 1780 100 0 0 {name=l46 lab=vdd}
T {2 fins in series, so the rise matches the 1-fin pull-down} 1720 145 0 0 0.2 0.2 {}
C {pfet.sym} 2020 100 0 0 {name=NNp1p2 model=pmos_lvt nfin=2}
C {lab_pin.sym} 2040 70 0 0 {name=l47 lab=Np1_m}
C {lab_pin.sym} 2000 100 0 0 {name=l48 lab=c4}
C {lab_pin.sym} 2040 130 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 2040 100 0 0 {name=l50 lab=vdd}
T {2 fins in series, so the rise matches the 1-fin pull-down} 1980 145 0 0 0.2 0.2 {}
C {nfet.sym} 200 300 0 0 {name=NNp2n1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 220 270 0 0 {name=l51 lab=p2}
C {lab_pin.sym} 180 300 0 0 {name=l52 lab=c3}
C {lab_pin.sym} 220 330 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 220 300 0 0 {name=l54 lab=vss}
T {NOR p2 pull-down 1 fin LVT: a select moves once a load} 160 345 0 0 0.2 0.2 {}
C {nfet.sym} 460 300 0 0 {name=NNp2n2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 480 270 0 0 {name=l55 lab=p2}
C {lab_pin.sym} 440 300 0 0 {name=l56 lab=cb4}
C {lab_pin.sym} 480 330 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 480 300 0 0 {name=l58 lab=vss}
T {NOR p2 pull-down 1 fin LVT: a select moves once a load} 420 345 0 0 0.2 0.2 {}
C {pfet.sym} 720 300 0 0 {name=NNp2p1 model=pmos_lvt nfin=2}
C {lab_pin.sym} 740 270 0 0 {name=l59 lab=p2}
C {lab_pin.sym} 700 300 0 0 {name=l60 lab=c3}
C {lab_pin.sym} 740 330 0 0 {name=l61 lab=Np2_m}
C {lab_pin.sym} 740 300 0 0 {name=l62 lab=vdd}
T {2 fins in series, so the rise matches the 1-fin pull-down} 680 345 0 0 0.2 0.2 {}
C {pfet.sym} 980 300 0 0 {name=NNp2p2 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1000 270 0 0 {name=l63 lab=Np2_m}
C {lab_pin.sym} 960 300 0 0 {name=l64 lab=cb4}
C {lab_pin.sym} 1000 330 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 1000 300 0 0 {name=l66 lab=vdd}
T {2 fins in series, so the rise matches the 1-fin pull-down} 940 345 0 0 0.2 0.2 {}
C {nfet.sym} 1240 300 0 0 {name=NNp3n1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1260 270 0 0 {name=l67 lab=p3}
C {lab_pin.sym} 1220 300 0 0 {name=l68 lab=cb3}
C {lab_pin.sym} 1260 330 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 1260 300 0 0 {name=l70 lab=vss}
T {NOR p3 pull-down 1 fin LVT: a select moves once a load} 1200 345 0 0 0.2 0.2 {}
C {nfet.sym} 1500 300 0 0 {name=NNp3n2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1520 270 0 0 {name=l71 lab=p3}
C {lab_pin.sym} 1480 300 0 0 {name=l72 lab=cb4}
C {lab_pin.sym} 1520 330 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 1520 300 0 0 {name=l74 lab=vss}
T {NOR p3 pull-down 1 fin LVT: a select moves once a load} 1460 345 0 0 0.2 0.2 {}
C {pfet.sym} 1760 300 0 0 {name=NNp3p1 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1780 270 0 0 {name=l75 lab=p3}
C {lab_pin.sym} 1740 300 0 0 {name=l76 lab=cb3}
C {lab_pin.sym} 1780 330 0 0 {name=l77 lab=Np3_m}
C {lab_pin.sym} 1780 300 0 0 {name=l78 lab=vdd}
T {2 fins in series, so the rise matches the 1-fin pull-down} 1720 345 0 0 0.2 0.2 {}
C {pfet.sym} 2020 300 0 0 {name=NNp3p2 model=pmos_lvt nfin=2}
C {lab_pin.sym} 2040 270 0 0 {name=l79 lab=Np3_m}
C {lab_pin.sym} 2000 300 0 0 {name=l80 lab=cb4}
C {lab_pin.sym} 2040 330 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 2040 300 0 0 {name=l82 lab=vdd}
T {2 fins in series, so the rise matches the 1-fin pull-down} 1980 345 0 0 0.2 0.2 {}
C {nfet.sym} 200 500 0 0 {name=NNq0n1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 220 470 0 0 {name=l83 lab=q0}
C {lab_pin.sym} 180 500 0 0 {name=l84 lab=c5}
C {lab_pin.sym} 220 530 0 0 {name=l85 lab=vss}
C {lab_pin.sym} 220 500 0 0 {name=l86 lab=vss}
T {NOR q0 pull-down 1 fin LVT: a select moves once a load} 160 545 0 0 0.2 0.2 {}
C {nfet.sym} 460 500 0 0 {name=NNq0n2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 480 470 0 0 {name=l87 lab=q0}
C {lab_pin.sym} 440 500 0 0 {name=l88 lab=c6}
C {lab_pin.sym} 480 530 0 0 {name=l89 lab=vss}
C {lab_pin.sym} 480 500 0 0 {name=l90 lab=vss}
T {NOR q0 pull-down 1 fin LVT: a select moves once a load} 420 545 0 0 0.2 0.2 {}
C {pfet.sym} 720 500 0 0 {name=NNq0p1 model=pmos_lvt nfin=2}
C {lab_pin.sym} 740 470 0 0 {name=l91 lab=q0}
C {lab_pin.sym} 700 500 0 0 {name=l92 lab=c5}
C {lab_pin.sym} 740 530 0 0 {name=l93 lab=Nq0_m}
C {lab_pin.sym} 740 500 0 0 {name=l94 lab=vdd}
T {2 fins in series, so the rise matches the 1-fin pull-down} 680 545 0 0 0.2 0.2 {}
C {pfet.sym} 980 500 0 0 {name=NNq0p2 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1000 470 0 0 {name=l95 lab=Nq0_m}
C {lab_pin.sym} 960 500 0 0 {name=l96 lab=c6}
C {lab_pin.sym} 1000 530 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 1000 500 0 0 {name=l98 lab=vdd}
T {2 fins in series, so the rise matches the 1-fin pull-down} 940 545 0 0 0.2 0.2 {}
C {nfet.sym} 1240 500 0 0 {name=NNq1n1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1260 470 0 0 {name=l99 lab=q1}
C {lab_pin.sym} 1220 500 0 0 {name=l100 lab=cb5}
C {lab_pin.sym} 1260 530 0 0 {name=l101 lab=vss}
C {lab_pin.sym} 1260 500 0 0 {name=l102 lab=vss}
T {NOR q1 pull-down 1 fin LVT: a select moves once a load} 1200 545 0 0 0.2 0.2 {}
C {nfet.sym} 1500 500 0 0 {name=NNq1n2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1520 470 0 0 {name=l103 lab=q1}
C {lab_pin.sym} 1480 500 0 0 {name=l104 lab=c6}
C {lab_pin.sym} 1520 530 0 0 {name=l105 lab=vss}
C {lab_pin.sym} 1520 500 0 0 {name=l106 lab=vss}
T {NOR q1 pull-down 1 fin LVT: a select moves once a load} 1460 545 0 0 0.2 0.2 {}
C {pfet.sym} 1760 500 0 0 {name=NNq1p1 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1780 470 0 0 {name=l107 lab=q1}
C {lab_pin.sym} 1740 500 0 0 {name=l108 lab=cb5}
C {lab_pin.sym} 1780 530 0 0 {name=l109 lab=Nq1_m}
C {lab_pin.sym} 1780 500 0 0 {name=l110 lab=vdd}
T {2 fins in series, so the rise matches the 1-fin pull-down} 1720 545 0 0 0.2 0.2 {}
C {pfet.sym} 2020 500 0 0 {name=NNq1p2 model=pmos_lvt nfin=2}
C {lab_pin.sym} 2040 470 0 0 {name=l111 lab=Nq1_m}
C {lab_pin.sym} 2000 500 0 0 {name=l112 lab=c6}
C {lab_pin.sym} 2040 530 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 2040 500 0 0 {name=l114 lab=vdd}
T {2 fins in series, so the rise matches the 1-fin pull-down} 1980 545 0 0 0.2 0.2 {}
C {nfet.sym} 200 700 0 0 {name=NNq2n1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 220 670 0 0 {name=l115 lab=q2}
C {lab_pin.sym} 180 700 0 0 {name=l116 lab=c5}
C {lab_pin.sym} 220 730 0 0 {name=l117 lab=vss}
C {lab_pin.sym} 220 700 0 0 {name=l118 lab=vss}
T {NOR q2 pull-down 1 fin LVT: a select moves once a load} 160 745 0 0 0.2 0.2 {}
C {nfet.sym} 460 700 0 0 {name=NNq2n2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 480 670 0 0 {name=l119 lab=q2}
C {lab_pin.sym} 440 700 0 0 {name=l120 lab=cb6}
C {lab_pin.sym} 480 730 0 0 {name=l121 lab=vss}
C {lab_pin.sym} 480 700 0 0 {name=l122 lab=vss}
T {NOR q2 pull-down 1 fin LVT: a select moves once a load} 420 745 0 0 0.2 0.2 {}
C {pfet.sym} 720 700 0 0 {name=NNq2p1 model=pmos_lvt nfin=2}
C {lab_pin.sym} 740 670 0 0 {name=l123 lab=q2}
C {lab_pin.sym} 700 700 0 0 {name=l124 lab=c5}
C {lab_pin.sym} 740 730 0 0 {name=l125 lab=Nq2_m}
C {lab_pin.sym} 740 700 0 0 {name=l126 lab=vdd}
T {2 fins in series, so the rise matches the 1-fin pull-down} 680 745 0 0 0.2 0.2 {}
C {pfet.sym} 980 700 0 0 {name=NNq2p2 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1000 670 0 0 {name=l127 lab=Nq2_m}
C {lab_pin.sym} 960 700 0 0 {name=l128 lab=cb6}
C {lab_pin.sym} 1000 730 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 1000 700 0 0 {name=l130 lab=vdd}
T {2 fins in series, so the rise matches the 1-fin pull-down} 940 745 0 0 0.2 0.2 {}
C {nfet.sym} 1240 700 0 0 {name=NNq3n1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1260 670 0 0 {name=l131 lab=q3}
C {lab_pin.sym} 1220 700 0 0 {name=l132 lab=cb5}
C {lab_pin.sym} 1260 730 0 0 {name=l133 lab=vss}
C {lab_pin.sym} 1260 700 0 0 {name=l134 lab=vss}
T {NOR q3 pull-down 1 fin LVT: a select moves once a load} 1200 745 0 0 0.2 0.2 {}
C {nfet.sym} 1500 700 0 0 {name=NNq3n2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1520 670 0 0 {name=l135 lab=q3}
C {lab_pin.sym} 1480 700 0 0 {name=l136 lab=cb6}
C {lab_pin.sym} 1520 730 0 0 {name=l137 lab=vss}
C {lab_pin.sym} 1520 700 0 0 {name=l138 lab=vss}
T {NOR q3 pull-down 1 fin LVT: a select moves once a load} 1460 745 0 0 0.2 0.2 {}
C {pfet.sym} 1760 700 0 0 {name=NNq3p1 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1780 670 0 0 {name=l139 lab=q3}
C {lab_pin.sym} 1740 700 0 0 {name=l140 lab=cb5}
C {lab_pin.sym} 1780 730 0 0 {name=l141 lab=Nq3_m}
C {lab_pin.sym} 1780 700 0 0 {name=l142 lab=vdd}
T {2 fins in series, so the rise matches the 1-fin pull-down} 1720 745 0 0 0.2 0.2 {}
C {pfet.sym} 2020 700 0 0 {name=NNq3p2 model=pmos_lvt nfin=2}
C {lab_pin.sym} 2040 670 0 0 {name=l143 lab=Nq3_m}
C {lab_pin.sym} 2000 700 0 0 {name=l144 lab=cb6}
C {lab_pin.sym} 2040 730 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} 2040 700 0 0 {name=l146 lab=vdd}
T {2 fins in series, so the rise matches the 1-fin pull-down} 1980 745 0 0 0.2 0.2 {}
