# Duty loop (PWCL)

## Design

The strobe driver sits inside a pulsewidth control loop after the fast-locking PWCL paper ("A 500-MHz–1.25-GHz Fast-Locking Pulsewidth Control Loop With Presettable Duty Cycle", Sections II to IV), moved on chip and to 0.7 V. The slave output enters a control stage that moves only its falling edge. The driver's last two stages give strobe and strobeb, and these steer two matched charge pumps. Pump P charges vc while strobe is high and discharges it while strobe is low. Pump N does the same on vr with strobeb, so vc − vr integrates (2D − 1) times the pump current. A differential amplifier reads vc − vr and drives vctl, the control input of the control stage. A slow common-mode loop holds (vc + vr)/2 near mid-supply.

The lock point depends only on how well the four pump currents match. A current error common to both pumps cancels, while a random error moves the lock point by D = ½ + (δdn,P + δup,N − δup,P − δdn,N)/8, so σD = σI/4. Any other static current ΔI on vc or vr moves it by ΔI/(4·Ip). For that reason only these devices touch the integrating nodes:

- the pump switches, behind sources and sinks sized for matching,
- the common-mode injectors and sinks, sized for the same matching,
- transistor gates (amplifier, common-mode sense, window comparators, buffers),
- the standby hold switches, which are off in operation.

Fast lock follows Section III of the paper. Eight comparators sit on a resistor ladder whose centre is held at vr by a buffer, so no ladder current flows in vr. Outside the lock window a branch current DAC adds 2, 6, 10 or 22 times Ip to both pumps by region. The branches are latched off at the first entry into the window and stay off until the next standby, so amplifier and comparator offsets cannot leave them on in lock. Presets follow Section IV, where added sinks lower one current of pump P.

Every block is a flat xschem leaf (`cells/duty_*.sch`). The level `spice/duty_loop.spice` joins them and holds the integrating capacitors and the park capacitors. The loop is judged by the duty bench in the sign-off run (also `make duty`), its control stage by the control-stage bench (`make control-stage`, control stage notes), and it is the duty loop of the closed loop (`loop` bench). The first cut and the first redesign's control stage are in the project history with their notes.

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

The whole loop has 395 FinFETs, 65 of them in the control stage and driver. Currents are at tt, 25 °C, from DC operating points of the schematic.

| Leaf | Contents and sizing |
|---|---|
| `duty_bias` | An 8-fin PMOS diode and 6.25 kΩ·rfac set Iref ≈ 40 µA, and an 8-fin NMOS diode at 40 µA makes nbias. The diodes are four times the first cut's in fins and current, so every 1-fin and 2-fin copy keeps its current while the mismatch they all share halves. Two stacked diodes (8 × 20 fins PMOS, 8 × 21 fins NMOS) at 20 µA make the pump lines pbp and nbp, so every pump and preset device copies a diode of its own stack length. The PMOS diode is one fin short of half a source, which brings source and sink within 1% of each other at tt (36.5 and 36.8 µA) and 3% at ss. Every line is pulled off in standby |
| `duty_pump` ×2 | Source and sink of Ip = 36.7 µA, each 8 devices of 42 fins in series (336 fins of gate area). Four 8-fin LVT switches steer the source and the sink either to the output or to the park node. Three local 4-fin inverters drive the switches, the output pair from the second and the park pair from the third. One 96-fin LVT branch device on each side copies the branch lines and reaches the output through a 32-fin LVT switch of its own, driven from swb by a fourth 4-fin inverter |
| `duty_preset` | Units of 8 and 7 fins in stacks of 8, copied from the pump lines, so s/Ip is a fin ratio: 8/42 = 0.190 (47.5% and 52.5%) and 15/42 = 0.357 (45% and 55%, against 0.364 ideal) |
| `duty_amp` | Two stages. NMOS SLVT pair of 512 fins, PMOS mirror of 256 fins and 80 µA tail, then a 96-fin PMOS common-source stage with a 160 µA load. Rf = 7.8 kΩ·rfac and Cf = 141 fF·cfac from vctl to the first stage's output. Every width and current is eight times the first cut's, which keeps its voltages and halves its offset (2.2 mV σ at tt over 30 draws with the bias cell), and Rf is 1.25 times an eighth of the first cut's, so A0 is 8.7 at tt |
| `duty_cmfb` | Sense pairs against vmid (1 MΩ divider, cut in standby), a 12 × 8 fin PMOS diode, and 12 × 16 fin PMOS injectors and NMOS sinks of about 10 µA on each of vc and vr. Standby holds vc at vdd and vr at vss (8-fin LVT) |
| `duty_vddc` | Two-stage ladder buffer (1024-fin pair and 256-fin mirror, each device stacked two high, 40 µA tail, then a PMOS stack of two 1024-fin devices on an 80 µA sink, with 100 fF and 0.5 kΩ of Miller compensation), a resistor ladder of 17.5 kΩ·rfac a side from the rails through 32-fin standby switches, eight comparators (512-fin pairs, 256-fin mirrors and 20 µA tails on the two window comparators, which also have a second stage and an inverter), window NOR, branch latch, branch DAC (one 2 Ip, two 4 Ip and one 12 Ip unit, 64-fin enable, 96-fin branch diodes) and two park buffers (64-fin pair, 32-fin mirror, 60 µA tail each), one following vr and one following vc |

The integrating capacitors are C = 6.5 pF·cfac on each of vc and vr (8.5 pF·cfac before Attempt 1), and each park node has 1 pF·cfac. They are ideal because the kit has no capacitor. The pump current is set by matching, so C and the amplifier's Rf and Cf set the loop's speed and damping.

### Pumps and park

A stacked source that is switched off collapses, and with 336 fins of gate area the charge that each reconnection takes from vc is a sizeable part of one cycle's pump charge. It cancels at 50%, but not with a preset, which makes pump P's currents unequal. The pumps therefore steer, and each source and sink always carries its current, into its output or into its park node.

Each park node is held at its own pump's output (parkc at vc for pump P, park at vr for pump N) by a unity-gain buffer in `duty_vddc`. The switch nodes then sit at the same voltage in both positions, and no charge moves at a commutation. Each buffer carries its pump's park current, up to about 10 µA for pump P with a preset, and its output moves by about 1.2 kΩ times that current (+13.6 mV at the 45% preset and −8.6 mV at 55%, tt).

### Fast lock

The ladder is a divider of 17.5 kΩ·rfac a side between the rails, cut by a 32-fin switch at each end in standby, and its centre vrb is held at vr by the ladder buffer. Every tap is a resistor ratio of vdd − vrb above the centre and of vrb below it, so neither the resistor spread nor a current source moves a tap, and the window follows the supply alone. The upper window tap is 1.5 kΩ from the centre (+30 mV at tt) and the lower one 2.35 kΩ (−47 mV at tt). Beyond each, three region taps follow 1 kΩ apart (20 mV at tt). Standby exit always enters the window from above, so the upper edge sets where the branches latch off, and it is kept as close to the lock points as their offsets allow. The lower edge costs no settling time and is wider, so that the lock points from 40% input at ss lie inside it with their offsets.

