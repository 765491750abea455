# Control stage and strobe driver

## Design

The control stage (`duty_ctrl`) moves only the falling edge of the slave's strobe path. Each edge of `in` starts its own linear ramp, and each ramp ends at a comparator:

- The rise of `in` releases `rampr`, which falls from vdd at a fixed slope. Its comparator fires when it passes vmr, a divider tap at 0.465·vdd, and that sets the strobe latch. This is the rising edge of the strobe, and it does not depend on vctl.
- The fall of `in` releases `rampf`, a copy of the same ramp. Its comparator fires when it passes vctl and resets the strobe latch. A higher vctl ends the ramp sooner and gives a narrower strobe.

The edge shift is therefore (vmr − vctl)/s, where s is the ramp slope, and it is zero near vctl = vdd/2. The two paths from `in` to the strobe latch pass the same number of gates, so their fixed delays cancel and the zero point stays near vdd/2 at both frequencies.

The ramp current comes from a switched-capacitor reference on the same capacitor type as the ramps. Cs (48 fF) is charged from node fb and emptied to vss once a cycle, with non-overlapping phases taken from `in`, so it draws f·Cs·V(fb). An OTA drives the PMOS source into fb until fb averages vref = vdd/4. The servoed current Ib = f·Cs·vdd/4 (about 20 µA at 2.4 GHz) is copied twice into a diode, filtered (5 kΩ, 300 fF) and mirrored 8:1 into each ramp sink. The ramp slope is then s = 16·f·Cs·vdd/(4·C), with C the ramp node's capacitance, and the duty per volt is

Kc = C / (4·Cs·vdd) ≈ 137 fF / (4 · 48 fF · 0.7 V) ≈ 1.0 /V.

The bench measures 1.1 to 1.2 /V, because the servo leaves the ramp current about 10% under its design value (291 µA against 323 µA at 2.4 GHz). Kc is a ratio of capacitors and does not depend on the resistor spread, the frequency or the devices, only on vdd.

Three details carry the timing:

- Each ramp runs from its edge pulse until its own comparator fires (run latches `mr`, `mf`), not for a fixed half-period. A ramp may therefore overrun the phase of `in` that started it, which the 40% and 60% inputs need at the ends of the range.
- The ramps start from vdd, held by a 24-fin PMOS while idle. A 22 fF kick capacitor, driven by the inverse of the run signal, drops the ramp about 0.1 V at release, which shortens the rising-edge ramp.
- The comparators see vctl anywhere from 0.15 to 0.55 V, so each of their two stages has an NMOS and a PMOS pair in parallel. Diode loads keep the internal nodes near mid-supply whichever pair conducts, and half-width cross-coupled loads add gain without hysteresis. No ramp drives a logic threshold directly.

The driver (`duty_drv`) is unchanged from the first cut except for its input name: a NOR with stby, then strobeb (2 fins) and strobe (14/12 fins into 20 fF). `edge` is low while the strobe is high.

| Port | Cell | Dir | Meaning |
|---|---|---|---|
| in | duty_ctrl | in | Slave's strobe path |
| vctl | duty_ctrl | in | Control voltage, gate load only (two 8-fin SLVT gates) |
| stby | both | in | Standby: every current path off, strobe low |
| edge | duty_ctrl, duty_drv | out, in | Low while the strobe is high |
| strobe, strobeb | duty_drv | out | Strobe into 20 fF and its complement |
| vdd, vss | both | supply | |

| Element | Value | Reason |
|---|---|---|
| Ramp capacitor, kick capacitor | 115 fF, 22 fF (·cfac) | about 320 µA for a 2 V/ns ramp at 2.4 GHz |
| Cs, Cx | 48 fF, 100 fF (·cfac) | Ib about 20 µA at 2.4 GHz; second servo pole near 180 MHz |
| Ramp sink, diode | 32 and 4 RVT fins | 8:1 mirror at 10 µA a fin |
| Comparator tails | 80 µA NMOS and 80 µA PMOS in the first stage | |
| Divider | 100 k, 7 k, 43 k, 50 k (·rfac) | vmr = 0.465·vdd and vref = vdd/4 by ratio |

