v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=clk_in}
C {ipin.sym} -300 40 0 0 {name=p2 lab=stby}
C {opin.sym} -300 80 0 0 {name=p3 lab=ck_m}
C {opin.sym} -300 120 0 0 {name=p4 lab=ck_s}
C {opin.sym} -300 160 0 0 {name=p5 lab=ck_r}
C {opin.sym} -300 200 0 0 {name=p6 lab=ck_d}
C {iopin.sym} -300 240 0 0 {name=p7 lab=vdd}
C {iopin.sym} -300 280 0 0 {name=p8 lab=vss}
C {nfet.sym} 0 0 0 0 {name=Ncin model=nmos_rvt nfin=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=clkb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clk_in}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {local clock for the gate flop, 1 fin is enough} 40 -60 0 0 0.2 0.2 {}
C {pfet.sym} 320 0 0 0 {name=Ncip model=pmos_rvt nfin=1}
C {lab_pin.sym} 340 -30 0 0 {name=l5 lab=clkb}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=clk_in}
C {lab_pin.sym} 340 30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 340 0 0 0 {name=l8 lab=vdd}
T {pairs with Ncin, 1 fin} 280 45 0 0 0.2 0.2 {}
C {nfet.sym} 640 0 0 0 {name=Ngtmn model=nmos_rvt nfin=1}
C {lab_pin.sym} 660 -30 0 0 {name=l9 lab=stby}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=clk_in}
C {lab_pin.sym} 660 30 0 0 {name=l11 lab=g_m1}
C {lab_pin.sym} 660 0 0 0 {name=l12 lab=vss}
T {gate flop: en = not stby, taken on the falling edge so it moves only in a low phase} 680 -60 0 0 0.2 0.2 {}
C {pfet.sym} 960 0 0 0 {name=Ngtmp model=pmos_rvt nfin=1}
C {lab_pin.sym} 980 -30 0 0 {name=l13 lab=stby}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=clkb}
C {lab_pin.sym} 980 30 0 0 {name=l15 lab=g_m1}
C {lab_pin.sym} 980 0 0 0 {name=l16 lab=vdd}
T {pass gate p side 1 fin, with the n side} 920 45 0 0 0.2 0.2 {}
C {nfet.sym} 1280 0 0 0 {name=Ngimn model=nmos_rvt nfin=1}
C {lab_pin.sym} 1300 -30 0 0 {name=l17 lab=g_m2}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=g_m1}
C {lab_pin.sym} 1300 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1300 0 0 0 {name=l20 lab=vss}
T {master inverter 1 fin, drives only the slave gate} 1240 45 0 0 0.2 0.2 {}
C {pfet.sym} 1600 0 0 0 {name=Ngimp model=pmos_rvt nfin=1}
C {lab_pin.sym} 1620 -30 0 0 {name=l21 lab=g_m2}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=g_m1}
C {lab_pin.sym} 1620 30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1620 0 0 0 {name=l24 lab=vdd}
T {master inverter p 1 fin} 1560 45 0 0 0.2 0.2 {}
C {pfet.sym} 0 160 0 0 {name=Ngkmpa model=pmos_rvt nfin=1}
C {lab_pin.sym} 20 130 0 0 {name=l25 lab=gkm_p}
C {lab_pin.sym} -20 160 0 0 {name=l26 lab=g_m2}
C {lab_pin.sym} 20 190 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 20 160 0 0 {name=l28 lab=vdd}
T {keepers 1 fin, weak against the pass gates} 40 100 0 0 0.2 0.2 {}
C {pfet.sym} 320 160 0 0 {name=Ngkmpe model=pmos_rvt nfin=1}
C {lab_pin.sym} 340 130 0 0 {name=l29 lab=g_m1}
C {lab_pin.sym} 300 160 0 0 {name=l30 lab=clk_in}
C {lab_pin.sym} 340 190 0 0 {name=l31 lab=gkm_p}
C {lab_pin.sym} 340 160 0 0 {name=l32 lab=vdd}
T {master keeper clock device 1 fin} 280 205 0 0 0.2 0.2 {}
C {nfet.sym} 640 160 0 0 {name=Ngkmne model=nmos_rvt nfin=1}
C {lab_pin.sym} 660 130 0 0 {name=l33 lab=g_m1}
C {lab_pin.sym} 620 160 0 0 {name=l34 lab=clkb}
C {lab_pin.sym} 660 190 0 0 {name=l35 lab=gkm_n}
C {lab_pin.sym} 660 160 0 0 {name=l36 lab=vss}
T {master keeper clock device 1 fin} 600 205 0 0 0.2 0.2 {}
C {nfet.sym} 960 160 0 0 {name=Ngkmna model=nmos_rvt nfin=1}
C {lab_pin.sym} 980 130 0 0 {name=l37 lab=gkm_n}
C {lab_pin.sym} 940 160 0 0 {name=l38 lab=g_m2}
C {lab_pin.sym} 980 190 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 980 160 0 0 {name=l40 lab=vss}
T {master keeper 1 fin, weak against the pass gate} 920 205 0 0 0.2 0.2 {}
C {nfet.sym} 1280 160 0 0 {name=Ngtsn model=nmos_rvt nfin=1}
C {lab_pin.sym} 1300 130 0 0 {name=l41 lab=g_m2}
C {lab_pin.sym} 1260 160 0 0 {name=l42 lab=clkb}
C {lab_pin.sym} 1300 190 0 0 {name=l43 lab=en}
C {lab_pin.sym} 1300 160 0 0 {name=l44 lab=vss}
T {gate flop slave pass gate 1 fin} 1240 205 0 0 0.2 0.2 {}
C {pfet.sym} 1600 160 0 0 {name=Ngtsp model=pmos_rvt nfin=1}
C {lab_pin.sym} 1620 130 0 0 {name=l45 lab=g_m2}
C {lab_pin.sym} 1580 160 0 0 {name=l46 lab=clk_in}
C {lab_pin.sym} 1620 190 0 0 {name=l47 lab=en}
C {lab_pin.sym} 1620 160 0 0 {name=l48 lab=vdd}
T {slave pass gate p side 1 fin} 1560 205 0 0 0.2 0.2 {}
C {nfet.sym} 0 320 0 0 {name=Ngisn model=nmos_rvt nfin=1}
C {lab_pin.sym} 20 290 0 0 {name=l49 lab=sq}
C {lab_pin.sym} -20 320 0 0 {name=l50 lab=en}
C {lab_pin.sym} 20 350 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 20 320 0 0 {name=l52 lab=vss}
T {slave inverter 1 fin} -40 365 0 0 0.2 0.2 {}
C {pfet.sym} 320 320 0 0 {name=Ngisp model=pmos_rvt nfin=1}
C {lab_pin.sym} 340 290 0 0 {name=l53 lab=sq}
C {lab_pin.sym} 300 320 0 0 {name=l54 lab=en}
C {lab_pin.sym} 340 350 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 340 320 0 0 {name=l56 lab=vdd}
T {slave inverter p 1 fin} 280 365 0 0 0.2 0.2 {}
C {pfet.sym} 640 320 0 0 {name=Ngkspa model=pmos_rvt nfin=1}
C {lab_pin.sym} 660 290 0 0 {name=l57 lab=gks_p}
C {lab_pin.sym} 620 320 0 0 {name=l58 lab=sq}
C {lab_pin.sym} 660 350 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 660 320 0 0 {name=l60 lab=vdd}
T {slave keeper 1 fin, weak against the pass gate} 600 365 0 0 0.2 0.2 {}
C {pfet.sym} 960 320 0 0 {name=Ngkspe model=pmos_rvt nfin=1}
C {lab_pin.sym} 980 290 0 0 {name=l61 lab=en}
C {lab_pin.sym} 940 320 0 0 {name=l62 lab=clkb}
C {lab_pin.sym} 980 350 0 0 {name=l63 lab=gks_p}
C {lab_pin.sym} 980 320 0 0 {name=l64 lab=vdd}
T {slave keeper clock device 1 fin} 920 365 0 0 0.2 0.2 {}
C {nfet.sym} 1280 320 0 0 {name=Ngksne model=nmos_rvt nfin=1}
C {lab_pin.sym} 1300 290 0 0 {name=l65 lab=en}
C {lab_pin.sym} 1260 320 0 0 {name=l66 lab=clk_in}
C {lab_pin.sym} 1300 350 0 0 {name=l67 lab=gks_n}
C {lab_pin.sym} 1300 320 0 0 {name=l68 lab=vss}
T {slave keeper clock device 1 fin} 1240 365 0 0 0.2 0.2 {}
C {nfet.sym} 1600 320 0 0 {name=Ngksna model=nmos_rvt nfin=1}
C {lab_pin.sym} 1620 290 0 0 {name=l69 lab=gks_n}
C {lab_pin.sym} 1580 320 0 0 {name=l70 lab=sq}
C {lab_pin.sym} 1620 350 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1620 320 0 0 {name=l72 lab=vss}
T {slave keeper 1 fin, weak against the pass gate} 1560 365 0 0 0.2 0.2 {}
C {pfet.sym} 0 480 0 0 {name=Nnap1 model=pmos_rvt nfin=8}
C {lab_pin.sym} 20 450 0 0 {name=l73 lab=gate}
C {lab_pin.sym} -20 480 0 0 {name=l74 lab=clk_in}
C {lab_pin.sym} 20 510 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 20 480 0 0 {name=l76 lab=vdd}
T {gate NAND drives 3 x 24 + 8 fins: clk_in near the output} 40 420 0 0 0.2 0.2 {}
C {pfet.sym} 320 480 0 0 {name=Nnap2 model=pmos_rvt nfin=8}
C {lab_pin.sym} 340 450 0 0 {name=l77 lab=gate}
C {lab_pin.sym} 300 480 0 0 {name=l78 lab=en}
C {lab_pin.sym} 340 510 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 340 480 0 0 {name=l80 lab=vdd}
T {8 fins, stby side, matches Nnap1} 280 525 0 0 0.2 0.2 {}
C {nfet.sym} 640 480 0 0 {name=Nnan1 model=nmos_rvt nfin=12}
C {lab_pin.sym} 660 450 0 0 {name=l81 lab=gate}
C {lab_pin.sym} 620 480 0 0 {name=l82 lab=clk_in}
C {lab_pin.sym} 660 510 0 0 {name=l83 lab=nx}
C {lab_pin.sym} 660 480 0 0 {name=l84 lab=vss}
T {1.5x the p fins for the stack, sets the duty} 680 420 0 0 0.2 0.2 {}
C {nfet.sym} 960 480 0 0 {name=Nnan2 model=nmos_rvt nfin=12}
C {lab_pin.sym} 980 450 0 0 {name=l85 lab=nx}
C {lab_pin.sym} 940 480 0 0 {name=l86 lab=en}
C {lab_pin.sym} 980 510 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 980 480 0 0 {name=l88 lab=vss}
T {12 fins, same stack as Nnan1} 920 525 0 0 0.2 0.2 {}
C {nfet.sym} 1280 480 0 0 {name=Nomn model=nmos_rvt nfin=12}
C {lab_pin.sym} 1300 450 0 0 {name=l89 lab=ck_m}
C {lab_pin.sym} 1260 480 0 0 {name=l90 lab=gate}
C {lab_pin.sym} 1300 510 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 1300 480 0 0 {name=l92 lab=vss}
T {ck_m driver 12/12: a section input is 96 SLVT fins, same for ck_m, ck_s, ck_r} 1320 420 0 0 0.2 0.2 {}
C {pfet.sym} 1600 480 0 0 {name=Nomp model=pmos_rvt nfin=12}
C {lab_pin.sym} 1620 450 0 0 {name=l93 lab=ck_m}
C {lab_pin.sym} 1580 480 0 0 {name=l94 lab=gate}
C {lab_pin.sym} 1620 510 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 1620 480 0 0 {name=l96 lab=vdd}
T {12 fins, pairs with Nomn} 1560 525 0 0 0.2 0.2 {}
C {nfet.sym} 0 640 0 0 {name=Nosn model=nmos_rvt nfin=12}
C {lab_pin.sym} 20 610 0 0 {name=l97 lab=ck_s}
C {lab_pin.sym} -20 640 0 0 {name=l98 lab=gate}
C {lab_pin.sym} 20 670 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 20 640 0 0 {name=l100 lab=vss}
T {ck_s driver 12/12: a section input is 96 SLVT fins, same for ck_m, ck_s, ck_r} 40 580 0 0 0.2 0.2 {}
C {pfet.sym} 320 640 0 0 {name=Nosp model=pmos_rvt nfin=12}
C {lab_pin.sym} 340 610 0 0 {name=l101 lab=ck_s}
C {lab_pin.sym} 300 640 0 0 {name=l102 lab=gate}
C {lab_pin.sym} 340 670 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 340 640 0 0 {name=l104 lab=vdd}
T {12 fins, pairs with Nosn} 280 685 0 0 0.2 0.2 {}
C {nfet.sym} 640 640 0 0 {name=Norn model=nmos_rvt nfin=12}
C {lab_pin.sym} 660 610 0 0 {name=l105 lab=ck_r}
C {lab_pin.sym} 620 640 0 0 {name=l106 lab=gate}
C {lab_pin.sym} 660 670 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 660 640 0 0 {name=l108 lab=vss}
T {ck_r driver 12/12: a section input is 96 SLVT fins, same for ck_m, ck_s, ck_r} 680 580 0 0 0.2 0.2 {}
C {pfet.sym} 960 640 0 0 {name=Norp model=pmos_rvt nfin=12}
C {lab_pin.sym} 980 610 0 0 {name=l109 lab=ck_r}
C {lab_pin.sym} 940 640 0 0 {name=l110 lab=gate}
C {lab_pin.sym} 980 670 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 980 640 0 0 {name=l112 lab=vdd}
T {12 fins, pairs with Norn} 920 685 0 0 0.2 0.2 {}
C {nfet.sym} 1280 640 0 0 {name=Nodn model=nmos_rvt nfin=4}
C {lab_pin.sym} 1300 610 0 0 {name=l113 lab=ck_d}
C {lab_pin.sym} 1260 640 0 0 {name=l114 lab=gate}
C {lab_pin.sym} 1300 670 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 1300 640 0 0 {name=l116 lab=vss}
T {ck_d driver: the divider input is 4 fins} 1320 580 0 0 0.2 0.2 {}
C {pfet.sym} 1600 640 0 0 {name=Nodp model=pmos_rvt nfin=4}
C {lab_pin.sym} 1620 610 0 0 {name=l117 lab=ck_d}
C {lab_pin.sym} 1580 640 0 0 {name=l118 lab=gate}
C {lab_pin.sym} 1620 670 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 1620 640 0 0 {name=l120 lab=vdd}
T {4 fins, pairs with Nodn} 1560 685 0 0 0.2 0.2 {}