The buffer carries only the difference of the two halves' currents, (2·vr − vdd)/17.5 kΩ, under 3 µA over the lock points. It has two stages. The output stage is a PMOS stack at the mirror's current density on an 80 µA sink, so both input devices see the same drain voltage, with Miller compensation of 100 fF and a 0.5 kΩ nulling resistor. Its 40 µA tail lets vrb slew from its standby level to vr soon after standby exit. With 10 µA the taps were still moving 2.5 ns after exit, where the model bench's pump deck reads its first hold. A one-stage follower with its output on an input device's drain put vrb 4.5 mV above vr at tt and 20 mV at ss, from drain-induced barrier lowering in the wide input devices.

The region comparators are five-transistor OTAs. The two window comparators have the same first stage (512-fin pair, 256-fin mirror, 20 µA tail), then a 128-fin PMOS common-source stage on a 5 µA load and an inverter, so hi1 and lo1 swing rail to rail. The second stage runs at the mirror's current density, so it trips where the first stage balances.

The window-side pair hi1 and lo1 shares a unit of 2 Ip (80 µA), hi2, lo2 and hi3, lo3 have units of 4 Ip (160 µA), and the outer pair a unit of 12 Ip (480 µA), so the regions beyond the window edge and 20, 40 and 60 mV further out (at tt) are sized for 2, 6, 10 and 22 Ip. With the earlier ladder (commit 5da309c) the model bench's pump deck measured less in the outer region and more near the window: 3.1, 6.7, 10.2 and 14.4 Ip at tt, 5.3, 8.2, 10.6 and 12.4 Ip at ss and 2.6, 6.2, 10.0 and 15.7 Ip at ff (mean of pump P's source and pump N's sink branch, which differ by 11 to 49%, model notes). The cause was not looked into. The window-side unit is the only one still on while hi1 lags the window entry, so it sets how far vc − vr overshoots before the latch clears. The outer unit may be large because every branch is off in lock. The sum flows through the 64-fin enable switch into the 96-fin pbx diode and its nbx mirror, and each pump's branch devices copy it 1:1 through switches of their own, so the steering switches and park buffers carry only Ip. The branch latch is a NOR latch. Standby sets it (armed high), and the first time both window comparators say "inside" with standby low it clears until the next standby. The DAC's enable and the pulls on the branch lines follow fl_en AND armed AND NOT stby.

The outer region covers about 0.6 V of the 0.7 V from the rails, so its unit sets the standby exit. In scratch decks of the duty loop alone from standby exit (3.2 GHz, 60% input, 45% preset held from exit, C = 8.5 pF·cfac at +20%, schematic, commit b0e45c0) the window was reached 13.1 ns (tt), 17.1 ns (ss) and 5.3 ns (ff, 2 ps step) after stby fell. Branches of 2, 4, 6 and 16 Ip (commit aab1c69) gave 17.6, 22.1 and 7.9 ns. These decks were not rerun with C = 6.5 pF.

### Window flag

DC sweeps of vc at vr = vdd/2 on the bias cell and the window part of `duty_vddc` (ladder buffer, ladder and comparators) give the edges where hi1 and lo1 trip. The branch latch and the DAC are left out of these decks, because the latch's two states stop a DC sweep, and the decks carry rshunt = 100 MΩ, under 4 nA on a node. Each corner ran the nominal schematic and 30 draws (seeds 1 to 30) of DELVTRAND on every FinFET of both leaves with σ = sigvt/√nfin (scratch decks, commit c18b91f).

| Figure | tt | ss | ff |
|---|---|---|---|
| vrb − vr, nominal and σ | 0.0 mV, 1.1 mV | +0.2 mV, 1.1 mV | 0.0 mV, 1.1 mV |
| Upper edge, nominal and σ | +29.9 mV, 1.8 mV | +30.2 mV, 2.8 mV | +31.4 mV, 1.8 mV |
| Lower edge, nominal and σ | −46.9 mV, 2.6 mV | −45.9 mV, 3.9 mV | −49.1 mV, 2.6 mV |

The taps themselves move by only 1.0 mV σ, which is the buffer's offset. The rest of each edge's spread is its comparator's offset. At ss the comparators trip about 2 mV outside their taps in the nominal schematic as well, and the cause was not looked into.

The window comparators lag the edge. In the sign-off set of commit c18b91f (Results) vc − vr falls through the upper edge at up to 36 mV/ns at tt and ss and 60 mV/ns at ff, and win first rises with vc − vr at +5 to +21 mV at tt, +20 to +26 mV at ss and −7.5 mV at ff, so the window-side branch unit runs on for up to about 1 ns past the edge. The latch then clears, and the duty settles on the base current.

### Presets

A preset lowers one current of pump P by s = 2 Ip (1 − 2D)/(1 − D) for D below 50%, and by the mirror value on the up current above 50%. That gives s = 0.190 Ip at 47.5% and 0.364 Ip at 45%. The down-side units are PMOS sources into pump P's dn node, and the up-side units NMOS sinks on its up node. A preset leaves pump P's source and sink unequal, so any charge lost in its commutation no longer cancels, and pump P's switches must see edges as fast as pump N's. The common-mode loop must absorb the preset's common-mode current of (1 − D)·s/2 per node (about 3.6 µA at 45%).

A block deck holds vc and vr with ideal sources at vdd/2 ± Δ/2 and runs the bias cell, both pumps, the preset block, the common-mode loop and `duty_vddc`, with the driver leaf making strobe and strobeb. The loop would lock at D − (Ivc − Ivr)/(4·Ip). Error in % of duty at vc − vr = −15 and +25 mV (schematic, scratch decks, leaves as built):

| Case | tt 3.2 GHz | tt 2.4 GHz | ss 3.2 GHz | ff 3.2 GHz |
|---|---|---|---|---|
| 50% | −0.02, +0.05 | −0.02, +0.06 | −0.14, +0.16 | +0.00, +0.07 |
| 45% | +0.13, +0.20 | +0.11, +0.19 | +0.03, +0.34 | +0.15, +0.22 |
| 55% | −0.12, −0.05 | | | |
| 47.5% | +0.02, +0.09 | | | |
| 52.5% | −0.03, +0.04 | | | |

The 15/42 unit alone puts the 45% preset 0.11% high. At ss a slope of 0.30% over the 40 mV remains, nearly all of it the PMOS source stack's output conductance (gs rises from 8 µS at an output of 0.30 V to 17 µS at 0.35 V, 125 °C and 0.665 V). A common mode 35 mV lower would only cut gs + gk from 16.5 to 12.8 µS, so the stack itself needs headroom. This is not fixed.

