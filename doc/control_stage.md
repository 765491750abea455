# Control stage and strobe driver

## Design

The control stage (`duty_ctrl`) moves only the falling edge of the slave's strobe path. Each edge of `in` releases its own ramp capacitor, and each ramp ends at the threshold of a gate of the strobe latch, with no comparator:

- The rise of `in` releases `r`, precharged to vdd, which a mirrored current discharges. When `r` passes the threshold of NAND `a` (about 0.3 V) it sets the strobe latch. This is the rising edge of the strobe, and vctl does not touch it.
- The fall of `in` releases `f`, also precharged to vdd. At the same moment the bottom plate `k` of the kick capacitor Ck falls from `kv` to 0 V, so `f` starts lower by kv·Ck/C(f). A mirrored current then discharges `f`, and when it passes the threshold of NAND `edge` (about 0.36 V) the latch resets. `kv` is vctl less the gate-source voltage of an NMOS source follower, so a higher vctl gives a larger kick, an earlier crossing and a narrower strobe.

The edge shift is Ck·Δkv/If, and both ramp currents are copies of one switched-capacitor reference. Cs (10 fF) is charged to vdd while `in` is high and dumped into an SLVT diode with 500 fF on its gate while `in` is low, so the reference is f·Cs·(vdd − V(nb)), about 17 µA at 3.2 GHz at tt. The falling ramp runs on 5.25 times that current, so the shift as a fraction of T is Ck·Δkv/(5.25·Cs·(vdd − V(nb))), a ratio of capacitors of the same kind times a ratio of voltages, and nearly the same at both frequencies. There is no servo amplifier. The rising ramp runs on 8 times the reference and spans about 0.25 T down to the latch threshold.

The two ramps have their own capacitors, switches and resets:

- `r` runs while `z` is high, with z = in OR (z AND r). The ramp therefore runs on past the fall of `in` until it has fallen near 0.2 V, well past the latch threshold, and is precharged only then (at ss, −40 °C and 40% input the rising ramp ends after `in` has fallen).
- `f` runs while `x` is high, with x = NAND3(in, en, y) and y = NAND(a, r). It is released one gate after the fall of `in`, and precharged while `in` is high unless the strobe is still high and the next rising ramp has not yet crossed. The falling ramp may therefore run past the next rise of `in`, which the wide end with 60% input needs.
- `kv` is an NMOS follower (gate vctl, the only device on vctl) with 50 fF and a small sink. The follower can only source current, so `k` is held at 0 V while `f` is precharged and joins `kv` through an NMOS pass gate only after `f` is up (kp = NOR(x, fl), with fl the inverted and delayed level of `f`). Otherwise the rise of `f` pumps charge through Ck into `kv`, which the first try did (see below).
- The latch is a NAND pair, a = NAND(r, edge) and edge = NAND(f, a). `edge` is low while the strobe is high.

The driver (`duty_drv`) keeps its circuit: a NOR with stby, then strobeb and strobe. Its inverters were enlarged (strobeb 8/6 fins, strobe 28/24 fins), because the driver delay adds to both edges and so to the insertion delay, and because the falling path's own minimum sets how far the rising path must be delayed.

| Port | Cell | Dir | Meaning |
|---|---|---|---|
| in | duty_ctrl | in | Slave's strobe path |
| vctl | duty_ctrl | in | Control voltage, gate load only (one 64-fin SLVT gate) |
| stby | both | in | Standby: every current path off, strobe low |
| edge | duty_ctrl, duty_drv | out, in | Low while the strobe is high |
| strobe, strobeb | duty_drv | out | Strobe into 20 fF and its complement |
| vdd, vss | both | supply | |