`duty_ctrl` has 206 FinFETs and 16 passives. `duty_drv` has 8 FinFETs.

## Results

Every figure comes from the schematic (transistors with 0.15 fF on every internal net, no mismatch) in the open-loop bench `benches/control_stage.py`, run through `signoff sim signoff/strobe.toml control_stage` at the corner named. The bench drives `in` from a 50 Ω source with 20 ps edges through two inverters, settles the bias for 20 ns, and then steps the input duty (40, 50, 60%) and vctl (vdd/2 − 0.2 V to vdd/2 + 0.2 V) every three cycles. It averages the last two cycles of each step. A strobe that stays high over a step, or a pulse that outlasts a period, is recorded as 100%. Kc is the negated slope of duty against vctl over vdd/2 ± 0.1 V.

| Figure | tt | ss (125 °C) | ff (−40 °C) |
|---|---|---|---|
| Kc at 2.4 GHz, 40 / 50 / 60% input (/V) | 1.21 / 1.19 / 1.14 | 1.14 / 1.14 / 1.12 | 1.15 / 1.12 / 1.07 |
| Kc at 3.2 GHz, 40 / 50 / 60% input (/V) | 1.18 / 1.16 / 1.10 | 0.17 / 0.90 / 1.08 | 1.18 / 1.16 / 1.10 |
| Duty at vctl = vdd/2, 50% input, 2.4 / 3.2 GHz (%) | 49.4 / 50.2 | 50.9 / 52.5 | 49.0 / 49.4 |
| Insertion delay, in to strobe, 2.4 / 3.2 GHz (ps) | 261 / 229 | 300 / 263 | 233 / 201 |
| Power of stage and driver with 20 fF, 2.4 / 3.2 GHz (mW) | 0.60 / 0.71 | 0.52 / 0.59 | 0.68 / 0.82 |
| Standby current (nA) | 45 | 1453 | 2.7 |
| Lowest peak of the narrowest pulse, 40% input (fraction of vdd) | 1.00 (2.4 GHz), 0.99 (3.2 GHz) | 0.98, 0.99 | 1.01, 1.01 |

The sweep runs vctl from vdd/2 − 0.2 V to vdd/2 + 0.2 V, which is 0.15 to 0.55 V at tt. Range ends as strobe duty in percent (wide end at the lowest vctl, narrow end at the highest):

| Input duty | tt 2.4 GHz | tt 3.2 GHz | ss 2.4 GHz | ss 3.2 GHz | ff 2.4 GHz | ff 3.2 GHz |
|---|---|---|---|---|---|---|
| 40% | 63.3 / 19.8 | 55.3 / 22.8 | 100 / 24.2 | 100 / 32.6 | 67.1 / 22.1 | 64.6 / 21.2 |
| 50% | 69.7 / 30.4 | 60.1 / 29.5 | 81.4 / 28.8 | 85.9 / 32.6 | 74.9 / 32.6 | 72.0 / 31.8 |
| 60% | 80.1 / 40.9 | 82.1 / 39.9 | 87.7 / 38.9 | 100 / 32.6 | 82.3 / 43.2 | 80.7 / 42.3 |

The lock points need 37% or less at the narrow end and 63% or more at the wide end for every input duty. The Kc of 0.17 at ss, 3.2 GHz and 40% input is not a gain: the strobe skips cycles at the wide side of that sweep (33% at vdd/2 − 0.1 V, 44% at vdd/2 − 0.05 V), and the fit spans that step. At tt the characteristic is monotonic and linear within ±0.1 V of vdd/2 at both frequencies and every input duty, with Kc within 10% of 1.15 /V, and the zero shift lies within 1% of vdd/2.

