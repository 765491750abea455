v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=in}
C {opin.sym} -300 40 0 0 {name=p2 lab=out}
C {iopin.sym} -300 80 0 0 {name=p3 lab=vdd}
C {iopin.sym} -300 120 0 0 {name=p4 lab=vss}
C {nfet.sym} 0 0 0 0 {name=Nc1n model=nmos_rvt nfin=2}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ckb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {clock buffer shared by both flops} 40 -60 0 0 0.2 0.2 {}
C {pfet.sym} 320 0 0 0 {name=Nc1p model=pmos_rvt nfin=2}
C {lab_pin.sym} 340 -30 0 0 {name=l5 lab=ckb}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 340 30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 340 0 0 0 {name=l8 lab=vdd}
T {2 fins, pairs with Nc1n} 280 45 0 0 0.2 0.2 {}
C {nfet.sym} 640 0 0 0 {name=Nc2n model=nmos_rvt nfin=2}
C {lab_pin.sym} 660 -30 0 0 {name=l9 lab=ck}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=ckb}
C {lab_pin.sym} 660 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 660 0 0 0 {name=l12 lab=vss}
T {2 fins: ck drives eight clocked devices} 600 45 0 0 0.2 0.2 {}
C {pfet.sym} 960 0 0 0 {name=Nc2p model=pmos_rvt nfin=2}
C {lab_pin.sym} 980 -30 0 0 {name=l13 lab=ck}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=ckb}
C {lab_pin.sym} 980 30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 980 0 0 0 {name=l16 lab=vdd}
T {2 fins, pairs with Nc2n} 920 45 0 0 0.2 0.2 {}
C {nfet.sym} 1280 0 0 0 {name=Natmn model=nmos_rvt nfin=1}
C {lab_pin.sym} 1300 -30 0 0 {name=l17 lab=da}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=ckb}
C {lab_pin.sym} 1300 30 0 0 {name=l19 lab=a_m1}
C {lab_pin.sym} 1300 0 0 0 {name=l20 lab=vss}
T {Johnson counter: a takes not qb} 1320 -60 0 0 0.2 0.2 {}
C {pfet.sym} 1600 0 0 0 {name=Natmp model=pmos_rvt nfin=1}
C {lab_pin.sym} 1620 -30 0 0 {name=l21 lab=da}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=ck}
C {lab_pin.sym} 1620 30 0 0 {name=l23 lab=a_m1}
C {lab_pin.sym} 1620 0 0 0 {name=l24 lab=vdd}
T {pass gate p side 1 fin, with the n side} 1560 45 0 0 0.2 0.2 {}
C {nfet.sym} 0 160 0 0 {name=Naimn model=nmos_rvt nfin=1}
C {lab_pin.sym} 20 130 0 0 {name=l25 lab=a_m2}
C {lab_pin.sym} -20 160 0 0 {name=l26 lab=a_m1}
C {lab_pin.sym} 20 190 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 20 160 0 0 {name=l28 lab=vss}
T {master inverter 1 fin, drives only the slave gate} -40 205 0 0 0.2 0.2 {}
C {pfet.sym} 320 160 0 0 {name=Naimp model=pmos_rvt nfin=1}
C {lab_pin.sym} 340 130 0 0 {name=l29 lab=a_m2}
C {lab_pin.sym} 300 160 0 0 {name=l30 lab=a_m1}
C {lab_pin.sym} 340 190 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 340 160 0 0 {name=l32 lab=vdd}
T {master inverter p 1 fin} 280 205 0 0 0.2 0.2 {}
C {pfet.sym} 640 160 0 0 {name=Nakmpa model=pmos_rvt nfin=1}
C {lab_pin.sym} 660 130 0 0 {name=l33 lab=akm_p}
C {lab_pin.sym} 620 160 0 0 {name=l34 lab=a_m2}
C {lab_pin.sym} 660 190 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 660 160 0 0 {name=l36 lab=vdd}
T {keepers 1 fin} 680 100 0 0 0.2 0.2 {}
C {pfet.sym} 960 160 0 0 {name=Nakmpe model=pmos_rvt nfin=1}
C {lab_pin.sym} 980 130 0 0 {name=l37 lab=a_m1}
C {lab_pin.sym} 940 160 0 0 {name=l38 lab=ckb}
C {lab_pin.sym} 980 190 0 0 {name=l39 lab=akm_p}
C {lab_pin.sym} 980 160 0 0 {name=l40 lab=vdd}
T {master keeper clock device 1 fin} 920 205 0 0 0.2 0.2 {}
C {nfet.sym} 1280 160 0 0 {name=Nakmne model=nmos_rvt nfin=1}
C {lab_pin.sym} 1300 130 0 0 {name=l41 lab=a_m1}
C {lab_pin.sym} 1260 160 0 0 {name=l42 lab=ck}
C {lab_pin.sym} 1300 190 0 0 {name=l43 lab=akm_n}
C {lab_pin.sym} 1300 160 0 0 {name=l44 lab=vss}
T {master keeper clock device 1 fin} 1240 205 0 0 0.2 0.2 {}
C {nfet.sym} 1600 160 0 0 {name=Nakmna model=nmos_rvt nfin=1}
C {lab_pin.sym} 1620 130 0 0 {name=l45 lab=akm_n}
C {lab_pin.sym} 1580 160 0 0 {name=l46 lab=a_m2}
C {lab_pin.sym} 1620 190 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1620 160 0 0 {name=l48 lab=vss}
T {master keeper 1 fin, weak against the pass gate} 1560 205 0 0 0.2 0.2 {}
C {nfet.sym} 0 320 0 0 {name=Natsn model=nmos_rvt nfin=1}
C {lab_pin.sym} 20 290 0 0 {name=l49 lab=a_m2}
C {lab_pin.sym} -20 320 0 0 {name=l50 lab=ck}
C {lab_pin.sym} 20 350 0 0 {name=l51 lab=qab}
C {lab_pin.sym} 20 320 0 0 {name=l52 lab=vss}
T {flop a slave pass gate 1 fin} -40 365 0 0 0.2 0.2 {}
C {pfet.sym} 320 320 0 0 {name=Natsp model=pmos_rvt nfin=1}
C {lab_pin.sym} 340 290 0 0 {name=l53 lab=a_m2}
C {lab_pin.sym} 300 320 0 0 {name=l54 lab=ckb}
C {lab_pin.sym} 340 350 0 0 {name=l55 lab=qab}
C {lab_pin.sym} 340 320 0 0 {name=l56 lab=vdd}
T {slave pass gate p side 1 fin} 280 365 0 0 0.2 0.2 {}
C {nfet.sym} 640 320 0 0 {name=Naisn model=nmos_rvt nfin=1}
C {lab_pin.sym} 660 290 0 0 {name=l57 lab=qa}
C {lab_pin.sym} 620 320 0 0 {name=l58 lab=qab}
C {lab_pin.sym} 660 350 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 660 320 0 0 {name=l60 lab=vss}
T {slave inverter 1 fin} 600 365 0 0 0.2 0.2 {}
C {pfet.sym} 960 320 0 0 {name=Naisp model=pmos_rvt nfin=1}
C {lab_pin.sym} 980 290 0 0 {name=l61 lab=qa}
C {lab_pin.sym} 940 320 0 0 {name=l62 lab=qab}
C {lab_pin.sym} 980 350 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 980 320 0 0 {name=l64 lab=vdd}
T {slave inverter p 1 fin} 920 365 0 0 0.2 0.2 {}
C {pfet.sym} 1280 320 0 0 {name=Nakspa model=pmos_rvt nfin=1}
C {lab_pin.sym} 1300 290 0 0 {name=l65 lab=aks_p}
C {lab_pin.sym} 1260 320 0 0 {name=l66 lab=qa}
C {lab_pin.sym} 1300 350 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 1300 320 0 0 {name=l68 lab=vdd}
T {slave keeper 1 fin, weak against the pass gate} 1240 365 0 0 0.2 0.2 {}
C {pfet.sym} 1600 320 0 0 {name=Nakspe model=pmos_rvt nfin=1}
C {lab_pin.sym} 1620 290 0 0 {name=l69 lab=qab}
C {lab_pin.sym} 1580 320 0 0 {name=l70 lab=ck}
C {lab_pin.sym} 1620 350 0 0 {name=l71 lab=aks_p}
C {lab_pin.sym} 1620 320 0 0 {name=l72 lab=vdd}
T {slave keeper clock device 1 fin} 1560 365 0 0 0.2 0.2 {}
C {nfet.sym} 0 480 0 0 {name=Naksne model=nmos_rvt nfin=1}
C {lab_pin.sym} 20 450 0 0 {name=l73 lab=qab}
C {lab_pin.sym} -20 480 0 0 {name=l74 lab=ckb}
C {lab_pin.sym} 20 510 0 0 {name=l75 lab=aks_n}
C {lab_pin.sym} 20 480 0 0 {name=l76 lab=vss}
T {slave keeper clock device 1 fin} -40 525 0 0 0.2 0.2 {}
C {nfet.sym} 320 480 0 0 {name=Naksna model=nmos_rvt nfin=1}
C {lab_pin.sym} 340 450 0 0 {name=l77 lab=aks_n}
C {lab_pin.sym} 300 480 0 0 {name=l78 lab=qa}
C {lab_pin.sym} 340 510 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 340 480 0 0 {name=l80 lab=vss}
T {slave keeper 1 fin, weak against the pass gate} 280 525 0 0 0.2 0.2 {}
C {nfet.sym} 640 480 0 0 {name=Nbtmn model=nmos_rvt nfin=1}
C {lab_pin.sym} 660 450 0 0 {name=l81 lab=qa}
C {lab_pin.sym} 620 480 0 0 {name=l82 lab=ckb}
C {lab_pin.sym} 660 510 0 0 {name=l83 lab=b_m1}
C {lab_pin.sym} 660 480 0 0 {name=l84 lab=vss}
T {b takes qa, out = qb} 680 420 0 0 0.2 0.2 {}
C {pfet.sym} 960 480 0 0 {name=Nbtmp model=pmos_rvt nfin=1}
C {lab_pin.sym} 980 450 0 0 {name=l85 lab=qa}
C {lab_pin.sym} 940 480 0 0 {name=l86 lab=ck}
C {lab_pin.sym} 980 510 0 0 {name=l87 lab=b_m1}
C {lab_pin.sym} 980 480 0 0 {name=l88 lab=vdd}
T {pass gate p side 1 fin, with the n side} 920 525 0 0 0.2 0.2 {}
C {nfet.sym} 1280 480 0 0 {name=Nbimn model=nmos_rvt nfin=1}
C {lab_pin.sym} 1300 450 0 0 {name=l89 lab=b_m2}
C {lab_pin.sym} 1260 480 0 0 {name=l90 lab=b_m1}
C {lab_pin.sym} 1300 510 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 1300 480 0 0 {name=l92 lab=vss}
T {master inverter 1 fin, drives only the slave gate} 1240 525 0 0 0.2 0.2 {}
C {pfet.sym} 1600 480 0 0 {name=Nbimp model=pmos_rvt nfin=1}
C {lab_pin.sym} 1620 450 0 0 {name=l93 lab=b_m2}
C {lab_pin.sym} 1580 480 0 0 {name=l94 lab=b_m1}
C {lab_pin.sym} 1620 510 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 1620 480 0 0 {name=l96 lab=vdd}
T {master inverter p 1 fin} 1560 525 0 0 0.2 0.2 {}
C {pfet.sym} 0 640 0 0 {name=Nbkmpa model=pmos_rvt nfin=1}
C {lab_pin.sym} 20 610 0 0 {name=l97 lab=bkm_p}
C {lab_pin.sym} -20 640 0 0 {name=l98 lab=b_m2}
C {lab_pin.sym} 20 670 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 20 640 0 0 {name=l100 lab=vdd}
T {master keeper 1 fin, weak against the pass gate} -40 685 0 0 0.2 0.2 {}
C {pfet.sym} 320 640 0 0 {name=Nbkmpe model=pmos_rvt nfin=1}
C {lab_pin.sym} 340 610 0 0 {name=l101 lab=b_m1}
C {lab_pin.sym} 300 640 0 0 {name=l102 lab=ckb}
C {lab_pin.sym} 340 670 0 0 {name=l103 lab=bkm_p}
C {lab_pin.sym} 340 640 0 0 {name=l104 lab=vdd}
T {master keeper clock device 1 fin} 280 685 0 0 0.2 0.2 {}
C {nfet.sym} 640 640 0 0 {name=Nbkmne model=nmos_rvt nfin=1}
C {lab_pin.sym} 660 610 0 0 {name=l105 lab=b_m1}
C {lab_pin.sym} 620 640 0 0 {name=l106 lab=ck}
C {lab_pin.sym} 660 670 0 0 {name=l107 lab=bkm_n}
C {lab_pin.sym} 660 640 0 0 {name=l108 lab=vss}
T {master keeper clock device 1 fin} 600 685 0 0 0.2 0.2 {}
C {nfet.sym} 960 640 0 0 {name=Nbkmna model=nmos_rvt nfin=1}
C {lab_pin.sym} 980 610 0 0 {name=l109 lab=bkm_n}
C {lab_pin.sym} 940 640 0 0 {name=l110 lab=b_m2}
C {lab_pin.sym} 980 670 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 980 640 0 0 {name=l112 lab=vss}
T {master keeper 1 fin, weak against the pass gate} 920 685 0 0 0.2 0.2 {}
C {nfet.sym} 1280 640 0 0 {name=Nbtsn model=nmos_rvt nfin=1}
C {lab_pin.sym} 1300 610 0 0 {name=l113 lab=b_m2}
C {lab_pin.sym} 1260 640 0 0 {name=l114 lab=ck}
C {lab_pin.sym} 1300 670 0 0 {name=l115 lab=qbb}
C {lab_pin.sym} 1300 640 0 0 {name=l116 lab=vss}
T {flop b slave pass gate 1 fin} 1240 685 0 0 0.2 0.2 {}
C {pfet.sym} 1600 640 0 0 {name=Nbtsp model=pmos_rvt nfin=1}
C {lab_pin.sym} 1620 610 0 0 {name=l117 lab=b_m2}
C {lab_pin.sym} 1580 640 0 0 {name=l118 lab=ckb}
C {lab_pin.sym} 1620 670 0 0 {name=l119 lab=qbb}
C {lab_pin.sym} 1620 640 0 0 {name=l120 lab=vdd}
T {slave pass gate p side 1 fin} 1560 685 0 0 0.2 0.2 {}
C {nfet.sym} 0 800 0 0 {name=Nbisn model=nmos_rvt nfin=1}
C {lab_pin.sym} 20 770 0 0 {name=l121 lab=out}
C {lab_pin.sym} -20 800 0 0 {name=l122 lab=qbb}
C {lab_pin.sym} 20 830 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 20 800 0 0 {name=l124 lab=vss}
T {slave inverter 1 fin} -40 845 0 0 0.2 0.2 {}
C {pfet.sym} 320 800 0 0 {name=Nbisp model=pmos_rvt nfin=1}
C {lab_pin.sym} 340 770 0 0 {name=l125 lab=out}
C {lab_pin.sym} 300 800 0 0 {name=l126 lab=qbb}
C {lab_pin.sym} 340 830 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} 340 800 0 0 {name=l128 lab=vdd}
T {slave inverter p 1 fin} 280 845 0 0 0.2 0.2 {}
C {pfet.sym} 640 800 0 0 {name=Nbkspa model=pmos_rvt nfin=1}
C {lab_pin.sym} 660 770 0 0 {name=l129 lab=bks_p}
C {lab_pin.sym} 620 800 0 0 {name=l130 lab=out}
C {lab_pin.sym} 660 830 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 660 800 0 0 {name=l132 lab=vdd}
T {slave keeper 1 fin, weak against the pass gate} 600 845 0 0 0.2 0.2 {}
C {pfet.sym} 960 800 0 0 {name=Nbkspe model=pmos_rvt nfin=1}
C {lab_pin.sym} 980 770 0 0 {name=l133 lab=qbb}
C {lab_pin.sym} 940 800 0 0 {name=l134 lab=ck}
C {lab_pin.sym} 980 830 0 0 {name=l135 lab=bks_p}
C {lab_pin.sym} 980 800 0 0 {name=l136 lab=vdd}
T {slave keeper clock device 1 fin} 920 845 0 0 0.2 0.2 {}
C {nfet.sym} 1280 800 0 0 {name=Nbksne model=nmos_rvt nfin=1}
C {lab_pin.sym} 1300 770 0 0 {name=l137 lab=qbb}
C {lab_pin.sym} 1260 800 0 0 {name=l138 lab=ckb}
C {lab_pin.sym} 1300 830 0 0 {name=l139 lab=bks_n}
C {lab_pin.sym} 1300 800 0 0 {name=l140 lab=vss}
T {slave keeper clock device 1 fin} 1240 845 0 0 0.2 0.2 {}
C {nfet.sym} 1600 800 0 0 {name=Nbksna model=nmos_rvt nfin=1}
C {lab_pin.sym} 1620 770 0 0 {name=l141 lab=bks_n}
C {lab_pin.sym} 1580 800 0 0 {name=l142 lab=out}
C {lab_pin.sym} 1620 830 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 1620 800 0 0 {name=l144 lab=vss}
T {slave keeper 1 fin, weak against the pass gate} 1560 845 0 0 0.2 0.2 {}
C {nfet.sym} 0 960 0 0 {name=Ndn model=nmos_rvt nfin=1}
C {lab_pin.sym} 20 930 0 0 {name=l145 lab=da}
C {lab_pin.sym} -20 960 0 0 {name=l146 lab=out}
C {lab_pin.sym} 20 990 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 20 960 0 0 {name=l148 lab=vss}
T {not qb for flop a} 40 900 0 0 0.2 0.2 {}
C {pfet.sym} 320 960 0 0 {name=Ndp model=pmos_rvt nfin=1}
C {lab_pin.sym} 340 930 0 0 {name=l149 lab=da}
C {lab_pin.sym} 300 960 0 0 {name=l150 lab=out}
C {lab_pin.sym} 340 990 0 0 {name=l151 lab=vdd}
C {lab_pin.sym} 340 960 0 0 {name=l152 lab=vdd}
T {1 fin, pairs with Ndn} 280 1005 0 0 0.2 0.2 {}
