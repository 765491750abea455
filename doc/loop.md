# Closed loop

## Runs

The closed loop is judged by the `loop` bench (`benches/loop.py`) at 3.2 GHz, with the input clock from 50 Ω with 20 ps edges at 50% duty and the strobe into 20 fF. A whole settling run with every block as transistors costs far more than 30 CPU minutes a corner (see below), so the bench uses the two runs that the specification allows in its place. Every figure it prints belongs to one of them.

- **Settling run.** The receiver, detector, divider, duty loop and kit buffers are transistors, and the controller runs in Icarus through d_cosim. The master and slave line is a delay per code (`model/line_fit.sv`) fitted at the same corner. The bench measures the section delay of the transistor line at every coarse code and at every fine code around the start and lock points (the line bench's decks), interpolates linearly between them, and writes one entry per code. Short decks then set the fitted line against the transistor line at the corner (see Fitted line against the transistor line). The controller starts from the code whose slave delay lies nearest a quarter period less 10 ps, and the duty loop (the redesigned loop of `spice/duty_loop.spice`) starts about 5% wide of its lock point (`.ic` on vc, vr, vctl and the control stage's reference node, one set a corner, see Start of every run). Lock must hold for four updates (28 logic cycles, 35 ns) before the last 32 input cycles are judged, so the run ends 46.56 ns after the lock flag rises if the flag stays up, and at 250 ns at the latest. The run prints `locked`, the lock time, the worst slave and duty errors over those 32 cycles, the codes held there, and the controller's retiming margin and decision latency (see `doc/controller.md`).
- **Ten reference cycles on transistors.** Everything is transistors: the four master sections, the slave, the receiver, detector, divider, duty loop and kit buffers, with the controller in d_cosim. Two runs are made, started together with the settling run, one at each of the two adjacent codes that the transistor detector judges short and long in the calibration decks (see Fitted line against the transistor line). The bench wrapper `benches/ctrl_start.sv` holds ld high over the first three input periods, so that every section's latches take the start code from the controller, and holds the controller in lock until just after ld falls, with two samples still to drop and one sample short of a vote. The ten cycles are counted from the input cycle that holds the first logic-clock edge after that release, so this edge falls in the first reference cycle whatever state the divider came up in. The sample taken at the second logic edge, at least four input periods after every section holds the code, therefore decides alone whether the third edge steps the code: up from the lower code, down from the upper, or not at all. Each run prints `ten_cycle_logic_edges` (logic-clock edges in the ten cycles), the decision sampled (`ten_cycle_dec_short`), the code step and `slave_error_ps`, the worst slave error over its ten cycles. `ten_cycle_right_sign` is 1 only when the lower run stepped up by one and the upper run down by one.

The ten-cycle figures are printed only when the settling run locked and held exactly the two codes the runs started from. Otherwise the bench says why on its error output, and the rows of the ten cycles fail as not measured while the settling run's figures stand. The codes are chosen from the transistor decks alone, before the settling run starts, so this check still tells whether the fitted loop dithers where the transistor detector balances. A run whose sections do not all hold the start code when the ten cycles begin, a failed operating point or any other simulation failure makes the bench exit non-zero, and signoff then drops every figure of the corner.

The bench runs two ngspice processes at once: the line table two at a time, the calibration decks two at a time, then the settling run beside the two ten-cycle runs, which follow one another. `LOOP_JOBS=3` in the environment runs the three side by side.

A row's figure names its run: `locked` comes from the settling run, and `slave_error_ps`, `ten_cycle_logic_edges` and `ten_cycle_right_sign` from the ten transistor cycles.

Both runs write their waveforms into the run folder. The settling run also writes `lock_trace.csv`, from which `tools/plot_lock.py` draws the lock transient.

## Fitted line against the transistor line

The fitted loop locked one to two codes long of the transistor loop at every corner. We broke this down with 3 ns decks built by the bench's own functions at tt, one with the transistor line and one with the fitted line, both at code 45 with the controller held there and the same receiver, detector, duty loop and loads. The receiver outputs crossed within 0.003 ps of each other in the two decks. Rising edges, mean over five cycles after every section held the code, in ps:

| Interval | Transistor line | Fitted line | Difference |
|---|---|---|---|
| Master output after ck_m, less a period | 1.645 | −1.025 | 2.670 |
| fb after the master output (tap buffer) | 11.448 | 8.521 | 2.927 |
| ref after ck_r (section input's tap buffer) | 10.593 | 10.742 | −0.149 |
| fb against ref, as the detector sees it | +2.468 | −3.246 | 5.714 |
| sout after ck_s (slave) | 78.017 | 77.421 | 0.596 |
| stap after sout (tap buffer) | 11.709 | 8.933 | 2.776 |

The fitted figures are from the deck with the sampling points below and the bridge latency of 2.2 ps on both paths. The fitted fb came 5.7 ps early, which is about two master code steps (3.0 to 3.1 ps from 44 to 45 at tt), and most of it has two causes:

- The tap buffers behind the fitted outputs are driven by 1 ps bridge ramps, while a real section output has its own edge and load. The buffer is then 2.8 to 2.9 ps faster, on fb and on stap alike.
- The master's sections are driven by sections and the first by the receiver, while the table comes from the line bench's slave behind its own input buffer. Four master sections are 2.1 ps longer than four table entries, after the slave's own 0.6 ps latency error is taken out.

The reference path through the same section input differs by 0.15 ps between the two decks, from their steps (1 ps in the transistor deck, 2 ps in the fitted one). We did not separate the detector's own offset and aperture further, because the transistor detector's verdicts are used directly (below).

At the 2 ps step the input bridges also see an edge only at the first time point after its crossing, so without sampling points the fitted fb moved by 1.4 ps and sout by 1.4 ps from cycle to cycle in the same deck.

The bench now sets the fitted line against the transistor line at the corner, before the settling run:

1. Two transistor decks, at the table's code just below a quarter period and the code under it, run side by side for 2.97 ns with the controller held at the code. Each gives fb against ref, sout after ck_s, and the detector's verdict at the end.
2. The receiver's crossings in those decks set a source that drives nothing but its own resistor and puts breakpoints 0.1 and 0.3 ps after every rising and falling crossing of ck_m and ck_s. Every input edge of the fitted line is then seen 0.1 ps late, in the calibration decks and in the settling run alike. With these breakpoints the fitted edges moved by less than 0.005 ps from cycle to cycle. In a 10 ns cut of the tt settling deck from the run below, the slave error at code 35 held still with and without them (spread 0.002 ps), but without them it read 0.93 ps later, so the late sampling is a bias that follows the deck's time steps as much as a jitter. The breakpoints added 10% time points (6368 against 5766) and 8% Newton iterations in that cut, and the two cuts, run side by side, took 127 and 112 CPU s. A pulse with its width set to zero, which would place only the first breakpoint of each pair, left the time points and the edges as without a source, so it was not used.
3. Two fitted decks at the same codes, with those breakpoints, give the same two intervals. The mean differences set the master's and the slave's bridge latency, each taken off its path once. The master is set on fb against ref, so the detector sees the transistor line's phase, and the slave on sout after ck_s, which the slave error measures.
4. The ten-cycle codes are the two calibration codes when the detector judged the lower one short and the upper one long. Otherwise the pair is found from the phase error at the code nearer the balance and the table's slope, on the side the verdicts give.

The fitted stap then stays about 2.8 ps early against the transistor stap, because the slave is set on sout, so stap does not match the transistor line to a fraction of a code step. The duty loop takes both strobe edges from stap, so this moves no duty figure, but the strobe's own phase in the settling run is early by as much. Slower bridge ramps on the fitted outputs would give the tap buffers a closer edge. In 3 ns cuts at tt the tap buffer took 9.54 ps behind an 8 ps ramp and 10.50 ps behind a 14 ps ramp, against 11.45 ps in the transistor line, but the cuts took 40 to 42 CPU s against 25 s, so we did not carry this into the settling run.

A correction larger than 20 ps, or codes whose verdicts are reversed, stops the bench. The calibration costs about 420 CPU s in the transistor decks and 55 s in the fitted ones, and about 4 minutes of wall time on the bench's critical path. Running the ten-cycle runs after the settling run instead, from the codes it held, would add their own 8 minutes of wall time (two runs of about 480 CPU s side by side) and would still need the latency set against the transistor line.

### Lost pulses

The co-simulated outputs sout and mfit lost pulses near the lock point (every other pulse from 77 to 86 ns at ss). d_cosim lets its co-simulator run up to the end of an analog step, and when an output event falls more than its output delay before that end, it cuts the step short at the event and drops every input edge queued behind it in the same step. The fitted master's output edges come a few ps before the next input edge at lock, because the master delay is about one period, so the edge of ck_m and ck_s in that step was dropped. The line then scheduled no output for that input cycle, and the next cycle, whose output came clear of its input edge, was whole.

A deck of the bench's bridges and co-simulation with ideal sources reproduced it: with the master at one period and 2.95 ps in the table, 16 of 32 mfit and sout pulses were lost in 10 ns with the 1 ps output delay. The settling run now gives d_cosim an output delay of 40 ps and takes it off both fitted paths, so every output event of the fitted line falls about 30 ps or more from an input edge. The controller's outputs come 40 ps later too, which only moves the code bus and ld that drive the idle kit buffers, and the lock flag. `tests/test_line_fit.py` checks both: the Icarus model's output events keep two steps from every input edge over a span of master delays around a period (the old 3.2 ps latency fails it), and the co-simulation deck keeps every pulse at five master delays (with the old 1 ps delay the same deck loses half of them at 2.95 ps).

## CPU time

We measured what the settling run's time goes to with 10 ns cuts of its deck (fitted line from the corner's table, ngspice's `rusage all`), each pair of cases run side by side so that both saw the same machine load. CPU seconds for one process moved by up to a third between otherwise equal runs on the shared machine, so only differences between cases run together are used, together with ngspice's time points and Newton iterations, which do not depend on the load. Note that the "Total analysis time" of `rusage` is elapsed time. The CPU seconds below come from the bench's `settle_cpu_s` (the ngspice process's user and system time) or from `/usr/bin/time`.