| Element | Value | Reason |
|---|---|---|
| Cs, Cbias | 10 fF, 500 fF (·cfac) | reference of about 17 µA at 3.2 GHz; the ripple of nb is 7 to 10 mV a cycle and it settles in about 2 ns |
| Reference diode, cut switch | 4 SLVT fins, 16 LVT fins | SLVT so that vdd − V(nb) is large and moves little with the corner; the cut switch keeps nd near 0 V, as under the mirrors |
| Rising ramp: Cr, mirror, switch, precharge | 20 fF, 32 SLVT, 32 LVT, 16 LVT fins | 8 times the reference, about 5 V/ns, crossing near 0.25 T |
| Falling ramp: Ck, Cfall, mirror, switch, precharge | 40 fF, 3 fF, 21 SLVT, 21 LVT, 16 LVT fins | Ck is most of the node, so the kick spans the range; 5.25 times the reference, which bounds the longest ramp |
| Follower, sink, kv capacitor | 64 SLVT fins, 4 SLVT fins, 50 fF | low gate-source voltage, so kv follows vctl down to about 0.15 V |
| Kick pull-downs | 24 + 24 LVT fins | the kick within about 8 ps, and k held against f's precharge (about 0.5 mA through Ck) |
| Kick pass gate, release NOR | 32 SLVT fins; 6-fin PMOS stack | k reaches kv within the 125 ps high phase at 40% input, 3.2 GHz |
| Latch NAND `edge` | 10-fin PMOS on f | puts the f threshold near 0.36 V, just under the start of f at the largest kick |
| Bleed on f | 1 GΩ (·rfac) | defines f at DC with the clock stopped |

`duty_ctrl` has 57 FinFETs, six capacitors and one resistor. `duty_drv` has 8 FinFETs.

## Results

The figures of this section are those of the stage as built (commit c13eee7). Attempts at ss (below) records a wider wide end that is not in the built stage. Every figure comes from the schematic (transistors with 0.15 fF on every internal net, no mismatch) in the open-loop bench `benches/control_stage.py` at commit c13eee7, run as `signoff sim benches/blocks.toml control_stage` at the corner named (runs k-tt, k-ss and k-ff under build/signoff; the crossings through `make crossing-control-stage`). The bench drives `in` from a 50 Ω source with 20 ps edges through two inverters and loads the strobe with 20 fF. Each run starts from a DC operating point without .ic or .nodeset, settles for 15 ns at 50% input and vctl = vdd/2, and then steps the input duty (40, 50, 60%) and vctl (vdd/2 − 0.25 V to vdd/2 + 0.25 V, nine points, up and down in turn) every three cycles, averaging the last two. Kc is the negated slope of duty against vctl over vdd/2 ± 0.1 V. The insertion delay is from the rise of `in` to the rise of the strobe at 50% input and vctl = vdd/2, and its worst over all steps.

| Figure | tt | ss (125 °C) | ff (−40 °C) | Requirement |
|---|---|---|---|---|
| Kc at 2.4 GHz, 40 / 50 / 60% input (/V) | 1.15 / 1.27 / 1.39 | 0.93 / 1.20 / 1.46 | 1.15 / 1.20 / 1.27 | about 1.0 to 1.4 |
| Kc at 3.2 GHz, 40 / 50 / 60% input (/V) | 1.07 / 1.26 / 1.44 | 0.71 / 1.21 / 1.76 | 1.15 / 1.24 / 1.33 | about 1.0 to 1.4 |
| Insertion delay, 2.4 / 3.2 GHz (ps) | 163 / 143 | 191 / 180 | 145 / 124 | at most T/2 (208 / 156) |
| Worst insertion over the sweep, 2.4 / 3.2 GHz (% of T) | 40.2 / 54.6 | 47.8 / 109.2 | 35.6 / 45.0 | at most 50 |
| Non-monotonic steps (both frequencies) | 1 | 0 | 0 | 0 |
| Power of stage and driver, 2.4 / 3.2 GHz (mW) | 0.136 / 0.175 | 0.129 / 0.157 | 0.147 / 0.192 | at most 0.2 at 3.2 GHz, tt |
| Lowest peak of the narrowest pulse (fraction of vdd) | 1.01 | 1.01 | 1.02 | full swing |
| Standby current (nA) | 185 | 963 | 100 | nA |
| Ready after standby exit (ns) | 2.99 | 3.30 | 2.67 | at most 5 |

Range ends as strobe duty in percent, wide end at the lowest vctl and narrow end at the highest (vdd/2 ± 0.25 V):

| Input duty | tt 2.4 GHz | tt 3.2 GHz | ss 2.4 GHz | ss 3.2 GHz | ff 2.4 GHz | ff 3.2 GHz |
|---|---|---|---|---|---|---|
| 40% | 61.2 / 14.9 | 61.6 / 16.9 | 55.7 / 18.2 | 53.0 / 28.0 | 62.2 / 15.7 | 63.3 / 15.4 |
| 50% | 72.6 / 23.7 | 73.1 / 23.2 | 67.1 / 23.0 | 63.8 / 23.9 | 73.8 / 25.4 | 74.9 / 24.4 |
| 60% | 83.2 / 33.6 | 68.3 / 31.4 | 77.5 / 29.9 | 81.7 / 24.5 | 84.9 / 35.9 | 80.5 / 34.5 |

