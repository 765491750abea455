# Duty loop (PWCL)

## Design

The strobe driver sits inside a pulsewidth control loop after the fast-locking PWCL paper ("A 500-MHz–1.25-GHz Fast-Locking Pulsewidth Control Loop With Presettable Duty Cycle", Sections II to IV), moved on chip and to 0.7 V. The slave output enters a control stage that moves only its falling edge. The driver's last two stages give strobe and strobeb, and these switch two matched charge pumps. Pump P charges vc while strobe is high and discharges it while strobe is low. Pump N does the same on vr with strobeb, so vc − vr integrates (2D − 1) times the pump current. A differential error amplifier reads vc − vr and drives vctl, the control input of the control stage. A slow common-mode loop holds (vc + vr)/2 near mid-supply.

Fast lock follows Section III of the paper. A voltage-difference-to-digital converter (VDDC) of eight comparators on a ladder centred on vr finds how far vc is from vr. Outside the lock window it switches extra current into both pumps, and inside the window the extra current is off. Presets follow Section IV: added sinks lower one current of pump P.

Every block is a flat xschem leaf (`cells/pwcl_*.sch`). The level `spice/pwcl.spice` joins them and holds the two integrating capacitors.

| Port | Dir | Meaning |
|---|---|---|
| in | in | Slave output |
| strobe | out | Strobe into 20 fF |
| stby | in | Standby: loop off, vc at vdd, vr at vss, strobe low |
| fl_en | in | Fast-lock enable; low keeps the switched branches off |
| pdn1, pdn2 | in | Presets 47.5% and 45% |
| pup1, pup2 | in | Presets 52.5% and 55%; all four low gives 50% |
| win | out | High while both window comparators say vc is within the lock window of vr. Not valid in standby |
| vdd, vss | supply | |

Internal nets of note are vc, vr (integrating nodes), vctl (amplifier output), pbias and nbias (bias lines), pbx and nbx (switched-branch lines).

## Blocks

The whole loop has 171 transistors. The currents below are at tt, 25 °C, from DC operating points of the schematic.

| Leaf | Devices | Function and sizing |
|---|---|---|
| `pwcl_bias` | 8 | PMOS diode (2 fins RVT) and a 25 kΩ·rfac resistor set Iref ≈ 10 µA, so Iref follows (vdd − Vsg)/R. A 1:1 mirror makes the NMOS line. Both lines are pulled off and the resistor current is cut in standby |
| `pwcl_ctrl` | 20 | Control stage, two ramps (below) |
| `pwcl_drv` | 8 | NOR gate with stby, then strobeb (2 fins) and strobe (14/12 fins LVT into 20 fF) |
| `pwcl_pump` ×2 | 8 each | Source and sink of Ip = 9.0 µA, each two 4-fin RVT devices in series for output resistance; LVT switches; one 8-fin LVT branch device on each side, 1:1 to the branch lines |
| `pwcl_preset` | 18 | Preset units of 0.18 Ip fed into pump P's internal nodes (below) |
| `pwcl_amp` | 5 + R, C | NMOS SLVT pair, SLVT mirror load, 60 kΩ·rfac from vctl to the mirror node and C_A = 60 fF·cfac. A0 = 2.77 and the output pole is 81.1 MHz (AC analysis, tt) |
| `pwcl_cmfb` | 18 | Common-mode sense pair against vmid (1 MΩ divider), PMOS correction sources and fixed NMOS sinks on vc and vr, and the standby hold switches |
| `pwcl_vddc` | 78 + R | Ladder, dummy ladder, eight comparators, window logic and the branch current DAC |

The integrating capacitors are C = 1.3 pF·cfac on each of vc and vr, ideal because the kit has no capacitor.

### Control stage

The first ramp sets the falling edge. While in is high the ramp node is parked on vq, a source-follower copy of vctl (vq = vctl − Vgs, held by 200 fF). When in falls the node rises from vq at a fixed I0 = 10 µA into 5 fF, and the NAND that forms `late` switches when it crosses its threshold. So the falling edge comes tf = C (Vth − vq)/I0 after the input edge, linear in vctl at about 0.5 ns/V. `late` is in OR (not ramp), so its rising edge comes from in alone and does not depend on vctl.

