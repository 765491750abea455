# Crossings

The crossings are the corners that the specification's ranges allow beyond the three sign-off corners: slow and cold, fast and hot at low supply, and passives against transistors. Each block's shortest bench is run once at each of them, outside CI.

| Crossing | Models | Temperature | Supply | rfac, cfac | Make target setting |
|---|---|---|---|---|---|
| Slow and cold | SS | −40 °C | 0.665 V | 1.2 | `CROSSING=ss-cold` |
| Fast and hot at low supply | FF | 125 °C | 0.665 V | 0.8 | `CROSSING=ff-hot` |
| Slow with low passives | SS | 125 °C | 0.665 V | 0.8 | `CROSSING=ss-passives` |
| Fast with high passives | FF | −40 °C | 0.735 V | 1.2 | `CROSSING=ff-passives` |

Every wire load stays at 0.15 fF. `make crossing-clocking`, `make crossing-control-stage` and `make crossing-duty` run one block at one crossing through `signoff sim` with `--at` settings on the sign-off corner and `-j 1`, for example `make crossing-duty CROSSING=ff-hot`. The duty target runs the single case lock_3g2_50 with no seeds and one ngspice run at a time. The crossings below were run with the same `signoff sim` command lines, each into its own output folder, unless a section says otherwise. The passive crossings only reach blocks with resistors or capacitors of their own, which the delay line, receiver, detector and divider do not have.

## Delay line

Line bench, schematic with estimated wire loads and the section copy as the slave's load. The delay line has no resistor or capacitor of its own, so the passive factors (rfac and cfac at 0.8 on SS and 1.2 on FF) do not reach it, and the wire load stays at 0.15 fF.

