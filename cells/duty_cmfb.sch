v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 60 0 0 {name=p6 lab=vc}
C {ipin.sym} 0 90 0 0 {name=p7 lab=vr}
C {ipin.sym} 0 120 0 0 {name=p8 lab=nbias}
C {ipin.sym} 0 150 0 0 {name=p9 lab=nb}
C {ipin.sym} 0 180 0 0 {name=p10 lab=stby}
C {ipin.sym} 0 210 0 0 {name=p11 lab=stbyb}
C {iopin.sym} 0 240 0 0 {name=p12 lab=vdd}
C {iopin.sym} 0 270 0 0 {name=p13 lab=vss}
C {nfet.sym} 200 100 0 0 {name=N1 model=nmos_slvt nfin=2}
C {lab_pin.sym} 220 70 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 180 100 0 0 {name=l2 lab=vc}
C {lab_pin.sym} 220 130 0 0 {name=l3 lab=tail}
C {lab_pin.sym} 220 100 0 0 {name=l4 lab=vss}
T {senses (vc + vr)/2} 160 145 0 0 0.2 0.2 {}
C {nfet.sym} 460 100 0 0 {name=N2 model=nmos_slvt nfin=2}
C {lab_pin.sym} 480 70 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 440 100 0 0 {name=l6 lab=vr}
C {lab_pin.sym} 480 130 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 480 100 0 0 {name=l8 lab=vss}
C {nfet.sym} 720 100 0 0 {name=N3 model=nmos_slvt nfin=2}
C {lab_pin.sym} 740 70 0 0 {name=l9 lab=cmp}
C {lab_pin.sym} 700 100 0 0 {name=l10 lab=vmid}
C {lab_pin.sym} 740 130 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 740 100 0 0 {name=l12 lab=vss}
T {reference side} 680 145 0 0 0.2 0.2 {}
C {nfet.sym} 980 100 0 0 {name=N4 model=nmos_slvt nfin=2}
C {lab_pin.sym} 1000 70 0 0 {name=l13 lab=cmp}
C {lab_pin.sym} 960 100 0 0 {name=l14 lab=vmid}
C {lab_pin.sym} 1000 130 0 0 {name=l15 lab=tail}
C {lab_pin.sym} 1000 100 0 0 {name=l16 lab=vss}
C {nfet.sym} 1240 100 0 0 {name=N5 model=nmos_rvt nfin=2}
C {lab_pin.sym} 1260 70 0 0 {name=l17 lab=tail}
C {lab_pin.sym} 1220 100 0 0 {name=l18 lab=nbias}
C {lab_pin.sym} 1260 130 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1260 100 0 0 {name=l20 lab=vss}
T {tail 10 uA} 1200 145 0 0 0.2 0.2 {}
C {pfet.sym} 1500 100 0 0 {name=N6 model=pmos_rvt nfin=8}
C {lab_pin.sym} 1520 70 0 0 {name=l21 lab=cd1}
C {lab_pin.sym} 1480 100 0 0 {name=l22 lab=cmp}
C {lab_pin.sym} 1520 130 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1520 100 0 0 {name=l24 lab=vdd}
T {diode, 5 uA at balance, same stack as the injectors} 1460 145 0 0 0.2 0.2 {}
C {pfet.sym} 1760 100 0 0 {name=N7 model=pmos_rvt nfin=8}
C {lab_pin.sym} 1780 70 0 0 {name=l25 lab=cd2}
C {lab_pin.sym} 1740 100 0 0 {name=l26 lab=cmp}
C {lab_pin.sym} 1780 130 0 0 {name=l27 lab=cd1}
C {lab_pin.sym} 1780 100 0 0 {name=l28 lab=vdd}
C {pfet.sym} 2020 100 0 0 {name=N8 model=pmos_rvt nfin=8}
C {lab_pin.sym} 2040 70 0 0 {name=l29 lab=cd3}
C {lab_pin.sym} 2000 100 0 0 {name=l30 lab=cmp}
C {lab_pin.sym} 2040 130 0 0 {name=l31 lab=cd2}
C {lab_pin.sym} 2040 100 0 0 {name=l32 lab=vdd}
C {pfet.sym} 200 300 0 0 {name=N9 model=pmos_rvt nfin=8}
C {lab_pin.sym} 220 270 0 0 {name=l33 lab=cd4}
C {lab_pin.sym} 180 300 0 0 {name=l34 lab=cmp}
C {lab_pin.sym} 220 330 0 0 {name=l35 lab=cd3}
C {lab_pin.sym} 220 300 0 0 {name=l36 lab=vdd}
C {pfet.sym} 460 300 0 0 {name=N10 model=pmos_rvt nfin=8}
C {lab_pin.sym} 480 270 0 0 {name=l37 lab=cd5}
C {lab_pin.sym} 440 300 0 0 {name=l38 lab=cmp}
C {lab_pin.sym} 480 330 0 0 {name=l39 lab=cd4}
C {lab_pin.sym} 480 300 0 0 {name=l40 lab=vdd}
C {pfet.sym} 720 300 0 0 {name=N11 model=pmos_rvt nfin=8}
C {lab_pin.sym} 740 270 0 0 {name=l41 lab=cd6}
C {lab_pin.sym} 700 300 0 0 {name=l42 lab=cmp}
C {lab_pin.sym} 740 330 0 0 {name=l43 lab=cd5}
C {lab_pin.sym} 740 300 0 0 {name=l44 lab=vdd}
C {pfet.sym} 980 300 0 0 {name=N12 model=pmos_rvt nfin=8}
C {lab_pin.sym} 1000 270 0 0 {name=l45 lab=cd7}
C {lab_pin.sym} 960 300 0 0 {name=l46 lab=cmp}
C {lab_pin.sym} 1000 330 0 0 {name=l47 lab=cd6}
C {lab_pin.sym} 1000 300 0 0 {name=l48 lab=vdd}
C {pfet.sym} 1240 300 0 0 {name=N13 model=pmos_rvt nfin=8}
C {lab_pin.sym} 1260 270 0 0 {name=l49 lab=cd8}
C {lab_pin.sym} 1220 300 0 0 {name=l50 lab=cmp}
C {lab_pin.sym} 1260 330 0 0 {name=l51 lab=cd7}
C {lab_pin.sym} 1260 300 0 0 {name=l52 lab=vdd}
C {pfet.sym} 1500 300 0 0 {name=N14 model=pmos_rvt nfin=8}
C {lab_pin.sym} 1520 270 0 0 {name=l53 lab=cd9}
C {lab_pin.sym} 1480 300 0 0 {name=l54 lab=cmp}
C {lab_pin.sym} 1520 330 0 0 {name=l55 lab=cd8}
C {lab_pin.sym} 1520 300 0 0 {name=l56 lab=vdd}
C {pfet.sym} 1760 300 0 0 {name=N15 model=pmos_rvt nfin=8}
C {lab_pin.sym} 1780 270 0 0 {name=l57 lab=cd10}
C {lab_pin.sym} 1740 300 0 0 {name=l58 lab=cmp}
C {lab_pin.sym} 1780 330 0 0 {name=l59 lab=cd9}
C {lab_pin.sym} 1780 300 0 0 {name=l60 lab=vdd}
C {pfet.sym} 2020 300 0 0 {name=N16 model=pmos_rvt nfin=8}
C {lab_pin.sym} 2040 270 0 0 {name=l61 lab=cd11}
C {lab_pin.sym} 2000 300 0 0 {name=l62 lab=cmp}
C {lab_pin.sym} 2040 330 0 0 {name=l63 lab=cd10}
C {lab_pin.sym} 2040 300 0 0 {name=l64 lab=vdd}
C {pfet.sym} 200 500 0 0 {name=N17 model=pmos_rvt nfin=8}
C {lab_pin.sym} 220 470 0 0 {name=l65 lab=cmp}
C {lab_pin.sym} 180 500 0 0 {name=l66 lab=cmp}
C {lab_pin.sym} 220 530 0 0 {name=l67 lab=cd11}
C {lab_pin.sym} 220 500 0 0 {name=l68 lab=vdd}
C {pfet.sym} 460 500 0 0 {name=N18 model=pmos_rvt nfin=16}
C {lab_pin.sym} 480 470 0 0 {name=l69 lab=ci1}
C {lab_pin.sym} 440 500 0 0 {name=l70 lab=cmp}
C {lab_pin.sym} 480 530 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 480 500 0 0 {name=l72 lab=vdd}
T {injector, 12 x 16 fins for about 1.5 % sigma at 10 uA} 420 545 0 0 0.2 0.2 {}
C {pfet.sym} 720 500 0 0 {name=N19 model=pmos_rvt nfin=16}
C {lab_pin.sym} 740 470 0 0 {name=l73 lab=ci2}
C {lab_pin.sym} 700 500 0 0 {name=l74 lab=cmp}
C {lab_pin.sym} 740 530 0 0 {name=l75 lab=ci1}
C {lab_pin.sym} 740 500 0 0 {name=l76 lab=vdd}
C {pfet.sym} 980 500 0 0 {name=N20 model=pmos_rvt nfin=16}
C {lab_pin.sym} 1000 470 0 0 {name=l77 lab=ci3}
C {lab_pin.sym} 960 500 0 0 {name=l78 lab=cmp}
C {lab_pin.sym} 1000 530 0 0 {name=l79 lab=ci2}
C {lab_pin.sym} 1000 500 0 0 {name=l80 lab=vdd}
C {pfet.sym} 1240 500 0 0 {name=N21 model=pmos_rvt nfin=16}
C {lab_pin.sym} 1260 470 0 0 {name=l81 lab=ci4}
C {lab_pin.sym} 1220 500 0 0 {name=l82 lab=cmp}
C {lab_pin.sym} 1260 530 0 0 {name=l83 lab=ci3}
C {lab_pin.sym} 1260 500 0 0 {name=l84 lab=vdd}
C {pfet.sym} 1500 500 0 0 {name=N22 model=pmos_rvt nfin=16}
C {lab_pin.sym} 1520 470 0 0 {name=l85 lab=ci5}
C {lab_pin.sym} 1480 500 0 0 {name=l86 lab=cmp}
C {lab_pin.sym} 1520 530 0 0 {name=l87 lab=ci4}
C {lab_pin.sym} 1520 500 0 0 {name=l88 lab=vdd}
C {pfet.sym} 1760 500 0 0 {name=N23 model=pmos_rvt nfin=16}
C {lab_pin.sym} 1780 470 0 0 {name=l89 lab=ci6}
C {lab_pin.sym} 1740 500 0 0 {name=l90 lab=cmp}
C {lab_pin.sym} 1780 530 0 0 {name=l91 lab=ci5}
C {lab_pin.sym} 1780 500 0 0 {name=l92 lab=vdd}
C {pfet.sym} 2020 500 0 0 {name=N24 model=pmos_rvt nfin=16}
C {lab_pin.sym} 2040 470 0 0 {name=l93 lab=ci7}
C {lab_pin.sym} 2000 500 0 0 {name=l94 lab=cmp}
C {lab_pin.sym} 2040 530 0 0 {name=l95 lab=ci6}
C {lab_pin.sym} 2040 500 0 0 {name=l96 lab=vdd}
C {pfet.sym} 200 700 0 0 {name=N25 model=pmos_rvt nfin=16}
C {lab_pin.sym} 220 670 0 0 {name=l97 lab=ci8}
C {lab_pin.sym} 180 700 0 0 {name=l98 lab=cmp}
C {lab_pin.sym} 220 730 0 0 {name=l99 lab=ci7}
C {lab_pin.sym} 220 700 0 0 {name=l100 lab=vdd}
C {pfet.sym} 460 700 0 0 {name=N26 model=pmos_rvt nfin=16}
C {lab_pin.sym} 480 670 0 0 {name=l101 lab=ci9}
C {lab_pin.sym} 440 700 0 0 {name=l102 lab=cmp}
C {lab_pin.sym} 480 730 0 0 {name=l103 lab=ci8}
C {lab_pin.sym} 480 700 0 0 {name=l104 lab=vdd}
C {pfet.sym} 720 700 0 0 {name=N27 model=pmos_rvt nfin=16}
C {lab_pin.sym} 740 670 0 0 {name=l105 lab=ci10}
C {lab_pin.sym} 700 700 0 0 {name=l106 lab=cmp}
C {lab_pin.sym} 740 730 0 0 {name=l107 lab=ci9}
C {lab_pin.sym} 740 700 0 0 {name=l108 lab=vdd}
C {pfet.sym} 980 700 0 0 {name=N28 model=pmos_rvt nfin=16}
C {lab_pin.sym} 1000 670 0 0 {name=l109 lab=ci11}
C {lab_pin.sym} 960 700 0 0 {name=l110 lab=cmp}
C {lab_pin.sym} 1000 730 0 0 {name=l111 lab=ci10}
C {lab_pin.sym} 1000 700 0 0 {name=l112 lab=vdd}
C {pfet.sym} 1240 700 0 0 {name=N29 model=pmos_rvt nfin=16}
C {lab_pin.sym} 1260 670 0 0 {name=l113 lab=vc}
C {lab_pin.sym} 1220 700 0 0 {name=l114 lab=cmp}
C {lab_pin.sym} 1260 730 0 0 {name=l115 lab=ci11}
C {lab_pin.sym} 1260 700 0 0 {name=l116 lab=vdd}
C {pfet.sym} 1500 700 0 0 {name=N30 model=pmos_rvt nfin=16}
C {lab_pin.sym} 1520 670 0 0 {name=l117 lab=ri1}
C {lab_pin.sym} 1480 700 0 0 {name=l118 lab=cmp}
C {lab_pin.sym} 1520 730 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 1520 700 0 0 {name=l120 lab=vdd}
T {injector into vr, same as into vc} 1460 745 0 0 0.2 0.2 {}
C {pfet.sym} 1760 700 0 0 {name=N31 model=pmos_rvt nfin=16}
C {lab_pin.sym} 1780 670 0 0 {name=l121 lab=ri2}
C {lab_pin.sym} 1740 700 0 0 {name=l122 lab=cmp}
C {lab_pin.sym} 1780 730 0 0 {name=l123 lab=ri1}
C {lab_pin.sym} 1780 700 0 0 {name=l124 lab=vdd}
C {pfet.sym} 2020 700 0 0 {name=N32 model=pmos_rvt nfin=16}
C {lab_pin.sym} 2040 670 0 0 {name=l125 lab=ri3}
C {lab_pin.sym} 2000 700 0 0 {name=l126 lab=cmp}
C {lab_pin.sym} 2040 730 0 0 {name=l127 lab=ri2}
C {lab_pin.sym} 2040 700 0 0 {name=l128 lab=vdd}
C {pfet.sym} 200 900 0 0 {name=N33 model=pmos_rvt nfin=16}
C {lab_pin.sym} 220 870 0 0 {name=l129 lab=ri4}
C {lab_pin.sym} 180 900 0 0 {name=l130 lab=cmp}
C {lab_pin.sym} 220 930 0 0 {name=l131 lab=ri3}
C {lab_pin.sym} 220 900 0 0 {name=l132 lab=vdd}
C {pfet.sym} 460 900 0 0 {name=N34 model=pmos_rvt nfin=16}
C {lab_pin.sym} 480 870 0 0 {name=l133 lab=ri5}
C {lab_pin.sym} 440 900 0 0 {name=l134 lab=cmp}
C {lab_pin.sym} 480 930 0 0 {name=l135 lab=ri4}
C {lab_pin.sym} 480 900 0 0 {name=l136 lab=vdd}
C {pfet.sym} 720 900 0 0 {name=N35 model=pmos_rvt nfin=16}
C {lab_pin.sym} 740 870 0 0 {name=l137 lab=ri6}
C {lab_pin.sym} 700 900 0 0 {name=l138 lab=cmp}
C {lab_pin.sym} 740 930 0 0 {name=l139 lab=ri5}
C {lab_pin.sym} 740 900 0 0 {name=l140 lab=vdd}
C {pfet.sym} 980 900 0 0 {name=N36 model=pmos_rvt nfin=16}
C {lab_pin.sym} 1000 870 0 0 {name=l141 lab=ri7}
C {lab_pin.sym} 960 900 0 0 {name=l142 lab=cmp}
C {lab_pin.sym} 1000 930 0 0 {name=l143 lab=ri6}
C {lab_pin.sym} 1000 900 0 0 {name=l144 lab=vdd}
C {pfet.sym} 1240 900 0 0 {name=N37 model=pmos_rvt nfin=16}
C {lab_pin.sym} 1260 870 0 0 {name=l145 lab=ri8}
C {lab_pin.sym} 1220 900 0 0 {name=l146 lab=cmp}
C {lab_pin.sym} 1260 930 0 0 {name=l147 lab=ri7}
C {lab_pin.sym} 1260 900 0 0 {name=l148 lab=vdd}
C {pfet.sym} 1500 900 0 0 {name=N38 model=pmos_rvt nfin=16}
C {lab_pin.sym} 1520 870 0 0 {name=l149 lab=ri9}
C {lab_pin.sym} 1480 900 0 0 {name=l150 lab=cmp}
C {lab_pin.sym} 1520 930 0 0 {name=l151 lab=ri8}
C {lab_pin.sym} 1520 900 0 0 {name=l152 lab=vdd}
C {pfet.sym} 1760 900 0 0 {name=N39 model=pmos_rvt nfin=16}
C {lab_pin.sym} 1780 870 0 0 {name=l153 lab=ri10}
C {lab_pin.sym} 1740 900 0 0 {name=l154 lab=cmp}
C {lab_pin.sym} 1780 930 0 0 {name=l155 lab=ri9}
C {lab_pin.sym} 1780 900 0 0 {name=l156 lab=vdd}
C {pfet.sym} 2020 900 0 0 {name=N40 model=pmos_rvt nfin=16}
C {lab_pin.sym} 2040 870 0 0 {name=l157 lab=ri11}
C {lab_pin.sym} 2000 900 0 0 {name=l158 lab=cmp}
C {lab_pin.sym} 2040 930 0 0 {name=l159 lab=ri10}
C {lab_pin.sym} 2040 900 0 0 {name=l160 lab=vdd}
C {pfet.sym} 200 1100 0 0 {name=N41 model=pmos_rvt nfin=16}
C {lab_pin.sym} 220 1070 0 0 {name=l161 lab=vr}
C {lab_pin.sym} 180 1100 0 0 {name=l162 lab=cmp}
C {lab_pin.sym} 220 1130 0 0 {name=l163 lab=ri11}
C {lab_pin.sym} 220 1100 0 0 {name=l164 lab=vdd}
C {nfet.sym} 460 1100 0 0 {name=N42 model=nmos_rvt nfin=16}
C {lab_pin.sym} 480 1070 0 0 {name=l165 lab=vc}
C {lab_pin.sym} 440 1100 0 0 {name=l166 lab=nb}
C {lab_pin.sym} 480 1130 0 0 {name=l167 lab=cs1}
C {lab_pin.sym} 480 1100 0 0 {name=l168 lab=vss}
T {fixed sink 10 uA from the pump line, sized as the injectors} 420 1145 0 0 0.2 0.2 {}
C {nfet.sym} 720 1100 0 0 {name=N43 model=nmos_rvt nfin=16}
C {lab_pin.sym} 740 1070 0 0 {name=l169 lab=cs1}
C {lab_pin.sym} 700 1100 0 0 {name=l170 lab=nb}
C {lab_pin.sym} 740 1130 0 0 {name=l171 lab=cs2}
C {lab_pin.sym} 740 1100 0 0 {name=l172 lab=vss}
C {nfet.sym} 980 1100 0 0 {name=N44 model=nmos_rvt nfin=16}
C {lab_pin.sym} 1000 1070 0 0 {name=l173 lab=cs2}
C {lab_pin.sym} 960 1100 0 0 {name=l174 lab=nb}
C {lab_pin.sym} 1000 1130 0 0 {name=l175 lab=cs3}
C {lab_pin.sym} 1000 1100 0 0 {name=l176 lab=vss}
C {nfet.sym} 1240 1100 0 0 {name=N45 model=nmos_rvt nfin=16}
C {lab_pin.sym} 1260 1070 0 0 {name=l177 lab=cs3}
C {lab_pin.sym} 1220 1100 0 0 {name=l178 lab=nb}
C {lab_pin.sym} 1260 1130 0 0 {name=l179 lab=cs4}
C {lab_pin.sym} 1260 1100 0 0 {name=l180 lab=vss}
C {nfet.sym} 1500 1100 0 0 {name=N46 model=nmos_rvt nfin=16}
C {lab_pin.sym} 1520 1070 0 0 {name=l181 lab=cs4}
C {lab_pin.sym} 1480 1100 0 0 {name=l182 lab=nb}
C {lab_pin.sym} 1520 1130 0 0 {name=l183 lab=cs5}
C {lab_pin.sym} 1520 1100 0 0 {name=l184 lab=vss}
C {nfet.sym} 1760 1100 0 0 {name=N47 model=nmos_rvt nfin=16}
C {lab_pin.sym} 1780 1070 0 0 {name=l185 lab=cs5}
C {lab_pin.sym} 1740 1100 0 0 {name=l186 lab=nb}
C {lab_pin.sym} 1780 1130 0 0 {name=l187 lab=cs6}
C {lab_pin.sym} 1780 1100 0 0 {name=l188 lab=vss}
C {nfet.sym} 2020 1100 0 0 {name=N48 model=nmos_rvt nfin=16}
C {lab_pin.sym} 2040 1070 0 0 {name=l189 lab=cs6}
C {lab_pin.sym} 2000 1100 0 0 {name=l190 lab=nb}
C {lab_pin.sym} 2040 1130 0 0 {name=l191 lab=cs7}
C {lab_pin.sym} 2040 1100 0 0 {name=l192 lab=vss}
C {nfet.sym} 200 1300 0 0 {name=N49 model=nmos_rvt nfin=16}
C {lab_pin.sym} 220 1270 0 0 {name=l193 lab=cs7}
C {lab_pin.sym} 180 1300 0 0 {name=l194 lab=nb}
C {lab_pin.sym} 220 1330 0 0 {name=l195 lab=cs8}
C {lab_pin.sym} 220 1300 0 0 {name=l196 lab=vss}
C {nfet.sym} 460 1300 0 0 {name=N50 model=nmos_rvt nfin=16}
C {lab_pin.sym} 480 1270 0 0 {name=l197 lab=cs8}
C {lab_pin.sym} 440 1300 0 0 {name=l198 lab=nb}
C {lab_pin.sym} 480 1330 0 0 {name=l199 lab=cs9}
C {lab_pin.sym} 480 1300 0 0 {name=l200 lab=vss}
C {nfet.sym} 720 1300 0 0 {name=N51 model=nmos_rvt nfin=16}
C {lab_pin.sym} 740 1270 0 0 {name=l201 lab=cs9}
C {lab_pin.sym} 700 1300 0 0 {name=l202 lab=nb}
C {lab_pin.sym} 740 1330 0 0 {name=l203 lab=cs10}
C {lab_pin.sym} 740 1300 0 0 {name=l204 lab=vss}
C {nfet.sym} 980 1300 0 0 {name=N52 model=nmos_rvt nfin=16}
C {lab_pin.sym} 1000 1270 0 0 {name=l205 lab=cs10}
C {lab_pin.sym} 960 1300 0 0 {name=l206 lab=nb}
C {lab_pin.sym} 1000 1330 0 0 {name=l207 lab=cs11}
C {lab_pin.sym} 1000 1300 0 0 {name=l208 lab=vss}
C {nfet.sym} 1240 1300 0 0 {name=N53 model=nmos_rvt nfin=16}
C {lab_pin.sym} 1260 1270 0 0 {name=l209 lab=cs11}
C {lab_pin.sym} 1220 1300 0 0 {name=l210 lab=nb}
C {lab_pin.sym} 1260 1330 0 0 {name=l211 lab=vss}
C {lab_pin.sym} 1260 1300 0 0 {name=l212 lab=vss}
C {nfet.sym} 1500 1300 0 0 {name=N54 model=nmos_rvt nfin=16}
C {lab_pin.sym} 1520 1270 0 0 {name=l213 lab=vr}
C {lab_pin.sym} 1480 1300 0 0 {name=l214 lab=nb}
C {lab_pin.sym} 1520 1330 0 0 {name=l215 lab=rs1}
C {lab_pin.sym} 1520 1300 0 0 {name=l216 lab=vss}
C {nfet.sym} 1760 1300 0 0 {name=N55 model=nmos_rvt nfin=16}
C {lab_pin.sym} 1780 1270 0 0 {name=l217 lab=rs1}
C {lab_pin.sym} 1740 1300 0 0 {name=l218 lab=nb}
C {lab_pin.sym} 1780 1330 0 0 {name=l219 lab=rs2}
C {lab_pin.sym} 1780 1300 0 0 {name=l220 lab=vss}
C {nfet.sym} 2020 1300 0 0 {name=N56 model=nmos_rvt nfin=16}
C {lab_pin.sym} 2040 1270 0 0 {name=l221 lab=rs2}
C {lab_pin.sym} 2000 1300 0 0 {name=l222 lab=nb}
C {lab_pin.sym} 2040 1330 0 0 {name=l223 lab=rs3}
C {lab_pin.sym} 2040 1300 0 0 {name=l224 lab=vss}
C {nfet.sym} 200 1500 0 0 {name=N57 model=nmos_rvt nfin=16}
C {lab_pin.sym} 220 1470 0 0 {name=l225 lab=rs3}
C {lab_pin.sym} 180 1500 0 0 {name=l226 lab=nb}
C {lab_pin.sym} 220 1530 0 0 {name=l227 lab=rs4}
C {lab_pin.sym} 220 1500 0 0 {name=l228 lab=vss}
C {nfet.sym} 460 1500 0 0 {name=N58 model=nmos_rvt nfin=16}
C {lab_pin.sym} 480 1470 0 0 {name=l229 lab=rs4}
C {lab_pin.sym} 440 1500 0 0 {name=l230 lab=nb}
C {lab_pin.sym} 480 1530 0 0 {name=l231 lab=rs5}
C {lab_pin.sym} 480 1500 0 0 {name=l232 lab=vss}
C {nfet.sym} 720 1500 0 0 {name=N59 model=nmos_rvt nfin=16}
C {lab_pin.sym} 740 1470 0 0 {name=l233 lab=rs5}
C {lab_pin.sym} 700 1500 0 0 {name=l234 lab=nb}
C {lab_pin.sym} 740 1530 0 0 {name=l235 lab=rs6}
C {lab_pin.sym} 740 1500 0 0 {name=l236 lab=vss}
C {nfet.sym} 980 1500 0 0 {name=N60 model=nmos_rvt nfin=16}
C {lab_pin.sym} 1000 1470 0 0 {name=l237 lab=rs6}
C {lab_pin.sym} 960 1500 0 0 {name=l238 lab=nb}
C {lab_pin.sym} 1000 1530 0 0 {name=l239 lab=rs7}
C {lab_pin.sym} 1000 1500 0 0 {name=l240 lab=vss}
C {nfet.sym} 1240 1500 0 0 {name=N61 model=nmos_rvt nfin=16}
C {lab_pin.sym} 1260 1470 0 0 {name=l241 lab=rs7}
C {lab_pin.sym} 1220 1500 0 0 {name=l242 lab=nb}
C {lab_pin.sym} 1260 1530 0 0 {name=l243 lab=rs8}
C {lab_pin.sym} 1260 1500 0 0 {name=l244 lab=vss}
C {nfet.sym} 1500 1500 0 0 {name=N62 model=nmos_rvt nfin=16}
C {lab_pin.sym} 1520 1470 0 0 {name=l245 lab=rs8}
C {lab_pin.sym} 1480 1500 0 0 {name=l246 lab=nb}
C {lab_pin.sym} 1520 1530 0 0 {name=l247 lab=rs9}
C {lab_pin.sym} 1520 1500 0 0 {name=l248 lab=vss}
C {nfet.sym} 1760 1500 0 0 {name=N63 model=nmos_rvt nfin=16}
C {lab_pin.sym} 1780 1470 0 0 {name=l249 lab=rs9}
C {lab_pin.sym} 1740 1500 0 0 {name=l250 lab=nb}
C {lab_pin.sym} 1780 1530 0 0 {name=l251 lab=rs10}
C {lab_pin.sym} 1780 1500 0 0 {name=l252 lab=vss}
C {nfet.sym} 2020 1500 0 0 {name=N64 model=nmos_rvt nfin=16}
C {lab_pin.sym} 2040 1470 0 0 {name=l253 lab=rs10}
C {lab_pin.sym} 2000 1500 0 0 {name=l254 lab=nb}
C {lab_pin.sym} 2040 1530 0 0 {name=l255 lab=rs11}
C {lab_pin.sym} 2040 1500 0 0 {name=l256 lab=vss}
C {nfet.sym} 200 1700 0 0 {name=N65 model=nmos_rvt nfin=16}
C {lab_pin.sym} 220 1670 0 0 {name=l257 lab=rs11}
C {lab_pin.sym} 180 1700 0 0 {name=l258 lab=nb}
C {lab_pin.sym} 220 1730 0 0 {name=l259 lab=vss}
C {lab_pin.sym} 220 1700 0 0 {name=l260 lab=vss}
C {res.sym} 460 1700 0 0 {name=R1 value="\{1meg*rfac\}" m=1}
C {lab_pin.sym} 460 1670 0 0 {name=l261 lab=vdd}
C {lab_pin.sym} 460 1730 0 0 {name=l262 lab=vmid}
T {mid-supply target} 420 1745 0 0 0.2 0.2 {}
C {res.sym} 720 1700 0 0 {name=R2 value="\{1meg*rfac\}" m=1}
C {lab_pin.sym} 720 1670 0 0 {name=l263 lab=vmid}
C {lab_pin.sym} 720 1730 0 0 {name=l264 lab=vm}
C {nfet.sym} 980 1700 0 0 {name=N66 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1000 1670 0 0 {name=l265 lab=vm}
C {lab_pin.sym} 960 1700 0 0 {name=l266 lab=stbyb}
C {lab_pin.sym} 1000 1730 0 0 {name=l267 lab=vss}
C {lab_pin.sym} 1000 1700 0 0 {name=l268 lab=vss}
T {divider off in standby} 940 1745 0 0 0.2 0.2 {}
C {pfet.sym} 1240 1700 0 0 {name=N67 model=pmos_lvt nfin=8}
C {lab_pin.sym} 1260 1670 0 0 {name=l269 lab=vc}
C {lab_pin.sym} 1220 1700 0 0 {name=l270 lab=stbyb}
C {lab_pin.sym} 1260 1730 0 0 {name=l271 lab=vdd}
C {lab_pin.sym} 1260 1700 0 0 {name=l272 lab=vdd}
T {holds vc at vdd in standby} 1200 1745 0 0 0.2 0.2 {}
C {nfet.sym} 1500 1700 0 0 {name=N68 model=nmos_lvt nfin=8}
C {lab_pin.sym} 1520 1670 0 0 {name=l273 lab=vr}
C {lab_pin.sym} 1480 1700 0 0 {name=l274 lab=stby}
C {lab_pin.sym} 1520 1730 0 0 {name=l275 lab=vss}
C {lab_pin.sym} 1520 1700 0 0 {name=l276 lab=vss}
T {holds vr at vss in standby} 1460 1745 0 0 0.2 0.2 {}
C {pfet.sym} 1760 1700 0 0 {name=N69 model=pmos_rvt nfin=1}
C {lab_pin.sym} 1780 1670 0 0 {name=l277 lab=cmp}
C {lab_pin.sym} 1740 1700 0 0 {name=l278 lab=stbyb}
C {lab_pin.sym} 1780 1730 0 0 {name=l279 lab=vdd}
C {lab_pin.sym} 1780 1700 0 0 {name=l280 lab=vdd}
T {injectors off in standby} 1720 1745 0 0 0.2 0.2 {}
