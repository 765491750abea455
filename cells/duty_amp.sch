v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 60 0 0 {name=p6 lab=vc}
C {ipin.sym} 0 90 0 0 {name=p7 lab=vr}
C {ipin.sym} 0 120 0 0 {name=p8 lab=nbias}
C {opin.sym} 0 150 0 0 {name=p9 lab=vctl}
C {iopin.sym} 0 180 0 0 {name=p10 lab=vdd}
C {iopin.sym} 0 210 0 0 {name=p11 lab=vss}
T {FIRST STAGE} 160 20 0 0 0.3 0.3 {}
C {nfet.sym} 200 100 0 0 {name=N1 model=nmos_slvt nfin=512}
C {lab_pin.sym} 220 70 0 0 {name=l1 lab=a}
C {lab_pin.sym} 180 100 0 0 {name=l2 lab=vr}
C {lab_pin.sym} 220 130 0 0 {name=l3 lab=tail}
C {lab_pin.sym} 220 100 0 0 {name=l4 lab=vss}
T {input pair, 512 fins; vr on the diode side, because the second stage inverts} 160 145 0 0 0.2 0.2 {}
C {nfet.sym} 460 100 0 0 {name=N2 model=nmos_slvt nfin=512}
C {lab_pin.sym} 480 70 0 0 {name=l5 lab=o1}
C {lab_pin.sym} 440 100 0 0 {name=l6 lab=vc}
C {lab_pin.sym} 480 130 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 480 100 0 0 {name=l8 lab=vss}
C {pfet.sym} 720 100 0 0 {name=N3 model=pmos_rvt nfin=256}
C {lab_pin.sym} 740 70 0 0 {name=l9 lab=a}
C {lab_pin.sym} 700 100 0 0 {name=l10 lab=a}
C {lab_pin.sym} 740 130 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 740 100 0 0 {name=l12 lab=vdd}
T {mirror load. The amplifier is eight times the first cut's in every width and current, which halves its offset to 2.3 mV sigma at tt with the same voltages} 680 145 0 0 0.2 0.2 {}
C {pfet.sym} 980 100 0 0 {name=N4 model=pmos_rvt nfin=256}
C {lab_pin.sym} 1000 70 0 0 {name=l13 lab=o1}
C {lab_pin.sym} 960 100 0 0 {name=l14 lab=a}
C {lab_pin.sym} 1000 130 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 1000 100 0 0 {name=l16 lab=vdd}
C {nfet.sym} 1240 100 0 0 {name=N5 model=nmos_rvt nfin=16}
C {lab_pin.sym} 1260 70 0 0 {name=l19 lab=tail}
C {lab_pin.sym} 1220 100 0 0 {name=l20 lab=nbias}
C {lab_pin.sym} 1260 130 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 1260 100 0 0 {name=l22 lab=vss}
T {tail 80 uA} 1200 145 0 0 0.2 0.2 {}
T {SECOND STAGE} 160 220 0 0 0.3 0.3 {}
C {pfet.sym} 200 300 0 0 {name=N6 model=pmos_rvt nfin=96}
C {lab_pin.sym} 220 270 0 0 {name=l23 lab=vctl}
C {lab_pin.sym} 180 300 0 0 {name=l24 lab=o1}
C {lab_pin.sym} 220 330 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 220 300 0 0 {name=l26 lab=vdd}
T {common source: 96 fins put the balanced output near 0.31 V} 160 345 0 0 0.2 0.2 {}
C {nfet.sym} 460 300 0 0 {name=N7 model=nmos_rvt nfin=32}
C {lab_pin.sym} 480 270 0 0 {name=l27 lab=vctl}
C {lab_pin.sym} 440 300 0 0 {name=l28 lab=nbias}
C {lab_pin.sym} 480 330 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 480 300 0 0 {name=l30 lab=vss}
T {load 160 uA} 420 345 0 0 0.2 0.2 {}
C {res.sym} 720 300 0 0 {name=R1 value="\{7.8k*rfac\}" m=1}
C {lab_pin.sym} 720 270 0 0 {name=l31 lab=vctl}
C {lab_pin.sym} 720 330 0 0 {name=l32 lab=o1}
T {shunt feedback: A0 = Gm1 Rf, 8.7 at tt} 680 345 0 0 0.2 0.2 {}
C {capa.sym} 980 300 0 0 {name=C1 value="\{141f*cfac\}" m=1}
C {lab_pin.sym} 980 270 0 0 {name=l33 lab=vctl}
C {lab_pin.sym} 980 330 0 0 {name=l34 lab=o1}
T {pole 1/(Rf Cf) near 145 MHz at tt; with twice this Cf the loop rang at ss at the end of the lock case} 940 345 0 0 0.2 0.2 {}
