# Duty loop (PWCL)

## Design

The strobe driver sits inside a pulsewidth control loop after the fast-locking PWCL paper ("A 500-MHz–1.25-GHz Fast-Locking Pulsewidth Control Loop With Presettable Duty Cycle", Sections II to IV), moved on chip and to 0.7 V. The slave output enters a control stage that moves only its falling edge. The driver's last two stages give strobe and strobeb, and these steer two matched charge pumps. Pump P charges vc while strobe is high and discharges it while strobe is low. Pump N does the same on vr with strobeb, so vc − vr integrates (2D − 1) times the pump current. A differential amplifier reads vc − vr and drives vctl, the control input of the control stage. A slow common-mode loop holds (vc + vr)/2 near mid-supply.

The lock point depends only on how well the four pump currents match. A current error common to both pumps cancels, while a random error moves the lock point by D = ½ + (δdn,P + δup,N − δup,P − δdn,N)/8, so σD = σI/4. Any other static current ΔI on vc or vr moves it by ΔI/(4·Ip). For that reason only these devices touch the integrating nodes:

- the pump switches, behind sources and sinks sized for matching,
- the common-mode injectors and sinks, sized for the same matching,
- transistor gates (amplifier, common-mode sense, window comparators, buffers),
- the standby hold switches, which are off in operation.

Fast lock follows Section III of the paper. Eight comparators sit on a resistor ladder that hangs on a unity-gain buffered copy of vr, so no ladder current flows in vr. Outside the lock window a branch current DAC adds about 2, 4, 6 or 8 times Ip to both pumps by region. The branches are latched off at the first entry into the window and stay off until the next standby, so amplifier and comparator offsets cannot leave them on in lock. Presets follow Section IV: added sinks lower one current of pump P.

Every block is a flat xschem leaf (`cells/duty_*.sch`). The level `spice/duty_loop.spice` joins them and holds the integrating capacitors and the park capacitor.

This redesigned loop is characterised by its own benches (`make duty`, `make control-stage`) and is not yet in the closed loop. The closed loop still carries the first cut (`cells/pwcl_*.sch`, `spice/pwcl.spice`), because a settling run with the redesigned loop ran at about 30 CPU s a simulated ns. That integration run at tt, with the line's section loads and an earlier state of the redesigned loop (15 pF integrating capacitors), reached 90 of its 240 ns after 47 CPU minutes and was stopped, against about 4.6 CPU s a ns with the first cut. The first cut's design and figures are in the previous revision of these notes in the project history. Its known misses (no pulse at the narrow end at 3.2 GHz, a range that follows a resistor, 8-fin pump sources, about 13 µW in standby) stay on the pending list.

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