The requirement is 26 points either side of the input duty (66 / 14, 76 / 24 and 86 / 34). The narrow side is met or nearly met at tt and ff (within 3 points) and at ss with 50% and 60% input, and missed at ss with 40% input (28.0% at 3.2 GHz). The wide side is short everywhere, by 1 to 13 points. The one non-monotonic step at tt is the lowest vctl with 60% input at 3.2 GHz: there the falling ramp ends after the next rising ramp has crossed, the strobe stays high over a cycle and the rising edge moves late (68.3% at vctl = 0.1 V against 79.0% at 0.2 V, and the worst insertion of 55% of T comes from that step). At ff the same two points give 80.5% and 80.7%, inside the bench's 0.5-point slack. The same step at 2.4 GHz is monotonic.

At ss the characteristic is monotonic at both frequencies, but the insertion delay at 3.2 GHz is 180 ps (58% of T) at the centre and a whole period in one step of the 60% sweep, where the rising edge moved to the next cycle. The fixed delays (the gates from `in` to the ramps, the latch and the driver) grow to about 0.3 T at 125 °C and 0.665 V.

The bench takes about 5 CPU minutes a corner (three ngspice runs in parallel of 1.3 to 1.9 minutes each; 8 to 9 CPU minutes when the machine was busy).

The crossings ran at the same commit through `make crossing-control-stage` (runs k-ss-cold, k-ff-hot, k-ss-passives and k-ff-passives):

| Figure | ss, −40 °C, 0.665 V | ff, 125 °C, 0.665 V | ss, passives at 0.8 | ff, passives at 1.2 |
|---|---|---|---|---|
| Kc at 2.4 GHz, 40 / 50 / 60% input (/V) | 1.30 / 1.45 / -0.47 | 1.03 / 1.07 / 1.09 | 1.01 / 1.19 / 1.31 | 1.15 / 1.23 / 1.32 |
| Kc at 3.2 GHz, 40 / 50 / 60% input (/V) | -1.10 / 0.40 / 1.69 | 0.99 / 1.10 / 1.17 | 0.78 / 1.12 / 1.44 | 1.13 / 1.25 / 1.35 |
| Insertion delay, 2.4 / 3.2 GHz (ps) | 201 / 198 | 149 / 131 | 180 / 161 | 149 / 128 |
| Worst insertion over the sweep, 2.4 / 3.2 GHz (% of T) | 60.7 / 119.2 | 36.4 / 42.5 | 44.1 / 53.2 | 36.8 / 47.3 |
| Non-monotonic steps (both frequencies) | 7 | 0 | 0 | 1 |
| Power of stage and driver, 2.4 / 3.2 GHz (mW) | 0.114 / 0.133 | 0.128 / 0.167 | 0.112 / 0.143 | 0.171 / 0.220 |
| Lowest peak of the narrowest pulse (fraction of vdd) | 1.01 | 1.01 | 1.01 | 1.01 |
| Standby current (nA) | 143 | 1744 | 905 | 145 |
| Ready after standby exit (ns) | 1.74 | 2.68 | 2.99 | 2.99 |

| Input duty | ss, −40 °C, 2.4 / 3.2 GHz | ff, 125 °C, 2.4 / 3.2 GHz | ss, passives 0.8, 2.4 / 3.2 GHz | ff, passives 1.2, 2.4 / 3.2 GHz |
|---|---|---|---|---|
| 40% | 68.3 / 18.1, 66.5 / 60.1 | 53.0 / 15.8, 53.5 / 15.6 | 55.7 / 16.0, 55.5 / 22.8 | 62.3 / 15.3, 63.0 / 15.8 |
| 50% | 78.7 / 22.6, 91.8 / 21.9 | 63.9 / 25.3, 64.7 / 23.9 | 66.8 / 23.6, 66.9 / 24.1 | 74.1 / 24.6, 74.8 / 23.9 |
| 60% | 64.5 / 26.3, 100.0 / 19.0 | 74.9 / 35.4, 75.5 / 33.5 | 77.4 / 32.9, 76.1 / 30.4 | 84.9 / 34.9, 78.5 / 33.4 |