| Part | Finding |
|---|---|
| Device evaluation | about 90% of the transient time (`Transient load time`); matrix factor and solve 5%, truncation error 2% |
| Duty loop (171 devices) | 55% of the run: 51.0 and 51.7 s with it, 21.4 and 24.1 s without it |
| Kit buffers on the code bus and ld | 5%: 61.3 s with the ctrl_io level, 58.6 s with the five duty-loop buffers only |
| Receiver, detector, divider, loads, co-simulation | the remaining 40%, not separated further |
| Operating point | 6 to 7 s, nearly all of it the duty loop |
| Output writing | below the noise: 51.7 and 51.0 s with `save` of the measured vectors, 50.2 and 40.9 s without |
| Largest step | 6008 time points in 10 ns at 2 ps, 10756 at 1 ps |
| Newton iterations | 3.4 to 3.6 a time point at every corner, and nearly every point at the largest step |

The settling run's CPU follows the device count, so the cuts take out devices that change no edge, and time after the judged window.

- **Merged entry gates.** The three section inputs on the receiver outputs hold their fifteen deselected entry gates as three merged leaves (see Section loads and their cost), 36 devices a section input against 108.
- **Code and ld buffers left out.** The fitted line takes the code inside Icarus, so the fifteen kit buffers on the code bus and ld drive nothing in the settling run. The deck keeps the five buffers that drive the duty loop (fl_en, pdn1, pdn2, pup1, pup2). The bridges drive code_m0 to code_m6 and ld directly, and the bench reads the code there. With the supply-ramp start the deck found its operating point without them at every corner, as with them: by dynamic gmin stepping at tt and at ff and −40 °C, and by Newton at once at ss (300 ps runs at ss and ff, the 10 ns cuts and the whole run at tt). The earlier failure at ff without them (see Failures met) was with the full-supply start.
- **Run ended once lock has held.** The run stops 46.56 ns after the lock flag rises (four updates of 8.75 ns, the 32 judged input cycles and the period after them, and one logic cycle to spare) if the flag stays up, with 250 ns as the cap. The control block does this with ngspice's `stop when`. A flag that falls again rearms the wait for the next rise, and a run that ends without a rise runs to the cap, so `locked` and the held window are judged as before. It saves time at tt and ss only, since at ff lock rose at 198.6 ns.
- **Largest step and tolerances.** The 2 ps step stays (see Failures met, Step of the settling run), and reltol and the other tolerances stay at their defaults.
- **KLU not taken.** KLU gave 41.9 against 42.8 CPU s in a 10 ns cut at tt (same edges, time points and iterations). Factor and solve are only 5% of the time, so the gain is within the noise.

The two decks of each pair below differ only in these cuts. "Before" is the settling deck of the clean-clone sign-off run (fifteen separate entry gates in each section input, the whole ctrl_io level), "after" the deck of this branch, both schematic (transistors with wire loads) with the fitted line. Edges are the crossings at half the supply of ck_s, sout, strobe, dec and ck_logic.

| 10 ns cut | CPU before | CPU after | Cut | Time points | Newton iterations | Largest edge move |
|---|---|---|---|---|---|---|
| tt | 119.9 s | 56.9 s | 53% | 5825, 5825 | 20653, 20653 | 0.0005 ps (ck_s, dec) |
| tt, second pair | 96.8 s | 55.3 s | 43% | 5825, 5825 | 20653, 20653 | 0.0005 ps |
| ss | 90.3 s | 57.8 s | 36% | 5840, 5840 | 19797, 19799 | 0.0043 ps (ck_s) |
| ff | 132.8 s | 66.6 s | 50% | 5766, 5766 | 20847, 20843 | 0.0006 ps |

The second pair at tt is timed by ngspice's elapsed time. The merged gates alone, in a pair at tt with the buffers still in, took 54.3 s against 83.6 s (elapsed) and moved no edge by more than 0.0005 ps. Taking out the buffers then moved no edge at all (0.0000 ps). A pause and resume of the run, as the early stop makes one at the lock rise, moved strobe by 0.011 ps in a 5 ns cut.

The whole bench was run at tt on this branch (commit 5715100, `LOOP_JOBS=2 signoff sim signoff/strobe.toml loop --corner tt`, two ngspice processes of the bench beside three to five of other work). Schematic figures, fitted line in the settling run.

| Figure | Clean-clone sign-off run | This branch |
|---|---|---|
| Lock flag up | 181.147 ns | 181.147 ns |
| Start duty error | 0.862717% | 0.862721% |
| Retiming setup and hold margin | 289.279, 19.1811 ps | 289.279, 19.1803 ps |
| Decision latency | 1.76858 cycles | 1.76858 cycles |
| Worst held slave error | +1.49025 ps | +1.49075 ps |
| Worst held duty error | +0.566085% | +0.566657% |
| Codes held | 46, 47 | 46, 47 |
| Ten cycles, worst slave error | −0.1667, +0.5305 ps | −0.1672, +0.5300 ps |
| Settling run end | 250 ns | 227.71 ns |
| Settling run time points, Newton iterations | 148483, 518734 | 135278, 472348 |
| Settling run CPU | 2752 s | 1088 s |
| Ten-cycle runs CPU | 474, 482 s | 323, 336 s |
| Whole bench | | 1945 s user time of `signoff sim`, 1203 s of wall time |

The held window now spans 217.4 to 227.4 ns instead of 239.7 to 249.7 ns, and the held errors moved by 0.0005 ps and 0.0006%, well inside the dither. The ten-cycle figures did not change beyond the cuts' own 0.0005 ps. The clean-clone CPU figures were taken with up to 19 processes on the 8 cores, so the ratio of the two settling runs (0.40) overstates the cut. The pairs above give 0.47 to 0.64 a time point, and the early end 0.91 of the time points at tt.

The whole bench at ff (commit d5f1687, same command with `--corner ff`, beside six to eight processes of other work) also gave the clean-clone figures to within the dither.

| Figure at ff | Clean-clone sign-off run | This branch |
|---|---|---|
| Lock flag up | 198.639 ns | 198.639 ns |
| Start duty error | 1.08449% | 1.08449% |
| Retiming setup and hold margin | 294.928, 14.6929 ps | 294.929, 14.6922 ps |
| Decision latency | 1.76402 cycles | 1.76402 cycles |
| Worst held slave error | +1.0926 ps | +1.09354 ps |
| Worst held duty error | +0.461405% | +0.461403% |
| Codes held | 66, 67 | 66, 67 |
| Ten cycles, worst slave error | −0.8285, +0.3863 ps | −0.8289, +0.3857 ps |
| Settling run end | 250 ns | 245.20 ns |
| Settling run time points, Newton iterations | 149748, 532443 | 146933, 522136 |
| Settling run CPU | 2836 s | 1768 s |
| Ten-cycle runs CPU | 517, 513 s | 529, 539 s |
| Whole bench | | 3194 s user time of `signoff sim`, 1988 s of wall time |

The machine was nearly full during the ff run (load average about 8), which shows in the ten-cycle runs, whose decks changed least and still took more CPU than in the clean-clone run. The settling run's CPU a time point (12.0 ms) is therefore a loaded figure, against 8.0 ms at tt.