Internal nets of note are vc and vr (integrating nodes), vctl (amplifier output), park (the pumps' parking node), pbp and nbp (pump bias lines), pbx and nbx (branch lines) and xvddc.armed (the branch latch).

## Blocks and sizes

The whole loop has about 320 FinFETs. Currents are at tt, 25 °C, from DC operating points of the schematic.

| Leaf | Contents and sizing |
|---|---|
| `duty_bias` | PMOS diode and 25 kΩ·rfac set Iref ≈ 10 µA. Two stacked diodes (8 × 20 fins PMOS, 8 × 21 fins NMOS) at 20 µA make the pump lines pbp and nbp, so every pump and preset device copies a diode of its own stack length. The PMOS diode is one fin short of half a source, which brings source and sink within 1% of each other at tt (36.5 and 36.8 µA) and 3% at ss. Every line is pulled off in standby |
| `duty_pump` ×2 | Source and sink of Ip = 36.7 µA, each 8 devices of 42 fins in series (336 fins of gate area). Four 8-fin LVT switches steer the source and the sink either to the output or to park, so neither ever stops and their stacks never collapse. A local inverter makes the complement of the switch signal. One 32-fin LVT branch device on each side copies the branch lines |
| `duty_preset` | Units of 8 and 7 fins in stacks of 8, copied from the pump lines, so s/Ip is a fin ratio: 8/42 = 0.190 (47.5% and 52.5%) and 15/42 = 0.357 (45% and 55%, against 0.364 ideal) |
| `duty_amp` | NMOS SLVT pair of 64 fins, PMOS mirror of 32 fins, 150 kΩ·rfac from vctl to the mirror node, C_A = 50 fF·cfac, tail 10 µA |
| `duty_cmfb` | Sense pairs against vmid (1 MΩ divider, cut in standby), a 12 × 8 fin PMOS diode, and 12 × 16 fin PMOS injectors and NMOS sinks of about 10 µA on each of vc and vr. Standby holds vc at vdd and vr at vss (8-fin LVT) |
| `duty_vddc` | Ladder buffer (128-fin pair), ladder of 2.5 µA from the bias, eight comparators (128-fin pairs and 32-fin loads on the two window comparators), window NOR, branch latch, branch DAC and the park buffer (16-fin pair, 60 µA tail) |

The integrating capacitors are C = 8.5 pF·cfac on each of vc and vr, and park has 1 pF·cfac. They are ideal because the kit has no capacitor. The pump current is set by matching, so C and C_A are the parts that set the loop's speed and damping (see Loop numbers).

### Pumps and park

A source that is switched off collapses: its drain runs to the rail and its internal nodes follow. With 336 fins of stacked gate area the charge that each reconnection takes from vc is a sizeable fraction of one cycle's pump charge. It is common to both pumps at 50%, but a preset makes one pump's currents unequal and the error no longer cancels. The pumps therefore steer. Each source and sink always carries its current, either into its output or into park, and park is held at vr by its own buffer. The two pumps' park currents cancel except for the preset current (D·s, up to about 6 µA), which the park buffer's 60 µA tail absorbs.

### Fast lock

The ladder current comes from pbias and nbias, so the tap spacing is a current ratio times a resistor ratio and follows Iref, not the resistor spread. The window taps are vrb ± 25 mV (10 kΩ·rfac), and then every 20 mV (8 kΩ·rfac) out to ± 85 mV. A DC operating point at tt gives 2.2 µA of ladder current, so the window edges sit 22 mV from vrb (21 mV at ss). The ladder buffer has a systematic offset of +7.5 mV at tt and +17 mV at ss, because its two input devices sit at different drain voltages, so the window is centred above vr. Each comparator is a five-transistor OTA whose output is high when vc lies beyond its tap. Every tripped comparator adds a 2 Ip unit (80 µA from nbias) into the branch DAC, whose current flows through the enable switch into the pbx diode and its nbx mirror. Each pump's branch devices copy it 1:1.

The branch latch is a NOR latch. Standby sets it (armed high). The first time both window comparators say "inside" with standby low, it clears, and it stays clear until the next standby. The DAC's enable switch and the pulls on the branch lines follow fl_en AND armed AND NOT stby, so with the latch clear no branch current can flow even when a region comparator trips.

### Presets

A preset lowers one current of pump P by s = 2 Ip (1 − 2D)/(1 − D) for D below 50%, and by the mirror value on the up current above 50%. That gives s = 0.190 Ip at 47.5% and 0.364 Ip at 45%. The down-side units are PMOS sources into pump P's dn node, so the sink passes Ip − s to the output. The up-side units are NMOS sinks on its up node. Because the pumps steer, the units see a node that never collapses. The common-mode loop injects equal currents into vc and vr, which keeps the rule exact, and it must absorb the preset's common-mode current of (1 − D)·s/2 per node (about 3.6 µA at 45%).

### Standby

With stby high the bias cell cuts its reference and pulls pbias, pbp and nbias, nbp to their rails. That turns off the pumps, amplifier, common-mode loop, ladder, buffers, comparators, DAC and the control stage's currents. The vmid divider is cut, the injector gate is pulled to vdd, and the window comparator outputs are pulled high so the window logic has defined inputs. A PMOS holds vc at vdd and an NMOS holds vr at vss, and the driver's NOR holds strobe low. At exit vc − vr is the full supply, far outside the window, so fast lock acts from the first cycle.

The DC operating point with stby high does not converge (every node of the loop then hangs between off devices). The standby figure below is taken from a transient that starts from the active operating point and raises stby.

## Matching budget

σ of a device current is about gm/I · σVt with σVt = 20 mV/√nfin. The stacks are in moderate inversion (gm/I from a DC sweep of an 8-stack at tt).

| Item | Size | Current | gm/I | σ of each | Duty σ | Budget |
|---|---|---|---|---|---|---|
| Pump sources and sinks (4) | 8 × 42 fins | 36.7 µA | 11.5 /V | 1.25% | 0.31% | 0.3% |
| Common-mode injectors and sinks (4) | 12 × 16 fins | 10 µA | 10.5 /V | 1.5% | 0.20% | 0.2% (all other static current) |
| Preset units at 45% or 55% (2) | 8 × 8 and 8 × 7 fins | 13 µA | 11.5 /V | 2.7% | 0.07% | 0.15% |
| Branch devices, window logic | | off in lock | | | 0 | |
| Total | | | | | 0.38% | 0.4% |

The pump stacks sit just above the plan's 1.2% per device at tt. The seeded runs below measure the spread directly.

The window must contain every lock point with the offsets at 3σ. Input-referred offsets are σ ≈ 3.5 mV for the amplifier (64-fin pair, 32-fin mirror), 2.5 mV for the ladder buffer and 2.5 mV for each window comparator, plus about 2.5 mV of tap error from the 1-fin ladder sources, about 5.5 mV in all, so 3σ is about 16 mV. With the new control stage the lock points of vc − vr at tt span about −31 mV (50% from 40% input at 3.2 GHz) to +5 mV (45% from 60% input), because the amplifier's balanced output (0.437 V) lies 87 mV above the stage's zero-shift point at vdd/2. With the window at 22 mV and its +7.5 mV centre shift, the window runs from −15 mV to +30 mV, so the lock points at 40% input lie below it. The latch covers a lock point below the window, because the standby exit approaches from above and crosses the window. Either a lower balanced output or a control-stage zero point nearer 0.437 V would centre the lock points in the window.

## Loop numbers

The loop is second order as in the paper's Eq. 3, with ωn² = G·A0·ωa·Kc/C and 2ζωn = ωa, where G = 4·Ip. The new control stage has Kc near 1.15 /V at every corner, so the damping is set by the amplifier's pole and C alone. With C = 15 pF and C_A = 25 fF the loop was overdamped (ζ = 1.6 at tt), and its slow real pole of about 11 ns did not settle in a 25 ns run. We doubled C_A and lowered C to 8.5 pF, which keeps ωn at tt and brings ζ into the box.

| Quantity | tt | ss | ff |
|---|---|---|---|
| Ip (source, sink) | 36.5, 36.8 µA | 27.6, 28.5 µA | 49.7, 49.8 µA |
| C (8.5 pF·cfac) | 8.5 pF | 10.2 pF | 6.8 pF |
| A0 | 6.89 | 5.46 | 8.19 |
| ωa/2π | 71 MHz | 45 MHz | 126 MHz |
| Kc | 1.15 /V | 1.15 /V assumed | 1.15 /V assumed |
| ωn/2π | 39.2 MHz | 22.2 MHz | 74.3 MHz |
| ζ | 0.90 | 1.01 | 0.85 |

Ip comes from DC operating points of the bias cell and a pump with its output held at 0.35 V (at ff with only the bias cell and two pumps, because the operating point with the other leaves fails there). A0 and ωa come from an AC analysis of the bias cell and the amplifier with the control stage and driver on vctl, at vc − vr = −12.1 mV (vctl = 0.354 V at tt), on a 40-points-a-decade grid. That deck was run by hand and is not part of the duty bench. The control stage adds only 16 fins of gate to vctl, so its load does not move ωa. Kc at tt agrees with the control stage's own open-loop figure and with the tt runs below. At ss and ff the same value is assumed.

At tt the loop lies inside the planned box (ζ from 0.7 to 1, ωn/2π from 20 to 45 MHz). At ss ζ sits on the upper edge, and at ff ωn is 65% above the box. The spread of 3.3 times in ωn from ss to ff remains, because Ip follows (vdd − Vsg)/R while C follows cfac, and the amplifier's gain and pole follow the process and temperature. A pump bias that follows C (a switched-capacitor reference at the clock, like the control stage's own) would remove most of it. It is not built.

