v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 60 0 0 {name=p1 lab=in}
C {ipin.sym} 0 90 0 0 {name=p2 lab=p}
C {ipin.sym} 0 120 0 0 {name=p3 lab=q}
C {ipin.sym} 0 150 0 0 {name=p4 lab=xin}
C {opin.sym} 0 180 0 0 {name=p5 lab=a}
C {opin.sym} 0 210 0 0 {name=p6 lab=xout}
C {iopin.sym} 0 240 0 0 {name=p7 lab=vdd}
C {iopin.sym} 0 270 0 0 {name=p8 lab=vss}
C {nfet.sym} 200 100 0 0 {name=Nen1 model=nmos_slvt nfin=3}
C {lab_pin.sym} 220 70 0 0 {name=l9 lab=e}
C {lab_pin.sym} 180 100 0 0 {name=l10 lab=in}
C {lab_pin.sym} 220 130 0 0 {name=l11 lab=e_1}
C {lab_pin.sym} 220 100 0 0 {name=l12 lab=vss}
T {entry gate: 3 fins, SLVT, in at the top of the stack for the insertion path} 160 145 0 0 0.2 0.2 {}
C {nfet.sym} 460 100 0 0 {name=Nen2 model=nmos_slvt nfin=3}
C {lab_pin.sym} 480 70 0 0 {name=l13 lab=e_1}
C {lab_pin.sym} 440 100 0 0 {name=l14 lab=p}
C {lab_pin.sym} 480 130 0 0 {name=l15 lab=e_2}
C {lab_pin.sym} 480 100 0 0 {name=l16 lab=vss}
T {select p, 3 fins: same stack as Nen1} 420 145 0 0 0.2 0.2 {}
C {nfet.sym} 720 100 0 0 {name=Nen3 model=nmos_slvt nfin=3}
C {lab_pin.sym} 740 70 0 0 {name=l17 lab=e_2}
C {lab_pin.sym} 700 100 0 0 {name=l18 lab=q}
C {lab_pin.sym} 740 130 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 740 100 0 0 {name=l20 lab=vss}
T {select q, 3 fins: same stack as Nen1} 680 145 0 0 0.2 0.2 {}
C {pfet.sym} 980 100 0 0 {name=Nep1 model=pmos_slvt nfin=3}
C {lab_pin.sym} 1000 70 0 0 {name=l21 lab=e}
C {lab_pin.sym} 960 100 0 0 {name=l22 lab=in}
C {lab_pin.sym} 1000 130 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1000 100 0 0 {name=l24 lab=vdd}
T {3 fins SLVT: in pulls e up on the insertion path} 940 145 0 0 0.2 0.2 {}
C {pfet.sym} 1240 100 0 0 {name=Nep2 model=pmos_slvt nfin=1}
C {lab_pin.sym} 1260 70 0 0 {name=l25 lab=e}
C {lab_pin.sym} 1220 100 0 0 {name=l26 lab=p}
C {lab_pin.sym} 1260 130 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1260 100 0 0 {name=l28 lab=vdd}
T {1 fin: static select, not on the timing path} 1200 145 0 0 0.2 0.2 {}
C {pfet.sym} 1500 100 0 0 {name=Nep3 model=pmos_slvt nfin=1}
C {lab_pin.sym} 1520 70 0 0 {name=l29 lab=e}
C {lab_pin.sym} 1480 100 0 0 {name=l30 lab=q}
C {lab_pin.sym} 1520 130 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 1520 100 0 0 {name=l32 lab=vdd}
T {1 fin: static select, not on the timing path} 1460 145 0 0 0.2 0.2 {}
C {nfet.sym} 1760 100 0 0 {name=NNan1 model=nmos_slvt nfin=3}
C {lab_pin.sym} 1780 70 0 0 {name=l33 lab=a}
C {lab_pin.sym} 1740 100 0 0 {name=l34 lab=xin}
C {lab_pin.sym} 1780 130 0 0 {name=l35 lab=Na_m}
C {lab_pin.sym} 1780 100 0 0 {name=l36 lab=vss}
T {A gate, chain input, 3 fins SLVT: mismatch budget} 1720 145 0 0 0.2 0.2 {}
C {nfet.sym} 2020 100 0 0 {name=NNan2 model=nmos_slvt nfin=3}
C {lab_pin.sym} 2040 70 0 0 {name=l37 lab=Na_m}
C {lab_pin.sym} 2000 100 0 0 {name=l38 lab=e}
C {lab_pin.sym} 2040 130 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 2040 100 0 0 {name=l40 lab=vss}
T {A gate, entry input, 3 fins SLVT: insertion path} 1980 145 0 0 0.2 0.2 {}
C {pfet.sym} 200 300 0 0 {name=NNap1 model=pmos_slvt nfin=3}
C {lab_pin.sym} 220 270 0 0 {name=l41 lab=a}
C {lab_pin.sym} 180 300 0 0 {name=l42 lab=xin}
C {lab_pin.sym} 220 330 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 220 300 0 0 {name=l44 lab=vdd}
T {3 fins, pairs with NNan1} 160 345 0 0 0.2 0.2 {}
C {pfet.sym} 460 300 0 0 {name=NNap2 model=pmos_slvt nfin=3}
C {lab_pin.sym} 480 270 0 0 {name=l45 lab=a}
C {lab_pin.sym} 440 300 0 0 {name=l46 lab=e}
C {lab_pin.sym} 480 330 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 480 300 0 0 {name=l48 lab=vdd}
T {3 fins, pairs with NNan2} 420 345 0 0 0.2 0.2 {}
C {nfet.sym} 720 300 0 0 {name=NNbn model=nmos_rvt nfin=3}
C {lab_pin.sym} 740 270 0 0 {name=l49 lab=xout}
C {lab_pin.sym} 700 300 0 0 {name=l50 lab=a}
C {lab_pin.sym} 740 330 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 740 300 0 0 {name=l52 lab=vss}
T {B inverter 3 fins RVT: slower, so the long end reaches 2.4 GHz at FF} 680 345 0 0 0.2 0.2 {}
C {pfet.sym} 980 300 0 0 {name=NNbp model=pmos_rvt nfin=3}
C {lab_pin.sym} 1000 270 0 0 {name=l53 lab=xout}
C {lab_pin.sym} 960 300 0 0 {name=l54 lab=a}
C {lab_pin.sym} 1000 330 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 1000 300 0 0 {name=l56 lab=vdd}
T {3 fins RVT, pairs with NNbn} 940 345 0 0 0.2 0.2 {}
C {nfet.sym} 1240 300 0 0 {name=NNxn model=nmos_rvt nfin=2}
C {lab_pin.sym} 1260 270 0 0 {name=l57 lab=spare}
C {lab_pin.sym} 1220 300 0 0 {name=l58 lab=a}
C {lab_pin.sym} 1260 330 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1260 300 0 0 {name=l60 lab=vss}
T {load inverter 2 fins on A: sets the pair delay against the interpolator span} 1200 345 0 0 0.2 0.2 {}
C {pfet.sym} 1500 300 0 0 {name=NNxp model=pmos_rvt nfin=2}
C {lab_pin.sym} 1520 270 0 0 {name=l61 lab=spare}
C {lab_pin.sym} 1480 300 0 0 {name=l62 lab=a}
C {lab_pin.sym} 1520 330 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 1520 300 0 0 {name=l64 lab=vdd}
T {2 fins, pairs with NNxn} 1460 345 0 0 0.2 0.2 {}