At ss (commit 3d69c68, same command with `--corner ss`) the settling run again did not lock, and the lock flag rose at 154.908 ns as before, so the run ended at 201.47 ns with 117460 time points and 391136 Newton iterations against 145587 and 484376, in 1168 CPU s against 2601 s. The start figures, retiming margins (280.139 and 26.1113 ps), decision latency (2.02585 cycles) and codes held (27, 28) are those of the clean-clone run. The held errors are not: +312.67 ps and +49.77% over 191.2 to 201.2 ns, against +314.33 ps and −37.05% over 239.7 to 249.7 ns. Neither window is a lock point (see Clean-clone sign-off run), `locked` is 0 in both, and no limit judges these two figures. The ten cycles gave −0.694 and +0.8567 ps (383 and 359 CPU s), and the whole bench took 2250 s of user time and 1358 s of wall time.

Note that the early end judges the first window the rule allows, four updates after the lock flag rises. A loop whose duty settles later than that, with the flag up, is now judged not locked, where the 250 ns run could still have judged it locked at its end. None of the three corners is such a case with the first-cut duty loop.

### Parallelism in CI

`.ci/run` runs `signoff run` with 8 cores, and signoff then runs at most 8 bench runs at once: the loop bench at three corners, line_mismatch at three and the line bench at two of its six points, the rest as runs end. The processes of each run are now:

| Bench | ngspice processes of one run | Setting |
|---|---|---|
| loop | 2 for the line table, then the settling run beside the two ten-cycle runs one after the other | `LOOP_JOBS`, default 2 |
| line_mismatch | 1 (cascade, then the seeds) | `WORKERS` in `benches/line_mismatch.py` |
| line | 2, since the planted fault's rerun of the line bench runs alone after the spec check (493 s with 1 in the run of commit 3355ab0) | `WORKERS` in `benches/line.py` |

That gives 11 processes while the ten-cycle runs last, about 15 to 20 minutes, and 8 or fewer after that, against 19 before. With `LOOP_JOBS=2` the two ten-cycle runs of a corner take about 900 CPU s one after the other, less than the settling run beside them, so they add no wall time. One process for line_mismatch still ends every corner (about 1150 to 1400 CPU s) before the settling runs.

We estimated the wall time of the spec check from the CPU of every run, with every running ngspice process taking an equal share of the 8 cores (a short processor-sharing calculation, not a CI run). The CPU of each run is the clean-clone figure scaled by what was measured here.

| Run | Clean-clone CPU | Scale | Estimate |
|---|---|---|---|
| Settling run, tt | 2752 s | 0.57 a point × 0.911 of the points | 1429 s |
| Settling run, ss | 2601 s | 0.64 × 0.806 (lock at 154.9 ns, end at 201.5 ns) | 1342 s |
| Settling run, ff | 2836 s | 0.50 × 0.98 (lock at 198.6 ns, end at 245.2 ns) | 1390 s |
| Ten-cycle run, each (tt, ss, ff) | 478, 417, 515 s | 0.92 (2355 devices against 2571) | 440, 384, 474 s |
| Loop bench's line table, a corner | 210 s | 0.86 (line deck pair at tt, 107.2 and 92.3 CPU s) | 179 s |
| Line bench, a point | about 400 s | 0.86 | 344 s |
| line_mismatch, tt, ss, ff | 1410, 1332, 1645 s | 0.86 | 1213, 1146, 1415 s |

These add up to 13130 CPU s, or 1641 s on 8 busy cores. The same calculation with the clean-clone CPU and the old processes (3, 2 and 2 a run) gives 3685 s against the 4269 s that the spec check took, so CPU seconds grow by about 1.16 under that load, and the estimates are scaled by it.

| Processes a run (loop, line_mismatch, line) | Most at once | Spec check | Scaled by 1.16 |
|---|---|---|---|
| 3, 2, 2 (before) | 19 | 2178 s | 2523 s |
| 2, 2, 2 | 16 | 2057 s | 2382 s |
| 2, 1, 2 | 13 | 1884 s | 2182 s |
| 2, 1, 1 (chosen) | 11 | 1876 s | 2173 s |
| 1, 1, 1 | 11 | 2460 s | 2850 s |

With `make test` (under a minute) and the planted line fault (238 s in the clean-clone run), CI's wall time comes to about 2450 s, or 41 minutes. The loop bench ends last (tt at about 1876 s in the calculation), just after line_mismatch at ff.

The redesigned duty loop (508 devices against 171) would make the settling deck 770 devices against 433. If its CPU follows the devices, the settling runs grow to about 2400 to 2550 s, the spec check to about 3490 s scaled, and CI to about 63 minutes, which is over the limit. The early end and the cuts above then need a further cut before that duty loop goes into the bench.

| Run at tt | CPU time | Simulated |
|---|---|---|
| Line table (four decks of the line bench, two at a time), compile and measurement | about 210 s | 17 codes and 14 fine codes, 3 periods each |
| Settling run, before the section loads, code and ld buffers left out | 1090 and 1096 s in two runs (ngspice analysis 1119 s) | 240 ns at a 2 ps largest step |
| Settling run with the section copies and the supply ramp | 4500 s | 240 ns at a 2 ps largest step |
| Settling run with the merged gates, no code buffers and the early end (this branch) | 1088 s | 227.7 ns at a 2 ps largest step |
| Ten reference cycles on transistors, each | 323 and 336 s (this branch) | 5.64 ns at a 1 ps largest step |

The run with the section copies was made while nine to ten ngspice processes shared the 8 cores, and CPU seconds grow under such load (see above), so 4500 s is an upper figure. A ten-cycle run lasts up to 5.64 ns instead of 3.28 ns, because ld spans the first three input periods and the divider's first edge after the release can come up to four periods later.

Earlier cuts, still in place: the controller retimes dec in one flop in place of the two-flop synchroniser, so DROP falls from 5 to 3 and lock comes at 181 ns instead of 230 ns (`doc/controller.md`), and only the measured vectors are saved.

## Results at tt

The figures come from `LOOP_JOBS=2 signoff sim signoff/strobe.toml loop --corner tt` on this branch at commit 23f4934, with the calibrated fitted line, the sampling points, the 40 ps co-simulation delay and the per-corner duty start. The settling run and the calibration decks of the fitted line are schematic (transistors with wire loads) except for the fitted line, and the transistor calibration decks and the ten cycles are all schematic.

| Figure | Value | Run |
|---|---|---|
| Codes either side of a quarter period in the fitted table | 45, 46 | fitted table at tt |
| fb against ref, transistor line | −0.657 ps at 44 (judged short), +2.460 ps at 45 (judged long) | transistor calibration decks |
| fb against ref, fitted line at the 2.2 ps latency | −6.197 ps at 44, −3.233 ps at 45 | fitted calibration decks |
| Slave, transistor and fitted | 77.233 and 76.655 ps at 44, 78.002 and 77.422 ps at 45 | calibration decks |
| Bridge latency set | −3.417 ps master, 1.621 ps slave | calibration decks |
| Ten-cycle codes | 44, 45 | from the transistor detector's verdicts |
| locked | 1 | settling run |
| Lock flag up | 163.7 ns | settling run |
| Start slave error | −10.3 ps (code 35) | fitted table at tt |
| Start duty error (third to sixth cycle) | +5.38% | settling run |
| Worst slave error over the last 32 cycles | −0.90 ps | settling run |
| Worst duty error over the last 32 cycles | +0.60% | settling run |
| Codes held | 44, 45 | settling run |
| Decision latency, largest | 1.77 logic cycles | settling run |
| DROP spare | 1 sample | settling run |
| Retiming setup and hold margin, folded to one input period | 289 ps, 19.1 ps | settling run (detector and divider transistors) |
| Logic edges in the ten cycles | 3 and 3 | ten cycles at 44 and 45 |
| Decision sampled | short at 44, long at 45 | ten cycles at 44 and 45 |
| Code step | +1 from 44, −1 from 45 | ten cycles at 44 and 45 |
| Worst slave error over the ten cycles (`slave_error_ps`) | −0.94 ps at 44, −0.17 ps at 45 | ten cycles at 44 and 45 |
| `ten_cycle_right_sign` | 1 | ten cycles at 44 and 45 |