The amplifier's gain is not constant over the lock range. Its output has a floor near 0.25 V at tt, set by the SLVT input pair at a 0.35 V common mode, and its balanced output is 0.437 V. The lock points at 40% input and 3.2 GHz need vctl near 0.26 V, where the small-signal gain has fallen from 6.9 to about 2.6, and there the loop is about two and a half times slower than the table says.

## Results

Every figure below comes from the schematic (transistors with 0.15 fF on every internal net). The duty bench (`benches/duty.py`, stanza `duty` in `signoff/strobe.toml`) first runs the control stage and driver alone for 14 ns at each clock frequency, with vctl at vdd/2 through 150 kΩ, and takes the mean of the stage's bias nodes (pg, fb, nq, nb) over the last nanosecond. Each case then starts near its lock point by `.ic` on vc, vr and vctl and on those bias nodes (no `uic`), with the control stage's latches and the branch latch set by nodesets. The start estimate assumes zero shift at vctl = vdd/2, Kc = 1.15 /V, and the amplifier's measured balanced output (0.437 V) and gain (6.9). A case runs 25 ns and the strobe duty at vdd/2 is averaged over the last 16 cycles. A case whose duty still drifts by more than 0.25% across those cycles fails. The environment variables DUTY_CASES (case names with commas between them), DUTY_SEEDS (number of seeds, 0 for none) and DUTY_JOBS (parallel ngspice runs, 2 by default) select a shorter run.

