# khora-strobe

khora-strobe is a quarter-cycle strobe DLL for the PHY of a wide stacked-memory interface. It takes a forwarded clock of 2.4 to 3.2 GHz and returns a strobe delayed by a quarter period into 20 fF, at 50% duty or a preset, with lock and loss-of-lock flags. It is a pre-layout design on the ASAP7 FinFET models at 0.7 V.

A master line of four identical sections is locked to one period by a bang-bang loop. A fifth section, the slave, takes the same code and so delays the clock by a quarter period. The slave drives the strobe driver, which sits inside a fast-locking pulsewidth control loop that sets the duty. The controller runs from the clock divided by four.

```
               +-------------------- master line, one code --------------------+
 clk_in --RX--+--> SEC0 --> SEC1 --> SEC2 --> SEC3 --+                           |
 (50 ohm,     |                                      v                           |
  20 ps)      +--------------------------------> BBPD --> retime --> CTRL (SV) --+ code, ld
              +--> DIV4 -------------- logic clock -------------------^
              |
              +--> SEC4 (slave) --> control stage --> driver --+--> strobe (20 fF)
                                         ^                      | strobe, strobe_b
                                    error amp <-- vc, vr <-- pumps P, N <-- switched current
                                                    |                         ^
                                                    +--> VDDC (8 comparators) -+
```

## Status

The line, the receiver and the detector carry their real loads: every section output drives a real section input or an exact copy of one, and the detector's two inputs and the duty loop's input each come through a section input's tap buffer. The receiver outputs and the ends of the master and slave drive `section_input`, a section input whose deselected entry gates are merged by select state into two leaves at the summed fins, which moves no edge by more than 0.001 ps. The controller retimes the detector's decision in one flop and drops three samples after a move. The duty loop has been redesigned for corners and matching (`cells/duty_*.sch`, `spice/duty_loop.spice`), with a two-stage error amplifier, a fast-lock ladder that divides the supply around a buffered copy of vr so that its window holds the lock points under mismatch, window comparators that give logic levels, steered pumps that park at their own integrating node, and a lean control stage of 57 FinFETs whose switched-capacitor reference is held through standby. The closed loop carries it. Everything not yet met or not yet built is listed in `signoff/pending`, which CI prints.

The closed loop is judged by two runs, as the specification allows where a whole transistor settling run would take over 30 minutes a corner. The settling run has the line fitted to the line bench at the same corner and every other block as transistors. Before it, short decks set the fitted line's latency against the transistor line at the corner, and the transistor detector's own verdicts in those decks choose the two codes of the dither. Two runs of ten reference cycles with every block as transistors start beside the settling run at those codes, so that the transistor detector makes the step. Every deck starts from a supply ramp, so its operating point is found at every corner. The ten-cycle figures are printed only when the settling run held those same two codes. In the clean-clone sign-off run of commit 9a32ea4, with the lean control stage and working fast lock, the closed loop locked at tt, ss and ff, and at every corner both ten-cycle runs stepped the right way.

### Results

Every figure below comes from the schematic (transistors, with 0.15 fF on every internal net) and has no mismatch unless it says so, except the logic bench, whose figures come from the RTL around the loop model. The run column names the bench in `benches/` and the corner. `loop`, `model`, `line`, `line_mismatch` and `duty` are in `signoff/strobe.toml`. The model bench is the loop script stopping after the loop model, whose record it measures in short block decks at the corner; its figures come from the model, not from transistors. The duty bench runs there at every corner from standby exit: four runs that lock at 50%, the end presets at 3.2 GHz, and 12 mismatch seeds on the 3.2 GHz cases, both lock cases and the end preset nearest the limit. Its input duty is the duty at the duty loop's input (bench inverters), not at clk_in. The logic bench `rtl` is in `signoff/strobe.toml` too, with no corners. The control-stage bench runs from `benches/blocks.toml` (`make control-stage`), and so do the middle presets, every preset at 2.4 GHz and 48 seeds (`make duty-presets`).

