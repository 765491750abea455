# Closed loop

## Runs

The closed loop is judged by the `loop` bench (`benches/loop.py`) at 3.2 GHz, with the input clock from 50 Ω with 20 ps edges at 50% duty and the strobe into 20 fF. A whole settling run with every block as transistors costs far more than 30 CPU minutes a corner, so the bench uses the two runs that the specification allows in its place. Every figure it prints belongs to one of them.

- **Settling run.** The receiver, detector, divider, duty loop and kit buffers are transistors, and the controller runs in Icarus through d_cosim. The master and slave line is a delay per code (`model/line_fit.sv`) fitted at the same corner to the line bench's decks (every coarse code and the fine codes around the start and lock points, interpolated between them) and set against the transistor line by short decks (Fitted line against the transistor line). The controller starts from the code whose slave delay lies nearest a quarter period less 10 ps, and the duty loop starts about 5% wide of its lock point (Start of every run). The run ends 35.625 ns after the lock flag rises if the flag stays up (four updates of 8.75 ns and two input periods), with 250 ns as the cap, and the 32 judged input cycles are the last of that four-update hold, from 25 to 35 ns after the rise. The two periods let the last judged strobe cycle end, since a duty cycle ends at the next rising edge, with one period to spare for a rise seen a step late. A flag that falls inside the hold rearms the wait for the next rise. It prints `locked`, the lock time (the rise that starts the judged hold), the worst slave and duty errors over the 32 judged cycles, the codes held there, and the controller's retiming margin and decision latency (controller notes).
- **Ten reference cycles on transistors.** Everything is transistors, with the controller in d_cosim. Two runs start together with the settling run, one at each of the two adjacent codes that the transistor detector judges short and long in the calibration decks. The bench wrapper `benches/ctrl_start.sv` holds ld high over the first three input periods, so that every section's latches take the start code, and holds the controller in lock until just after ld falls, one sample short of a vote. The ten cycles are counted from the input cycle that holds the first logic-clock edge after that release, so the sample taken at the second logic edge decides alone whether the third edge steps the code (up from the lower code, down from the upper). Each run prints `ten_cycle_logic_edges`, the decision sampled, the code step and `slave_error_ps`, and `ten_cycle_right_sign` is 1 only when the lower run stepped up by one and the upper run down by one.

The ten-cycle figures are printed only when the settling run locked and held exactly the two codes the runs started from. Otherwise the bench says why, and the rows of the ten cycles fail as not measured while the settling run's figures stand. A section that does not hold the start code when the ten cycles begin, a failed operating point or any other simulation failure makes the bench exit non-zero.

Before the settling run the bench runs up to four ngspice processes (`LOOP_START_JOBS`, default 4). The two transistor calibration decks, the longest decks before the settling run, start at the bench's start on the calibration codes of the sign-off runs so far (44 and 45 at tt, 25 and 26 at ss, 64 and 65 at ff), beside the line table's two coarse decks and then its two fine decks. The finished table picks the calibration codes exactly as before, a picked code with no deck yet gets one then, and only the decks at the picked codes are used, so a stale guess costs CPU and changes no figure. Then the two fitted calibration decks run, and the settling run beside the two ten-cycle runs, which follow one another (`LOOP_JOBS`, default 2). The bench prints `settle_start_s`, the wall time from its start to the settling run's start. The settling run writes `lock_trace.csv`, from which `tools/plot_lock.py` draws the lock transient. The plot below was last redrawn in commit ec38185 from the clean-clone sign-off run of the first redesign, and the dashed line marks lock.

![Lock transient at tt](lock_transient.png)

## Fitted line against the transistor line

Without a correction the fitted loop locked one to two codes long of the transistor loop at every corner. 3 ns decks at tt built by the bench's own functions, one with the transistor line and one with the fitted line, both at code 45 with the controller held and the same receiver, detector, duty loop and loads, gave these rising-edge intervals (mean over five cycles, ps):

