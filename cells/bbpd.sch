v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=ref}
C {ipin.sym} -300 40 0 0 {name=p2 lab=fb}
C {opin.sym} -300 80 0 0 {name=p3 lab=dec}
C {iopin.sym} -300 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 160 0 0 {name=p5 lab=vss}
C {nfet.sym} 0 0 0 0 {name=Nr1n model=nmos_rvt nfin=4}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=refb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ref}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {ref input 4/4 fins, driven by a tap buffer like fb} 40 -60 0 0 0.2 0.2 {}
C {pfet.sym} 320 0 0 0 {name=Nr1p model=pmos_rvt nfin=4}
C {lab_pin.sym} 340 -30 0 0 {name=l5 lab=refb}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=ref}
C {lab_pin.sym} 340 30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 340 0 0 0 {name=l8 lab=vdd}
T {4 fins, pairs with Nr1n} 280 45 0 0 0.2 0.2 {}
C {nfet.sym} 640 0 0 0 {name=Nfdn model=nmos_rvt nfin=2}
C {lab_pin.sym} 660 -30 0 0 {name=l9 lab=dmy}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=fb}
C {lab_pin.sym} 660 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 660 0 0 0 {name=l12 lab=vss}
T {fb dummy 2/2: with f1, fb loads its tap buffer like ref with r1} 680 -60 0 0 0.2 0.2 {}
C {pfet.sym} 960 0 0 0 {name=Nfdp model=pmos_rvt nfin=2}
C {lab_pin.sym} 980 -30 0 0 {name=l13 lab=dmy}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=fb}
C {lab_pin.sym} 980 30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 980 0 0 0 {name=l16 lab=vdd}
T {2 fins, pairs with Nfdn} 920 45 0 0 0.2 0.2 {}
C {nfet.sym} 1280 0 0 0 {name=Nr2n model=nmos_rvt nfin=3}
C {lab_pin.sym} 1300 -30 0 0 {name=l17 lab=clks}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=refb}
C {lab_pin.sym} 1300 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1300 0 0 0 {name=l20 lab=vss}
T {drives the tail, precharge and flop clocks} 1320 -60 0 0 0.2 0.2 {}
C {pfet.sym} 1600 0 0 0 {name=Nr2p model=pmos_rvt nfin=3}
C {lab_pin.sym} 1620 -30 0 0 {name=l21 lab=clks}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=refb}
C {lab_pin.sym} 1620 30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1620 0 0 0 {name=l24 lab=vdd}
T {3 fins, pairs with Nr2n} 1560 45 0 0 0.2 0.2 {}
C {nfet.sym} 0 160 0 0 {name=Nf1n model=nmos_rvt nfin=2}
C {lab_pin.sym} 20 130 0 0 {name=l25 lab=fa}
C {lab_pin.sym} -20 160 0 0 {name=l26 lab=fb}
C {lab_pin.sym} 20 190 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 20 160 0 0 {name=l28 lab=vss}
T {fb input 2/2 fins} 40 100 0 0 0.2 0.2 {}
C {pfet.sym} 320 160 0 0 {name=Nf1p model=pmos_rvt nfin=2}
C {lab_pin.sym} 340 130 0 0 {name=l29 lab=fa}
C {lab_pin.sym} 300 160 0 0 {name=l30 lab=fb}
C {lab_pin.sym} 340 190 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 340 160 0 0 {name=l32 lab=vdd}
T {2 fins, pairs with Nf1n} 280 205 0 0 0.2 0.2 {}
C {nfet.sym} 640 160 0 0 {name=Nf2n model=nmos_rvt nfin=2}
C {lab_pin.sym} 660 130 0 0 {name=l33 lab=fc}
C {lab_pin.sym} 620 160 0 0 {name=l34 lab=fa}
C {lab_pin.sym} 660 190 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 660 160 0 0 {name=l36 lab=vss}
T {f2, f3 delay fb by the sense amplifier aperture, 2 then 1 fin to keep the trim wire-insensitive} 680 100 0 0 0.2 0.2 {}
C {pfet.sym} 960 160 0 0 {name=Nf2p model=pmos_rvt nfin=2}
C {lab_pin.sym} 980 130 0 0 {name=l37 lab=fc}
C {lab_pin.sym} 940 160 0 0 {name=l38 lab=fa}
C {lab_pin.sym} 980 190 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 980 160 0 0 {name=l40 lab=vdd}
T {2 fins, pairs with Nf2n} 920 205 0 0 0.2 0.2 {}
C {nfet.sym} 1280 160 0 0 {name=Nf3n model=nmos_rvt nfin=1}
C {lab_pin.sym} 1300 130 0 0 {name=l41 lab=fbb}
C {lab_pin.sym} 1260 160 0 0 {name=l42 lab=fc}
C {lab_pin.sym} 1300 190 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1300 160 0 0 {name=l44 lab=vss}
T {fb and its complement drive the pair, full swing on both sides} 1320 100 0 0 0.2 0.2 {}
C {pfet.sym} 1600 160 0 0 {name=Nf3p model=pmos_rvt nfin=1}
C {lab_pin.sym} 1620 130 0 0 {name=l45 lab=fbb}
C {lab_pin.sym} 1580 160 0 0 {name=l46 lab=fc}
C {lab_pin.sym} 1620 190 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 1620 160 0 0 {name=l48 lab=vdd}
T {1 fin, pairs with Nf3n} 1560 205 0 0 0.2 0.2 {}
C {nfet.sym} 0 320 0 0 {name=Nf4n model=nmos_rvt nfin=3}
C {lab_pin.sym} 20 290 0 0 {name=l49 lab=fbi}
C {lab_pin.sym} -20 320 0 0 {name=l50 lab=fbb}
C {lab_pin.sym} 20 350 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 20 320 0 0 {name=l52 lab=vss}
T {3/3 fins: its load on fbb trims the offset to zero at tt with the tap-buffered ref and fb} 40 260 0 0 0.2 0.2 {}
C {pfet.sym} 320 320 0 0 {name=Nf4p model=pmos_rvt nfin=3}
C {lab_pin.sym} 340 290 0 0 {name=l53 lab=fbi}
C {lab_pin.sym} 300 320 0 0 {name=l54 lab=fbb}
C {lab_pin.sym} 340 350 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 340 320 0 0 {name=l56 lab=vdd}
T {3 fins, pairs with Nf4n} 280 365 0 0 0.2 0.2 {}
C {nfet.sym} 640 320 0 0 {name=Ntail model=nmos_rvt nfin=4}
C {lab_pin.sym} 660 290 0 0 {name=l57 lab=tail}
C {lab_pin.sym} 620 320 0 0 {name=l58 lab=clks}
C {lab_pin.sym} 660 350 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 660 320 0 0 {name=l60 lab=vss}
T {tail 4 fins: fast decision} 680 260 0 0 0.2 0.2 {}
C {nfet.sym} 960 320 0 0 {name=Ninp model=nmos_rvt nfin=4}
C {lab_pin.sym} 980 290 0 0 {name=l61 lab=xp}
C {lab_pin.sym} 940 320 0 0 {name=l62 lab=fbi}
C {lab_pin.sym} 980 350 0 0 {name=l63 lab=tail}
C {lab_pin.sym} 980 320 0 0 {name=l64 lab=vss}
T {input pair 4 fins: 10 mV threshold sigma each} 1000 260 0 0 0.2 0.2 {}
C {nfet.sym} 1280 320 0 0 {name=Ninn model=nmos_rvt nfin=4}
C {lab_pin.sym} 1300 290 0 0 {name=l65 lab=xn}
C {lab_pin.sym} 1260 320 0 0 {name=l66 lab=fbb}
C {lab_pin.sym} 1300 350 0 0 {name=l67 lab=tail}
C {lab_pin.sym} 1300 320 0 0 {name=l68 lab=vss}
T {4 fins, matched to Ninp} 1240 365 0 0 0.2 0.2 {}
C {nfet.sym} 1600 320 0 0 {name=Nshort model=nmos_rvt nfin=1}
C {lab_pin.sym} 1620 290 0 0 {name=l69 lab=xp}
C {lab_pin.sym} 1580 320 0 0 {name=l70 lab=vdd}
C {lab_pin.sym} 1620 350 0 0 {name=l71 lab=xn}
C {lab_pin.sym} 1620 320 0 0 {name=l72 lab=vss}
T {always on: keeps a discharge path when fb moves after the decision} 1640 260 0 0 0.2 0.2 {}
C {nfet.sym} 0 480 0 0 {name=Nlnp model=nmos_rvt nfin=2}
C {lab_pin.sym} 20 450 0 0 {name=l73 lab=op}
C {lab_pin.sym} -20 480 0 0 {name=l74 lab=on}
C {lab_pin.sym} 20 510 0 0 {name=l75 lab=xp}
C {lab_pin.sym} 20 480 0 0 {name=l76 lab=vss}
T {cross-coupled pair 2 fins, regenerates against the wire load} 40 420 0 0 0.2 0.2 {}
C {nfet.sym} 320 480 0 0 {name=Nlnn model=nmos_rvt nfin=2}
C {lab_pin.sym} 340 450 0 0 {name=l77 lab=on}
C {lab_pin.sym} 300 480 0 0 {name=l78 lab=op}
C {lab_pin.sym} 340 510 0 0 {name=l79 lab=xn}
C {lab_pin.sym} 340 480 0 0 {name=l80 lab=vss}
T {2 fins, matched to Nlnp} 280 525 0 0 0.2 0.2 {}
C {pfet.sym} 640 480 0 0 {name=Nlpp model=pmos_rvt nfin=2}
C {lab_pin.sym} 660 450 0 0 {name=l81 lab=op}
C {lab_pin.sym} 620 480 0 0 {name=l82 lab=on}
C {lab_pin.sym} 660 510 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 660 480 0 0 {name=l84 lab=vdd}
T {cross-coupled p 2 fins, matched pair} 600 525 0 0 0.2 0.2 {}
C {pfet.sym} 960 480 0 0 {name=Nlpn model=pmos_rvt nfin=2}
C {lab_pin.sym} 980 450 0 0 {name=l85 lab=on}
C {lab_pin.sym} 940 480 0 0 {name=l86 lab=op}
C {lab_pin.sym} 980 510 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 980 480 0 0 {name=l88 lab=vdd}
T {2 fins, matched to Nlpp} 920 525 0 0 0.2 0.2 {}
C {pfet.sym} 1280 480 0 0 {name=Nprop model=pmos_rvt nfin=1}
C {lab_pin.sym} 1300 450 0 0 {name=l89 lab=op}
C {lab_pin.sym} 1260 480 0 0 {name=l90 lab=clks}
C {lab_pin.sym} 1300 510 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 1300 480 0 0 {name=l92 lab=vdd}
T {precharge 1 fin, while ref is low} 1320 420 0 0 0.2 0.2 {}
C {pfet.sym} 1600 480 0 0 {name=Npron model=pmos_rvt nfin=1}
C {lab_pin.sym} 1620 450 0 0 {name=l93 lab=on}
C {lab_pin.sym} 1580 480 0 0 {name=l94 lab=clks}
C {lab_pin.sym} 1620 510 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 1620 480 0 0 {name=l96 lab=vdd}
T {1 fin, matched to Nprop} 1560 525 0 0 0.2 0.2 {}
C {pfet.sym} 0 640 0 0 {name=Nprxp model=pmos_rvt nfin=1}
C {lab_pin.sym} 20 610 0 0 {name=l97 lab=xp}
C {lab_pin.sym} -20 640 0 0 {name=l98 lab=clks}
C {lab_pin.sym} 20 670 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 20 640 0 0 {name=l100 lab=vdd}
T {precharge of the pair drains, no memory} 40 580 0 0 0.2 0.2 {}
C {pfet.sym} 320 640 0 0 {name=Nprxn model=pmos_rvt nfin=1}
C {lab_pin.sym} 340 610 0 0 {name=l101 lab=xn}
C {lab_pin.sym} 300 640 0 0 {name=l102 lab=clks}
C {lab_pin.sym} 340 670 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 340 640 0 0 {name=l104 lab=vdd}
T {1 fin, matched to Nprxp} 280 685 0 0 0.2 0.2 {}
C {nfet.sym} 640 640 0 0 {name=Ns1n model=nmos_rvt nfin=1}
C {lab_pin.sym} 660 610 0 0 {name=l105 lab=set}
C {lab_pin.sym} 620 640 0 0 {name=l106 lab=op}
C {lab_pin.sym} 660 670 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 660 640 0 0 {name=l108 lab=vss}
T {equal loads on op and on, whatever the latch holds} 680 580 0 0 0.2 0.2 {}
C {pfet.sym} 960 640 0 0 {name=Ns1p model=pmos_rvt nfin=1}
C {lab_pin.sym} 980 610 0 0 {name=l109 lab=set}
C {lab_pin.sym} 940 640 0 0 {name=l110 lab=op}
C {lab_pin.sym} 980 670 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 980 640 0 0 {name=l112 lab=vdd}
T {1 fin, pairs with Ns1n} 920 685 0 0 0.2 0.2 {}
C {nfet.sym} 1280 640 0 0 {name=Ns2n model=nmos_rvt nfin=1}
C {lab_pin.sym} 1300 610 0 0 {name=l113 lab=rst}
C {lab_pin.sym} 1260 640 0 0 {name=l114 lab=on}
C {lab_pin.sym} 1300 670 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 1300 640 0 0 {name=l116 lab=vss}
T {1 fin, same as Ns1n on the other side} 1240 685 0 0 0.2 0.2 {}
C {pfet.sym} 1600 640 0 0 {name=Ns2p model=pmos_rvt nfin=1}
C {lab_pin.sym} 1620 610 0 0 {name=l117 lab=rst}
C {lab_pin.sym} 1580 640 0 0 {name=l118 lab=on}
C {lab_pin.sym} 1620 670 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 1620 640 0 0 {name=l120 lab=vdd}
T {1 fin, pairs with Ns2n} 1560 685 0 0 0.2 0.2 {}
C {nfet.sym} 0 800 0 0 {name=Nsn1 model=nmos_rvt nfin=1}
C {lab_pin.sym} 20 770 0 0 {name=l121 lab=qb}
C {lab_pin.sym} -20 800 0 0 {name=l122 lab=set}
C {lab_pin.sym} 20 830 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 20 800 0 0 {name=l124 lab=vss}
T {NOR latch: q high after set (fb high)} 40 740 0 0 0.2 0.2 {}
C {nfet.sym} 320 800 0 0 {name=Nsn2 model=nmos_rvt nfin=1}
C {lab_pin.sym} 340 770 0 0 {name=l125 lab=qb}
C {lab_pin.sym} 300 800 0 0 {name=l126 lab=q}
C {lab_pin.sym} 340 830 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 340 800 0 0 {name=l128 lab=vss}
T {1 fin, second NOR input} 280 845 0 0 0.2 0.2 {}
C {pfet.sym} 640 800 0 0 {name=Nsp1 model=pmos_rvt nfin=2}
C {lab_pin.sym} 660 770 0 0 {name=l129 lab=sx1}
C {lab_pin.sym} 620 800 0 0 {name=l130 lab=set}
C {lab_pin.sym} 660 830 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 660 800 0 0 {name=l132 lab=vdd}
T {2 fins: series p stack of the NOR} 600 845 0 0 0.2 0.2 {}
C {pfet.sym} 960 800 0 0 {name=Nsp2 model=pmos_rvt nfin=2}
C {lab_pin.sym} 980 770 0 0 {name=l133 lab=qb}
C {lab_pin.sym} 940 800 0 0 {name=l134 lab=q}
C {lab_pin.sym} 980 830 0 0 {name=l135 lab=sx1}
C {lab_pin.sym} 980 800 0 0 {name=l136 lab=vdd}
T {2 fins, series with Nsp1} 920 845 0 0 0.2 0.2 {}
C {nfet.sym} 1280 800 0 0 {name=Nsn3 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1300 770 0 0 {name=l137 lab=q}
C {lab_pin.sym} 1260 800 0 0 {name=l138 lab=rst}
C {lab_pin.sym} 1300 830 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 1300 800 0 0 {name=l140 lab=vss}
T {second NOR 1 fin, same as the first} 1240 845 0 0 0.2 0.2 {}
C {nfet.sym} 1600 800 0 0 {name=Nsn4 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1620 770 0 0 {name=l141 lab=q}
C {lab_pin.sym} 1580 800 0 0 {name=l142 lab=qb}
C {lab_pin.sym} 1620 830 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 1620 800 0 0 {name=l144 lab=vss}
T {1 fin, second NOR input} 1560 845 0 0 0.2 0.2 {}
C {pfet.sym} 0 960 0 0 {name=Nsp3 model=pmos_rvt nfin=2}
C {lab_pin.sym} 20 930 0 0 {name=l145 lab=sx2}
C {lab_pin.sym} -20 960 0 0 {name=l146 lab=rst}
C {lab_pin.sym} 20 990 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 20 960 0 0 {name=l148 lab=vdd}
T {2 fins: series p stack of the NOR} -40 1005 0 0 0.2 0.2 {}
C {pfet.sym} 320 960 0 0 {name=Nsp4 model=pmos_rvt nfin=2}
C {lab_pin.sym} 340 930 0 0 {name=l149 lab=q}
C {lab_pin.sym} 300 960 0 0 {name=l150 lab=qb}
C {lab_pin.sym} 340 990 0 0 {name=l151 lab=sx2}
C {lab_pin.sym} 340 960 0 0 {name=l152 lab=vdd}
T {2 fins, series with Nsp3} 280 1005 0 0 0.2 0.2 {}
C {nfet.sym} 640 960 0 0 {name=Nr3n model=nmos_rvt nfin=1}
C {lab_pin.sym} 660 930 0 0 {name=l153 lab=rk}
C {lab_pin.sym} 620 960 0 0 {name=l154 lab=refb}
C {lab_pin.sym} 660 990 0 0 {name=l155 lab=vss}
C {lab_pin.sym} 660 960 0 0 {name=l156 lab=vss}
T {own clock pair for the flop, so its state never loads clks} 680 900 0 0 0.2 0.2 {}
C {pfet.sym} 960 960 0 0 {name=Nr3p model=pmos_rvt nfin=1}
C {lab_pin.sym} 980 930 0 0 {name=l157 lab=rk}
C {lab_pin.sym} 940 960 0 0 {name=l158 lab=refb}
C {lab_pin.sym} 980 990 0 0 {name=l159 lab=vdd}
C {lab_pin.sym} 980 960 0 0 {name=l160 lab=vdd}
T {1 fin, pairs with Nr3n} 920 1005 0 0 0.2 0.2 {}
C {nfet.sym} 1280 960 0 0 {name=Nr4n model=nmos_rvt nfin=1}
C {lab_pin.sym} 1300 930 0 0 {name=l161 lab=rkb}
C {lab_pin.sym} 1260 960 0 0 {name=l162 lab=rk}
C {lab_pin.sym} 1300 990 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 1300 960 0 0 {name=l164 lab=vss}
T {1 fin: second flop clock phase} 1240 1005 0 0 0.2 0.2 {}
C {pfet.sym} 1600 960 0 0 {name=Nr4p model=pmos_rvt nfin=1}
C {lab_pin.sym} 1620 930 0 0 {name=l165 lab=rkb}
C {lab_pin.sym} 1580 960 0 0 {name=l166 lab=rk}
C {lab_pin.sym} 1620 990 0 0 {name=l167 lab=vdd}
C {lab_pin.sym} 1620 960 0 0 {name=l168 lab=vdd}
T {1 fin, pairs with Nr4n} 1560 1005 0 0 0.2 0.2 {}
C {nfet.sym} 0 1120 0 0 {name=Nttmn model=nmos_rvt nfin=1}
C {lab_pin.sym} 20 1090 0 0 {name=l169 lab=q}
C {lab_pin.sym} -20 1120 0 0 {name=l170 lab=rkb}
C {lab_pin.sym} 20 1150 0 0 {name=l171 lab=t_m1}
C {lab_pin.sym} 20 1120 0 0 {name=l172 lab=vss}
T {retiming flop on the next rising edge of ref: a whole period to resolve at any duty} 40 1060 0 0 0.2 0.2 {}
C {pfet.sym} 320 1120 0 0 {name=Nttmp model=pmos_rvt nfin=1}
C {lab_pin.sym} 340 1090 0 0 {name=l173 lab=q}
C {lab_pin.sym} 300 1120 0 0 {name=l174 lab=rk}
C {lab_pin.sym} 340 1150 0 0 {name=l175 lab=t_m1}
C {lab_pin.sym} 340 1120 0 0 {name=l176 lab=vdd}
T {pass gate p side 1 fin, with the n side} 280 1165 0 0 0.2 0.2 {}
C {nfet.sym} 640 1120 0 0 {name=Ntimn model=nmos_rvt nfin=1}
C {lab_pin.sym} 660 1090 0 0 {name=l177 lab=t_m2}
C {lab_pin.sym} 620 1120 0 0 {name=l178 lab=t_m1}
C {lab_pin.sym} 660 1150 0 0 {name=l179 lab=vss}
C {lab_pin.sym} 660 1120 0 0 {name=l180 lab=vss}
T {master inverter 1 fin, drives only the slave gate} 600 1165 0 0 0.2 0.2 {}
C {pfet.sym} 960 1120 0 0 {name=Ntimp model=pmos_rvt nfin=1}
C {lab_pin.sym} 980 1090 0 0 {name=l181 lab=t_m2}
C {lab_pin.sym} 940 1120 0 0 {name=l182 lab=t_m1}
C {lab_pin.sym} 980 1150 0 0 {name=l183 lab=vdd}
C {lab_pin.sym} 980 1120 0 0 {name=l184 lab=vdd}
T {master inverter p 1 fin} 920 1165 0 0 0.2 0.2 {}
C {pfet.sym} 1280 1120 0 0 {name=Ntkmpa model=pmos_rvt nfin=1}
C {lab_pin.sym} 1300 1090 0 0 {name=l185 lab=tkm_p}
C {lab_pin.sym} 1260 1120 0 0 {name=l186 lab=t_m2}
C {lab_pin.sym} 1300 1150 0 0 {name=l187 lab=vdd}
C {lab_pin.sym} 1300 1120 0 0 {name=l188 lab=vdd}
T {keepers 1 fin} 1320 1060 0 0 0.2 0.2 {}
C {pfet.sym} 1600 1120 0 0 {name=Ntkmpe model=pmos_rvt nfin=1}
C {lab_pin.sym} 1620 1090 0 0 {name=l189 lab=t_m1}
C {lab_pin.sym} 1580 1120 0 0 {name=l190 lab=rkb}
C {lab_pin.sym} 1620 1150 0 0 {name=l191 lab=tkm_p}
C {lab_pin.sym} 1620 1120 0 0 {name=l192 lab=vdd}
T {master keeper clock device 1 fin} 1560 1165 0 0 0.2 0.2 {}
C {nfet.sym} 0 1280 0 0 {name=Ntkmne model=nmos_rvt nfin=1}
C {lab_pin.sym} 20 1250 0 0 {name=l193 lab=t_m1}
C {lab_pin.sym} -20 1280 0 0 {name=l194 lab=rk}
C {lab_pin.sym} 20 1310 0 0 {name=l195 lab=tkm_n}
C {lab_pin.sym} 20 1280 0 0 {name=l196 lab=vss}
T {master keeper clock device 1 fin} -40 1325 0 0 0.2 0.2 {}
C {nfet.sym} 320 1280 0 0 {name=Ntkmna model=nmos_rvt nfin=1}
C {lab_pin.sym} 340 1250 0 0 {name=l197 lab=tkm_n}
C {lab_pin.sym} 300 1280 0 0 {name=l198 lab=t_m2}
C {lab_pin.sym} 340 1310 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 340 1280 0 0 {name=l200 lab=vss}
T {master keeper 1 fin, weak against the pass gate} 280 1325 0 0 0.2 0.2 {}
C {nfet.sym} 640 1280 0 0 {name=Nttsn model=nmos_rvt nfin=1}
C {lab_pin.sym} 660 1250 0 0 {name=l201 lab=t_m2}
C {lab_pin.sym} 620 1280 0 0 {name=l202 lab=rk}
C {lab_pin.sym} 660 1310 0 0 {name=l203 lab=tq}
C {lab_pin.sym} 660 1280 0 0 {name=l204 lab=vss}
T {retiming flop slave pass gate 1 fin} 600 1325 0 0 0.2 0.2 {}
C {pfet.sym} 960 1280 0 0 {name=Nttsp model=pmos_rvt nfin=1}
C {lab_pin.sym} 980 1250 0 0 {name=l205 lab=t_m2}
C {lab_pin.sym} 940 1280 0 0 {name=l206 lab=rkb}
C {lab_pin.sym} 980 1310 0 0 {name=l207 lab=tq}
C {lab_pin.sym} 980 1280 0 0 {name=l208 lab=vdd}
T {slave pass gate p side 1 fin} 920 1325 0 0 0.2 0.2 {}
C {nfet.sym} 1280 1280 0 0 {name=Ntisn model=nmos_rvt nfin=1}
C {lab_pin.sym} 1300 1250 0 0 {name=l209 lab=dec}
C {lab_pin.sym} 1260 1280 0 0 {name=l210 lab=tq}
C {lab_pin.sym} 1300 1310 0 0 {name=l211 lab=vss}
C {lab_pin.sym} 1300 1280 0 0 {name=l212 lab=vss}
T {slave inverter 1 fin} 1240 1325 0 0 0.2 0.2 {}
C {pfet.sym} 1600 1280 0 0 {name=Ntisp model=pmos_rvt nfin=1}
C {lab_pin.sym} 1620 1250 0 0 {name=l213 lab=dec}
C {lab_pin.sym} 1580 1280 0 0 {name=l214 lab=tq}
C {lab_pin.sym} 1620 1310 0 0 {name=l215 lab=vdd}
C {lab_pin.sym} 1620 1280 0 0 {name=l216 lab=vdd}
T {slave inverter p 1 fin} 1560 1325 0 0 0.2 0.2 {}
C {pfet.sym} 0 1440 0 0 {name=Ntkspa model=pmos_rvt nfin=1}
C {lab_pin.sym} 20 1410 0 0 {name=l217 lab=tks_p}
C {lab_pin.sym} -20 1440 0 0 {name=l218 lab=dec}
C {lab_pin.sym} 20 1470 0 0 {name=l219 lab=vdd}
C {lab_pin.sym} 20 1440 0 0 {name=l220 lab=vdd}
T {slave keeper 1 fin, weak against the pass gate} -40 1485 0 0 0.2 0.2 {}
C {pfet.sym} 320 1440 0 0 {name=Ntkspe model=pmos_rvt nfin=1}
C {lab_pin.sym} 340 1410 0 0 {name=l221 lab=tq}
C {lab_pin.sym} 300 1440 0 0 {name=l222 lab=rk}
C {lab_pin.sym} 340 1470 0 0 {name=l223 lab=tks_p}
C {lab_pin.sym} 340 1440 0 0 {name=l224 lab=vdd}
T {slave keeper clock device 1 fin} 280 1485 0 0 0.2 0.2 {}
C {nfet.sym} 640 1440 0 0 {name=Ntksne model=nmos_rvt nfin=1}
C {lab_pin.sym} 660 1410 0 0 {name=l225 lab=tq}
C {lab_pin.sym} 620 1440 0 0 {name=l226 lab=rkb}
C {lab_pin.sym} 660 1470 0 0 {name=l227 lab=tks_n}
C {lab_pin.sym} 660 1440 0 0 {name=l228 lab=vss}
T {slave keeper clock device 1 fin} 600 1485 0 0 0.2 0.2 {}
C {nfet.sym} 960 1440 0 0 {name=Ntksna model=nmos_rvt nfin=1}
C {lab_pin.sym} 980 1410 0 0 {name=l229 lab=tks_n}
C {lab_pin.sym} 940 1440 0 0 {name=l230 lab=dec}
C {lab_pin.sym} 980 1470 0 0 {name=l231 lab=vss}
C {lab_pin.sym} 980 1440 0 0 {name=l232 lab=vss}
T {slave keeper 1 fin, weak against the pass gate} 920 1485 0 0 0.2 0.2 {}
