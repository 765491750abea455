# Loop model

The loop model is the analog plant around the controller's RTL. It holds the receiver, the master and slave lines as a delay per code, the bang-bang detector with its offset and pipeline, and the duty loop: pumps P and N on the integrating capacitors, the error amplifier with two poles, the control stage with its centre skew and range ends, the VDDC window and branch currents with their latch, the preset sinks and standby. It steps once per input period, so a run of a few microseconds takes well under a second. The package is `model/` (`params.py`, `loop.py`, `settle.py`) and uses numpy and scipy only.

A corner is one record of figures (`Corner`), read from TOML by `model.load` or built by `model.from_dict`. The records of tt, ss and ff are `tests/cases/model_tt.toml`, `model_ss.toml` and `model_ff.toml`. Each is typed in from the project notes, with its sources and estimates in its comments.

## Calling the plant

`Plant(corner, frequency_hz, input_duty)` starts with both codes at 0, the detector pipeline full of the level at code 0, and the duty loop as at standby exit (vc − vr = vdd, amplifier at balance, branch latch armed), which is the product's own start. `set_input(frequency_hz, input_duty)` jumps the input clock. `cycle(...)` is called once per input period at the reference rising edge, with the controller outputs as they stood over the period that ends at that edge, and returns a `Sample`.

| Argument | Meaning |
|---|---|
| code_m, code_s | Master and slave code, 0 to 127 |
| ld | Code load. High loads both codes in the period that ends at this edge |
| fl_en | Fast-lock enable. Low keeps the branches off |
| preset | 0 to 4 for 45, 47.5, 50, 52.5 and 55% |
| stby | Standby |

| Sample field | Meaning |
|---|---|
| dec | Detector's retiming flop after this edge, 1 when the line is short |
| win | Both window comparators inside. 0 in standby |
| master_error_ps | 4·d(code_m) + offset − T |
| phase_error_ps | d(code_s) − T/4 |
| duty | Strobe duty of the period that starts at this edge. 0 in standby |
| duty_error | duty minus the preset's target |
| vd_v | vc − vr at this edge |
| branches_on | Branch currents on in the period that starts at this edge |

## Lines and detector

The section delay d(code) is the record's table, interpolated linearly between its codes. The master delay is 4·d(code_m) and the slave delay d(code_s). A call with ld high loads both codes, which then apply to every edge launched from that edge on. In standby nothing loads, because the receiver gates the clock.

The sense amplifier samples the master output at the reference edge, so the sampled level is

s = 1 when ((−(4·d(code_m) + offset)) mod T) < d_in·T,

with d_in the input duty. The level is high for a line slightly short of T, low for a line slightly long, and low again for a line about half a period short, which is why the controller searches upwards from the minimum code.

With a latency of L periods, dec at call n is the level of the code held at call n − L + 1. A code loaded at call n shows on dec from call n + L − 1 on, L periods after the start of the period that loaded it. With L = 3, a move at a logic edge (ld high one logic cycle later) reaches dec seven input periods after the move, which is the 1.76 to 1.78 logic cycles that the loop bench measures. In silicon the latency depends on the delay, since a line slightly long is sampled on the edge launched one period earlier. The model keeps L fixed at the value measured at the dither. In standby dec and the pipeline hold.

## Duty loop

The state is x = (vd, a1, a2), with vd = vc − vr and a1, a2 the amplifier's two poles. Only vd enters the loop, because the common-mode loop holds vc + vr.

### Pumps and presets

Pump P charges vc while the strobe is high and discharges it while low, and pump N does the same on vr with the complement. With a branch multiple k in effect:

- C·dvd/dt = I_up,P + I_dn,N while the strobe is high,
- C·dvd/dt = −(I_dn,P + I_up,N) while it is low,
- I_up,N = I_dn,N = (1 + k)·Ip,
- I_dn,P = (1 + k)·Ip − s·Ip for presets 0 and 1, I_up,P = (1 + k)·Ip − s·Ip for presets 3 and 4, where s is the record's preset sink.