The second ramp delays only the rising edge, by a fixed dr = C (vdd − Vth)/Ir of about 100 ps (6 fF, Ir = 20 µA). Its falling edge is fast. The net edge shift tf − dr therefore runs from −dr (vq at the threshold, tf near zero) to about +dr. That lower bound is the stage's maximum narrowing. It is not yet small enough: at 3.2 GHz with 40% input and vctl at the amplifier's ceiling (0.64 V) the strobe gives no pulse at all (open-loop run of ctrl and driver, tt). The high time of `late` (125 ps) is then too short for the fixed ramp to cross its threshold. There is no runt, but the plan asks for a full-swing pulse at that end, so dr or the top of vq must come down. Both ramps are reset hard after their threshold crossing (PMOS and NMOS that follow the restored output), so neither keeps history from the previous cycle.

The insertion delay from in to strobe is 187 ps at tt. It is absorbed by the deskew trim.

Open-loop sweep of vctl with 50% input (ctrl and driver, tt, schematic):

| vctl (V) | 0.40 | 0.45 | 0.50 | 0.55 | 0.60 | 0.65 |
|---|---|---|---|---|---|---|
| Strobe duty at 2.4 GHz (%) | 57.3 | 51.1 | 45.2 | 39.2 | 34.1 | 30.7 |
| Strobe duty at 3.2 GHz (%) | 100 | 54.8 | 42.6 | 33.8 | 26.5 | 20.2 |

Below about 0.42 V at 3.2 GHz the falling edge moves past the next rising edge and the output stays high. The lock points of the specified cases are all above that.

### Loop numbers

The loop is second order as in the paper's Eq. 3, with ωn² = G·A0·ωa·Kc/C and 2ζωn = ωa. Kc is the slope of the sweep above at the 50% lock point, and it is steeper at 3.2 GHz than the 1/T ratio alone gives because the ramp is non-linear near the top of the range.

| Quantity | 2.4 GHz | 3.2 GHz |
|---|---|---|
| Ip (pump source and sink) | 9.0 µA | 9.0 µA |
| G = 4 Ip | 36 µA | 36 µA |
| C (each node) | 1.3 pF | 1.3 pF |
| A0 | 2.77 | 2.77 |
| ωa/2π | 81.1 MHz | 81.1 MHz |
| Kc (duty per volt of vctl) | 1.18 /V | 2.44 /V |
| ωn/2π | 34.2 MHz | 49.2 MHz |
| ζ | 1.19 | 0.83 |

Both ends miss the plan's box (ζ from 0.7 to 1, ωn/2π from 20 to 45 MHz), and no single ωa can satisfy both. The Kc ratio of 2.07 between the two frequencies is just above the (1/0.7)² that the ζ range allows. With C_A = 85 fF (ωa/2π = 57.4 MHz) the formula gives ζ of 1.00 and 0.69, yet the closed loop at 3.2 GHz overshot by about a quarter of a 4.6% step. The second-order model therefore misses phase, most likely from the vq follower pole (about 160 MHz with its 200 fF hold) and the per-cycle sampling of the ramp. We raised ωa to add damping and took C_A = 60 fF. Reducing the Kc spread between 2.4 and 3.2 GHz comes next. These numbers come from block simulations at tt only.

### Fast lock

The ladder carries about 2.5 µA from stacked PMOS and NMOS sources on pbias and nbias, so its tap spacing is a current ratio times a resistor ratio and follows Iref, not the resistor spread. vr sits at its middle. The taps are vr ± 100 mV (window, 40 kΩ·rfac) and then every 25 mV (10 kΩ·rfac) out to ± 175 mV. Because the ladder's two sources never match exactly, a dummy ladder of the same currents loads vc, so the residual current (23 nA into vr at DC) appears on both nodes.

Each comparator is a five-transistor OTA (SLVT pair, 5 µA tail) whose output is high when vc lies beyond its tap. The two window comparators form win through a NOR. Every comparator output drives an NMOS pass switch that adds a 2 Ip unit (20 µA from nbias) into the branch DAC, so the branch current grows with each tap pair that vc passes. The DAC current flows through the fl_en switch into a PMOS diode (pbx) and its mirror (nbx), and each pump's branch devices copy it 1:1. When vc is inside the window or fl_en is low, the NAND of fl_en and "outside" shuts both branch lines hard, so no branch current leaks into the locked loop.

Branch current added to each pump, DC sweep of vc with vr = 0.35 V (tt, schematic, before the ladder resistors were doubled, so the thresholds here are the earlier 50 to 87 mV and only the currents carry over):

