v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 60 0 0 {name=p1 lab=in}
C {ipin.sym} 0 90 0 0 {name=p2 lab=vctl}
C {ipin.sym} 0 120 0 0 {name=p3 lab=stby}
C {opin.sym} 0 150 0 0 {name=p4 lab=edge}
C {iopin.sym} 0 180 0 0 {name=p5 lab=vdd}
C {iopin.sym} 0 210 0 0 {name=p6 lab=vss}
T {INPUT AND STANDBY} 160 20 0 0 0.3 0.3 {}
C {pfet.sym} 200 100 0 0 {name=Nen1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 220 70 0 0 {name=lNen1d lab=en}
C {lab_pin.sym} 180 100 0 0 {name=lNen1g lab=stby}
C {lab_pin.sym} 220 130 0 0 {name=lNen1s lab=vdd}
C {lab_pin.sym} 220 100 0 0 {name=lNen1b lab=vdd}
T {en drives gates only} 160 145 0 0 0.2 0.2 {}
C {nfet.sym} 460 100 0 0 {name=Nen2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 480 70 0 0 {name=lNen2d lab=en}
C {lab_pin.sym} 440 100 0 0 {name=lNen2g lab=stby}
C {lab_pin.sym} 480 130 0 0 {name=lNen2s lab=vss}
C {lab_pin.sym} 480 100 0 0 {name=lNen2b lab=vss}
C {pfet.sym} 720 100 0 0 {name=Ni1 model=pmos_lvt nfin=3}
C {lab_pin.sym} 740 70 0 0 {name=lNi1d lab=inb}
C {lab_pin.sym} 700 100 0 0 {name=lNi1g lab=in}
C {lab_pin.sym} 740 130 0 0 {name=lNi1s lab=vdd}
C {lab_pin.sym} 740 100 0 0 {name=lNi1b lab=vdd}
T {inb = NAND(in, en): high in standby, as if in were low} 680 145 0 0 0.2 0.2 {}
C {pfet.sym} 980 100 0 0 {name=Ni2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1000 70 0 0 {name=lNi2d lab=inb}
C {lab_pin.sym} 960 100 0 0 {name=lNi2g lab=en}
C {lab_pin.sym} 1000 130 0 0 {name=lNi2s lab=vdd}
C {lab_pin.sym} 1000 100 0 0 {name=lNi2b lab=vdd}
C {nfet.sym} 1240 100 0 0 {name=Ni3 model=nmos_lvt nfin=4}
C {lab_pin.sym} 1260 70 0 0 {name=lNi3d lab=inb}
C {lab_pin.sym} 1220 100 0 0 {name=lNi3g lab=in}
C {lab_pin.sym} 1260 130 0 0 {name=lNi3s lab=ni}
C {lab_pin.sym} 1260 100 0 0 {name=lNi3b lab=vss}
C {nfet.sym} 1500 100 0 0 {name=Ni4 model=nmos_lvt nfin=4}
C {lab_pin.sym} 1520 70 0 0 {name=lNi4d lab=ni}
C {lab_pin.sym} 1480 100 0 0 {name=lNi4g lab=en}
C {lab_pin.sym} 1520 130 0 0 {name=lNi4s lab=vss}
C {lab_pin.sym} 1520 100 0 0 {name=lNi4b lab=vss}
T {REFERENCE} 160 220 0 0 0.3 0.3 {}
C {pfet.sym} 200 300 0 0 {name=Ns1 model=pmos_lvt nfin=4}
C {lab_pin.sym} 220 270 0 0 {name=lNs1d lab=cs}
C {lab_pin.sym} 180 300 0 0 {name=lNs1g lab=inb}
C {lab_pin.sym} 220 330 0 0 {name=lNs1s lab=vdd}
C {lab_pin.sym} 220 300 0 0 {name=lNs1b lab=vdd}
T {Cs charged to vdd while in is high} 160 345 0 0 0.2 0.2 {}
C {nfet.sym} 460 300 0 0 {name=Ns2 model=nmos_lvt nfin=4}
C {lab_pin.sym} 480 270 0 0 {name=lNs2d lab=cs}
C {lab_pin.sym} 440 300 0 0 {name=lNs2g lab=inb}
C {lab_pin.sym} 480 330 0 0 {name=lNs2s lab=nb}
C {lab_pin.sym} 480 300 0 0 {name=lNs2b lab=vss}
T {dumped into nb while in is low; 2 fins left the dump 8% short at 60% input} 420 345 0 0 0.2 0.2 {}
C {capa.sym} 720 300 0 0 {name=Cs value="\{10f*cfac\}" m=1}
C {lab_pin.sym} 720 270 0 0 {name=lCs1 lab=cs}
C {lab_pin.sym} 720 330 0 0 {name=lCs2 lab=vss}
T {Iref = f Cs (vdd - V(nb)), 17 uA at 3.2 GHz at tt} 680 345 0 0 0.2 0.2 {}
C {nfet.sym} 980 300 0 0 {name=Nd1 model=nmos_slvt nfin=4}
C {lab_pin.sym} 1000 270 0 0 {name=lNd1d lab=nb}
C {lab_pin.sym} 960 300 0 0 {name=lNd1g lab=nb}
C {lab_pin.sym} 1000 330 0 0 {name=lNd1s lab=nd}
C {lab_pin.sym} 1000 300 0 0 {name=lNd1b lab=vss}
T {SLVT diode, so vdd - V(nb) is large and moves little over the corners} 940 345 0 0 0.2 0.2 {}
C {nfet.sym} 1240 300 0 0 {name=Nd2 model=nmos_lvt nfin=16}
C {lab_pin.sym} 1260 270 0 0 {name=lNd2d lab=nd}
C {lab_pin.sym} 1220 300 0 0 {name=lNd2g lab=en}
C {lab_pin.sym} 1260 330 0 0 {name=lNd2s lab=vss}
C {lab_pin.sym} 1260 300 0 0 {name=lNd2b lab=vss}
T {cut in standby, so nb holds its charge; 16 fins keep nd near 0 V, as under the mirrors} 1200 345 0 0 0.2 0.2 {}
C {capa.sym} 1500 300 0 0 {name=Cbias value="\{500f*cfac\}" m=1}
C {lab_pin.sym} 1500 270 0 0 {name=lCbias1 lab=nb}
C {lab_pin.sym} 1500 330 0 0 {name=lCbias2 lab=vss}
T {holds nb; each dump moves it by about 7 mV} 1460 345 0 0 0.2 0.2 {}
T {RISING RAMP} 160 420 0 0 0.3 0.3 {}
C {pfet.sym} 200 500 0 0 {name=Nr1 model=pmos_lvt nfin=16}
C {lab_pin.sym} 220 470 0 0 {name=lNr1d lab=r}
C {lab_pin.sym} 180 500 0 0 {name=lNr1g lab=z}
C {lab_pin.sym} 220 530 0 0 {name=lNr1s lab=vdd}
C {lab_pin.sym} 220 500 0 0 {name=lNr1b lab=vdd}
T {precharge from 0 V after the crossing} 160 545 0 0 0.2 0.2 {}
C {nfet.sym} 460 500 0 0 {name=Nr2 model=nmos_slvt nfin=32}
C {lab_pin.sym} 480 470 0 0 {name=lNr2d lab=r}
C {lab_pin.sym} 440 500 0 0 {name=lNr2g lab=nb}
C {lab_pin.sym} 480 530 0 0 {name=lNr2s lab=rs}
C {lab_pin.sym} 480 500 0 0 {name=lNr2b lab=vss}
T {8 x Iref, about 5 V/ns} 420 545 0 0 0.2 0.2 {}
C {nfet.sym} 720 500 0 0 {name=Nr3 model=nmos_lvt nfin=32}
C {lab_pin.sym} 740 470 0 0 {name=lNr3d lab=rs}
C {lab_pin.sym} 700 500 0 0 {name=lNr3g lab=z}
C {lab_pin.sym} 740 530 0 0 {name=lNr3s lab=vss}
C {lab_pin.sym} 740 500 0 0 {name=lNr3b lab=vss}
T {switch below the sink, 1:1 with it} 680 545 0 0 0.2 0.2 {}
C {capa.sym} 980 500 0 0 {name=Cr value="\{20f*cfac\}" m=1}
C {lab_pin.sym} 980 470 0 0 {name=lCr1 lab=r}
C {lab_pin.sym} 980 530 0 0 {name=lCr2 lab=vss}
T {sets the rising-edge delay, 0.28 T to the latch threshold} 940 545 0 0 0.2 0.2 {}
T {FALLING RAMP} 160 620 0 0 0.3 0.3 {}
C {pfet.sym} 200 700 0 0 {name=Nf1 model=pmos_lvt nfin=16}
C {lab_pin.sym} 220 670 0 0 {name=lNf1d lab=f}
C {lab_pin.sym} 180 700 0 0 {name=lNf1g lab=x}
C {lab_pin.sym} 220 730 0 0 {name=lNf1s lab=vdd}
C {lab_pin.sym} 220 700 0 0 {name=lNf1b lab=vdd}
T {fast precharge, so k is raised only after f is up} 160 745 0 0 0.2 0.2 {}
C {nfet.sym} 460 700 0 0 {name=Nf2 model=nmos_slvt nfin=21}
C {lab_pin.sym} 480 670 0 0 {name=lNf2d lab=f}
C {lab_pin.sym} 440 700 0 0 {name=lNf2g lab=nb}
C {lab_pin.sym} 480 730 0 0 {name=lNf2s lab=fs}
C {lab_pin.sym} 480 700 0 0 {name=lNf2b lab=vss}
T {5.25 x Iref; sets Kc with Ck, and the longest ramp} 420 745 0 0 0.2 0.2 {}
C {nfet.sym} 720 700 0 0 {name=Nf3 model=nmos_lvt nfin=21}
C {lab_pin.sym} 740 670 0 0 {name=lNf3d lab=fs}
C {lab_pin.sym} 700 700 0 0 {name=lNf3g lab=x}
C {lab_pin.sym} 740 730 0 0 {name=lNf3s lab=vss}
C {lab_pin.sym} 740 700 0 0 {name=lNf3b lab=vss}
C {capa.sym} 980 700 0 0 {name=Cfall value="\{3f*cfac\}" m=1}
C {lab_pin.sym} 980 670 0 0 {name=lCfall1 lab=f}
C {lab_pin.sym} 980 730 0 0 {name=lCfall2 lab=vss}
C {capa.sym} 1240 700 0 0 {name=Ck value="\{40f*cfac\}" m=1}
C {lab_pin.sym} 1240 670 0 0 {name=lCk1 lab=f}
C {lab_pin.sym} 1240 730 0 0 {name=lCk2 lab=k}
T {kick capacitor, most of the ramp node} 1200 745 0 0 0.2 0.2 {}
C {res.sym} 1500 700 0 0 {name=Rbleed value="\{1g*rfac\}" m=1}
C {lab_pin.sym} 1500 670 0 0 {name=lRbleed1 lab=f}
C {lab_pin.sym} 1500 730 0 0 {name=lRbleed2 lab=vss}
T {defines f at DC with the clock stopped; without it the operating point failed at ss, -40 C} 1460 745 0 0 0.2 0.2 {}
T {KICK LEVEL} 160 820 0 0 0.3 0.3 {}
C {nfet.sym} 200 900 0 0 {name=Nv1 model=nmos_slvt nfin=64}
C {lab_pin.sym} 220 870 0 0 {name=lNv1d lab=vdd}
C {lab_pin.sym} 180 900 0 0 {name=lNv1g lab=vctl}
C {lab_pin.sym} 220 930 0 0 {name=lNv1s lab=kv}
C {lab_pin.sym} 220 900 0 0 {name=lNv1b lab=vss}
T {follower, kv = vctl - 0.17 V; 64 fins for a low Vgs; the only load on vctl} 160 945 0 0 0.2 0.2 {}
C {nfet.sym} 460 900 0 0 {name=Nv2 model=nmos_slvt nfin=4}
C {lab_pin.sym} 480 870 0 0 {name=lNv2d lab=kv}
C {lab_pin.sym} 440 900 0 0 {name=lNv2g lab=nb}
C {lab_pin.sym} 480 930 0 0 {name=lNv2s lab=nd}
C {lab_pin.sym} 480 900 0 0 {name=lNv2b lab=vss}
T {sink, about Iref, carries off what f still couples into k} 420 945 0 0 0.2 0.2 {}
C {capa.sym} 720 900 0 0 {name=Ckv value="\{50f*cfac\}" m=1}
C {lab_pin.sym} 720 870 0 0 {name=lCkv1 lab=kv}
C {lab_pin.sym} 720 930 0 0 {name=lCkv2 lab=vss}
C {nfet.sym} 980 900 0 0 {name=Nk7 model=nmos_slvt nfin=32}
C {lab_pin.sym} 1000 870 0 0 {name=lNk7d lab=k}
C {lab_pin.sym} 960 900 0 0 {name=lNk7g lab=kp}
C {lab_pin.sym} 1000 930 0 0 {name=lNk7s lab=kv}
C {lab_pin.sym} 1000 900 0 0 {name=lNk7b lab=vss}
T {NMOS pass, since kv can be near 0 V; 32 fins so k reaches kv within the 125 ps high phase at 40% input} 940 945 0 0 0.2 0.2 {}
C {nfet.sym} 1240 900 0 0 {name=Nk3 model=nmos_lvt nfin=24}
C {lab_pin.sym} 1260 870 0 0 {name=lNk3d lab=k}
C {lab_pin.sym} 1220 900 0 0 {name=lNk3g lab=x}
C {lab_pin.sym} 1260 930 0 0 {name=lNk3s lab=vss}
C {lab_pin.sym} 1260 900 0 0 {name=lNk3b lab=vss}
T {the kick: k to 0 V within 8 ps of x} 1200 945 0 0 0.2 0.2 {}
C {nfet.sym} 1500 900 0 0 {name=Nk4 model=nmos_lvt nfin=24}
C {lab_pin.sym} 1520 870 0 0 {name=lNk4d lab=k}
C {lab_pin.sym} 1480 900 0 0 {name=lNk4g lab=fl}
C {lab_pin.sym} 1520 930 0 0 {name=lNk4s lab=vss}
C {lab_pin.sym} 1520 900 0 0 {name=lNk4b lab=vss}
T {holds k against f rising through Ck (about 0.5 mA)} 1460 945 0 0 0.2 0.2 {}
T {KICK RELEASE} 160 1020 0 0 0.3 0.3 {}
C {pfet.sym} 200 1100 0 0 {name=Nl1 model=pmos_slvt nfin=8}
C {lab_pin.sym} 220 1070 0 0 {name=lNl1d lab=fl1}
C {lab_pin.sym} 180 1100 0 0 {name=lNl1g lab=f}
C {lab_pin.sym} 220 1130 0 0 {name=lNl1s lab=vdd}
C {lab_pin.sym} 220 1100 0 0 {name=lNl1b lab=vdd}
T {threshold near 0.45 V, so k stays low until f is nearly up} 160 1145 0 0 0.2 0.2 {}
C {nfet.sym} 460 1100 0 0 {name=Nl2 model=nmos_rvt nfin=1}
C {lab_pin.sym} 480 1070 0 0 {name=lNl2d lab=fl1}
C {lab_pin.sym} 440 1100 0 0 {name=lNl2g lab=f}
C {lab_pin.sym} 480 1130 0 0 {name=lNl2s lab=vss}
C {lab_pin.sym} 480 1100 0 0 {name=lNl2b lab=vss}
T {single device: a stack left its middle node unsolved at ss, -40 C} 420 1145 0 0 0.2 0.2 {}
C {pfet.sym} 720 1100 0 0 {name=Nl3 model=pmos_lvt nfin=2}
C {lab_pin.sym} 740 1070 0 0 {name=lNl3d lab=fl2}
C {lab_pin.sym} 700 1100 0 0 {name=lNl3g lab=fl1}
C {lab_pin.sym} 740 1130 0 0 {name=lNl3s lab=vdd}
C {lab_pin.sym} 740 1100 0 0 {name=lNl3b lab=vdd}
C {nfet.sym} 980 1100 0 0 {name=Nl4 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1000 1070 0 0 {name=lNl4d lab=fl2}
C {lab_pin.sym} 960 1100 0 0 {name=lNl4g lab=fl1}
C {lab_pin.sym} 1000 1130 0 0 {name=lNl4s lab=vss}
C {lab_pin.sym} 1000 1100 0 0 {name=lNl4b lab=vss}
C {pfet.sym} 1240 1100 0 0 {name=Nl5 model=pmos_lvt nfin=4}
C {lab_pin.sym} 1260 1070 0 0 {name=lNl5d lab=fl}
C {lab_pin.sym} 1220 1100 0 0 {name=lNl5g lab=fl2}
C {lab_pin.sym} 1260 1130 0 0 {name=lNl5s lab=vdd}
C {lab_pin.sym} 1260 1100 0 0 {name=lNl5b lab=vdd}
T {fl is high while f is low} 1200 1145 0 0 0.2 0.2 {}
C {nfet.sym} 1500 1100 0 0 {name=Nl6 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1520 1070 0 0 {name=lNl6d lab=fl}
C {lab_pin.sym} 1480 1100 0 0 {name=lNl6g lab=fl2}
C {lab_pin.sym} 1520 1130 0 0 {name=lNl6s lab=vss}
C {lab_pin.sym} 1520 1100 0 0 {name=lNl6b lab=vss}
C {nfet.sym} 1760 1100 0 0 {name=Nk1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1780 1070 0 0 {name=lNk1d lab=kp}
C {lab_pin.sym} 1740 1100 0 0 {name=lNk1g lab=x}
C {lab_pin.sym} 1780 1130 0 0 {name=lNk1s lab=vss}
C {lab_pin.sym} 1780 1100 0 0 {name=lNk1b lab=vss}
T {kp = NOR(x, fl): k joins kv only with f up and not yet released} 1720 1145 0 0 0.2 0.2 {}
C {nfet.sym} 2020 1100 0 0 {name=Nk2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 2040 1070 0 0 {name=lNk2d lab=kp}
C {lab_pin.sym} 2000 1100 0 0 {name=lNk2g lab=fl}
C {lab_pin.sym} 2040 1130 0 0 {name=lNk2s lab=vss}
C {lab_pin.sym} 2040 1100 0 0 {name=lNk2b lab=vss}
C {pfet.sym} 2280 1100 0 0 {name=Nk5 model=pmos_lvt nfin=6}
C {lab_pin.sym} 2300 1070 0 0 {name=lNk5d lab=kp}
C {lab_pin.sym} 2260 1100 0 0 {name=lNk5g lab=x}
C {lab_pin.sym} 2300 1130 0 0 {name=lNk5s lab=nk}
C {lab_pin.sym} 2300 1100 0 0 {name=lNk5b lab=vdd}
C {pfet.sym} 2540 1100 0 0 {name=Nk6 model=pmos_lvt nfin=6}
C {lab_pin.sym} 2560 1070 0 0 {name=lNk6d lab=nk}
C {lab_pin.sym} 2520 1100 0 0 {name=lNk6g lab=fl}
C {lab_pin.sym} 2560 1130 0 0 {name=lNk6s lab=vdd}
C {lab_pin.sym} 2560 1100 0 0 {name=lNk6b lab=vdd}
T {LATCH} 160 1220 0 0 0.3 0.3 {}
C {pfet.sym} 200 1300 0 0 {name=Na1 model=pmos_lvt nfin=2}
C {lab_pin.sym} 220 1270 0 0 {name=lNa1d lab=a}
C {lab_pin.sym} 180 1300 0 0 {name=lNa1g lab=r}
C {lab_pin.sym} 220 1330 0 0 {name=lNa1s lab=vdd}
C {lab_pin.sym} 220 1300 0 0 {name=lNa1b lab=vdd}
T {a = NAND(r, edge): r ending at this threshold sets the strobe} 160 1345 0 0 0.2 0.2 {}
C {pfet.sym} 460 1300 0 0 {name=Na2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 480 1270 0 0 {name=lNa2d lab=a}
C {lab_pin.sym} 440 1300 0 0 {name=lNa2g lab=edge}
C {lab_pin.sym} 480 1330 0 0 {name=lNa2s lab=vdd}
C {lab_pin.sym} 480 1300 0 0 {name=lNa2b lab=vdd}
C {nfet.sym} 720 1300 0 0 {name=Na3 model=nmos_lvt nfin=3}
C {lab_pin.sym} 740 1270 0 0 {name=lNa3d lab=a}
C {lab_pin.sym} 700 1300 0 0 {name=lNa3g lab=r}
C {lab_pin.sym} 740 1330 0 0 {name=lNa3s lab=na}
C {lab_pin.sym} 740 1300 0 0 {name=lNa3b lab=vss}
C {nfet.sym} 980 1300 0 0 {name=Na4 model=nmos_lvt nfin=3}
C {lab_pin.sym} 1000 1270 0 0 {name=lNa4d lab=na}
C {lab_pin.sym} 960 1300 0 0 {name=lNa4g lab=edge}
C {lab_pin.sym} 1000 1330 0 0 {name=lNa4s lab=vss}
C {lab_pin.sym} 1000 1300 0 0 {name=lNa4b lab=vss}
C {pfet.sym} 1240 1300 0 0 {name=Nb1 model=pmos_lvt nfin=10}
C {lab_pin.sym} 1260 1270 0 0 {name=lNb1d lab=edge}
C {lab_pin.sym} 1220 1300 0 0 {name=lNb1g lab=f}
C {lab_pin.sym} 1260 1330 0 0 {name=lNb1s lab=vdd}
C {lab_pin.sym} 1260 1300 0 0 {name=lNb1b lab=vdd}
T {edge = NAND(f, a); 10 fins put the f threshold near 0.36 V, just under the largest kick} 1200 1345 0 0 0.2 0.2 {}
C {pfet.sym} 1500 1300 0 0 {name=Nb2 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1520 1270 0 0 {name=lNb2d lab=edge}
C {lab_pin.sym} 1480 1300 0 0 {name=lNb2g lab=a}
C {lab_pin.sym} 1520 1330 0 0 {name=lNb2s lab=vdd}
C {lab_pin.sym} 1520 1300 0 0 {name=lNb2b lab=vdd}
C {nfet.sym} 1760 1300 0 0 {name=Nb3 model=nmos_lvt nfin=3}
C {lab_pin.sym} 1780 1270 0 0 {name=lNb3d lab=edge}
C {lab_pin.sym} 1740 1300 0 0 {name=lNb3g lab=f}
C {lab_pin.sym} 1780 1330 0 0 {name=lNb3s lab=nbb}
C {lab_pin.sym} 1780 1300 0 0 {name=lNb3b lab=vss}
C {nfet.sym} 2020 1300 0 0 {name=Nb4 model=nmos_lvt nfin=3}
C {lab_pin.sym} 2040 1270 0 0 {name=lNb4d lab=nbb}
C {lab_pin.sym} 2000 1300 0 0 {name=lNb4g lab=a}
C {lab_pin.sym} 2040 1330 0 0 {name=lNb4s lab=vss}
C {lab_pin.sym} 2040 1300 0 0 {name=lNb4b lab=vss}
T {FALLING RAMP RELEASE} 160 1420 0 0 0.3 0.3 {}
C {pfet.sym} 200 1500 0 0 {name=Ny1 model=pmos_lvt nfin=2}
C {lab_pin.sym} 220 1470 0 0 {name=lNy1d lab=y}
C {lab_pin.sym} 180 1500 0 0 {name=lNy1g lab=a}
C {lab_pin.sym} 220 1530 0 0 {name=lNy1s lab=vdd}
C {lab_pin.sym} 220 1500 0 0 {name=lNy1b lab=vdd}
T {y low while the strobe is high and the next rising ramp still runs; weak PMOS on r, so y rises only after r has set the latch} 160 1545 0 0 0.2 0.2 {}
C {pfet.sym} 460 1500 0 0 {name=Ny2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 480 1470 0 0 {name=lNy2d lab=y}
C {lab_pin.sym} 440 1500 0 0 {name=lNy2g lab=r}
C {lab_pin.sym} 480 1530 0 0 {name=lNy2s lab=vdd}
C {lab_pin.sym} 480 1500 0 0 {name=lNy2b lab=vdd}
C {nfet.sym} 720 1500 0 0 {name=Ny3 model=nmos_lvt nfin=4}
C {lab_pin.sym} 740 1470 0 0 {name=lNy3d lab=y}
C {lab_pin.sym} 700 1500 0 0 {name=lNy3g lab=a}
C {lab_pin.sym} 740 1530 0 0 {name=lNy3s lab=ny}
C {lab_pin.sym} 740 1500 0 0 {name=lNy3b lab=vss}
C {nfet.sym} 980 1500 0 0 {name=Ny4 model=nmos_lvt nfin=4}
C {lab_pin.sym} 1000 1470 0 0 {name=lNy4d lab=ny}
C {lab_pin.sym} 960 1500 0 0 {name=lNy4g lab=r}
C {lab_pin.sym} 1000 1530 0 0 {name=lNy4s lab=vss}
C {lab_pin.sym} 1000 1500 0 0 {name=lNy4b lab=vss}
C {pfet.sym} 1240 1500 0 0 {name=Nx1 model=pmos_lvt nfin=8}
C {lab_pin.sym} 1260 1470 0 0 {name=lNx1d lab=x}
C {lab_pin.sym} 1220 1500 0 0 {name=lNx1g lab=in}
C {lab_pin.sym} 1260 1530 0 0 {name=lNx1s lab=vdd}
C {lab_pin.sym} 1260 1500 0 0 {name=lNx1b lab=vdd}
T {x = NAND3(in, en, y): one gate from in to the release, so the ramp may outlast the low phase} 1200 1545 0 0 0.2 0.2 {}
C {pfet.sym} 1500 1500 0 0 {name=Nx2 model=pmos_lvt nfin=8}
C {lab_pin.sym} 1520 1470 0 0 {name=lNx2d lab=x}
C {lab_pin.sym} 1480 1500 0 0 {name=lNx2g lab=y}
C {lab_pin.sym} 1520 1530 0 0 {name=lNx2s lab=vdd}
C {lab_pin.sym} 1520 1500 0 0 {name=lNx2b lab=vdd}
C {pfet.sym} 1760 1500 0 0 {name=Nx5 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1780 1470 0 0 {name=lNx5d lab=x}
C {lab_pin.sym} 1740 1500 0 0 {name=lNx5g lab=en}
C {lab_pin.sym} 1780 1530 0 0 {name=lNx5s lab=vdd}
C {lab_pin.sym} 1780 1500 0 0 {name=lNx5b lab=vdd}
C {nfet.sym} 2020 1500 0 0 {name=Nx3 model=nmos_lvt nfin=12}
C {lab_pin.sym} 2040 1470 0 0 {name=lNx3d lab=x}
C {lab_pin.sym} 2000 1500 0 0 {name=lNx3g lab=in}
C {lab_pin.sym} 2040 1530 0 0 {name=lNx3s lab=nx}
C {lab_pin.sym} 2040 1500 0 0 {name=lNx3b lab=vss}
C {nfet.sym} 2280 1500 0 0 {name=Nx4 model=nmos_lvt nfin=12}
C {lab_pin.sym} 2300 1470 0 0 {name=lNx4d lab=nx}
C {lab_pin.sym} 2260 1500 0 0 {name=lNx4g lab=y}
C {lab_pin.sym} 2300 1530 0 0 {name=lNx4s lab=nx2}
C {lab_pin.sym} 2300 1500 0 0 {name=lNx4b lab=vss}
C {nfet.sym} 2540 1500 0 0 {name=Nx6 model=nmos_lvt nfin=12}
C {lab_pin.sym} 2560 1470 0 0 {name=lNx6d lab=nx2}
C {lab_pin.sym} 2520 1500 0 0 {name=lNx6g lab=en}
C {lab_pin.sym} 2560 1530 0 0 {name=lNx6s lab=vss}
C {lab_pin.sym} 2560 1500 0 0 {name=lNx6b lab=vss}
T {RISING RAMP RUN} 160 1620 0 0 0.3 0.3 {}
C {pfet.sym} 200 1700 0 0 {name=Nq1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 220 1670 0 0 {name=lNq1d lab=q}
C {lab_pin.sym} 180 1700 0 0 {name=lNq1g lab=r}
C {lab_pin.sym} 220 1730 0 0 {name=lNq1s lab=vdd}
C {lab_pin.sym} 220 1700 0 0 {name=lNq1b lab=vdd}
T {q = NAND(z, r); weak PMOS, so r must fall near 0.2 V, well past the latch threshold} 160 1745 0 0 0.2 0.2 {}
C {pfet.sym} 460 1700 0 0 {name=Nq2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 480 1670 0 0 {name=lNq2d lab=q}
C {lab_pin.sym} 440 1700 0 0 {name=lNq2g lab=z}
C {lab_pin.sym} 480 1730 0 0 {name=lNq2s lab=vdd}
C {lab_pin.sym} 480 1700 0 0 {name=lNq2b lab=vdd}
C {nfet.sym} 720 1700 0 0 {name=Nq3 model=nmos_lvt nfin=4}
C {lab_pin.sym} 740 1670 0 0 {name=lNq3d lab=q}
C {lab_pin.sym} 700 1700 0 0 {name=lNq3g lab=r}
C {lab_pin.sym} 740 1730 0 0 {name=lNq3s lab=nq}
C {lab_pin.sym} 740 1700 0 0 {name=lNq3b lab=vss}
C {nfet.sym} 980 1700 0 0 {name=Nq4 model=nmos_lvt nfin=4}
C {lab_pin.sym} 1000 1670 0 0 {name=lNq4d lab=nq}
C {lab_pin.sym} 960 1700 0 0 {name=lNq4g lab=z}
C {lab_pin.sym} 1000 1730 0 0 {name=lNq4s lab=vss}
C {lab_pin.sym} 1000 1700 0 0 {name=lNq4b lab=vss}
C {pfet.sym} 1240 1700 0 0 {name=Nz1 model=pmos_lvt nfin=6}
C {lab_pin.sym} 1260 1670 0 0 {name=lNz1d lab=z}
C {lab_pin.sym} 1220 1700 0 0 {name=lNz1g lab=inb}
C {lab_pin.sym} 1260 1730 0 0 {name=lNz1s lab=vdd}
C {lab_pin.sym} 1260 1700 0 0 {name=lNz1b lab=vdd}
T {z = in OR (z AND r): the ramp runs on past the fall of in until it has crossed, as at ss, -40 C with 40% input} 1200 1745 0 0 0.2 0.2 {}
C {pfet.sym} 1500 1700 0 0 {name=Nz2 model=pmos_lvt nfin=6}
C {lab_pin.sym} 1520 1670 0 0 {name=lNz2d lab=z}
C {lab_pin.sym} 1480 1700 0 0 {name=lNz2g lab=q}
C {lab_pin.sym} 1520 1730 0 0 {name=lNz2s lab=vdd}
C {lab_pin.sym} 1520 1700 0 0 {name=lNz2b lab=vdd}
C {nfet.sym} 1760 1700 0 0 {name=Nz3 model=nmos_lvt nfin=8}
C {lab_pin.sym} 1780 1670 0 0 {name=lNz3d lab=z}
C {lab_pin.sym} 1740 1700 0 0 {name=lNz3g lab=inb}
C {lab_pin.sym} 1780 1730 0 0 {name=lNz3s lab=nz}
C {lab_pin.sym} 1780 1700 0 0 {name=lNz3b lab=vss}
C {nfet.sym} 2020 1700 0 0 {name=Nz4 model=nmos_lvt nfin=8}
C {lab_pin.sym} 2040 1670 0 0 {name=lNz4d lab=nz}
C {lab_pin.sym} 2000 1700 0 0 {name=lNz4g lab=q}
C {lab_pin.sym} 2040 1730 0 0 {name=lNz4s lab=vss}
C {lab_pin.sym} 2040 1700 0 0 {name=lNz4b lab=vss}
