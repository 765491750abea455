v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 60 0 0 {name=p1 lab=in}
C {ipin.sym} 0 90 0 0 {name=p2 lab=p}
C {ipin.sym} 0 120 0 0 {name=p3 lab=q}
C {iopin.sym} 0 150 0 0 {name=p4 lab=vdd}
C {iopin.sym} 0 180 0 0 {name=p5 lab=vss}
C {nfet.sym} 200 100 0 0 {name=Nen1 model=nmos_slvt nfin=27}
C {lab_pin.sym} 220 70 0 0 {name=l9 lab=e}
C {lab_pin.sym} 180 100 0 0 {name=l10 lab=in}
C {lab_pin.sym} 220 130 0 0 {name=l11 lab=e_1}
C {lab_pin.sym} 220 100 0 0 {name=l12 lab=vss}
T {9 x 3 fins: Nen1 of 9 entry gates in parallel} 160 145 0 0 0.2 0.2 {}
C {nfet.sym} 460 100 0 0 {name=Nen2 model=nmos_slvt nfin=27}
C {lab_pin.sym} 480 70 0 0 {name=l13 lab=e_1}
C {lab_pin.sym} 440 100 0 0 {name=l14 lab=p}
C {lab_pin.sym} 480 130 0 0 {name=l15 lab=e_2}
C {lab_pin.sym} 480 100 0 0 {name=l16 lab=vss}
T {9 x 3 fins: Nen2 of 9 gates} 420 145 0 0 0.2 0.2 {}
C {nfet.sym} 720 100 0 0 {name=Nen3 model=nmos_slvt nfin=27}
C {lab_pin.sym} 740 70 0 0 {name=l17 lab=e_2}
C {lab_pin.sym} 700 100 0 0 {name=l18 lab=q}
C {lab_pin.sym} 740 130 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 740 100 0 0 {name=l20 lab=vss}
T {9 x 3 fins: Nen3 of 9 gates} 680 145 0 0 0.2 0.2 {}
C {pfet.sym} 980 100 0 0 {name=Nep1 model=pmos_slvt nfin=27}
C {lab_pin.sym} 1000 70 0 0 {name=l21 lab=e}
C {lab_pin.sym} 960 100 0 0 {name=l22 lab=in}
C {lab_pin.sym} 1000 130 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1000 100 0 0 {name=l24 lab=vdd}
T {9 x 3 fins: Nep1 of 9 gates} 940 145 0 0 0.2 0.2 {}
C {pfet.sym} 1240 100 0 0 {name=Nep2 model=pmos_slvt nfin=9}
C {lab_pin.sym} 1260 70 0 0 {name=l25 lab=e}
C {lab_pin.sym} 1220 100 0 0 {name=l26 lab=p}
C {lab_pin.sym} 1260 130 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1260 100 0 0 {name=l28 lab=vdd}
T {9 x 1 fin: Nep2 of 9 gates} 1200 145 0 0 0.2 0.2 {}
C {pfet.sym} 1500 100 0 0 {name=Nep3 model=pmos_slvt nfin=9}
C {lab_pin.sym} 1520 70 0 0 {name=l29 lab=e}
C {lab_pin.sym} 1480 100 0 0 {name=l30 lab=q}
C {lab_pin.sym} 1520 130 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 1520 100 0 0 {name=l32 lab=vdd}
T {9 x 1 fin: Nep3 of 9 gates} 1460 145 0 0 0.2 0.2 {}
C {capa.sym} 200 300 0 0 {name=Ce value="\{8*cwire\}" m=1}
C {lab_pin.sym} 200 270 0 0 {name=l33 lab=e}
C {lab_pin.sym} 200 330 0 0 {name=l34 lab=vss}
C {capa.sym} 460 300 0 0 {name=Ce1 value="\{8*cwire\}" m=1}
C {lab_pin.sym} 460 270 0 0 {name=l35 lab=e_1}
C {lab_pin.sym} 460 330 0 0 {name=l36 lab=vss}
C {capa.sym} 720 300 0 0 {name=Ce2 value="\{8*cwire\}" m=1}
C {lab_pin.sym} 720 270 0 0 {name=l37 lab=e_2}
C {lab_pin.sym} 720 330 0 0 {name=l38 lab=vss}
T {wire load of the other 8 gates' e, e_1 and e_2; the build adds one cwire on each net} 160 350 0 0 0.2 0.2 {}
T {9 entry gates of line_entry that share in, p and q, merged into one. Parallel copies in the same state are one device at the summed fins. It stands for deselected taps where a section input is only a load.} 160 420 0 0 0.2 0.2 {}
