v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 60 0 0 {name=p1 lab=vc}
C {ipin.sym} 0 90 0 0 {name=p2 lab=vr}
C {ipin.sym} 0 120 0 0 {name=p3 lab=nbias}
C {ipin.sym} 0 150 0 0 {name=p4 lab=stby}
C {ipin.sym} 0 180 0 0 {name=p5 lab=stbyb}
C {iopin.sym} 0 210 0 0 {name=p6 lab=vdd}
C {iopin.sym} 0 240 0 0 {name=p7 lab=vss}
C {nfet.sym} 200 100 0 0 {name=N1 model=nmos_slvt nfin=1}
C {lab_pin.sym} 220 70 0 0 {name=l8 lab=vdd}
C {lab_pin.sym} 180 100 0 0 {name=l9 lab=vc}
C {lab_pin.sym} 220 130 0 0 {name=l10 lab=tail}
C {lab_pin.sym} 220 100 0 0 {name=l11 lab=vss}
T {senses (vc + vr)/2} 160 145 0 0 0.2 0.2 {}
C {nfet.sym} 460 100 0 0 {name=N2 model=nmos_slvt nfin=1}
C {lab_pin.sym} 480 70 0 0 {name=l12 lab=vdd}
C {lab_pin.sym} 440 100 0 0 {name=l13 lab=vr}
C {lab_pin.sym} 480 130 0 0 {name=l14 lab=tail}
C {lab_pin.sym} 480 100 0 0 {name=l15 lab=vss}
C {nfet.sym} 720 100 0 0 {name=N3 model=nmos_slvt nfin=1}
C {lab_pin.sym} 740 70 0 0 {name=l16 lab=cmp}
C {lab_pin.sym} 700 100 0 0 {name=l17 lab=vmid}
C {lab_pin.sym} 740 130 0 0 {name=l18 lab=tail}
C {lab_pin.sym} 740 100 0 0 {name=l19 lab=vss}
T {reference side} 680 145 0 0 0.2 0.2 {}
C {nfet.sym} 980 100 0 0 {name=N4 model=nmos_slvt nfin=1}
C {lab_pin.sym} 1000 70 0 0 {name=l20 lab=cmp}
C {lab_pin.sym} 960 100 0 0 {name=l21 lab=vmid}
C {lab_pin.sym} 1000 130 0 0 {name=l22 lab=tail}
C {lab_pin.sym} 1000 100 0 0 {name=l23 lab=vss}
C {nfet.sym} 1240 100 0 0 {name=N5 model=nmos_rvt nfin=2}
C {lab_pin.sym} 1260 70 0 0 {name=l24 lab=tail}
C {lab_pin.sym} 1220 100 0 0 {name=l25 lab=nbias}
C {lab_pin.sym} 1260 130 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 1260 100 0 0 {name=l27 lab=vss}
T {tail 10 uA} 1200 145 0 0 0.2 0.2 {}
C {pfet.sym} 1500 100 0 0 {name=N6 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1520 70 0 0 {name=l28 lab=cmp}
C {lab_pin.sym} 1480 100 0 0 {name=l29 lab=cmp}
C {lab_pin.sym} 1520 130 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 1520 100 0 0 {name=l31 lab=vdd}
T {diode, 5 uA at balance} 1460 145 0 0 0.2 0.2 {}
C {pfet.sym} 1760 100 0 0 {name=N7 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1780 70 0 0 {name=l32 lab=cpa}
C {lab_pin.sym} 1740 100 0 0 {name=l33 lab=cmp}
C {lab_pin.sym} 1780 130 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 1780 100 0 0 {name=l35 lab=vdd}
T {correction, equal into vc and vr, stacked for output resistance} 1720 145 0 0 0.2 0.2 {}
C {pfet.sym} 2020 100 0 0 {name=N13 model=pmos_lvt nfin=1}
C {lab_pin.sym} 2040 70 0 0 {name=l36 lab=vc}
C {lab_pin.sym} 2000 100 0 0 {name=l37 lab=cmp}
C {lab_pin.sym} 2040 130 0 0 {name=l38 lab=cpa}
C {lab_pin.sym} 2040 100 0 0 {name=l39 lab=vdd}
C {pfet.sym} 200 300 0 0 {name=N8 model=pmos_lvt nfin=1}
C {lab_pin.sym} 220 270 0 0 {name=l40 lab=cpb}
C {lab_pin.sym} 180 300 0 0 {name=l41 lab=cmp}
C {lab_pin.sym} 220 330 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 220 300 0 0 {name=l43 lab=vdd}
C {pfet.sym} 460 300 0 0 {name=N14 model=pmos_lvt nfin=1}
C {lab_pin.sym} 480 270 0 0 {name=l44 lab=vr}
C {lab_pin.sym} 440 300 0 0 {name=l45 lab=cmp}
C {lab_pin.sym} 480 330 0 0 {name=l46 lab=cpb}
C {lab_pin.sym} 480 300 0 0 {name=l47 lab=vdd}
C {nfet.sym} 720 300 0 0 {name=N9 model=nmos_rvt nfin=1}
C {lab_pin.sym} 740 270 0 0 {name=l48 lab=cna}
C {lab_pin.sym} 700 300 0 0 {name=l49 lab=nbias}
C {lab_pin.sym} 740 330 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 740 300 0 0 {name=l51 lab=vss}
T {fixed sink against the correction} 680 345 0 0 0.2 0.2 {}
C {nfet.sym} 980 300 0 0 {name=N15 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1000 270 0 0 {name=l52 lab=cnb}
C {lab_pin.sym} 960 300 0 0 {name=l53 lab=nbias}
C {lab_pin.sym} 1000 330 0 0 {name=l54 lab=cna}
C {lab_pin.sym} 1000 300 0 0 {name=l55 lab=vss}
C {nfet.sym} 1240 300 0 0 {name=N16 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1260 270 0 0 {name=l56 lab=vc}
C {lab_pin.sym} 1220 300 0 0 {name=l57 lab=nbias}
C {lab_pin.sym} 1260 330 0 0 {name=l58 lab=cnb}
C {lab_pin.sym} 1260 300 0 0 {name=l59 lab=vss}
C {nfet.sym} 1500 300 0 0 {name=N10 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1520 270 0 0 {name=l60 lab=cnc}
C {lab_pin.sym} 1480 300 0 0 {name=l61 lab=nbias}
C {lab_pin.sym} 1520 330 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 1520 300 0 0 {name=l63 lab=vss}
C {nfet.sym} 1760 300 0 0 {name=N17 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1780 270 0 0 {name=l64 lab=cnd}
C {lab_pin.sym} 1740 300 0 0 {name=l65 lab=nbias}
C {lab_pin.sym} 1780 330 0 0 {name=l66 lab=cnc}
C {lab_pin.sym} 1780 300 0 0 {name=l67 lab=vss}
C {nfet.sym} 2020 300 0 0 {name=N18 model=nmos_rvt nfin=1}
C {lab_pin.sym} 2040 270 0 0 {name=l68 lab=vr}
C {lab_pin.sym} 2000 300 0 0 {name=l69 lab=nbias}
C {lab_pin.sym} 2040 330 0 0 {name=l70 lab=cnd}
C {lab_pin.sym} 2040 300 0 0 {name=l71 lab=vss}
C {res.sym} 200 500 0 0 {name=R1 value="\{1meg*rfac\}" m=1}
C {lab_pin.sym} 200 470 0 0 {name=l72 lab=vdd}
C {lab_pin.sym} 200 530 0 0 {name=l73 lab=vmid}
T {mid-supply target} 160 545 0 0 0.2 0.2 {}
C {res.sym} 460 500 0 0 {name=R2 value="\{1meg*rfac\}" m=1}
C {lab_pin.sym} 460 470 0 0 {name=l74 lab=vmid}
C {lab_pin.sym} 460 530 0 0 {name=l75 lab=vss}
C {pfet.sym} 720 500 0 0 {name=N11 model=pmos_rvt nfin=2}
C {lab_pin.sym} 740 470 0 0 {name=l76 lab=vc}
C {lab_pin.sym} 700 500 0 0 {name=l77 lab=stbyb}
C {lab_pin.sym} 740 530 0 0 {name=l78 lab=vdd}
C {lab_pin.sym} 740 500 0 0 {name=l79 lab=vdd}
T {holds vc at vdd in standby} 680 545 0 0 0.2 0.2 {}
C {nfet.sym} 980 500 0 0 {name=N12 model=nmos_rvt nfin=2}
C {lab_pin.sym} 1000 470 0 0 {name=l80 lab=vr}
C {lab_pin.sym} 960 500 0 0 {name=l81 lab=stby}
C {lab_pin.sym} 1000 530 0 0 {name=l82 lab=vss}
C {lab_pin.sym} 1000 500 0 0 {name=l83 lab=vss}
T {holds vr at vss in standby} 940 545 0 0 0.2 0.2 {}
