v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 60 0 0 {name=p1 lab=in}
C {iopin.sym} 0 90 0 0 {name=p2 lab=vdd}
C {iopin.sym} 0 120 0 0 {name=p3 lab=vss}
C {nfet.sym} 200 100 0 0 {name=Nn1 model=nmos_slvt nfin=48}
C {lab_pin.sym} 220 70 0 0 {name=l4 lab=e}
C {lab_pin.sym} 180 100 0 0 {name=l5 lab=in}
C {lab_pin.sym} 220 130 0 0 {name=l6 lab=e_1}
C {lab_pin.sym} 220 100 0 0 {name=l7 lab=vss}
T {sixteen deselected entry gates lumped (fins x16), selects tied low as in a section} 160 145 0 0 0.2 0.2 {}
C {nfet.sym} 460 100 0 0 {name=Nn2 model=nmos_slvt nfin=48}
C {lab_pin.sym} 480 70 0 0 {name=l8 lab=e_1}
C {lab_pin.sym} 440 100 0 0 {name=l9 lab=vss}
C {lab_pin.sym} 480 130 0 0 {name=l10 lab=e_2}
C {lab_pin.sym} 480 100 0 0 {name=l11 lab=vss}
C {nfet.sym} 720 100 0 0 {name=Nn3 model=nmos_slvt nfin=48}
C {lab_pin.sym} 740 70 0 0 {name=l12 lab=e_2}
C {lab_pin.sym} 700 100 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 740 130 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 740 100 0 0 {name=l15 lab=vss}
C {pfet.sym} 980 100 0 0 {name=Np1 model=pmos_slvt nfin=48}
C {lab_pin.sym} 1000 70 0 0 {name=l16 lab=e}
C {lab_pin.sym} 960 100 0 0 {name=l17 lab=in}
C {lab_pin.sym} 1000 130 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 1000 100 0 0 {name=l19 lab=vdd}
C {pfet.sym} 1240 100 0 0 {name=Np2 model=pmos_slvt nfin=16}
C {lab_pin.sym} 1260 70 0 0 {name=l20 lab=e}
C {lab_pin.sym} 1220 100 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 1260 130 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 1260 100 0 0 {name=l23 lab=vdd}
C {pfet.sym} 1500 100 0 0 {name=Np3 model=pmos_slvt nfin=16}
C {lab_pin.sym} 1520 70 0 0 {name=l24 lab=e}
C {lab_pin.sym} 1480 100 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 1520 130 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 1520 100 0 0 {name=l27 lab=vdd}