| Interval | Transistor line | Fitted line | Difference |
|---|---|---|---|
| Master output after ck_m, less a period | 1.645 | −1.025 | 2.670 |
| fb after the master output (tap buffer) | 11.448 | 8.521 | 2.927 |
| ref after ck_r (section input's tap buffer) | 10.593 | 10.742 | −0.149 |
| fb against ref, as the detector sees it | +2.468 | −3.246 | 5.714 |
| sout after ck_s (slave) | 78.017 | 77.421 | 0.596 |
| stap after sout (tap buffer) | 11.709 | 8.933 | 2.776 |

The fitted fb came 5.7 ps early, about two master code steps. The tap buffers behind the fitted outputs are driven by 1 ps bridge ramps and run 2.8 to 2.9 ps faster than behind a real section output, and four chained master sections are 2.1 ps longer than four table entries taken from the line bench's slave. The bench therefore sets the fitted line against the transistor line at the corner, before the settling run:

1. Two transistor decks, at the table's code just below a quarter period and the code under it, run side by side for 2.97 ns with the controller held. Each gives fb against ref, sout after ck_s and the detector's verdict.
2. The receiver's crossings in those decks set a source that drives only its own resistor and puts breakpoints 0.1 and 0.3 ps after every crossing of ck_m and ck_s. Every fitted input edge is then seen 0.1 ps late in every fitted deck, and the fitted edges move by less than 0.005 ps from cycle to cycle (1.4 ps without the breakpoints). The breakpoints add 10% time points.
3. Two fitted decks at the same codes give the same intervals. The mean differences set the master's bridge latency (on fb against ref) and the slave's (on sout after ck_s), each taken off its path once.
4. The ten-cycle codes are the two calibration codes when the detector judged the lower one short and the upper one long. Otherwise the pair comes from the phase error at the code nearer the balance and the table's slope.

A correction larger than 20 ps, or codes whose verdicts are reversed, stops the bench. The fitted stap stays about 2.8 ps early against the transistor stap, because the slave is set on sout. That moves no duty figure, but the strobe's phase in the settling run is early by as much. Slower bridge ramps would bring it closer, but cost about 60% more CPU in 3 ns cuts, so they were not used.

### Lost pulses

d_cosim lets its co-simulator run to the end of an analog step, and when an output event falls more than its output delay before that end it cuts the step at the event and drops every input edge queued behind it. At lock the fitted master's output edges come a few ps before the next input edge, so sout and mfit lost every other pulse near code loads (9 ns at ss). The settling run gives d_cosim an output delay of 40 ps and takes it off both fitted paths, so every output event falls about 30 ps or more from an input edge. `tests/test_line_fit.py` checks both the Icarus model's event spacing and a co-simulation deck that keeps every pulse at five master delays.

## Start of every run

Every deck ramps the supply from 0 V to its corner value over the first 50 ps. The operating point is solved with every supply and input at 0 V, which Newton finds at once, and no latch state is set by `.ic`.

- The transistor line's code latches take the start code from ld, which the wrapper holds high over the first three input periods, because a section takes the code only after a rising edge at its own output while ld is high.
- The divider and the detector come up in whatever state the ramp leaves and are then clocked. The ramp's own spurious edges (the divider's output rose at 36 ps at tt) fall while the wrapper holds the controller's start state.
- The settling run's controller is held in reset until 2 ns.
- The duty loop's integrating nodes and the control stage's reference node keep their `.ic` through the operating point and are let go at time zero.

We chose the ramp because the full-supply starts failed. At ff and −40 °C the settling deck with the first-cut duty loop found no operating point (NaN on every node), and in the all-transistor decks at tt the second operating point solved after the co-simulation's time-zero events failed. Of ten other starts tried on the ten-cycle decks (latch `.ic`, nodesets, transient operating point only, other solvers), none found an operating point of the whole deck at both tt and ff, −40 °C. With the ramp the operating point is found by dynamic gmin stepping at tt, ss and ff.

### Duty loop start