| Region | Added current | Multiple of Ip |
|---|---|---|
| Inside window | 0.7 nA | 0 |
| First pair | 23 µA | 2.6 |
| Second pair | 37 µA | 4.1 |
| Third pair | 48 µA | 5.4 |
| Fourth pair and beyond | 56 to 59 µA | 6.2 to 6.5 |

The plan asked for 2, 4 and 8 times Ip by region. The first steps land near 2 and 4, but the top step saturates at about 6.5 times because the DAC diode runs out of headroom at 0.7 V.

### Presets

A preset lowers one current of pump P by s = 2 Ip (1 − 2D)/(1 − D) for D below 50%, and by the mirror value on the up current above 50% (Section IV of the paper). That gives s = 0.19 Ip at 47.5% and 0.36 Ip at 45%. We build it from two equal units of 0.18 Ip. pdn1 enables one unit and pdn2 both, which gives 0.18 and 0.36 Ip. The error of the single unit at 47.5% is 0.01 Ip, about 0.15% of duty. The down-side units are PMOS sources that feed pump P's internal down node (the node between its sink and its switch), so the switch passes Ip − s. The up-side units are NMOS sinks on the internal up node. The unit current comes from a local diode of 11 fins carrying 5 µA, copied by 4-fin devices.

The common-mode loop injects equal currents into vc and vr, which is what keeps this rule exact. A common-mode loop that trimmed the pump currents instead would change the rule to s = (1 − 2D)/(D(1 − D)).

### Standby

With stby high, the bias cell cuts its reference current and pulls pbias to vdd and nbias to vss. That turns off the pumps, amplifier, common-mode loop, ladder, comparators, DAC and control-stage currents. A PMOS holds vc at vdd and an NMOS holds vr at vss, and the driver's NOR holds strobe low. At exit vc − vr is the full supply, far outside the window, so fast lock acts from the first cycle. win is not meaningful in standby because the comparators have no tail current. The standby current has not been simulated yet.

## Presetting a 5% duty error

A closed-loop bench presets the duty loop by `.ic` on vc, vr, vctl and the control stage's vq (`xctrl.vq` inside the pwcl instance), with `uic`. The common mode is set to 0.35 V. vctl is set to the lock value moved by 0.05/Kc, vc − vr to the value that the amplifier needs for that vctl, and vq to vctl − 0.263 V (the follower's Vgs at tt). vq must be set because its 200 fF hold would otherwise start at 0 V and kick the duty by several percent in the first cycles. We also tried the operating point with `.ic` and no `uic`, but it failed to converge in one case (3.2 GHz, 40% input), so the duty bench uses `uic` as well.

| Case at tt, 50% input | v(vc) | v(vr) | v(vctl) | v(vq) | Start duty |
|---|---|---|---|---|---|
| 2.4 GHz, lock point | 0.3508 | 0.3492 | 0.459 | 0.196 | 50% |
| 2.4 GHz, 5% wide | 0.3432 | 0.3568 | 0.417 | 0.154 | 55% |
| 3.2 GHz, lock point | 0.3527 | 0.3473 | 0.470 | 0.207 | 50% |
| 3.2 GHz, 5% wide | 0.3490 | 0.3510 | 0.449 | 0.186 | 55% |

These values come from the open-loop sweeps above and the amplifier's DC transfer (balanced output 0.455 V at vc = vr = 0.35 V, gain 2.77). A wider duty needs a lower vctl, so the 5% wide start has vc below vr. The start duty is the intended one and has not been checked in a closed-loop run. The duty bench uses the same rule (`start_state`) to start its locked cases near their lock points.

## Results

All figures below come from the schematic (transistors with 0.15 fF on every internal net) in the duty bench (`benches/duty.py`) at tt (0.7 V, 25 °C), run once through `signoff sim` with the development configuration. That run hit signoff's 30-minute time-out during its last case (the 220 ns run with fast lock off), so the bench printed nothing. The figures were read from the waveforms of the completed cases with the bench's own functions (`measure.duty`, `final_duty`, `settle_after`), and the power from the case's `.meas` log. Each locked case runs 36 ns from a start near its lock point and averages the strobe duty at vdd/2 over the last 16 cycles. The bench fails a case whose duty still drifts by more than 0.25% across those cycles. No mismatch is drawn.

