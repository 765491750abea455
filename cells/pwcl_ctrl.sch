v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 60 0 0 {name=p1 lab=in}
C {ipin.sym} 0 90 0 0 {name=p2 lab=vctl}
C {ipin.sym} 0 120 0 0 {name=p3 lab=pbias}
C {ipin.sym} 0 150 0 0 {name=p4 lab=nbias}
C {opin.sym} 0 180 0 0 {name=p5 lab=out}
C {iopin.sym} 0 210 0 0 {name=p6 lab=vdd}
C {iopin.sym} 0 240 0 0 {name=p7 lab=vss}
C {nfet.sym} 200 100 0 0 {name=N1 model=nmos_slvt nfin=4}
C {lab_pin.sym} 220 70 0 0 {name=l8 lab=vdd}
C {lab_pin.sym} 180 100 0 0 {name=l9 lab=vctl}
C {lab_pin.sym} 220 130 0 0 {name=l10 lab=vq}
C {lab_pin.sym} 220 100 0 0 {name=l11 lab=vss}
T {follower: start level vq = vctl - Vgs} 160 145 0 0 0.2 0.2 {}
C {nfet.sym} 460 100 0 0 {name=N2 model=nmos_rvt nfin=4}
C {lab_pin.sym} 480 70 0 0 {name=l12 lab=vq}
C {lab_pin.sym} 440 100 0 0 {name=l13 lab=nbias}
C {lab_pin.sym} 480 130 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 480 100 0 0 {name=l15 lab=vss}
T {20 uA, sinks the ramp charge} 420 145 0 0 0.2 0.2 {}
C {capa.sym} 720 100 0 0 {name=C1 value="\{200f*cfac\}" m=1}
C {lab_pin.sym} 720 70 0 0 {name=l16 lab=vq}
C {lab_pin.sym} 720 130 0 0 {name=l17 lab=vss}
T {holds vq against the ramp charge} 680 145 0 0 0.2 0.2 {}
C {nfet.sym} 980 100 0 0 {name=N3 model=nmos_lvt nfin=4}
C {lab_pin.sym} 1000 70 0 0 {name=l18 lab=ramp}
C {lab_pin.sym} 960 100 0 0 {name=l19 lab=in}
C {lab_pin.sym} 1000 130 0 0 {name=l20 lab=vq}
C {lab_pin.sym} 1000 100 0 0 {name=l21 lab=vss}
T {in high: ramp parked at vq} 940 145 0 0 0.2 0.2 {}
C {pfet.sym} 1240 100 0 0 {name=N4 model=pmos_rvt nfin=2}
C {lab_pin.sym} 1260 70 0 0 {name=l22 lab=ps}
C {lab_pin.sym} 1220 100 0 0 {name=l23 lab=pbias}
C {lab_pin.sym} 1260 130 0 0 {name=l24 lab=vdd}
C {lab_pin.sym} 1260 100 0 0 {name=l25 lab=vdd}
T {I0 = 10 uA: in low, linear rise from vq} 1200 145 0 0 0.2 0.2 {}
C {pfet.sym} 1500 100 0 0 {name=N5 model=pmos_lvt nfin=4}
C {lab_pin.sym} 1520 70 0 0 {name=l26 lab=ramp}
C {lab_pin.sym} 1480 100 0 0 {name=l27 lab=in}
C {lab_pin.sym} 1520 130 0 0 {name=l28 lab=ps}
C {lab_pin.sym} 1520 100 0 0 {name=l29 lab=vdd}
C {pfet.sym} 1760 100 0 0 {name=N6 model=pmos_lvt nfin=4}
C {lab_pin.sym} 1780 70 0 0 {name=l30 lab=ps}
C {lab_pin.sym} 1740 100 0 0 {name=l31 lab=late}
C {lab_pin.sym} 1780 130 0 0 {name=l32 lab=vdd}
C {lab_pin.sym} 1780 100 0 0 {name=l33 lab=vdd}
T {finishes the rise once late has switched} 1720 145 0 0 0.2 0.2 {}
C {capa.sym} 2020 100 0 0 {name=C2 value="\{5f*cfac\}" m=1}
C {lab_pin.sym} 2020 70 0 0 {name=l34 lab=ramp}
C {lab_pin.sym} 2020 130 0 0 {name=l35 lab=vss}
T {tf = C2 (Vth - vq) / I0, about 0.5 ns/V} 1980 145 0 0 0.2 0.2 {}
C {pfet.sym} 200 300 0 0 {name=N7 model=pmos_lvt nfin=1}
C {lab_pin.sym} 220 270 0 0 {name=l36 lab=inb}
C {lab_pin.sym} 180 300 0 0 {name=l37 lab=in}
C {lab_pin.sym} 220 330 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} 220 300 0 0 {name=l39 lab=vdd}
C {nfet.sym} 460 300 0 0 {name=N8 model=nmos_lvt nfin=1}
C {lab_pin.sym} 480 270 0 0 {name=l40 lab=inb}
C {lab_pin.sym} 440 300 0 0 {name=l41 lab=in}
C {lab_pin.sym} 480 330 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 480 300 0 0 {name=l43 lab=vss}
C {pfet.sym} 720 300 0 0 {name=N17 model=pmos_lvt nfin=2}
C {lab_pin.sym} 740 270 0 0 {name=l44 lab=late}
C {lab_pin.sym} 700 300 0 0 {name=l45 lab=ramp}
C {lab_pin.sym} 740 330 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 740 300 0 0 {name=l47 lab=vdd}
T {late = in or not ramp: rising edge from in alone} 680 345 0 0 0.2 0.2 {}
C {pfet.sym} 980 300 0 0 {name=N18 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1000 270 0 0 {name=l48 lab=late}
C {lab_pin.sym} 960 300 0 0 {name=l49 lab=inb}
C {lab_pin.sym} 1000 330 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} 1000 300 0 0 {name=l51 lab=vdd}
C {nfet.sym} 1240 300 0 0 {name=N19 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1260 270 0 0 {name=l52 lab=late}
C {lab_pin.sym} 1220 300 0 0 {name=l53 lab=ramp}
C {lab_pin.sym} 1260 330 0 0 {name=l54 lab=nand}
C {lab_pin.sym} 1260 300 0 0 {name=l55 lab=vss}
C {nfet.sym} 1500 300 0 0 {name=N20 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1520 270 0 0 {name=l56 lab=nand}
C {lab_pin.sym} 1480 300 0 0 {name=l57 lab=inb}
C {lab_pin.sym} 1520 330 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 1520 300 0 0 {name=l59 lab=vss}
C {nfet.sym} 1760 300 0 0 {name=N9 model=nmos_rvt nfin=4}
C {lab_pin.sym} 1780 270 0 0 {name=l60 lab=ns}
C {lab_pin.sym} 1740 300 0 0 {name=l61 lab=nbias}
C {lab_pin.sym} 1780 330 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 1780 300 0 0 {name=l63 lab=vss}
T {Ir = 20 uA: fixed delay of the rising edge} 1720 345 0 0 0.2 0.2 {}
C {nfet.sym} 2020 300 0 0 {name=N10 model=nmos_lvt nfin=4}
C {lab_pin.sym} 2040 270 0 0 {name=l64 lab=fix}
C {lab_pin.sym} 2000 300 0 0 {name=l65 lab=late}
C {lab_pin.sym} 2040 330 0 0 {name=l66 lab=ns}
C {lab_pin.sym} 2040 300 0 0 {name=l67 lab=vss}
C {nfet.sym} 200 500 0 0 {name=N11 model=nmos_lvt nfin=4}
C {lab_pin.sym} 220 470 0 0 {name=l68 lab=ns}
C {lab_pin.sym} 180 500 0 0 {name=l69 lab=sharp}
C {lab_pin.sym} 220 530 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 220 500 0 0 {name=l71 lab=vss}
T {finishes the fall once sharp has switched} 160 545 0 0 0.2 0.2 {}
C {pfet.sym} 460 500 0 0 {name=N12 model=pmos_lvt nfin=4}
C {lab_pin.sym} 480 470 0 0 {name=l72 lab=fix}
C {lab_pin.sym} 440 500 0 0 {name=l73 lab=late}
C {lab_pin.sym} 480 530 0 0 {name=l74 lab=vdd}
C {lab_pin.sym} 480 500 0 0 {name=l75 lab=vdd}
C {capa.sym} 720 500 0 0 {name=C3 value="\{6f*cfac\}" m=1}
C {lab_pin.sym} 720 470 0 0 {name=l76 lab=fix}
C {lab_pin.sym} 720 530 0 0 {name=l77 lab=vss}
T {dr = C3 (vdd - Vth) / Ir, about 100 ps} 680 545 0 0 0.2 0.2 {}
C {pfet.sym} 980 500 0 0 {name=N13 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1000 470 0 0 {name=l78 lab=sharp}
C {lab_pin.sym} 960 500 0 0 {name=l79 lab=fix}
C {lab_pin.sym} 1000 530 0 0 {name=l80 lab=vdd}
C {lab_pin.sym} 1000 500 0 0 {name=l81 lab=vdd}
T {restore} 940 545 0 0 0.2 0.2 {}
C {nfet.sym} 1240 500 0 0 {name=N14 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1260 470 0 0 {name=l82 lab=sharp}
C {lab_pin.sym} 1220 500 0 0 {name=l83 lab=fix}
C {lab_pin.sym} 1260 530 0 0 {name=l84 lab=vss}
C {lab_pin.sym} 1260 500 0 0 {name=l85 lab=vss}
C {pfet.sym} 1500 500 0 0 {name=N15 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1520 470 0 0 {name=l86 lab=out}
C {lab_pin.sym} 1480 500 0 0 {name=l87 lab=sharp}
C {lab_pin.sym} 1520 530 0 0 {name=l88 lab=vdd}
C {lab_pin.sym} 1520 500 0 0 {name=l89 lab=vdd}
C {nfet.sym} 1760 500 0 0 {name=N16 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1780 470 0 0 {name=l90 lab=out}
C {lab_pin.sym} 1740 500 0 0 {name=l91 lab=sharp}
C {lab_pin.sym} 1780 530 0 0 {name=l92 lab=vss}
C {lab_pin.sym} 1780 500 0 0 {name=l93 lab=vss}