| Figure | Value | Limit or budget | Run |
|---|---|---|---|
| Closed loop locked, settling run | 1 (tt), 1 (ss), 1 (ff) | 1 | `loop`, clean-clone sign-off run of commit a907c72 with the whole controller (the same figures as the runs of commits 9a32ea4 and 3355ab0) (line fitted to the line bench and set against the transistor line, see `doc/loop.md`) |
| Lock flag up after reset release | 163.7 ns (tt), 137.4 ns (ss), 189.9 ns (ff) | | same run |
| Worst slave and duty error over the held cycles | −0.90 ps, −0.07% (tt, codes 44 and 45); −2.57 ps, −0.24% (ss, codes 25 and 26); −0.80 ps, +0.18% (ff, codes 65 and 66) | ±6 ps, ±1.5% | same run |
| Ten transistor cycles: logic edges, right sign, worst slave error | 3 and 3, 1, −0.94 and −0.17 ps (tt); 3 and 3, 1, −2.61 and −0.69 ps (ss); 3 and 3, 1, −0.83 and +0.39 ps (ff) | 2 to 3 edges, 1, ±6 ps | `loop`, same run |
| Decision retiming margin, setup and hold | 289 and 19.1 ps (tt), 280 and 26.2 ps (ss), 295 and 14.8 ps (ff) | | `loop`, same run |
| Coarse steps spare at 3.2 GHz | 6.43 and 4.89 (tt), 4.71 and 3.31 (ss), 8.20 and 6.31 (ff), at −40 and 125 °C | ≥ 1 | `line`, clean-clone sign-off runs of commits 20179cc, 27d2131 and d1479db (same figures) |
| Coarse steps spare at 2.4 GHz | 5.91 and 8.08 (tt), 8.43 and 10.18 (ss), 3.61 and 5.97 (ff), at −40 and 125 °C | ≥ 1 | same run |
| Largest fine step | 1.41 and 1.53 (tt), 1.76 and 1.92 (ss), 1.16 and 1.43 (ff), at −40 and 125 °C; 2.36 (ss, 125 °C, doubled wires) | ≤ 2.5 ps | `make line-fine` at each corner, commit 73ded7a; the doubled-wire figure from the line bench before the fine sweeps left it |
| Section insertion delay | 28.8 (tt), 38.4 (ss, −40 °C, doubled wires) | ≤ 50 ps at ss, −40 °C, doubled wires | `line` |
| Slave minus a quarter period at the lock code, 2.4 GHz, mismatch | −1.29 to +1.83 ps (tt), −2.14 to +1.69 ps (ss), −1.47 to +0.93 ps (ff) | ±6 ps | `line_mismatch`, 8 seeds, clean-clone sign-off runs of commits 27d2131, d1479db and 9a32ea4 (same figures) |
| σ of slave minus a quarter of the master, mismatch | 0.62 ps (tt), 1.03 ps (ss), 0.23 ps (ff) over 8 seeds | 1.0 ps planned | `line_mismatch`, same run |
| Slave minus a quarter of the master, nominal cascade | −0.62 (tt), −0.86 (ss), −0.52 ps (ff) | | `line_mismatch`, same run |
| Detector offset with the section loads | +0.05 ps (tt), −0.52 ps (ss, −40 °C), +0.16 ps (ff, 125 °C, 0.665 V) | ≤ 2 ps | `clocking` (`make clocking` and the crossing targets) |
| Duty error at 50% from standby exit, nominal and 8 seeds | −0.516 to +0.540% (tt), −0.608 to +0.587% (ff); at ss −0.488 to +0.438% from 60% input, and from 40% input −1.315% in one seed while the lock cases and three seeds still drift by 0.28 to 0.58% | ±1.5% | `duty`, `signoff sim` of the sign-off set at commit c18b91f, 2.4 and 3.2 GHz with 40 and 60% input at the duty loop's input (bench inverters), not at clk_in, seeds on both 3.2 GHz lock cases |
| End preset error from standby exit, nominal and 4 seeds | −0.998 to +0.675% (tt), −0.786 to +1.021% (ff); −3.259 to +0.041% at ss, where 55% from 40% input (at the duty loop's input) ends short | ±1.5% | same run |
| Duty relock from standby exit, within ±1.5% | 7.92 to 12.52 ns (tt), 9.77 to 15.83 ns (ff), 23.27 and 32.55 ns (ss, 60% input; none from 40% input) | 40 ns share of relock planned | same run |
| Window flag high over the figure's cycles, every case and seed | 100% at tt, ss and ff | 100% (own row duty_window_held) | same run |
| Window edges on vc − vr, nominal and σ over 30 draws | +29.9 (1.8) and −46.9 (2.6) mV at tt, +30.2 (2.8) and −45.9 (3.9) mV at ss, +31.4 (1.8) and −49.1 (2.6) mV at ff | every lock point inside with 3σ offsets | DC sweeps of the bias cell and the window part of `duty_vddc`, commit c18b91f (`doc/duty_loop.md`, Window flag) |
| Duty relock with fast lock off | 174.5 ns (3.2 GHz, 60% input), 116.7 ns (2.4 GHz, 40% input) | | `make duty-fast-lock-off`, tt, on the loop before the fast-lock fix (commit 4c608e6) |
| 45% preset error, pumps with their own park buffers | +0.13 to +0.22% (tt, ff), +0.03 to +0.34% (ss) over vc − vr of −15 to +25 mV | | block decks in `doc/duty_loop.md`, 3.2 GHz |
| Duty loop ζ and ωn/2π, from the loop equations | 0.99, 71.7 MHz (tt); 1.27, 39.1 MHz (ss); 0.81, 136.1 MHz (ff), with C = 6.5 pF, A0 of 8.7, 5.8 and 11.9 and Kc 1.15 /V | 0.7 to 1, 20 to 45 MHz | block AC and DC decks in `doc/duty_loop.md` (Loop numbers), schematic |
| Strobe insertion delay, slave output to strobe, 2.4 and 3.2 GHz | 163 and 143 ps (tt), 191 and 180 ps (ss), 145 and 124 ps (ff); 201 and 198 ps (ss, −40 °C), 149 and 131 ps (ff, 125 °C, 0.665 V) | datasheet figure, at most T/2 (208 and 156 ps) planned | `control_stage`, 50% input, vctl = vdd/2 |
| Control stage duty per volt, 40 to 60% input, 2.4 and 3.2 GHz | 1.07 to 1.44 (tt), 0.71 to 1.76 (ss), 1.15 to 1.33 (ff) per volt | | `control_stage` |
| Control stage range at 3.2 GHz, 50% input | 73.1 to 23.2% (tt), 63.8 to 23.9% (ss), 74.9 to 24.4% (ff) | 76 to 24% | `control_stage`, vctl = vdd/2 ± 0.25 V |
| Control stage and driver power at 3.2 GHz | 0.175 mW (tt), 0.157 mW (ss), 0.192 mW (ff) | 0.2 mW at tt planned | `control_stage` |
| Control stage ready after standby exit, within 2% | 2.99 ns (tt), 3.30 ns (ss), 2.67 ns (ff) | 5 ns | `control_stage` |
| Cold lock to both the phase and duty limits, worst of 2.4, 2.8 and 3.2 GHz from 40 and 60% input | 162.6 ns (tt), 110.9 ns (ss), 165.9 ns (ff) | ≤ 600 ns | `model`, `signoff sim` at commit c18b91f, loop model on records measured at the corner (model) |
| Relock from standby exit to both limits, fast lock on | 21.8 ns (tt), 12.8 ns (ff); no figure at ss, where the 55% preset from 40% input never comes within 1.5% (the stage's wide end), the other cases 33.9 to 41.9 ns | ≤ 64 ns, 32 ns stretch | same runs |
| Relock with fast lock off | 284.4 ns (tt), 178.1 ns (ff); 149.7 to 471.9 ns at ss over the cases that settle | | same runs |
| Model against the settling run, phase and duty | 0.42 and 5.69% (tt), 1.31 and 14.77% (ss), 2.00 and 5.54% (ff) | ≤ 20% | `loop`, `signoff sim` at commit 6aafd9c and the clean-clone sign-off run of commit 01c943e (same figures), model on records measured at the corner against the settling run |
| Logic bench: failed checks, cases | 0 failures and 28 cases, with 3 listed misses: cold lock on the ss table from 40% input never asserts lock, because the ss record's duty loop locks outside the window (the duty loop's ss miss) | 0, at least 8 | `rtl`, clean-clone sign-off run of commit a907c72, RTL around the loop model with typed-in records (model, not transistors) |
| Controller flops | 154 | ≤ 250 | Yosys generic synthesis of `rtl/` |
| Control stage and driver random jitter, estimate from .noise sensitivities | 0.42 ps falling and 0.28 ps rising (3.2 GHz), 0.60 and 0.41 ps (2.4 GHz) an edge | 0.3 ps planned | hand estimate in `doc/control_stage.md`, tt |

The line figures are described in `doc/line.md`, the receiver and detector in `doc/clocking.md`, the crossings run so far in `doc/crossings.md`, the redesigned duty loop in `doc/duty_loop.md` and its control stage in `doc/control_stage.md`, the closed loop and its CPU time in `doc/loop.md`, the controller in `doc/controller.md`, the loop model, its bench and its agreement with the transistors in `doc/model.md`, and every row with the wire loads doubled in `doc/wire_loads.md`. `doc/design_review.rst` lists the faults found in the plan and the first cut, and what covers each.

### Sign-off time

The clean-clone `.ci/run` of commit ba5bd08, the first with the model bench and its planted fault, took 77.8 minutes on 8 cores. Its ten-cycle run at the lower code at tt took 599 CPU s, which scales the run to about 90 minutes on the slower of the machines it has run on, over the 85 minutes allowed with every bench. The specification's aim of 30 minutes is not reached: the closed loop is judged by three transistor settling runs of 2,400 to 3,300 CPU seconds each, at a 2 ps step that the kit model needs (a larger step collapses on an invalid operation inside the model's evaluation), and the duty bench with its seeds takes about 2,900 to 3,700 CPU seconds a corner. The CPU of each bench is in `doc/loop.md` (CI time against the budget).

