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

This is the first cut: every analog block as transistors designed at the typical corner, the controller's fine tracking, and the closed loop locked at tt. Everything not yet met or not yet built is listed in `signoff/pending`, which CI prints.

The closed loop is judged by two runs, as the specification allows where a whole transistor settling run would take over 30 minutes a corner (about ten CPU hours here). The settling run has the line fitted to the line bench at the same corner and every other block as transistors. Ten reference cycles then run with every block as transistors, started in lock. The closed-loop figures below come from the whole sign-off run (`signoff run signoff/strobe.toml` in `.ci/run` on a clean clone of commit c113836), which starts the slave 9.6 ps short of its lock point and the strobe duty 4.5% wide of it. That run ends `SIGNOFF OPEN`: lock_typical and both range rows are met, and every other row is on the pending list.

### Results

Every figure below comes from the schematic (transistors, with 0.15 fF on every internal net and no mismatch) unless it says otherwise. The run column names the bench in `benches/`, run through `signoff sim` at the corner given. The loop and line benches are in `signoff/strobe.toml`; the clocking and duty benches were run with a configuration that lists only their block's leaves, and are not in the sign-off configuration yet.

| Figure | Value | Limit or budget | Run |
|---|---|---|---|
| Closed loop locked, settling run | 1 | 1 | `loop`, tt, settling run (line fitted to the line bench at tt, every other block transistors) |
| Closed loop at ss and ff | ss: phase locked, duty 36% off, locked 0; ff: settling run locked 1, transistor cycles found no operating point | | `loop`, ss and ff, settling run (see `doc/loop.md`) |
| Lock flag up after reset release | 229.9 ns | | `loop`, tt, settling run |
| Worst slave error over the held cycles | +2.65 ps (codes 47 and 48) | ±6 ps | `loop`, tt, settling run |
| Worst duty error over the held cycles | +0.67% | ±1.5% | `loop`, tt, settling run |
| Slave error, ten reference cycles on transistors | +2.31 ps | ±6 ps | `loop`, tt, transistor run |
| Detector decision and code step in those cycles | short, +1 | short, +1 | `loop`, tt, transistor run |
| Coarse steps spare at 3.2 GHz | 5.74 (tt), 3.37 (ss), 8.24 (ff) | ≥ 1 | `line`, 25, 125 and −40 °C |
| Coarse steps spare at 2.4 GHz | 6.92 (tt), 10.08 (ss), 3.56 (ff) | ≥ 1 | `line`, 25, 125 and −40 °C |
| Largest fine step | 1.50 (tt), 2.37 (ss, 125 °C, doubled wires) | ≤ 2.5 ps | `line` |
| Section insertion delay | 30.8 (tt), 37.7 (ss, −40 °C, doubled wires) | ≤ 50 ps at ss, −40 °C, doubled wires | `line` |
| Detector offset | −0.10 (tt), −2.2 (ss, −40 °C) | ≤ 2 ps | `clocking` |
| Receiver skew among ck_m, ck_s, ck_r | 0.03 ps | | `clocking`, tt |
| Duty error, 40 to 60% input, 2.4 and 3.2 GHz | −0.27 to +0.72% | ±1.5% | `duty`, tt, no mismatch |
| Preset error, 45 to 55%, 40 and 60% input, 3.2 GHz | −0.17 to +0.96% | ±1.5% | `duty`, tt, no mismatch |
| Duty settling from standby exit, fast lock on | 49.6 ns | 40 ns planned | `duty`, tt, 2.4 GHz |
| Duty loop power, 3.2 GHz | 0.127 mW | 0.35 mW planned | `duty`, tt |
| Receiver, detector, divider power, 3.2 GHz | 0.041, 0.021, 0.004 mW | 0.15, 0.05, 0.05 mW planned | `clocking`, tt |

The duty figures were read from the duty bench's waveforms with its own functions, because that run reached signoff's 30-minute time-out in its last case. The line, clocking and duty benches are described in `doc/line.md`, `doc/clocking.md` and `doc/duty_loop.md`, the closed loop and its CPU time in `doc/loop.md`, and the controller in `doc/controller.md`. `doc/design_review.rst` lists the faults found in the plan and what covers each.

![Lock transient at tt](doc/lock_transient.png)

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
| 3, 4 | FREQ_MIN, FREQ_MAX | bounds of the logic-clock count, scaled so that 2.4 and 3.2 GHz fit at both ends of the reg_clk range |
| 5 | TRIM | reserved for the per-byte deskew trim |

The first controller has fine tracking, the code-load strobe and the lock flag only. The register port, the frequency monitor, loss of lock and the coarse search are not built yet and stand in `signoff/pending`. The rules they must follow are set here: lol clears only on a STATUS read with reg_re asserted, the frequency count runs in the logic-clock domain and crosses to reg_clk by a handshake, and the monitor is held in reset through standby and judges only windows that ran wholly with the clock enabled.

## Commands

The project needs these tools on the PATH: `signoff` (the sign-off command), ngspice 45, xschem, Icarus Verilog and Python 3 with the packages in `requirements.txt`. Only a last line of `SIGNOFF PASS` from `signoff run signoff/strobe.toml` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list.

| Job | Command |
|---|---|
| Closed loop at tt, printing its figures | `make loop CORNER=tt` |
| Tests (what CI calls) | `make test` |
| Whole sign-off | `make signoff` |

`make all` netlists the xschem leaves into `build/cells`, copies the hand-written levels into `build/spice`, takes the kit's BUFx2_ASAP7_75t_R from the kit's CDL into `build/kit`, adds 0.15 fF ({cwire}) on every internal net of all three, and compiles the controller. Python packages are taken from PyPI as named in `requirements.txt`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | leaf cells as xschem schematics, kept by hand, with the reason for each size beside its device |
| `xschem/` | the FinFET symbols of the project |
| `spice/` | hand-written levels above the leaves |
| `benches/` | signoff command benches and their measurement code |
| `rtl/` | the controller in SystemVerilog |
| `model/` | behavioural models fitted to the benches |
| `tests/` | pytest tests of the measurement code, build steps, controller and plot readers |
| `doc/` | design notes, the review table and the plots |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tools/` | build steps (wire loads, the kit buffer from the kit's CDL), schematic writers and plot scripts |