At ss and −40 °C the stage fails at 3.2 GHz with every input duty and at 2.4 GHz with 60% input: the insertion delay is 0.63 T at 3.2 GHz, the rising path ends well after the fall of `in`, and the strobe merges or skips cycles in parts of the sweep (negative Kc figures are fits across such steps). The fast-and-hot crossing and the ss passives crossing are monotonic, with the wide side 11 to 13 points short. The ff passives crossing has one non-monotonic step like tt, and its power at 3.2 GHz (0.220 mW) is above 0.2 mW, which the requirement sets at tt only.

## Attempts at ss

### Attempt 2: a wider wide end

In the duty bench at ss the 52.5% and 55% presets from 40% input ended 2.1% to 3.1% short with vctl near 0.15 V, because the wide end at ss with 40% input (55.7% at 2.4 GHz and 53.0% at 3.2 GHz) lies below 55%. The loop needs at least 63% there (55% and the 8% end margin), so we looked for the missing time first.

A scratch deck of the stage and driver alone (the bench's input buffer, 20 fF load and vctl source, 3.2 GHz, steps of four cycles, schematic) gave these delays at the lowest vctl with 40% input:

| Path | tt (vctl 0.100 V) | ss (vctl 0.083 V) |
|---|---|---|
| Rise of `in` to the strobe's rise | 144 ps (`r` at 0.3 V after 100 ps) | 183 ps (120 ps) |
| Fall of `in` to `x`, `x` to `edge`, `edge` to the strobe's fall | 6.7, 176.0, 29.7 ps | 8.5, 170.8, 40.5 ps |
| `f` when it is released | 0.706 V | 0.635 V of 0.665 V |

At ss the rising path is 39 ps slower, while the falling ramp is even shorter than at tt, because the 16-fin precharge left `f` 30 mV short of the supply in the 125 ps high phase. The kick does not enter here, since kv sits at 20 mV. The falling ramp's current was the other candidate. The variants below were run in the same scratch deck, at ss unless named. Every one has the 32-fin precharge except the first.

| Variant | 40% input, lowest vctl | 60% input, lowest vctl | Verdict |
|---|---|---|---|
| as committed before (16-fin precharge, ramp at 5.25 Iref) | 53.0% | 72.6% | wide end short |
| 32-fin precharge | 59.0% | 43.1%, a strobe pulse lost | sign reversed at the wide end |
| and the ramp at 4.5 Iref (18 fins) | 63.2% | 46.4% from vctl 0.233 V down, pulses lost | dropped |
| and the ramp at 4 Iref (16 fins) | pulses lost at 0.083 and 0.133 V, and 68.5% whatever vctl above 0.183 V | pulses lost | dropped |
| and a 6-fin pull-up of `y` on `a` | 58.7% | 42.4%, a pulse lost | dropped |
| and a 4-fin pull-up of `y` on `r` (taken to the benches) | 58.7% (65.6% at tt) | 77.7% (81.1% at tt) | kept |

The lost pulse at 60% input comes from the latch. When the falling ramp crosses while the next rising ramp `r` is already near the NAND threshold, `a` falls only weakly, `y` rises late through its 1-fin pull-up on `r`, the precharge of `f` misses the crossing of `r`, and the next set of the latch is lost. The strobe is then low for a cycle and reads narrow, so the loop would be pushed further to the wide end. With 4 fins on `r`, `y` rises as soon as `r` has crossed, `f` is precharged and the latch sets late instead, so the strobe stays wide. The lower ramp currents also make Kc and the range larger, but they lose pulses at 60% input in the same way and were dropped.

The change tried (commit 1ca56f8, not merged) makes Nf1 32 fins and Ny2 4 fins. The FinFET count is unchanged. The control-stage bench ran at each corner (`signoff sim benches/blocks.toml control_stage --corner CORNER`, runs k2-ss, k2-tt and k2-ff under build/signoff, one corner at a time). Figures are from the schematic, and "before" is the Results table (commit c13eee7).

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| Kc at 2.4 GHz, 40 / 50 / 60% input (/V) | 1.15 / 1.27 / 1.39 | 1.29 / 1.37 / 1.47 | 0.93 / 1.20 / 1.46 | 1.28 / 1.41 / 1.61 | 1.15 / 1.20 / 1.27 | 1.22 / 1.25 / 1.31 |
| Kc at 3.2 GHz, 40 / 50 / 60% input (/V) | 1.07 / 1.26 / 1.44 | 1.29 / 1.41 / 1.57 | 0.71 / 1.21 / 1.76 | 1.31 / 1.57 / 2.01 | 1.15 / 1.24 / 1.33 | 1.25 / 1.31 / 1.40 |
| Insertion delay, 2.4 / 3.2 GHz (ps) | 163 / 143 | 163.9 / 143.4 | 191 / 180 | 191.9 / 180.8 | 145 / 124 | 145.5 / 124.8 |
| Worst insertion, 2.4 / 3.2 GHz (% of T) | 40.2 / 54.6 | 40.3 / 52.4 | 47.8 / 109.2 | 47.9 / 62.5 | 35.6 / 45.0 | 35.8 / 45.0 |
| Non-monotonic steps | 1 | 0 | 0 | 1 | 0 | 0 |
| Power, 2.4 / 3.2 GHz (mW) | 0.136 / 0.175 | 0.139 / 0.178 | 0.129 / 0.157 | 0.130 / 0.160 | 0.147 / 0.192 | 0.150 / 0.196 |
| Lowest peak of the narrowest pulse (fraction of vdd) | 1.01 | 1.01 | 1.01 | 0.91 | 1.02 | 1.02 |
| Standby current (nA) | 185 | 188 | 963 | 1054 | 100 | 100 |
| Ready after standby exit (ns) | 2.99 | 2.99 | 3.30 | 3.30 | 2.67 | 2.67 |
| CPU of the three ngspice runs (s) | | 197 | | 168 | | 215 |

Range ends after the change, wide / narrow in percent (before in brackets):

| Input duty | tt 2.4 GHz | tt 3.2 GHz | ss 2.4 GHz | ss 3.2 GHz | ff 2.4 GHz | ff 3.2 GHz |
|---|---|---|---|---|---|---|
| 40% | 64.2 / 14.2 (61.2 / 14.9) | 65.0 / 13.8 (61.6 / 16.9) | 59.0 / 12.7 (55.7 / 18.2) | 58.8 / 10.9 (53.0 / 28.0) | 65.0 / 15.8 (62.2 / 15.7) | 66.4 / 15.1 (63.3 / 15.4) |
| 50% | 75.3 / 23.6 (72.6 / 23.7) | 76.5 / 22.4 (73.1 / 23.2) | 70.1 / 21.4 (67.1 / 23.0) | 69.7 / 18.1 (63.8 / 23.9) | 76.5 / 25.7 (73.8 / 25.4) | 77.8 / 24.6 (74.9 / 24.4) |
| 60% | 86.2 / 33.7 (83.2 / 33.6) | 80.9 / 31.3 (68.3 / 31.4) | 81.1 / 29.3 (77.5 / 29.9) | 72.1 / 22.4 (81.7 / 24.5) | 88.1 / 36.2 (84.9 / 35.9) | 84.0 / 34.9 (80.5 / 34.5) |

The wide end moved out by 3 to 6 points at every corner with 40% input, and the plan's 66% is reached at ff, 3.2 GHz only. At ss with 40% input 55% now lies at vctl of about 0.18 V (3.2 GHz) and 0.15 V (2.4 GHz) in the bench's sweep (54.5% and 52.9% at 0.183 V), which is where the amplifier's gain at ss has fallen (Amplifier range in the duty loop notes), so the margin is small. The narrow end at ss went from 28.0% to 10.9% with 40% input at 3.2 GHz, because the full precharge makes the kick act over the whole vctl span, and Kc at ss, 40% input rose from 0.71 to 1.31 /V. The tt step at 60% input and 3.2 GHz is monotonic now (80.9% at the lowest vctl). At ss the same step is not: 72.1% at vctl 0.083 V against 77.7% at 0.183 V, a late set of the latch rather than a lost pulse, so the duty stays wide. The narrowest pulse at ss, 3.2 GHz (10.9%, 34 ps) reaches only 0.91 of the supply, so the narrow end at ss now lies below the full-swing pulse. The glitch bench, which is to judge the narrowest strobe pulse after standby exit, is not built yet. The insertion delay is unchanged, and at ss, 3.2 GHz it is still 58% of T at the centre. Power stays within 0.2 mW at tt. The crossings were not run.

The four crossings ran on the same commit, one at a time (`signoff sim benches/blocks.toml control_stage` with the corner and `--at` values of `make crossing-control-stage`, runs k2-ss-cold, k2-ff-hot, k2-ss-passives and k2-ff-passives, before in brackets from the crossings table above):

| Figure | ss, −40 °C, 0.665 V | ff, 125 °C, 0.665 V | ss, passives at 0.8 | ff, passives at 1.2 |
|---|---|---|---|---|
| Wide / narrow end, 40% input, 2.4 / 3.2 GHz (%) | 72.3 / 13.2, 70.7 / 0.0 (68.3 / 18.1, 66.5 / 60.1) | 55.3 / 15.8, 56.2 / 14.6 (53.0 / 15.8, 53.5 / 15.6) | 58.7 / 14.0, 59.4 / 13.9 (55.7 / 16.0, 55.5 / 22.8) | 65.1 / 15.1, 66.2 / 14.5 (62.3 / 15.3, 63.0 / 15.8) |
| Non-monotonic steps | 4 (7) | 0 (0) | 0 (0) | 0 (1) |
| Worst insertion, 2.4 / 3.2 GHz (% of T) | 57.3 / 210.7 (60.7 / 119.2) | 36.5 / 42.6 (36.4 / 42.5) | 44.3 / 56.0 (44.1 / 53.2) | 36.9 / 46.6 (36.8 / 47.3) |
| Power, 3.2 GHz (mW) | 0.132 (0.133) | 0.170 (0.167) | 0.146 (0.143) | 0.223 (0.220) |
| Lowest peak of the narrowest pulse | 0.00 (1.01) | 1.01 (1.01) | 0.97 (1.01) | 1.01 (1.01) |
| Ready after standby exit (ns) | none: the strobe edges had not settled by the end of the run (1.74) | 2.68 (2.68) | 2.99 (2.99) | 2.99 (2.99) |

At ss, −40 °C the stage still fails at 3.2 GHz, as before: it merges or skips cycles over much of the sweep, the narrowest pulse at 40% input vanishes, and the bench now also fails its standby-exit check there. The other three crossings are monotonic, and the wide end moved out by 3 points.

## Jitter estimate

This is an estimate from device noise at the bias points and the simulated ramp slopes, not a simulation of jitter, because ngspice devices are silent in transient. The .noise figures come from a scratch deck during design (tt, each device or gate alone at the bias point of 3.2 GHz, 50% input, vctl = vdd/2: nb = 0.267 V, the two crossing gates at the input level that puts their output at vdd/2). The slopes and ramp times come from a scratch transient of the same case: f passes its threshold (0.399 V) at 1.54 V/ns after about 90 ps, r passes its threshold (0.333 V) at 4.64 V/ns after about 80 ps, and edge rises at up to 37 V/ns and falls at up to 60 V/ns.

| Source | .noise figure used | Conversion | Falling edge | Rising edge |
|---|---|---|---|---|
| Falling-ramp mirror, 21 SLVT fins at 91 µA | 4.0 pA/√Hz, white from 0.1 to 1 GHz | σt = √(S·t/2)/I, t = 90 ps | 0.30 ps | |
| Rising-ramp mirror, 32 SLVT fins at 139 µA | 4.9 pA/√Hz | t = 80 ps | | 0.22 ps |
| nb (diode and 500 fF, fed by an ideal 17 µA) | 80 µV rms, 1 kHz to 100 GHz | × 14 /V (gm/I of the mirrors) × t | 0.10 ps | 0.09 ps |
| kv (follower, sink and 50 fF) | 0.25 mV rms, 1 MHz to 1 THz | × Ck/If = 40 fF / 91 µA | 0.11 ps | |
| Reset of the ramp node (kT/C) | 53 fF and 26 fF: 0.28 and 0.40 mV | ÷ ramp slope | 0.18 ps | 0.09 ps |
| Crossing gate (NAND on f, NAND on r) | 6.3 and 7.3 mV rms at the output, 1 MHz to 1 THz; gain 30 and 28 at the threshold | ÷ output slope (37 V/ns; 60 V/ns of the next node for the NAND on r) | 0.17 ps | 0.12 ps |
| Total | | root sum of squares | 0.42 ps | 0.28 ps |

The driver and the second latch gate are not included, and the switched-capacitor noise of the reference is not either (nb is fed by an ideal current in the deck). At 2.4 GHz the ramps last 4/3 as long on 3/4 of the current and the slopes are 3/4 as steep, so the ramp terms grow by 1.54 and the others by 1.33, to about 0.60 ps falling and 0.41 ps rising. The falling edge misses the 0.3 ps budget at both frequencies, the rising edge meets it only at 3.2 GHz, and the falling ramp's own current noise dominates. Meeting the budget needs a few hundred µA in the falling ramp, which the 0.2 mW budget does not leave with this swing, or a larger overdrive in its mirror. No impulse-sensitivity run was made.

## Standby and start-up

In standby `en` is low. The reference diode's source is cut, so nb keeps its charge on Cbias and the mirrors' gates, and the bias is held through standby rather than re-measured. `inb` is forced high as if `in` were low, so Cs stays connected to nb and no switch moves. `x` is forced high, so `f` is discharged to 0 V through its mirror and then carries no current, `edge` is high and the driver's NOR holds the strobe low. `r` is held at vdd by its precharge, since `z` is low. The kv sink shares the cut switch, so the follower carries no current either. What remains is leakage (the standby figure below).

At exit the clock restarts on a low phase. The first rise of `in` releases `r` from vdd and starts the precharge of `f` from 0 V, so the first strobe pulse comes from a normal ramp pair. nb has drooped by the diode current over the last low phase before entry and the half period after exit, about one cycle of ripple, and the reference returns to within 2% in about 3 ns. No pulse appears between exit and the first rise of `in` (the bench counts them).

With the clock stopped at DC, nb sits near 0 V and the mirrors carry no current. A 1 GΩ bleed defines `f` there, and the bench starts every run from this operating point, without .ic or .nodeset. The reference then rises by about 10 mV a cycle and settles within about 12 ns at 3.2 GHz (15 ns of settling precede the first measured step).

## Comparison with the first redesign

| Figure | First redesign | This stage |
|---|---|---|
| Insertion delay, in to strobe | 201 to 310 ps (56% to 84% of T) over the corners and crossings | 124 to 198 ps at 3.2 GHz, 40% (ff) to 63% (ss, −40 °C) of T |
| Added random jitter, each edge (estimate) | 0.58 to 0.77 ps | 0.42 falling and 0.28 rising at 3.2 GHz, 0.60 and 0.41 at 2.4 GHz (tt) |
| Power of stage and driver, 3.2 GHz, tt | 0.71 mW | 0.175 mW |
| FinFETs in the stage | 206 | 57 |
| Kc | 1.07 to 1.21 /V (0.17 at ss, 3.2 GHz, 40% input) | 1.07 to 1.44 /V at tt, 1.15 to 1.33 at ff, 0.71 to 1.76 at ss |
| Ready after standby exit | 15 to 20 ns (servo restarts) | 1.7 to 3.3 ns (bias held) |

## Not met and not done

- Range: the wide side is short of 26 points at every corner, by up to 13 points, and the narrow side at ss with 40% input. kv follows vctl only above about 0.15 V, and the longest falling ramp is bounded so that it ends before the next rising ramp crosses.
- Monotonicity: one step at tt (60% input, 3.2 GHz, lowest vctl), and the ss, −40 °C crossing (see the crossings).
- Insertion delay: 55% of T at tt in that one step, 58% at ss at the centre and 63% at ss, −40 °C at 3.2 GHz. The fixed gate delays (release, kick, latch, driver) reach about 0.3 T at the slow corners.
- Jitter: the estimate misses 0.3 ps on the falling edge at both frequencies and on the rising edge at 2.4 GHz.
- Standby current is about 1 µA at ss and at ff, 125 °C, 0.665 V, all leakage.
- Kc: 1.44 /V with 60% input at tt, 0.71 and 1.76 /V at ss, outside the aim of 1.0 to 1.4.
- Attempts at ss tried a 32-fin precharge of `f` and a 4-fin pull-up of `y` on `r`, which move the wide end out by 3 to 6 points with 40% input and let the presets from 40% input at ss meet ±1.5% in the duty bench. It is not in the built stage, because the loop bench and the duty bench's 2.4 GHz runs at tt and ff were not run with it, and the narrowest pulse at ss then reaches only 0.91 of the supply (0.00 at ss, −40 °C). A falling crossing late in the next rising ramp lost a strobe pulse with the precharge alone, and the larger pull-up of `y` cured that.