With the branches off the pumps balance at D* = (2 − s_dn)/(4 − s_dn − s_up), with s_dn and s_up the sinks on pump P's down and up currents. The fin ratios 15/42 and 8/42 give 45.098% and 47.500%, and the mirror values above 50%.

### Amplifier and control stage

- a1' = ω1·(−A0·vd − a1), a2' = ω2·(a1 − a2),
- D = d_in + ΔDc + S(a2), limited to 0 to 1.

S is the control stage's measured duty shift against the amplifier's output, linear between the points of the record's stage curve and held at its ends, which are the range ends. A record without a curve takes S(a2) = clip(Kc·a2, range_low, range_high). The curve matters because the slope between two of its points differs from the fitted Kc by up to a fifth (1.57 against 1.29 /V at ss on the wide side).

The amplifier is inverting in the model, so that a larger vd gives a narrower strobe and the loop is negative feedback with Kc positive. In the circuit vctl rises with vc − vr and a higher vctl narrows the strobe (Kc is the negated slope in the control stage notes), so the circuit's sign sits in the stage. At the end of every period vd is clipped to ±vdd, where vc and vr reach the rails, and a1 and a2 are clipped to the outputs that give the range ends, because the amplifier's output swing ends about where the stage's range does (0.136 to 0.566 V at tt, against a balance of 0.318 V). Without that the amplifier would wind up to −A0·vdd at standby exit and hold the stage at its end for several ns after vd has come back.

The duty of a period is set by a2 at its starting edge. The period then integrates in two phases of constant pump current, D·T and (1 − D)·T long, each solved exactly: x(t) = e^(At)·x0 + ∫ e^(Aτ) dτ·b·r, with r the phase's dvd/dt. A is lower triangular with eigenvalues 0, −ω1 and −ω2, so the solution goes through its eigenvectors, and through scipy's expm when the two poles are equal.

The lock point in vd, with the stage inside its range, is vd* = −S⁻¹(D* − d_in − ΔDc)/A0, which is (d_in + ΔDc − D*)/(A0·Kc) for a linear stage. vd carries the pump ripple, a triangle of about 2·Ip·D·T/C peak to peak (1.8 mV at tt, 3.2 GHz), which the amplifier averages.

### Window, branches and standby

- win = 1 when |vd| ≤ window_v.
- Beyond the window the branch multiple is branch_multiples[i], where i counts the region edges below |vd|.
- The branches are on when fl_en is high, the latch is armed and win is low.
- The latch clears at the first period with win high and stays clear until the next standby or a new plant.

In standby vd is held at vdd (vc at vdd, vr at vss), the amplifier's states at 0, the latch armed, and the strobe low. The first period after exit starts from vd = vdd, outside the window, so fast lock acts from the first cycle.

## Loop numbers of the records

The integrator gain is K = 4·Ip·A0·Kc/C, and the closed loop's poles are the roots of s·(1 + s/ω1)·(1 + s/ω2) + K. The table compares the duty loop notes' one-pole formulas (ωn² = K·ω1, ζ = ½·√(ω1/K)) with the model's three poles.

| Figure | tt | ss | ff |
|---|---|---|---|
| K/2π | 28.9 MHz | 12.6 MHz | 67.0 MHz |
| One-pole ωn/2π, ζ | 64.1 MHz, 1.11 | 35.3 MHz, 1.40 | 121.9 MHz, 0.91 |
| Closed-loop poles | −44.7, −91.2, −766.5 MHz | −15.3, −80.9, −532.9 MHz | −103.3 ± j63.2, −1204.9 MHz |
| Two-pole ωn/2π, ζ | 63.8 MHz, 1.06 | 35.2 MHz, 1.37 | 121.1 MHz, 0.85 |
| Lock vd, 50% from 40% input | −9.7 mV | −27.2 mV | −4.4 mV |
| Lock vd, 55% from 40% input | −15.8 mV | −36.2 mV, past the wide end | −8.8 mV |
| Lock vd, 45% from 60% input | +21.3 mV | +18.3 mV | +18.3 mV |