The duty loop's start is `.ic` on vc, vr, vctl and the lean control stage's reference node nb (`DUTY_NODES`, one set a corner in `DUTY_START`). nb charges from its switched capacitor with a time constant of about 5 ns and starts at its settled value, 0.2685, 0.2626 and 0.2574 V at tt, ss and ff. vctl starts where the stage alone gave 55% at 3.2 GHz with 50% input (0.322, 0.269 and 0.354 V), and vc − vr where the amplifier holds that vctl. Those points come from short sweeps of the stage and driver at commit c13eee7 (schematic, scratch decks). The start duty is the mean strobe duty over the third to sixth input cycles (`START_CYCLES`).

The ten-cycle runs and the calibration decks start the duty loop from the same `.ic`, so that the three runs can start together. The duty loop sees the slave only through the tap buffer of the slave's next-section copy, and the supply is ideal, so its state moves none of the ten-cycle figures.

## Section loads and their cost

The receiver's outputs carry section inputs. In the clean-clone sign-off run of commit 1ae8d80 each of the five section copies then in the deck held 228 devices, and the settling run at tt and ss took over 58 CPU minutes against about 18 before the loads. Three cuts followed, none of which moves an edge:

- The fitted outputs are driven by bridges as ideal edges, so their copies shrink to the tap buffer (`line_buf`).
- The receiver's three loads are `section_input` (`spice/section.spice`), a section's tap buffer and selected tap whole and the other fifteen taps as their entry gates alone, 108 devices.
- Gates in the same select state share every input, so `section_input` holds them as one `line_entry9` and two `line_entry3` leaves at the summed fins, each with the wire load of the gates it stands for, 36 devices against 108. `tests/test_section_input.py` checks the fins, wire loads and selects from the built netlists.

Checked at tt, the merged gates moved the receiver and tap outputs by at most 0.001 ps in a two-receiver deck, and no edge of a 10 ns cut of the settling deck by more than 0.0005 ps (0.0043 ps at ss, 0.0006 ps at ff). The whole line bench at tt (commit ec7eea1) gave every figure of the clean-clone run to the printed digits except insertion_ps at −40 °C, 28.757 against 28.756 ps.

## CPU time