![Lock transient at tt](doc/lock_transient.png)

![Duty loop from standby exit at tt](doc/duty_transient.png)

![Cold lock and relock from the loop model at each corner](doc/model_lock.png)

## Ports and registers

| Port | Dir | Meaning |
|---|---|---|
| clk_in | in | Forwarded clock, 2.4 to 3.2 GHz, 40 to 60% duty |
| rst_n | in | Asynchronous reset, released synchronously inside |
| stby | in | Standby; every delay code is kept |
| reg_clk, reg_we, reg_re, reg_addr[2:0], reg_wdata[7:0], reg_rdata[7:0] | in, out | Register port on the host's free-running reg_clk of 50 to 200 MHz |
| strobe | out | Quarter-period strobe into 20 fF |
| lock, lol, oor | out | Locked; loss of lock, held until STATUS is read; input clock out of range or stopped |
| vdd, vss | supply | 0.7 V ±5% |

| Address | Register | Fields |
|---|---|---|
| 0 | CTRL | duty preset [2:0] (0 to 4 give 45, 47.5, 50, 52.5, 55%, reset 2), fast-lock enable [3] (reset 1) |
| 1 | CODE | master code, read only, captured by a handshake |
| 2 | STATUS | lock, lol, oor, duty locked, controller state [2:0]; a read with reg_re high clears lol |
| 3, 4 | FREQ_MIN, FREQ_MAX | bounds of the logic-clock count over 64 reg_clk cycles divided by 8 (reset 0 and 255), so that 2.4 and 3.2 GHz fit at both ends of the reg_clk range |
| 5 | TRIM | reserved for the per-byte deskew trim |