The settling run held exactly the two codes that the transistor decks had given, so the bench printed the ten-cycle figures, and `loop_ten_cycle_count`, `loop_ten_cycle_sign`, `slave_delay_closed_loop` and `lock_typical` were met at tt. The fitted slave dithered between −0.90 and −0.13 ps from 100 ns on, against −0.94 and −0.17 ps for the transistor slave at the same codes in the ten cycles, so the calibrated settling run stands within 0.04 ps of the transistor line. Every ck_s edge of the 250 ns run gave a sout edge (800 of 800), and ngspice reported no time reversal. The master corrections at the two codes differ by 0.15 ps, which is where the table's slope departs from the transistor line's between them. The first calibration cycle of each transistor deck reads about 0.17 ps off the others, which moves the mean by 0.04 ps.

The strobe started at 82.5% in the first cycle, was 55.4% on average over the third to sixth cycles, undershot to 47.8% near 8 ns and settled by about 20 ns. The slave started 10.3 ps short as intended, and the controller stepped it up by one code every update until the dither.

The hold margin of 19 ps is the time from a logic-clock edge to the earliest dec edge that the detector can give one or more whole input periods later. A flop on the logic clock that is clocked more than about 15 ps later than the controller's clock pin, or has a larger hold time, would take dec while it changes. The synthesised flop and its clock tree have not been checked against this yet.

![Lock transient at tt](lock_transient.png)

The plot is drawn by `tools/plot_lock.py` from the settling run's `lock_trace.csv` of the same run. The dashed line marks lock.

| Run at tt | CPU time |
|---|---|
| Line table and calibration decks | about 250 s for the table; 211 and 209 s for the transistor decks, 27 and 28 s for the fitted ones |
| Settling run | 3155 s |
| Ten reference cycles | 443 and 484 s |
| Whole bench | 4810 s user time of `signoff sim`, 59 minutes of wall time, with other designers' runs on the machine |

The earlier figures at tt, before the calibration (commit b78aaa3), were: lock at 181.1 ns, +0.86% start duty error, +1.49 ps and +0.40% worst held errors and codes 46 and 47, while the transistor detector balanced between 44 and 45.

## Start of every run

Every deck ramps the supply from 0 V to its corner value over the first 50 ps. The operating point is then solved with every supply and input at 0 V, which Newton finds at once, and no latch state is set by `.ic`. The circuit writes every state that a run needs after the ramp.

- The code latches of the transistor line take the start code from ld, which the wrapper holds high over the first three input periods. A section takes the code only after a rising edge at its own output while ld is high, so ld must span the first transit of every section, whatever code the ramp left in it.
- The divider and the detector come up in whatever state the ramp leaves and are then clocked. At tt every section held the start code about 1 ns after the start, and the sample that decides the vote is taken at least 1.25 ns after ld falls.
- The duty loop's integrating nodes and the control stage's reference node keep their `.ic` (see Duty loop start). ngspice holds them at these values for the operating point, which is still found at once with the supply at 0 V, and lets them go at time zero. The settling run measures its start duty error after the ramp in any case.
- The settling run's controller is held in reset until 2 ns, so the ramp changes nothing there.

