v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 60 0 0 {name=p6 lab=sw}
C {ipin.sym} 0 90 0 0 {name=p7 lab=pb}
C {ipin.sym} 0 120 0 0 {name=p8 lab=nb}
C {ipin.sym} 0 150 0 0 {name=p9 lab=pbx}
C {ipin.sym} 0 180 0 0 {name=p10 lab=nbx}
C {opin.sym} 0 210 0 0 {name=p11 lab=out}
C {iopin.sym} 0 240 0 0 {name=p12 lab=park}
C {opin.sym} 0 270 0 0 {name=p13 lab=up}
C {opin.sym} 0 300 0 0 {name=p14 lab=dn}
C {iopin.sym} 0 330 0 0 {name=p15 lab=vdd}
C {iopin.sym} 0 360 0 0 {name=p16 lab=vss}
C {pfet.sym} 200 100 0 0 {name=N1 model=pmos_rvt nfin=42}
C {lab_pin.sym} 220 70 0 0 {name=l1 lab=us1}
C {lab_pin.sym} 180 100 0 0 {name=l2 lab=pb}
C {lab_pin.sym} 220 130 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 220 100 0 0 {name=l4 lab=vdd}
T {source Ip = 37 uA, 8 x 42 fins of gate area for matching, stacked for output resistance} 160 145 0 0 0.2 0.2 {}
C {pfet.sym} 460 100 0 0 {name=N2 model=pmos_rvt nfin=42}
C {lab_pin.sym} 480 70 0 0 {name=l5 lab=us2}
C {lab_pin.sym} 440 100 0 0 {name=l6 lab=pb}
C {lab_pin.sym} 480 130 0 0 {name=l7 lab=us1}
C {lab_pin.sym} 480 100 0 0 {name=l8 lab=vdd}
C {pfet.sym} 720 100 0 0 {name=N3 model=pmos_rvt nfin=42}
C {lab_pin.sym} 740 70 0 0 {name=l9 lab=us3}
C {lab_pin.sym} 700 100 0 0 {name=l10 lab=pb}
C {lab_pin.sym} 740 130 0 0 {name=l11 lab=us2}
C {lab_pin.sym} 740 100 0 0 {name=l12 lab=vdd}
C {pfet.sym} 980 100 0 0 {name=N4 model=pmos_rvt nfin=42}
C {lab_pin.sym} 1000 70 0 0 {name=l13 lab=us4}
C {lab_pin.sym} 960 100 0 0 {name=l14 lab=pb}
C {lab_pin.sym} 1000 130 0 0 {name=l15 lab=us3}
C {lab_pin.sym} 1000 100 0 0 {name=l16 lab=vdd}
C {pfet.sym} 1240 100 0 0 {name=N5 model=pmos_rvt nfin=42}
C {lab_pin.sym} 1260 70 0 0 {name=l17 lab=us5}
C {lab_pin.sym} 1220 100 0 0 {name=l18 lab=pb}
C {lab_pin.sym} 1260 130 0 0 {name=l19 lab=us4}
C {lab_pin.sym} 1260 100 0 0 {name=l20 lab=vdd}
C {pfet.sym} 1500 100 0 0 {name=N6 model=pmos_rvt nfin=42}
C {lab_pin.sym} 1520 70 0 0 {name=l21 lab=us6}
C {lab_pin.sym} 1480 100 0 0 {name=l22 lab=pb}
C {lab_pin.sym} 1520 130 0 0 {name=l23 lab=us5}
C {lab_pin.sym} 1520 100 0 0 {name=l24 lab=vdd}
C {pfet.sym} 1760 100 0 0 {name=N7 model=pmos_rvt nfin=42}
C {lab_pin.sym} 1780 70 0 0 {name=l25 lab=us7}
C {lab_pin.sym} 1740 100 0 0 {name=l26 lab=pb}
C {lab_pin.sym} 1780 130 0 0 {name=l27 lab=us6}
C {lab_pin.sym} 1780 100 0 0 {name=l28 lab=vdd}
C {pfet.sym} 2020 100 0 0 {name=N8 model=pmos_rvt nfin=42}
C {lab_pin.sym} 2040 70 0 0 {name=l29 lab=up}
C {lab_pin.sym} 2000 100 0 0 {name=l30 lab=pb}
C {lab_pin.sym} 2040 130 0 0 {name=l31 lab=us7}
C {lab_pin.sym} 2040 100 0 0 {name=l32 lab=vdd}
C {pfet.sym} 200 300 0 0 {name=N9 model=pmos_lvt nfin=96}
C {lab_pin.sym} 220 270 0 0 {name=l33 lab=ux}
C {lab_pin.sym} 180 300 0 0 {name=l34 lab=pbx}
C {lab_pin.sym} 220 330 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 220 300 0 0 {name=l36 lab=vdd}
T {branch, 1:1 to the branch line. 96 fins keep it saturated at 22 Ip with its own switch below} 160 345 0 0 0.2 0.2 {}
C {pfet.sym} 460 300 0 0 {name=N10 model=pmos_lvt nfin=8}
C {lab_pin.sym} 480 270 0 0 {name=l37 lab=out}
C {lab_pin.sym} 440 300 0 0 {name=l38 lab=sd}
C {lab_pin.sym} 480 330 0 0 {name=l39 lab=up}
C {lab_pin.sym} 480 300 0 0 {name=l40 lab=vdd}
T {steering switches keep the source and sink running, so their stacks never collapse} 420 345 0 0 0.2 0.2 {}
C {pfet.sym} 720 300 0 0 {name=N11 model=pmos_lvt nfin=8}
C {lab_pin.sym} 740 270 0 0 {name=l41 lab=park}
C {lab_pin.sym} 700 300 0 0 {name=l42 lab=swb}
C {lab_pin.sym} 740 330 0 0 {name=l43 lab=up}
C {lab_pin.sym} 740 300 0 0 {name=l44 lab=vdd}
C {nfet.sym} 980 300 0 0 {name=N12 model=nmos_lvt nfin=8}
C {lab_pin.sym} 1000 270 0 0 {name=l45 lab=out}
C {lab_pin.sym} 960 300 0 0 {name=l46 lab=sd}
C {lab_pin.sym} 1000 330 0 0 {name=l47 lab=dn}
C {lab_pin.sym} 1000 300 0 0 {name=l48 lab=vss}
C {nfet.sym} 1240 300 0 0 {name=N13 model=nmos_lvt nfin=8}
C {lab_pin.sym} 1260 270 0 0 {name=l49 lab=park}
C {lab_pin.sym} 1220 300 0 0 {name=l50 lab=swb}
C {lab_pin.sym} 1260 330 0 0 {name=l51 lab=dn}
C {lab_pin.sym} 1260 300 0 0 {name=l52 lab=vss}
C {nfet.sym} 1500 300 0 0 {name=N14 model=nmos_rvt nfin=42}
C {lab_pin.sym} 1520 270 0 0 {name=l53 lab=dn}
C {lab_pin.sym} 1480 300 0 0 {name=l54 lab=nb}
C {lab_pin.sym} 1520 330 0 0 {name=l55 lab=ds1}
C {lab_pin.sym} 1520 300 0 0 {name=l56 lab=vss}
T {sink Ip = 37 uA, 8 x 42 fins, sized as the source} 1460 345 0 0 0.2 0.2 {}
C {nfet.sym} 1760 300 0 0 {name=N15 model=nmos_rvt nfin=42}
C {lab_pin.sym} 1780 270 0 0 {name=l57 lab=ds1}
C {lab_pin.sym} 1740 300 0 0 {name=l58 lab=nb}
C {lab_pin.sym} 1780 330 0 0 {name=l59 lab=ds2}
C {lab_pin.sym} 1780 300 0 0 {name=l60 lab=vss}
C {nfet.sym} 2020 300 0 0 {name=N16 model=nmos_rvt nfin=42}
C {lab_pin.sym} 2040 270 0 0 {name=l61 lab=ds2}
C {lab_pin.sym} 2000 300 0 0 {name=l62 lab=nb}
C {lab_pin.sym} 2040 330 0 0 {name=l63 lab=ds3}
C {lab_pin.sym} 2040 300 0 0 {name=l64 lab=vss}
C {nfet.sym} 200 500 0 0 {name=N17 model=nmos_rvt nfin=42}
C {lab_pin.sym} 220 470 0 0 {name=l65 lab=ds3}
C {lab_pin.sym} 180 500 0 0 {name=l66 lab=nb}
C {lab_pin.sym} 220 530 0 0 {name=l67 lab=ds4}
C {lab_pin.sym} 220 500 0 0 {name=l68 lab=vss}
C {nfet.sym} 460 500 0 0 {name=N18 model=nmos_rvt nfin=42}
C {lab_pin.sym} 480 470 0 0 {name=l69 lab=ds4}
C {lab_pin.sym} 440 500 0 0 {name=l70 lab=nb}
C {lab_pin.sym} 480 530 0 0 {name=l71 lab=ds5}
C {lab_pin.sym} 480 500 0 0 {name=l72 lab=vss}
C {nfet.sym} 720 500 0 0 {name=N19 model=nmos_rvt nfin=42}
C {lab_pin.sym} 740 470 0 0 {name=l73 lab=ds5}
C {lab_pin.sym} 700 500 0 0 {name=l74 lab=nb}
C {lab_pin.sym} 740 530 0 0 {name=l75 lab=ds6}
C {lab_pin.sym} 740 500 0 0 {name=l76 lab=vss}
C {nfet.sym} 980 500 0 0 {name=N20 model=nmos_rvt nfin=42}
C {lab_pin.sym} 1000 470 0 0 {name=l77 lab=ds6}
C {lab_pin.sym} 960 500 0 0 {name=l78 lab=nb}
C {lab_pin.sym} 1000 530 0 0 {name=l79 lab=ds7}
C {lab_pin.sym} 1000 500 0 0 {name=l80 lab=vss}
C {nfet.sym} 1240 500 0 0 {name=N21 model=nmos_rvt nfin=42}
C {lab_pin.sym} 1260 470 0 0 {name=l81 lab=ds7}
C {lab_pin.sym} 1220 500 0 0 {name=l82 lab=nb}
C {lab_pin.sym} 1260 530 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 1260 500 0 0 {name=l84 lab=vss}
C {nfet.sym} 1500 500 0 0 {name=N22 model=nmos_lvt nfin=96}
C {lab_pin.sym} 1520 470 0 0 {name=l85 lab=dx}
C {lab_pin.sym} 1480 500 0 0 {name=l86 lab=nbx}
C {lab_pin.sym} 1520 530 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1520 500 0 0 {name=l88 lab=vss}
T {branch, as the PMOS one} 1460 545 0 0 0.2 0.2 {}
C {pfet.sym} 1760 500 0 0 {name=N23 model=pmos_lvt nfin=4}
C {lab_pin.sym} 1780 470 0 0 {name=l89 lab=sa}
C {lab_pin.sym} 1740 500 0 0 {name=l90 lab=sw}
C {lab_pin.sym} 1780 530 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 1780 500 0 0 {name=l92 lab=vdd}
T {local buffer, so both pumps' switches get the same strong edges whatever drives sw. With the weak strobeb on pump P a preset lost 0.3% in the slow commutation} 1720 545 0 0 0.2 0.2 {}
C {nfet.sym} 2020 500 0 0 {name=N24 model=nmos_lvt nfin=4}
C {lab_pin.sym} 2040 470 0 0 {name=l93 lab=sa}
C {lab_pin.sym} 2000 500 0 0 {name=l94 lab=sw}
C {lab_pin.sym} 2040 530 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 2040 500 0 0 {name=l96 lab=vss}
C {pfet.sym} 200 700 0 0 {name=N25 model=pmos_lvt nfin=4}
C {lab_pin.sym} 220 670 0 0 {name=l97 lab=sd}
C {lab_pin.sym} 180 700 0 0 {name=l98 lab=sa}
C {lab_pin.sym} 220 730 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 220 700 0 0 {name=l100 lab=vdd}
C {nfet.sym} 460 700 0 0 {name=N26 model=nmos_lvt nfin=4}
C {lab_pin.sym} 480 670 0 0 {name=l101 lab=sd}
C {lab_pin.sym} 440 700 0 0 {name=l102 lab=sa}
C {lab_pin.sym} 480 730 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 480 700 0 0 {name=l104 lab=vss}
C {pfet.sym} 720 700 0 0 {name=N27 model=pmos_lvt nfin=4}
C {lab_pin.sym} 740 670 0 0 {name=l105 lab=swb}
C {lab_pin.sym} 700 700 0 0 {name=l106 lab=sd}
C {lab_pin.sym} 740 730 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 740 700 0 0 {name=l108 lab=vdd}
T {park side one stage after the output side. The other order tripled the slope with vc - vr} 680 745 0 0 0.2 0.2 {}
C {nfet.sym} 980 700 0 0 {name=N28 model=nmos_lvt nfin=4}
C {lab_pin.sym} 1000 670 0 0 {name=l109 lab=swb}
C {lab_pin.sym} 960 700 0 0 {name=l110 lab=sd}
C {lab_pin.sym} 1000 730 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1000 700 0 0 {name=l112 lab=vss}
C {pfet.sym} 200 900 0 0 {name=N29 model=pmos_lvt nfin=32}
C {lab_pin.sym} 220 870 0 0 {name=l113 lab=out}
C {lab_pin.sym} 180 900 0 0 {name=l114 lab=sdx}
C {lab_pin.sym} 220 930 0 0 {name=l115 lab=ux}
C {lab_pin.sym} 220 900 0 0 {name=l116 lab=vdd}
T {branch switches of their own, 32 fins for 22 Ip. Through the 8-fin steering switches and the park buffers the branches gave barely 6 Ip} 160 945 0 0 0.2 0.2 {}
C {nfet.sym} 460 900 0 0 {name=N30 model=nmos_lvt nfin=32}
C {lab_pin.sym} 480 870 0 0 {name=l117 lab=out}
C {lab_pin.sym} 440 900 0 0 {name=l118 lab=sdx}
C {lab_pin.sym} 480 930 0 0 {name=l119 lab=dx}
C {lab_pin.sym} 480 900 0 0 {name=l120 lab=vss}
C {pfet.sym} 720 900 0 0 {name=N31 model=pmos_lvt nfin=4}
C {lab_pin.sym} 740 870 0 0 {name=l121 lab=sdx}
C {lab_pin.sym} 700 900 0 0 {name=l122 lab=swb}
C {lab_pin.sym} 740 930 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 740 900 0 0 {name=l124 lab=vdd}
T {branch switch drive from swb, so sd keeps its load} 680 945 0 0 0.2 0.2 {}
C {nfet.sym} 980 900 0 0 {name=N32 model=nmos_lvt nfin=4}
C {lab_pin.sym} 1000 870 0 0 {name=l125 lab=sdx}
C {lab_pin.sym} 960 900 0 0 {name=l126 lab=swb}
C {lab_pin.sym} 1000 930 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 1000 900 0 0 {name=l128 lab=vss}