The controller (`rtl/`, controller notes) searches the coarse code upwards from the minimum after reset, tracks with a vote of four fresh samples, asserts lock after eight updates with the duty locked, and after standby exit after two. It sets lol after four moves in a row one way and restarts the search, and a frequency monitor in the logic-clock domain, read through a handshake on reg_clk, sets oor for a count outside FREQ_MIN to FREQ_MAX or a stopped clock. The loop model (`model/`, model notes) is the analog plant around it, stepped once per input period, and the logic bench `rtl` closes both loops around it with cocotb driving the RTL under Icarus.

## Commands

The project needs these tools on the PATH: `signoff` (the sign-off command), ngspice 45, xschem, Icarus Verilog and Python 3 with the packages in `requirements.txt`. Only a last line of `SIGNOFF PASS` from `signoff run signoff/strobe.toml` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list.

| Job | Command |
|---|---|
| Closed loop at tt, printing its figures | `make loop CORNER=tt` |
| Logic bench around the loop model | `make logic` |
| Model bench at one corner: block decks, the model's record, cold lock and relock | `make model CORNER=tt` |
| Every transistor bench with the wire loads doubled, at tt, ss and ff | `make wire-loads` |
| Tests (what CI calls) | `make test` |
| Whole sign-off | `make signoff` |
| Line over 32 mismatch seeds | `make line-mismatch-32 CORNER=tt` |
| Fine sweeps, DNL and largest fine step at both temperature ends | `make line-fine CORNER=tt` |
| Duty loop from standby exit, the sign-off set with its 12 seeds | `make duty CORNER=tt` |
| The middle presets, every preset at 2.4 GHz and 48 seeds | `make duty-presets CORNER=tt` |
| The same at tt with fast lock off | `make duty-fast-lock-off` |
| Control stage, open-loop sweep | `make control-stage CORNER=tt` |
| Duty transient plot from a duty bench run | `build/venv/bin/python tools/plot_duty.py WAVES.txt SUPPLY TITLE OUT.png` |

`make all` builds the Python environment in `build/venv` from the pinned `requirements.txt`, netlists the xschem leaves into `build/cells`, copies the hand-written levels into `build/spice`, takes the kit's BUFx2_ASAP7_75t_R from the kit's CDL into `build/kit`, adds 0.15 fF ({cwire}) on every internal net of all three, and compiles the controller. Python packages are taken from PyPI as named in `requirements.txt`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | leaf cells as xschem schematics, kept by hand, with the reason for each size beside its device |
| `xschem/` | the FinFET symbols of the project |
| `spice/` | hand-written levels above the leaves |
| `benches/` | signoff command benches, their measurement code, the controller's bench wrapper and the development configuration `blocks.toml` |
| `rtl/` | the controller in SystemVerilog |
| `model/` | the loop model in Python, and the fitted line and its image for the settling run |
| `tests/` | pytest tests of the measurement code, build steps, controller, loop model, logic bench judges and plot readers; test inputs and planted faults in `tests/cases/` |
| `doc/` | design notes, the review table and the plots |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tools/` | build steps (wire loads, the kit buffer from the kit's CDL) and plot scripts |
