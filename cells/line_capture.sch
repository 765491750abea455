v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 60 0 0 {name=p1 lab=out}
C {ipin.sym} 0 90 0 0 {name=p2 lab=ld}
C {ipin.sym} 0 120 0 0 {name=p3 lab=b0}
C {ipin.sym} 0 150 0 0 {name=p4 lab=b1}
C {ipin.sym} 0 180 0 0 {name=p5 lab=b2}
C {ipin.sym} 0 210 0 0 {name=p6 lab=b3}
C {ipin.sym} 0 240 0 0 {name=p7 lab=b4}
C {ipin.sym} 0 270 0 0 {name=p8 lab=b5}
C {ipin.sym} 0 300 0 0 {name=p9 lab=b6}
C {opin.sym} 0 330 0 0 {name=p10 lab=c0}
C {opin.sym} 0 360 0 0 {name=p11 lab=c1}
C {opin.sym} 0 390 0 0 {name=p12 lab=c2}
C {opin.sym} 0 420 0 0 {name=p13 lab=c3}
C {opin.sym} 0 450 0 0 {name=p14 lab=c4}
C {opin.sym} 0 480 0 0 {name=p15 lab=c5}
C {opin.sym} 0 510 0 0 {name=p16 lab=c6}
C {opin.sym} 0 540 0 0 {name=p17 lab=cb0}
C {opin.sym} 0 570 0 0 {name=p18 lab=cb1}
C {opin.sym} 0 600 0 0 {name=p19 lab=cb2}
C {opin.sym} 0 630 0 0 {name=p20 lab=cb3}
C {opin.sym} 0 660 0 0 {name=p21 lab=cb4}
C {opin.sym} 0 690 0 0 {name=p22 lab=cb5}
C {opin.sym} 0 720 0 0 {name=p23 lab=cb6}
C {iopin.sym} 0 750 0 0 {name=p24 lab=vdd}
C {iopin.sym} 0 780 0 0 {name=p25 lab=vss}
C {nfet.sym} 200 100 0 0 {name=NNkn model=nmos_lvt nfin=1}
C {lab_pin.sym} 220 70 0 0 {name=l26 lab=outb}
C {lab_pin.sym} 180 100 0 0 {name=l27 lab=out}
C {lab_pin.sym} 220 130 0 0 {name=l28 lab=vss}
C {lab_pin.sym} 220 100 0 0 {name=l29 lab=vss}
T {outb for the ld flop, 1 fin} 160 145 0 0 0.2 0.2 {}
C {pfet.sym} 460 100 0 0 {name=NNkp model=pmos_lvt nfin=1}
C {lab_pin.sym} 480 70 0 0 {name=l30 lab=outb}
C {lab_pin.sym} 440 100 0 0 {name=l31 lab=out}
C {lab_pin.sym} 480 130 0 0 {name=l32 lab=vdd}
C {lab_pin.sym} 480 100 0 0 {name=l33 lab=vdd}
T {1 fin, pairs with NNkn} 420 145 0 0 0.2 0.2 {}
C {nfet.sym} 720 100 0 0 {name=NNmin model=nmos_lvt nfin=1}
C {lab_pin.sym} 740 70 0 0 {name=l34 lab=ldm}
C {lab_pin.sym} 700 100 0 0 {name=l35 lab=outb}
C {lab_pin.sym} 740 130 0 0 {name=l36 lab=ld}
C {lab_pin.sym} 740 100 0 0 {name=l37 lab=vss}
T {ld flop master pass gate 1 fin: ld is slow and static} 680 145 0 0 0.2 0.2 {}
C {pfet.sym} 980 100 0 0 {name=NNmip model=pmos_lvt nfin=1}
C {lab_pin.sym} 1000 70 0 0 {name=l38 lab=ldm}
C {lab_pin.sym} 960 100 0 0 {name=l39 lab=out}
C {lab_pin.sym} 1000 130 0 0 {name=l40 lab=ld}
C {lab_pin.sym} 1000 100 0 0 {name=l41 lab=vdd}
T {1 fin, pairs with NNmin} 940 145 0 0 0.2 0.2 {}
C {nfet.sym} 1240 100 0 0 {name=NNmfn model=nmos_lvt nfin=1}
C {lab_pin.sym} 1260 70 0 0 {name=l42 lab=ldmb}
C {lab_pin.sym} 1220 100 0 0 {name=l43 lab=ldm}
C {lab_pin.sym} 1260 130 0 0 {name=l44 lab=vss}
C {lab_pin.sym} 1260 100 0 0 {name=l45 lab=vss}
T {ld flop master inverter 1 fin} 1200 145 0 0 0.2 0.2 {}
C {pfet.sym} 1500 100 0 0 {name=NNmfp model=pmos_lvt nfin=1}
C {lab_pin.sym} 1520 70 0 0 {name=l46 lab=ldmb}
C {lab_pin.sym} 1480 100 0 0 {name=l47 lab=ldm}
C {lab_pin.sym} 1520 130 0 0 {name=l48 lab=vdd}
C {lab_pin.sym} 1520 100 0 0 {name=l49 lab=vdd}
T {1 fin, pairs with NNmfn} 1460 145 0 0 0.2 0.2 {}
C {nfet.sym} 1760 100 0 0 {name=NNmbn model=nmos_lvt nfin=1}
C {lab_pin.sym} 1780 70 0 0 {name=l50 lab=ldm_z}
C {lab_pin.sym} 1740 100 0 0 {name=l51 lab=ldmb}
C {lab_pin.sym} 1780 130 0 0 {name=l52 lab=vss}
C {lab_pin.sym} 1780 100 0 0 {name=l53 lab=vss}
T {master feedback inverter 1 fin, weak} 1720 145 0 0 0.2 0.2 {}
C {pfet.sym} 2020 100 0 0 {name=NNmbp model=pmos_lvt nfin=1}
C {lab_pin.sym} 2040 70 0 0 {name=l54 lab=ldm_z}
C {lab_pin.sym} 2000 100 0 0 {name=l55 lab=ldmb}
C {lab_pin.sym} 2040 130 0 0 {name=l56 lab=vdd}
C {lab_pin.sym} 2040 100 0 0 {name=l57 lab=vdd}
T {1 fin, pairs with NNmbn} 1980 145 0 0 0.2 0.2 {}
C {nfet.sym} 200 300 0 0 {name=NNmhn model=nmos_lvt nfin=1}
C {lab_pin.sym} 220 270 0 0 {name=l58 lab=ldm}
C {lab_pin.sym} 180 300 0 0 {name=l59 lab=out}
C {lab_pin.sym} 220 330 0 0 {name=l60 lab=ldm_z}
C {lab_pin.sym} 220 300 0 0 {name=l61 lab=vss}
T {master feedback gate 1 fin, closed while sampling} 160 345 0 0 0.2 0.2 {}
C {pfet.sym} 460 300 0 0 {name=NNmhp model=pmos_lvt nfin=1}
C {lab_pin.sym} 480 270 0 0 {name=l62 lab=ldm}
C {lab_pin.sym} 440 300 0 0 {name=l63 lab=outb}
C {lab_pin.sym} 480 330 0 0 {name=l64 lab=ldm_z}
C {lab_pin.sym} 480 300 0 0 {name=l65 lab=vdd}
T {1 fin, pairs with NNmhn} 420 345 0 0 0.2 0.2 {}
C {nfet.sym} 720 300 0 0 {name=NNsin model=nmos_lvt nfin=1}
C {lab_pin.sym} 740 270 0 0 {name=l66 lab=ldsn}
C {lab_pin.sym} 700 300 0 0 {name=l67 lab=out}
C {lab_pin.sym} 740 330 0 0 {name=l68 lab=ldmb}
C {lab_pin.sym} 740 300 0 0 {name=l69 lab=vss}
T {ld flop slave pass gate 1 fin, opens as out rises} 680 345 0 0 0.2 0.2 {}
C {pfet.sym} 980 300 0 0 {name=NNsip model=pmos_lvt nfin=1}
C {lab_pin.sym} 1000 270 0 0 {name=l70 lab=ldsn}
C {lab_pin.sym} 960 300 0 0 {name=l71 lab=outb}
C {lab_pin.sym} 1000 330 0 0 {name=l72 lab=ldmb}
C {lab_pin.sym} 1000 300 0 0 {name=l73 lab=vdd}
T {1 fin, pairs with NNsin} 940 345 0 0 0.2 0.2 {}
C {nfet.sym} 1240 300 0 0 {name=NNsfn model=nmos_lvt nfin=1}
C {lab_pin.sym} 1260 270 0 0 {name=l74 lab=lds}
C {lab_pin.sym} 1220 300 0 0 {name=l75 lab=ldsn}
C {lab_pin.sym} 1260 330 0 0 {name=l76 lab=vss}
C {lab_pin.sym} 1260 300 0 0 {name=l77 lab=vss}
T {slave inverter 1 fin, gives lds} 1200 345 0 0 0.2 0.2 {}
C {pfet.sym} 1500 300 0 0 {name=NNsfp model=pmos_lvt nfin=1}
C {lab_pin.sym} 1520 270 0 0 {name=l78 lab=lds}
C {lab_pin.sym} 1480 300 0 0 {name=l79 lab=ldsn}
C {lab_pin.sym} 1520 330 0 0 {name=l80 lab=vdd}
C {lab_pin.sym} 1520 300 0 0 {name=l81 lab=vdd}
T {1 fin, pairs with NNsfn} 1460 345 0 0 0.2 0.2 {}
C {nfet.sym} 1760 300 0 0 {name=NNsbn model=nmos_lvt nfin=1}
C {lab_pin.sym} 1780 270 0 0 {name=l82 lab=lds_z}
C {lab_pin.sym} 1740 300 0 0 {name=l83 lab=lds}
C {lab_pin.sym} 1780 330 0 0 {name=l84 lab=vss}
C {lab_pin.sym} 1780 300 0 0 {name=l85 lab=vss}
T {slave feedback inverter 1 fin, weak} 1720 345 0 0 0.2 0.2 {}
C {pfet.sym} 2020 300 0 0 {name=NNsbp model=pmos_lvt nfin=1}
C {lab_pin.sym} 2040 270 0 0 {name=l86 lab=lds_z}
C {lab_pin.sym} 2000 300 0 0 {name=l87 lab=lds}
C {lab_pin.sym} 2040 330 0 0 {name=l88 lab=vdd}
C {lab_pin.sym} 2040 300 0 0 {name=l89 lab=vdd}
T {1 fin, pairs with NNsbn} 1980 345 0 0 0.2 0.2 {}
C {nfet.sym} 200 500 0 0 {name=NNshn model=nmos_lvt nfin=1}
C {lab_pin.sym} 220 470 0 0 {name=l90 lab=ldsn}
C {lab_pin.sym} 180 500 0 0 {name=l91 lab=outb}
C {lab_pin.sym} 220 530 0 0 {name=l92 lab=lds_z}
C {lab_pin.sym} 220 500 0 0 {name=l93 lab=vss}
T {slave feedback gate 1 fin} 160 545 0 0 0.2 0.2 {}
C {pfet.sym} 460 500 0 0 {name=NNshp model=pmos_lvt nfin=1}
C {lab_pin.sym} 480 470 0 0 {name=l94 lab=ldsn}
C {lab_pin.sym} 440 500 0 0 {name=l95 lab=out}
C {lab_pin.sym} 480 530 0 0 {name=l96 lab=lds_z}
C {lab_pin.sym} 480 500 0 0 {name=l97 lab=vdd}
T {1 fin, pairs with NNshn} 420 545 0 0 0.2 0.2 {}
C {nfet.sym} 720 500 0 0 {name=NNgn1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 740 470 0 0 {name=l98 lab=en}
C {lab_pin.sym} 700 500 0 0 {name=l99 lab=ldsn}
C {lab_pin.sym} 740 530 0 0 {name=l100 lab=vss}
C {lab_pin.sym} 740 500 0 0 {name=l101 lab=vss}
T {enable NOR 1 fin: en = not (out or not lds)} 680 545 0 0 0.2 0.2 {}
C {nfet.sym} 980 500 0 0 {name=NNgn2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1000 470 0 0 {name=l102 lab=en}
C {lab_pin.sym} 960 500 0 0 {name=l103 lab=out}
C {lab_pin.sym} 1000 530 0 0 {name=l104 lab=vss}
C {lab_pin.sym} 1000 500 0 0 {name=l105 lab=vss}
T {1 fin, out input: en falls as out rises} 940 545 0 0 0.2 0.2 {}
C {pfet.sym} 1240 500 0 0 {name=NNgp1 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1260 470 0 0 {name=l106 lab=en}
C {lab_pin.sym} 1220 500 0 0 {name=l107 lab=ldsn}
C {lab_pin.sym} 1260 530 0 0 {name=l108 lab=Ng_m}
C {lab_pin.sym} 1260 500 0 0 {name=l109 lab=vdd}
T {2 fins in series, so the rise matches the pull-down} 1200 545 0 0 0.2 0.2 {}
C {pfet.sym} 1500 500 0 0 {name=NNgp2 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1520 470 0 0 {name=l110 lab=Ng_m}
C {lab_pin.sym} 1480 500 0 0 {name=l111 lab=out}
C {lab_pin.sym} 1520 530 0 0 {name=l112 lab=vdd}
C {lab_pin.sym} 1520 500 0 0 {name=l113 lab=vdd}
T {2 fins, series with NNgp1} 1460 545 0 0 0.2 0.2 {}
C {nfet.sym} 1760 500 0 0 {name=NNgbn model=nmos_lvt nfin=1}
C {lab_pin.sym} 1780 470 0 0 {name=l114 lab=enb}
C {lab_pin.sym} 1740 500 0 0 {name=l115 lab=en}
C {lab_pin.sym} 1780 530 0 0 {name=l116 lab=vss}
C {lab_pin.sym} 1780 500 0 0 {name=l117 lab=vss}
T {enb for the latch gates, 1 fin} 1720 545 0 0 0.2 0.2 {}
C {pfet.sym} 2020 500 0 0 {name=NNgbp model=pmos_lvt nfin=1}
C {lab_pin.sym} 2040 470 0 0 {name=l118 lab=enb}
C {lab_pin.sym} 2000 500 0 0 {name=l119 lab=en}
C {lab_pin.sym} 2040 530 0 0 {name=l120 lab=vdd}
C {lab_pin.sym} 2040 500 0 0 {name=l121 lab=vdd}
T {1 fin, pairs with NNgbn} 1980 545 0 0 0.2 0.2 {}
C {nfet.sym} 200 700 0 0 {name=NNc0in model=nmos_lvt nfin=1}
C {lab_pin.sym} 220 670 0 0 {name=l122 lab=c0}
C {lab_pin.sym} 180 700 0 0 {name=l123 lab=en}
C {lab_pin.sym} 220 730 0 0 {name=l124 lab=b0}
C {lab_pin.sym} 220 700 0 0 {name=l125 lab=vss}
T {bit 0 pass gate 1 fin: the bus is steady while it is open} 160 745 0 0 0.2 0.2 {}
C {pfet.sym} 460 700 0 0 {name=NNc0ip model=pmos_lvt nfin=1}
C {lab_pin.sym} 480 670 0 0 {name=l126 lab=c0}
C {lab_pin.sym} 440 700 0 0 {name=l127 lab=enb}
C {lab_pin.sym} 480 730 0 0 {name=l128 lab=b0}
C {lab_pin.sym} 480 700 0 0 {name=l129 lab=vdd}
T {1 fin, pairs with the n device} 420 745 0 0 0.2 0.2 {}
C {nfet.sym} 720 700 0 0 {name=NNc0fn model=nmos_lvt nfin=1}
C {lab_pin.sym} 740 670 0 0 {name=l130 lab=cb0}
C {lab_pin.sym} 700 700 0 0 {name=l131 lab=c0}
C {lab_pin.sym} 740 730 0 0 {name=l132 lab=vss}
C {lab_pin.sym} 740 700 0 0 {name=l133 lab=vss}
T {bit 0 inverter 1 fin: the select it drives moves once a load} 680 745 0 0 0.2 0.2 {}
C {pfet.sym} 980 700 0 0 {name=NNc0fp model=pmos_lvt nfin=1}
C {lab_pin.sym} 1000 670 0 0 {name=l134 lab=cb0}
C {lab_pin.sym} 960 700 0 0 {name=l135 lab=c0}
C {lab_pin.sym} 1000 730 0 0 {name=l136 lab=vdd}
C {lab_pin.sym} 1000 700 0 0 {name=l137 lab=vdd}
T {1 fin, pairs with the n device} 940 745 0 0 0.2 0.2 {}
C {nfet.sym} 1240 700 0 0 {name=NNc0bn model=nmos_lvt nfin=1}
C {lab_pin.sym} 1260 670 0 0 {name=l138 lab=Nc0_z}
C {lab_pin.sym} 1220 700 0 0 {name=l139 lab=cb0}
C {lab_pin.sym} 1260 730 0 0 {name=l140 lab=vss}
C {lab_pin.sym} 1260 700 0 0 {name=l141 lab=vss}
T {bit 0 feedback inverter 1 fin, weak} 1200 745 0 0 0.2 0.2 {}
C {pfet.sym} 1500 700 0 0 {name=NNc0bp model=pmos_lvt nfin=1}
C {lab_pin.sym} 1520 670 0 0 {name=l142 lab=Nc0_z}
C {lab_pin.sym} 1480 700 0 0 {name=l143 lab=cb0}
C {lab_pin.sym} 1520 730 0 0 {name=l144 lab=vdd}
C {lab_pin.sym} 1520 700 0 0 {name=l145 lab=vdd}
T {1 fin, pairs with the n device} 1460 745 0 0 0.2 0.2 {}
C {nfet.sym} 1760 700 0 0 {name=NNc0hn model=nmos_lvt nfin=1}
C {lab_pin.sym} 1780 670 0 0 {name=l146 lab=c0}
C {lab_pin.sym} 1740 700 0 0 {name=l147 lab=enb}
C {lab_pin.sym} 1780 730 0 0 {name=l148 lab=Nc0_z}
C {lab_pin.sym} 1780 700 0 0 {name=l149 lab=vss}
T {bit 0 feedback gate 1 fin, closed while the latch is open} 1720 745 0 0 0.2 0.2 {}
C {pfet.sym} 2020 700 0 0 {name=NNc0hp model=pmos_lvt nfin=1}
C {lab_pin.sym} 2040 670 0 0 {name=l150 lab=c0}
C {lab_pin.sym} 2000 700 0 0 {name=l151 lab=en}
C {lab_pin.sym} 2040 730 0 0 {name=l152 lab=Nc0_z}
C {lab_pin.sym} 2040 700 0 0 {name=l153 lab=vdd}
T {1 fin, pairs with the n device} 1980 745 0 0 0.2 0.2 {}
C {nfet.sym} 200 900 0 0 {name=NNc1in model=nmos_lvt nfin=1}
C {lab_pin.sym} 220 870 0 0 {name=l154 lab=c1}
C {lab_pin.sym} 180 900 0 0 {name=l155 lab=en}
C {lab_pin.sym} 220 930 0 0 {name=l156 lab=b1}
C {lab_pin.sym} 220 900 0 0 {name=l157 lab=vss}
T {bit 1 pass gate 1 fin: the bus is steady while it is open} 160 945 0 0 0.2 0.2 {}
C {pfet.sym} 460 900 0 0 {name=NNc1ip model=pmos_lvt nfin=1}
C {lab_pin.sym} 480 870 0 0 {name=l158 lab=c1}
C {lab_pin.sym} 440 900 0 0 {name=l159 lab=enb}
C {lab_pin.sym} 480 930 0 0 {name=l160 lab=b1}
C {lab_pin.sym} 480 900 0 0 {name=l161 lab=vdd}
T {1 fin, pairs with the n device} 420 945 0 0 0.2 0.2 {}
C {nfet.sym} 720 900 0 0 {name=NNc1fn model=nmos_lvt nfin=1}
C {lab_pin.sym} 740 870 0 0 {name=l162 lab=cb1}
C {lab_pin.sym} 700 900 0 0 {name=l163 lab=c1}
C {lab_pin.sym} 740 930 0 0 {name=l164 lab=vss}
C {lab_pin.sym} 740 900 0 0 {name=l165 lab=vss}
T {bit 1 inverter 1 fin: the select it drives moves once a load} 680 945 0 0 0.2 0.2 {}
C {pfet.sym} 980 900 0 0 {name=NNc1fp model=pmos_lvt nfin=1}
C {lab_pin.sym} 1000 870 0 0 {name=l166 lab=cb1}
C {lab_pin.sym} 960 900 0 0 {name=l167 lab=c1}
C {lab_pin.sym} 1000 930 0 0 {name=l168 lab=vdd}
C {lab_pin.sym} 1000 900 0 0 {name=l169 lab=vdd}
T {1 fin, pairs with the n device} 940 945 0 0 0.2 0.2 {}
C {nfet.sym} 1240 900 0 0 {name=NNc1bn model=nmos_lvt nfin=1}
C {lab_pin.sym} 1260 870 0 0 {name=l170 lab=Nc1_z}
C {lab_pin.sym} 1220 900 0 0 {name=l171 lab=cb1}
C {lab_pin.sym} 1260 930 0 0 {name=l172 lab=vss}
C {lab_pin.sym} 1260 900 0 0 {name=l173 lab=vss}
T {bit 1 feedback inverter 1 fin, weak} 1200 945 0 0 0.2 0.2 {}
C {pfet.sym} 1500 900 0 0 {name=NNc1bp model=pmos_lvt nfin=1}
C {lab_pin.sym} 1520 870 0 0 {name=l174 lab=Nc1_z}
C {lab_pin.sym} 1480 900 0 0 {name=l175 lab=cb1}
C {lab_pin.sym} 1520 930 0 0 {name=l176 lab=vdd}
C {lab_pin.sym} 1520 900 0 0 {name=l177 lab=vdd}
T {1 fin, pairs with the n device} 1460 945 0 0 0.2 0.2 {}
C {nfet.sym} 1760 900 0 0 {name=NNc1hn model=nmos_lvt nfin=1}
C {lab_pin.sym} 1780 870 0 0 {name=l178 lab=c1}
C {lab_pin.sym} 1740 900 0 0 {name=l179 lab=enb}
C {lab_pin.sym} 1780 930 0 0 {name=l180 lab=Nc1_z}
C {lab_pin.sym} 1780 900 0 0 {name=l181 lab=vss}
T {bit 1 feedback gate 1 fin, closed while the latch is open} 1720 945 0 0 0.2 0.2 {}
C {pfet.sym} 2020 900 0 0 {name=NNc1hp model=pmos_lvt nfin=1}
C {lab_pin.sym} 2040 870 0 0 {name=l182 lab=c1}
C {lab_pin.sym} 2000 900 0 0 {name=l183 lab=en}
C {lab_pin.sym} 2040 930 0 0 {name=l184 lab=Nc1_z}
C {lab_pin.sym} 2040 900 0 0 {name=l185 lab=vdd}
T {1 fin, pairs with the n device} 1980 945 0 0 0.2 0.2 {}
C {nfet.sym} 200 1100 0 0 {name=NNc2in model=nmos_lvt nfin=1}
C {lab_pin.sym} 220 1070 0 0 {name=l186 lab=c2}
C {lab_pin.sym} 180 1100 0 0 {name=l187 lab=en}
C {lab_pin.sym} 220 1130 0 0 {name=l188 lab=b2}
C {lab_pin.sym} 220 1100 0 0 {name=l189 lab=vss}
T {bit 2 pass gate 1 fin: the bus is steady while it is open} 160 1145 0 0 0.2 0.2 {}
C {pfet.sym} 460 1100 0 0 {name=NNc2ip model=pmos_lvt nfin=1}
C {lab_pin.sym} 480 1070 0 0 {name=l190 lab=c2}
C {lab_pin.sym} 440 1100 0 0 {name=l191 lab=enb}
C {lab_pin.sym} 480 1130 0 0 {name=l192 lab=b2}
C {lab_pin.sym} 480 1100 0 0 {name=l193 lab=vdd}
T {1 fin, pairs with the n device} 420 1145 0 0 0.2 0.2 {}
C {nfet.sym} 720 1100 0 0 {name=NNc2fn model=nmos_lvt nfin=1}
C {lab_pin.sym} 740 1070 0 0 {name=l194 lab=cb2}
C {lab_pin.sym} 700 1100 0 0 {name=l195 lab=c2}
C {lab_pin.sym} 740 1130 0 0 {name=l196 lab=vss}
C {lab_pin.sym} 740 1100 0 0 {name=l197 lab=vss}
T {bit 2 inverter 1 fin: the select it drives moves once a load} 680 1145 0 0 0.2 0.2 {}
C {pfet.sym} 980 1100 0 0 {name=NNc2fp model=pmos_lvt nfin=1}
C {lab_pin.sym} 1000 1070 0 0 {name=l198 lab=cb2}
C {lab_pin.sym} 960 1100 0 0 {name=l199 lab=c2}
C {lab_pin.sym} 1000 1130 0 0 {name=l200 lab=vdd}
C {lab_pin.sym} 1000 1100 0 0 {name=l201 lab=vdd}
T {1 fin, pairs with the n device} 940 1145 0 0 0.2 0.2 {}
C {nfet.sym} 1240 1100 0 0 {name=NNc2bn model=nmos_lvt nfin=1}
C {lab_pin.sym} 1260 1070 0 0 {name=l202 lab=Nc2_z}
C {lab_pin.sym} 1220 1100 0 0 {name=l203 lab=cb2}
C {lab_pin.sym} 1260 1130 0 0 {name=l204 lab=vss}
C {lab_pin.sym} 1260 1100 0 0 {name=l205 lab=vss}
T {bit 2 feedback inverter 1 fin, weak} 1200 1145 0 0 0.2 0.2 {}
C {pfet.sym} 1500 1100 0 0 {name=NNc2bp model=pmos_lvt nfin=1}
C {lab_pin.sym} 1520 1070 0 0 {name=l206 lab=Nc2_z}
C {lab_pin.sym} 1480 1100 0 0 {name=l207 lab=cb2}
C {lab_pin.sym} 1520 1130 0 0 {name=l208 lab=vdd}
C {lab_pin.sym} 1520 1100 0 0 {name=l209 lab=vdd}
T {1 fin, pairs with the n device} 1460 1145 0 0 0.2 0.2 {}
C {nfet.sym} 1760 1100 0 0 {name=NNc2hn model=nmos_lvt nfin=1}
C {lab_pin.sym} 1780 1070 0 0 {name=l210 lab=c2}
C {lab_pin.sym} 1740 1100 0 0 {name=l211 lab=enb}
C {lab_pin.sym} 1780 1130 0 0 {name=l212 lab=Nc2_z}
C {lab_pin.sym} 1780 1100 0 0 {name=l213 lab=vss}
T {bit 2 feedback gate 1 fin, closed while the latch is open} 1720 1145 0 0 0.2 0.2 {}
C {pfet.sym} 2020 1100 0 0 {name=NNc2hp model=pmos_lvt nfin=1}
C {lab_pin.sym} 2040 1070 0 0 {name=l214 lab=c2}
C {lab_pin.sym} 2000 1100 0 0 {name=l215 lab=en}
C {lab_pin.sym} 2040 1130 0 0 {name=l216 lab=Nc2_z}
C {lab_pin.sym} 2040 1100 0 0 {name=l217 lab=vdd}
T {1 fin, pairs with the n device} 1980 1145 0 0 0.2 0.2 {}
C {nfet.sym} 200 1300 0 0 {name=NNc3in model=nmos_lvt nfin=1}
C {lab_pin.sym} 220 1270 0 0 {name=l218 lab=c3}
C {lab_pin.sym} 180 1300 0 0 {name=l219 lab=en}
C {lab_pin.sym} 220 1330 0 0 {name=l220 lab=b3}
C {lab_pin.sym} 220 1300 0 0 {name=l221 lab=vss}
T {bit 3 pass gate 1 fin: the bus is steady while it is open} 160 1345 0 0 0.2 0.2 {}
C {pfet.sym} 460 1300 0 0 {name=NNc3ip model=pmos_lvt nfin=1}
C {lab_pin.sym} 480 1270 0 0 {name=l222 lab=c3}
C {lab_pin.sym} 440 1300 0 0 {name=l223 lab=enb}
C {lab_pin.sym} 480 1330 0 0 {name=l224 lab=b3}
C {lab_pin.sym} 480 1300 0 0 {name=l225 lab=vdd}
T {1 fin, pairs with the n device} 420 1345 0 0 0.2 0.2 {}
C {nfet.sym} 720 1300 0 0 {name=NNc3fn model=nmos_lvt nfin=1}
C {lab_pin.sym} 740 1270 0 0 {name=l226 lab=cb3}
C {lab_pin.sym} 700 1300 0 0 {name=l227 lab=c3}
C {lab_pin.sym} 740 1330 0 0 {name=l228 lab=vss}
C {lab_pin.sym} 740 1300 0 0 {name=l229 lab=vss}
T {bit 3 inverter 1 fin: the select it drives moves once a load} 680 1345 0 0 0.2 0.2 {}
C {pfet.sym} 980 1300 0 0 {name=NNc3fp model=pmos_lvt nfin=1}
C {lab_pin.sym} 1000 1270 0 0 {name=l230 lab=cb3}
C {lab_pin.sym} 960 1300 0 0 {name=l231 lab=c3}
C {lab_pin.sym} 1000 1330 0 0 {name=l232 lab=vdd}
C {lab_pin.sym} 1000 1300 0 0 {name=l233 lab=vdd}
T {1 fin, pairs with the n device} 940 1345 0 0 0.2 0.2 {}
C {nfet.sym} 1240 1300 0 0 {name=NNc3bn model=nmos_lvt nfin=1}
C {lab_pin.sym} 1260 1270 0 0 {name=l234 lab=Nc3_z}
C {lab_pin.sym} 1220 1300 0 0 {name=l235 lab=cb3}
C {lab_pin.sym} 1260 1330 0 0 {name=l236 lab=vss}
C {lab_pin.sym} 1260 1300 0 0 {name=l237 lab=vss}
T {bit 3 feedback inverter 1 fin, weak} 1200 1345 0 0 0.2 0.2 {}
C {pfet.sym} 1500 1300 0 0 {name=NNc3bp model=pmos_lvt nfin=1}
C {lab_pin.sym} 1520 1270 0 0 {name=l238 lab=Nc3_z}
C {lab_pin.sym} 1480 1300 0 0 {name=l239 lab=cb3}
C {lab_pin.sym} 1520 1330 0 0 {name=l240 lab=vdd}
C {lab_pin.sym} 1520 1300 0 0 {name=l241 lab=vdd}
T {1 fin, pairs with the n device} 1460 1345 0 0 0.2 0.2 {}
C {nfet.sym} 1760 1300 0 0 {name=NNc3hn model=nmos_lvt nfin=1}
C {lab_pin.sym} 1780 1270 0 0 {name=l242 lab=c3}
C {lab_pin.sym} 1740 1300 0 0 {name=l243 lab=enb}
C {lab_pin.sym} 1780 1330 0 0 {name=l244 lab=Nc3_z}
C {lab_pin.sym} 1780 1300 0 0 {name=l245 lab=vss}
T {bit 3 feedback gate 1 fin, closed while the latch is open} 1720 1345 0 0 0.2 0.2 {}
C {pfet.sym} 2020 1300 0 0 {name=NNc3hp model=pmos_lvt nfin=1}
C {lab_pin.sym} 2040 1270 0 0 {name=l246 lab=c3}
C {lab_pin.sym} 2000 1300 0 0 {name=l247 lab=en}
C {lab_pin.sym} 2040 1330 0 0 {name=l248 lab=Nc3_z}
C {lab_pin.sym} 2040 1300 0 0 {name=l249 lab=vdd}
T {1 fin, pairs with the n device} 1980 1345 0 0 0.2 0.2 {}
C {nfet.sym} 200 1500 0 0 {name=NNc4in model=nmos_lvt nfin=1}
C {lab_pin.sym} 220 1470 0 0 {name=l250 lab=c4}
C {lab_pin.sym} 180 1500 0 0 {name=l251 lab=en}
C {lab_pin.sym} 220 1530 0 0 {name=l252 lab=b4}
C {lab_pin.sym} 220 1500 0 0 {name=l253 lab=vss}
T {bit 4 pass gate 1 fin: the bus is steady while it is open} 160 1545 0 0 0.2 0.2 {}
C {pfet.sym} 460 1500 0 0 {name=NNc4ip model=pmos_lvt nfin=1}
C {lab_pin.sym} 480 1470 0 0 {name=l254 lab=c4}
C {lab_pin.sym} 440 1500 0 0 {name=l255 lab=enb}
C {lab_pin.sym} 480 1530 0 0 {name=l256 lab=b4}
C {lab_pin.sym} 480 1500 0 0 {name=l257 lab=vdd}
T {1 fin, pairs with the n device} 420 1545 0 0 0.2 0.2 {}
C {nfet.sym} 720 1500 0 0 {name=NNc4fn model=nmos_lvt nfin=1}
C {lab_pin.sym} 740 1470 0 0 {name=l258 lab=cb4}
C {lab_pin.sym} 700 1500 0 0 {name=l259 lab=c4}
C {lab_pin.sym} 740 1530 0 0 {name=l260 lab=vss}
C {lab_pin.sym} 740 1500 0 0 {name=l261 lab=vss}
T {bit 4 inverter 1 fin: the select it drives moves once a load} 680 1545 0 0 0.2 0.2 {}
C {pfet.sym} 980 1500 0 0 {name=NNc4fp model=pmos_lvt nfin=1}
C {lab_pin.sym} 1000 1470 0 0 {name=l262 lab=cb4}
C {lab_pin.sym} 960 1500 0 0 {name=l263 lab=c4}
C {lab_pin.sym} 1000 1530 0 0 {name=l264 lab=vdd}
C {lab_pin.sym} 1000 1500 0 0 {name=l265 lab=vdd}
T {1 fin, pairs with the n device} 940 1545 0 0 0.2 0.2 {}
C {nfet.sym} 1240 1500 0 0 {name=NNc4bn model=nmos_lvt nfin=1}
C {lab_pin.sym} 1260 1470 0 0 {name=l266 lab=Nc4_z}
C {lab_pin.sym} 1220 1500 0 0 {name=l267 lab=cb4}
C {lab_pin.sym} 1260 1530 0 0 {name=l268 lab=vss}
C {lab_pin.sym} 1260 1500 0 0 {name=l269 lab=vss}
T {bit 4 feedback inverter 1 fin, weak} 1200 1545 0 0 0.2 0.2 {}
C {pfet.sym} 1500 1500 0 0 {name=NNc4bp model=pmos_lvt nfin=1}
C {lab_pin.sym} 1520 1470 0 0 {name=l270 lab=Nc4_z}
C {lab_pin.sym} 1480 1500 0 0 {name=l271 lab=cb4}
C {lab_pin.sym} 1520 1530 0 0 {name=l272 lab=vdd}
C {lab_pin.sym} 1520 1500 0 0 {name=l273 lab=vdd}
T {1 fin, pairs with the n device} 1460 1545 0 0 0.2 0.2 {}
C {nfet.sym} 1760 1500 0 0 {name=NNc4hn model=nmos_lvt nfin=1}
C {lab_pin.sym} 1780 1470 0 0 {name=l274 lab=c4}
C {lab_pin.sym} 1740 1500 0 0 {name=l275 lab=enb}
C {lab_pin.sym} 1780 1530 0 0 {name=l276 lab=Nc4_z}
C {lab_pin.sym} 1780 1500 0 0 {name=l277 lab=vss}
T {bit 4 feedback gate 1 fin, closed while the latch is open} 1720 1545 0 0 0.2 0.2 {}
C {pfet.sym} 2020 1500 0 0 {name=NNc4hp model=pmos_lvt nfin=1}
C {lab_pin.sym} 2040 1470 0 0 {name=l278 lab=c4}
C {lab_pin.sym} 2000 1500 0 0 {name=l279 lab=en}
C {lab_pin.sym} 2040 1530 0 0 {name=l280 lab=Nc4_z}
C {lab_pin.sym} 2040 1500 0 0 {name=l281 lab=vdd}
T {1 fin, pairs with the n device} 1980 1545 0 0 0.2 0.2 {}
C {nfet.sym} 200 1700 0 0 {name=NNc5in model=nmos_lvt nfin=1}
C {lab_pin.sym} 220 1670 0 0 {name=l282 lab=c5}
C {lab_pin.sym} 180 1700 0 0 {name=l283 lab=en}
C {lab_pin.sym} 220 1730 0 0 {name=l284 lab=b5}
C {lab_pin.sym} 220 1700 0 0 {name=l285 lab=vss}
T {bit 5 pass gate 1 fin: the bus is steady while it is open} 160 1745 0 0 0.2 0.2 {}
C {pfet.sym} 460 1700 0 0 {name=NNc5ip model=pmos_lvt nfin=1}
C {lab_pin.sym} 480 1670 0 0 {name=l286 lab=c5}
C {lab_pin.sym} 440 1700 0 0 {name=l287 lab=enb}
C {lab_pin.sym} 480 1730 0 0 {name=l288 lab=b5}
C {lab_pin.sym} 480 1700 0 0 {name=l289 lab=vdd}
T {1 fin, pairs with the n device} 420 1745 0 0 0.2 0.2 {}
C {nfet.sym} 720 1700 0 0 {name=NNc5fn model=nmos_lvt nfin=1}
C {lab_pin.sym} 740 1670 0 0 {name=l290 lab=cb5}
C {lab_pin.sym} 700 1700 0 0 {name=l291 lab=c5}
C {lab_pin.sym} 740 1730 0 0 {name=l292 lab=vss}
C {lab_pin.sym} 740 1700 0 0 {name=l293 lab=vss}
T {bit 5 inverter 1 fin: the select it drives moves once a load} 680 1745 0 0 0.2 0.2 {}
C {pfet.sym} 980 1700 0 0 {name=NNc5fp model=pmos_lvt nfin=1}
C {lab_pin.sym} 1000 1670 0 0 {name=l294 lab=cb5}
C {lab_pin.sym} 960 1700 0 0 {name=l295 lab=c5}
C {lab_pin.sym} 1000 1730 0 0 {name=l296 lab=vdd}
C {lab_pin.sym} 1000 1700 0 0 {name=l297 lab=vdd}
T {1 fin, pairs with the n device} 940 1745 0 0 0.2 0.2 {}
C {nfet.sym} 1240 1700 0 0 {name=NNc5bn model=nmos_lvt nfin=1}
C {lab_pin.sym} 1260 1670 0 0 {name=l298 lab=Nc5_z}
C {lab_pin.sym} 1220 1700 0 0 {name=l299 lab=cb5}
C {lab_pin.sym} 1260 1730 0 0 {name=l300 lab=vss}
C {lab_pin.sym} 1260 1700 0 0 {name=l301 lab=vss}
T {bit 5 feedback inverter 1 fin, weak} 1200 1745 0 0 0.2 0.2 {}
C {pfet.sym} 1500 1700 0 0 {name=NNc5bp model=pmos_lvt nfin=1}
C {lab_pin.sym} 1520 1670 0 0 {name=l302 lab=Nc5_z}
C {lab_pin.sym} 1480 1700 0 0 {name=l303 lab=cb5}
C {lab_pin.sym} 1520 1730 0 0 {name=l304 lab=vdd}
C {lab_pin.sym} 1520 1700 0 0 {name=l305 lab=vdd}
T {1 fin, pairs with the n device} 1460 1745 0 0 0.2 0.2 {}
C {nfet.sym} 1760 1700 0 0 {name=NNc5hn model=nmos_lvt nfin=1}
C {lab_pin.sym} 1780 1670 0 0 {name=l306 lab=c5}
C {lab_pin.sym} 1740 1700 0 0 {name=l307 lab=enb}
C {lab_pin.sym} 1780 1730 0 0 {name=l308 lab=Nc5_z}
C {lab_pin.sym} 1780 1700 0 0 {name=l309 lab=vss}
T {bit 5 feedback gate 1 fin, closed while the latch is open} 1720 1745 0 0 0.2 0.2 {}
C {pfet.sym} 2020 1700 0 0 {name=NNc5hp model=pmos_lvt nfin=1}
C {lab_pin.sym} 2040 1670 0 0 {name=l310 lab=c5}
C {lab_pin.sym} 2000 1700 0 0 {name=l311 lab=en}
C {lab_pin.sym} 2040 1730 0 0 {name=l312 lab=Nc5_z}
C {lab_pin.sym} 2040 1700 0 0 {name=l313 lab=vdd}
T {1 fin, pairs with the n device} 1980 1745 0 0 0.2 0.2 {}
C {nfet.sym} 200 1900 0 0 {name=NNc6in model=nmos_lvt nfin=1}
C {lab_pin.sym} 220 1870 0 0 {name=l314 lab=c6}
C {lab_pin.sym} 180 1900 0 0 {name=l315 lab=en}
C {lab_pin.sym} 220 1930 0 0 {name=l316 lab=b6}
C {lab_pin.sym} 220 1900 0 0 {name=l317 lab=vss}
T {bit 6 pass gate 1 fin: the bus is steady while it is open} 160 1945 0 0 0.2 0.2 {}
C {pfet.sym} 460 1900 0 0 {name=NNc6ip model=pmos_lvt nfin=1}
C {lab_pin.sym} 480 1870 0 0 {name=l318 lab=c6}
C {lab_pin.sym} 440 1900 0 0 {name=l319 lab=enb}
C {lab_pin.sym} 480 1930 0 0 {name=l320 lab=b6}
C {lab_pin.sym} 480 1900 0 0 {name=l321 lab=vdd}
T {1 fin, pairs with the n device} 420 1945 0 0 0.2 0.2 {}
C {nfet.sym} 720 1900 0 0 {name=NNc6fn model=nmos_lvt nfin=1}
C {lab_pin.sym} 740 1870 0 0 {name=l322 lab=cb6}
C {lab_pin.sym} 700 1900 0 0 {name=l323 lab=c6}
C {lab_pin.sym} 740 1930 0 0 {name=l324 lab=vss}
C {lab_pin.sym} 740 1900 0 0 {name=l325 lab=vss}
T {bit 6 inverter 1 fin: the select it drives moves once a load} 680 1945 0 0 0.2 0.2 {}
C {pfet.sym} 980 1900 0 0 {name=NNc6fp model=pmos_lvt nfin=1}
C {lab_pin.sym} 1000 1870 0 0 {name=l326 lab=cb6}
C {lab_pin.sym} 960 1900 0 0 {name=l327 lab=c6}
C {lab_pin.sym} 1000 1930 0 0 {name=l328 lab=vdd}
C {lab_pin.sym} 1000 1900 0 0 {name=l329 lab=vdd}
T {1 fin, pairs with the n device} 940 1945 0 0 0.2 0.2 {}
C {nfet.sym} 1240 1900 0 0 {name=NNc6bn model=nmos_lvt nfin=1}
C {lab_pin.sym} 1260 1870 0 0 {name=l330 lab=Nc6_z}
C {lab_pin.sym} 1220 1900 0 0 {name=l331 lab=cb6}
C {lab_pin.sym} 1260 1930 0 0 {name=l332 lab=vss}
C {lab_pin.sym} 1260 1900 0 0 {name=l333 lab=vss}
T {bit 6 feedback inverter 1 fin, weak} 1200 1945 0 0 0.2 0.2 {}
C {pfet.sym} 1500 1900 0 0 {name=NNc6bp model=pmos_lvt nfin=1}
C {lab_pin.sym} 1520 1870 0 0 {name=l334 lab=Nc6_z}
C {lab_pin.sym} 1480 1900 0 0 {name=l335 lab=cb6}
C {lab_pin.sym} 1520 1930 0 0 {name=l336 lab=vdd}
C {lab_pin.sym} 1520 1900 0 0 {name=l337 lab=vdd}
T {1 fin, pairs with the n device} 1460 1945 0 0 0.2 0.2 {}
C {nfet.sym} 1760 1900 0 0 {name=NNc6hn model=nmos_lvt nfin=1}
C {lab_pin.sym} 1780 1870 0 0 {name=l338 lab=c6}
C {lab_pin.sym} 1740 1900 0 0 {name=l339 lab=enb}
C {lab_pin.sym} 1780 1930 0 0 {name=l340 lab=Nc6_z}
C {lab_pin.sym} 1780 1900 0 0 {name=l341 lab=vss}
T {bit 6 feedback gate 1 fin, closed while the latch is open} 1720 1945 0 0 0.2 0.2 {}
C {pfet.sym} 2020 1900 0 0 {name=NNc6hp model=pmos_lvt nfin=1}
C {lab_pin.sym} 2040 1870 0 0 {name=l342 lab=c6}
C {lab_pin.sym} 2000 1900 0 0 {name=l343 lab=en}
C {lab_pin.sym} 2040 1930 0 0 {name=l344 lab=Nc6_z}
C {lab_pin.sym} 2040 1900 0 0 {name=l345 lab=vdd}
T {1 fin, pairs with the n device} 1980 1945 0 0 0.2 0.2 {}