| Case (3.2 GHz unless named) | Input duty 40% | Input duty 60% |
|---|---|---|
| 50% (duty_error_pct), 3.2 GHz | +0.09 | +0.72 |
| 50% (duty_error_pct), 2.4 GHz | −0.27 | +0.62 |
| 45% preset, pdn2 (preset_error_pct) | +0.26 | +0.96 |
| 47.5% preset, pdn1 | +0.25 | +0.92 |
| 52.5% preset, pup1 | −0.05 | +0.75 |
| 55% preset, pup2 | −0.17 | +0.89 |

With 50% input the error is +0.38% at 3.2 GHz and +0.21% at 2.4 GHz. The presets were not run at 2.4 GHz, to keep the bench near its CPU budget.

| Figure | Value | Run |
|---|---|---|
| pwcl_power_mw, 3.2 GHz, 50% input, locked | 0.127 | duty bench, tt; includes the 20 fF strobe load |
| settle_ns, standby exit with fast lock | 49.6 | duty bench, tt, 2.4 GHz, 50% input |
| settle_slow_ns, standby exit, fl_en low | not measured (time-out) | duty bench, tt, 2.4 GHz, 50% input (220 ns run) |

Settling is counted from the fall of stby to the last time the duty leaves its final value ± 0.5%. With fast lock the strobe sits near 32% (the narrow end) for about 20 ns while the branches slew vc − vr, and then takes about 30 ns more inside the ±100 mV window, where only Ip acts and the amplifier is still saturated. That second part is what keeps settle_ns above the 40 ns planned for the cold duty transient. A window closer to the lock points (they lie within about ±40 mV now that the amplifier is centred) would shorten it.

Two effects remain in the locked error. A common offset of about +0.3% comes from the pumps seeing strobe and strobeb at their switch thresholds rather than at vdd/2. A spread of about 0.7% between 40% and 60% input comes from the remaining output conductance on vc and vr, because the lock point of vc − vr moves with vctl (A0 is only 2.77). Both eat into the mismatch budget and are the next items to reduce.

The bench ran for over 30 minutes of wall time with two cases at a time on a shared machine, against 10 minutes a corner planned for the duty bench. The locked cases cost about 2.5 s of CPU per simulated ns each. The case list has to shrink (fewer presets, a shorter slow-lock case) before the bench can go into CI.

## Not done yet

- Only tt has been run. ss, ff and the crossings are not run, and the control stage's range will shrink at ff, where rfac and cfac of 0.8 make dr about 0.64 times its tt value.
- No mismatch run. The pump devices are 8 fins in two stacks of 4, far short of the 150 to 350 fins that σI ≤ 1.6% needs, and the comparator, CMFB and ladder devices are small too.
- The standby current and the strobe pulses at standby exit have not been measured by a bench. The narrowest pulse was checked only open loop, and it fails (see Control stage).
- The closed-loop start from the 5% preset has not been run.

## Failures met

- Current-starved control stage: delay is C·ΔV/I, so the duty slope against vctl varied by more than five times over the lock points and the loop limit-cycled at 3.2 GHz with 40% input. We replaced it by a start-level ramp (vq from a follower of vctl, fixed slope), which is linear in vctl.
- Control stage with one ramp for both edges: at 3.2 GHz with 40% input the ramp could not reach its clamp level in the 125 ps high time after its fixed fall, so the loop lost control and locked at 32%. We split it into a variable ramp for the falling edge and a fixed ramp for the rising edge.
- First ramp stage threshold crossing depended on vq, which moved the rising edge with vctl. `late` is now in OR (not ramp), so its rising edge comes from in.
- Branch DAC with NMOS pass switches feeding an NMOS diode: the diode sat at 0.6 V and the switches could not pass current, so fast lock added almost nothing. The switches now sit near ground, under a PMOS diode.
- Input-duty-dependent lock error of about 2% between 40% and 60% input. The cause was the output conductance of the 1-fin common-mode and ladder sources on vc and vr, which turns the vc − vr offset at lock into a differential current. Stacking them, halving the ladder current and centring the amplifier's balanced output on the mean lock point (SLVT load) brought the spread to 0.7%.
- Fast-lock window of ±50 mV did not contain the lock points at the wide and narrow ends of the range with the first amplifier, whose balanced output sat 75 mV below the mean lock point. It is now ±100 mV, which is wider than needed since the amplifier was centred.
- Locked cases started from an operating point with `.ic` failed to converge in one case, and starting with `uic` on vc, vr and vctl alone kicked the duty by about 8% in the first cycles, because vq started at 0 V. The bench now starts with `uic` and also sets vq.