| Crossing | Run | insertion_ps | pair_delay_ps | fine_step_max_ps | spare_steps_3g2 | spare_steps_2g4 |
|---|---|---|---|---|---|---|
| SS, −40 °C, 0.665 V | `signoff sim signoff/strobe.toml line --corner ss` (the range rows' cold end, with the fine sweeps that the line bench then ran and `make line-fine` runs now) | 33.65 | 9.34 | 1.76 | 4.71 | 8.43 |
| FF, 125 °C, 0.665 V | bench deck functions outside signoff, header written by hand | 32.50 | 8.19 | 1.40 | 5.49 | 7.13 |

Both range rows and the fine step budget are met at both crossings. The FF run took 344 CPU seconds in one process. It ran outside signoff because `signoff sim` starts both temperature ends of a corner at once, which would have put more ngspice runs on the machine than allowed at the time.

## Receiver, detector and divider

Clocking bench (`benches/clocking.py`, stanza `clocking` in `benches/blocks.toml`), schematic with estimated wire loads and the section loads of the clocking notes: every receiver output drives a section input or its copy, and the detector sees ref and fb through two copies' tap buffers. The whole bench ran at each crossing (detector sweeps, three receiver runs, the standby run and the divider), on commit 50ea98c. Power and standby figures are per block at the crossing's supply.

| Figure | SS, −40 °C, 0.665 V | FF, 125 °C, 0.665 V | tt, for comparison |
|---|---|---|---|
| bbpd_offset_after_0_ps, after_1_ps | −0.52, −0.51 | +0.155, +0.155 | +0.05, +0.05 |
| bbpd_resolve_ok | 1 | 1 | 1 |
| bbpd_latch_ps | 88.0 | 69.1 | 69.6 |
| bbpd_latency_ps | 361.6 | 352.6 | not run with f4 at 3/3 |
| rx_duty_out_pct_40, 50, 60 | 39.39, 49.39, 59.39 | 39.50, 49.50, 59.50 | 39.52, 49.52, 59.52 (f4 at 10/10) |
| rx_skew_ps | 0.000 | 0.000 | 0.00 |
| rx_standby_runt, rx_standby_low | 0, 1 | 0, 1 | not run |
| div4_ok, div4_edge_ps | 1, 15.0 | 1, 14.7 | not run |
| rx_power_mw, bbpd_power_mw, div4_power_mw | 0.0242, 0.0077, 0.0029 | 0.0320, 0.0092, 0.0035 | 0.0306, 0.0109, 0.0035 |
| rx_standby_uw, bbpd_standby_uw, div4_standby_uw | 0.547, 0.0168, 0.0095 | 0.714, 0.0494, 0.0244 | not run |
| CPU minutes of `signoff sim` | 32.1 (standby run 17.5) | 41.7 (standby run 24.5) | 11.1 without the standby run |

Runs: `signoff sim benches/blocks.toml clocking --corner ss --at temp=-40` and `--corner ff --at temp=125 --at vdd=0.665`, each with `-j 1`. The tt column is the run in the clocking notes. Every operating point was found by dynamic gmin stepping, with the bench's `rshunt` in place.

- The detector offset stays inside the ±2 ps budget at both crossings. At slow and cold it is −0.52 ps, against −2.2 ps before the section loads and the f4 trim, so that open item of the clocking notes is closed at this crossing. The two previous decisions differ by 0.01 ps at most.
- A 1 ps skew settles the latch within 88 ps, well inside half a period (156 ps).
- The receiver's duty distortion is 0.61% of the period at slow and cold and 0.50% at fast and hot, and the three matched outputs show no skew to the bench's resolution.
- Standby entry and exit at the awkward phases gave no runt and held every output low, and the divider divided by four at 2.0 and 3.6 GHz at both crossings.
- Every power is far under the plan's budgets (rx 0.15 mW, bbpd and div4 0.05 mW each).

## Control stage and strobe driver

The figures in this section are those of the first redesign's control stage, which has since been replaced by a lean stage. The lean stage's crossings (same four, commit c13eee7) are in the control stage notes: it fails at ss and −40 °C at 3.2 GHz, is monotonic at the other three, and its wide end is short of the range there.

Control-stage bench (`benches/control_stage.py`, stanza `control_stage` in `benches/blocks.toml`), schematic with estimated wire loads, no mismatch. The stage's resistors and capacitors scale with rfac and cfac, so all four crossings reach it. The bench's two sweeps normally run side by side. To keep one ngspice run at a time, these runs went through a copy of the stanza whose command imports the bench and runs the two sweeps one after the other, with no other change, as `signoff sim` with the crossing's `--at` settings and `-j 1`. The fast-and-hot and both passive runs used the bench of commit 50ea98c, which is the main line's, and the slow-and-cold run that of commit e2f5952, whose standby deck is described below and under Failures met.

| Figure | SS, −40 °C | FF, 125 °C, 0.665 V | SS, passives 0.8 | FF, passives 1.2 |
|---|---|---|---|---|
| Kc at 2.4 GHz, 40 / 50 / 60% input (/V) | 0.02 / 1.32 / 1.29 | 0.97 / 0.95 / 0.93 | 1.16 / 1.14 / 1.09 | 1.16 / 1.14 / 1.10 |
| Kc at 3.2 GHz, 40 / 50 / 60% input (/V) | not printed | 1.06 / 1.05 / 1.01 | 1.02 / 1.03 / 1.05 | 1.16 / 1.14 / 1.10 |
| Duty at vctl = vdd/2, 50% input, 2.4 / 3.2 GHz (%) | 49.5 / 51.2 (3.2 GHz read by hand) | 50.3 / 50.7 | 51.0 / 52.3 | 48.8 / 49.3 |
| Insertion delay, 2.4 / 3.2 GHz (ps) | 310 / not printed | 227 / 207 | 290 / 261 | 233 / 200 |
| Power of stage and driver, 2.4 / 3.2 GHz (mW) | 0.49 / not printed | 0.59 / 0.70 | 0.46 / 0.53 | 0.81 / 0.98 |
| Standby current (nA) | 1.24 (node shunts, see below) | 2520 | 1452 | 2.7 |
| Lowest peak of the narrowest pulse (fraction of vdd) | 0.99, not printed | 1.01, 1.00 | 0.98, 0.98 | 1.01, 1.01 |
| range_margin_pct | not printed | −2.56 | +1.65 | +3.46 |
| CPU minutes of `signoff sim` | 7.7 | 6.8 | 7.1 | 8.1 |

Range ends as strobe duty in percent, wide end at vdd/2 − 0.2 V and narrow end at vdd/2 + 0.2 V. A strobe that stays high over a step is recorded as 100%.

| Input duty | SS −40 °C, 2.4 / 3.2 GHz | FF 125 °C 0.665 V, 2.4 / 3.2 GHz | SS passives 0.8, 2.4 / 3.2 GHz | FF passives 1.2, 2.4 / 3.2 GHz |
|---|---|---|---|---|
| 40% | 94.6 / 19.2, no rising edge / 26.1 | 75.3 / 27.0, 67.1 / 25.1 | 60.1 / 23.4, 100 / 31.3 | 64.0 / 20.5, 60.5 / 19.6 |
| 50% | 100 / 20.2, 86.1 / 26.4 | 82.3 / 37.3, 75.1 / 35.7 | 77.9 / 33.1, 83.6 / 32.3 | 72.5 / 31.0, 67.8 / 30.2 |
| 60% | 84.7 / 31.1, 100 / 26.6 | 100 / 47.6, 81.7 / 46.0 | 82.7 / 43.4, 100 / 43.0 | 80.4 / 41.5, 76.9 / 40.6 |

- At slow and cold the bench exits 1. Its standby point is now found (next paragraph), but the 3.2 GHz report stops at its first step (40% input, vctl = vdd/2 − 0.2 V), where the strobe falls in the measured window and never rises, because the falling ramp outlasts the period. The 2.4 GHz figures were printed. The 3.2 GHz steps were read from the same waveform with the bench's own `step_duties`, one window at a time: with 40% input they run 69.0, 85.6, 40.8, 35.0, 26.6 and 26.1% from vdd/2 − 0.1 V up, and with 50% input 86.1, 27.6, 52.0, 51.2, 44.6, 37.1 and 26.4% from vdd/2 − 0.2 V up. Neither frequency is monotonic outside about vdd/2 ± 0.05 V (2.4 GHz, 40% input: 94.6, 18.5, 42.5, 39.8%), and the narrow end at 3.2 GHz jumps from 47.3% to 26.6% with 60% input. Near vdd/2 the stage still works (49.5% and 51.2% at vdd/2 with 50% input), so a loop that stays near its lock point can hold it, but the stage does not cover the duty range at this crossing. This is the slow-corner overrun of the control stage notes, made worse by the cold, and it is listed.
- The standby point at slow and cold is found from node shunts of 10 and 20 GΩ (12.86 and 7.05 nA), and the current is extrapolated to no shunt (1.24 nA), because the stby sweep fails near full standby there.
- Every sweep at the fast-and-hot and passive crossings falls monotonically with vctl, and the narrowest pulse reaches full swing into 20 fF.
- At fast and hot with 0.665 V the narrow end with 60% input stops at 47.6% (2.4 GHz) and 46.0% (3.2 GHz). The 45% preset from a 60% input therefore lies outside the ±0.2 V sweep, and the 47.5% preset at 2.4 GHz lies at its edge. This is a miss of the control stage's range at this crossing, not only of its 8% margin, and it is listed. Kc there is 0.93 to 1.06 /V, 12 to 15% under the sign-off corners, so a fixed vctl span buys less duty. The duty loop's lock point at 50% was not affected (next section).
- With the passives at 0.8 on SS the 3.2 GHz sweep no longer skips cycles at 40% input (Kc 1.02 against 0.17 at the SS corner with passives at 1.2), because the smaller ramp capacitors make the ramps faster. The wide end still overruns into the next cycle at vdd/2 − 0.2 V with 40% and 60% input (recorded as 100%).
- With the passives at 1.2 on FF the stage behaves as at the FF corner. Kc is a ratio of capacitors and moved by less than 3% between the two passive settings at FF.
- The standby current follows leakage: 2.5 µA at fast and hot, 1.45 µA at SS and 125 °C, 2.7 nA at FF and −40 °C.

## Duty loop

With the lean control stage the duty loop fails at SS, −40 °C, 0.665 V: from 40% input at 3.2 GHz the strobe stays near the input duty, far outside 50 ± 1.5%, with vctl at its low rail and win low, because the control stage cannot widen it (ctrl-cold-range). The runs below used the first redesign's control stage and the earlier duty bench, which started near the lock point by `.ic`.

Duty bench (`benches/duty.py`, stanza `duty` in `benches/blocks.toml`) with the redesigned duty loop as it stands on the main line (`cells/duty_*.sch`, `spice/duty_loop.spice`), schematic with estimated wire loads. The window comparators of that loop are being changed on another branch at the same time, and these runs do not include that change. Each crossing ran the single case lock_3g2_50 (3.2 GHz, 50% input, no preset, no seeds): `DUTY_CASES=lock_3g2_50 DUTY_SEEDS=0 DUTY_JOBS=1` with the crossing's `--at` settings and `-j 1`, which is what `make crossing-duty` runs. The bench first runs the control stage alone for 14 ns to start its bias nodes, then the loop for 25 ns from near its lock point, and averages the last 16 cycles. `signoff sim` exits 1 on every such run, because the preset row then has no value, so each run's own line decides.

| Crossing | duty_error_pct | Drift over the last 16 cycles | End vc, vr, vctl (V) | Start | CPU minutes |
|---|---|---|---|---|---|
| SS, −40 °C | not measured: no strobe edge in 25 ns | | vc 0.016, vr 0.073 at 25 ns | operating point failed at all three `.ic` starts, then a supply ramp | 2.4 |
| FF, 125 °C, 0.665 V | +0.115 | −0.044% | 0.3373, 0.3310, 0.3419 | `.ic` start | 2.2 |
| SS, passives 0.8 | +0.709 | −0.142% | 0.3388, 0.3291, 0.3486 | `.ic` start | 2.5 |
| FF, passives 1.2 | +0.221 | −0.028% | 0.3525, 0.3496, 0.3591 | `.ic` start shifted twice, then run again at a 2 ps largest step | 5.1 |

- At fast and hot the case locks within 0.12% of 50% and has stopped moving.
- At FF with the passives at 1.2 the case locks at +0.22%. Its operating point failed at the first two `.ic` starts and was found at the third, and the step collapsed at 4 ps, so it ran again at 2 ps. At the FF corner itself (passives at 0.8) the bench still stops at the control stage's bias run at 2.4 GHz (duty loop notes as of commit 632b8b9, Earlier bench; the notes now keep only the present bench). This crossing ran only the 3.2 GHz bias run, which converged.
- At SS with the passives at 0.8 the case reads +0.71% and still drifts down by 0.14% over its last 16 cycles, inside the bench's 0.25% limit, so the figure stands but is not a settled lock point. For comparison, the SS corner with the passives at 1.2 gave +1.03% with −0.18% of drift (duty loop notes as of commit 632b8b9, Earlier bench).
- At slow and cold the loop's operating point failed with `.ic` on vc and vr at the bench's start and at both shifted starts, as it does at FF and −40 °C. The supply-ramp start then gave no strobe edge in 25 ns. vc and vr rose only to 0.016 and 0.073 V by 25 ns, and the control stage's bias run alone had not settled after 14 ns either (fb 0.054 V against vdd/4 = 0.166 V, nq and nb still rising). So the duty loop gives no figure at this crossing. The start is listed with the duty bench's other start faults.

## Open at the crossings

- At slow and cold the control stage is not monotonic outside about vdd/2 ± 0.05 V at either frequency, and its 3.2 GHz report stops on a step with no rising strobe edge. Not mended.
- At fast and hot with 0.665 V the control stage's narrow end with 60% input is 47.6% at 2.4 GHz and 46.0% at 3.2 GHz, so the 45% preset from a 60% input cannot be reached within the swept vctl. Not mended.
- With the lean control stage the duty loop fails at slow and cold: from 40% input at 3.2 GHz the strobe stays near the input duty, because the control stage cannot widen it (ctrl-cold-range).
- The duty loop ran one case a crossing. Its presets, the other input duties, 2.4 GHz and the seeded runs were not run at any crossing.
- The receiver, detector and divider were not run at the passive crossings, which do not reach them. The clocking bench has still not run at the SS and FF sign-off corners with the section loads.
- No block was run at a crossing with doubled wire loads.

## Failures met

- **Control stage standby point at slow and cold.** The bench's standby point comes from a sweep of stby from 0 to vdd. At SS and −40 °C every point from about 0.65 V up failed Newton, gmin stepping, source stepping and the transient operating point, with singular-matrix warnings at nodes of the run latches. We tried the deck by hand (the bench's own deck function and the corner header that `signoff sim` wrote, 3 to 93 CPU s a run): a sweep in steps of vdd/100 failed at 0.658 V, `itl2` at 500 and KLU failed at the last point, gmin at 1e-15 failed at 0.33 V, a 1 TΩ node shunt failed at 0.60 V, and a direct operating point with a 100 GΩ shunt failed. A transient that raises stby from the active point ran, but after 50 ns the stage still drew 7.7 µA at this crossing and 9.0 µA at tt (against 45 nA from the DC point at tt), and nodes such as the bias line pg were still moving (0.59 V at 20 ns, 0.62 V at 50 ns at this crossing), so a short transient does not give the standby current. A direct operating point with a shunt of 10 or 20 GΩ on every node converges (12.86 and 7.05 nA). Each shunt carries its node voltage over R, so the current is I0 + S/R, and the two values give I0 = 1.24 nA. The bench now does exactly this when the sweep finds no point, prints both shunted currents, and checks the strobe in both shunted runs. Wherever the sweep converges (tt, ss, ff and the other crossings) nothing changes.