10 ns cuts of the settling deck with the first-cut duty loop (fitted line, ngspice's `rusage all`, pairs run side by side) showed where the time goes:

| Part | Finding |
|---|---|
| Device evaluation | about 90% of the transient time, with matrix factor and solve at 5% and truncation error at 2% |
| Duty loop (171 devices) | 55% of the run |
| Kit buffers on the code bus and ld | 5% |
| Largest step | 6008 time points in 10 ns at 2 ps, 10756 at 1 ps |
| Newton iterations | 3.4 to 3.6 a time point at every corner, nearly every point at the largest step |

The settling run's CPU therefore follows its device count. Besides the section loads, these cuts are in place:

- The fifteen kit buffers on the code bus and ld drive nothing in the settling run, so only the five that drive the duty loop stay.
- The run ends 35.625 ns after the lock flag rises (Runs), about 11 ns earlier than the 46.56 ns before the judged cycles were moved inside the hold.
- The controller retimes dec in one flop in place of the two-flop synchroniser, so DROP falls from 5 to 3 and lock at tt came at 181 ns instead of 230 ns with the first cut (controller notes).
- Only the measured vectors are saved. KLU gave 41.9 against 42.8 CPU s in a 10 ns cut at tt and was not taken.

In 10 ns cut pairs at tt, ss and ff the merged gates and the buffers left out took 36% to 53% off the CPU with the same time points and no edge moved by more than 0.0043 ps. The lean control stage took 149 FinFETs out of the duty loop but did not shorten the settling run, because its edges add time points (1.5 ps a point on average in a 25 ns cut at tt, 16343 points and 59649 Newton iterations in 418 CPU s, against nearly every point at the 2 ps step before).

### Parallelism in CI

`.ci/run` runs `signoff run` with 8 cores, so at most 8 bench runs run at once.

| Bench | ngspice processes of one run | Setting |
|---|---|---|
| loop | 4 before the settling run (line table beside the two transistor calibration decks), then the settling run beside the two ten-cycle runs one after the other | `LOOP_START_JOBS`, default 4, and `LOOP_JOBS`, default 2 |
| line_mismatch | 1 (cascade, then the seeds) | `WORKERS` in `benches/line_mismatch.py` |
| line | 2 (the coarse codes only) | `WORKERS` in `benches/line.py` |
| duty | 3 (four runs, then 12 seeds) | `DUTY_JOBS` |

Every ngspice run of the line, line_mismatch and duty benches starts at a niceness of 10, which leaves the cores to the loop bench, whose settling runs set the length of the sign-off run.

### Largest step of the settling run

A 25 ns cut of the tt settling deck (lean stage, commit c13eee7) was run at larger steps side by side, and its edges compared with the 2 ps run cycle by cycle:

| Method and largest step | Result | Time points | CPU | Slave delay against 2 ps | Strobe rise against 2 ps |
|---|---|---|---|---|---|
| trap, 2 ps | ran through | 16343 | 418 s | | |
| trap, 4 ps | timestep too small at 0.35 ns | | 15 s | | |
| trap, 3 ps | ran through | 12403 | 341 s | −0.005 ps mean, 0.024 ps at most | 0.37 ps at most |
| gear, 4 ps | ran through | 11892 | 333 s | +0.12 ps mean, 0.16 ps at most | 1.87 ps at most |

A tenth of a code step at tt is about 0.14 ps, so gear at 4 ps is ruled out. The whole bench with trap at 3 ps (commit 4c608e6) then stopped at ff in the calibration's fitted deck at code 64, with "timestep too small" at 0.514 ns, also with other tolerances, `set xtrtol=7` and itl4 of 30 and 100. At 2 ps it ran through. The settling run therefore keeps trap at 2 ps and the default tolerances (`LOOP_SETTLE_STEP_PS` sets the step for scratch runs).

### Step collapse traced to the model

The collapse reproduces in a deck of the receiver and the divider alone at ff (trap, 4 ps largest step), which stops at 0.3353 ns after 14 rejected time points whatever the tolerances, gmin, rshunt, solver or print step. Under gdb with floating-point invalid-operation traps enabled, the first invalid operation comes inside the BSIM-CMG model's evaluation (`eval_0` of the kit's `bsimcmg.osdi`) at the collapse, and none at a 2 ps step. The first Newton attempt of that time point reaches a bias at which the model computes a NaN, and ngspice starts every smaller retry from that iterate, so no rejected point recovers. Whether a deck collapses at a given step depends on where its time points fall. A local OpenVAF build of the kit's Verilog-A ran no faster than the kit's binary (9.49 against 8.52 CPU s for a 3 ns duty deck).

Trapezoidal integration with slight damping (`.options xmu`, 0.5 is plain trap) let some decks through. 25 ns cuts of the tt settling deck of the clean-clone run of commit 3355ab0 (run side by side, CPU on a loaded machine) gave these mean edge moves against trap at 2 ps:

| xmu, largest step | Result | Time points | CPU | sout rise | ck_s rise | strobe rise | Duty, last 16 cycles |
|---|---|---|---|---|---|---|---|
| 0.5, 2 ps (reference) | ran through | 16350 | 392 s | | | | 49.900% |
| 0.4, 2 ps | ran through | 16350 | 390 s | 0.000 ps | −0.203 ps | −0.806 ps | −0.010% |
| 0.4, 3 ps | ran through | 12391 | 325 s | 0.000 ps | −0.295 ps | −0.860 ps | +0.007% |
| 0.4, 4 ps | ran through | 10692 | 289 s | +0.029 ps | −0.380 ps | −0.843 ps | −0.017% |
| 0.49, 2 ps | ran through | 16350 | 388 s | 0.000 ps | −0.020 ps | −0.078 ps | −0.003% |
| 0.49, 4 ps | ran through | 10642 | 298 s | +0.027 ps | −0.028 ps | +0.627 ps | +0.072% |
| 0.495, 4 ps | timestep too small at 16.91 ns | | 227 s | | | | |
| 0.49, 6 ps | timestep too small at 0.20 ns | | 15 s | | | | |

