v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 60 0 0 {name=p1 lab=edge}
C {ipin.sym} 0 90 0 0 {name=p2 lab=stby}
C {opin.sym} 0 120 0 0 {name=p3 lab=strobe}
C {opin.sym} 0 150 0 0 {name=p4 lab=strobeb}
C {iopin.sym} 0 180 0 0 {name=p5 lab=vdd}
C {iopin.sym} 0 210 0 0 {name=p6 lab=vss}
C {pfet.sym} 200 100 0 0 {name=N1 model=pmos_lvt nfin=8}
C {lab_pin.sym} 220 70 0 0 {name=l7 lab=m1}
C {lab_pin.sym} 180 100 0 0 {name=l8 lab=stby}
C {lab_pin.sym} 220 130 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 220 100 0 0 {name=l10 lab=vdd}
T {NOR holds strobe low in standby} 160 145 0 0 0.2 0.2 {}
C {pfet.sym} 460 100 0 0 {name=N2 model=pmos_lvt nfin=8}
C {lab_pin.sym} 480 70 0 0 {name=l11 lab=y}
C {lab_pin.sym} 440 100 0 0 {name=l12 lab=edge}
C {lab_pin.sym} 480 130 0 0 {name=l13 lab=m1}
C {lab_pin.sym} 480 100 0 0 {name=l14 lab=vdd}
C {nfet.sym} 720 100 0 0 {name=N3 model=nmos_lvt nfin=3}
C {lab_pin.sym} 740 70 0 0 {name=l15 lab=y}
C {lab_pin.sym} 700 100 0 0 {name=l16 lab=edge}
C {lab_pin.sym} 740 130 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 740 100 0 0 {name=l18 lab=vss}
C {nfet.sym} 980 100 0 0 {name=N4 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1000 70 0 0 {name=l19 lab=y}
C {lab_pin.sym} 960 100 0 0 {name=l20 lab=stby}
C {lab_pin.sym} 1000 130 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 1000 100 0 0 {name=l22 lab=vss}
C {pfet.sym} 1240 100 0 0 {name=N5 model=pmos_lvt nfin=8}
C {lab_pin.sym} 1260 70 0 0 {name=l23 lab=strobeb}
C {lab_pin.sym} 1220 100 0 0 {name=l24 lab=y}
C {lab_pin.sym} 1260 130 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 1260 100 0 0 {name=l26 lab=vdd}
T {8/6 fins drive the 52-fin output stage} 1200 145 0 0 0.2 0.2 {}
C {nfet.sym} 1500 100 0 0 {name=N6 model=nmos_lvt nfin=6}
C {lab_pin.sym} 1520 70 0 0 {name=l27 lab=strobeb}
C {lab_pin.sym} 1480 100 0 0 {name=l28 lab=y}
C {lab_pin.sym} 1520 130 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 1520 100 0 0 {name=l30 lab=vss}
C {pfet.sym} 1760 100 0 0 {name=N7 model=pmos_lvt nfin=28}
C {lab_pin.sym} 1780 70 0 0 {name=l31 lab=strobe}
C {lab_pin.sym} 1740 100 0 0 {name=l32 lab=strobeb}
C {lab_pin.sym} 1780 130 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 1780 100 0 0 {name=l34 lab=vdd}
T {20 fF load; 28/24 fins keep the shared driver delay near 20 ps} 1720 145 0 0 0.2 0.2 {}
C {nfet.sym} 2020 100 0 0 {name=N8 model=nmos_lvt nfin=24}
C {lab_pin.sym} 2040 70 0 0 {name=l35 lab=strobe}
C {lab_pin.sym} 2000 100 0 0 {name=l36 lab=strobeb}
C {lab_pin.sym} 2040 130 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 2040 100 0 0 {name=l38 lab=vss}