### tt without mismatch

Run: `signoff sim signoff/strobe.toml duty --corner tt` with `DUTY_SEEDS=0` and `DUTY_JOBS=2`, C = 8.5 pF, C_A = 50 fF. Error in % of duty, drift over the last 16 cycles in brackets where it exceeds 0.1%.

| Case | 3.2 GHz, 40% in | 3.2 GHz, 50% in | 3.2 GHz, 60% in | 2.4 GHz, 40% in | 2.4 GHz, 50% in | 2.4 GHz, 60% in |
|---|---|---|---|---|---|---|
| 50% (duty_error_pct) | −0.54 | +0.10 | +0.16 | −0.34 (+0.11) | −0.01 | +0.07 |
| 45%, pdn2 (preset_error_pct) | +0.25 |  | +0.37 | +0.16 |  | failed |
| 47.5%, pdn1 | −0.09 |  | +0.24 | −0.08 |  | +0.07 (+0.14) |
| 52.5%, pup1 | −1.43 (+0.16) |  | −0.07 | not run |  | not run |
| 55%, pup2 | −2.64 (+0.21) |  | −0.34 | not run |  | not run |

Every case at 3.2 GHz except the wide presets from 40% input settled within ±0.55% of its target, with a drift of 0.1% or less. pup1_3g2_40 (−1.43%, drift +0.16%) and pup2_3g2_40 (−2.64%, drift +0.21%) had not settled after 25 ns. They need vctl of about 0.22 to 0.24 V, at the amplifier's output floor, where its gain has nearly gone (vc − vr reached −38 and −45 mV). Both pass the bench's drift limit, so the bench reports them as figures although they are not lock points. pup2_3g2_40 lies outside ±1.5%. The 50% case from 40% input is slow for the same reason (−0.54%, drift +0.09%). The 2.4 GHz cases that ran and settled lie within ±0.35% of their targets.

pdn2_2g4_60 failed. The control stage gave no strobe edge for the first 12.8 ns, although it started from the same bias and latch states as the other cases (vctl = 0.480 V). The pumps integrated the missing strobe, vctl fell to 0.20 V, and at the end of the run the duty was still rising through 26% (13 cycles measured, 16 needed). The same start-up stall hit pdn1_3g2_60 (vctl = 0.459 V) before the stage's latches were nodeset, and it did not recur there afterwards. We have not found which node of the stage holds it. A stall like this after standby exit would cost the loop far more than its lock time, so it is a finding for the control stage.

The run was stopped after 18 of the 22 cases to meet the commit time, so it printed no summary. The figures above were read from the per-case waveform files with the bench's own measurement (measure.duty and final_duty at vdd/2 over the last 16 cycles). Not run: pup1_2g4_40, pup1_2g4_60, pup2_2g4_40, pup2_2g4_60.