xmu = 0.49 at 4 ps moves the slave error by +0.055 ps, inside a tenth of a code step, and xmu = 0.4 by +0.4 ps, which rules it out. The whole settling decks at 4 ps and xmu = 0.49 then collapsed at 43.16 ns at tt and at 0.197 ns at ff, and the ff calibration's fitted decks collapsed at 3 ps with xmu = 0.49. The duty bench's run 2g4_40 at ff collapsed at 89.36 ns with and without xmu = 0.49. Damping moves the fault but does not remove it, so the bench keeps trap at 2 ps.

## Failures met

- **Kit buffer netlist.** The kit's extracted `BUFx2_ASAP7_75t_R` has resistors of about 0.03 Ω, with which the operating point failed and the transient stalled at femtosecond steps. The buffer comes from the kit's CDL (`tools/kitcell.py`) with the estimated wire load added.
- **Bridge ramps.** A 10 ps ramp on the controller's dac_bridge outputs stopped the run with "timestep too small". The ramps are 1 ps, and the kit buffer shapes the edge.
- **One Icarus image a process.** A second d_cosim instance failed with "This VVP simulation has already run and can not be reused". The controller and the fitted line are built into one image (`model/loop_fit_top.sv`).
- **Operating point of the settling run.** The bistable nodes of the detector and divider left no operating point. `.options rshunt=1e9` gives one at every corner, at most 0.7 nA a node.
- **Receiver load.** With only bridges on ck_m and ck_s the receiver's outputs ran 10.6 ps ahead of ck_r and the slave locked 5 ps long. The settling run puts a section's input load on ck_m and ck_s.
- **Bridge latency counted per section.** The fitted line first took the latency off every table entry, four times on the master. It is taken off each path once.
- **Time reversal in the co-simulation.** ngspice rejects a step after a digital event now and then, and the Icarus shim reports a reversal of tens of femtoseconds. The bench tolerates 1 ps or less.
- **Step of the settling run.** At a 2 ps step the fitted input bridges placed each edge up to one step late. The breakpoints of the calibration now place every fitted input edge alike, and the ten cycles run at 1 ps.
- **The preloaded vote made the step.** With the synchroniser and vote preloaded, the code moved at the first logic edge whatever the transistor detector said. The synchroniser is one retiming flop, and the wrapper leaves the vote one sample short.
- **ld before the first input edge.** A 120 ps ld left every section at code 0. ld spans the first three input periods, and the bench checks every section's latches before the ten cycles.
- **Fitted loop long of the transistor loop.** The fitted loop held 46 and 47 at tt where the transistor detector balanced between 44 and 45 (commit b78aaa3). The calibration fixed it (Fitted line against the transistor line).
- **Lost pulses of the fitted line.** Fixed by the 40 ps output delay (Lost pulses).
- **Duty start after the ramp.** The first cut's `.ic` values made no strobe pulse at ss after the sixth cycle with the ramp. The start is set per corner.
- **Step collapse.** A 4 ps step collapses the settling deck and a 3 ps step the ff calibration (Step collapse traced to the model). The settling run stays at 2 ps.

## CI time against the budget

The clean-clone `.ci/run` of commit ba5bd08 added the model bench at every corner, the model's decks and the agreement inside the loop bench, and the fast-lock polarity fault. It ran 4670 s, or 77.8 minutes: `make test` 650 passed, the spec check 4305 s and the three planted faults 310 s (the model bench at three corners on an idle machine). It ended SIGNOFF FAIL only on the fault, which signoff cannot count while relock_time fails at ss without it, and which the pending list now carries. Its ten-cycle run at the lower code at tt took 599 CPU s, so the rule scales the run to about 90 minutes on the slower machine, over the 85 minutes allowed with every bench. The loop figures were those of the earlier runs to the printed digits.