At the estimated second poles ζ falls by 0.03 to 0.06. The ringing of the loop with Cf = 45 fF and C = 8.5 pF at ss (duty loop notes, Attempts at ss) is not explained by that: the same estimate gives ζ = 0.87 there, against 0.91 by the one-pole formula with Kc = 1.76 /V. The second pole is therefore an open figure for the block simulations to measure.

At ss the 50% lock point from 40% input lies outside the 21 mV window, as in the duty bench, and the 55% preset from 40% input needs 19.8% of shift against a wide end of 18.7%, so the stage stops at 53.8%.

## Parameter record

Every field but the stage curve is required, and a missing, extra, wrong-typed, NaN or out-of-range field raises `ParamError` naming it. The delay table must hold codes 0 and 127 and rise with the code, and the stage curve must rise in both drive and shift and end at the range ends. The model bench measures its own record at each corner (below). The logic bench runs on the typed-in records of this table, whose figures are from the schematic (transistors with wire loads), typed in from the notes named.

| Field | Unit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| name | | tt | ss | ff | |
| vdd_v | V | 0.7 | 0.665 | 0.735 | corners of the specification |
| section_delay_ps | ps | 34.846 to 175.756 | 40.954 to 215.262 | 25.525 to 126.402 | line bench coarse codes (every eighth code and 127), clean-clone sign-off run of commit 9a32ea4, at 125 °C (tt, ss) and −40 °C (ff) |
| detector_offset_ps | ps | 0.05 | 0.06 | 0.5 | clocking notes, Results: tt with the section loads, ss and ff before them |
| detector_latency_cycles | input periods | 3 | 3 | 3 | loop notes, clean-clone run of commit 3355ab0, decision latency 1.76 to 1.78 logic cycles |
| pump_current_a | A | 36.65e-6 | 28.15e-6 | 49.75e-6 | duty loop notes, Loop numbers, mean of source and sink |
| cap_f | F | 6.5e-12 | 7.8e-12 | 5.2e-12 | duty loop notes, 6.5 pF·cfac |
| amp_gain | | 6.99 | 4.76 | 9.57 | duty loop notes, Loop numbers |
| amp_pole1_hz | Hz | 142.4e6 | 99.1e6 | 221.5e6 | duty loop notes, Loop numbers |
| amp_pole2_hz | Hz | 760e6 | 530e6 | 1190e6 | estimate, below |
| kc_per_v | 1/V | 1.15 | 1.15 | 1.15 | duty loop notes, Loop numbers |
| centre_skew | | +0.022 | −0.049 | +0.052 | estimate, below |
| range_low, range_high | | −0.290, +0.209 | −0.212, +0.187 | −0.308, +0.197 | estimate, below |
| window_v | V | 0.022 | 0.021 | 0.022 | duty loop notes, Fast lock; ff not measured, tt's figure |
| region_edges_v | V | 0.0396, 0.0572, 0.0748 | 0.0378, 0.0546, 0.0714 | as tt | the window's ladder current on the 8 kΩ taps |
| branch_multiples | Ip | 2, 6, 10, 22 | 2, 6, 10, 22 | 2, 6, 10, 22 | duty loop notes, Fast lock |
| preset_sinks | Ip | 0.35714, 0.19048, 0, 0.19048, 0.35714 | as tt | as tt | duty loop notes, fin ratios 15/42 and 8/42 |

The estimates:

- **Second pole.** The notes give the amplifier's pole as 99.1 MHz at ss and its phase as −169° at 1 GHz. Rf·Cf alone (60 kΩ and 26.4 fF at ss) gives 100.5 MHz, so an output pole near 843 MHz brings the −3 dB point to 99.1 MHz, and the rest of the phase at 1 GHz is the right-half-plane zero of Cf, near 1.43 GHz. The model lumps the two into one pole with the same lag at the loop's frequencies, 1/(1/843 + 1/1430) = 530 MHz. tt and ff keep the same ratio to the first pole, since both poles follow the passives and the second stage alike.
- **Centre skew and range ends.** The control stage notes give the range ends at 3.2 GHz from 50% input at vctl = vdd/2 ∓ 0.25 V, and the duty loop notes the balanced output Vbal. The centre is taken as the mid-point of the two ends, moved from vdd/2 to Vbal with the stage's Kc at 50% input, and the ends are then read against that centre. At ss this puts the 50% lock point from 40% input at −27 mV, near the −24 mV of the duty bench.
- **Window and regions at ff.** `duty_vddc` has no DC operating point alone at ff, so ff takes tt's window and taps, which follow the bias current times resistors of the same spread.