The ramp makes spurious edges of its own (the divider's output rose at 36 ps at tt). They fall while the wrapper holds the controller's start state, and the ten cycles are counted only after the release, so they reach no figure. A failed operating point still stops the run, and the bench fails on ngspice's error in the log.

The same supply ramp start is used at every corner. We chose it over the two other ways tried because of what the short cuts showed.

- **Duty loop at ff.** At ff and −40 °C the settling deck found no operating point with or without the section copies on the receiver outputs (30 ps cuts). The first-cut duty loop alone failed in the same way, with and without its `.ic`: gmin stepping, source stepping and the transient operating point failed with NaN on every node. Taking out any one of six of its nine subcircuits let the same deck converge, and a `.nodeset` of its own state solved with the supply ramped did not help. The Newton start from 0 V with the full supply is not dependable for this loop at −40 °C, so no single subcircuit was chased. With the ramp, the settling deck's operating point is found by dynamic gmin stepping at tt, ss and ff.
- **Second operating point with the co-simulation.** The d_cosim outputs start at 0 and take the controller's values in the co-simulation's time-zero events, after which ngspice solves the operating point a second time from the first solution. With the full supply that second solve failed in the all-transistor decks at tt (see the table below). With the supply at 0 V both solves are trivial.
- **Nodesets from solved parts.** The line bench starts its decks from a section and a copy solved alone. For the duty loop this did not help (above), so it was not carried further.

The earlier starts of the ten-cycle decks held the latches with `.ic` and were tried on 30 ps cuts of the lower-code deck, without `uic`:

| Corner | Start | Result |
|---|---|---|
| ff, −40 °C | default solver, with and without the `.ic` on the divider and detector | failed after gmin and source stepping (4 to 6 CPU min) |
| ff, −40 °C | no line, no divider or detector `.ic` | found (11 s) |
| ff, −40 °C | no line, divider and detector `.ic` or `.nodeset` | failed |
| ff, −40 °C | master removed, slave with or without its `.ic` | failed |
| ff, −40 °C | `.options sparse` | failed |
| ff, −40 °C | transient operating point only (`optran 0 0 0 0.5p 1n 0`), every `.ic` | found (96 s with the first 30 ps) |
| tt | transient operating point only, every `.ic` (the bench's own runs) | failed (132 and 137 s) |
| tt | default solver, Newton then transient operating point, fewer or no divider and detector `.ic`, line latches by `.nodeset` or k alone, bridges' unknown level at 0 V | failed |
| tt | reset pulse after time zero and the start state deposited when rst_n rises, as in the first cut, every `.ic`, default solver | failed |
| tt | controller replaced by DC sources at its start values through the same kit buffers, transient operating point only | found (104 s with the first 30 ps) |
| tt, ss, ff | supply ramp, no latch `.ic`, ld from the wrapper (this start) | found by dynamic gmin stepping; 4.66 ns runs of 393, 348 and 411 CPU s with ld still before the first input edge, then the bench's own runs |

### Duty loop start

The closed loop carries the redesigned duty loop with the lean control stage. Its start is set by `.ic` on vc, vr, vctl and the stage's reference node nb (`DUTY_NODES`, with one set a corner in `DUTY_START` in `benches/loop.py`), found as described under Lean control stage in the loop. The first redesign's start values and how they were found are given in the duty loop notes (Start in the loop bench). The start duty is the mean strobe duty over the third to sixth input cycles (`START_CYCLES`), after the first two cycles of start-up.

The first cut's start, used until the redesigned loop came in, was one set of vc, vr, vctl and vq a corner, found with 4 ns cuts of the settling deck. It gave 54.9% at tt and 55.4% at ff over cycles 3 to 6, while at ss the first cut fell through 50% in the sixth cycle and went on to about 35% from every start tried, which is its known undershoot there.

## Duty loop in the ten cycles

The ten-cycle runs and the calibration decks start the duty loop from the same `.ic` as the settling run, and not from the settled state of the settling run, so that the three runs can start together. Their figures are taken at the slave's input and output, at the detector and at the divider. The duty loop sees the slave only through the tap buffer of the slave's next-section copy, whose edges it does not feed back into, and the supply is an ideal source. Its state therefore moves none of the ten-cycle figures. In the 4.66 ns test runs with the first cut the loop was still slewing when the ten cycles ended, and the same holds for the redesigned loop, whose start is about 5% wide.

## Other corners

The calibration of the fitted line was run at ss and ff with the bench's own functions (line table, transistor and fitted calibration decks, one ngspice process at a time), not the whole bench. Schematic except the fitted line.

| Figure | ss | ff |
|---|---|---|
| Codes either side of a quarter period in the fitted table | 26, 27 | 65, 66 |
| Transistor calibration codes, fb against ref | 25: −6.125 ps, 26: +1.413 ps | 64: −3.873 ps, 65: −0.555 ps |
| Transistor detector's verdicts | 25 short, 26 long | 64 short, 65 short |
| Fitted fb against ref at the 2.2 ps latency | 25: −14.552 ps, 26: −6.846 ps | 64: −8.314 ps, 65: −4.700 ps |
| Slave, transistor and fitted | 25: 75.564 and 74.882 ps, 26: 77.483 and 76.804 ps | 64: 76.479 and 75.967 ps, 65: 77.338 and 76.843 ps |
| Bridge latency set, master and slave | −6.143 ps, 1.520 ps | −2.093 ps, 1.696 ps |
| Ten-cycle codes | 25, 26 | 65, 66 |
| CPU, transistor decks and fitted decks | 231 and 258 s, 24 and 22 s | 264 and 319 s, 53 and 53 s |

At ss the detector's verdicts give the pair directly. At ff both codes were judged short, and the phase error at 65 with the table's slope gives 65 and 66, the pair whose ten-cycle runs stepped the right way in the clean-clone run. The master's correction is largest at ss (8.3 ps), where the tap buffer's input edge is slowest. A whole run at ff or ss needs the same stages as at tt, about 60 minutes of wall time with `LOOP_JOBS=2` (settling run about 2800 to 3200 CPU s, ten-cycle runs about 500 CPU s each, table and calibration about 700 CPU s). At ss the first-cut duty loop does not settle, so the settling run cannot lock there with it.

The earlier runs below predate the calibration.


The run at ff (−40 °C, `signoff sim signoff/strobe.toml loop --corner ff` at commit b78aaa3, with `LOOP_JOBS=2` because a tt run still held a process) found every operating point and gave `locked` 0. The loop reached the dither of codes 66 and 67 at about 136 ns and held the slave within +1.10 ps and the duty within 0.50% from 150 ns to the end, but the lock flag rose only at 198.6 ns. Lock must hold for four updates (35 ns) before the last 32 cycles, which began at 229.7 ns, so the 240 ns run was too short. At ff the start lies 13 codes below the dither against 11 at tt, and the earlier ff run (start code 54) locked at 189.9 ns. The settling run is now 250 ns long, which leaves about 6 ns of margin at ff (run at tt and in the clean-clone run since).

| Figure at ff | Value | Run |
|---|---|---|
| locked | 0 (lock flag too late for the held cycles) | settling run |
| Lock flag up | 198.6 ns | settling run |
| Start slave error | −10.1 ps (code 53) | fitted table at ff |
| Start duty error | +1.08% | settling run |
| Codes dithered from 136 ns | 66, 67 | settling run |
| Worst slave and duty error, 200 to 239 ns | +1.10 ps, +0.38% | settling run, taken from its waves, not a bench figure |
| Decision latency, largest | 1.76 logic cycles | settling run |
| Retiming setup and hold margin, folded | 295 ps, 14.7 ps | settling run |
| Codes either side of a quarter period in the fitted table | 65 (77.44 ps), 66 (78.59 ps) | fitted table at ff |
| Logic edges in the ten cycles | 3 and 3 | ten cycles at 65 and 66 |
| Decision sampled | short at 65, long at 66 | ten cycles at 65 and 66 |
| Code step | +1 from 65, −1 from 66 | ten cycles at 65 and 66 |
| Worst slave error over the ten cycles | −0.83 ps at 65, +0.39 ps at 66 | ten cycles at 65 and 66 |

The bench printed no ten-cycle figure at ff because the settling run did not lock. The ten cycles themselves gave the right sign on transistors, and the all-transistor lock point lies between codes 65 and 66. The settling run's fitted loop dithered one code longer, before the calibration.

| Run at ff | CPU time |
|---|---|
| Settling run | 4451 s |
| Ten reference cycles, each | 593 and 637 s |
| Whole bench | 6138 s user time of `signoff sim`, 84 minutes of wall time |

At ss the bench was not run. One ten-cycle deck at ss was run outside signoff, built by the bench's own functions with the corner's header written by hand (code 28, 5.64 ns, 566 CPU s). Its operating point was found by dynamic gmin stepping, every section held code 28 from 1 ns, the ten cycles held 3 logic edges, and the detector judged the line long (slave +2.52 ps). In the first cut's sign-off run the settling run locked its phase but not the duty at ss (36% off).

## Section loads and their cost

The receiver's outputs carry section inputs. In the clean-clone sign-off run of commit 1ae8d80 (`.ci/run`, 8 cores) the settling run at tt and ss took over 58 CPU minutes each, against about 18 before the loads, because each of the five section copies then in the deck held 228 devices. The CPU of these decks follows their device count, since nearly every time point sits at the largest step and device evaluation takes about 90% of the time.

Three cuts followed, none of which moves an edge:

- The fitted outputs are driven by bridges as ideal edges, so their copies shrink to the tap buffer (`line_buf`) that leads to the detector's fb and the duty loop.
- The receiver's three loads are `section_input` (in `spice/section.spice`). It keeps a section's tap buffer and the selected tap whole, with its chain input high as in a section, and the other fifteen taps as their entry gates alone, because nothing behind a deselected entry gate switches. That took it from 228 devices to 108. The master's last section and the slave end on the same cell.
- The fifteen entry gates sit in three states: nine with p and q low, three with p high and three with q high. Gates in the same state share every input, so they are exact parallel copies. `section_input` holds each group as one leaf at the summed fins, `line_entry9` once and `line_entry3` twice, which is 36 devices against 108. Each merged leaf carries the wire load of the gates it stands for, one cwire a gate on e, e_1 and e_2, of which the build adds one and the schematic the rest. `tests/test_section_input.py` checks from the built netlists that the merged leaves' fins and wire loads are the sum of the `line_entry` gates, and that the selects, counted by gate, equal the copy's.

We checked `section_input` against `section_copy` at tt in two ways. In a deck with two receivers driving one load each, the receiver outputs and the tap outputs moved by 0.001 to 0.005 ps. In a 10 ns cut of the settling deck run both ways, no edge of ck_s, sout, strobe, dec or ck_logic moved by more than 0.015 ps, with the same 5822 time points, and the run took 71 CPU s against 114 s. The line bench at tt gave the same figures to the printed digits at both temperatures.

| Settling run at tt (first-cut duty loop, 240 ns) | CPU time | Run |
|---|---|---|
| Three section copies on the receiver outputs | stopped at 61 CPU minutes, unfinished | `signoff sim ... loop --corner tt` at commit 30ec4b9, load of 8 to 10 processes |
| Three section inputs | 2418 s (40 minutes) | same, at commit f51ae61, same load |

The run with the section inputs locked with the same figures as before to within the dither: lock at 181.15 ns, held slave error +1.49 ps, held duty error +0.40%, codes 46 and 47, retiming margins 289 and 19.2 ps.

We checked the merged gates against the fifteen separate ones in the same two ways, at tt. In the two-receiver deck (3 ns at a 1 ps step, one receiver on each form of `section_input` on ck_m, ck_s and ck_r) the receiver outputs and the tap outputs moved by at most 0.001 ps, which is the resolution of the measurement. In the 10 ns cuts of the settling deck (see CPU time) no edge moved by more than 0.0005 ps at tt, 0.0043 ps at ss and 0.0006 ps at ff, with the same time points, and one line bench deck at tt and −40 °C (eight coarse codes) gave every section delay equal within 0.0003 ps in 92.3 against 107.2 CPU s. The whole line bench at tt (`signoff sim signoff/strobe.toml line --corner tt`, commit ec7eea1) gave every figure of the clean-clone sign-off run to the printed digits at both temperatures, except insertion_ps at −40 °C, 28.757 against 28.756 ps, in 584 s of user time for both points. BSIM-CMG takes nfin as the fin count of one device, and no `m=` is used.

Because the master and slave end on `section_input`, the line benches carry the merged gates too. The mismatch bench draws an offset for each device in a fixed order, so with fewer devices in each next-section input the same seed now draws other offsets for every device after the first section's own. Its figures change by that redraw, not by the load. At tt (`signoff sim signoff/strobe.toml line_mismatch --corner tt`, commit 3d69c68, one process) the sixteen slave errors span −1.286 to +1.828 ps against −1.324 to +2.532 ps in the clean-clone run, σ of the slave against a quarter of the master is 0.615 ps against 0.895 ps, and the worst is +0.805 against +1.690 ps. The nominal cascade, which draws nothing, gave −0.622 ps in both. The run took 1132 CPU s against 1410 s. Eight seeds are too few to tell the two draws apart, and ss and ff were not rerun.

## Lean control stage in the loop

The settling run and the ten-cycle runs carry the duty loop with the lean control stage (`cells/duty_ctrl.sch`). Its only slow node is the reference node nb, which charges from its switched capacitor with a time constant of about 5 ns, so the bench starts nb at its settled value by `.ic` together with vc, vr and vctl, and no other node of the stage. vctl starts where the stage alone gave 55% at 3.2 GHz with 50% input, and vc − vr where the amplifier holds that vctl (balanced output 0.318, 0.322 and 0.323 V and gain 7.0, 4.8 and 9.6 at tt, ss and ff). Those open-loop points come from short sweeps of the stage and driver at commit c13eee7 (schematic, scratch decks): 50% at vctl = 0.362, 0.304 and 0.394 V and 55% at 0.322, 0.269 and 0.354 V at tt, ss and ff, with nb settling at 0.2685, 0.2626 and 0.2574 V.

A whole run of the bench at tt with an early state of the lean stage (commit af52d32, before the pump and park change of the duty loop, `LOOP_JOBS=2`, beside nine to twelve other ngspice processes) locked with the figures of the clean-clone run below within the dither. Schematic, fitted line in the settling run.

| Figure at tt | Lean stage (af52d32) | First redesign (clean-clone run) |
|---|---|---|
| Lock flag up | 163.69 ns | 163.7 ns |
| Start duty error (cycles 3 to 6) | +3.18% | +4.10% |
| Worst held slave and duty error | −0.90 ps, −0.08% | −0.90 ps, +0.30% |
| Codes held | 44, 45 | 44, 45 |
| Ten cycles: logic edges, right sign, slave error | 3 and 3, 1, −0.94 and −0.17 ps | 3 and 3, 1, −0.94 and −0.17 ps |
| Settling run CPU | 3352 s (loaded) | 2989 s |
| Ten-cycle runs CPU | 704, 721 s (loaded) | 535, 539 s |

The lean stage takes 57 FinFETs of the settling deck's devices in place of 206, but the settling run did not get faster in proportion. In a 25 ns cut of the tt settling deck (the stage of commit c13eee7 with the pump and park change, trap, 2 ps largest step, run beside eight other processes) the deck took 16343 time points and 59649 Newton iterations in 418 CPU s. The points are no longer nearly all at the largest step (1.5 ps on average), and an iteration cost 6.3 ms on the loaded machine.

### Largest step of the settling run

The same 25 ns cut was run with a larger largest step, side by side, and its edges compared with the 2 ps run cycle by cycle (slave delay from ck_s to sout, strobe rise):

| Method and largest step | Result | Time points | CPU | Slave delay against 2 ps | Strobe rise against 2 ps |
|---|---|---|---|---|---|
| trap, 2 ps | ran through | 16343 | 418 s | | |
| trap, 4 ps | timestep too small at 0.35 ns | | 15 s | | |
| trap, 3 ps | ran through | 12403 | 341 s | −0.005 ps mean, 0.024 ps at most | 0.37 ps at most |
| gear, 4 ps | ran through | 11892 | 333 s | +0.12 ps mean, 0.16 ps at most | 1.87 ps at most |

A tenth of a code step at tt is about 0.14 ps, so gear at 4 ps misses it and trap at 4 ps does not run. Trap at 3 ps holds the slave within 0.024 ps and would cut the settling run's CPU by about 18%. `LOOP_SETTLE_STEP_PS` sets the step for such runs.

We then ran the whole bench at tt and ff with trap at 3 ps, and with reltol = 2e-3, vntol = 1e-5 and abstol = 1e-10 on the fitted decks (`signoff sim signoff/strobe.toml loop`, commit 4c608e6 with those two changes, side by side beside five other ngspice processes). At ff the calibration's fitted deck at code 64 stopped with "timestep too small" at 0.514 ns after 14 rejected time points, so the bench failed there. The same deck, run alone, stopped at the same instant with the default tolerances, with `set xtrtol=7` (the deck's XSPICE bridges otherwise force trtol to 1), and with itl4 = 30 and 100. At 2 ps it ran through with no rejected time point. The tt bench passed its calibration at 3 ps and was stopped in its settling run, since the ff result rules the step out. The settling run therefore keeps trap at 2 ps and the default tolerances.

In 10 ns cuts of the tt settling deck of the clean-clone run (the four variants side by side) the tolerances took 4.6% of the Newton iterations off at 3 ps (18163 against 19032, with the same 4798 time points), and `set xtrtol=7` changed neither the time points nor the iterations, at 2 ps or at 3 ps. No time point was rejected in any of these cuts, so the step is set by the largest step and the breakpoints, not by the truncation error. At 3 ps, 57% of the points sat at the largest step. The rest cluster after the breakpoints of the input source (about 16 points a period) and of the sampling source (about 22), and a cut without the sampling source had 14% fewer points and 10% fewer iterations.

### Step collapse traced to the model

The collapse reproduces in a deck of the receiver and the divider alone at ff (the loop bench's input source through 50 Ω, trap, 4 ps largest step, 1 ns). It stops at 0.3353 ns after 14 rejected time points, at the same instant with reltol = 1e-4, gmin = 1e-10, no rshunt, KLU, pivrel = 1e-2 and a 4 ps print step. The receiver with its section loads alone runs through. We ran that deck under gdb with floating-point invalid-operation traps enabled (a preloaded library calling `feenableexcept(FE_INVALID)`). The first invalid operation comes inside the BSIM-CMG model's evaluation routine (`eval_0` of the kit's `bsimcmg.osdi`) at the collapse. The same deck stopped at 0.3352 ns raises none, and at a 2 ps step the whole nanosecond raises none. So the first Newton attempt of that time point reaches a bias at which the model computes a NaN, and ngspice cuts the step by eight and starts each retry from that iterate, so every retry carries the NaN. That is why no rejected time point ever recovers, why the node named is only the first node in the deck's order, and why no tolerance, integration method or solver option moves the instant. The kit's model has no voltage limiting, and a step small enough that Newton's first iterate stays close avoids the fault, so whether a deck collapses at a given step depends on where its time points fall. A local OpenVAF build of the kit's own Verilog-A ran no faster than the kit's binary (9.49 against 8.52 CPU s for a 3 ns duty deck), so the kit's binary stays.

Trapezoidal integration with slight damping (`.options xmu`, 0.5 is plain trap) let some decks through that collapsed without it. 25 ns cuts of the tt settling deck of the clean-clone run of commit 3355ab0 (fitted line, sampling source, run side by side in two groups of four, CPU on a loaded machine) gave these edge moves against trap at 2 ps, as means over the cut's cycles:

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

The slave error is sout less ck_s, so xmu = 0.49 at 4 ps moves it by +0.055 ps, inside a tenth of a code step (0.14 ps at tt), while xmu = 0.4 moves it by +0.4 ps and is ruled out. The whole settling decks of the same run at 4 ps and xmu = 0.49 then collapsed at 43.16 ns at tt and at 0.197 ns at ff. At ff the 1.5 ns start of the settling deck collapsed at 4 ps with xmu = 0.3, 0.4 and 0.45 too (0.193 to 0.197 ns), and the calibration's fitted decks collapsed at 4 ps (0.197 ns) and at 3 ps (0.514 and 0.520 ns) with xmu = 0.49, while those of tt and ss ran through at both steps. The duty bench's run 2g4_40 at ff, whose 4 ps step collapses in the sign-off run, collapsed at 89.36 ns with and without xmu = 0.49, after 24921 time points both times. Whole settling decks at 3 ps and xmu = 0.49 were started at the three corners and stopped unfinished after 16 CPU minutes each, to free the machine, since the ff calibration already rules that step out. Damping therefore moves the fault but does not remove it, and the bench keeps trap at 2 ps.

## Duty loop with working fast lock

The fast-lock fix of the duty loop (duty loop notes, Failures met) changes the branch enable, the branch DAC and each pump's branch devices, which are off in lock. The settling run starts inside the window, and the branch latch came up clear at every corner. We ran the first 25 ns of the settling decks of the clean-clone run below (commit d1479db) with the fixed leaves of commit b0e45c0 in place of the old ones, one deck a corner side by side, and compared them with the same span of that run:

| Figure, first 25 ns | tt | ss | ff |
|---|---|---|---|
| Duty over cycles 3 to 6, old and fixed leaves | 52.64%, 52.50% | 44.68%, 44.05% | 54.62%, 54.55% |
| Duty over the last 8 cycles | 49.85%, 49.87% | 51.78%, 51.88% | 49.94%, 49.92% |
| vc − vr at 24 ns | 6.7, 6.7 mV | −3.6, −3.7 mV | 7.9, 8.0 mV |
| vctl at 24 ns | 0.3619, 0.3618 V | 0.2984, 0.2978 V | 0.3893, 0.3894 V |
| CPU of the fixed deck | 424 s | 417 s | 465 s |

The duty transient moved by 0.6% at most in one early cycle average at ss and by 0.1% elsewhere, and the branch latch and the window flag stayed as before, so the settling run with the fixed duty loop starts as the runs below did.

## Clean-clone sign-off run with the duty bench

`.ci/run` on a clean clone of commit 3355ab0 (empty HOME, CI=true, 8 cores, shared/ beside it, nothing else running) ran the bench at every corner with the fixed duty loop, beside the duty bench, which entered the sign-off configuration in that commit. Schematic figures as in the runs below.

| Figure | tt | ss | ff |
|---|---|---|---|
| locked, lock flag up | 1, 163.69 ns | 1, 137.45 ns | 1, 189.93 ns |
| Start duty error (cycles 3 to 6) | +2.50% | −5.96% | +4.55% |
| Worst held slave and duty error | −0.90 ps, −0.07% | −2.57 ps, −0.24% | −0.80 ps, +0.18% |
| Codes held, ten cycles | 44 and 45, right sign | 25 and 26, right sign | 65 and 66, right sign |
| Calibration CPU, transistor decks | 381, 374 s | 341, 330 s | 411, 411 s |
| Settling run CPU | 3543 s | 3014 s | 4054 s |
| Ten-cycle runs CPU | 686, 711 s | 620, 618 s | 731, 767 s |
| line_mismatch CPU | 1768 s | 1546 s | 2165 s |
| Duty bench CPU, four runs | 4031 s | 3930 s | 5123 s |

Every row of the closed loop is met at every corner, with the phase figures of the earlier runs to the printed digits. The spec check took 5675 s, the planted line fault 493 s, and the whole `.ci/run` 6230 s (104 minutes), against the 55 minutes it must stay under. It ended SIGNOFF OPEN, exit 0, with duty_error and duty_preset_error met at tt and ff and failing at ss. The loop bench at ff set the length: its line table and calibration took 18 minutes beside eleven other ngspice processes, and its settling run then took 68 minutes. The duty bench's runs, at a niceness of 10, ended four minutes before it. The line and line_mismatch benches ended 45 to 60 minutes before the end, so they now run at a niceness of 10 too, which leaves the cores to the loop bench's table and calibration. That change came after this run.

## CI time against the budget

The clean-clone run of commit 3355ab0 took 104 minutes, and the landing run of commit c47ba1b (the same benches, with the line benches at a niceness of 10) 5879 s, or 98 minutes, against the 55 minutes CI must stay under. The ngspice time of every run of the 3355ab0 run is below. The loop bench and the duty bench print the CPU of their ngspice processes. For the line table, the line bench and the planted fault only ngspice's elapsed analysis time is in the logs, which exceeds the CPU when more processes than cores run.

| Run | tt | ss | ff | Sum |
|---|---|---|---|---|
| Loop bench, line table, four decks (elapsed) | 716 s | 682 s | 716 s | 2114 s |
| Loop bench, calibration, transistor decks | 755 s | 671 s | 822 s | 2248 s |
| Loop bench, calibration, fitted decks | 117 s | 113 s | 124 s | 354 s |
| Loop bench, settling run | 3543 s | 3014 s | 4054 s | 10611 s |
| Loop bench, ten-cycle runs | 1397 s | 1238 s | 1498 s | 4133 s |
| Duty bench, four runs | 4031 s | 3930 s | 5123 s | 13084 s |
| line_mismatch | 1768 s | 1546 s | 2165 s | 5479 s |
| Line bench, two temperatures a corner (elapsed) | | | | 4119 s |
| Planted line fault, the line bench again (elapsed) | | | | 2549 s |
| All | | | | 44691 s |

That is 93 minutes on 8 cores with perfect packing, so no schedule brings this set of runs under 55 minutes. The loop bench at ff alone took 86 minutes of wall time (18 minutes of table and calibration, then the settling run). To reach 55 minutes, the runs must come to about 24000 s, a little over half, and the critical path (a corner's table, calibration and settling run) to about 45 minutes. The plan's budget sums to about 22800 s, and it rests on two rates that the built design does not reach:

| Rate | Plan | Measured | Why |
|---|---|---|---|
| Duty loop alone, CPU s a simulated ns | about 2 | 4.2 to 6.1 at 4 ps (4.5 on a quiet machine) | 394 FinFETs in the loop, and BSIM-CMG's evaluation takes 90% of the time whatever the fin count; 140 of them are the series stacks of the matched current sources (pumps, presets, bias, common-mode injectors), which the matching budget needs |
| Settling run, CPU s a simulated ns | about 4.8 at 4 ps | 13 to 17 at 2 ps | 656 devices, and a 4 ps or 3 ps step collapses (Step collapse traced to the model) |

The settling run at a 4 ps step would take about 26% off its CPU, as measured in the cuts above, but it collapses. The lean control stage took 149 FinFETs out of the loop and did not shorten the settling run (2824 to 3875 CPU s against 2506 to 3552 s with the first redesign in the runs below), because its edges add time points (1.5 ps a point on average in a 25 ns cut, against nearly every point at the 2 ps step before). The niceness of the benches off the critical path took six minutes off. Reaching 55 minutes needs both a settling run at about half its present CPU and a duty bench at about half, which means a duty loop of about 200 devices with the same matching, or a simulator in which the step does not collapse. Neither is in hand, so CI time stays on the pending list. Adding the model, glitch, power, jitter, logic and flow benches will take the run further up, towards the 120 minutes after which a submission does not land, so each of them must come with a cut elsewhere or a measured cost.

## Clean-clone sign-off run with the lean control stage

`.ci/run` on a clean clone of commit d1479db (empty HOME, CI=true, 8 cores, shared/ beside it) ran the bench at every corner with the lean control stage and the steered pumps. Three duty bench runs of another worktree shared the machine for about 35 minutes of it. Schematic figures, line fitted in the settling run, all transistors in the calibration's transistor decks and the ten cycles.

| Figure | tt | ss | ff |
|---|---|---|---|
| locked | 1 | 1 | 1 |
| Lock flag up | 163.69 ns | 137.45 ns | 189.93 ns |
| Start code, start slave error | 35, −10.3 ps | 19, −10.3 ps | 53, −10.1 ps |
| Start duty error (cycles 3 to 6) | +2.64% | −5.32% | +4.62% |
| Worst held slave and duty error | −0.90 ps, −0.12% | −2.57 ps, −0.24% | −0.80 ps, +0.14% |
| Codes held | 44, 45 | 25, 26 | 65, 66 |
| Transistor calibration codes and verdicts | 44 short, 45 long | 25 short, 26 long | 64 short, 65 short |
| Decision latency, DROP spare | 1.77 cycles, 1 | 1.78 cycles, 1 | 1.76 cycles, 1 |
| Retiming setup and hold margin | 289, 19.1 ps | 280, 26.2 ps | 295, 14.8 ps |
| Ten cycles: logic edges, step, slave error | 3 and 3; +1 and −1; −0.94 and −0.17 ps | 3 and 3; +1 and −1; −2.61 and −0.69 ps | 3 and 3; +1 and −1; −0.83 and +0.39 ps |
| ten_cycle_right_sign | 1 | 1 | 1 |
| Calibration CPU, transistor decks | 308, 311 s | 284, 274 s | 342, 336 s |
| Settling run CPU | 3389 s | 2824 s | 3875 s |
| Ten-cycle runs CPU | 607, 668 s | 540, 590 s | 680, 737 s |

Every row of the closed loop is met at every corner again: lock_typical, lock_every_corner, slave_delay_closed_loop, loop_ten_cycle_count and loop_ten_cycle_sign. The phase figures are those of the first redesign's run to the printed digits, because the line, detector and controller did not change. The held duty errors are smaller (−0.24 to +0.14% against +0.30 to +0.65%). At ss the duty started 5.3% narrow instead of wide, because the start values come from the stage alone and the amplifier at ss moves vctl in the first cycles; the loop settled from there.

The settling runs took 2824 to 3875 CPU s, no less than with the first redesign (2506 to 3552 s), so the lean stage did not shorten the critical path. line_mismatch took 1478, 1273 and 1789 CPU s. The spec check took 5026 s, the planted line fault 551 s, and the whole `.ci/run` 5614 s (94 minutes), over the 55 minutes CI must stay under. It ended SIGNOFF OPEN, exit 0.

## Clean-clone sign-off run with the first redesign

`.ci/run` on a clean clone of commit 27d2131 (empty HOME, 8 cores) ran the bench at every corner with the redesigned duty loop, the merged entry gates, the calibrated fitted line and the end after lock. Schematic figures, line fitted in the settling run, all transistors in the calibration's transistor decks and the ten cycles.

| Figure | tt | ss | ff |
|---|---|---|---|
| locked | 1 | 1 | 1 |
| Lock flag up | 163.7 ns | 137.4 ns | 189.9 ns |
| Start code, start slave error | 35, −10.3 ps | 19, −10.3 ps | 53, −10.1 ps |
| Start duty error (cycles 3 to 6) | +4.10% | +2.00% | +5.48% |
| Worst held slave and duty error | −0.90 ps, +0.30% | −2.57 ps, +0.65% | −0.80 ps, +0.38% |
| Codes held | 44, 45 | 25, 26 | 65, 66 |
| Transistor calibration codes and verdicts | 44 short, 45 long | 25 short, 26 long | 64 short, 65 short |
| Bridge latency set, master and slave | −3.42, 1.62 ps | −6.14, 1.52 ps | −2.09, 1.70 ps |
| Decision latency, DROP spare | 1.77 cycles, 1 | 1.78 cycles, 1 | 1.76 cycles, 1 |
| Retiming setup and hold margin | 289, 19.1 ps | 280, 26.2 ps | 295, 14.8 ps |
| Ten-cycle codes | 44, 45 | 25, 26 | 65, 66 |
| Ten cycles: logic edges, step, slave error | 3 and 3; +1 and −1; −0.94 and −0.17 ps | 3 and 3; +1 and −1; −2.61 and −0.69 ps | 3 and 3; +1 and −1; −0.83 and +0.39 ps |
| ten_cycle_right_sign | 1 | 1 | 1 |
| Calibration CPU, transistor decks | 310, 314 s | 281, 282 s | 346, 343 s |
| Settling run CPU | 2989 s | 2506 s | 3552 s |
| Ten-cycle runs CPU | 535, 539 s | 492, 410 s | 570, 554 s |

Every row of the closed loop is met at every corner in this run: lock_typical, lock_every_corner, slave_delay_closed_loop, loop_ten_cycle_count and loop_ten_cycle_sign. The settling run locked on the codes that the transistor detector had judged short and long, so the ten-cycle figures stand for the closed loop's own dither. At ss a slave code step is 1.92 ps (75.56 and 77.48 ps at codes 25 and 26 in the calibration decks), and the slave at the lower dither code sits 2.56 ps short of a quarter period, so the held slave error there is set by the code step.

The spec check took 4597 s, and the settling run with the redesigned duty loop set it: 2506 to 3552 CPU s against 1088 to 1768 s with the first cut after the same cuts, on 784 devices against 433, and each time point of the redesigned loop costs about three times as much. The line and mismatch benches ended after 33 minutes, and from then on the three settling runs ran alone. The whole `.ci/run` took 4938 s (82 minutes), with make test, the planted line fault (310 s) and the spec check. That is over the 60 minutes CI must stay under, and it stands on the pending list. The run ended SIGNOFF FAIL for one reason only: the four pending rows of the closed loop had nothing failing under them, and they are now removed.

The earlier clean-clone run of commit 20179cc, with the first-cut duty loop and before the calibration, locked at tt and ff only, with the fitted loop one code long of the transistor detector's codes, so it printed no ten-cycle figure.

## Failures met

- **Code buffers left out of the settling run.** The code bus and ld drive no transistor in the settling run, because the fitted line takes the code inside Icarus, so we left their fifteen kit buffers out (5% of the CPU time). The deck then found no operating point at ff and −40 °C (gmin, source stepping and the transient operating point all failed), while the same deck with the buffers found it in 5 s. The buffers are back. The tt figures below were measured with them left out. They do not drive the fitted line, so only the CPU time should differ, but the tt run has not been repeated with them.
- **The kit's buffer netlist.** The `BUFx2_ASAP7_75t_R` subcircuit that the kit's extracted SPICE gives has resistors of about 0.03 Ω. With it the operating point failed with the default solver, and with a bridge driving it the transient stalled at femtosecond steps. We take the buffer from the kit's CDL instead (`tools/kitcell.py`), which has the same devices without the extracted wiring, and add the estimated wire load like every other netlist.
- **Bridge ramps.** A 10 ps ramp on the controller's dac_bridge outputs into a kit buffer stopped the run with "timestep too small" at a later clock breakpoint, even without the buffer's parasitics. With 1 ps ramps the run goes through, and the kit buffer shapes the edge that the line sees.
- **One Icarus image a process.** A second d_cosim instance for the fitted line failed with "This VVP simulation has already run and can not be reused" and then crashed ngspice. The controller and the fitted line are now built into one image (`model/loop_fit_top.sv`).
- **Operating point of the settling run.** The deck had no operating point (gmin and source stepping failed) because of the bistable nodes of the detector and divider. `.options rshunt=1e9` gives one at every corner. It draws at most 0.7 nA a node, against the 9 µA pump current on the integrating nodes.
- **Receiver load.** The first settling run locked with the slave 5 ps long. With only the bridges on ck_m and ck_s, the receiver's outputs were 10.6 ps ahead of ck_r, whose dummy load is trimmed against a section's input, so the master locked one skew long. The settling run puts a section's input load (`line_load`) on ck_m and ck_s, as the transistor line does.
- **Bridge latency counted per section.** The fitted line first took the bridge latency off each section's table entry, so the master (four entries) lost it four times and the slave once. It is taken off each path once.
- **Duty start (first cut).** The integrating nodes set from the open-loop sweep (vctl of 0.449 V) started the strobe near 60%, not 55%, because the ramp's held start level vq also needs setting and the first cycles still move. vctl of 0.460 V with vq of 0.197 V gives 55.5% over the third to sixth cycles at tt, which the bench prints as `start_duty_error_pct`.
- **Time reversal in the co-simulation.** ngspice rejects a step after a digital event now and then, and the Icarus shim, which cannot roll back, reports a time reversal of tens of femtoseconds as an error. The bench tolerates reversals of 1 ps or less and fails on any larger one.
- **4 ps step with the redesigned duty loop.** A 12 ns cut of the merged settling deck at tt (commit 27d2131, fitted line with the sampling points) ran through at the 2 ps largest step (7650 time points, 200 s) and stopped with "timestep too small" at 0.66 ns at 4 ps, the same collapse the duty loop notes describe (Step collapse). The settling run keeps 2 ps, so its CPU cannot be cut by the step while that collapse is not traced.
- **Step of the settling run.** At a 2 ps largest step the fitted line's input bridge placed each edge up to one step late, so the slave error it showed moved by about 0.5 ps against a 1 ps step. The settling run uses 2 ps and the ten transistor cycles 1 ps, and the sampling points below now place every fitted input edge alike.
- **Operating point of the ten-cycle decks.** With `.ic` on every latch the transient operating point found one at ff and −40 °C but not at tt, where the second solve after the co-simulation's time-zero events failed. The supply ramp start fixed it at tt, ss and ff (see Start of every run), and the ten-cycle runs are on by default.
- **The preloaded vote made the step.** The first ten-cycle run started with the synchroniser and vote preloaded with a short decision, so the code moved at the first logic edge whatever the transistor detector said. With the two-flop synchroniser a decision needs three logic edges after the detector's first whole line transit, which ten reference cycles cannot hold. The synchroniser is replaced by one retiming flop, and the wrapper leaves the vote one sample short.
- **Settling run at ff without an operating point.** With the section copies in place, the settling deck at ff and −40 °C failed gmin stepping, source stepping and the transient operating point with NaN on every node. The cause was the first-cut duty loop, whose Newton start with the full supply is not dependable at −40 °C (see Start of every run). The fix is the supply ramp start.
- **ld before the first input edge loaded nothing.** The first ramp start held ld high for 120 ps, before the first input edge, and every section kept the code 0 that the ramp left. The capture flop samples ld on a rising edge of the section's own output, so ld now spans the first three input periods, and the bench checks every section's latches at the start of the ten cycles.
- **Edges made by the ramp.** The divider's output rose at 36 ps while the supply ramped, which the controller would have taken as a logic edge. The wrapper holds the controller's start state until after ld falls, and the ten cycles are counted from the first logic edge after that.
- **Fitted loop long of the transistor loop.** The fitted loop held codes one to two above those where the transistor detector balanced (46 and 47 against 44 and 45 at tt). The fitted fb came 5.7 ps early at the same code, because the tap buffers behind the bridges see ideal edges (2.9 ps) and the master's sections in a chain are longer than four entries of the slave's table (2.1 ps). The bench now sets each path's latency against two short transistor decks at the corner and takes the ten-cycle codes from the transistor detector's verdicts there (see Fitted line against the transistor line).
- **Fitted edges moved from cycle to cycle.** At the 2 ps step the input bridges see each edge at the first time point after its crossing, so the fitted fb and sout moved by 1.4 ps from cycle to cycle in the first nanoseconds, more than a slave code step, and later sat up to a step late by an amount that followed the deck's time steps. A source that drives only its own resistor now puts breakpoints just after the receiver's crossings, taken from the transistor decks, and the fitted edges move by less than 0.005 ps.
- **Lost pulses of the fitted line.** d_cosim drops the input edges queued behind an output event that cuts its analog step short, and the fitted master's output edges come a few ps before the next input edge at lock. At ss every other pulse of sout and mfit was lost for 9 ns. The co-simulation's output delay is now 40 ps and is taken off the fitted paths, so no output event comes near an input edge (see Lost pulses).
- **Duty start after the ramp.** The duty loop's `.ic` values gave 55.5% over the third to sixth cycles with the old start, and 50.9% at tt with the ramp, falling from 80.9% in the first cycle. With the ramp the same values made no strobe pulse at ss after the sixth cycle. The start is now set per corner (see Duty loop start).
