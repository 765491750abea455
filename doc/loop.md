# Closed loop

## Runs

The closed loop is judged by the `loop` bench (`benches/loop.py`) at 3.2 GHz, with the input clock from 50 Ω with 20 ps edges at 50% duty and the strobe into 20 fF. A whole settling run with every block as transistors costs far more than 30 CPU minutes a corner (see below), so the bench uses the two runs that the specification allows in its place. Every figure it prints belongs to one of them.

- **Settling run.** The receiver, detector, divider, duty loop and kit buffers are transistors, and the controller runs in Icarus through d_cosim. The master and slave line is a delay per code (`model/line_fit.sv`) fitted at the same corner. The bench measures the section delay of the transistor line at every coarse code and at every fine code around the start and lock points (the line bench's decks), interpolates linearly between them, and writes one entry per code. The controller starts from the code whose slave delay lies nearest a quarter period less 10 ps, and the duty loop starts wide of its lock point (`.ic` on vc, vr, vctl and the control stage's held start level vq, about 5% at tt). The run lasts 280 ns. It prints `locked`, the lock time, the worst slave and duty errors over the last 32 cycles and the codes held there.
- **Ten reference cycles on transistors.** Everything is transistors: the four master sections, the slave, the receiver, detector, divider, duty loop and kit buffers, with the controller in d_cosim. The run starts at the lower of the two codes held at the end of the settling run, with every section's code latches and the duty loop's integrating nodes preset to the settled state. The controller's synchroniser and vote are preloaded with a "short" decision (the `PRELOAD` parameters of `ctrl`), so a step falls inside the ten cycles. The run prints the number of logic-clock edges, whether the transistor detector itself says short (`ten_cycle_dec_short`), the code step, and `slave_error_ps`, the worst slave error on transistors over the ten cycles.

A row's figure names its run: `locked` comes from the settling run and `slave_error_ps` from the ten transistor cycles.

Both runs write their waveforms into the run folder. The settling run also writes `lock_trace.csv`, from which `tools/plot_lock.py` draws the lock transient.

## CPU time

The CPU times below are from the whole sign-off run (`signoff run signoff/strobe.toml` in `.ci/run`, clean clone of commit c113836), with the loop at three corners and the line bench at six running together on 8 cores. That run took 2471 s of wall time for its spec checks.

| Part | CPU time | Simulated |
|---|---|---|
| Line table at the corner (four decks of the line bench, two at a time) | about 4 min | 17 codes and 14 fine codes, 3 periods each |
| Settling run | 1631 s | 280 ns at a 2 ps largest step |
| Ten reference cycles on transistors | 422 s | 3.3 ns at a 1 ps largest step |

The ten transistor cycles cost about 130 CPU seconds per simulated ns, with the operating point. A whole settling run on transistors (280 ns) would therefore take about 37,000 CPU seconds, roughly ten hours a corner. This is an estimate from the measured cost per ns; that run was not made. It is far over the 30 minutes a corner that the specification allows before the two-run scheme, so the scheme serves.

## Results at tt

The figures come from the same sign-off run.

| Figure | Value | Run |
|---|---|---|
| locked | 1 | settling run |
| Lock flag up | 229.9 ns | settling run |
| Start slave error | −9.6 ps (code 36) | fitted table at tt |
| Start duty error (third to sixth cycle) | +4.54% | settling run |
| Worst slave error over the last 32 cycles | +2.65 ps | settling run |
| Worst duty error over the last 32 cycles | +0.67% | settling run |
| Codes held | 47, 48 | settling run |
| Logic-clock edges, detector decision, code step | 2, short, +1 | ten transistor cycles |
| slave_error_ps | +2.31 ps | ten transistor cycles |

The slave error sits between +1.4 and +2.7 ps while the code dithers, in both runs, so the lock point lies about 2 ps long of a quarter period. The detector's offset (−0.1 ps in the clocking bench) does not explain it. The sum of the reference skew, the slave's dummy load against a real next section and the detector's aperture with the line's own edges has not been broken down yet.

![Lock transient at tt](lock_transient.png)

