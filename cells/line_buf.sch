v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 60 0 0 {name=p1 lab=in}
C {opin.sym} 0 90 0 0 {name=p2 lab=out}
C {iopin.sym} 0 120 0 0 {name=p3 lab=vdd}
C {iopin.sym} 0 150 0 0 {name=p4 lab=vss}
C {nfet.sym} 200 100 0 0 {name=Nin model=nmos_slvt nfin=1}
C {lab_pin.sym} 220 70 0 0 {name=l5 lab=mid}
C {lab_pin.sym} 180 100 0 0 {name=l6 lab=in}
C {lab_pin.sym} 220 130 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 220 100 0 0 {name=l8 lab=vss}
T {1 fin: every section input carries this gate, so it is kept small} 160 145 0 0 0.2 0.2 {}
C {pfet.sym} 460 100 0 0 {name=Nip model=pmos_slvt nfin=1}
C {lab_pin.sym} 480 70 0 0 {name=l9 lab=mid}
C {lab_pin.sym} 440 100 0 0 {name=l10 lab=in}
C {lab_pin.sym} 480 130 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 480 100 0 0 {name=l12 lab=vdd}
T {1 fin, pairs with Nin} 420 145 0 0 0.2 0.2 {}
C {nfet.sym} 720 100 0 0 {name=Non model=nmos_slvt nfin=4}
C {lab_pin.sym} 740 70 0 0 {name=l13 lab=out}
C {lab_pin.sym} 700 100 0 0 {name=l14 lab=mid}
C {lab_pin.sym} 740 130 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 740 100 0 0 {name=l16 lab=vss}
T {4 fins: drives a detector input or the control stage; a second stage keeps that load off in} 680 145 0 0 0.2 0.2 {}
C {pfet.sym} 980 100 0 0 {name=Nop model=pmos_slvt nfin=4}
C {lab_pin.sym} 1000 70 0 0 {name=l17 lab=out}
C {lab_pin.sym} 960 100 0 0 {name=l18 lab=mid}
C {lab_pin.sym} 1000 130 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1000 100 0 0 {name=l20 lab=vdd}
T {4 fins, pairs with Non} 940 145 0 0 0.2 0.2 {}
