v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 60 0 0 {name=p6 lab=stby}
C {opin.sym} 0 90 0 0 {name=p7 lab=pbias}
C {opin.sym} 0 120 0 0 {name=p8 lab=nbias}
C {opin.sym} 0 150 0 0 {name=p9 lab=stbyb}
C {opin.sym} 0 180 0 0 {name=p10 lab=pbp}
C {opin.sym} 0 210 0 0 {name=p11 lab=nbp}
C {iopin.sym} 0 240 0 0 {name=p12 lab=vdd}
C {iopin.sym} 0 270 0 0 {name=p13 lab=vss}
C {pfet.sym} 200 100 0 0 {name=N1 model=pmos_rvt nfin=1}
C {lab_pin.sym} 220 70 0 0 {name=l1 lab=stbyb}
C {lab_pin.sym} 180 100 0 0 {name=l2 lab=stby}
C {lab_pin.sym} 220 130 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 220 100 0 0 {name=l4 lab=vdd}
T {standby inverter} 160 145 0 0 0.2 0.2 {}
C {nfet.sym} 460 100 0 0 {name=N2 model=nmos_rvt nfin=1}
C {lab_pin.sym} 480 70 0 0 {name=l5 lab=stbyb}
C {lab_pin.sym} 440 100 0 0 {name=l6 lab=stby}
C {lab_pin.sym} 480 130 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 480 100 0 0 {name=l8 lab=vss}
C {pfet.sym} 720 100 0 0 {name=N3 model=pmos_rvt nfin=8}
C {lab_pin.sym} 740 70 0 0 {name=l9 lab=pbias}
C {lab_pin.sym} 700 100 0 0 {name=l10 lab=pbias}
C {lab_pin.sym} 740 130 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 740 100 0 0 {name=l12 lab=vdd}
T {reference diode, 40 uA at 0.45 V. 8 fins halve the mismatch that every copy of pbias and nbias shares} 680 145 0 0 0.2 0.2 {}
C {res.sym} 980 100 0 0 {name=R1 value="\{6.25k*rfac\}" m=1}
C {lab_pin.sym} 980 70 0 0 {name=l13 lab=pbias}
C {lab_pin.sym} 980 130 0 0 {name=l14 lab=rb}
T {sets Iref = (vdd - Vsg)/R} 940 145 0 0 0.2 0.2 {}
C {nfet.sym} 1240 100 0 0 {name=N4 model=nmos_rvt nfin=16}
C {lab_pin.sym} 1260 70 0 0 {name=l15 lab=rb}
C {lab_pin.sym} 1220 100 0 0 {name=l16 lab=stbyb}
C {lab_pin.sym} 1260 130 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 1260 100 0 0 {name=l18 lab=vss}
T {cuts Iref in standby} 1200 145 0 0 0.2 0.2 {}
C {pfet.sym} 1500 100 0 0 {name=N5 model=pmos_rvt nfin=8}
C {lab_pin.sym} 1520 70 0 0 {name=l19 lab=nbias}
C {lab_pin.sym} 1480 100 0 0 {name=l20 lab=pbias}
C {lab_pin.sym} 1520 130 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 1520 100 0 0 {name=l22 lab=vdd}
T {1:1 to the NMOS line, 8 fins as the diodes} 1460 145 0 0 0.2 0.2 {}
C {nfet.sym} 1760 100 0 0 {name=N6 model=nmos_rvt nfin=8}
C {lab_pin.sym} 1780 70 0 0 {name=l23 lab=nbias}
C {lab_pin.sym} 1740 100 0 0 {name=l24 lab=nbias}
C {lab_pin.sym} 1780 130 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 1780 100 0 0 {name=l26 lab=vss}
T {NMOS line diode, 40 uA, 8 fins} 1720 145 0 0 0.2 0.2 {}
C {pfet.sym} 2020 100 0 0 {name=N7 model=pmos_rvt nfin=1}
C {lab_pin.sym} 2040 70 0 0 {name=l27 lab=pbias}
C {lab_pin.sym} 2000 100 0 0 {name=l28 lab=stbyb}
C {lab_pin.sym} 2040 130 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 2040 100 0 0 {name=l30 lab=vdd}
T {line pulled off in standby} 1980 145 0 0 0.2 0.2 {}
C {nfet.sym} 200 300 0 0 {name=N8 model=nmos_rvt nfin=1}
C {lab_pin.sym} 220 270 0 0 {name=l31 lab=nbias}
C {lab_pin.sym} 180 300 0 0 {name=l32 lab=stby}
C {lab_pin.sym} 220 330 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 220 300 0 0 {name=l34 lab=vss}
C {pfet.sym} 460 300 0 0 {name=N9 model=pmos_rvt nfin=4}
C {lab_pin.sym} 480 270 0 0 {name=l35 lab=nbp}
C {lab_pin.sym} 440 300 0 0 {name=l36 lab=pbias}
C {lab_pin.sym} 480 330 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 480 300 0 0 {name=l38 lab=vdd}
T {20 uA into the pump sink diode} 420 345 0 0 0.2 0.2 {}
C {nfet.sym} 720 300 0 0 {name=N10 model=nmos_rvt nfin=21}
C {lab_pin.sym} 740 270 0 0 {name=l39 lab=nbp}
C {lab_pin.sym} 700 300 0 0 {name=l40 lab=nbp}
C {lab_pin.sym} 740 330 0 0 {name=l41 lab=nd1}
C {lab_pin.sym} 740 300 0 0 {name=l42 lab=vss}
T {pump sink diode, half a sink, 8 x 21 fins at 20 uA} 680 345 0 0 0.2 0.2 {}
C {nfet.sym} 980 300 0 0 {name=N11 model=nmos_rvt nfin=21}
C {lab_pin.sym} 1000 270 0 0 {name=l43 lab=nd1}
C {lab_pin.sym} 960 300 0 0 {name=l44 lab=nbp}
C {lab_pin.sym} 1000 330 0 0 {name=l45 lab=nd2}
C {lab_pin.sym} 1000 300 0 0 {name=l46 lab=vss}
C {nfet.sym} 1240 300 0 0 {name=N12 model=nmos_rvt nfin=21}
C {lab_pin.sym} 1260 270 0 0 {name=l47 lab=nd2}
C {lab_pin.sym} 1220 300 0 0 {name=l48 lab=nbp}
C {lab_pin.sym} 1260 330 0 0 {name=l49 lab=nd3}
C {lab_pin.sym} 1260 300 0 0 {name=l50 lab=vss}
C {nfet.sym} 1500 300 0 0 {name=N13 model=nmos_rvt nfin=21}
C {lab_pin.sym} 1520 270 0 0 {name=l51 lab=nd3}
C {lab_pin.sym} 1480 300 0 0 {name=l52 lab=nbp}
C {lab_pin.sym} 1520 330 0 0 {name=l53 lab=nd4}
C {lab_pin.sym} 1520 300 0 0 {name=l54 lab=vss}
C {nfet.sym} 1760 300 0 0 {name=N14 model=nmos_rvt nfin=21}
C {lab_pin.sym} 1780 270 0 0 {name=l55 lab=nd4}
C {lab_pin.sym} 1740 300 0 0 {name=l56 lab=nbp}
C {lab_pin.sym} 1780 330 0 0 {name=l57 lab=nd5}
C {lab_pin.sym} 1780 300 0 0 {name=l58 lab=vss}
C {nfet.sym} 2020 300 0 0 {name=N15 model=nmos_rvt nfin=21}
C {lab_pin.sym} 2040 270 0 0 {name=l59 lab=nd5}
C {lab_pin.sym} 2000 300 0 0 {name=l60 lab=nbp}
C {lab_pin.sym} 2040 330 0 0 {name=l61 lab=nd6}
C {lab_pin.sym} 2040 300 0 0 {name=l62 lab=vss}
C {nfet.sym} 200 500 0 0 {name=N16 model=nmos_rvt nfin=21}
C {lab_pin.sym} 220 470 0 0 {name=l63 lab=nd6}
C {lab_pin.sym} 180 500 0 0 {name=l64 lab=nbp}
C {lab_pin.sym} 220 530 0 0 {name=l65 lab=nd7}
C {lab_pin.sym} 220 500 0 0 {name=l66 lab=vss}
C {nfet.sym} 460 500 0 0 {name=N17 model=nmos_rvt nfin=21}
C {lab_pin.sym} 480 470 0 0 {name=l67 lab=nd7}
C {lab_pin.sym} 440 500 0 0 {name=l68 lab=nbp}
C {lab_pin.sym} 480 530 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 480 500 0 0 {name=l70 lab=vss}
C {nfet.sym} 720 500 0 0 {name=N18 model=nmos_rvt nfin=4}
C {lab_pin.sym} 740 470 0 0 {name=l71 lab=pbp}
C {lab_pin.sym} 700 500 0 0 {name=l72 lab=nbias}
C {lab_pin.sym} 740 530 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 740 500 0 0 {name=l74 lab=vss}
T {20 uA out of the pump source diode} 680 545 0 0 0.2 0.2 {}
C {pfet.sym} 980 500 0 0 {name=N19 model=pmos_rvt nfin=20}
C {lab_pin.sym} 1000 470 0 0 {name=l75 lab=pd1}
C {lab_pin.sym} 960 500 0 0 {name=l76 lab=pbp}
C {lab_pin.sym} 1000 530 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 1000 500 0 0 {name=l78 lab=vdd}
T {pump source diode, 8 x 20 fins at 20 uA, one fin short of half a source to match the sinks} 940 545 0 0 0.2 0.2 {}
C {pfet.sym} 1240 500 0 0 {name=N20 model=pmos_rvt nfin=20}
C {lab_pin.sym} 1260 470 0 0 {name=l79 lab=pd2}
C {lab_pin.sym} 1220 500 0 0 {name=l80 lab=pbp}
C {lab_pin.sym} 1260 530 0 0 {name=l81 lab=pd1}
C {lab_pin.sym} 1260 500 0 0 {name=l82 lab=vdd}
C {pfet.sym} 1500 500 0 0 {name=N21 model=pmos_rvt nfin=20}
C {lab_pin.sym} 1520 470 0 0 {name=l83 lab=pd3}
C {lab_pin.sym} 1480 500 0 0 {name=l84 lab=pbp}
C {lab_pin.sym} 1520 530 0 0 {name=l85 lab=pd2}
C {lab_pin.sym} 1520 500 0 0 {name=l86 lab=vdd}
C {pfet.sym} 1760 500 0 0 {name=N22 model=pmos_rvt nfin=20}
C {lab_pin.sym} 1780 470 0 0 {name=l87 lab=pd4}
C {lab_pin.sym} 1740 500 0 0 {name=l88 lab=pbp}
C {lab_pin.sym} 1780 530 0 0 {name=l89 lab=pd3}
C {lab_pin.sym} 1780 500 0 0 {name=l90 lab=vdd}
C {pfet.sym} 2020 500 0 0 {name=N23 model=pmos_rvt nfin=20}
C {lab_pin.sym} 2040 470 0 0 {name=l91 lab=pd5}
C {lab_pin.sym} 2000 500 0 0 {name=l92 lab=pbp}
C {lab_pin.sym} 2040 530 0 0 {name=l93 lab=pd4}
C {lab_pin.sym} 2040 500 0 0 {name=l94 lab=vdd}
C {pfet.sym} 200 700 0 0 {name=N24 model=pmos_rvt nfin=20}
C {lab_pin.sym} 220 670 0 0 {name=l95 lab=pd6}
C {lab_pin.sym} 180 700 0 0 {name=l96 lab=pbp}
C {lab_pin.sym} 220 730 0 0 {name=l97 lab=pd5}
C {lab_pin.sym} 220 700 0 0 {name=l98 lab=vdd}
C {pfet.sym} 460 700 0 0 {name=N25 model=pmos_rvt nfin=20}
C {lab_pin.sym} 480 670 0 0 {name=l99 lab=pd7}
C {lab_pin.sym} 440 700 0 0 {name=l100 lab=pbp}
C {lab_pin.sym} 480 730 0 0 {name=l101 lab=pd6}
C {lab_pin.sym} 480 700 0 0 {name=l102 lab=vdd}
C {pfet.sym} 720 700 0 0 {name=N26 model=pmos_rvt nfin=20}
C {lab_pin.sym} 740 670 0 0 {name=l103 lab=pbp}
C {lab_pin.sym} 700 700 0 0 {name=l104 lab=pbp}
C {lab_pin.sym} 740 730 0 0 {name=l105 lab=pd7}
C {lab_pin.sym} 740 700 0 0 {name=l106 lab=vdd}
C {pfet.sym} 980 700 0 0 {name=N27 model=pmos_rvt nfin=1}
C {lab_pin.sym} 1000 670 0 0 {name=l107 lab=pbp}
C {lab_pin.sym} 960 700 0 0 {name=l108 lab=stbyb}
C {lab_pin.sym} 1000 730 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 1000 700 0 0 {name=l110 lab=vdd}
T {pump lines pulled off in standby} 940 745 0 0 0.2 0.2 {}
C {nfet.sym} 1240 700 0 0 {name=N28 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1260 670 0 0 {name=l111 lab=nbp}
C {lab_pin.sym} 1220 700 0 0 {name=l112 lab=stby}
C {lab_pin.sym} 1260 730 0 0 {name=l113 lab=vss}
C {lab_pin.sym} 1260 700 0 0 {name=l114 lab=vss}
