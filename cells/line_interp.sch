v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 60 0 0 {name=p1 lab=early}
C {ipin.sym} 0 90 0 0 {name=p2 lab=xout}
C {ipin.sym} 0 120 0 0 {name=p3 lab=c0}
C {ipin.sym} 0 150 0 0 {name=p4 lab=cb0}
C {ipin.sym} 0 180 0 0 {name=p5 lab=c1}
C {ipin.sym} 0 210 0 0 {name=p6 lab=cb1}
C {ipin.sym} 0 240 0 0 {name=p7 lab=c2}
C {ipin.sym} 0 270 0 0 {name=p8 lab=cb2}
C {opin.sym} 0 300 0 0 {name=p9 lab=out}
C {iopin.sym} 0 330 0 0 {name=p10 lab=vdd}
C {iopin.sym} 0 360 0 0 {name=p11 lab=vss}
C {nfet.sym} 200 100 0 0 {name=NNln1 model=nmos_slvt nfin=3}
C {lab_pin.sym} 220 70 0 0 {name=l12 lab=late}
C {lab_pin.sym} 180 100 0 0 {name=l13 lab=xout}
C {lab_pin.sym} 220 130 0 0 {name=l14 lab=Nl_m}
C {lab_pin.sym} 220 100 0 0 {name=l15 lab=vss}
T {late gate 3 fins: copy of the A gate, so the span is one pair} 160 145 0 0 0.2 0.2 {}
C {nfet.sym} 460 100 0 0 {name=NNln2 model=nmos_slvt nfin=3}
C {lab_pin.sym} 480 70 0 0 {name=l16 lab=Nl_m}
C {lab_pin.sym} 440 100 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 480 130 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 480 100 0 0 {name=l19 lab=vss}
T {3 fins, tied on as the A gate entry input} 420 145 0 0 0.2 0.2 {}
C {pfet.sym} 720 100 0 0 {name=NNlp1 model=pmos_slvt nfin=3}
C {lab_pin.sym} 740 70 0 0 {name=l20 lab=late}
C {lab_pin.sym} 700 100 0 0 {name=l21 lab=xout}
C {lab_pin.sym} 740 130 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 740 100 0 0 {name=l23 lab=vdd}
T {3 fins, pairs with NNln1} 680 145 0 0 0.2 0.2 {}
C {pfet.sym} 980 100 0 0 {name=NNlp2 model=pmos_slvt nfin=3}
C {lab_pin.sym} 1000 70 0 0 {name=l24 lab=late}
C {lab_pin.sym} 960 100 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 1000 130 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 1000 100 0 0 {name=l27 lab=vdd}
T {3 fins, always off, as in the A gate} 940 145 0 0 0.2 0.2 {}
C {nfet.sym} 1240 100 0 0 {name=NNfn1 model=nmos_slvt nfin=1}
C {lab_pin.sym} 1260 70 0 0 {name=l28 lab=mid}
C {lab_pin.sym} 1220 100 0 0 {name=l29 lab=early}
C {lab_pin.sym} 1260 130 0 0 {name=l30 lab=Nf_n}
C {lab_pin.sym} 1260 100 0 0 {name=l31 lab=vss}
T {fixed unit 1 fin on early: weight one eighth, always on} 1200 145 0 0 0.2 0.2 {}
C {nfet.sym} 1500 100 0 0 {name=NNfn2 model=nmos_slvt nfin=1}
C {lab_pin.sym} 1520 70 0 0 {name=l32 lab=Nf_n}
C {lab_pin.sym} 1480 100 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 1520 130 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 1520 100 0 0 {name=l35 lab=vss}
T {1 fin, enable tied on} 1460 145 0 0 0.2 0.2 {}
C {pfet.sym} 1760 100 0 0 {name=NNfp1 model=pmos_slvt nfin=1}
C {lab_pin.sym} 1780 70 0 0 {name=l36 lab=mid}
C {lab_pin.sym} 1740 100 0 0 {name=l37 lab=early}
C {lab_pin.sym} 1780 130 0 0 {name=l38 lab=Nf_p}
C {lab_pin.sym} 1780 100 0 0 {name=l39 lab=vdd}
T {1 fin, pairs with NNfn1} 1720 145 0 0 0.2 0.2 {}
C {pfet.sym} 2020 100 0 0 {name=NNfp2 model=pmos_slvt nfin=1}
C {lab_pin.sym} 2040 70 0 0 {name=l40 lab=Nf_p}
C {lab_pin.sym} 2000 100 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 2040 130 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 2040 100 0 0 {name=l43 lab=vdd}
T {1 fin, enable tied on} 1980 145 0 0 0.2 0.2 {}
C {nfet.sym} 200 300 0 0 {name=NNe0n1 model=nmos_slvt nfin=1}
C {lab_pin.sym} 220 270 0 0 {name=l44 lab=mid}
C {lab_pin.sym} 180 300 0 0 {name=l45 lab=early}
C {lab_pin.sym} 220 330 0 0 {name=l46 lab=Ne0_n}
C {lab_pin.sym} 220 300 0 0 {name=l47 lab=vss}
T {early unit of c0, 1 fin: weight 1 of 8} 160 345 0 0 0.2 0.2 {}
C {nfet.sym} 460 300 0 0 {name=NNe0n2 model=nmos_slvt nfin=1}
C {lab_pin.sym} 480 270 0 0 {name=l48 lab=Ne0_n}
C {lab_pin.sym} 440 300 0 0 {name=l49 lab=cb0}
C {lab_pin.sym} 480 330 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 480 300 0 0 {name=l51 lab=vss}
T {1 fin, enable in series, same as the unit} 420 345 0 0 0.2 0.2 {}
C {pfet.sym} 720 300 0 0 {name=NNe0p1 model=pmos_slvt nfin=1}
C {lab_pin.sym} 740 270 0 0 {name=l52 lab=mid}
C {lab_pin.sym} 700 300 0 0 {name=l53 lab=early}
C {lab_pin.sym} 740 330 0 0 {name=l54 lab=Ne0_p}
C {lab_pin.sym} 740 300 0 0 {name=l55 lab=vdd}
T {early unit of c0, 1 fin: weight 1 of 8} 680 345 0 0 0.2 0.2 {}
C {pfet.sym} 980 300 0 0 {name=NNe0p2 model=pmos_slvt nfin=1}
C {lab_pin.sym} 1000 270 0 0 {name=l56 lab=Ne0_p}
C {lab_pin.sym} 960 300 0 0 {name=l57 lab=c0}
C {lab_pin.sym} 1000 330 0 0 {name=l58 lab=vdd}
C {lab_pin.sym} 1000 300 0 0 {name=l59 lab=vdd}
T {1 fin, enable in series, same as the unit} 940 345 0 0 0.2 0.2 {}
C {nfet.sym} 1240 300 0 0 {name=NNl0n1 model=nmos_slvt nfin=1}
C {lab_pin.sym} 1260 270 0 0 {name=l60 lab=mid}
C {lab_pin.sym} 1220 300 0 0 {name=l61 lab=late}
C {lab_pin.sym} 1260 330 0 0 {name=l62 lab=Nl0_n}
C {lab_pin.sym} 1260 300 0 0 {name=l63 lab=vss}
T {late unit of c0, 1 fin: weight 1 of 8} 1200 345 0 0 0.2 0.2 {}
C {nfet.sym} 1500 300 0 0 {name=NNl0n2 model=nmos_slvt nfin=1}
C {lab_pin.sym} 1520 270 0 0 {name=l64 lab=Nl0_n}
C {lab_pin.sym} 1480 300 0 0 {name=l65 lab=c0}
C {lab_pin.sym} 1520 330 0 0 {name=l66 lab=vss}
C {lab_pin.sym} 1520 300 0 0 {name=l67 lab=vss}
T {1 fin, enable in series, same as the unit} 1460 345 0 0 0.2 0.2 {}
C {pfet.sym} 1760 300 0 0 {name=NNl0p1 model=pmos_slvt nfin=1}
C {lab_pin.sym} 1780 270 0 0 {name=l68 lab=mid}
C {lab_pin.sym} 1740 300 0 0 {name=l69 lab=late}
C {lab_pin.sym} 1780 330 0 0 {name=l70 lab=Nl0_p}
C {lab_pin.sym} 1780 300 0 0 {name=l71 lab=vdd}
T {late unit of c0, 1 fin: weight 1 of 8} 1720 345 0 0 0.2 0.2 {}
C {pfet.sym} 2020 300 0 0 {name=NNl0p2 model=pmos_slvt nfin=1}
C {lab_pin.sym} 2040 270 0 0 {name=l72 lab=Nl0_p}
C {lab_pin.sym} 2000 300 0 0 {name=l73 lab=cb0}
C {lab_pin.sym} 2040 330 0 0 {name=l74 lab=vdd}
C {lab_pin.sym} 2040 300 0 0 {name=l75 lab=vdd}
T {1 fin, enable in series, same as the unit} 1980 345 0 0 0.2 0.2 {}
C {nfet.sym} 200 500 0 0 {name=NNe1n1 model=nmos_slvt nfin=2}
C {lab_pin.sym} 220 470 0 0 {name=l76 lab=mid}
C {lab_pin.sym} 180 500 0 0 {name=l77 lab=early}
C {lab_pin.sym} 220 530 0 0 {name=l78 lab=Ne1_n}
C {lab_pin.sym} 220 500 0 0 {name=l79 lab=vss}
T {early unit of c1, 2 fins: weight 2 of 8} 160 545 0 0 0.2 0.2 {}
C {nfet.sym} 460 500 0 0 {name=NNe1n2 model=nmos_slvt nfin=2}
C {lab_pin.sym} 480 470 0 0 {name=l80 lab=Ne1_n}
C {lab_pin.sym} 440 500 0 0 {name=l81 lab=cb1}
C {lab_pin.sym} 480 530 0 0 {name=l82 lab=vss}
C {lab_pin.sym} 480 500 0 0 {name=l83 lab=vss}
T {2 fins, enable in series, same as the unit} 420 545 0 0 0.2 0.2 {}
C {pfet.sym} 720 500 0 0 {name=NNe1p1 model=pmos_slvt nfin=2}
C {lab_pin.sym} 740 470 0 0 {name=l84 lab=mid}
C {lab_pin.sym} 700 500 0 0 {name=l85 lab=early}
C {lab_pin.sym} 740 530 0 0 {name=l86 lab=Ne1_p}
C {lab_pin.sym} 740 500 0 0 {name=l87 lab=vdd}
T {early unit of c1, 2 fins: weight 2 of 8} 680 545 0 0 0.2 0.2 {}
C {pfet.sym} 980 500 0 0 {name=NNe1p2 model=pmos_slvt nfin=2}
C {lab_pin.sym} 1000 470 0 0 {name=l88 lab=Ne1_p}
C {lab_pin.sym} 960 500 0 0 {name=l89 lab=c1}
C {lab_pin.sym} 1000 530 0 0 {name=l90 lab=vdd}
C {lab_pin.sym} 1000 500 0 0 {name=l91 lab=vdd}
T {2 fins, enable in series, same as the unit} 940 545 0 0 0.2 0.2 {}
C {nfet.sym} 1240 500 0 0 {name=NNl1n1 model=nmos_slvt nfin=2}
C {lab_pin.sym} 1260 470 0 0 {name=l92 lab=mid}
C {lab_pin.sym} 1220 500 0 0 {name=l93 lab=late}
C {lab_pin.sym} 1260 530 0 0 {name=l94 lab=Nl1_n}
C {lab_pin.sym} 1260 500 0 0 {name=l95 lab=vss}
T {late unit of c1, 2 fins: weight 2 of 8} 1200 545 0 0 0.2 0.2 {}
C {nfet.sym} 1500 500 0 0 {name=NNl1n2 model=nmos_slvt nfin=2}
C {lab_pin.sym} 1520 470 0 0 {name=l96 lab=Nl1_n}
C {lab_pin.sym} 1480 500 0 0 {name=l97 lab=c1}
C {lab_pin.sym} 1520 530 0 0 {name=l98 lab=vss}
C {lab_pin.sym} 1520 500 0 0 {name=l99 lab=vss}
T {2 fins, enable in series, same as the unit} 1460 545 0 0 0.2 0.2 {}
C {pfet.sym} 1760 500 0 0 {name=NNl1p1 model=pmos_slvt nfin=2}
C {lab_pin.sym} 1780 470 0 0 {name=l100 lab=mid}
C {lab_pin.sym} 1740 500 0 0 {name=l101 lab=late}
C {lab_pin.sym} 1780 530 0 0 {name=l102 lab=Nl1_p}
C {lab_pin.sym} 1780 500 0 0 {name=l103 lab=vdd}
T {late unit of c1, 2 fins: weight 2 of 8} 1720 545 0 0 0.2 0.2 {}
C {pfet.sym} 2020 500 0 0 {name=NNl1p2 model=pmos_slvt nfin=2}
C {lab_pin.sym} 2040 470 0 0 {name=l104 lab=Nl1_p}
C {lab_pin.sym} 2000 500 0 0 {name=l105 lab=cb1}
C {lab_pin.sym} 2040 530 0 0 {name=l106 lab=vdd}
C {lab_pin.sym} 2040 500 0 0 {name=l107 lab=vdd}
T {2 fins, enable in series, same as the unit} 1980 545 0 0 0.2 0.2 {}
C {nfet.sym} 200 700 0 0 {name=NNe2n1 model=nmos_slvt nfin=4}
C {lab_pin.sym} 220 670 0 0 {name=l108 lab=mid}
C {lab_pin.sym} 180 700 0 0 {name=l109 lab=early}
C {lab_pin.sym} 220 730 0 0 {name=l110 lab=Ne2_n}
C {lab_pin.sym} 220 700 0 0 {name=l111 lab=vss}
T {early unit of c2, 4 fins: weight 4 of 8} 160 745 0 0 0.2 0.2 {}
C {nfet.sym} 460 700 0 0 {name=NNe2n2 model=nmos_slvt nfin=4}
C {lab_pin.sym} 480 670 0 0 {name=l112 lab=Ne2_n}
C {lab_pin.sym} 440 700 0 0 {name=l113 lab=cb2}
C {lab_pin.sym} 480 730 0 0 {name=l114 lab=vss}
C {lab_pin.sym} 480 700 0 0 {name=l115 lab=vss}
T {4 fins, enable in series, same as the unit} 420 745 0 0 0.2 0.2 {}
C {pfet.sym} 720 700 0 0 {name=NNe2p1 model=pmos_slvt nfin=4}
C {lab_pin.sym} 740 670 0 0 {name=l116 lab=mid}
C {lab_pin.sym} 700 700 0 0 {name=l117 lab=early}
C {lab_pin.sym} 740 730 0 0 {name=l118 lab=Ne2_p}
C {lab_pin.sym} 740 700 0 0 {name=l119 lab=vdd}
T {early unit of c2, 4 fins: weight 4 of 8} 680 745 0 0 0.2 0.2 {}
C {pfet.sym} 980 700 0 0 {name=NNe2p2 model=pmos_slvt nfin=4}
C {lab_pin.sym} 1000 670 0 0 {name=l120 lab=Ne2_p}
C {lab_pin.sym} 960 700 0 0 {name=l121 lab=c2}
C {lab_pin.sym} 1000 730 0 0 {name=l122 lab=vdd}
C {lab_pin.sym} 1000 700 0 0 {name=l123 lab=vdd}
T {4 fins, enable in series, same as the unit} 940 745 0 0 0.2 0.2 {}
C {nfet.sym} 1240 700 0 0 {name=NNl2n1 model=nmos_slvt nfin=4}
C {lab_pin.sym} 1260 670 0 0 {name=l124 lab=mid}
C {lab_pin.sym} 1220 700 0 0 {name=l125 lab=late}
C {lab_pin.sym} 1260 730 0 0 {name=l126 lab=Nl2_n}
C {lab_pin.sym} 1260 700 0 0 {name=l127 lab=vss}
T {late unit of c2, 4 fins: weight 4 of 8} 1200 745 0 0 0.2 0.2 {}
C {nfet.sym} 1500 700 0 0 {name=NNl2n2 model=nmos_slvt nfin=4}
C {lab_pin.sym} 1520 670 0 0 {name=l128 lab=Nl2_n}
C {lab_pin.sym} 1480 700 0 0 {name=l129 lab=c2}
C {lab_pin.sym} 1520 730 0 0 {name=l130 lab=vss}
C {lab_pin.sym} 1520 700 0 0 {name=l131 lab=vss}
T {4 fins, enable in series, same as the unit} 1460 745 0 0 0.2 0.2 {}
C {pfet.sym} 1760 700 0 0 {name=NNl2p1 model=pmos_slvt nfin=4}
C {lab_pin.sym} 1780 670 0 0 {name=l132 lab=mid}
C {lab_pin.sym} 1740 700 0 0 {name=l133 lab=late}
C {lab_pin.sym} 1780 730 0 0 {name=l134 lab=Nl2_p}
C {lab_pin.sym} 1780 700 0 0 {name=l135 lab=vdd}
T {late unit of c2, 4 fins: weight 4 of 8} 1720 745 0 0 0.2 0.2 {}
C {pfet.sym} 2020 700 0 0 {name=NNl2p2 model=pmos_slvt nfin=4}
C {lab_pin.sym} 2040 670 0 0 {name=l136 lab=Nl2_p}
C {lab_pin.sym} 2000 700 0 0 {name=l137 lab=cb2}
C {lab_pin.sym} 2040 730 0 0 {name=l138 lab=vdd}
C {lab_pin.sym} 2040 700 0 0 {name=l139 lab=vdd}
T {4 fins, enable in series, same as the unit} 1980 745 0 0 0.2 0.2 {}
C {nfet.sym} 200 900 0 0 {name=NNon model=nmos_slvt nfin=6}
C {lab_pin.sym} 220 870 0 0 {name=l140 lab=out}
C {lab_pin.sym} 180 900 0 0 {name=l141 lab=mid}
C {lab_pin.sym} 220 930 0 0 {name=l142 lab=vss}
C {lab_pin.sym} 220 900 0 0 {name=l143 lab=vss}
T {restore 6 fins SLVT: drives 16 entry gates and a tap buffer} 160 945 0 0 0.2 0.2 {}
C {pfet.sym} 460 900 0 0 {name=NNop model=pmos_slvt nfin=6}
C {lab_pin.sym} 480 870 0 0 {name=l144 lab=out}
C {lab_pin.sym} 440 900 0 0 {name=l145 lab=mid}
C {lab_pin.sym} 480 930 0 0 {name=l146 lab=vdd}
C {lab_pin.sym} 480 900 0 0 {name=l147 lab=vdd}
T {6 fins SLVT, pairs with NNon} 420 945 0 0 0.2 0.2 {}