## Settling of the duty loop

`model/settle.py` runs the duty loop alone. `settle_from_standby` starts at standby exit and gives the time to the start of the first period after which every period's duty lies within ±1.5% of the preset's target, for at least 50 ns to the end of a 1000 ns run, and the time of the first window entry. `settle_from_window_edge` starts at vd = +window_v and −window_v with the amplifier settled on vd and the latch clear, and gives the slower of the two. The latch is clear there, so fl_en does not change that figure. A case that does not settle gives no figure.

Model figures from the typed-in records (`build/venv/bin/python -m model.settle tests/cases/model_tt.toml tests/cases/model_ss.toml tests/cases/model_ff.toml`, commit 46a4a3e, 16 CPU s), each cell standby exit with fast lock on / with fast lock off / from the window edge, in ns:

| Case | tt | ss | ff |
|---|---|---|---|
| 2.4 GHz, 40% input, 45% | 15.8 / 116.2 / 12.9 | 37.9 / 190.0 / 32.5 | 7.9 / 72.1 / 5.4 |
| 2.4 GHz, 40% input, 55% | 17.9 / 93.8 / 15.0 | 42.9 / 157.9 / 38.3, ends at −1.20% with win low | 9.2 / 56.2 / 5.4 |
| 2.4 GHz, 60% input, 45% | 17.1 / 282.9 / 15.0 | 19.2 / 451.2 / 33.8 | 8.8 / 194.6 / 5.4 |
| 2.4 GHz, 60% input, 55% | 17.1 / 162.9 / 12.9 | 39.6 / 261.2 / 27.1 | 9.2 / 104.6 / 5.0 |
| 3.2 GHz, 40% input, 45% | 15.0 / 116.2 / 13.1 | 37.5 / 190.0 / 32.8 | 6.2 / 71.9 / 5.3 |
| 3.2 GHz, 40% input, 55% | 17.2 / 94.1 / 15.0 | 44.1 / 157.8 / 38.4, ends at −1.20% with win low | 8.1 / 56.2 / 5.6 |
| 3.2 GHz, 60% input, 45% | 11.9 / 282.8 / 15.3 | 19.4 / 450.9 / 33.8 | 10.6 / 194.4 / 5.6 |
| 3.2 GHz, 60% input, 55% | 18.1 / 162.8 / 13.1 | 40.0 / 260.9 / 26.9 | 9.4 / 104.4 / 5.3 |