### Standby

With stby high the bias cell cuts its reference and pulls pbias, pbp and nbias, nbp to their rails, which turns off every current of the loop and of the control stage. The vmid divider is cut, the window comparators' stages are pulled so that hi1 and lo1 read tripped, a PMOS holds vc at vdd and an NMOS holds vr at vss, and the driver's NOR holds strobe low. At exit vc − vr is the full supply, so fast lock acts from the first cycle.

With stby high every node hangs between off devices, and the DC operating point converges only with a shunt on every node. At tt gmin and source stepping failed after 224 s without one, and with `rshunt` = 1 GΩ source stepping found the point in 2337 iterations (13.6 s). The shunt puts about 0.35 nA on each of vc and vr. A transient at tt from the active operating point that raises stby at 0.5 ns and runs 100 ns gave 4.1 µA from vdd (2.9 µW) over the last 5 ns for the whole PWCL with the lean control stage, against 5 µW for all analog blocks in standby. That run had C = 15 pF and C_A = 25 fF, and it was not repeated after the fast-lock fix.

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

The lock point moves by −0.0065% for each mV of parkc above vc (block deck, tt), so the difference of two buffer offsets of 4.9 mV σ gives 0.045%. The 4.9 mV comes from DC operating points of one buffer at tt with 2 mV of DELVTRAND on each device in turn.

A stack of eight does not share its mismatch evenly. In a DC operating point at tt (bias cell and one pump, outputs held at 0.35 V, schematic) each stack device in turn took 2 mV of DELVTRAND:

| Stack | Current | dI/I per volt of each device, output end first | Sum | σ of the stack at 20 mV/√42 |
|---|---|---|---|---|
| Source (PMOS) | 36.5 µA | 2.47, 1.54, 1.16, 0.96, 0.83, 0.74, 0.67, 0.61 | 9.0 /V | 1.10% |
| Sink (NMOS) | 36.8 µA | 3.03, 2.12, 1.60, 1.31, 1.12, 0.98, 0.87, 0.78 | 11.8 /V | 1.43% |

The uneven weights cost only about 10% against an even spread, and the four stacks give σD = 0.32%.

The window must hold every lock point with its offsets at 3σ, or win reads outside in lock and the controller never asserts lock. A lock point moves in vc − vr with the amplifier's input offset, and with the duty offsets of the control stage, the pumps and the presets divided by A0·Kc. Each window edge moves with the ladder buffer and its own comparator. Scratch decks at commit c18b91f with DELVTRAND on every FinFET of the leaves named give these σ (schematic):

| σ | tt | ss | ff |
|---|---|---|---|
| Amplifier input offset, bias cell and amplifier, 30 draws, DC sweeps | 2.2 mV | 2.6 mV | 2.1 mV |
| Control stage duty at the amplifier's balance, 3.2 GHz, 40% input, stage and driver, 20 ns transients, 30 draws at tt and 20 at ss and ff | 2.41% | 2.64% | 2.13% |
| The same from 60% input, 20 draws | 1.93% | | |
| Upper and lower window edge, 30 draws (Window flag) | 1.8, 2.6 mV | 2.8, 3.9 mV | 1.8, 2.6 mV |

A lock point's σ is the root sum of squares of the amplifier's offset and of σD/(A0·Kc) for the stage and for the pumps, with Kc at that input duty and frequency from the control stage notes and the pumps' σD of 0.38% at 50% and 0.7% with a preset (the 16 seeds of each at tt, commit 734f256). The stage was not run from 60% input at ss and ff, and its σ from 40% input stands in there. The room on each side is the distance from the lock point to the nominal edge less three times the root sum of squares of the lock point's σ and that edge's σ.

Lock points are the mean of vc − vr over the last 16 cycles of each case of `make duty-presets` with `DUTY_SEEDS=0` at commit c18b91f (every preset from 40% and 60% input at 2.4 and 3.2 GHz, 20 cases a corner, schematic). Least room on each side:

| Corner | Lock points | Least room above | Least room below | Cases without room |
|---|---|---|---|---|
| tt | −11.1 to +16.9 mV | +3.2 mV (45% from 60% input, 3.2 GHz) | +23.1 mV (55% from 40% input, 2.4 GHz) | none |
| ss | −34.7 to +11.2 mV | +5.0 mV (45% from 60% input, 2.4 GHz) | +4.1 mV (47.5% from 40% input, 3.2 GHz) | 52.5% and 55% from 40% input at both frequencies, −2.0 to −12.5 mV |
| ff | −4.6 to +15.6 mV | +6.5 mV (45% from 60% input, 2.4 GHz) | +33.4 mV (55% from 40% input, 3.2 GHz) | none |

At ff the 2.4 GHz run from 40% input ran its lock case and the 47.5% preset only before this table was taken, and the three presets after them are not in it. The four cases without room at ss are those where the control stage's wide end stops the strobe 0.3 to 2.8% short of its target (duty_preset_error at ss), with vctl near the amplifier's low limit and vc − vr at −27 to −35 mV. At ss the 55% preset from 40% input at 3.2 GHz then sits at −34 mV, inside the lower edge, with the duty 2.8% short, so win reads inside where the duty has not locked.

## Loop numbers

The loop is second order as in the paper's Eq. 3. With G = 4·Ip the differential pump current per unit of duty, C the capacitance on each of vc and vr, A0 and ωa the amplifier's gain and pole, and Kc the control stage's duty per volt:

- K = G·A0·Kc/C (the loop's integrator gain, 1/s),
- ωn² = K·ωa and ζ = ωa/(2ωn) = ½·√(ωa/K),
- a lock point ΔD from the stage's centre sits at ΔD/(A0·Kc) in vc − vr, and the control stage's duty offset σD moves it by σD/(A0·Kc),
- standby exit, from vc − vr = vdd to the window edge: t = Σ C·ΔVi/(4·ΔD·Ip·(1 + ki)) over the regions, where ΔVi is a region's width, ki its branch current in units of Ip and ΔD ≈ 11% the distance from the saturated stage's range end to the lock point.

The box is ζ from 0.7 to 1 and ωn/2π from 20 to 45 MHz at every corner. Kc is taken as 1.15 /V. Ip comes from DC operating points of the bias cell and a pump with its output at vdd/2, and ωa from an AC analysis of the bias cell and the first cut's amplifier (Rf = 50 kΩ, Cf = 22 fF, 25 fF on vctl) at vc − vr = 0 and a common mode of vdd/2. The scaled amplifier keeps Rf·Cf, and its AC analysis was not rerun. A0 comes from DC sweeps of the bias cell and the present amplifier (commit e3b3e5b). Schematic, scratch decks. With C = 6.5 pF·cfac:

| Quantity | tt | ss | ff |
|---|---|---|---|
| Ip (source, sink) | 36.5, 36.8 µA | 27.9, 28.4 µA | 49.6, 49.9 µA |
| A0 | 8.72 | 5.84 | 11.94 |
| ωa/2π | 142.4 MHz | 99.1 MHz | 221.5 MHz |
| K/2π | 36.1 MHz | 15.5 MHz | 83.6 MHz |
| ωn/2π | 71.7 MHz | 39.1 MHz | 136.1 MHz |
| ζ | 0.99 | 1.27 | 0.81 |
| A0·Kc | 10.0 /V | 6.7 /V | 13.7 /V |

With the first cut's A0 of 6.99, 4.76 and 9.57 they were ζ 1.11, 1.40 and 0.91 and ωn/2π 64.1, 35.3 and 121.8 MHz, and with 8.5 pF and 45 fF (commit b0e45c0) ζ 0.90, 1.14 and 0.74 and ωn/2π 39.7, 21.9 and 75.4 MHz. By the formulas the present loop misses the box on ωn at tt and ff and on ζ at ss. A0 was raised 1.25 times with the window change, because a higher A0 brings the lock points and the control stage's offset closer to vc − vr = 0 by the same factor while the window's own offsets stay, and it speeds the slow settling at ss. The same formulas gave ζ of 0.93 to 1.00 at ss for the loops with 45 fF that rang in the duty bench, because the bench's 3.2 GHz, 60% case has Kc = 1.76 /V at ss and the amplifier has a second pole (phase −169° at 1 GHz at ss). The transients are therefore the evidence for settling (Attempts at ss).

No choice of C, Rf and Cf brings all three corners into the box while the bias stays as it is. Ip follows (vdd − Vsg)/R while C follows cfac, A0·ωa = Gm1/Cf follows the tail current over the thermal voltage, and ωa follows rfac·cfac. That spread (3.4 times in ωn from ss to ff with 8.5 pF and 45 fF) exceeds the box (2.25).

### Design for the box (not built)

One switched-capacitor reference at the clock would set every rate of the loop. The pump current becomes Ip = Cs·f·V with Cs of the integrating capacitors' type, the amplifier's transconductances come from a constant-gm bias whose resistor is the same kind of switched capacitor, and the amplifier's pole becomes a Gm-C pole in place of Rf·Cf. K then follows (vdd − Vsg), 0.918 (ss) and 1.086 (ff) of tt, times f, and A0 and ωa do not move. For Ip/C = 8.0 µA/pF, A0 = 3.5 and ωa/2π = 59.5 MHz at tt and 3.2 GHz, ωn/2π would be 34.9, 33.5 and 36.4 MHz at tt, ss and ff (26.2, 25.1 and 27.3 MHz at 2.4 GHz) and ζ 0.85, 0.89 and 0.82, with A0·Kc = 4.0 /V and a room of 19.9 mV a side at every corner.

The window then has to move out with the lock points (edge at about 61 mV, range end at 65 mV), so the amplifier's first stage needs degeneration to stay linear past 65 mV, and the ladder needs taps at about 61, 81, 101 and 121 mV. Branches of 4, 6, 8 and 12 times Ip beyond the 61 mV edge give a standby exit of 15 to 16 ns at 3.2 GHz and 20 to 21 ns at 2.4 GHz over the three corners. The reference also needs a start after standby within a few cycles, since a current proportional to C·f is zero while the clock is stopped. None of this is built, and no transient has checked it.

### Amplifier range

The lock points need vctl from about 0.21 V (55% from 40% input at 3.2 GHz) to 0.48 V (45% from 60% input). A single five-transistor stage compressed below about 0.3 V (gain 7.8 falling to 2.5 at 0.27 V), so those cases settled two to three times slower, and a PMOS pair moved the compression to the narrow presets. The amplifier therefore has a second stage. Rf from vctl back to the first stage's output holds that node nearly still, so A0 = Gm1·Rf, and Cf across Rf sets the pole. The balanced output is 0.310 V at tt, 0.312 V at ss and 0.314 V at ff. It lies 8 mV below the first cut's, because the first stage's small systematic current now flows in a relatively larger Rf.

DC sweep of vc − vr at a common mode of vdd/2, bias cell and amplifier with 25 fF on vctl (scratch deck, schematic, commit e3b3e5b):

| vctl at tt (V) | 0.10 | 0.15 | 0.20 | 0.25 | 0.30 | 0.35 | 0.40 | 0.45 | 0.50 | 0.55 | 0.60 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| vc − vr (mV) | −28.4 | −19.8 | −13.0 | −7.0 | −1.2 | +4.6 | +10.4 | +16.2 | +22.6 | +29.6 | +39.0 |
| Small-signal gain | 4.9 | 6.8 | 7.8 | 8.4 | 8.7 | 8.8 | 8.6 | 8.3 | 7.6 | 6.4 | 3.9 |

The gain stays above half of A0 from vc − vr of −31 to +38 mV at tt (vctl 0.09 to 0.59 V), −43 to +43 mV at ss (vctl 0.11 to 0.52 V) and −24 to +32 mV at ff (vctl 0.08 to 0.65 V). The upper window edge therefore lies inside that range at every corner, at ff by 0.6 mV. The lower edge lies beyond it at every corner, which only a duty recovering from below would notice.

## Duty bench

The duty bench (`benches/duty.py`, bench `duty` of the sign-off configuration, also `make duty CORNER=...` through `benches/blocks.toml`) starts every run from standby exit, as the product does. The operating point is found with stby high, so the loop's own standby circuit holds vc at vdd and vr at vss, and nothing is set by `.ic` or nodesets. stby falls at 1 ns, and the clock (50 Ω source, 20 ps edges, two bench inverters) starts 0.25 ns later on a low phase. Every input duty of this bench is the duty at the duty loop's input (bench inverters), not at clk_in. In the product the receiver, the slave section and its tap buffer widen the duty by a few points before the loop, and from 40% at clk_in the 55% preset miss at ss is larger than this bench's figure. Every digital control comes from a PWL source with 20 ps edges through two bench inverters, and every deck carries `.options rshunt=1e9`.

The sign-off set has four runs, at 2.4 and 3.2 GHz with 40% and 60% input. Each locks at 50% for 40 ns and 16 cycles (duty_error_pct, duty_relock_ns). The two 3.2 GHz runs then take the end preset on their far side by writing it, 55% (pup2) from 40% input and 45% (pdn2) from 60% input, for 35 ns and 16 cycles (preset_error_pct), because those sit nearest the stage's range ends. A 3.2 GHz run lasts 86 ns and a 2.4 GHz run 47.7 ns. The 40 ns is the duty's share of the relock budget.

- The figure of a case is the mean strobe duty at vdd/2 over its last 16 whole cycles, minus its target.
- A case whose mean over the second 8 of those cycles differs from the first 8 by more than 0.25% prints no figure and fails the bench.
- duty_relock_ns runs from standby exit to the start of the first cycle after which every cycle of the lock case lies within 50 ± 1.5%. A lock case that ends outside that band prints no relock and fails the bench.
- Each case prints the share of its figure's cycles for which win was high (win_high_pct, 100.00 only when win stayed high over all of them), also when it drifts. The row duty_window_held, the project's own in `signoff/strobe.toml` and `benches/blocks.toml`, asks for 100% in every case and seed, because the controller asserts lock only after win has read inside for 32 logic cycles.

Twelve seeded runs follow at 3.2 GHz, each drawing DELVTRAND on every FinFET of the loop with σ = sigvt/√nfin from its seed and each one segment of 50 ns and 16 cycles from standby exit. Seeds 1 to 4 lock at 50% from the input duty of the 3.2 GHz lock case with the larger |error|. Seeds 5 to 8 have the end preset written before standby exit, at the 3.2 GHz end-preset case with the larger |error|. Seeds 9 to 12 lock at 50% from the other input duty, so that both input duties are drawn at every corner. A nominal case that failed counts as nearest the limit (`nearest_limit` in the bench). The 50 ns covers the slowest relock measured so far, 42 ns at ss. Every seed prints its figure under the row's name, so duty_error and duty_preset_error take the worst over the nominal cases and the seeds, and each group prints its mean and σ.

`make duty-presets CORNER=...` runs the rest: the 3.2 GHz runs with their end preset and then the middle presets (47.5% and 52.5%, ordered so that no step exceeds 5%), the 2.4 GHz runs with every preset, and 48 seeds under the same rule (1 to 16 at 50%, 17 to 32 with the end preset written, 33 to 48 at 50% from the other input duty).

Every run uses a 4 ps largest step. Once a time point is rejected in these decks no smaller step recovers (Failures met, step collapse), so a run whose step collapses runs once more at 2 ps, and the bench reports the step used. Every ngspice run of the bench starts at a niceness of 10, so that in the sign-off run it leaves the cores to the loop bench's settling runs. DUTY_SET, DUTY_RUNS, DUTY_PRESETS, DUTY_SEEDS, DUTY_JOBS (3 by default), DUTY_LOCK_NS and DUTY_FAST_LOCK select the preset set, a shorter or a diagnostic run. `make duty-fast-lock-off` runs the bench at tt with fl_en low, a 300 ns lock case and no seeds.

### CPU

Each figure is the user and system time of one ngspice process, as the bench prints it, on the shared machine.

| Run | Simulated | CPU |
|---|---|---|
| Four runs at a corner, clean-clone sign-off run of commit 3355ab0 | 4 × 206 to 214 ns | 4031 s (tt), 3930 s (ss), 5123 s (ff, 2g4_40 again at 2 ps) |
| Four runs at a corner, attempt 1, commit 7cf5bdf | 4 × 206 to 214 ns | 3391 s (tt), 3323 s (ss), 4326 s (ff, 2g4_40 again at 2 ps) |
| One run with every preset, commit 1ca56f8 | 206 or 214 ns | 775 to 857 s |
| One seed, commit 561a6a3, tt | 86 ns | 293 to 418 s |
| Sign-off set with 8 seeds, commit 734f256, tt, one process at a time beside 4 to 8 others | 715 ns (2 × 86, 2 × 47.7, 8 × 56) | 3040 s (4.25 s a ns): runs 181 to 333 s, seeds 221 to 267 s |
| `make duty-presets`, commit 734f256, tt, three processes | 2553 ns | 10764 s (4.22 s a ns) |

That is 4.2 to 6.1 CPU s a simulated ns at the 4 ps step, against about 2.7 in the plan, so the sign-off set takes about 3040 CPU s a corner against the 2200 budgeted (the set itself is 715 ns against the 770 ns planned). In 4 ns cuts of an earlier duty deck at tt device evaluation took 89% of the transient time and nearly every time point sat at the largest step, and every FinFET costs time whatever its fin count. A larger step does not pay. In the long run 3g2_60 at tt (commit 4c608e6) 6 ps took a fifth off the CPU (1788 against 2203 s for 416 ns) but moved every figure by −0.19% to −0.45%, about the whole matching budget, and 8 ps collapsed in the first nanoseconds.

## Failures met

- **Standby operating point.** With stby high and no shunt, gmin and source stepping failed at tt. The decks carry `.options rshunt=1e9`.
- **Start by `.ic` on the integrating nodes.** The earlier bench started each case near its lock point by `.ic` on vc, vr and vctl. Those operating points failed at random at tt and always at ff, and a fallback from a supply ramp left too little of the run. Every run now starts from standby exit, the product's own start.
- **PWL times as expressions.** Edges written as `1.0000n+20p` were read as non-increasing PWL points (a warning only). The times are plain numbers, and a test checks that they increase.
- **Fast lock from the rails.** After standby exit the branch lines stayed at their rails, so vc − vr left the rails at 5 to 6 mV/ns and relock took 118.8 to 209.8 ns (commit ce5a8b9). The NAND that makes the enable from fl_en, armed and stbyb had the gate of its third pull-up on stby instead of stbyb. It now takes stbyb.
- **Branch current through the steering switches.** With the enable fixed, the branch current passed the 8-fin steering switches and the park buffers, and vc − vr was still 21 mV outside 35 ns after exit (tt). Each branch device now has a 32-fin switch of its own to the output.
- **Overshoot after the window entry at ss.** Window-side units of 4 Ip let vc − vr run on from 30 to 17 mV before the latch cleared, and the duty overshot to 53.4% (commit a387d44). The window-side unit is back at 2 Ip (commit b0e45c0).
- **Switched pumps.** Pumps switched on and off put 45% from 40% input at 44.0% (tt), because collapsed stacks take charge from vc at every reconnection and a preset stops that from cancelling. The pumps steer into a park node (+0.46%).
- **Park node on the ladder buffer.** The ladder buffer could not hold the preset's park current, the ladder rose by 80 mV and the DAC's units overpowered the branch-line pulls. Park has its own buffer, and the DAC's enable follows the latch.
- **Steering skew between the pumps.** With strobe and strobeb as each pump's switch pair, the two pumps' overlaps differed by one driver stage (−0.67% at 55% from 60% input). Each pump makes its own complement locally (−0.20%).
- **Slow commutation of pump P.** Pump P's switches hung on the driver's weak strobeb, so the 45% and 55% presets sat 0.28% and 0.23% beyond their DC error (block deck, tt). Three local 4-fin inverters now drive each pump's switches, the output pair first (with the park pair first the slope with vc − vr was 0.13% per 25 mV against 0.04%).
- **Shared park node at vr.** Pump P's switch nodes moved by vc − vr at every commutation, and the lock point followed vc − vr by 0.16% per 25 mV (block deck, tt). Pump P parks at vc on its own buffer.
- **Weak standby holds.** 2-fin hold switches left vc at 0.41 V 20 ns after standby entry. They are 8-fin LVT.
- **Amplifier output floor and mirror offset.** The single-stage amplifier compressed below 0.3 V (Amplifier range), which the second stage fixed. A 2-fin mirror load added about 20 mV of offset, and the mirror is 32 fins.
- **Window edges moved with mismatch.** The controller asserts lock only after win has read inside for 32 logic cycles, but in seeded runs at tt the loop locked with win low: in the duty bench (`DUTY_RUNS=3g2_40,3g2_60 DUTY_SEEDS=3`, commit 02e7c09) seed 3, locking at 50% from 40% input at 3.2 GHz, held 50.38% with win low over its whole figure, and in the 32 seeds of `make duty-presets` (commit 734f256) 8 of 16 with the 55% preset written locked outside the window. DC sweeps of the bias cell and the window part of `duty_vddc` over 30 to 40 draws at tt put the edges' spread at 9 to 11 mV σ, from the ladder's 1-fin current sources (7 to 8 mV), the bias cell's 2-fin diodes that set their current (5 to 9 mV), the one-stage ladder buffer (3.7 mV) and the window comparators (5 to 6 mV), and the amplifier's own offset was 6.1 mV σ. The duty bench printed win's share but held no limit on it. The ladder is now a divider from the rails around a two-stage buffer, the window comparators and the amplifier are wider, the bias diodes are four times wider, and the bench holds win high in every case and seed (row duty_window_held).
  - The larger input pair in the one-stage buffer put vrb 4.5 mV above vr at tt and 20 mV at ss, because the input device with the output on its drain sees another drain voltage, so the buffer got a second stage.
  - In scratch variants run through the duty bench before commit e3b3e5b, a symmetric window of ±42 mV at tt with the first cut's A0 slowed the approach from standby exit at ss so much that 2.4 GHz from 60% input still drifted by 0.263% over its figure (0.202% before). A0 raised 1.25 times brings the lock points and the control stage's offset 1.25 times closer to vc − vr = 0, so the upper edge could come in to +34 mV, and that case then settled with 0.019% of drift.
  - With the upper edge at +34 mV and the lower one at −47 mV the model bench centred its window at 38 mV at ss, and the model's relock of the ss cases that settle grew from 26.6 to 39.6 ns to 36.4 to 47.5 ns. The upper edge came in to +30 mV, where the highest lock points at tt still have 3σ of offsets with room, and the model bench reads its symmetric window from the upper taps, because standby exit enters from above.
- **Window comparators without logic levels.** The five-transistor window comparators sat at 0.25 to 0.54 V when untripped, so win was 1 mV at ss in the closed loop and lock could not rise. Each has a second stage and an inverter, and the ladder buffer's devices are stacked, which brought its offset at ss from +17 to +9.4 mV.
- **Overdamped, then underdamped loop.** C = 15 pF and C_A = 25 fF left a slow pole of about 11 ns at tt, so C went to 8.5 pF (ζ = 0.90 at tt). At ss that loop then rang after the window entry (Attempt 1), and C = 6.5 pF with Cf = 22 fF settles it.
- **Source stack without headroom at ss.** The PMOS source stack's output conductance leaves 0.30% of duty over 40 mV of vc − vr at ss (Presets). Not fixed.
- **Wide end short at ss.** From 40% input at ss the control stage's wide end was 53.0% (3.2 GHz) and 55.7% (2.4 GHz), and the 52.5% and 55% presets ended 2.1% to 3.1% short. Attempt 2 moves the wide end but is not in the built stage, because the loop bench and the 2.4 GHz runs at tt and ff were not run with it and it leaves the narrowest pulse at ss at 0.91 of the supply. The 50% lock point from 40% input at ss still lies outside the window. Not fixed.
- **Fitted line lost pulses (closed loop).** In scratch settling runs with this loop, sout and mfit lost every other pulse near code loads at ss. The cause was in the fitted line's co-simulation and is fixed there (loop notes, Lost pulses).
- **Step collapse.** With a largest step of 6 ps or more every duty deck stopped within the first nanosecond, and the first redesign's control stage and driver alone at ff stopped at 4 ps between 7 and 16 ns. Every run reported exactly 14 rejected time points, the first rejection and its 13 retries at an eighth of the step each, and no rejected point ever recovered. Tolerances, trtol, itl4, gear, xmu = 0.3, rshunt, added capacitance on the input node and a resistor in series with stby all left it in place. The cause was later traced to an invalid floating-point operation inside the kit model's evaluation (loop notes, Step collapse traced to the model), so the bench keeps its 4 ps step with a rerun at 2 ps.
- **Code wander.** A scratch settling run at tt with a 2.5 ps largest step (first redesign, commit bf025fd) never locked, because the code wandered over 45, 46 and 47. At 46 the lock point lay within a fraction of a code, the fitted line's bridges placed each edge up to one step late on a grid that moved with every other edge, and a stay at 46 repeated whatever the detector had decided at its first fresh sample. DROP = 3 dropped exactly the stale samples, and no supply, ground or signal path couples the duty loop into the detector. The wander belongs to the fitted run near a lock point that sits on a code, not to the duty loop. It did not appear at the 2 ps step, which the bench uses.
- **Bench fault in `settle_figures`.** A flat dec made the margin's `except` clause rebind the name of the slave errors, and the loop bench died with an UnboundLocalError. The exception has its own name, and `tests/test_loop.py` covers a flat dec.

## Results

The first section below is the loop as built. Every section after it ran with the ladder fed by current sources, the one-stage ladder buffer and the first cut's amplifier and bias cell, which commit e3b3e5b replaced.

### Sign-off set of commit c18b91f

`DUTY_JOBS=4 signoff sim benches/blocks.toml duty --corner CORNER` at each corner, the three corners side by side with other runs, schematic. Nominal cases (error in % of duty, drift in brackets where it exceeds 0.01%):

| Case | tt | ss | ff |
|---|---|---|---|
| 3g2_40, 50% | +0.000 | none (−3.154, drift +0.583) | +0.010 |
| 3g2_40, 55% | −0.297 | −2.804 (+0.074) | −0.219 |
| 3g2_60, 50% | −0.089 | −0.170 (+0.014) | +0.232 |
| 3g2_60, 45% | +0.098 | +0.041 | +0.386 |
| 2g4_40, 50% | −0.069 | none (−1.878, drift +0.432) | +0.053 |
| 2g4_60, 50% | +0.031 | −0.234 (+0.131) | +0.142 |
| duty_relock_ns | 7.92 to 12.52 | 23.27 (3g2_60), 32.55 (2g4_60), none from 40% input | 9.77 to 15.83 |
| win_high_pct | 100.00 in every case | 100.00 in every case | 100.00 in every case |

Against the clean-clone sign-off run of commit 9a32ea4 on the earlier loop, the relock at tt fell from 15.1 to 16.0 ns to 7.9 to 12.5 ns and at ff from 9.2 to 20.0 ns to 9.8 to 15.8 ns. At ss the cases from 40% input still fail, with less drift (+0.583% and +0.432% against +0.600% and +0.546%) and the 55% preset 2.804% short against 3.393%, 3g2_60 relocks in 23.27 ns against 22.34 ns, and 2g4_60 in 32.55 ns against 33.80 ns.

The 12 seeds of the same runs (error in % of duty; seeds draw other offsets than on the earlier loop, because the device list changed):

| Group | tt | ss | ff |
|---|---|---|---|
| Seeds 1 to 4, lock case nearest the limit | 3g2_60: +0.176, +0.223, +0.379, +0.055 | 3g2_40: seed 2 −1.315; seeds 1, 3 and 4 drift by 0.433, 0.480 and 0.276% | 3g2_60: +0.060, +0.447, +0.471, +0.172 |
| Seeds 5 to 8, end preset written | 3g2_40 at 55%: +0.675, −0.998, −0.497, −0.244 (σ 0.701%) | 3g2_40 at 55%: −2.052, −3.259, −1.738, −1.827 | 3g2_60 at 45%: +1.021, −0.786, −0.073, −0.169 (σ 0.751%) |
| Seeds 9 to 12, the other lock case | 3g2_40: −0.165, −0.516, +0.540, +0.427 (σ 0.499%) | 3g2_60: −0.140, −0.488, +0.438, +0.369 (σ 0.439%) | 3g2_40: −0.137, −0.608, +0.513, +0.587 (σ 0.567%) |
| win_high_pct | 100.00 in every seed | 100.00 in every seed | 100.00 in every seed |
| CPU of the set (939 ns) | 2288 s | 2193 s | 2851 s |

Both duty rows and duty_window_held are met at tt and ff with every seed, and duty_window_held at ss too. The seeds at 50% from 40% input at tt, where the earlier loop had locked with win low, all hold win high.

### Clean-clone sign-off run of commit 3355ab0

`.ci/run` on a clean clone of commit 3355ab0 ran the duty bench at every corner with its four runs and `--seeds 0`. duty_error and duty_preset_error are met at tt and ff and missed at ss. Every figure in this section comes from the schematic (transistors with 0.15 fF on every internal net), with no mismatch unless it names seeds.

| Figure | tt | ss | ff |
|---|---|---|---|
| duty_error_pct | −0.123 to +0.021% | none: every lock case still drifts by 0.46 to 0.82% over its 16 cycles, and from 40% input the 50% lock point lies outside the window | −0.055 to +0.236% |
| preset_error_pct | −0.354 to +0.201% | −0.441 to +0.211% from 60% input, and from 40% input the 52.5% and 55% presets end 2.1 to 3.1% short | −0.226 to +0.389% |
| duty_relock_ns | 22.0 to 26.3 ns | 39.2 and 39.6 ns from 60% input, none from 40% | 16.3 to 20.8 ns |

### Fast lock off

`make duty-fast-lock-off` ran on commit 4c608e6, before the fast-lock fix, with `DUTY_RUNS=3g2_60,2g4_40 DUTY_JOBS=2`. With fl_en low the branches are held off in that loop and in the present one alike, but the run was not repeated.

| Figure | 3g2_60 | 2g4_40 |
|---|---|---|
| duty_relock_ns, fast lock off | 174.48 | 116.68 |
| duty_relock_ns, fast lock on, branches of commit b0e45c0 | 25.10 | 23.77 |
| duty_error_pct | −0.054 | −0.067 |
| preset_error_pct | −0.227 to +0.154 | −0.193 to +0.033 |
| CPU | 2317 s for 466 ns | 2098 s for 474 ns |

### Sign-off set with seeds at tt

`DUTY_JOBS=1 signoff sim signoff/strobe.toml duty --corner tt`, commit 734f256, schematic, every run at 4 ps, beside four to eight other ngspice processes. The bench passed.

| Case | Error | duty_relock_ns |
|---|---|---|
| 3g2_40, 50% and 55% | +0.001%, −0.350% | 15.10 |
| 3g2_60, 50% and 45% | −0.085%, +0.102% | 16.04 |
| 2g4_40, 50% | −0.060% | 15.44 |
| 2g4_60, 50% | +0.033% | 15.85 |
| Seeds 1 to 4, 3g2_60 at 50% | +0.369, +0.227, +0.540, +0.208% (σ 0.154%) | |
| Seeds 5 to 8, 3g2_40 at 55% written | +0.446, −0.873, −0.609, +0.075% (σ 0.607%) | |

Every case drifted by 0.048% or less with win high over its figure. duty_error_pct spans −0.085 to +0.540% and preset_error_pct −0.873 to +0.446%, both inside ±1.5%.

### make duty-presets at tt

`DUTY_JOBS=3 make duty-presets CORNER=tt`, commit 734f256, schematic. Every nominal case settled with win high, and the 3.2 GHz cases repeat the sign-off set within 0.001%.

| Case | 3g2_40 | 3g2_60 | 2g4_40 | 2g4_60 |
|---|---|---|---|---|
| 50% | +0.001% | −0.085% | −0.061% | +0.033% |
| 47.5% | +0.062% | −0.041% | +0.034% | −0.021% |
| 45% | | +0.102% | +0.057% | +0.188% |
| 52.5% | −0.058% | −0.178% | −0.080% | −0.044% |
| 55% | −0.349% | | −0.233% | −0.149% |

The 32 seeds took 3g2_60 at 50% (seeds 1 to 16) and 3g2_40 with 55% written (seeds 17 to 32).

| Group | Mean | σ | Worst | win low over the figure |
|---|---|---|---|---|
| 50%, seeds 1 to 16 | +0.157% | 0.380% | +0.790% (seed 12) | seeds 7 and 12 |
| 55% written, seeds 17 to 32 | −0.438% | 0.699% | −1.453% (seed 30) | 8 of 16 |

Every seed met ±1.5% and settled within the drift rule, but seed 30 is only 0.047% inside the limit and seeds 21, 22 and 27 lie beyond −1.1%. The lock spread matches the matching budget's 0.38%. The 55% preset spreads nearly twice as far, and half of its seeds lock outside the window, so the window room is still too small for the offsets (pending duty-window-3sigma). An earlier 8-seed run of the older bench at tt (commit 561a6a3) had put seed 4 at −2.765% at 55%, with the same loop and other draws.

### Attempts at ss

The 3355ab0 run failed the duty bench at ss on two counts: slow settling of every lock case, and the 40%-input cases outside the window with the wide presets short. Each attempt is one commit. Attempt 1 is in the design, and attempt 2 is not in the built stage (control stage notes, Attempts at ss). Runs are `signoff sim benches/blocks.toml duty --corner CORNER` with the variables named, schematic, no mismatch, and CPU is that of the run's ngspice.

**Attempt 1, a faster loop (commit 7cf5bdf).** By the formulas, C lowered 1.3 times (6.5 pF·cfac) brings ss to ζ = 1.00 and 25.0 MHz, and a larger factor takes tt beyond 45 MHz. The loop at ss still rang with C alone, so it was underdamped there, and its swings decay at ζωn = ωa/2, which C does not change. Cf was lowered with C. Lock case of 3g2_60 at ss (`DUTY_RUNS=3g2_60 DUTY_PRESETS=none DUTY_SEEDS=0 DUTY_JOBS=1`):

| C, Cf (·cfac) | Tree | duty_error_pct | Drift | duty_relock_ns | Peak after the window entry | CPU |
|---|---|---|---|---|---|---|
| 8.5 pF, 45 fF | commit b0e45c0 | none | −0.464% | 39.21 | 51.9% | 1049 s with the presets |
| 6.5 pF, 45 fF | C alone, before the Cf change | none (49.565%) | −0.332% | 35.46 | 54.5% | 210 s |
| 5.6 pF, 45 fF | scratch copy | −1.006 | +0.176% | 32.96 | 56.2% | 191 s |
| 6.5 pF, 30 fF | scratch copy | −0.216 | −0.010% | 27.96 | 51.6% | 169 s |
| 5.0 pF, 30 fF | scratch copy | −0.141 | +0.065% | 26.40 | 54.7%, then 49.4% | 168 s |
| 6.5 pF, 22 fF | commit 7cf5bdf | −0.154 | −0.003% | 22.34 | 50.2% | 161 s |

The same case at tt gave −0.085% (drift −0.000%, relock 16.04 ns, 152 s) and at ff +0.236% (+0.000%, 9.46 ns, 162 s), with win high over every figure. The slow settling at ss is removed for 3g2_60 at every corner, and the relock falls to 9.5 to 22.3 ns.

**Attempt 2, the control stage's wide end (commit 1ca56f8 on top of 7cf5bdf).** The falling ramp got a 32-fin precharge and `r` a 4-fin pull-up, which moved the wide end with 40% input at ss to 59.0% (2.4 GHz) and 58.8% (3.2 GHz) and Kc there at 3.2 GHz from 0.71 to 1.31 /V. Every preset from 40% input at ss then met ±1.5%, but the 50% lock point from 40% input still sat at vc − vr near −24 mV, beyond the window's lower edge (−12 mV at ss), where the loop is overdamped with a slow pole of about 13 ns.

**Both attempts at every corner (commit 1ca56f8).** Runs a2-ss (`DUTY_RUNS=3g2_40,2g4_40 DUTY_JOBS=2` and `DUTY_RUNS=3g2_60` beside it), a3-ss-2g4_60 and a3-tt, a3-ff (`DUTY_RUNS=3g2_40,3g2_60 DUTY_JOBS=2`), all `DUTY_SEEDS=0`. Error in % of duty, drift in brackets where it exceeds 0.01%:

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

A scratch copy with C = 5.0 pF·cfac ran the lock case of 2g4_40 at ss alone, −0.639% with a drift of +0.102% and win low, so a smaller C alone moves that case only a little. It was not committed. The seeds, 2g4_40 and 2g4_60 at tt and ff, the standby-exit scratch decks and the crossings were not run with either attempt.

### Attempt 1 in the sign-off configuration

The duty bench of the sign-off configuration ran attempt 1 alone (commit 7cf5bdf) at every corner with its four runs and presets, `DUTY_JOBS=2 signoff sim signoff/strobe.toml duty --corner CORNER`, the three corners side by side beside other runs. Schematic, no mismatch, seeds not run.

| Figure | tt | ss | ff |
|---|---|---|---|
| duty_error_pct | −0.085 to +0.033 | −0.456 and −0.154 (60% input), none from 40% input (45.77% and 47.08%, drift +0.600% and +0.528%, win low) | −0.062 to +0.236 |
| preset_error_pct | −0.342 to +0.200 | −0.454 to +0.190 (60% input), −2.834 to +0.307 from 40% input | −0.223 to +0.390 |
| duty_relock_ns | 15.10 to 16.04 | 22.34 and 33.80 (60% input) | 9.15 to 15.00 |
| CPU of the four runs | 3391 s | 3323 s | 4326 s (2g4_40 collapsed at 4 ps and ran again at 2 ps) |

Every case at tt and ff settled with win high. At ss the runs from 60% input now pass, and those from 40% input fail as before, on the lock point outside the window and the stage's wide end. The loop bench at ss on the same tree (`signoff sim signoff/strobe.toml loop --corner ss`) locked at 137.45 ns with the earlier phase figures to the printed digits (held slave error −2.57 ps, codes 25 and 26, both ten-cycle runs stepping the right way) and a held duty error of −0.23%, in a settling run of 2386 CPU s.

### Clean-clone sign-off run of commit 9a32ea4

`.ci/run` on a clean clone of commit 9a32ea4 ran the sign-off set with its 8 seeds at every corner. Schematic, every run at the 4 ps step.

| Figure | tt | ss | ff |
|---|---|---|---|
| duty_error_pct, nominal | −0.085 to +0.033% | −0.154% (3g2_60), −0.481% (2g4_60); none from 40% input, drift +0.600% (3g2_40) and +0.546% (2g4_40) | +0.010 to +0.236% |
| preset_error_pct, nominal | −0.350% (55%), +0.102% (45%) | −3.393% (55%), +0.053% (45%) | −0.224% (55%), +0.389% (45%) |
| Seeds at 50% | 3g2_60: +0.369, +0.227, +0.540, +0.208% | 3g2_40: none, every seed drifts by 0.25 to 0.42% | 3g2_60: +0.159 to +0.556% (σ 0.194%) |
| Seeds with the end preset written | 3g2_40 at 55%: +0.446, −0.873, −0.609, +0.075% | 3g2_40 at 55%: −2.139, −3.824, −1.668, −1.893% (σ 0.981%) | 3g2_60 at 45%: −0.507 to +0.856% (σ 0.619%) |
| duty_relock_ns | 15.10 to 16.04 | 22.34 and 33.80 (60% input) | 9.15 to 20.00 |
| CPU | 3196 s | 3110 s | 3869 s |

Both rows are met at tt and ff with their seeds and missed at ss from 40% input, as in the runs before. The plot `doc/duty_transient.png` is run 3g2_40 at tt of this run, drawn by `tools/plot_duty.py`.

After the run, the draws of seeds 1, 3 and 4 ran at tt with the 55% preset written from 40% input at 3.2 GHz (the bench's own seed deck through a scratch configuration, commit 9a32ea4's duty loop). Seed 4 gave −1.589%, outside the limit, with win low, and seeds 1 and 3 gave +0.183% and −0.370%. The sign-off set draws seeds 5 to 8 for its preset runs, so seed 4's draw at 55% is not in CI, and the preset row at tt stands as a listed miss on that draw (pending duty_preset_error).