At ss with −40 °C and 0.665 V (`--corner ss --at temp=-40`) the bench stopped with an error at its standby operating point, which ngspice did not find even from a sweep of stby. The two sweeps had completed, and their waveforms were read with the bench's own functions. The narrowest pulse (40% input, vctl = vdd/2 + 0.2 V) reaches 0.99 of the supply at both frequencies, with 19% duty at 2.4 GHz and 26% at 3.2 GHz, so it is full swing into 20 fF. The rest of that sweep is not monotonic at either frequency outside vdd/2 ± 0.05 V (for example 18.5% at vdd/2 − 0.1 V with 40% input at 2.4 GHz), for the overrun described under Not done yet.

The bench takes about 7 CPU minutes at tt, 6 at ff and 5 at ss (two ngspice runs in parallel, 4 minutes of wall time at most).

## Jitter estimate

This is an estimate from simulated sensitivities and device noise, not a simulation of jitter, because ngspice devices are silent in transient. Each source is taken at its bias point at tt, 2.4 GHz, 50% input and vctl = vdd/2, from `.noise` of the leaf's devices around that point, and converted to time with the ramp slope of a transient of the same case (2.31 V/ns, rampr passing 0.55 and 0.40 V). Each strobe edge passes one ramp and one comparator, so the rising and falling edges carry about the same jitter near the lock points.

| Source | .noise figure used | Conversion | rms per edge |
|---|---|---|---|
| Ramp sink and its switch, white current noise over the ramp | 5.33 pA/√Hz at 1 GHz, 291 µA, gm/I = 6.4 /V | σ² = S·t/(2I²), t = 120 ps | 0.14 ps |
| Comparator, both stages, referred to the ramp input | 9.8 nV/√Hz flat, −3 dB at 18.4 GHz, gain 6.0, 1.6 mV rms over its band | ÷ slope | 0.72 ps |
| nb line (diode, its source and the 5 kΩ filter), with pg noiseless | 152 µV rms at nb, 1 MHz to 10 GHz | × gm/I × 120 ps | 0.12 ps |
| Bias OTA, referred to fb | 52.7 nV/√Hz at 10 MHz, over an assumed 30 MHz servo noise bandwidth: 0.29 mV | ÷ vdd/4 × 120 ps | 0.19 ps |
| Reset of the ramp capacitor (kT/C, 126 fF) | | ÷ slope | 0.08 ps |
| Total | | root sum of squares | 0.77 ps |

At 3.2 GHz the slope is 4/3 as steep and the ramp shorter, and the total scales to about 0.58 ps. Both figures miss the 0.3 ps budget, and the comparators dominate. The servo noise bandwidth is not simulated. The gates of the latches and the driver are not included.

The ramps themselves meet their share, because they run at about 300 µA. The comparators need a narrower noise bandwidth and a lower noise density together: for example a first stage at four times the current and a load capacitor that holds the band near 5 GHz would bring them near 0.2 ps, at the cost of some 10 to 20 ps more fixed delay, which the range then has to absorb. No impulse-sensitivity run was made.

## Standby and start-up

In standby the run latches, the strobe latch and the driver are held low, the divider and every tail, mirror and load are cut by series switches, and pg is pulled to vdd and nb to vss, so each node has a DC path. The standby current is given in the results above.

The bias servo is not held through standby. At standby exit the OTA pulls pg down from vdd and the servo settles in about 15 to 20 ns at tt (transient of the scratch deck during design, 2.4 GHz). Until then the ramps are slow and the strobe is wide. The duty loop's relock budget has to include this time.

## Not done yet