Every other case ends within 0.1% of its target (45.098% and 54.902%, the sinks' lock points) with win high. The ss case of 55% from 40% input counts as settled only because the wide end, 1.2% short, lies inside the ±1.5% band. Its lock point is outside the window, so "duty locked" would never rise there.

The slowest settling from the window edge is 15.3 ns at tt, 38.4 ns at ss and 5.6 ns at ff. In the standby-exit runs the time from the first window entry to settled reaches 14.4, 37.9 and 6.3 ns, so the duty-locked wait must cover about 39 ns at ss. Fast lock off lengthens every standby exit by 3.6 to 23.8 times, most at 60% input with the 45% preset, where the stage's narrow end leaves the least net pump current.

## Model bench

The bench `model` in the sign-off configuration is the loop script stopping after the model (`python3 benches/loop.py --model`). At each corner it measures the record in short block decks through the header and netlist that signoff gives it, builds the record, checks it with `from_dict`, writes it to `model_record.json` in the run folder, and then runs the model with the controller's RTL under Icarus and cocotb. It shares no result with another bench and keeps no cache.

| Deck | Leaves | Figures |
|---|---|---|
| Line, codes 0, 120 and 127 (`benches/model_line.py`) | one section and its copy, as in the line bench | the coarse part of section_delay_ps |
| Line, three codes around each lock point at 2.4, 2.8 and 3.2 GHz | the same | the fine part of section_delay_ps; one more deck only if a lock point is not bracketed by neighbouring codes |
| Detector, three decks of a rising and falling skew sweep | bbpd with ref and fb on section inputs | detector_offset_ps, the mean of the flips after a 0 and after a 1, to ±0.1 ps |
| Pumps and window, one transient after standby exit (`benches/model_duty.py`) | duty_bias, both pumps, duty_preset, duty_vddc | pump_current_a, preset_sinks, branch_multiples, window_v, region_edges_v |
| Amplifier, DC and AC about its balance | duty_amp with the control stage's input as its load | amp_gain, amp_pole1_hz, amp_pole2_hz (the second pole and the right-half-plane zero lumped as 1/p = 1/p2 + 1/z), the output range |
| Control stage stepped about the balance, 3.2 GHz, 50% input | duty_ctrl, duty_drv | kc_per_v (slope over ±0.1 V), centre_skew, range_low, range_high, stage_curve |

cap_f is read from the netlist (6.5 pF times cfac), and detector_latency_cycles is the design's pipeline of three input periods.

With three coarse codes and the fine codes at the lock points, a cycle-by-cycle copy of the controller's delay path around the plant gave the same lock time, dither codes and master error as the full 128-code table at every corner, frequency and input duty. Codes 0 and 127 alone lost the lower dither code at ff and 2.4 GHz.

The runs (`benches/model_runs.py`, `benches/model_cases.py`) take the unchanged controller RTL with the logic bench's `Bench` around the plant, at 2.4, 2.8 and 3.2 GHz with 40 and 60% input, and at 3.2 GHz also with the end preset on the far side (55% from 40% input, 45% from 60% input):

- cold lock from the reset release, fast lock on,
- relock from the first input edge after a 100 ns standby, with fast lock on and with fl_en cleared by a CTRL write before standby.

A time is the start of the first input period from which the slave error stays within ±6 ps and the duty error within ±1.5% for at least 100 ns, which is longer than eight fine updates at 2.4 GHz and about ten of the duty loop's slowest time constants. No time comes from a flag. cold_lock_ns, relock_ns and relock_slow_ns are the worst over the cases. A case that never settles gives no time, its figure is left out so that its row fails, and the other figures stand.

The records measured at each corner (schematic, `signoff sim signoff/strobe.toml model` at commit c18b91f). window_v and region_edges_v are the upper taps, because standby exit enters the window from above; the lower window edge lies further out (duty loop notes, Fast lock).

| Field | tt | ss | ff |
|---|---|---|---|
| section_delay_ps | codes 0, 44 to 46, 55 to 57, 70 to 72, 120, 127; 31.369 to 161.126 | codes 0, 26 to 28, 34 to 36, 45 to 47, 120, 127; 40.954 to 215.262 | codes 0, 65 to 67, 79 to 81, 97 to 99, 120, 127; 25.525 to 126.402 |
| detector_offset_ps | +0.050 | −0.100 | +0.128 |
| pump_current_a | 36.67e-6 | 28.30e-6 | 49.72e-6 |
| cap_f | 6.5e-12 | 7.8e-12 | 5.2e-12 |
| amp_gain | 8.784 | 5.997 | 11.975 |
| amp_pole1_hz, amp_pole2_hz | 147.1e6, 2.133e9 | 103.7e6, 1.143e9 | 229.6e6, 3.955e9 |
| kc_per_v | 1.204 | 1.272 | 1.161 |
| centre_skew | +0.0653 | −0.0186 | +0.0980 |
| range_low, range_high | −0.333, +0.171 | −0.237, +0.150 | −0.364, +0.157 |
| window_v | 0.0296 | 0.0282 | 0.0312 |
| region_edges_v | 0.0494, 0.0691, 0.0889 | 0.0469, 0.0655, 0.0842 | 0.0519, 0.0727, 0.0935 |
| branch_multiples | 3.15, 6.79, 10.25, 14.28 | 5.07, 8.06, 10.52, 12.40 | 2.60, 6.31, 10.03, 15.50 |
| preset_sinks | 0.3568, 0.1903, 0, 0.1898, 0.3560 | 0.3560, 0.1898, 0, 0.1832, 0.3453 | 0.3566, 0.1902, 0, 0.1903, 0.3568 |
| stage_curve, shift at drive −0.1, −0.05, +0.05, +0.1 V | −0.129, −0.063, +0.061, +0.110 | −0.126, −0.067, +0.075, +0.121 | −0.125, −0.061, +0.058, +0.106 |

With the earlier amplifier and ladder (commit dce40be) amp_gain was 6.99, 4.76 and 9.57 and window_v, the centred half width, 22.1, 21.3 and 23.3 mV. Against the typed-in records the second pole is 2.2 to 2.7 times higher (the right-half-plane zero of the 22 fF amplifier lies at 1.1 to 4.4 GHz, where the estimate had taken the older 45 fF amplifier's phase), the centre skew is the duty at the balance rather than the mid-point of the range ends, and the branches beyond the window carry 12 to 16 Ip in the outer region rather than 22, with pump N's sink branch 11 to 49% above pump P's source branch. The duty loop notes' branch multiples come from the unit sizes, and the cause of the difference was not looked into.

Model figures on the records measured at each corner, the same runs at commit c18b91f, beside other runs:

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| cold_lock_ns | 162.6 | 110.9 | 165.9 | 600 ns |
| relock_ns, fast lock on | 21.8 | none; 33.9 to 41.9 over the seven cases that settle | 12.8 | 64 ns, 32 ns stretch |
| relock_slow_ns, fast lock off | 284.4 | none; 149.7 to 471.9 over those cases | 178.1 | |
| CPU, decks and runs | 164 s | 160 s | 169 s | 600 s on the slower machine |

With the earlier amplifier and ladder (commit dce40be, and the clean-clone sign-off run of commit ba5bd08 to the printed digits) relock_ns was 23.1 ns at tt and 13.4 ns at ff, and 26.6 to 39.6 ns over the seven ss cases that settle.

Every cold lock is longest at 2.4 GHz, where the search runs furthest. At ss the 55% preset from 40% input never comes within 1.5%, because the stage's wide end stops the strobe at 52.9% (centre skew −3.5%, wide end +16.4% of the period), the duty loop's miss at ss that the duty bench shows too. The slowest relock with fast lock off is the 45% preset from 60% input at every corner.

The planted fault `tests/cases/fast_lock_polarity.patch` inverts the controller's fast-lock enable. In the clean-clone sign-off run of commit ba5bd08 it moved relock_ns to 302.8 ns at tt and 188.1 ns at ff, past the 64 ns row, and cold lock to 191.4 and 165.9 ns. signoff does not count the fault, because relock_time fails without it at ss, where the 55% preset from 40% input never settles with or without it, so the fault stands in the pending list until the duty loop meets that case. On the typed-in records it gave 283.1, 451.3 and 194.7 ns.

## Agreement with the transistor settling run

The loop bench measures the same record beside its line table and calibration, niced behind them, with two differences. The delay table holds every code the loop bench measures (its own table for the fitted line and one deck of the model's other codes), and the detector offset carries the master path's offset from the transistor calibration decks: fb − ref there minus 4·d(code) − T, the share of the receiver, section inputs and tap buffers beyond four table sections (+2.87 ps at tt, +4.40 ps at ss and +2.26 ps at ff in the saved runs). After the settling run, `benches/agreement.py` starts the model with the controller RTL (`benches/ctrl_track_start.sv`, the settling run's forced fine tracking without the line) from the run's own start: the same start code and reset release, the same input, the first edge aligned on the run's slave launch edges, and the duty loop set at the peak of the run's duty step with its first duty equal to the run's, and with vc − vr as far from the model's lock point as the run's is from its own.

Agreement is 100·∫|e_model − e_transistor| dt / ∫|e_transistor| dt. The phase is judged from the start to the first reversal of the code. The dither after it is compared on its own (codes held, update period) and printed. The duty is judged from the peak of the run's duty step to the cycle from which it stays within a tenth of the step of its settled value, because only the run's static offset remains after that.

The clean-clone sign-off run of commit ba5bd08 (model on records measured at the corner, against the schematic's settling run; the first-attempt row is a replay of the loop bench's glue on the settling runs of the clean-clone sign-off run of commit 55f4976, whose loop figures the later run repeated to the printed digits):

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| model_phase_agreement | 0.42% | 1.31% | 2.00% | 20% |
| model_duty_agreement, stage curve | 4.32% | 14.30% | 4.14% | 20% |
| CPU of the comparison | 3.0 s | 3.1 s | 2.5 s | |
| model_duty_agreement, linear Kc (first attempt) | 5.86% | 21.20% | 6.69% | |
| Dither codes, run and model | 44-45, 44-45 | 25-26, 25-26 | 65-66, 65-66 | |
| Update period, run and model | 8.75 ns, 8.75 ns | 8.75 ns, 8.75 ns | 8.75 ns, 8.75 ns | |

With the widened amplifier and the resistor ladder (commit 6aafd9c, `signoff sim signoff/strobe.toml loop` at each corner, beside other runs) the agreement was 0.42 and 5.69% at tt, 1.31 and 14.77% at ss and 2.00 and 5.54% at ff, with the same dither codes and update period. The clean-clone sign-off run of commit 01c943e, with the upper edge at +30 mV and the model's window from the upper taps, gave the same figures to the printed digits.

The first attempt used the stage's fitted Kc of 1.29 /V at ss, while the run's step from 55.5% down to 50% lies where the stage's slope is 1.57 /V. The model's duty then left the run's, falling faster in the first nanoseconds and slower after them, and the figure was 21.2% against 20%. With the measured curve it is 14.3%, of which most is the run's static offset (it settles at 49.77%, the model at 50.00%), which the model leaves out with the driver's and receiver's duty distortion.

![Model against the settling runs](model_agreement.png)

![Cold lock and relock from the model](model_lock.png)

## Not in the model

- the receiver's duty distortion (−0.2 to −0.5% of the period in the clocking notes) and its gating beyond holding every state,
- the window's lower edge, which lies further from vr than the upper one (−47 against +30 mV at tt), so the model's window is the upper edge on both sides,
- the amplifier's falling gain away from balance, and the stage curve's change with input duty and frequency (the curve is measured at 3.2 GHz with 50% input; Kc spans 0.71 to 1.76 /V at ss over 40 to 60% input),
- the master path's offset in the model bench's record (the loop bench adds it from its calibration decks),
- the stage's ready time after standby exit (up to 5 ns of strobe held low),
- mismatch and noise.

## Tests

`tests/test_model.py` (about 5 s) checks the model against answers known by hand:

- a duty step of the linear loop against the closed form of the integrator and two poles within 3% of the step, and that moving the second pole by half or dropping it moves the response by more than 8%,
- each phase's integration against scipy's expm, also with equal poles, and the loop's sign,
- a bang-bang loop closed by a small controller (drop three, vote four, one step) on a linear table, which dithers between codes 50 and 51 every 28 periods with ±2.5 ps of master error, and a swapped decision sign that does not,
- the sampled level just short, just long and half a period short at 40% input, with offsets of both signs, and the pipeline at latencies 3 and 5,
- standby (duty 0, win low, codes and dec held, vd = vdd at exit, branches on at exit only with fl_en high) and a standby exit at least three times slower with fast lock off,
- every preset within 0.1% of its target from 40% and 60% input, and equal to the sinks' lock point,
- a missing field, an extra field, a NaN, a wrong type, a bad range, a table without code 127 and a garbled or missing file, each a `ParamError` naming what is wrong.
