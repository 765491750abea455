# Duty loop (PWCL)

## Design

The strobe driver sits inside a pulsewidth control loop after the fast-locking PWCL paper ("A 500-MHz–1.25-GHz Fast-Locking Pulsewidth Control Loop With Presettable Duty Cycle", Sections II to IV), moved on chip and to 0.7 V. The slave output enters a control stage that moves only its falling edge. The driver's last two stages give strobe and strobeb, and these steer two matched charge pumps. Pump P charges vc while strobe is high and discharges it while strobe is low. Pump N does the same on vr with strobeb, so vc − vr integrates (2D − 1) times the pump current. A differential amplifier reads vc − vr and drives vctl, the control input of the control stage. A slow common-mode loop holds (vc + vr)/2 near mid-supply.

The lock point depends only on how well the four pump currents match. A current error common to both pumps cancels, while a random error moves the lock point by D = ½ + (δdn,P + δup,N − δup,P − δdn,N)/8, so σD = σI/4. Any other static current ΔI on vc or vr moves it by ΔI/(4·Ip). For that reason only these devices touch the integrating nodes:

- the pump switches, behind sources and sinks sized for matching,
- the common-mode injectors and sinks, sized for the same matching,
- transistor gates (amplifier, common-mode sense, window comparators, buffers),
- the standby hold switches, which are off in operation.

Fast lock follows Section III of the paper. Eight comparators sit on a resistor ladder that hangs on a unity-gain buffered copy of vr, so no ladder current flows in vr. Outside the lock window a branch current DAC adds about 2, 4, 6 or 8 times Ip to both pumps by region. The branches are latched off at the first entry into the window and stay off until the next standby, so amplifier and comparator offsets cannot leave them on in lock. Presets follow Section IV: added sinks lower one current of pump P.

Every block is a flat xschem leaf (`cells/duty_*.sch`). The level `spice/duty_loop.spice` joins them and holds the integrating capacitors and the park capacitors.

This redesigned loop is judged by the duty bench in the sign-off run (also `make duty`), characterised by the control-stage bench (`make control-stage`), and is the duty loop of the closed loop (`loop` bench). The first cut's leaves and level were removed from the tree once no bench used them; the project history keeps them. An integration run at tt with an earlier state of the redesigned loop ran at about 30 CPU s a simulated ns against 4.6 with the first cut, but most of that difference came from the section copies that entered the settling deck in the same integration. In a 3 ns cut of the current settling deck the redesigned loop costs about 37% more than the first cut (see CPU). The first cut's design and figures are in the previous revision of these notes in the project history. Its known misses (no pulse at the narrow end at 3.2 GHz, a range that follows a resistor, 8-fin pump sources, about 13 µW in standby) stay on the pending list.

| Port | Dir | Meaning |
|---|---|---|
| in | in | Slave output |
| strobe | out | Strobe into 20 fF |
| stby | in | Standby: every current off, vc at vdd, vr at vss, strobe low, branch latch set |
| fl_en | in | Fast-lock enable. Low keeps the switched branches off |
| pdn1, pdn2 | in | Presets 47.5% and 45% |
| pup1, pup2 | in | Presets 52.5% and 55%. All four low gives 50% |
| win | out | High while both window comparators say vc is within the lock window of vr. Not valid in standby |
| vdd, vss | supply | |

Internal nets of note are vc and vr (integrating nodes), vctl (amplifier output), parkc and park (the parking nodes of pumps P and N), pbp and nbp (pump bias lines), pbx and nbx (branch lines) and xvddc.armed (the branch latch).

## Blocks and sizes

The whole loop has 394 FinFETs, 65 of them in the control stage and driver (see the control stage notes). Currents are at tt, 25 °C, from DC operating points of the schematic.

| Leaf | Contents and sizing |
|---|---|
| `duty_bias` | PMOS diode and 25 kΩ·rfac set Iref ≈ 10 µA. Two stacked diodes (8 × 20 fins PMOS, 8 × 21 fins NMOS) at 20 µA make the pump lines pbp and nbp, so every pump and preset device copies a diode of its own stack length. The PMOS diode is one fin short of half a source, which brings source and sink within 1% of each other at tt (36.5 and 36.8 µA) and 3% at ss. Every line is pulled off in standby |
| `duty_pump` ×2 | Source and sink of Ip = 36.7 µA, each 8 devices of 42 fins in series (336 fins of gate area). Four 8-fin LVT switches steer the source and the sink either to the output or to the park node, so neither ever stops and their stacks never collapse. Three local 4-fin inverters drive the switches, the output pair from the second and the park pair from the third, so both pumps see the same strong edges whichever driver stage feeds them. One 96-fin LVT branch device on each side copies the branch lines and reaches the output through a 32-fin LVT switch of its own, which a fourth 4-fin inverter drives from swb |
| `duty_preset` | Units of 8 and 7 fins in stacks of 8, copied from the pump lines, so s/Ip is a fin ratio: 8/42 = 0.190 (47.5% and 52.5%) and 15/42 = 0.357 (45% and 55%, against 0.364 ideal) |
| `duty_amp` | Two stages. NMOS SLVT pair of 64 fins, PMOS mirror of 32 fins and 10 µA tail, then a 12-fin PMOS common-source stage with a 20 µA load. Rf = 50 kΩ·rfac and Cf = 22 fF·cfac from vctl to the first stage's output (see Amplifier range and Attempts at ss) |
| `duty_cmfb` | Sense pairs against vmid (1 MΩ divider, cut in standby), a 12 × 8 fin PMOS diode, and 12 × 16 fin PMOS injectors and NMOS sinks of about 10 µA on each of vc and vr. Standby holds vc at vdd and vr at vss (8-fin LVT) |
| `duty_vddc` | Ladder buffer (128-fin pair and 32-fin mirror, each device stacked two high), ladder of 2.5 µA from the bias, eight comparators (128-fin pairs and 32-fin loads on the two window comparators, which also have a second stage and an inverter), window NOR, branch latch, branch DAC (three 4 Ip units and one 12 Ip unit, 64-fin enable, 96-fin branch diodes) and two park buffers (64-fin pair, 32-fin mirror, 60 µA tail each), one following vr and one following vc |

The integrating capacitors are C = 6.5 pF·cfac on each of vc and vr (8.5 pF·cfac before Attempts at ss), and each park node has 1 pF·cfac. They are ideal because the kit has no capacitor. The pump current is set by matching, so C and the amplifier's Rf and Cf are the parts that set the loop's speed and damping (see Loop numbers).

### Pumps and park

A source that is switched off collapses: its drain runs to the rail and its internal nodes follow. With 336 fins of stacked gate area the charge that each reconnection takes from vc is a sizeable fraction of one cycle's pump charge. It is common to both pumps at 50%, but a preset makes one pump's currents unequal and the error no longer cancels. The pumps therefore steer. Each source and sink always carries its current, either into its output or into its park node.

Each park node is held at its own pump's output, parkc at vc for pump P and park at vr for pump N, by a unity-gain buffer in `duty_vddc`. The switch nodes (up, dn) then sit at the same voltage in both positions, so no charge moves between output and park at a commutation. With one park node at vr for both pumps, pump P's switch nodes moved by vc − vr at every commutation, and that charge pumping acted as a conductance between vc and vr. The lock point then followed vc − vr by about 0.16% of duty per 25 mV (Preset error against vc − vr, below). Each buffer carries its pump's park current, up to about 10 µA for pump P with a preset, and its output moves by about 1.2 kΩ times that current.

### Fast lock

The ladder current comes from pbias and nbias, so the tap spacing is a current ratio times a resistor ratio and follows Iref, not the resistor spread. The window taps are vrb ± 25 mV (10 kΩ·rfac), and then every 20 mV (8 kΩ·rfac) out to ± 85 mV. A DC operating point at tt gives 2.2 µA of ladder current, so the window edges sit 22 mV from vrb (21 mV at ss). The region comparators are five-transistor OTAs whose output is high when vc lies beyond their tap. The two window comparators have the same first stage (128-fin pair, 32-fin mirror, 5 µA tail), followed by a 64-fin PMOS common-source stage on a 5 µA load and an inverter, so hi1 and lo1 swing rail to rail with the same sense. The common-source device is twice the mirror at twice its current, so it balances at the mirror's own level and adds no systematic offset.

The ladder buffer's output sits above vr by +3.2 mV at tt and +9.4 mV at ss (+7.5 and +17 mV before its devices were stacked). Part of this is the drain-voltage difference of its input devices, which the stacks reduce, and the rest is the mismatch between the 1-fin ladder source and sink, whose difference flows into the buffer's output (a fourfold tail current halved the offset at ss, a stack alone did about as much). The window is therefore centred slightly above vr. Each tripped region comparator adds a unit of current into the branch DAC. The window-side pair hi1 and lo1 shares a unit of 2 Ip (80 µA, 16 fins from nbias), hi2, lo2 and hi3, lo3 units of 4 Ip (160 µA, 32 fins), and the outer pair hi4, lo4 a unit of 12 Ip (480 µA, 96 fins), so the regions beyond 25, 45, 65 and 85 mV carry 2, 6, 10 and 22 Ip. The window-side unit is the only one still on while hi1 lags the window entry, so it sets how far vc − vr moves on before the latch clears (Failures met, slow settling at ss). The outer unit may be large because the latch turns every branch off in lock, so its mismatch never reaches the lock point. The sum flows through the 64-fin enable switch into the 96-fin pbx diode and its nbx mirror, and each pump's 96-fin branch devices copy it 1:1. Each branch device reaches its pump's output through a 32-fin switch of its own, driven in phase with the output pair from swb by a fourth local inverter. The steering switches, the park nodes and the park buffers therefore carry only Ip, as in lock. With the branch off, the branch switch moves only its own internal node at each commutation. Whether it moves the lock point was not isolated: at tt the lock and preset errors differ by −0.03% to −0.11% from the long runs of the merged loop, which also had a longer lock case.

The outer region covers about 0.6 V of the 0.7 V from the rails, so its unit sets the standby exit. In scratch decks of the duty loop alone from standby exit (3.2 GHz, 60% input, 45% preset held from exit, C at +20%, schematic), the window was reached at the times below after stby fell.

| Branches (regions, Ip) | tt | ss | ff |
|---|---|---|---|
| none, enable held off (before the fix below) | beyond 35 ns, vc − vr at 0.556 V | beyond 35 ns, vc − vr at 0.541 V | not run |
| 2, 4, 6, 16 (commit aab1c69) | 17.6 ns | 22.1 ns | 7.9 ns (2 ps step) |
| 2, 6, 10, 22 (commit b0e45c0) | 13.1 ns | 17.1 ns | 5.3 ns (2 ps step) |

The relock inside the window is set by the loop itself. The strobe is still at the control stage's narrow end when vc − vr reaches the window edge, because at ss the edge lies 30 mV above vr (buffer offset and tap) and beyond the amplifier's linear range. From there vc − vr moves at the base pump current only, and at ss the duty took 20 to 23 ns from the window entry to come within 1.5% of 50% in every sizing (Fast lock from standby exit).

The branch latch is a NOR latch. Standby sets it (armed high). The first time both window comparators say "inside" with standby low, it clears, and it stays clear until the next standby. The DAC's enable switch and the pulls on the branch lines follow fl_en AND armed AND NOT stby, so with the latch clear no branch current can flow even when a region comparator trips.

### Presets

A preset lowers one current of pump P by s = 2 Ip (1 − 2D)/(1 − D) for D below 50%, and by the mirror value on the up current above 50%. That gives s = 0.190 Ip at 47.5% and 0.364 Ip at 45%. The down-side units are PMOS sources into pump P's dn node, so the sink passes Ip − s to the output. The up-side units are NMOS sinks on its up node. Because the pumps steer, the units see a node that never collapses. A preset leaves pump P's source and sink unequal, so any charge lost in pump P's commutation no longer cancels. That is why pump P's switches must see edges as fast as pump N's (Failures met, slow commutation of pump P). The common-mode loop injects equal currents into vc and vr, which keeps the rule exact, and it must absorb the preset's common-mode current of (1 − D)·s/2 per node (about 3.6 µA at 45%).

### Standby

With stby high the bias cell cuts its reference and pulls pbias, pbp and nbias, nbp to their rails. That turns off the pumps, amplifier, common-mode loop, ladder, buffers, comparators, DAC and the control stage's currents. The vmid divider is cut, the injector gate is pulled to vdd, and the window comparators' first stages are pulled high and their second stages low, so hi1 and lo1 read tripped and the window logic has defined inputs. A PMOS holds vc at vdd and an NMOS holds vr at vss, and the driver's NOR holds strobe low. At exit vc − vr is the full supply, far outside the window, so fast lock acts from the first cycle.

With stby high every node of the loop hangs between off devices, and the DC operating point converges only with a shunt on every node. At tt gmin and source stepping failed after 224 s without one, and with `rshunt` = 1 GΩ the point was found by source stepping in 2337 iterations (13.6 s). The duty bench starts from that point. The standby figure below is older and comes from a transient that starts from the active operating point and raises stby.

## Matching budget

σ of a device current is about gm/I · σVt with σVt = 20 mV/√nfin. The stacks are in moderate inversion (gm/I from a DC sweep of an 8-stack at tt).

| Item | Size | Current | gm/I | σ of each | Duty σ | Budget |
|---|---|---|---|---|---|---|
| Pump sources and sinks (4) | 8 × 42 fins | 36.7 µA | 11.5 /V | 1.25% | 0.31% | 0.3% |
| Common-mode injectors and sinks (4) | 12 × 16 fins | 10 µA | 10.5 /V | 1.5% | 0.20% | 0.2% (all other static current) |
| Preset units at 45% or 55% (2) | 8 × 8 and 8 × 7 fins | 13 µA | 11.5 /V | 2.7% | 0.07% | 0.15% |
| Park buffers, offset between the two | 64-fin pair, 32-fin mirror each | 60 µA tail | | 4.9 mV input offset each | 0.045% | |
| Branch devices, window logic | | off in lock | | | 0 | |
| Total | | | | | 0.38% | 0.4% |

The park buffers enter because each pump now parks at its own output. The lock point moves by −0.0065% for each mV of parkc above vc (block deck, tt), and the difference of two buffer offsets of 4.9 mV σ each gives 0.045%. The 4.9 mV comes from DC operating points of one buffer at tt with a DELVTRAND of 2 mV on each device in turn (output moves of 0.96, 0.95, 0.67, 0.71 and 0.02 mV per mV for pair, mirror and tail) and σVt = 20 mV/√nfin, and ss and ff give the same to 0.1 mV. The buffer's own systematic offset (+3.8 mV at tt, +7.0 mV at ss) is common to both buffers and cancels.

The pump stacks sit just above the plan's 1.2% per device at tt. A stack of eight does not share its mismatch evenly, so we measured each device's weight. In a DC operating point at tt (bias cell and one pump, out and park held at 0.35 V, schematic) each stack device in turn took a DELVTRAND of 2 mV:

| Stack | Current | dI/I per volt of each device, output end first | Sum | σ of the stack at 20 mV/√42 |
|---|---|---|---|---|
| Source (PMOS) | 36.5 µA | 2.47, 1.54, 1.16, 0.96, 0.83, 0.74, 0.67, 0.61 | 9.0 /V | 1.10% |
| Sink (NMOS) | 36.8 µA | 3.03, 2.12, 1.60, 1.31, 1.12, 0.98, 0.87, 0.78 | 11.8 /V | 1.43% |

The device at the output end of each stack carries about a quarter of the weight, and the rail end the least. Spread evenly, the same sums would give 1.00% and 1.32%, so the uneven weights cost only about 10%. The four stacks then give σD = 0.32%, close to the budget. The stacks therefore do not explain the seeded spread of the first-cut runs (0.77% and 1.69%), and that spread is not yet split by device.

The window must contain every lock point with the offsets at 3σ. Input-referred offsets are σ ≈ 3.5 mV for the amplifier's first stage (64-fin pair, 32-fin mirror), 2.5 mV for the ladder buffer and 2.5 mV for each window comparator, plus about 2.5 mV of tap error from the 1-fin ladder sources, about 5.5 mV in all, so 3σ is about 16 mV. With the two-stage amplifier the lock points of vc − vr at tt span −15.6 mV (pup2_3g2_40) to +24.7 mV (pdn2_2g4_60), because its balanced output (0.318 V) lies near the middle of the vctl range the lock points need. With the stacked ladder buffer the window runs from −18.8 to +25.5 mV at tt (DC, Window flag below), so every lock point lies inside it without the offsets, pdn2_2g4_60 with 0.8 mV to spare. With the offsets at 3σ (16 mV) the 55% and 52.5% presets from 40% input and the 45% and 47.5% presets from 60% input can lie outside. The latch still covers a lock point outside the window, because the standby exit approaches from above and crosses the window, but the duty-locked flag needs the lock point inside. The second stage adds about 1.5 mV of input-referred offset (estimate from its fin counts, not simulated). The room that the offsets must fit between the outermost lock point and the range end is 8%/(A0·Kc) a side, 9.9 mV at tt, 14.6 mV at ss and 7.3 mV at ff with today's amplifier and Kc = 1.15 /V (Loop numbers), against 16 mV at 3σ.

## Loop numbers

The loop is second order as in the paper's Eq. 3. With G = 4·Ip the differential pump current per unit of duty, C the capacitance on each of vc and vr, A0 and ωa the amplifier's gain and pole, and Kc the control stage's duty per volt:

- K = G·A0·Kc/C (the loop's integrator gain, 1/s),
- ωn² = K·ωa and ζ = ωa/(2ωn) = ½·√(ωa/K),
- room between the outermost lock point and the range end, a side: M/(A0·Kc), with M = 8% of duty,
- A0·Kc = ωn·C/(2ζ·G), so the room is 8ζ·M·(Ip/C)/ωn, and it holds 3σ offsets of σ3 when Ip/C ≥ ωn·σ3/(8ζ·M),
- standby exit, from vc − vr = vdd to the window edge: t = Σ C·ΔVi/(4·ΔD·Ip·(1 + ki)) over the regions, where ΔVi is a region's width, ki its branch current in units of Ip and ΔD ≈ 11% the distance from the saturated stage's range end to the lock point.

Kc is kept as a parameter. The lean control stage is expected at 1.0 to 1.4 /V, and the figures below take 1.15 /V. The box is ζ from 0.7 to 1 and ωn/2π from 20 to 45 MHz at every corner, and σ3 is about 16 mV today (Matching budget).

### Today

These figures are for C = 8.5 pF·cfac and Cf = 45 fF·cfac, as before Attempts at ss. The same figures for the present values are given there.

Ip comes from DC operating points of the bias cell and a pump with its output held at vdd/2 (schematic, scratch deck `dcip`). A0 and ωa come from an AC analysis of the bias cell and the amplifier with 25 fF on vctl, at vc − vr = 0 and a common mode of vdd/2, on a 40-points-a-decade grid (schematic, scratch deck `amp_ac`). Neither deck is part of a bench.

| Quantity | tt | ss | ff |
|---|---|---|---|
| Ip (source, sink) | 36.5, 36.8 µA | 27.9, 28.4 µA | 49.6, 49.9 µA |
| C (8.5 pF·cfac) | 8.5 pF | 10.2 pF | 6.8 pF |
| A0 | 6.99 | 4.76 | 9.57 |
| ωa/2π | 71.3 MHz | 49.9 MHz | 111.1 MHz |
| ωn/2π | 39.7 MHz | 21.9 MHz | 75.4 MHz |
| ζ | 0.90 | 1.14 | 0.74 |
| A0·Kc | 8.0 /V | 5.5 /V | 11.0 /V |
| Room a side | 9.9 mV | 14.6 mV | 7.3 mV |
| Standby exit to the window, C at +20%, branches 2 to 8 Ip (arithmetic) | 51.8 ns | 64.2 ns | 40.0 ns |
| Standby exit to the window, C at +20%, branches 2 to 22 Ip (scratch transient, 45% preset) | 13.1 ns | 17.1 ns | 5.3 ns |

ωn and ζ use the mean of source and sink for Ip. The earlier AC run with the first control stage on vctl gave the same A0 and ωa/2π of 72.1, 50.9 and 112.6 MHz. The arithmetic standby-exit times use the taps (25, 45, 65 and 85 mV) and branches of 2, 4, 6 and 8 times Ip from the formula above. The transient times come from the scratch decks of Fast lock, with branches of 2, 6, 10 and 22 times Ip.

The loop misses the box at ss (ζ) and ff (ωn), and the room misses 16 mV at every corner. Standby exit reaches the window within 30 ns at every corner with the present branches. The spread of 3.4 times in ωn from ss to ff comes from three sources. Ip follows (vdd − Vsg)/R while C follows cfac, the amplifier's A0·ωa = Gm1/Cf follows its tail current over the thermal voltage, and its pole 1/(Rf·Cf) follows rfac·cfac. No choice of C, Rf and Cf at tt brings all three corners into the box while the bias stays as it is, because that spread alone (3.4 in ωn) exceeds the box (2.25).

### Design for the box (not built)

We propose that one switched-capacitor reference at the clock sets every rate of the loop:

- the pump current, Ip = Cs·f·V with Cs of the integrating capacitors' type, so Ip/C is a capacitor ratio times f,
- the amplifier's transconductances from a constant-gm bias whose resistor is the same kind of switched capacitor, so A0 becomes a ratio of transconductances,
- the amplifier's pole as a transconductance over a capacitor (Gm-C) in place of Rf·Cf, so ωa also follows f only.

With the switched capacitor in place of the bias cell's 25 kΩ·rfac, Ip/C keeps only the factor (vdd − Vsg) of today's bias, which the DC operating points above put at 0.918 (ss) and 1.086 (ff) of tt. Then K follows that factor times f, and ωa and A0 do not move. For Ip/C = 8.0 µA/pF, A0 = 3.5 and ωa/2π = 59.5 MHz at tt and 3.2 GHz (for example C = 4.6 pF·cfac at today's Ip):

| Corner | ωn/2π at 3.2 GHz | ωn/2π at 2.4 GHz | ζ | A0·Kc | Room a side |
|---|---|---|---|---|---|
| tt | 34.9 MHz | 26.2 MHz | 0.85 | 4.0 /V | 19.9 mV |
| ss | 33.5 MHz | 25.1 MHz | 0.89 | 4.0 /V | 19.9 mV |
| ff | 36.4 MHz | 27.3 MHz | 0.82 | 4.0 /V | 19.9 mV |

With Kc at 1.0 or 1.4 /V, tt at 3.2 GHz gives 32.6 or 38.5 MHz, ζ 0.91 or 0.77, and a room of 22.9 or 16.3 mV. These figures assume that the transconductances follow their bias exactly, and the thermal voltage and the device spread will move them. If the transconductances instead followed tail currents from the reference over the thermal voltage (weak inversion, so ωa follows 1/T), ζ would span 0.74 (ss) to 0.96 (ff) at tt's 0.85 and ωn would reach 20.8 MHz at ss and 2.4 GHz, still inside the box but with no margin.

The window then has to move out with the lock points. The outermost lock point (18% of duty from the stage's centre, presets and distortion) sits at 45 mV, the window edge at 61 mV with 16 mV of offsets, and the range end at 65 mV. The amplifier's linear input range must reach past 65 mV at A0 = 3.5, which the present weak-inversion pair does not (its gain falls below 4.3 beyond about 30 mV), so the first stage needs degeneration. The ladder then needs taps at about 61, 81, 101 and 121 mV.

Because Ip follows C, the standby exit no longer depends on the capacitor spread. With regions of 20 mV beyond the 61 mV edge and branches of 4, 6, 8 and 12 times Ip, the exit takes 15 to 16 ns at 3.2 GHz and 20 to 21 ns at 2.4 GHz over the three corners (today's 2, 4, 6 and 8 give 21 to 23 ns and 28.5 to 30.5 ns). If the pump bias stays as it is, the same 30 ns needs branches of about 8, 12, 16 and 24 times Ip at today's taps and C (18.7, 23.3 and 14.4 ns at tt, ss and ff with C at +20%). Branches of 12 to 24 times Ip carry 0.4 to 1.2 mA, which the 8-fin steering switches and the park buffers cannot pass. The built loop therefore gives the branches switches of their own (Fast lock). The branches are off in lock, so their mismatch does not reach the lock point.

None of this is built, and no transient of the loop has checked it. The switched-capacitor reference also needs a start after standby within a few cycles, since a current proportional to C·f is zero while the clock is stopped.

### Amplifier range

The lock points need vctl from about 0.21 V (55% from 40% input at 3.2 GHz, where the control stage is near its wide end) to 0.48 V (45% from 60% input). The first amplifier was one five-transistor stage with a resistor from its output to the mirror node. Its output compressed below about 0.3 V, because the input pair steers most of its tail current within ±30 mV and the output device comes close to the tail node (0.23 V) at a 0.35 V common mode. Its balanced output was 0.437 V (0.444 V in the hand sweep). At 0.27 V its gain had fallen from 7.8 to 2.5, so the cases at 40% input and 3.2 GHz settled two to three times slower than the rest, and the wide presets there had not settled after 25 ns.

The amplifier now has a second stage. The first stage keeps the 64-fin SLVT pair, the 32-fin mirror and the 10 µA tail, with vr on the diode side. Its output o1 drives a 12-fin PMOS common-source stage with a 20 µA NMOS load (4 fins from nbias). Rf = 50 kΩ·rfac from vctl back to o1 holds o1 nearly still, so the pair's output current flows through Rf and A0 = Gm1·Rf. Cf across Rf sets the pole (45 fF·cfac when these sweeps ran, 22 fF·cfac now). The balanced output is vdd − Vsg of the common-source device at 20 µA, 0.318 V at tt, 0.322 V at ss and 0.323 V at ff. A PMOS input pair was tried first. It moves the compression to the top of the range (gain 2.7 at 0.48 V), which the narrow presets need.

DC sweep of vc − vr at a common mode of vdd/2, bias cell, amplifier, control stage and driver (hand deck, schematic):

| vctl at tt (V) | 0.136 | 0.188 | 0.250 | 0.318 | 0.388 | 0.456 | 0.516 | 0.566 |
|---|---|---|---|---|---|---|---|---|
| Small-signal gain | 4.5 | 5.7 | 6.6 | 7.0 | 7.0 | 6.5 | 5.6 | 4.3 |

At ss the gain stays above 3.7 from 0.19 to 0.46 V, and at ff above 4.4 from 0.09 to 0.58 V. The second stage adds 20 µA (14 µW at tt) while the loop is active. Its load follows nbias, so it should draw nothing in standby, but the standby run below predates it.

## Results

Every figure below comes from the schematic (transistors with 0.15 fF on every internal net).

### Duty bench

The duty bench (`benches/duty.py`, bench `duty` of the sign-off configuration, also `make duty CORNER=...` through `benches/blocks.toml`) starts every run from standby exit, as the product does. The operating point is found with stby high, so the loop's own standby circuit holds vc at vdd and vr at vss, and nothing is set by `.ic` or nodesets. stby falls at 1 ns, and the clock (50 Ω source, 20 ps edges, two bench inverters) starts 0.25 ns later on a low phase. Every digital control (stby, fl_en, pdn1, pdn2, pup1, pup2) comes from a PWL source with 20 ps edges through two bench inverters. Every deck carries `.options rshunt=1e9` for the standby operating point (see Standby).

There are four runs, at 2.4 and 3.2 GHz with 40% and 60% input. Each first locks at 50% and then takes the four presets in turn by writing them, in the order below, so that no step exceeds 7.5% of duty.

| Case | Control high | Held | Figure |
|---|---|---|---|
| lock | none | from standby exit, 40 ns and 16 cycles | duty_error_pct, duty_relock_ns |
| pdn1 | pdn1 | 35 ns and 16 cycles | preset_error_pct |
| pdn2 | pdn2 | 35 ns and 16 cycles | preset_error_pct |
| pup1 | pup1 | 35 ns and 16 cycles | preset_error_pct |
| pup2 | pup2 | 35 ns and 16 cycles | preset_error_pct |

A run lasts 206 ns at 3.2 GHz and 214 ns at 2.4 GHz. The 40 ns of the lock case is the duty's share of the relock budget, and 35 ns lets a 2.5% step settle within 0.1% at a loop bandwidth of 20 MHz and ζ = 0.7. The figure of a case is the mean strobe duty at vdd/2 over its last 16 whole cycles, minus its target (50% or the preset). A case whose mean over the second 8 of those cycles differs from the first 8 by more than 0.25% prints no figure and fails the bench. duty_relock_ns is the time from standby exit to the start of the first cycle after which every cycle of the lock case lies within 50 ± 1.5%. A lock case that ends outside that band prints no relock and fails the bench. Each case also prints the share of its figure's cycles for which win was high.

Eight seeded runs follow. Each draws DELVTRAND on every FinFET of the loop with σ = sigvt/√nfin (20 mV) from its seed (1 to 8), starts from standby exit, locks at 50% and then takes one preset, with the same case lengths (about 88 ns). Their clock, input duty and preset are those of the preset case with the largest |error| among the settled cases of the four runs just made, because mismatch moves the lock point by about the same amount in every case. Each seed prints its duty_error_pct and preset_error_pct with its seed named, and the bench prints the sigma of the draw and the spread over the seeds. Without a settled preset case the seeds are not run and the bench fails.

Every run uses a 4 ps largest step. Once a time point is rejected in these decks no smaller step recovers (Failures met, step collapse), so a run whose step collapses runs once more at 2 ps, and the bench reports the step used. No other failure is retried. Each run's CPU time (user and system time of its ngspice) and simulated time are printed.

The environment variables DUTY_RUNS (run names such as 3g2_40, with commas between them), DUTY_PRESETS (preset names, or none), DUTY_SEEDS (number of seeds, 0 for none), DUTY_JOBS (parallel ngspice runs, 3 by default), DUTY_LOCK_NS (length of the lock case before its 16 cycles) and DUTY_FAST_LOCK (0 holds fl_en low) select a shorter or a diagnostic run. The sign-off configuration runs the bench with `--seeds 0`, so the seeds run only through `make duty`, because a corner's four runs alone take about 70 CPU minutes. Every ngspice run of the bench starts at a niceness of 10, so that in the sign-off run it takes the cores that the loop bench's settling runs, which set the run's length, leave free. `make duty-fast-lock-off` runs the bench at tt with fl_en low, a lock case of 300 ns and no seeds, for the comparison of relock with fast lock on.

### Runs of the merged loop

The loop as merged (lean control stage, steered pumps parking at their own node, commit ce5a8b9) was run once a corner in the duty bench's long form (`DUTY_LOCK_NS=250 DUTY_SEEDS=0 DUTY_RUNS=3g2_60 DUTY_JOBS=1`, `signoff sim benches/blocks.toml duty`, three corners side by side beside three other ngspice processes). Schematic, no mismatch, 3.2 GHz and 60% input. Every case settled (drift at most 0.022%) with the window flag high over the whole figure, and the 4 ps step ran through at every corner.

| Figure | tt | ss | ff |
|---|---|---|---|
| Duty at 50% (duty_error_pct) | −0.055% | −0.148% | +0.270% |
| 47.5%, pdn1 | −0.008% | −0.112% | +0.358% |
| 45%, pdn2 | +0.149% | −0.018% | +0.443% |
| 52.5%, pup1 | −0.118% | −0.205% | +0.120% |
| 55%, pup2 | −0.227% | −0.397% | −0.112% |
| Relock from standby exit to within ±1.5% (duty_relock_ns) | 174.5 ns | 209.8 ns | 118.8 ns |
| CPU for 416 ns | 1807 s (4.34 s a ns) | 1768 s (4.25 s a ns) | 1881 s (4.52 s a ns) |

Against the first redesign's stage in the same case at tt (+0.27% at 50%, −0.22 to +0.68% for the presets, first pump) the 45% preset moved from +0.68% to +0.15%, as the block decks predicted. The relock was then four to five times the 40 ns that the plan gives the duty, so these runs used a 250 ns lock segment. The branch enable was held off in them (Failures met, fast lock from the rails), and their relock figures are superseded by Fast lock from standby exit below. Their lock and preset errors are also superseded by the runs at the plan's lengths below, which reach the same presets from a lock at 50%. The other three runs (40% input, 2.4 GHz) and the seeds were not run with this loop.

### Fast lock from standby exit

These runs followed the fast-lock fix (Failures met, fast lock from the rails) at the plan's lengths: `DUTY_RUNS=3g2_60` or `2g4_40` with `DUTY_SEEDS=0 DUTY_JOBS=1`, `signoff sim benches/blocks.toml duty --corner CORNER`, up to three side by side on the shared machine beside four other ngspice processes. Schematic, no mismatch, each corner with its own cfac. Each run took the lock case and the four presets in turn. CPU is that of the run's ngspice.

| Commit, branches (Ip) | Corner | Run | duty_relock_ns | duty_error_pct | preset_error_pct | Step | CPU |
|---|---|---|---|---|---|---|---|
| aab1c69, 2, 4, 6, 16 | tt | 3g2_60 | 28.85 | −0.168 | −0.341 to +0.104 | 4 ps | 1133 s |
| aab1c69, 2, 4, 6, 16 | ss | 3g2_60 | 42.34 | +1.450 (drift −0.167) | −0.441 to +0.027 | 4 ps | 1081 s |
| aab1c69, 2, 4, 6, 16 | ff | 3g2_60 | 12.89 | +0.237 | −0.140 to +0.389 | 4 ps | 1190 s |
| a387d44, 4, 8, 12, 24 | tt | 3g2_60 | 24.79 | −0.117 | −0.341 to +0.104 | 4 ps | 1034 s |
| a387d44, 4, 8, 12, 24 | ss | 3g2_60 | 39.52 | none (drift −0.584) | −0.439 to +0.036 | 4 ps | 998 s |
| b0e45c0, 2, 6, 10, 22 | tt | 3g2_60 | 25.10 | −0.123 | −0.341 to +0.104 | 4 ps | 1071 s |
| b0e45c0, 2, 6, 10, 22 | ss | 3g2_60 | 39.21 | none (drift −0.464) | −0.441 to +0.035 | 4 ps | 1049 s |
| b0e45c0, 2, 6, 10, 22 | ff | 3g2_60 | 16.33 | +0.236 | −0.140 to +0.389 | 4 ps | 1079 s |
| b0e45c0, 2, 6, 10, 22 | tt | 2g4_40 | 23.77 | −0.010 | −0.238 to +0.056 | 4 ps | 938 s |
| b0e45c0, 2, 6, 10, 22 | ss | 2g4_40 | none (45.31% at the end, drift +0.815) | none | −2.154 to +0.407, win low | 4 ps | 924 s |
| b0e45c0, 2, 6, 10, 22 | ff | 2g4_40 | not finished: the step collapsed at 4 ps and the 2 ps run was stopped after 4 minutes for lack of time | | | | |

The presets start from the locked state, with the branches off, so their figures are the same in every sizing at tt. In every run but 2g4_40 at ss, every preset case settled (drift 0.022% or less) and win was high over every figure, lock cases included. At ss the lock case of the two later sizings relocked within 40 ns but was still falling through the figure's cycles, so the bench printed no duty_error_pct and failed (Failures met, slow settling at ss). The first sizing misses the 40 ns at ss. At tt and ff every case settled within the plan's lengths, and the relock is 25 ns or less. The present sizing is that of commit b0e45c0.

The run 2g4_40 at ss failed for another reason. Its window was reached 14.2 ns after exit, but the lock point at 50% lies below the window's lower edge there: vc − vr went on through the window to −23.6 mV at 45 ns with vctl at 0.22 V and falling, win was low over every figure, and the duty was 45.7% and still rising. The 52.5% and 55% presets ended 2.15% short with vctl at 0.15 V, where the amplifier's gain has fallen (Amplifier range). This is the window and amplifier-range miss of Window flag and Matching budget, not a fast-lock fault, and it is not fixed.

Not rerun with the present branches: the runs 3g2_40 and 2g4_60, the seeded runs, the whole bench with its defaults, `make duty-fast-lock-off` (run on the loop before the fix, see Fast lock off), the standby transient (the 96-fin LVT branch devices now reach vr through their switch in standby, and their leakage was not measured), the DC and AC decks of Loop numbers and Matching budget (their devices are unchanged), the window-flag decks, and the loop bench. The figures of those sections are older and say so.

### Seeds at tt

After the clean-clone sign-off run of commit 3355ab0, whose worst preset case at tt was the 55% preset from 40% input at 3.2 GHz (−0.354%), the seeds ran at tt with that case alone (`DUTY_RUNS=3g2_40 DUTY_PRESETS=pup2 DUTY_SEEDS=8 DUTY_JOBS=4`, `signoff sim benches/blocks.toml duty --corner tt`, commit 561a6a3). Schematic with a DELVTRAND draw on every FinFET (20 mV/√nfin). The nominal run gave +0.021% at 50% and −0.368% at 55%.

| Seed | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| duty_error_pct | +0.540 | +0.111 | +0.060 | −0.177 | +0.040 | −0.498 | −0.145 | −0.324 |
| preset_error_pct (55%) | +0.012 | +0.180 | −0.937 | −2.765 | +0.391 | −0.896 | −0.623 | +0.077 |
| win high over the preset's figure | 0% | 100% | 0% | 0% | 100% | 100% | 100% | 100% |

Every case settled. The lock cases spread by σ = 0.32%, close to the matching budget's 0.38%, and all lie within ±1.5%. The 55% preset spreads by σ = 1.02%, and seed 4 misses the limit by 1.27%. In seeds 1, 3 and 4 the preset's lock point lies outside the window, so the window room is too small for the offsets (Matching budget). Seeds 3 and 4 also lock at 50% with win low. Each seed took 293 to 418 CPU s for 86 ns. The seeds were not run at ss or ff.

### Fast lock off

`make duty-fast-lock-off` (the duty bench at tt with fl_en held low, a 300 ns lock case and no seeds) was run with `DUTY_RUNS=3g2_60,2g4_40 DUTY_JOBS=2`, on commit 4c608e6, before the fast-lock fix. With fl_en low the branch lines are held off in that loop and in the fixed one alike, but the run was not repeated on the fixed loop.

| Figure | 3g2_60 | 2g4_40 |
|---|---|---|
| duty_relock_ns, fast lock off | 174.48 | 116.68 |
| duty_relock_ns, fast lock on, present branches (table above) | 25.10 | 23.77 |
| duty_error_pct | −0.054 | −0.067 |
| preset_error_pct | −0.227 to +0.154 | −0.193 to +0.033 |
| CPU | 2317 s for 466 ns | 2098 s for 474 ns |

The fast-lock-off relock of 3g2_60 equals the 174.48 ns that the same run gave with fl_en high before the fix, to the printed digits, because the branches then never turned on. With the fix, fast lock cuts the relock about sevenfold at 3.2 GHz and fivefold at 2.4 GHz. The locked figures of 3g2_60 are within 0.01% of the fast-lock-on run of the same commit (CPU, the 4 ps run), as they should be with the branches off in lock.

### Standby exit at tt

These runs predate the fast-lock fix, so their branches gave no current. The runs below were made with the bench of commit ee2c4de at tt, with the first redesign's control stage unless a run names another. The two short runs took the plan's lock case of 40 ns and one preset each. The long runs set DUTY_LOCK_NS=250 and DUTY_SEEDS=0, so that the loop could lock before the presets were written. Each ran alone through `signoff sim benches/blocks.toml duty --corner tt`, up to three side by side.

| Run | Lock case | Result |
|---|---|---|
| 3g2_60, pdn2 only | 40 ns | no figure: the lock case ended at 37.1% and drifting (−5.5%), pdn2 at 24.9%, win low throughout |
| 2g4_40, pup2 only | 40 ns | no figure: the lock case ended at 23.2% (drift −1.8%), pup2 at 24.5%, win low throughout |
| 3g2_40, every preset | 250 ns | every case settled (drift 0.01% or less), win high over every figure |
| 3g2_60, every preset | 250 ns | every case settled (drift 0.005% or less), win high over every figure |
| 2g4_60, every preset | 250 ns | stopped by us after 1162 CPU s to free a process for the new control stage |

Figures of the long runs, error in % of duty:

| Case | 3g2_40 | 3g2_60 |
|---|---|---|
| 50% (duty_error_pct) | +0.094 | +0.266 |
| 47.5%, pdn1 (preset_error_pct) | +0.263 | +0.431 |
| 45%, pdn2 | +0.471 | +0.679 |
| 52.5%, pup1 | −0.162 | +0.070 |
| 55%, pup2 | −0.443 | −0.215 |
| duty_relock_ns | 173.0 | 175.8 |

Every figure lies within ±0.7%, and the pattern of the earlier bench remains: the case from 60% input reads 0.17% to 0.23% higher than the one from 40% input, the 45% preset sits high and the 55% preset low. The relock is more than four times the 40 ns that the plan gives the duty. It has two parts (Failures met). The first control stage gives no falling strobe edge for 32 to 38 ns after exit, and the fast-lock branches give no current while vr sits near vss, so vc − vr leaves the rails at about 6 mV/ns. With the plan's lock case, therefore, no case settles and no figure is printed, and the bench fails at tt.

With the lean control stage at commit af52d32 (an early state of the one now in `cells/duty_ctrl.sch`), the long run 3g2_60 found its standby operating point, and its strobe started 2.4 ns after the clock and widened over the first cycles from 21 ps (7% of the period) while vctl sat at the stage's narrow end. Its step collapsed at 7.7 ns at the 4 ps largest step, and the bench ran it again at 2 ps. Every case settled (drift 0.002% or less) with win high over every figure, and it gave duty_error_pct +0.010, preset_error_pct +0.137 (pdn1), +0.353 (pdn2), −0.106 (pup1) and −0.311 (pup2), and duty_relock_ns 164.2. The strobe ran at 31% (the stage's narrow end) from 10 ns to about 150 ns after the start, vc − vr fell at 5.4 mV/ns from 10 to 40 ns and 4.2 mV/ns from 40 to 85 ns, and win first rose at 157.5 ns. The new stage therefore removes the 32 to 38 ns without a falling edge, but the relock is still set by the slow approach from the rails, about four times the plan's 40 ns.

The standby operating point with `rshunt` was also found at ss and ff in scratch copies of the standby deck with the new control stage of commit af52d32 (dynamic gmin stepping, 3.3 s at ss and 2.1 s at ff), where the earlier bench found none at ff. No transient ran at ss or ff.

### CPU

Each figure is the user and system time of one ngspice process, as the bench prints it, on the shared machine with up to eight other ngspice processes.

| Run | Control stage | Simulated | CPU | CPU a ns |
|---|---|---|---|---|
| 3g2_60, pdn2 only, 4 ps | first redesign | 86.0 ns | 660 s | 7.7 s |
| 2g4_40, pup2 only, 4 ps | first redesign | 89.3 ns | 612 s | 6.9 s |
| 3g2_40, long, 4 ps | first redesign | 416.0 ns | 3195 s | 7.7 s |
| 3g2_60, long, 4 ps | first redesign | 416.0 ns | 3135 s | 7.5 s |
| 3g2_60, long, 4 ps then 2 ps | new, commit af52d32 | 7.7 ns at 4 ps, then 416.0 ns at 2 ps | 3592 s for both attempts | 8.6 s |

A larger largest step does not pay. The long run 3g2_60 at tt (commit 4c608e6, `DUTY_LOCK_NS=250 DUTY_SEEDS=0`, one ngspice run a step, side by side beside four other processes) gave:

| Largest step | Result | CPU for 416 ns | Lock and presets against the 4 ps run |
|---|---|---|---|
| 4 ps | ran through; every figure equal to the run of commit ce5a8b9 to the printed digits | 2203 s (5.30 s a ns) | |
| 6 ps | ran through | 1788 s (4.29 s a ns) | −0.19% (50%), −0.29 to −0.45% (presets) |
| 8 ps | timestep too small in the first nanoseconds, then rerun by the bench at 4 ps | | |

The 6 ps run moves every figure down by 0.2 to 0.45% of duty, about the whole matching budget, for a fifth of the CPU, so the bench keeps 4 ps.

The whole bench with the plan's lengths simulates 4 × 206 to 214 ns and 8 × about 88 ns, about 1.5 µs a corner. At 7.5 CPU s a ns that is about 190 CPU minutes, or about 90 minutes of wall time in three parallel runs, against the 45 CPU minutes planned for a stage at 2 CPU s a ns. The time-out of the bench in the sign-off configuration is 120 minutes for that reason.


### Standby

A transient at tt starts from the active operating point with the input held low, raises stby at 0.5 ns and runs 100 ns (10 ps steps). This run uses the merged new control stage and driver. Over the last 5 ns the whole PWCL draws 4.1 µA from vdd (2.9 µW), against 5 µW for all analog blocks in standby. vc sits at 0.6997 V and vr at 31 µV, the branch latch is set, win is low and strobe is low. We have not split the 4.1 µA by block. An earlier run of the same kind with the first-cut control stage and the first pumps (before steering) drew 0.62 µA, and at that time the 2-fin hold switches had left vc at 0.41 V after 20 ns. This run had C = 15 pF and C_A = 25 fF.

### Preset error against vc − vr

The block deck holds vc and vr with ideal sources at vdd/2 ± Δ/2 and runs the bias cell, both pumps, the preset block, the common-mode loop and `duty_vddc` (for its park buffers, fast lock off). The driver leaf makes strobe and strobeb from a pulse with 15 ps edges, with 20 fF on strobe. The supply ramps over 0.3 ns, because the operating point with vc and vr held failed at tt, and the run lasts 4 ns plus 16 cycles. Over the last 12 cycles we take the strobe duty D at vdd/2 from interpolated crossings and the mean currents Ivc and Ivr into vc and vr. The loop would lock at D − (Ivc − Ivr)/(4·Ip), with Ip = 36.65, 28.05 and 49.75 µA at tt, ss and ff, and the error is that lock point less the target. Every figure in this subsection is from the schematic with wire loads, in scratch decks that are not part of a bench.

The candidates, each as duty error per 25 mV of vc − vr at tt and 3.2 GHz unless noted:

| Candidate | Deck | Measured | Duty per 25 mV |
|---|---|---|---|
| Pump P's switch nodes moving by vc − vr, park at vr | block deck, shared park buffer against each park held at its own output by a source | 0.16% against 0.055% at 50% | 0.11% |
| Output conductance of the pump stacks, (gs + gk)·Δ/(8·Ip) | DC, bias cell and pump, output at vdd/2 ± 20 mV | gs 4.4 µS, gk 2.3 µS at tt; 13.2 and 3.1 µS at ss; 3.6 and 2.8 µS at ff | 0.056% tt, 0.18% ss, 0.04% ff |
| Common-mode injectors and sinks, vc against vr | DC, bias cell and `duty_cmfb` | 0.9 µS differential | 0.016% |
| Preset unit at 45%, (1 − D)·δs | DC, pump and preset | 0.7 µS | 0.003% |

The preset offset came from elsewhere. With both park nodes held by ideal sources, the 45% preset still locked 0.28% high and the 55% preset 0.23% low, beyond both the 50% case (+0.10%) and the 0.11% that the 15/42 unit explains in DC. Pump P's switches hung on strobeb, which the driver makes with a 2-fin inverter and which also carried the pump's 24 fins of switch and inverter gates, so pump P commuted slowly. The charge lost in a commutation is common to source and sink and cancels while they are equal, but a preset makes them unequal. With pump P wired to strobe instead (output and park swapped), the extra offset fell to +0.05% and +0.12%, which confirmed the cause.

The fix has three parts:

- `duty_pump` drives its switches from three local 4-fin inverters, the output pair from the second and the park pair from the third, so both pumps get strong and equal edges and sw carries only 8 fins of gate. With two inverters, the park pair leading, the slope with vc − vr was 0.13% per 25 mV against 0.04% with the output pair leading.
- `duty_vddc` has a second park buffer that holds parkc at vc for pump P, and park stays at vr for pump N (new port parkc, wired in `spice/duty_loop.spice`).
- Both park buffers have 64-fin pairs and 32-fin mirrors. The lock point moves by −0.0065% for each mV of parkc above vc (ideal sources, tt), so a random offset between the two buffers now reaches the duty (see Matching budget).

Error in % of duty at vc − vr = −15 and +25 mV, before (shared park buffer at vr, pump on strobeb) and after (block deck with the leaves as committed):

| Case | tt 3.2 GHz | tt 2.4 GHz | ss 3.2 GHz | ff 3.2 GHz |
|---|---|---|---|---|
| 50% before | +0.01, +0.27 | −0.01, +0.24 | −0.10, +0.44 | +0.03, +0.24 |
| 50% after | −0.02, +0.05 | −0.02, +0.06 | −0.14, +0.16 | +0.00, +0.07 |
| 45% before | +0.36, +0.66 | +0.28, +0.55 | +0.38, +0.96 | +0.30, +0.53 |
| 45% after | +0.13, +0.20 | +0.11, +0.19 | +0.03, +0.34 | +0.15, +0.22 |
| 55% before | −0.32, −0.05 | | | |
| 55% after | −0.12, −0.05 | | | |
| 47.5% after | +0.02, +0.09 | | | |
| 52.5% after | −0.03, +0.04 | | | |

At tt and ff the slope with vc − vr fell from 0.21 to 0.30% over the 40 mV to 0.06 to 0.08%, and the 45% preset now sits 0.13 to 0.22% high at tt and ff, of which the 15/42 unit gives 0.11%. At ss a slope of 0.30% remains, nearly all of it the PMOS source stack's output conductance. At 125 °C and 0.665 V its eight devices and switch have 0.33 V, and gs rises from 8 µS at an output of 0.30 V to 17 µS at 0.35 V (DC sweep, ss). We did not fix it. A common mode 35 mV lower would only cut gs + gk from 16.5 to 12.8 µS (DC sweeps of source and sink, ss), so the source stack itself needs headroom, for example six devices of larger area instead of eight. The parkc buffer's output moves by about 1.2 kΩ times pump P's park current (+13.6 mV at the 45% preset and −8.6 mV at 55%, tt). The 47.5%, 52.5% and 55% presets were run at tt and 3.2 GHz only, and 47.5% and 52.5% only after the fix.

The duty bench on the new leaves at tt (`DUTY_CASES=pdn2_2g4_60,pdn2_3g2_40 DUTY_SEEDS=0 DUTY_JOBS=2`, signoff sim of `benches/blocks.toml`, commit c9de8df) gave +0.085% for pdn2_3g2_40 (drift −0.006%) and +0.54% for pdn2_2g4_60 (drift −0.10%), against +0.48% and +0.88% before. pdn2_2g4_60 locks at vctl = 0.48 V, where the amplifier's gain has fallen, and 25 ns do not settle it. The same deck run for 60 ns (scratch copy) read 45.52%, 45.23%, 45.17% and 45.15% over the 16 cycles before 25, 40, 50 and 60 ns, with vc − vr at 25.6 mV, so it locks at +0.15%. The block deck gives +0.19% at +25 mV and 2.4 GHz. The other duty bench cases were not rerun.

### Earlier bench

The subsections below come from the earlier duty bench, which started each case near its lock point by `.ic` on vc, vr and vctl and on the control stage's bias nodes (taken from a 14 ns run of the stage and driver alone), with nodesets on the stage's latches and the branch latch. A case ran 25 ns at a 4 ps largest step and was averaged over its last 16 cycles with the same 0.25% drift limit. Eight seeded runs of 30 ns started from the end state of the worst duty case and eight from the worst preset case. A failed operating point was tried again with vc and vr shifted in common mode and then from a supply ramp. The figures are kept for comparison.

#### tt without mismatch

Run: `make duty CORNER=tt` with `DUTY_JOBS=2`, on the two-stage amplifier and the 4 ps largest step (commit 479aca9). Error in % of duty, drift over the last 16 cycles in brackets where it exceeds 0.1%.

| Case | 3.2 GHz, 40% in | 3.2 GHz, 50% in | 3.2 GHz, 60% in | 2.4 GHz, 40% in | 2.4 GHz, 50% in | 2.4 GHz, 60% in |
|---|---|---|---|---|---|---|
| 50% (duty_error_pct) | −0.11 | +0.17 | +0.36 | −0.06 (+0.17) | +0.05 (+0.10) | +0.36 (−0.11) |
| 45%, pdn2 (preset_error_pct) | +0.48 |  | +0.75 | +0.40 |  | +0.88 (−0.12) |
| 47.5%, pdn1 | +0.03 |  | +0.32 | +0.13 |  | +0.22 |
| 52.5%, pup1 | −0.07 |  | +0.05 | −0.07 |  | +0.10 (separate run, see below) |
| 55%, pup2 | −0.45 |  | −0.25 | −0.55 |  | −0.33 (+0.10) |

Every case that ran settled, with drifts of 0.17% or less, and every figure lies within ±0.9%. The wide presets from 40% input at 3.2 GHz, which had not settled with the single-stage amplifier (−1.43% and −2.64%), now give −0.07% and −0.45%. The worst duty case is lock_3g2_60 (+0.36%) and the worst preset case pdn2_2g4_60 (+0.88%).

pup1_2g4_60 failed. Its operating point failed, the bench ran it from a supply ramp, and the control stage then gave its first strobe edge at 12.8 ns, so only 4 cycles were measured (see Failures met, start-up stall). The bench of that run had no shifted retry yet. Run alone with it (`DUTY_CASES=pup1_2g4_60`, commit d8a3329), the case found its operating point at the first shifted start (vc and vr 0.25 mV lower) and gave +0.10% with a drift of −0.03%.

The lock points of vc − vr span −15.6 mV (pup2_3g2_40) to +24.7 mV (pdn2_2g4_60), against −31 to +5 mV with the single-stage amplifier. The errors follow vc − vr: at every preset the case from 60% input, where vc − vr is about 25 mV higher, reads 0.1% to 0.45% higher than the one from 40% input. Both the slope and the preset offset (+0.4% to +0.9% at 45%, −0.25% to −0.55% at 55%) were traced in block decks and reduced in the leaves afterwards (Preset error against vc − vr). The duty bench has not been rerun since.

#### tt with mismatch

The same run drew DELVTRAND on every FinFET of the loop with σ = sigvt/√nfin (20 mV) from seeds 1 to 8, on the worst cases lock_3g2_60 and pdn2_2g4_60, each started from that case's nominal end state and run for 30 ns. Error in % of duty, drift in brackets where it exceeds 0.1%.

| Seed | lock_3g2_60 (duty_error_pct) | pdn2_2g4_60 (preset_error_pct) |
|---|---|---|
| 1 | +0.15 (2 ps) | +0.42 (2 ps) |
| 2 | failed: supply ramp, not settled | failed: supply ramp, 15 cycles |
| 3 | +0.75 (−0.13) | +1.44 |
| 4 | +0.32 (2 ps) | +0.84 (−0.10, 2 ps) |
| 5 | +0.95 | +1.55 (2 ps) |
| 6 | +0.17 | +0.56 |
| 7 | failed: supply ramp, not settled | +1.06 |
| 8 | +0.37 (2 ps) | +1.18 (2 ps) |
| Mean and σ of the settled seeds | +0.45, σ 0.33 (6 seeds) | +1.01, σ 0.43 (7 seeds) |

"2 ps" marks a run whose step collapsed at 4 ps and that ran again at 2 ps. The spread is now close to the budget's 0.38%, against 0.77% and 1.69% with the first-cut control stage and single-stage amplifier, which had not settled in several seeds. pdn2_2g4_60 seed 5 lies outside +1.5%, because the nominal case already sits at +0.88%. Three runs failed: their operating point failed with the drawn offsets, they ran from a supply ramp, and the control stage's start-up then left too little of the run (see Failures met). A second run with the shifted retry (commit f387cd2, `DUTY_CASES=lock_3g2_60,pdn2_2g4_60`, three parallel runs) gave the same figures for every seed, and the three operating points failed at both shifted starts as well. A start for the seeded runs that does not hold vc and vr by `.ic` is the next step here too.

#### ss and ff

Run: `make duty CORNER=ss` with `DUTY_SEEDS=0` and `DUTY_JOBS=1` (125 °C, 0.665 V, passives 1.2), same commit as the tt run. Error in % of duty, drift in brackets where it exceeds 0.1%.

| Case | 3.2 GHz, 40% in | 3.2 GHz, 50% in | 3.2 GHz, 60% in | 2.4 GHz, 40% in | 2.4 GHz, 50% in | 2.4 GHz, 60% in |
|---|---|---|---|---|---|---|
| 50% (duty_error_pct) | −1.67 (+0.20) | +1.03 (−0.18) | +2.56 (−0.42) | −1.14 (+0.18) | +0.34 (−0.11) | +1.75 (−0.43) |
| 45%, pdn2 (preset_error_pct) | +0.20 |  | +4.14 (−0.39) | −0.14 |  | +3.24 (−0.44) |
| 47.5%, pdn1 | −0.41 |  | +3.27 (−0.44) | −0.68 (+0.12) |  | +2.43 (−0.47) |
| 52.5%, pup1 | −3.78 (+0.33) |  | +1.97 (−0.35) | −1.79 (+0.20) |  | +1.19 (−0.40) |
| 55%, pup2 | −5.34 (+0.48) |  | +1.42 (−0.35) | −2.51 (+0.23) |  | +0.62 (−0.35) |

Twelve of the 22 cases fail the bench's drift limit, and most of the others are still moving. Every case from 60% input drifts down by about 0.4% over its last 16 cycles, and the wide presets from 40% input drift up, so none of these figures is a lock point. The loop at ss is slower (ωn/2π = 22 MHz, ζ = 1.15), and the start estimate, which uses the tt values of Kc and of the amplifier, is further from the lock points. The first nanoseconds at 3.2 GHz with 40% input also show the control stage skipping cycles (28%, 82%, 65%, 31% in lock_3g2_40), as in its own ss figures. A longer run at ss, or a start estimate per corner, is the next step. The first-cut stage's limit cycle at ss does not appear.

At ff (−40 °C, 0.735 V, passives 0.8) the bench stopped at its first step: the bias run of the control stage alone at 2.4 GHz found no operating point (gmin stepping, source stepping and the transient operating point failed), also with `.ic` on its bias nodes in a scratch copy. So no ff figure exists. The control-stage bench's own decks converge at ff. In scratch decks of lock_3g2_50 at ff the whole loop converges as a plain operating point (1146 iterations, 51 with nodesets from the same deck at 25 °C) and with `.ic` on vctl and the stage's bias nodes (972 iterations), but not with `.ic` on vc and vr, whatever the nodesets or a shift of up to 2 mV. A start that holds vc and vr without `.ic` would open ff to the bench.

#### First-cut control stage

The runs in this subsection used the first-cut control stage and driver, with C = 15 pF and C_A = 25 fF. They are kept for comparison with the seeded runs above. At tt every case without mismatch settled (largest drift 0.07%), with the worst cases at +0.33% (lock_2g4_60) and +0.89% (pdn2_2g4_60). The 15/42 preset unit gives 0.357 Ip against 0.364, which alone puts the 45% preset about 0.1% high.

The seeded runs drew DELVTRAND on every FinFET of the loop with σ = sigvt/√nfin (20 mV) from seeds 1 to 8, on lock_2g4_60 and pdn2_2g4_60, each started from that case's nominal end state and run for 35 ns (two in parallel). Error in % of duty, drift in brackets where it exceeds 0.1%.

| Seed | lock_2g4_60 (duty_error_pct) | pdn2_2g4_60 (preset_error_pct) |
|---|---|---|
| 1 | +0.74 | +1.10 |
| 2 | +0.99 (−0.16, supply ramp) | +2.47 (−0.20, supply ramp) |
| 3 | +0.86 (−0.16) | +1.55 (−0.19) |
| 4 | −2.28 (+1.09, supply ramp, not settled) | −4.06 (+0.89, not settled) |
| 5 | −0.05 (supply ramp) | +2.80 |
| 6 | −0.67 (+0.19) | −1.34 (+0.23) |
| 7 | +1.38 (−0.16) | +3.76 (−0.20) |
| 8 | +1.45 | +3.01 (−0.12) |
| σ of the seven settled seeds | 0.77 | 1.69 |

The spread is two to four times the budget's 0.38%, and five of the sixteen runs fall outside ±1.5%, so the duty and preset rows are not met under mismatch. Seed 4 did not settle in either case, and several others still drift by 0.15 to 0.2% over the last 16 cycles, so their figures are a little high. The budget assumed that a stack of eight devices matches like one device of the whole gate area. The DC weights above show that the stacks nearly do, so most of the spread must come from elsewhere (switches and steering, the common-mode injectors, or runs that had not settled). We have not split it by device.

Four seeded runs started from the supply ramp, because their operating point failed at tt with the drawn offsets.

At ss with the first-cut stage the loop limit-cycled between about 8% and 97% duty at 3.2 GHz with 40% or 50% input, because that stage's slope near the 50% point rose to about 19 /V there. More integrating capacitance (30 pF) did not cure it.

#### CPU of the earlier bench

Each run's CPU time is ngspice's analysis time from `rusage all`, printed by the bench, which also counts the failed attempts of a retried run. On the shared machine the CPU seconds of one process move by up to a factor of 1.8 between equal runs (the same kind of 25 ns case took 74 to 131 s in one run), so the comparisons below rest on ngspice's iteration counts and on runs made side by side.

We took lock_3g2_50 at tt apart with short cuts of its deck (4 ns unless noted, `rusage all`):

| Finding | Figure |
|---|---|
| Device evaluation | 89% of the transient time (18.3 of 20.6 s) |
| Time points at the old 2 ps largest step | 2158 in 4 ns, none rejected: every step is the largest step, so no block or node forces a smaller one by truncation error |
| Newton iterations | 3.6 a time point, the same with abstol at 1e-10 or vntol at 1e-5 |
| Control stage and driver alone (214 FinFETs), beside the whole loop | 1.5 ms an iteration against 2.7 ms for the whole loop, so the stage is about 57% of the device evaluation |
| Operating point | 2639 iterations (dynamic gmin stepping), about 7 s a case |
| Largest step 4 ps over 25 ns | 28938 transient iterations, 40% fewer than at 2 ps |
| Largest step 5 ps over 25 ns | 25583 transient iterations, 47% fewer |
| Largest step 6, 8 or 10 ps | the step collapses to about 1e-23 s within the first nanosecond, at the control stage's edges (the stage alone does the same) |

So the duty decks cost what their device count costs at the largest step. The bench wrote `.tran 2p`, which makes 2 ps the largest step, and no node needs less. Larger steps hit a numerical trap instead: once ngspice rejects a time point in these decks, every smaller step fails too, down to 1e-23 s. We did not find a block that avoids it, so the bench runs at a 4 ps largest step and repeats a run at 2 ps when its step collapses. The same case ended at 50.099% with 2 ps, 50.033% with 4 ps and 50.063% with 5 ps (lock_3g2_50, tt, scratch runs of the bench's deck), and lock_3g2_40 at −0.54% and −0.42% with the single-stage amplifier. The other reductions were the seeded runs at 30 ns instead of 35 and three parallel runs as the bench's default.

The settling run of the closed loop with the redesigned loop (about 30 CPU s a simulated ns against 4.6) was not slowed mainly by the duty loop. We cut the current settling deck of the loop bench to 3 ns at tt (fitted line, section copies on the receiver outputs) and ran it with the first cut and with the redesigned loop side by side. Both took 1734 time points, with 6258 and 6647 transient iterations, and 45.4 and 62.0 s of transient time, so the redesigned loop costs about 37% more there. The 4.6 s a ns came from the settling run before the section copies were added, and those copies alone took that run from about 18 to over 58 CPU minutes (loop notes, CPU time).

| Corner | Cases without mismatch | Seeded runs | Whole bench |
|---|---|---|---|
| tt | 43.4 min (22 cases) | 57.9 min (16 runs, 6 repeated at 2 ps, 3 from a supply ramp) | 107.7 min of ngspice analysis time, 88.7 min of CPU (user time of `signoff sim`), 55 min wall with two runs in parallel |
| ss | 50.4 min (22 cases) | not run | 38.2 min of CPU, 50 min wall with one run at a time |
| tt, seeded runs again | 2 cases, 4.3 min | 16 runs, the same retries | 60.7 min of CPU of the ngspice runs, 23 min wall with three runs in parallel |
| ff | stopped at the stage's bias run | not run | |

A 25 ns case at tt took 24000 to 34000 Newton iterations at the 4 ps step, against about 51000 at 2 ps, and 74 to 205 s of analysis time (3.0 to 8.2 s a simulated ns, operating point included) depending on the machine's load. The first cut took 2.8 to 5.2 s a ns. The whole bench at tt still misses the 50 CPU minutes, mostly through the seeded runs: six of them had their step collapse at 4 ps and ran a second time at 2 ps, and three spent their run on a supply ramp. The bench's summary line now also gives the CPU time of its ngspice runs, because ngspice's analysis time follows the clock and runs ahead of the CPU time on a loaded machine.

## Attempts at ss

The clean-clone sign-off run at ss failed the duty bench on two counts. Every lock case still drifted by 0.46% to 0.82% over its last 16 cycles, and from 40% input the 50% lock point lay outside the window while the 52.5% and 55% presets ended 2.1% to 3.1% short with vctl near 0.15 V. Each attempt below is one commit. Attempt 1 is in the design. Attempt 2 is recorded here and is not in the built stage (control stage notes, Not met and not done). Every figure comes from the schematic (transistors with wire loads, no mismatch) in the duty bench, `signoff sim benches/blocks.toml duty --corner CORNER` with the variables named, unless it names a scratch deck. CPU is that of the run's ngspice on the shared machine.

### Attempt 1: a faster loop at ss

Loop numbers put ss at ζ = 1.14 and ωn/2π = 21.9 MHz. Lowering C raises K = G·A0·Kc/C and leaves the room in millivolts, M/(A0·Kc), unchanged. A factor x on K gives ζ/√x and ωn·√x, so x = 1.3 (C = 6.5 pF·cfac) brings ss to ζ = 1.00 and 25.0 MHz, tt to 0.79 and 45.4 MHz, and ff to 0.65 and 86.2 MHz with the table's Kc of 1.15 /V. A larger x takes tt beyond 45 MHz.

The lock case of 3g2_60 at ss (`DUTY_RUNS=3g2_60 DUTY_PRESETS=none DUTY_SEEDS=0 DUTY_JOBS=1`) still rang with C alone. The duty crossed 50% about 10 ns after the window entry, overshot to 54.5% and was still falling through the figure. In a scratch copy with 5.6 pF it overshot to 56.2% and undershot to 48.9%, about ζ = 0.5 from the ratio of the two swings. So the loop at ss is underdamped, although the table gives ζ = 1.14. The bench's case at 3.2 GHz and 60% input has Kc = 1.76 /V at ss (control-stage bench), not 1.15, and the amplifier has a second pole (phase −169° at 1 GHz at ss in the AC deck below). While the loop is underdamped its swings decay at ζωn = ωa/2, which C does not change, so the amplifier's pole was raised as well by a smaller Cf. Runs at ss, 3g2_60, lock case only:

| C, Cf (·cfac) | Tree | duty_error_pct | Drift | duty_relock_ns | Peak after the window entry | CPU |
|---|---|---|---|---|---|---|
| 8.5 pF, 45 fF | commit b0e45c0 (Fast lock from standby exit) | none | −0.464% | 39.21 | 51.9% | 1049 s with the presets |
| 6.5 pF, 45 fF | C alone, amended into the commit below before its Cf change | none (49.565%) | −0.332% | 35.46 | 54.5% | 210 s |
| 5.6 pF, 45 fF | scratch copy | −1.006 | +0.176% | 32.96 | 56.2% | 191 s |
| 6.5 pF, 30 fF | scratch copy | −0.216 | −0.010% | 27.96 | 51.6% | 169 s |
| 5.0 pF, 30 fF | scratch copy | −0.141 | +0.065% | 26.40 | 54.7%, then 49.4% | 168 s |
| 6.5 pF, 22 fF | commit 7cf5bdf | −0.154 | −0.003% | 22.34 | 50.2% | 161 s |

With Cf at 22 fF the duty rose from the narrow end (26%) to 49.9% within 12.5 ns of the window entry, peaked at 50.16% and lay within 0.02% of its end value from 35 ns. The same commit at tt and ff, same case:

| Corner | duty_error_pct | Drift | duty_relock_ns | CPU | Before (commit b0e45c0) |
|---|---|---|---|---|---|
| tt | −0.085 | −0.000% | 16.04 | 152 s | −0.123, 25.10 ns |
| ss | −0.154 | −0.003% | 22.34 | 161 s | none, drift −0.464% |
| ff | +0.236 | +0.000% | 9.46 | 162 s | +0.236, 16.33 ns |

win was high over every figure. At tt the run with C alone gave −0.050 (drift −0.014%) and 21.04 ns in 203 s.

An AC deck of the bias cell and the amplifier with Cf = 22 fF (25 fF on vctl, vc − vr = 0 at a common mode of vdd/2, as for Loop numbers) gave A0 = 6.99, 4.76 and 9.57 and ωa/2π = 142.4, 99.1 and 221.5 MHz at tt, ss and ff. With C = 6.5 pF·cfac, the Ip of Loop numbers and Kc = 1.15 /V:

| Quantity | tt | ss | ff |
|---|---|---|---|
| K/2π | 28.9 MHz | 12.6 MHz | 67.0 MHz |
| ωn/2π | 64.1 MHz | 35.3 MHz | 121.8 MHz |
| ζ | 1.11 | 1.40 | 0.91 |
| Room a side | 9.9 mV | 14.6 mV | 7.3 mV |

By these formulas the loop now misses the box on ωn at tt and ff and on ζ at tt and ss. The same formulas give ζ of 0.93 to 1.00 at ss for the loops with Cf = 45 fF that rang, so they do not describe the settling at these speeds, and the transients are the evidence here. With ωn/2π at 64 MHz at tt the duty loop is no longer slow against the code updates (at most one every four logic cycles), and the loop bench, which would show an interaction, was not run. The standby-exit times of Fast lock scale with C and were not rerun in their scratch decks. The duty bench's 3.2 GHz and 60% input case is the only one run in this attempt.

Verdict: the slow settling at ss is removed for 3g2_60 at every corner, and the relock from standby exit falls to 9.5 to 22.3 ns. The loop box of Loop numbers is missed by the formula at every corner.

### Attempt 2: the control stage's wide end

From 40% input at ss the loop saturated at the control stage's wide end, 55.7% at 2.4 GHz and 53.0% at 3.2 GHz in the control-stage bench, with vctl near 0.15 V. The stage's falling ramp got a 32-fin precharge in this attempt, because with 16 fins `f` started 30 mV below the supply at ss after the 125 ps high phase, and `y` a 4-fin pull-up on `r`, which keeps a late falling crossing from losing the next pulse at 60% input (control stage notes, Attempts at ss). The wide end with 40% input at ss moved to 59.0% and 58.8%, and Kc rose at every corner, at ss with 40% input from 0.71 to 1.31 /V at 3.2 GHz. The loop capacitors and amplifier stay as in attempt 1 (commit 1ca56f8 on top of 7cf5bdf).

Runs at ss with every preset (`DUTY_RUNS=3g2_40,2g4_40 DUTY_SEEDS=0 DUTY_JOBS=2`, run a2-ss, and `DUTY_RUNS=3g2_60 DUTY_SEEDS=0 DUTY_JOBS=1` beside it):

| Case | 3g2_40 | 2g4_40 | 3g2_60 |
|---|---|---|---|
| 50% (duty_error_pct) | −1.094 (drift +0.167%) | none (48.483%, drift +0.309%) | −0.155 (drift −0.005%) |
| 47.5%, pdn1 (preset_error_pct) | −0.172 | −0.142 | −0.099 |
| 45%, pdn2 | +0.038 | +0.064 | +0.096 |
| 52.5%, pup1 | −0.885 (drift +0.070%) | −1.082 (drift +0.122%) | −0.290 |
| 55%, pup2 | −1.121 (drift +0.045%) | −1.202 (drift +0.074%) | −0.449 |
| duty_relock_ns | 37.64 | 42.96 | 20.46 |
| win high over the figures | 0% | 0% | 100% |
| vctl at the end of the 55% preset | 0.189 V | 0.169 V | 0.343 V |
| CPU | 810 s | 786 s | 826 s |

Before, with attempt 1 absent (commit b0e45c0, Fast lock from standby exit), 2g4_40 at ss ended its lock case at 45.31% with a drift of +0.815% and its presets at −2.154% to +0.407%, and the clean-clone sign-off run had the 52.5% and 55% presets 2.1% to 3.1% short at both frequencies. Every preset from 40% input at ss is now within ±1.5%, but the 52.5% and 55% presets still end about 1% short and are still rising. The lock case at 2.4 GHz misses the drift limit, and at 3.2 GHz it passes at −1.09%.

Both follow from where the lock points sit. With 40% input at ss the 50% lock point needs vctl of about 0.22 V, which at the amplifier's gain of 4.76 puts vc − vr at −24 mV (2g4_40 at 45 ns), beyond the window's lower edge (−12 mV at ss, Window flag), so win stays low. There the loop is overdamped and its slow pole is about K, 1/K ≈ 13 ns at ss, which matches the duty's approach from 44.5% to 48.7% over the last 20 ns of the lock case. The 55% preset needs vctl 0.17 to 0.19 V, where the amplifier's gain has fallen, and the stage's wide end (59%) leaves only about 4 points. At tt the 50% lock point with 40% input lies near vctl 0.30 V, so the ss characteristic sits 0.07 to 0.09 V lower in vctl, which is the stage's rising path running 39 ps slower at ss (control stage notes).

Verdict: the presets from 40% input at ss now meet ±1.5%, and the lock case at ss and 2.4 GHz with 40% input still fails. The window and lock-point placement at ss with 40% input is not solved by the stage's wide end alone.

### Both attempts at every corner

Commit 1ca56f8 (both attempts) ran the remaining run at ss and the 3.2 GHz runs at tt and ff with every preset (`DUTY_RUNS=2g4_60` at ss, `DUTY_RUNS=3g2_40,3g2_60 DUTY_JOBS=2` at tt and at ff, `DUTY_SEEDS=0`, runs a3-ss-2g4_60, a3-tt and a3-ff). With the ss runs of attempt 2 this makes the four runs at ss. Error in % of duty, and drift where it exceeds 0.01%:

| Case | ss 3g2_40 | ss 2g4_40 | ss 3g2_60 | ss 2g4_60 | tt 3g2_40 | tt 3g2_60 | ff 3g2_40 | ff 3g2_60 |
|---|---|---|---|---|---|---|---|---|
| 50% (duty_error_pct) | −1.094 (+0.167) | none (−1.517, +0.309) | −0.155 | −0.239 (+0.101) | −0.016 | −0.068 | +0.002 | +0.155 |
| 47.5% | −0.172 (−0.019) | −0.142 (−0.031) | −0.099 | −0.010 | +0.024 | −0.067 | −0.051 | +0.212 |
| 45% | +0.038 (−0.024) | +0.064 (−0.039) | +0.096 | +0.150 | +0.171 | +0.097 | −0.001 | +0.286 |
| 52.5% | −0.885 (+0.070) | −1.082 (+0.122) | −0.290 | −0.280 (+0.013) | −0.121 | −0.107 | −0.053 | +0.039 |
| 55% | −1.121 (+0.045) | −1.202 (+0.074) | −0.449 | −0.397 | −0.298 | −0.251 | −0.197 | −0.220 |
| duty_relock_ns | 37.64 | 42.96 | 20.46 | 30.47 | 16.98 | 16.04 | 14.77 | 10.40 |
| win high over the figures | 0% | 0% | 100% | 100% | 100% | 100% | 100% | 100% |
| CPU | 810 s | 786 s | 826 s | 813 s | 812 s | 857 s | 775 s | 778 s |

Every case at tt and ff settled within 0.005% with win high, every figure lies within ±0.3%, and the relock is 10.4 to 17.0 ns. At tt the 3g2_60 run of commit b0e45c0 gave −0.123% and −0.341% to +0.104%, with a relock of 25.10 ns. At ss the runs from 60% input pass with the relock within 31 ns, and those from 40% input meet the preset row but leave the lock case of 2g4_40 drifting, with win low, as in attempt 2.

A scratch copy of commit 1ca56f8 with C = 5.0 pF·cfac ran the lock case of 2g4_40 at ss alone (`DUTY_PRESETS=none`): −0.639% with a drift of +0.102%, relock 30.05 ns, win low, in 194 s. The duty still crept from 48.6% to 49.4% over the last 15 ns with vc − vr near −25 mV, where the amplifier is compressed, so a smaller C alone moves this case only a little. It was not committed.

Not run: the seeds, 2g4_40 and 2g4_60 at tt and ff, the fast-lock-off comparison, the standby-exit scratch decks of Fast lock, the loop bench, and the crossings.

### Attempt 1 in the sign-off configuration

The duty bench of the sign-off configuration ran attempt 1 alone (commit 7cf5bdf on top of the loop notes of this revision) at every corner with its four runs and presets, `DUTY_JOBS=2 signoff sim signoff/strobe.toml duty --corner CORNER`, the three corners side by side beside other runs. Schematic, no mismatch, seeds not run.

| Figure | tt | ss | ff |
|---|---|---|---|
| duty_error_pct | −0.085 to +0.033 | −0.456 and −0.154 (60% input); none from 40% input (45.77% and 47.08%, drift +0.600% and +0.528%, win low) | −0.062 to +0.236 |
| preset_error_pct | −0.342 to +0.200 | −0.454 to +0.190 (60% input); −2.834 to +0.307 from 40% input | −0.223 to +0.390 |
| duty_relock_ns | 15.10 to 16.04 | 22.34 and 33.80 (60% input) | 9.15 to 15.00 |
| CPU of the four runs | 3391 s | 3323 s | 4326 s (2g4_40 collapsed at 4 ps and ran again at 2 ps) |

Every case at tt and ff settled with win high. At ss the runs from 60% input now pass, and those from 40% input fail as before, on the lock point outside the window and the stage's wide end, which attempt 2 addresses in part. The loop bench at ss with attempt 1 (`signoff sim signoff/strobe.toml loop --corner ss`) locked at 137.45 ns with the earlier phase figures to the printed digits (held slave error −2.57 ps, codes 25 and 26, both ten-cycle runs stepping the right way) and a held duty error of −0.23%, in a settling run of 2386 CPU s.

## Failures met

- Standby operating point. With stby high and no shunt, gmin and source stepping failed at tt after 224 s. With `.options rshunt=1e9` source stepping found the point in 2337 iterations (13.6 s), and the bench's decks found it by dynamic gmin stepping with both control stages. The shunt puts about 0.35 nA on each of vc and vr, against pump currents of 37 µA.
- PWL times as expressions. The first decks wrote each control edge as `1.0000n+20p`, which ngspice read as non-increasing PWL time points (a warning, not an error). The times are now plain numbers, and a test checks that they increase.
- Strobe held high after standby exit (first control stage). The strobe rose 4.1 ns after stby fell and then had no falling edge until 32.4 ns (2g4_40) and 37.5 ns (3g2_60) after exit, because the stage's ramp servo restarts from the rail. While the strobe is high, both pumps push vc and vr into the rails they already sit on, so the loop gains nothing in that time. The strobe then ran near 20% (vctl at 0.66 V, the stage's narrow end).
- Fast lock from the rails. After standby exit the branch lines pbx and nbx stayed at their rails (0.700 V and 0 V) for 35 ns and more, so vc − vr left the rails at 5 to 6 mV/ns and the relock took 118.8 to 209.8 ns (Runs of the merged loop). The region comparators were right: in a scratch deck at tt (3g2_60, 45% preset, C at +20%) hi1 to hi4 sat at the supply and lo1 to lo4 low from 1.5 ns after exit, armed stayed high and nbias reached its operating value within 0.5 ns. The fault was the NAND that makes off from fl_en, armed and stbyb: the gate of its third pull-up was tied to stby instead of stbyb. After exit that 1-fin PMOS fought the three-high pull-down, off stayed high and on low, so the enable switch never closed (on and sum at 0 V throughout). In standby the same NAND left off floating. The pull-up now takes stbyb. The ladder buffer was not the cause, although it cannot follow vr to the rail: a DC sweep at tt put vrb at 94, 123 and 208 mV for vr at 0, 0.1 and 0.2 V, and the taps move with it, yet every comparator still read vc correctly, because vc lies far above the taps while vr is near vss.
- Branch current through the steering switches. With the enable fixed and 8 Ip in the branches, the branch devices fed the pumps' up and dn nodes, so the current passed the 8-fin steering switches and, half of each cycle, the park buffers (60 µA tails). vc − vr then fell at about 23 mV/ns at tt, about 6 Ip delivered, and 35 ns after exit it was still 21 mV with win low (scratch deck as above). The branch devices now have 32-fin switches of their own straight to the output, driven from swb, so the steering switches and park buffers see only Ip.
- Slow settling at ss after the window entry. At ss the strobe is still at the control stage's narrow end (24% to 27%) when vc − vr reaches the window edge, 30 mV above vr, and from there only the base pump current moves vc − vr. With 16 Ip in the outer region and 2 Ip next to the window (commit aab1c69) the window was reached 21.7 ns after exit, the duty entered the ±1.5% band only at 42.3 ns, and it had overshot to +1.45% and was falling at the end of the 40 ns (drift −0.17%). With 24 Ip and 4 Ip (commit a387d44) hi1 fell 1.1 ns after vc crossed h1, vc − vr moved on from 30 to 17 mV before the latch cleared, and the duty overshot to 53.4% and recovered with the loop's slow pole (about 12 ns at ss). The window-side unit back at 2 Ip (commit b0e45c0) still left an overshoot to 51.9%. In both later sizings the lock case relocked in 39.2 to 39.5 ns but drifted by −0.46% to −0.58% over its figure, so the bench printed no duty_error_pct at ss. The loop at ss was in fact underdamped in this case (Kc = 1.76 /V and a second amplifier pole), and its swings decayed at ωa/2. C = 6.5 pF·cfac and Cf = 22 fF·cfac (Attempts at ss) let the lock case settle within 0.003% at ss.
- Wide end short at ss. From 40% input at ss the 52.5% and 55% presets ended 2.1% to 3.1% short with vctl near 0.15 V, because the control stage's wide end there was only 53.0% (3.2 GHz) and 55.7% (2.4 GHz). Its falling ramp started 30 mV below the supply after the short high phase. A 32-fin precharge (control stage notes, Attempts at ss) moved the wide end to 58.8% and 59.0% and put those presets within 1.2%, but it is not in the built stage, because the loop bench and the 2.4 GHz runs at tt and ff were not run with it and it leaves the narrowest pulse at ss at 0.91 of the supply. The 50% lock point from 40% input at ss still lies outside the window and where the amplifier's gain has fallen, so its lock case settles slowly and win stays low. Not fixed.

- Preset error with switched pumps. With the pumps switched on and off, 45% from 40% input at 3.2 GHz locked at 44.0% (−1.0%, 60 ns run at tt). The stacked sources and sinks collapse while their switch is open and take charge from vc at every reconnection, and with a preset the two pumps no longer do it alike. We changed to steering pumps with a park node, which gave +0.46%.
- Park node on the ladder buffer. The ladder buffer could not hold the preset's park current, so park and the ladder rose by 80 mV, the region comparators tripped and the DAC's 80 µA units overpowered the 2-fin pulls on the branch lines, although the latch was clear. Park now has its own buffer, and the DAC's enable switch follows the latch and not fl_en alone.
- Steering skew between the pumps. With strobe and strobeb as each pump's switch pair, the overlap of the two switches differed between P and N by one driver stage, which gave −0.67% at 55% from 60% input. Each pump now makes its own complement with a local inverter (−0.20%).
- Weak standby holds. The 2-fin hold switches had pulled vc only to 0.41 V 20 ns after standby entry, against 15 pF. They are 8-fin LVT now.
- ff operating point. At ff and −40 °C ngspice finds no operating point for the loop, nor for the bias cell with the VDDC or with a down preset. A gmin of 1e-15 fixed the preset case only, and nodesets on the fast-lock logic did not help the loop. The VDDC converged with some device sizes and not with others, so the failure is numerical rather than a missing DC path. The earlier bench retried such a case from a supply ramp. With the two-stage amplifier the bias cell and amplifier alone also fail at ff, while the same devices written flat converge in 370 iterations, and `rshunt` at 1e12 Ω made both the amplifier and the VDDC subsets converge but not the whole loop. The supply-ramp path found its first point and ran 3 ns of lock_3g2_50 at ff and a 4 ps largest step in a scratch run. The present bench starts from the standby operating point with `rshunt` instead.
- Seeded runs too short. The first seeded runs lasted 15 ns from the nominal end state. The amplifier's and the control stage's own offsets move vctl at the start by up to 0.1 V, and the overdamped loop's slow pole (about 10 ns) had not settled, so the seeds read −12% to +6% with drifts up to 1.5%. They ran 35 ns after that, and 30 ns with the two-stage amplifier.
- ss limit cycle. With the first-cut control stage the loop limit-cycles at ss and 3.2 GHz (see Results). It needs the new control stage.
- Mismatch spread four times the budget. The seeded runs at tt gave σ = 0.77% (lock_2g4_60) and 1.69% (pdn2_2g4_60) against the 0.38% that the sizes were chosen for. The cause is not isolated yet (see Results).
- Control stage bias at the operating point. The new stage's ramp current is servoed to a switched capacitor, which has no DC value, so the operating point leaves pg near vdd and the ramps without current. The stage then gave no strobe edge for about 7 ns, the pumps integrated the full error, and the first two tt runs ended at 45.0% and 40.4% and still drifting. The earlier bench therefore ran the stage alone for 14 ns at each clock frequency and started pg, fb, nq and nb by `.ic` from the mean of the last nanosecond of that run. The present bench starts from standby exit and sets none of the stage's nodes.
- Control stage latches at the operating point. One tt case (47.5% from 60% input at 3.2 GHz) started with a run latch of the stage set and gave no strobe edge for 12 ns, after which it sat near 20%. The earlier duty deck therefore set the stage's strobe and run latches (q, mr, mf) low by nodesets, as the stage's own bench does. That cured this case, but pdn2_2g4_60 (vctl = 0.480 V) still stalled for 12.8 ns with the nodesets in place and failed. The cause inside the stage is not found.
- Start-up stall (pdn2_2g4_60 and pup1_2g4_60). The stall is not held by a latch. Both cases had their operating point fail at tt, and the bench then ran them from a supply ramp, which it reported only for cases that passed. From a supply ramp ngspice does not keep the `.ic` values, so the control stage starts from zero. pg rises with vdd through its 150 fF capacitor to vdd (to 0.89 V at 1 ns), the servo's 20 µA OTA tail pulls it back, and vref and vmr charge through the divider (500 fF each). The ramps carry no current until then, so the first strobe edge came at 12.8 ns in both runs (pup1_2g4_60 in the tt run of this revision, internal nodes from a 1.5 ns scratch run of its deck). The operating point itself fails at random: the same deck converged with the bias nodes rounded to four digits, and with vc and vr 0.25 mV lower, but not 0.25 mV higher. The earlier bench tried the operating point again with vc and vr shifted in common mode by −0.25 mV and then +1 mV before it fell back to a supply ramp. The present bench has neither retry, because its operating point is the standby one. The stage's own start-up of about 13 ns after a supply ramp (and 15 to 20 ns after standby exit, control stage notes) stays, and no circuit change for it is made.
- Overdamped loop too slow for the run. With C = 15 pF and C_A = 25 fF the slow real pole was about 11 ns at tt, and the cases at 40% input were still 1% to 2.5% short of their target after 25 ns, with a drift small enough to pass the bench's 0.25% limit. C was lowered to 8.5 pF and C_A raised to 50 fF (ζ = 0.90 at tt), and the two-stage amplifier keeps that damping.
- Amplifier output floor. The lock points at 40% input and 3.2 GHz need vctl from 0.21 to 0.26 V, where the single-stage amplifier's gain had fallen from 7.8 to 2.5 or less, so those cases settled two to three times slower than the rest and the wide presets there had not settled in 25 ns (−1.43% and −2.64%). Moving its balanced output to vdd/2, a smaller mirror or a larger tail did not help, and a PMOS input pair moved the compression to the narrow presets. A second stage fixed it: the amplifier keeps a gain of 4.3 or more from 0.14 to 0.57 V at tt, and the same cases gave −0.07% and −0.45% after 25 ns with drifts under 0.03% (see Amplifier range and Results).
- Step collapse at larger time steps. With a largest step of 6 ps or more, every duty deck and the control stage alone stopped within the first nanosecond with a time step of about 1e-23 s, at the stage's edges. Once a time point is rejected no smaller step converges, so the bench cannot let truncation error choose the step. It runs at 4 ps and repeats a run at 2 ps when the step collapses. In the tt run every case without mismatch ran through at 4 ps, and six of the 16 seeded runs collapsed and ran again at 2 ps.
- Amplifier mirror offset. With a 2-fin mirror load the mirror's own mismatch added about 20 mV of input offset, four times the window margin. The mirror is 32 fins now.
- Window comparators without logic levels. The five-transistor window comparators could pull their outputs down only to their tail node, so untripped outputs sat at 0.25 to 0.54 V and win was 1 mV at ss in the closed loop. Each now has a common-source second stage and an inverter. The ladder buffer's offset (+17 mV at ss) came partly from its drain voltages and partly from the ladder's 1-fin source and sink, whose difference flows into its output. Stacking its devices brought it to +9.4 mV at ss. A tail four times larger alone also halved it at ss, but with the stacks as well the DC sweep found no operating point, so it was not kept.
- Start lost with the supply ramp. The loop bench's decks ramp the supply from 0 V, and the control stage's pg, which sits on capacitance to vdd, rose from its `.ic` of 0.407 V to 1.08 V with the ramp. The stage's ramps then carried no current, and the strobe gave no edge in a 4 ns cut at tt or ss. pg now starts at its operating value less the supply, and the reference divider is started at its operating value.
- Amplifier start. Starting the amplifier's first-stage output o1 at vctl less the supply, like pg, made the start worse (strobe at 23% to 42% for the first 3 ns at tt, against 52% to 57%), so o1 is left to the operating point.
- Slow commutation of pump P. With its switches on the driver's weak strobeb, pump P commuted more slowly than pump N, and with a preset the charge lost in commutation no longer cancelled between its unequal source and sink. The 45% preset sat 0.28% and the 55% preset 0.23% beyond their DC error (block deck, tt). Each pump now buffers sw with local inverters.
- Shared park node at vr. Pump P's switch nodes moved by vc − vr at every commutation, which acted as a conductance between vc and vr, and the lock point followed vc − vr by 0.16% per 25 mV (block deck, tt, 50%). Pump P now parks at vc on its own buffer.
- Park pair leading. With two local inverters the park pair switched one stage before the output pair, and the slope with vc − vr rose to 0.13% per 25 mV. A third inverter puts the output pair first (0.04%).
- Source stack without headroom at ss. At 125 °C and 0.665 V the PMOS source stack's output conductance (13 µS at vdd/2) leaves 0.30% of duty over 40 mV of vc − vr. Not fixed.

## Closed loop with the redesigned duty loop

The first runs of this section (tt 1, tt 2, ss 1, ss 2) were scratch copies of the loop bench's settling deck with the redesigned loop in place of the first cut. After the fixes in the later subsections the bench itself carries the redesigned loop, and runs tt 3 and ss 3 are its own runs (Sign-off runs of the loop bench). Every figure in this section comes from the schematic (transistors with wire loads) for the receiver, detector, divider, duty loop and kit buffers, with the line fitted per code as in the bench (loop notes, Runs).

### Decks

The settling decks were written by `signoff sim signoff/strobe.toml loop --corner tt` and `--corner ss` on this branch (commit bf025fd), each with its fitted line table and Icarus image for that corner. The bench's own settling runs were stopped once the decks existed. Each copy differs from the bench's deck only as follows:

- `xpwcl` instantiates `duty_loop` in place of `pwcl`, and the built netlists of `duty_loop` and the `duty_*` leaves are included directly, because the loop stanza lists only the first cut's leaves.
- The first cut's start (`.ic` on vc, vr, vctl and xctrl.vq) is replaced by the start below, with the duty bench's nodesets on the control stage's latches (q, mr, mf) and on the branch latch (cleared).
- The saved vectors carry the control stage's bias nodes (pg, fb, nq, nb) in place of vq, which the redesigned stage does not have.

The input, the 240 ns run, the 2 ps largest step, the section loads, the controller and `rshunt` are unchanged.

The duty loop starts about 5% wide of its lock point, as the first cut does in the bench. vc, vr and vctl come from the duty bench's lock-point estimate for a 55% strobe from a 50% input, with the tt values of Kc and of the amplifier at both corners. The control stage's bias nodes come from a run of the stage and driver alone at 3.2 GHz (the duty bench's bias deck), averaged over its last nanosecond. That deck was run for 30 ns instead of 14 ns, because at 14 ns nq and nb were still rising by about 4 mV a nanosecond at tt, and they settled within 1 mV by 24 ns. A supply ramp was not used, because it would also restart the receiver, divider and controller of the deck.

| Start node | tt | ss |
|---|---|---|
| vc, vr | 0.34918, 0.35082 V | 0.34918, 0.35082 V |
| vctl | 0.30652 V | 0.30652 V |
| xctrl.pg, fb | 0.40707, 0.17184 V | 0.39372, 0.15733 V |
| xctrl.nq, nb | 0.54238, 0.54235 V | 0.57042, 0.56967 V |

### Short cuts

A 4 ns cut of each deck found its operating point and the strobe toggled from the first cycle (first rise at 0.50 ns at tt and 0.59 ns at ss). At tt the first cycles gave 57.6% and 54.3% and then 55.5% to 55.8%. At ss the first cycles rang between 86% and 48% and were within 54% to 55.8% from the seventh cycle on. The cuts took 70.6 s (tt) and 85.4 s (ss) of ngspice user time, operating point included.

### Runs

Each run's CPU time is the user time of its ngspice. The shared machine was loaded well beyond its eight cores during the runs (load average up to 17), so these times count only the CPU that ngspice received.

| Run | Corner and deck | Result | Simulated | CPU |
|---|---|---|---|---|
| tt 1 | tt, as above, 2 ps largest step | stopped with "timestep too small" (2.5e-24 s) at 92.34 ns, a breakpoint of the input source | 92.3 ns | 1658 s |
| ss 1 | ss, as above, waves written every 40 ns | stopped by us at 80 ns, after the fitted line lost pulses (see below) | 80 ns | 1512 s |
| ss 2 | ss, ss 1 with win, fb, mfit, stap, ck_m and fl_en saved, waves written at 60, 76, 78 and 90 ns | the same waves as ss 1 (vc equal to five digits at 20, 40 and 59 ns), stopped by us after 90 ns | 90 ns | 1638 s |
| tt 2 | tt 1 with a 2.5 ps largest step, waves written at 100, 140, 170, 190, 210 and 225 ns | ran through, `locked` 0 (lock never rose) | 240 ns | 3732 s |
| ss first cut | the bench's ss deck with the first cut, stopped at 88 ns, waves written at 60 and 78 ns | a check of the fitted line's pulse losses (see below) | 88 ns | 929 s |

The waves written before the end come from ngspice's `stop when` and `resume`, which add a time point at each stop. In a 4 ns cut at ss this moved the duty of one ringing start-up cycle by 0.35% and the others by less than 0.1%.

### Figures so far

The figures come from the loop bench's own functions (`settle_figures` and `measure.duty`) on the waves of each run. Only run tt 2 reached 240 ns (next subsection), and no run had a held window, so the held errors and codes were not measured. The duty error is the strobe duty at vdd/2 minus 50%, and the slave error is the slave delay minus a quarter period.

| Figure | tt 1 | ss 2 |
|---|---|---|
| Start code | 35 | 19 |
| Start duty error (third to sixth cycle) | +5.63% | +5.65% (61.4, 50.9, 57.3 and 53.1%, still ringing) |
| Duty error, 20 to 40 ns | −0.02 to +0.49% | +0.66 to +2.21% |
| Duty error, 40 to 60 ns | −0.12 to +0.42% | −0.46 to +0.91% |
| Duty error, 60 to 77 ns | −0.46 to +0.88% | −1.17 to +0.87% |
| Duty error, 77 to 92 ns | −0.32 to +0.59% | fitted line fault |
| Slave error, first 20 ns | −10.3 to −8.8 ps | −10.9 to −9.2 ps |
| Slave error, 75 to 77 ns | −3.7 to −1.4 ps | −0.6 to +2.0 ps |
| Codes | 35 to 44, one step an update | 19 to 27 at 76 ns |
| vc − vr and vctl, mean from 40 ns to the end or the fault | 4.0 mV, 0.347 V | 6.4 mV, 0.352 V |
| Window flag win | not saved | below 8 mV over all 90 ns |
| Lock flag | low up to 92 ns | low up to 90 ns |

The duty loop at tt pulled the strobe from 55.6% to within ±0.5% of 50% in about 20 ns and held it there while the code stepped, with a spread of about ±0.5% from cycle to cycle. At ss it took about 40 ns and held −1.2% to +0.9%. The phase loop moved one code an update at both corners. The first cut's settling run locked at 181 ns at tt (loop notes), so lock was not expected before 92 ns. The detector's decision did not change sign up to 92 ns at tt, so the retiming margin and decision latency were not measured there.

### Run tt 2

Run tt 2 ran the whole 240 ns and gave `locked` 0, because the lock flag never rose. The controller needs eight updates without two moves the same way, and from 118 ns on the code wandered over 45, 46 and 47 with two moves the same way at 127.4, 162.4 and 179.9 ns, each of which restarted the count. Lock would have had to rise by 194.7 ns to hold four updates before the last 32 cycles. win was not saved in this run, so we cannot tell whether the window flag would also have held lock back. The first cut's settling run dithered between two codes and locked at 181.1 ns (loop notes, with a 2 ps step and before the section loads).

| Figure (tt 2) | Value |
|---|---|
| Start code | 35 |
| Start duty error (third to sixth cycle) | +5.43% |
| Codes from 118 ns, and at the end | 45, 46 and 47, and 47 from 232.4 ns |
| Slave error from 120 ns, lost pulses left out | −0.80 to +2.23 ps |
| Duty error from 120 ns, lost pulses left out | −0.17 to +1.42% |
| Worst slave and duty error over the last 32 cycles | +2.23 ps, +0.29% (not a held window, since lock never rose) |
| vc − vr and vctl from 180 ns | 3.7 mV, 0.345 V |
| Decision latency, largest | 2.02 logic cycles, so no DROP sample spare (1.76 cycles with the first cut) |
| Retiming setup and hold margin, folded | 289 ps, 19.1 ps |
| Lock flag | low over all 240 ns |

At a 2.5 ps step the fitted line places each edge up to 2.5 ps late, and the slave errors of tt 2 lie about 0.7 ps above those of tt 1 over the same codes, so the slave figures here are not comparable with the bench's 2 ps runs.

### Failures met in the closed loop

- **Window flag low at ss.** win stayed below 8 mV for the whole ss run, from the operating point on, while vc − vr lay between −4.4 and +6.6 mV up to the fault at 77 ns. The controller raises lock only while win is high, so the closed loop cannot lock at ss with this duty loop, whatever the phase and duty errors. In a 0.3 ns cut of each deck the window comparators' outputs sat near mid-supply when not tripped: hi1 at 0.29 V and lo1 at 0.32 V at tt (win 0.645 V), and hi1 at 0.358 V and lo1 at 0.538 V at ss (win 1 mV), although vc lay 2.3 mV above lo1's tap l1 (0.3469 V). The ladder buffer's output vrb was 17.3 mV above vr at ss, as in the duty loop's own figures. The comparators therefore gave no logic levels, and the NOR that makes win decided with little margin at tt and none at ss. Each window comparator now has a second stage and an inverter, and the ladder buffer's devices are stacked (see Window flag below).
- **Fitted line lost pulses.** At ss, from 77.07 ns, the fitted line's outputs sout and mfit lost every other pulse (4 of 8 in each 2.5 ns from 77.5 to 85 ns) and were whole again by 87.5 ns, while their inputs ck_s and ck_m kept every pulse. The strobe duty then swung from −27% to +47%. Both ss runs did the same, and no time reversal was reported in either. Run tt 2 lost single sout pulses at 111.75 and 164.25 ns, each 0.6 ns after ld rose, and the ss losses began 0.9 ns after ld rose at 76.17 ns. The fitted line delays every input edge (transport delays), so the pulses were lost between the bridges and Icarus, near the code loads. The bench's own ss deck with the first cut, run to 88 ns (929 s), lost pulses in the same way from 76.76 to 85.2 ns, after ld rose at 75.85 ns, so the fault lies in the fitted line's co-simulation and not in the duty loop. The cause, d_cosim dropping input edges behind an output event that cuts its step short, was found and removed later (loop notes, Lost pulses). The figures of the ss run after 77 ns are void, and a lost pulse shows as a cycle of about 25% duty and a slave error of one period.
- **Step collapse at tt.** Run tt 1 stopped at 92.34 ns when its step fell to 2.5e-24 s at a breakpoint of the input source, after 52 rejected time points in 55009. This is the trap seen in the duty decks, now at the loop bench's 2 ps largest step. Run tt 2 uses 2.5 ps, which also shortens the run, and places the fitted line's edges up to 2.5 ps late. The cause is not removed (see Step collapse below), but runs tt 3 and ss 3 of the bench ran through at 2 ps.
- **Bench fault in `settle_figures`.** When no dec edge falls between two logic-clock edges, the `except` clause that catches the margin failure rebinds the name `error`, which holds the slave errors, and Python removes it at the end of the clause. The function then fails with an UnboundLocalError instead of leaving the margins unmeasured, and the bench exits non-zero. It bit the partial reads here, which took the margins in the scratch script instead. The exception now has its own name, and `tests/test_loop.py` covers a run with a flat dec.

### Window flag

The window comparators' first stage is a five-transistor OTA at an input common mode of vdd/2. When it is not tripped, its output can fall only to about its tail node, so it sat at 0.27 to 0.32 V at tt, and its gain near the tap is only about 17. Each window comparator now drives a 64-fin PMOS common-source stage with a 5 µA load and an inverter, so hi1 and lo1 keep their sense and reach the rails. The ladder buffer's input pair and mirror are stacked two high, which halves its offset. The region comparators are unchanged, since they only switch branch units.

DC operating points of the bias cell and `duty_vddc` alone, with vc − vr swept at a common mode of vdd/2 (schematic, hand deck). A trip point lies between the two sweep points named.

| Figure | tt | ss |
|---|---|---|
| vrb − vr | +3.2 mV (+7.5 before) | +9.4 mV (+17 before) |
| Lower tap l1 − vr, lo1 trips between | −18.8 mV; −20 and −15 mV | −11.7 mV; −13 and −12 mV |
| Upper tap h1 − vr, hi1 trips between | +25.5 mV; +24 and +26 mV | +30.9 mV; +30 and +32 mV |
| hi1, lo1 | within 2 µV of a rail | within 15 mV of a rail at 0.5 mV from a trip point, else within 0.4 mV |
| win inside the window | 0.700 V | 0.665 V |

So the flag switches at the taps to within the sweep's steps, with no offset of its own beyond about 1 mV. Several sweep points found no operating point at tt, and none at ff (the loop's known DC fragility).

The flag is slow near its edges. Duty decks of `lock_3g2_50` started outside the window with the branch latch set (4 ns, 2 ps largest step, win saved) gave:

| Deck | vc − vr | vc crosses the edge | win rises |
|---|---|---|---|
| tt, start +29 mV | falls at about 2.6 mV/ns | 1.38 ns (+25.2 mV) | 2.97 ns (+21.4 mV) |
| tt, start −23 mV | rises at about 3 mV/ns | 0.65 ns (−18.8 mV) | 2.40 ns (−14.6 mV) |
| ss, start +35 mV | reaches the edge at the end | 3.65 ns | low throughout, as it should |
| ss, start −15.5 mV | stays 0.5 to 2.6 mV below l1 | never | low throughout, lo1 at the rail |
| ff, −40 °C, start +45 mV, supply ramp and rshunt = 1e9 | falls at about 14 mV/ns, branches on | 2.65 ns (+23.3 mV) | 3.41 ns (+12.1 mV) |
| tt and ss, start +45 mV, 6 ns | stays outside | never | low throughout |

win sat within 50 mV of a rail at 96% to 100% of the time points after 0.2 ns. The window comparator resolves a small overdrive in about 0.8 to 1.8 ns, because its first stage charges the 64-fin gate of the second stage with a few microamps. The settling deck at ss showed the same: vc lay 2.5 to 3 mV below l1 (1.5 to 2 mV beyond the trip point) for 2 ns and win stayed high. The lag delays the branch latch's clearing and the flag by under 2 ns, short against the controller's qualification of eight updates (70 ns), so it was left. A larger first-stage current would shorten it.

At ff the duty deck without rshunt found no operating point even with the supply at 0 V (gmin and source stepping failed, singular nodes in `duty_vddc`), and the transient operating point then lost the `.ic` on vc and vr. With `.options rshunt=1e9`, as in the loop bench, the operating point was found by dynamic gmin stepping and the `.ic` held.

The settling deck's own start (3 ns cuts, below) gave win at the supply from about 0.2 ns, hi1 and lo1 within 0.1 mV of ground, and window taps of −19.2 and +25.0 mV at tt (vrb − vr +2.9 mV) and −13.0 and +29.3 mV at ss (vrb − vr +8.2 mV).

The duty bench's own case `lock_3g2_50` at tt with the changed `duty_vddc` (`DUTY_CASES=lock_3g2_50 DUTY_SEEDS=0`, signoff sim of `benches/blocks.toml`) gave +0.173% with a drift of +0.021%, against +0.17% before, in 3.3 CPU minutes. It ended with vc − vr at +5.1 mV, inside the window. The other duty bench cases were not rerun.

The window edge and the lock points against the plan's rule (window edge inside the amplifier's linear input range, lock points with 3σ offsets well inside the window):

- The amplifier keeps a gain of 4.3 or more for vctl from 0.14 to 0.57 V at tt, which is vc − vr from about −26 to +36 mV. Both edges at tt (−19, +25 mV) lie inside it. At ss the gain stays above 3.7 for vctl from 0.19 to 0.46 V, about −27 to +29 mV, and the upper edge (+31 mV) lies at its end.
- The lock points at tt span −15.6 to +24.7 mV (duty bench cases). With 3σ of offsets (16 mV) they would need −32 to +41 mV. The 50% cases at every input duty and the 47.5% and 52.5% presets from 50% lie well inside, but the 45% and 55% presets from 40% and 60% input do not, so the window rule of the plan is met only for the cases near 50% (see Matching budget). Widening the window would put its edge outside the amplifier's linear range. A higher amplifier gain does not help, because the lock points and the linear range both scale as 1/(A0·Kc). The room grows with the pump current per unit of integrating capacitance instead (Loop numbers).

### Code wander at tt (run tt 2)

We read the controller's samples of dec at every logic edge from the waves of run tt 2. From 100 ns on, the stays at each code were:

| Code | Samples long, short | Meaning |
|---|---|---|
| 45 | 5, 31 | short after the first two stale samples, so the code goes up |
| 46 | 29, 27 | one decision for a whole stay, but it differs from stay to stay |
| 47 | 17, 3 | long after the first stale sample, so the code goes down |

Within each stay at 46 every fresh sample agreed. Arriving from 45, a stay at 46 went on to 47 three times and back to 45 three times, and arriving from 47 it went on to 45 both times. The lock point therefore lies within a fraction of a code of 46, and a stay at 46 repeats whatever the detector decided at its first fresh sample. Each return to 46 that goes on in the same direction is two moves the same way, which restarts the lock count, so the code wanders over three codes.

- DROP. The first two samples after a move read the old decision and the third the new one, which agrees with the measured latency of 2.02 logic cycles. DROP = 3 drops exactly the stale samples, so no vote used a stale sample, and DROP stays 3 (controller notes).
- Supply and ground. In the settling deck every block hangs on the ideal supply source and node 0, and the duty loop's only input is the slave's tap buffer. No supply, ground or signal path couples the duty loop into the detector or receiver.
- Step. The fitted line's input and output bridges place each edge on the time grid, up to one largest step late. The grid moves with every other edge in the deck, including the duty loop's, so a decision whose margin is below a step (2.5 ps in tt 2, against 0.64 ps a code) is set by where the grid happens to fall at that stay. With a 2 ps step the error is smaller but still about three codes wide, so the same wander can appear in the bench's runs. Run tt 3 at 2 ps did not show it and dithered on 46 and 47. The first cut's run locked on two codes because its lock point fell between them.

The wander is therefore a property of the fitted settling run near a lock point that sits on a code, and not of the duty loop. It is not fixed here.

### Step collapse

Run tt 1 stopped at 92.34 ns, at a rising-edge breakpoint of the input source, with "trouble with node vstby#branch". We reproduced the same collapse in a few CPU seconds in the duty bench's bias deck (control stage and driver alone) at ff with a 4 ps largest step, which stops between 7 and 16 ns with "trouble with node a0", the input node behind the source's 50 Ω. The last accepted time points show the stage's delay chains (rd2, fd2, fd3, p1b, sb) switching together, with overshoots to 20 mV above the supply and 20 mV below ground. The following changes did not remove it: tighter or looser abstol, chgtol, vntol and reltol, trtol = 1, itl4 = 100, xmu = 0.3, gear integration, rshunt = 1e9, 5 to 100 fF on the input node, and 1 kΩ in series with stby. Every variant still collapsed, at a different time, and the failing node was always a node tied by a small resistance or none to an ideal source. Weakening the control stage's cross-coupled comparator loads from 4 fins to 1, or cutting its 22 fF kick capacitors to 0.1 fF, did not remove it either (diagnostic copies only). Every run reported exactly 14 rejected time points, which are the first rejection and its 13 retries at an eighth of the step each, down to 5e-24 s. No time point was ever rejected and then recovered, so the first rejection is fatal whatever the step. The node named is only the first node in the deck's order that fails the convergence test: with the stage's instance moved to the top of the deck the same collapse named `xctrl.en`, the stage's first node. Newton therefore fails on every node once the step is small, which points at the capacitance matrix of the devices at that instant (a net negative transcapacitance would do it) rather than at a tolerance or at one node without capacitance. The first rejection has not been traced to a device, so the cause is not removed, and the bench's runs keep the 2 ps step.

### Start in the loop bench

The loop bench now carries this loop (`xpwcl ... duty_loop`), and signoff's loop stanza lists the `duty_*` leaves in place of the first cut's. Every deck of the bench ramps the supply from 0 V over 50 ps, and the operating point is solved with the supply at 0 V, so the `.ic` values hold at time zero with the supply still off. The start is set by `.ic` on these nodes (`DUTY_NODES`, values in `DUTY_WIDE` and, per corner, `STAGE_BIAS` in `benches/loop.py`):

| Node | tt | ss | ff | How it was found |
|---|---|---|---|---|
| vc, vr | 0.34450, 0.35550 V | 0.34200, 0.35800 V | 0.34675, 0.35325 V | 3 ns cuts of the settling deck, widened until the strobe ran 55% to 58% from the sixth cycle |
| vctl | 0.30652 V | 0.30652 V | 0.30652 V | duty bench's lock-point estimate for 55% from a 50% input |
| xctrl.pg | 0.40706 V less the supply | 0.39368 V less the supply | 0.43220 V less the supply | mean of the last nanosecond of a 30 ns run of the control stage and driver alone at 3.2 GHz, full supply |
| xctrl.fb, nq, nb | 0.17186, 0.54242, 0.54239 V | 0.15729, 0.57045, 0.56971 V | 0.19220, 0.48819, 0.48817 V | same run |
| xctrl.vref, vmr | 0.18190, 0.33042 V | 0.17394, 0.31472 V | 0.19057, 0.34662 V | same run |

pg sits on 150 fF and the gates of the ramp sources, all to vdd, so the supply ramp lifts it by the supply. In the first cut of the settling deck it started at 0.407 V and rose to 1.08 V, the ramps carried no current, and the strobe gave no edge in 4 ns at tt or ss. Its `.ic` is therefore the operating value less the supply. The reference divider (vref, vmr) settles in tens of nanoseconds through 500 fF capacitors, so it is started at its operating value too.

The third to sixth cycles still carry the amplifier's own start (vctl rises by about 20 mV in the first nanosecond and then falls), so the bench's start figure reads less than the strobe's later width. In 3 ns cuts with the older fitted tables of runs tt 1 and ss 1, the strobe ran 24.3, 51.8, 52.1, 53.6, 54.6, 55.5, 56.1, 56.8 and 57.2% at tt (start figure +3.9%) and 32.3, 58.5, 48.8, 53.6, 52.4, 54.0, 54.1 and 55.0% at ss (+2.2%). At ff, with the fitted table of the clean-clone sign-off run, it ran 18.2, 51.5, 53.4, 55.1, 56.3, 57.2, 57.8, 58.0 and 58.0% (+5.5%), and −11 mV of vc − vr gave +8.1% and 61.5% by the eighth cycle. Smaller vc − vr gave +2.6% and +1.3% (−6.2 and −9 mV), and +3.5% and +1.8% (−9.5 and −13 mV). Starting the amplifier's o1 at vctl as well (less the supply, like pg) made it worse: the strobe fell to 23% to 42% at tt.

At ff the stage's bias run finds its operating point at full supply only with `.options rshunt=1e9` (as in the loop bench). A run from a supply ramp had not settled in 30 ns (vref and vmr still rising by 3 to 4 mV a nanosecond), so the ff values come from the run with rshunt. A corner without a bias start stops the bench with an error.

### Sign-off runs of the loop bench

With the changes above, the loop bench itself ran at tt and ss: `LOOP_JOBS=1 signoff sim signoff/strobe.toml loop --corner tt` and `--corner ss` (ss with `--out build/signoff/loop_ss`), on commit 69b6135, side by side on the shared machine. Figures are schematic (transistors with wire loads) for the receiver, detector, divider, duty loop and kit buffers, with the line fitted per code in the settling run, and all schematic in the ten-cycle runs. The settling run lasts 250 ns at a 2 ps largest step.

| Run | Corner and deck | Result | Simulated | CPU (ngspice analysis) |
|---|---|---|---|---|
| tt 3 | bench settling deck, redesigned loop with the window fix, start above | ran through, `locked` 1 | 250 ns | 5068 s |
| ss 3 | same at ss | ran through, `locked` 0: the fitted line lost pulses near every second code load | 250 ns | 4772 s |

| Figure (settling run) | tt 3 | ss 3 |
|---|---|---|
| locked | 1 | 0 |
| Lock flag up | 181.15 ns | 151.16 ns, and held to the end |
| Start code | 35 | 19 |
| Start duty error (third to sixth cycle) | +3.93% | +2.20% |
| Worst held slave error (last 32 cycles) | +1.49 ps | 314.3 ps (a lost pulse) |
| Worst held duty error | +0.29% | +16.3% (lost pulses) |
| Codes held | 46, 47 | 27, 28 |
| Decision latency, largest | 1.77 logic cycles | 2.53 logic cycles |
| DROP spare | 1 sample | 0 samples |
| Retiming setup and hold margin, folded | 289.3, 19.2 ps | 280.1, 26.1 ps |
| Duty error from 40 ns, cycles at least 10 ns after a lost pulse | −0.46 to +0.88% | −0.88 to +1.62% |
| Duty error from 120 ns | +0.04 to +0.29% | void, see below |
| vc − vr from 40 ns | 3.0 to 4.8 mV, mean 3.8 mV | −31 to +6.5 mV, mean −14 mV |
| win from 40 ns | high throughout | fell at 86.3, 100.3, 116.8, 133.8 and 151.0 ns |

At tt the settling run locked with the same lock time (181.15 ns), codes and held slave error as the first cut's run, and a held duty error of +0.29% against +0.40%. The code moved one step an update from 35 to 47 and then dithered on 46 and 47 without two moves the same way, so the wander of run tt 2 did not appear at the 2 ps step. No step collapse occurred (73 rejected time points in 148631).

At ss the fitted line's outputs lost pulses after every second code load from 77 ns on: ten bursts of 14 or 15 cycles, each starting 0.6 to 1.2 ns after ld rose, 142 of 801 cycles in all. Each burst pulls vc − vr out of the lock window (win fell five times), and the last one covers the held cycles, so the held figures are void and `locked` is 0. Away from the bursts the duty loop held −0.88% to +1.62%. The fault lies in the fitted line's co-simulation (Fitted line lost pulses, above), and this run shows that it recurs near code loads with the redesigned loop too.

The decision latency at ss (2.53 logic cycles) still leaves DROP = 3 exactly enough, and the retiming margins agree with the clean-clone sign-off run to the printed digits.

The ten-cycle runs (all transistors, 1 ps largest step) gave:

| Figure | tt 3 | ss 3 |
|---|---|---|
| Codes either side of a quarter period in the fitted table | 45, 46 | 26, 27 |
| Logic edges in the ten cycles | 3 and 3 | 3 and 3 |
| Decision sampled | long and long | long and long |
| Code step | 0 from 45, −1 from 46 | 0 from 26, −1 from 27 |
| Worst slave error over the ten cycles | −0.17 ps at 45, +0.53 ps at 46 | −0.69 ps at 26, +0.86 ps at 27 |

The bench printed none of them as figures: at tt the settling run held 46 and 47, not the table's 45 and 46, and at ss it did not lock. These are the same figures as the clean-clone sign-off run, since the duty loop does not reach them. `slave_delay_closed_loop`, `loop_ten_cycle_count` and `loop_ten_cycle_sign` therefore stay unmeasured at both corners, and `lock_typical` and `lock_every_corner` are met at tt and missed at ss.

| CPU | tt | ss |
|---|---|---|
| Line table (four decks, two at a time), ngspice analysis | 373 s | 409 s |
| Settling run (bench's `settle_cpu_s`, user and system time of its ngspice) | 5035 s | 4733 s |
| Ten-cycle runs, each | 548, 579 s | 448, 506 s |
| Whole bench (user time of `signoff sim`) | 6534 s, 1 h 47 min of wall time | 6092 s, 1 h 39 min of wall time |

The settling run costs about 1.8 times the clean-clone run's 2752 s (tt) and 2601 s (ss) with the first cut, while the two runs shared the machine with up to eight other ngspice processes. Part of that is load, since CPU seconds grow on the loaded machine (loop notes, CPU time), and part is the redesigned loop's 522 devices against 171 (37% more in a 3 ns cut, CPU above). The loop bench's 150 minutes still cover it. At ff the bench was not run: its settling run would need about 80 CPU minutes and the two ten-cycle runs about 10 each, more than this allowance of three ngspice processes left beside tt and ss.