The mismatch seeds have not been run with the new control stage, and the DC mismatch sweep of one pump has not been run either. The matching of the pumps is therefore as it was with the first-cut stage (see First-cut control stage), which does not meet the rows under mismatch.

### ss and ff

The nominal cases have not been run at ss or ff with the new control stage, C = 8.5 pF and C_A = 50 fF, because the tt run took the time. At ss the first-cut stage's limit cycle should be gone, since the new stage's slope there stays near 1.15 /V, but this has not been simulated.

At ff (−40 °C, 0.735 V, passives 0.8) the operating point of the duty deck still fails. We tried lock_3g2_50 by hand with the new start (`.ic` on the stage's bias nodes and on vc, vr, vctl, nodesets on every latch). Dynamic gmin, true gmin and source stepping all failed, and the transient operating point stopped with a time step too small at the input buffer's gate (a0). The same happened with the first-cut stage, and for the bias cell with the VDDC alone. The bench retries such a case from a supply ramp (every source at 0 V at time zero and at its value after 1 ns), which has a trivial first point. That path has run in four seeded runs at tt and has not been run at ff, so no ff figure exists.

### Standby

A transient at tt starts from the active operating point with the input held low, raises stby at 0.5 ns and runs 100 ns (10 ps steps). This run uses the merged new control stage and driver. Over the last 5 ns the whole PWCL draws 4.1 µA from vdd (2.9 µW), against 5 µW for all analog blocks in standby. vc sits at 0.6997 V and vr at 31 µV, the branch latch is set, win is low and strobe is low. We have not split the 4.1 µA by block. An earlier run of the same kind with the first-cut control stage and the first pumps (before steering) drew 0.62 µA, and at that time the 2-fin hold switches had left vc at 0.41 V after 20 ns. This run had C = 15 pF and C_A = 25 fF.

### First-cut control stage

The runs in this subsection used the first-cut control stage and driver, with C = 15 pF and C_A = 25 fF. They are kept because the seeded runs are the only mismatch figures so far. At tt every case without mismatch settled (largest drift 0.07%), with the worst cases at +0.33% (lock_2g4_60) and +0.89% (pdn2_2g4_60). The 15/42 preset unit gives 0.357 Ip against 0.364, which alone puts the 45% preset about 0.1% high.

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

The spread is two to four times the budget's 0.38%, and five of the sixteen runs fall outside ±1.5%, so the duty and preset rows are not met under mismatch. Seed 4 did not settle in either case, and several others still drift by 0.15 to 0.2% over the last 16 cycles, so their figures are a little high. The budget assumed that a stack of eight devices matches like one device of the whole gate area. The spread suggests that it does not, and that the current of each stack follows a few of its devices (most likely the one at the rail end). We have not yet split the spread by device. The next step is a sensitivity run per pump device, and then wider devices in shorter stacks, which keep the gate area at a lower current density.

Four seeded runs started from the supply ramp, because their operating point failed at tt with the drawn offsets.

At ss with the first-cut stage the loop limit-cycled between about 8% and 97% duty at 3.2 GHz with 40% or 50% input, because that stage's slope near the 50% point rose to about 19 /V there. More integrating capacitance (30 pF) did not cure it.

### CPU

Each case's CPU time is ngspice's analysis time from `rusage time`, printed by the bench. With the new control stage a 25 ns case takes 150 to 190 CPU seconds at tt (6 to 7.5 s a simulated ns, against 2.8 to 5.2 s with the first-cut stage), and the two bias runs of the stage take 25 and 27 s.

| Corner | Cases without mismatch | Seeded runs | Total |
|---|---|---|---|
| tt | 47.4 min (18 of 22 cases and the two bias runs) | not run | 47.4 min so far |
| ss | not run | not run | |
| ff | no operating point (by hand) | not run | |

The bench no longer fits the 50 CPU minutes planned at tt. The 22 nominal cases alone take about an hour, and eight seeds on two cases at 35 ns would add about 55 minutes.

## Failures met

- Preset error with switched pumps. With the pumps switched on and off, 45% from 40% input at 3.2 GHz locked at 44.0% (−1.0%, 60 ns run at tt). The stacked sources and sinks collapse while their switch is open and take charge from vc at every reconnection, and with a preset the two pumps no longer do it alike. We changed to steering pumps with a park node, which gave +0.46%.
- Park node on the ladder buffer. The ladder buffer could not hold the preset's park current, so park and the ladder rose by 80 mV, the region comparators tripped and the DAC's 80 µA units overpowered the 2-fin pulls on the branch lines, although the latch was clear. Park now has its own buffer, and the DAC's enable switch follows the latch and not fl_en alone.
- Steering skew between the pumps. With strobe and strobeb as each pump's switch pair, the overlap of the two switches differed between P and N by one driver stage, which gave −0.67% at 55% from 60% input. Each pump now makes its own complement with a local inverter (−0.20%).
- Weak standby holds. The 2-fin hold switches had pulled vc only to 0.41 V 20 ns after standby entry, against 15 pF. They are 8-fin LVT now.
- ff operating point. At ff and −40 °C ngspice finds no operating point for the loop, nor for the bias cell with the VDDC or with a down preset. A gmin of 1e-15 fixed the preset case only, and nodesets on the fast-lock logic did not help the loop. The VDDC converged with some device sizes and not with others, so the failure is numerical rather than a missing DC path. The bench now retries such a case from a supply ramp (see Results).
- Seeded runs too short. The first seeded runs lasted 15 ns from the nominal end state. The amplifier's and the control stage's own offsets move vctl at the start by up to 0.1 V, and the overdamped loop's slow pole (about 10 ns) had not settled, so the seeds read −12% to +6% with drifts up to 1.5%. They run 35 ns now.
- ss limit cycle. With the first-cut control stage the loop limit-cycles at ss and 3.2 GHz (see Results). It needs the new control stage.
- Mismatch spread four times the budget. The seeded runs at tt gave σ = 0.77% (lock_2g4_60) and 1.69% (pdn2_2g4_60) against the 0.38% that the sizes were chosen for. The cause is not isolated yet (see Results).
- Control stage bias at the operating point. The new stage's ramp current is servoed to a switched capacitor, which has no DC value, so the operating point leaves pg near vdd and the ramps without current. The stage then gave no strobe edge for about 7 ns, the pumps integrated the full error, and the first two tt runs ended at 45.0% and 40.4% and still drifting. The bench now runs the stage alone for 14 ns at each clock frequency and starts pg, fb, nq and nb by `.ic` from the mean of the last nanosecond of that run.
- Control stage latches at the operating point. One tt case (47.5% from 60% input at 3.2 GHz) started with a run latch of the stage set and gave no strobe edge for 12 ns, after which it sat near 20%. The duty deck now nodesets the stage's strobe and run latches (q, mr, mf) low, as the stage's own bench does. That cured this case, but pdn2_2g4_60 (vctl = 0.480 V) still stalled for 12.8 ns with the nodesets in place and failed. The cause inside the stage is not found.
- Overdamped loop too slow for the run. With C = 15 pF and C_A = 25 fF the slow real pole was about 11 ns at tt, and the cases at 40% input were still 1% to 2.5% short of their target after 25 ns, with a drift small enough to pass the bench's 0.25% limit. C is now 8.5 pF and C_A 50 fF (ζ = 0.90 at tt).
- Amplifier output floor. The lock points at 40% input and 3.2 GHz need vctl near 0.26 V, just above the amplifier's output floor, where its gain is about 2.6 instead of 6.9. Those cases settle two to three times slower than the rest. Moving the balanced output from 0.437 V to vdd/2 does not help, because the floor stays, and a smaller mirror or a larger tail lowered the gain at the floor further (8-fin mirror: balanced 0.397 V, gain 3.2 at −20 mV). The fix is an amplifier whose output reaches lower (a PMOS input pair or a second stage), or a control-stage zero point nearer the amplifier's balanced output.
- Amplifier mirror offset. With a 2-fin mirror load the mirror's own mismatch added about 20 mV of input offset, four times the window margin. The mirror is 32 fins now.