| Run | tt | ss | ff | Budget a corner |
|---|---|---|---|---|
| Loop, settling run starts after (wall) | 595 s | 579 s | 659 s | |
| Loop, calibration transistor decks | 290, 286 s | 268, 249 s | 311, 321 s | 750 |
| Loop, settling run | 2958 s | 2502 s | 3294 s | 2800 |
| Loop, ten-cycle runs | 599, 614 s | 515, 574 s | 634, 668 s | 1250 |
| Loop, agreement (model with the RTL) | 3.0 s | 3.1 s | 2.5 s | |
| Model bench, decks and runs | 300 s | 292 s | 314 s | 600 |

The model bench started with every other run and ran niced, so its decks took 40 to 50 minutes of wall time. In the first run of this set (commit 442071b) signoff stopped it at the default 30 minutes, that run was ended there, and the bench now has 120.

The clean-clone `.ci/run` of commit a907c72 (empty HOME, CI=true, 8 cores, shared/ beside it, nothing else running) exited 0 in 4385 s, or 73.1 minutes, with SIGNOFF OPEN: `make test` 490 passed, the spec check 4156 s, the two planted faults 159 s. Its ten-cycle run at the lower code at tt took 657 CPU s against about 690 s on the slower machine, so the run scales to about 77 minutes there, inside the 85 minutes allowed with every bench and over the 75 minutes for today's benches. The logic bench `rtl` joined the check in that run and took 136 CPU s against its 200. The earlier run of commit 9a32ea4 took 4609 s (76.8 minutes, about 84 scaled). The specification's 30-minute aim is not reached, because three corners of transistor settling runs at the 2 ps step take about 45 to 55 minutes of one core each.

The cuts behind it: the line bench reads the coarse codes only, line_mismatch loads its master decks early, the duty bench's sign-off set has two presets and short seeds in place of four presets in every run, the settling run ends about 11 ns earlier, the transistor calibration decks start beside the line table, and `signoff run -j 15` starts every bench run at once. The last matters because signoff takes the runs in the order of the specification's rows, which puts the duty bench last. In a run of commit 2b8bfbb with 8 slots, stopped after 50 minutes, the duty bench at tt and ss started 37 minutes in and its ff corner was still waiting, so it would have trailed the settling runs by about 30 minutes.

