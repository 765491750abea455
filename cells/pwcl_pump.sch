v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 60 0 0 {name=p1 lab=sw}
C {ipin.sym} 0 90 0 0 {name=p2 lab=pb}
C {ipin.sym} 0 120 0 0 {name=p3 lab=nb}
C {ipin.sym} 0 150 0 0 {name=p4 lab=pbx}
C {ipin.sym} 0 180 0 0 {name=p5 lab=nbx}
C {opin.sym} 0 210 0 0 {name=p6 lab=out}
C {opin.sym} 0 240 0 0 {name=p7 lab=up}
C {opin.sym} 0 270 0 0 {name=p8 lab=dn}
C {iopin.sym} 0 300 0 0 {name=p9 lab=vdd}
C {iopin.sym} 0 330 0 0 {name=p10 lab=vss}
C {pfet.sym} 200 100 0 0 {name=N1 model=pmos_rvt nfin=4}
C {lab_pin.sym} 220 70 0 0 {name=l11 lab=upm}
C {lab_pin.sym} 180 100 0 0 {name=l12 lab=pb}
C {lab_pin.sym} 220 130 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 220 100 0 0 {name=l14 lab=vdd}
T {source, two in series for output resistance} 160 145 0 0 0.2 0.2 {}
C {pfet.sym} 460 100 0 0 {name=N7 model=pmos_rvt nfin=4}
C {lab_pin.sym} 480 70 0 0 {name=l15 lab=up}
C {lab_pin.sym} 440 100 0 0 {name=l16 lab=pb}
C {lab_pin.sym} 480 130 0 0 {name=l17 lab=upm}
C {lab_pin.sym} 480 100 0 0 {name=l18 lab=vdd}
C {pfet.sym} 720 100 0 0 {name=N2 model=pmos_lvt nfin=8}
C {lab_pin.sym} 740 70 0 0 {name=l19 lab=up}
C {lab_pin.sym} 700 100 0 0 {name=l20 lab=pbx}
C {lab_pin.sym} 740 130 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 740 100 0 0 {name=l22 lab=vdd}
T {switched branch, 1:1 to the branch line} 680 145 0 0 0.2 0.2 {}
C {pfet.sym} 980 100 0 0 {name=N3 model=pmos_lvt nfin=4}
C {lab_pin.sym} 1000 70 0 0 {name=l23 lab=out}
C {lab_pin.sym} 960 100 0 0 {name=l24 lab=sw}
C {lab_pin.sym} 1000 130 0 0 {name=l25 lab=up}
C {lab_pin.sym} 1000 100 0 0 {name=l26 lab=vdd}
T {switch} 940 145 0 0 0.2 0.2 {}
C {nfet.sym} 1240 100 0 0 {name=N4 model=nmos_lvt nfin=4}
C {lab_pin.sym} 1260 70 0 0 {name=l27 lab=out}
C {lab_pin.sym} 1220 100 0 0 {name=l28 lab=sw}
C {lab_pin.sym} 1260 130 0 0 {name=l29 lab=dn}
C {lab_pin.sym} 1260 100 0 0 {name=l30 lab=vss}
T {switch} 1200 145 0 0 0.2 0.2 {}
C {nfet.sym} 1500 100 0 0 {name=N5 model=nmos_rvt nfin=4}
C {lab_pin.sym} 1520 70 0 0 {name=l31 lab=dnm}
C {lab_pin.sym} 1480 100 0 0 {name=l32 lab=nb}
C {lab_pin.sym} 1520 130 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 1520 100 0 0 {name=l34 lab=vss}
T {sink, two in series} 1460 145 0 0 0.2 0.2 {}
C {nfet.sym} 1760 100 0 0 {name=N8 model=nmos_rvt nfin=4}
C {lab_pin.sym} 1780 70 0 0 {name=l35 lab=dn}
C {lab_pin.sym} 1740 100 0 0 {name=l36 lab=nb}
C {lab_pin.sym} 1780 130 0 0 {name=l37 lab=dnm}
C {lab_pin.sym} 1780 100 0 0 {name=l38 lab=vss}
C {nfet.sym} 2020 100 0 0 {name=N6 model=nmos_lvt nfin=8}
C {lab_pin.sym} 2040 70 0 0 {name=l39 lab=dn}
C {lab_pin.sym} 2000 100 0 0 {name=l40 lab=nbx}
C {lab_pin.sym} 2040 130 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 2040 100 0 0 {name=l42 lab=vss}
T {switched branch} 1980 145 0 0 0.2 0.2 {}