The plot is drawn by `tools/plot_lock.py` from the settling run's `lock_trace.csv` of an earlier `signoff sim signoff/strobe.toml loop --corner tt`, which differed from the sign-off run only in `rshunt=1e10` and gave the same lock time and held errors to within 0.01 ps and 0.01%. The dashed line marks lock.

## Other corners

At ss the settling run's phase loop locked (lock flag at 185 ns, slave error within 1.7 ps over the held cycles) but the strobe duty stayed 36 to 43% away from 50% (36% in the sign-off run), so `locked` is 0 and the transistor cycles are not run. The duty loop has been designed at tt only. Note that the lock flag rose although the duty was far off: the converter's window flag says only that vc and vr are close, which is the case that the plan's "duty locked" qualification is meant to catch.

At ff the settling run locked at 241 ns with the slave within 0.98 ps and the duty within 1.36% over the held cycles (sign-off run). The ten transistor cycles then failed: the whole transistor deck has no operating point at ff and −40 °C, even with `rshunt=1e9`, and the run stops before its first step. A trial of the same deck with `uic` (every node but the preset ones at 0 V) passed its first 0.2 ns; that start has not been made part of the bench or run through the ten cycles yet.

## Failures met

- **The kit's buffer netlist.** The `BUFx2_ASAP7_75t_R` subcircuit that the kit's extracted SPICE gives has resistors of about 0.03 Ω. With it the operating point failed with the default solver, and with a bridge driving it the transient stalled at femtosecond steps. We take the buffer from the kit's CDL instead (`tools/kitcell.py`), which has the same devices without the extracted wiring, and add the estimated wire load like every other netlist.
- **Bridge ramps.** A 10 ps ramp on the controller's dac_bridge outputs into a kit buffer stopped the run with "timestep too small" at a later clock breakpoint, even without the buffer's parasitics. With 1 ps ramps the run goes through, and the kit buffer shapes the edge that the line sees.
- **One Icarus image a process.** A second d_cosim instance for the fitted line failed with "This VVP simulation has already run and can not be reused" and then crashed ngspice. The controller and the fitted line are now built into one image (`model/loop_fit_top.sv`).
- **Operating point.** The whole deck had no operating point (gmin and source stepping failed) because of the bistable nodes of the detector, divider and code latches. `.options rshunt=1e10` gave one at tt and ss, as it does in the clocking bench, but not at ff and −40 °C. The bench uses `rshunt=1e9`, which draws at most 0.7 nA a node, against the 9 µA pump current on the integrating nodes.
- **Receiver load.** The first settling run locked with the slave 5 ps long. With only the bridges on ck_m and ck_s, the receiver's outputs were 10.6 ps ahead of ck_r, whose dummy load is trimmed against a section's input, so the master locked one skew long. The settling run now puts a section's input load (`line_load`) on ck_m and ck_s, as the transistor line does.
- **Bridge latency counted per section.** The fitted line first took the bridge latency off each section's table entry, so the master (four entries) lost it four times and the slave once. It is now taken off each path once.
- **Lock time.** In the same run the code reached its lock point at 183 ns and would have qualified lock at about 273 ns, after the 260 ns run ended. With the two fixes above the travel is shorter and the run lasts 280 ns.
- **Duty start.** The integrating nodes set from the open-loop sweep (vctl of 0.449 V) started the strobe near 60%, not 55%, because the ramp's held start level vq also needs setting and the first cycles still move. vctl of 0.460 V with vq of 0.197 V gives 55.5% over the third to sixth cycles at tt, which the bench prints as `start_duty_error_pct`.
- **Time reversal in the co-simulation.** ngspice rejected a step after a digital event twice in a 280 ns run, and the Icarus shim, which cannot roll back, reported a time reversal of 13 and 54 fs as an error. The bench tolerates reversals of 1 ps or less and fails on any larger one.
- **Step of the settling run.** At a 1 ps largest step the settling run costs about 9 CPU seconds per ns. At 2 ps it costs half, and the fitted line's input bridge then places each edge up to one step late, so the slave error it shows moves by about 0.5 ps. The settling run uses 2 ps; the ten transistor cycles use 1 ps.
