v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 60 0 0 {name=p1 lab=pdn1}
C {ipin.sym} 0 90 0 0 {name=p2 lab=pdn2}
C {ipin.sym} 0 120 0 0 {name=p3 lab=pup1}
C {ipin.sym} 0 150 0 0 {name=p4 lab=pup2}
C {ipin.sym} 0 180 0 0 {name=p5 lab=pbias}
C {ipin.sym} 0 210 0 0 {name=p6 lab=nbias}
C {opin.sym} 0 240 0 0 {name=p7 lab=up}
C {opin.sym} 0 270 0 0 {name=p8 lab=dn}
C {iopin.sym} 0 300 0 0 {name=p9 lab=vdd}
C {iopin.sym} 0 330 0 0 {name=p10 lab=vss}
C {pfet.sym} 200 100 0 0 {name=N1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 220 70 0 0 {name=l11 lab=pdn1b}
C {lab_pin.sym} 180 100 0 0 {name=l12 lab=pdn1}
C {lab_pin.sym} 220 130 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 220 100 0 0 {name=l14 lab=vdd}
C {nfet.sym} 460 100 0 0 {name=N2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 480 70 0 0 {name=l15 lab=pdn1b}
C {lab_pin.sym} 440 100 0 0 {name=l16 lab=pdn1}
C {lab_pin.sym} 480 130 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 480 100 0 0 {name=l18 lab=vss}
C {pfet.sym} 720 100 0 0 {name=N3 model=pmos_lvt nfin=1}
C {lab_pin.sym} 740 70 0 0 {name=l19 lab=pdn2b}
C {lab_pin.sym} 700 100 0 0 {name=l20 lab=pdn2}
C {lab_pin.sym} 740 130 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 740 100 0 0 {name=l22 lab=vdd}
C {nfet.sym} 980 100 0 0 {name=N4 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1000 70 0 0 {name=l23 lab=pdn2b}
C {lab_pin.sym} 960 100 0 0 {name=l24 lab=pdn2}
C {lab_pin.sym} 1000 130 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 1000 100 0 0 {name=l26 lab=vss}
C {nfet.sym} 1240 100 0 0 {name=N5 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1260 70 0 0 {name=l27 lab=pset}
C {lab_pin.sym} 1220 100 0 0 {name=l28 lab=nbias}
C {lab_pin.sym} 1260 130 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 1260 100 0 0 {name=l30 lab=vss}
T {5 uA reference} 1200 145 0 0 0.2 0.2 {}
C {pfet.sym} 1500 100 0 0 {name=N6 model=pmos_rvt nfin=11}
C {lab_pin.sym} 1520 70 0 0 {name=l31 lab=pset}
C {lab_pin.sym} 1480 100 0 0 {name=l32 lab=pset}
C {lab_pin.sym} 1520 130 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 1520 100 0 0 {name=l34 lab=vdd}
T {unit s = 4/11 x 5 uA = 0.18 Ip} 1460 145 0 0 0.2 0.2 {}
C {pfet.sym} 1760 100 0 0 {name=N7 model=pmos_rvt nfin=1}
C {lab_pin.sym} 1780 70 0 0 {name=l35 lab=nset}
C {lab_pin.sym} 1740 100 0 0 {name=l36 lab=pbias}
C {lab_pin.sym} 1780 130 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 1780 100 0 0 {name=l38 lab=vdd}
C {nfet.sym} 2020 100 0 0 {name=N8 model=nmos_rvt nfin=11}
C {lab_pin.sym} 2040 70 0 0 {name=l39 lab=nset}
C {lab_pin.sym} 2000 100 0 0 {name=l40 lab=nset}
C {lab_pin.sym} 2040 130 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 2040 100 0 0 {name=l42 lab=vss}
C {pfet.sym} 200 300 0 0 {name=N9 model=pmos_rvt nfin=4}
C {lab_pin.sym} 220 270 0 0 {name=l43 lab=sa}
C {lab_pin.sym} 180 300 0 0 {name=l44 lab=pset}
C {lab_pin.sym} 220 330 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 220 300 0 0 {name=l46 lab=vdd}
T {feeds dn: lowers the down current} 160 345 0 0 0.2 0.2 {}
C {pfet.sym} 460 300 0 0 {name=N10 model=pmos_lvt nfin=1}
C {lab_pin.sym} 480 270 0 0 {name=l47 lab=dn}
C {lab_pin.sym} 440 300 0 0 {name=l48 lab=pdn1b}
C {lab_pin.sym} 480 330 0 0 {name=l49 lab=sa}
C {lab_pin.sym} 480 300 0 0 {name=l50 lab=vdd}
T {47.5%: one unit} 420 345 0 0 0.2 0.2 {}
C {pfet.sym} 720 300 0 0 {name=N11 model=pmos_lvt nfin=1}
C {lab_pin.sym} 740 270 0 0 {name=l51 lab=dn}
C {lab_pin.sym} 700 300 0 0 {name=l52 lab=pdn2b}
C {lab_pin.sym} 740 330 0 0 {name=l53 lab=sa}
C {lab_pin.sym} 740 300 0 0 {name=l54 lab=vdd}
C {pfet.sym} 980 300 0 0 {name=N12 model=pmos_rvt nfin=4}
C {lab_pin.sym} 1000 270 0 0 {name=l55 lab=sb}
C {lab_pin.sym} 960 300 0 0 {name=l56 lab=pset}
C {lab_pin.sym} 1000 330 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1000 300 0 0 {name=l58 lab=vdd}
T {45%: two units} 940 345 0 0 0.2 0.2 {}
C {pfet.sym} 1240 300 0 0 {name=N13 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1260 270 0 0 {name=l59 lab=dn}
C {lab_pin.sym} 1220 300 0 0 {name=l60 lab=pdn2b}
C {lab_pin.sym} 1260 330 0 0 {name=l61 lab=sb}
C {lab_pin.sym} 1260 300 0 0 {name=l62 lab=vdd}
C {nfet.sym} 1500 300 0 0 {name=N14 model=nmos_rvt nfin=4}
C {lab_pin.sym} 1520 270 0 0 {name=l63 lab=ta}
C {lab_pin.sym} 1480 300 0 0 {name=l64 lab=nset}
C {lab_pin.sym} 1520 330 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 1520 300 0 0 {name=l66 lab=vss}
T {drains up: lowers the up current} 1460 345 0 0 0.2 0.2 {}
C {nfet.sym} 1760 300 0 0 {name=N15 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1780 270 0 0 {name=l67 lab=up}
C {lab_pin.sym} 1740 300 0 0 {name=l68 lab=pup1}
C {lab_pin.sym} 1780 330 0 0 {name=l69 lab=ta}
C {lab_pin.sym} 1780 300 0 0 {name=l70 lab=vss}
T {52.5%: one unit} 1720 345 0 0 0.2 0.2 {}
C {nfet.sym} 2020 300 0 0 {name=N16 model=nmos_lvt nfin=1}
C {lab_pin.sym} 2040 270 0 0 {name=l71 lab=up}
C {lab_pin.sym} 2000 300 0 0 {name=l72 lab=pup2}
C {lab_pin.sym} 2040 330 0 0 {name=l73 lab=ta}
C {lab_pin.sym} 2040 300 0 0 {name=l74 lab=vss}
C {nfet.sym} 200 500 0 0 {name=N17 model=nmos_rvt nfin=4}
C {lab_pin.sym} 220 470 0 0 {name=l75 lab=tb}
C {lab_pin.sym} 180 500 0 0 {name=l76 lab=nset}
C {lab_pin.sym} 220 530 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 220 500 0 0 {name=l78 lab=vss}
T {55%: two units} 160 545 0 0 0.2 0.2 {}
C {nfet.sym} 460 500 0 0 {name=N18 model=nmos_lvt nfin=1}
C {lab_pin.sym} 480 470 0 0 {name=l79 lab=up}
C {lab_pin.sym} 440 500 0 0 {name=l80 lab=pup2}
C {lab_pin.sym} 480 530 0 0 {name=l81 lab=tb}
C {lab_pin.sym} 480 500 0 0 {name=l82 lab=vss}