- The range misses the 8% margin. At tt the narrow end with 60% input stops near 39 to 40% (37% needed), and at 3.2 GHz the wide end with 40% input overruns (see below). The narrow end is set by the falling-edge comparator at vctl near 0.55 V, where only its NMOS pair conducts and it is 10 ps slower than the rising-edge comparator.
- At the wide end the falling ramp can outlast a period: with vctl at vdd/2 − 0.2 V and 40% input at 3.2 GHz it still runs when the next fall of `in` arrives, and the strobe then stays high for a cycle (recorded as 100%). The duty loop then sees a wide strobe and raises vctl, so the error has the right sign, but the characteristic is not monotonic there. A shorter fixed delay in the run latches and comparators, or a steeper ramp with a larger Kc, is the next step.
- At ss, and at ss with −40 °C, the characteristic at 3.2 GHz is only usable near vdd/2. The fixed delays (edge pulse, run latch, comparator, strobe latch) grow to about a third of the period, and the same overrun appears at both ends. At 2.4 GHz ss is monotonic over the whole sweep except the last step at the wide end.
- No mismatch run, no impulse-sensitivity run, no closed-loop run. The stage is part of the redesigned duty loop (`spice/duty_loop.spice`), which is not yet in the closed loop.
- The fast-and-hot and passives-against-transistors crossings were not run. Wire loads were not doubled.
- The bias servo is not held through standby (see above).
- The start-up stall seen in the duty bench (no strobe edge for 12.8 ns in pdn2_2g4_60 and pup1_2g4_60) is this stage's start-up from a supply ramp, which the bench used when an operating point failed. pg rises with vdd through its capacitor to vdd and the servo's 20 µA OTA tail needs about 13 ns to pull it back, while vref and vmr charge through the divider. A start-up aid for pg (for example a pull-down released by the first ramp crossing) would shorten both this and the standby exit. It is not built.
- The stage and driver are 214 of the duty loop's 508 FinFETs and about 57% of its device evaluation time in the duty bench (duty loop notes, CPU).

## Failures met

Each entry gives what went wrong in a scratch or bench run during design, its cause and the fix.

- The bias settled 25% low. The first OTA (degenerated pair, gain near 6) ran out of gain, and its PMOS pair left saturation with pg near 0.35 V. We widened the PMOS source to 16 fins so that pg sits higher, stacked the pair and the mirror, and removed the degeneration.
- The bias followed the switch resistance. With 2-fin switches Cs did not settle within a phase. The switches are now 16 fins.
- The ramp current was a third of its design value. The switch sat above the sink, with its source near 0.38 V, and limited the current. It now sits below the sink, with a matching switch under the diode.
- The mirror ratios were off because a 4-fin standby switch fed a 16-fin source. Every series switch now scales 1:1 with its source.
- At 3.2 GHz with 40% input the rising-edge ramp could not finish within the 125 ps high phase when it was gated by `in`. Each ramp now runs from an edge pulse until its own comparator fires.
- In the next version the falling ramp waited for the strobe to rise, which held the narrowest pulse to the loop delay (about 110 ps, 35% at 3.2 GHz). The two ramps are now independent.
- A two-gate edge pulse reached only 0.26 V and did not set its latch. The pulses are now five gates wide.
- With one complementary stage, at vctl = 0.5 V only the NMOS pair conducted and pulled both comparator outputs to 0.17 V, under the output inverter's threshold. The comparator then switched near 0.34 V whatever vctl was, and the narrow end stopped at 45%. Stronger diode loads and a second complementary stage fixed it.
- The zero shift was 5% wide at 3.2 GHz because the reset side of the strobe latch had one inverter and one NAND more than the set side. The rising-edge pulse is now taken two gates later.
- The standby operating point was found by source stepping with the strobe latch at mid-supply (36 µA). The latch is now reset in standby.
- The operating point failed with the comparator load switch on the NMOS side. It is on the PMOS side now.
- At ff and −40 °C, and at ss and −40 °C, the standby operating point failed, because nodes between open switches leak too little. When the stby sweep finds no point, the bench solves standby with a 10 GΩ and a 20 GΩ shunt on every node and extrapolates the current to no shunt (crossing notes).
- A smaller kick capacitor (12 fF) extended the narrow end but lengthened the rising-edge ramp, and the falling ramp then overran into the next cycle at the wide end. We kept 22 fF and moved the rising-edge reference 25 mV under vdd/2 instead.
