v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 60 0 0 {name=p1 lab=stby}
C {opin.sym} 0 90 0 0 {name=p2 lab=pbias}
C {opin.sym} 0 120 0 0 {name=p3 lab=nbias}
C {opin.sym} 0 150 0 0 {name=p4 lab=stbyb}
C {iopin.sym} 0 180 0 0 {name=p5 lab=vdd}
C {iopin.sym} 0 210 0 0 {name=p6 lab=vss}
C {pfet.sym} 200 100 0 0 {name=N1 model=pmos_rvt nfin=1}
C {lab_pin.sym} 220 70 0 0 {name=l7 lab=stbyb}
C {lab_pin.sym} 180 100 0 0 {name=l8 lab=stby}
C {lab_pin.sym} 220 130 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 220 100 0 0 {name=l10 lab=vdd}
T {standby inverter} 160 145 0 0 0.2 0.2 {}
C {nfet.sym} 460 100 0 0 {name=N2 model=nmos_rvt nfin=1}
C {lab_pin.sym} 480 70 0 0 {name=l11 lab=stbyb}
C {lab_pin.sym} 440 100 0 0 {name=l12 lab=stby}
C {lab_pin.sym} 480 130 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 480 100 0 0 {name=l14 lab=vss}
C {pfet.sym} 720 100 0 0 {name=N3 model=pmos_rvt nfin=2}
C {lab_pin.sym} 740 70 0 0 {name=l15 lab=pbias}
C {lab_pin.sym} 700 100 0 0 {name=l16 lab=pbias}
C {lab_pin.sym} 740 130 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 740 100 0 0 {name=l18 lab=vdd}
T {reference diode, 10 uA at 0.45 V} 680 145 0 0 0.2 0.2 {}
C {res.sym} 980 100 0 0 {name=R1 value="\{25k*rfac\}" m=1}
C {lab_pin.sym} 980 70 0 0 {name=l19 lab=pbias}
C {lab_pin.sym} 980 130 0 0 {name=l20 lab=rb}
T {sets Iref = (vdd - Vsg)/R} 940 145 0 0 0.2 0.2 {}
C {nfet.sym} 1240 100 0 0 {name=N4 model=nmos_rvt nfin=4}
C {lab_pin.sym} 1260 70 0 0 {name=l21 lab=rb}
C {lab_pin.sym} 1220 100 0 0 {name=l22 lab=stbyb}
C {lab_pin.sym} 1260 130 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1260 100 0 0 {name=l24 lab=vss}
T {cuts Iref in standby} 1200 145 0 0 0.2 0.2 {}
C {pfet.sym} 1500 100 0 0 {name=N5 model=pmos_rvt nfin=2}
C {lab_pin.sym} 1520 70 0 0 {name=l25 lab=nbias}
C {lab_pin.sym} 1480 100 0 0 {name=l26 lab=pbias}
C {lab_pin.sym} 1520 130 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1520 100 0 0 {name=l28 lab=vdd}
T {1:1 to the NMOS line} 1460 145 0 0 0.2 0.2 {}
C {nfet.sym} 1760 100 0 0 {name=N6 model=nmos_rvt nfin=2}
C {lab_pin.sym} 1780 70 0 0 {name=l29 lab=nbias}
C {lab_pin.sym} 1740 100 0 0 {name=l30 lab=nbias}
C {lab_pin.sym} 1780 130 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1780 100 0 0 {name=l32 lab=vss}
T {NMOS line diode, 10 uA} 1720 145 0 0 0.2 0.2 {}
C {pfet.sym} 2020 100 0 0 {name=N7 model=pmos_rvt nfin=1}
C {lab_pin.sym} 2040 70 0 0 {name=l33 lab=pbias}
C {lab_pin.sym} 2000 100 0 0 {name=l34 lab=stbyb}
C {lab_pin.sym} 2040 130 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 2040 100 0 0 {name=l36 lab=vdd}
T {line pulled off in standby} 1980 145 0 0 0.2 0.2 {}
C {nfet.sym} 200 300 0 0 {name=N8 model=nmos_rvt nfin=1}
C {lab_pin.sym} 220 270 0 0 {name=l37 lab=nbias}
C {lab_pin.sym} 180 300 0 0 {name=l38 lab=stby}
C {lab_pin.sym} 220 330 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 220 300 0 0 {name=l40 lab=vss}