CPU of each run in the a907c72 run (the bench's own figure), with the 9a32ea4 run's in parentheses:

| Run | tt | ss | ff | Budget a corner |
|---|---|---|---|---|
| Loop, settling run starts after (wall) | 595 s (699) | 531 s (640) | 584 s (758) | |
| Loop, calibration transistor decks | 308, 349 s (391, 397) | 289, 280 s (337, 358) | 343, 328 s (447, 418) | 750 |
| Loop, calibration fitted decks | 38, 39 s (53, 51) | 52, 42 s (49, 51) | 50, 41 s (62, 52) | |
| Loop, settling run | 2903 s (2944) | 2453 s (2564) | 3258 s (3322) | 2800 |
| Loop, ten-cycle runs | 657, 602 s (633, 601) | 601, 529 s (564, 544) | 672, 681 s (708, 620) | 1250 |
| Duty, sign-off set with 8 seeds (715 ns) | 3047 s (3196) | 2949 s (3110) | 3722 s (3869) | 2200 |
| line_mismatch | 1151 s (1197) | 1135 s (1172) | 1184 s (1225) | 900 |
| Logic bench `rtl`, once | 136 s | | | 200 |

The loop's line table is not timed by the bench. The settling runs, the duty bench and line_mismatch are over their budgets, and the pending list carries each. The settling run at ff set the length.

The duty bench's sign-off set has 12 seeds since commit 02e7c09, four more than in the runs above (939 ns a corner against 715). `signoff sim` of that set at commit c18b91f, beside other runs on another machine, took 2288, 2193 and 2851 CPU s at tt, ss and ff. The clean-clone `.ci/run` of commit 01c943e on that machine took about 49 minutes with a ten-cycle run of 347 CPU s at the lower code at tt, about 98 minutes scaled to the slowest machine, and its settling runs gave the earlier loop figures to the printed digits.

## Results

Every figure below is schematic (transistors with wire loads), with the line fitted in the settling run and all transistors in the calibration's transistor decks and the ten cycles.

### The whole controller at tt

The controller with the coarse search, the duty-locked wait, the monitor and the register port (commit 75c4fcb) starts the settling run in tracking through its image's forced start state and the ten-cycle runs through the lock wrapper (controller notes, Bench start state). `signoff sim signoff/strobe.toml loop --corner tt` with it gave the earlier figures to the printed digits: locked 1, lock flag up at 163.69 ns, held slave error −0.90 ps and duty error −0.08% on codes 44 and 45, both ten-cycle runs with 3 logic edges and the right sign, decision latency 1.77 cycles. The settling run took 1998 CPU s and started after 298 s, on a lightly loaded machine (load average 2 to 3), so its CPU is not comparable with the sign-off runs below. The clean-clone sign-off run of commit a907c72 then gave the same figures as the run of commit 3355ab0 below at every corner (lock at 163.69, 137.45 and 189.93 ns, held slave error −0.90, −2.57 and −0.80 ps, the same codes, both ten-cycle runs of the right sign). That run waited 24 logic cycles of win for duty locked, and the committed controller waits 32; the duty was inside the window long before the delay loop qualified there.

### Clean-clone sign-off run of commit 3355ab0

`.ci/run` on a clean clone of commit 3355ab0 (empty HOME, CI=true, 8 cores, nothing else running) ran the loop bench at every corner with the fixed duty loop, beside the duty bench.

| Figure | tt | ss | ff |
|---|---|---|---|
| locked, lock flag up | 1, 163.69 ns | 1, 137.45 ns | 1, 189.93 ns |
| Start duty error (cycles 3 to 6) | +2.50% | −5.96% | +4.55% |
| Worst held slave and duty error | −0.90 ps, −0.07% | −2.57 ps, −0.24% | −0.80 ps, +0.18% |
| Codes held, ten cycles | 44 and 45, right sign | 25 and 26, right sign | 65 and 66, right sign |
| Ten cycles: logic edges | 3 and 3 | 3 and 3 | 3 and 3 |
| Ten cycles: code step | +1 and −1 | +1 and −1 | +1 and −1 |
| Ten cycles: worst slave error | −0.94 and −0.17 ps | −2.61 and −0.69 ps | −0.83 and +0.39 ps |
| Decision latency, DROP spare | 1.77 cycles, 1 | 1.78 cycles, 1 | 1.76 cycles, 1 |
| Retiming setup and hold margin | 289, 19.1 ps | 280, 26.2 ps | 295, 14.8 ps |
| Calibration CPU, transistor decks | 381, 374 s | 341, 330 s | 411, 411 s |
| Settling run CPU | 3543 s | 3014 s | 4054 s |
| Ten-cycle runs CPU | 686, 711 s | 620, 618 s | 731, 767 s |
| line_mismatch CPU | 1768 s | 1546 s | 2165 s |

Every row of the closed loop is met at every corner (lock_typical, lock_every_corner, slave_delay_closed_loop, loop_ten_cycle_count and loop_ten_cycle_sign), with the phase figures of the earlier clean-clone runs to the printed digits. The calibration codes and verdicts (tt 44 short and 45 long, ss 25 short and 26 long, ff 64 and 65 both short, so 65 and 66 from the table's slope) are as in the clean-clone runs of commits 27d2131 and d1479db, and the run of commit 27d2131 set the bridge latencies at −3.42 and 1.62 ps (tt), −6.14 and 1.52 ps (ss) and −2.09 and 1.70 ps (ff) for master and slave. At ss a slave code step is 1.92 ps, and the held slave error there is set by the code step. The spec check took 5675 s, the planted line fault 493 s, and the whole `.ci/run` 6230 s. It ended SIGNOFF OPEN, exit 0.

The hold margin is the time from a logic-clock edge to the earliest dec edge that the detector can give one or more whole input periods later. A flop on the logic clock that is clocked more than about 15 ps later than the controller's clock pin, or has a larger hold time, would take dec while it changes. The synthesised flop and its clock tree have not been checked against it.

### Later runs of the present loop

The first 25 ns of the settling decks of the clean-clone run of commit d1479db, rerun with the fixed duty leaves of commit b0e45c0 (one deck a corner, side by side), moved the duty by at most 0.6% in one early cycle average at ss and 0.1% elsewhere, and the branch latch and window flag stayed as before. Duty over the last 8 of those cycles was 49.87% (tt), 51.88% (ss) and 49.92% (ff), in 424, 417 and 465 CPU s.

The loop bench at ss on the tree of attempt 1 of the duty loop (C = 6.5 pF·cfac, Cf = 22 fF·cfac, commit 7cf5bdf, `signoff sim signoff/strobe.toml loop --corner ss`) locked at 137.45 ns with the phase figures above to the printed digits (held slave error −2.57 ps, codes 25 and 26, both ten-cycle runs stepping the right way) and a held duty error of −0.23%, in a settling run of 2386 CPU s. No loop bench run with attempt 1 at tt or ff is recorded.

### New end and start of the loop bench at tt and ff

The bench of commit 342d175 (judged cycles inside the four-update hold, transistor calibration decks beside the line table) ran whole at tt and ff with `signoff sim signoff/strobe.toml loop --corner C`, schematic, line fitted in the settling run, on a machine at a load average of 5 to 17. Both exited 1 only because the model agreement rows have no value yet. The ff run used `LOOP_START_JOBS=2`.

| Figure | tt, 3355ab0 | tt, 342d175 | ff, 3355ab0 | ff, 342d175 |
|---|---|---|---|---|
| locked, lock flag rise | 1, 163.7 ns | 1, 163.685 ns | 1, 189.9 ns | 1, 189.93 ns |
| Worst held slave and duty error | −0.90 ps, −0.07% | −0.901 ps, −0.078% | −0.80 ps, +0.18% | −0.800 ps, +0.181% |
| Codes held | 44, 45 | 44, 45 | 65, 66 | 65, 66 |
| Ten cycles: edges, sign, worst slave error | 3 and 3, 1, −0.94 and −0.17 ps | 3 and 3, 1, −0.936 and −0.168 ps | 3 and 3, 1, −0.83 and +0.39 ps | 3 and 3, 1, −0.829 and +0.386 ps |
| Settling run end | 210.2 ns | 199.31 ns | 236.5 ns | 225.56 ns |
| Settling run CPU, loaded | 3543 s | 2929 s | 4054 s | 3243 s |

The time from the bench's start to the settling run's start was measured at ff, each run stopped once its settling deck was written. Under the same load (load average 10 to 12) the start fell from 718 s to 452 s. The decks before the settling run are the same text before and after, and the table, calibration figures and bridge latencies (−2.093 ps master, +1.697 ps slave) came out identical.

| Run at ff | Coarse | Fine | Transistor decks | Fitted decks | Settling run starts after |
|---|---|---|---|---|---|
| Commit 632b8b9, load 0.1 rising to 9.5 | 87 s | 72 s | 292 s | 58 s | 510 s |
| Commit 632b8b9, load 10 to 12 | 136 s | 130 s | 393 s | 59 s | 718 s |
| Commit 342d175, load 8 to 12 | 164 s | 133 s | 398 s from the start | 53 s | 452 s |
| Commit 342d175, `LOOP_START_JOBS=2` | | | | | 707 s |

Splitting the coarse table into four decks would have taken about 40% off that stage, but it moved the delays of some codes by up to 0.0017 ps at ff, which changes the fitted table at its 1 fs resolution, so the table keeps its two coarse decks.
