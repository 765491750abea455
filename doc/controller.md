# Controller

The controller (module `ctrl`, rtl/ctrl.sv) owns the delay code of the master and slave lines, the code-load strobe, the lock, loss-of-lock and out-of-range flags, the duty presets and the register port. Its tracking loop runs on the logic clock from the divide-by-four, and its register port and clock monitor run on the host's reg_clk. It is written as five modules, one a file:

| Module | Clock | Contents |
|---|---|---|
| `ctrl` | both | Reset release in each domain, the lock output, preset decoding |
| `ctrl_track` | logic clock | Coarse search, voted fine tracking, code load, lock qualification, loss of lock, duty locked |
| `ctrl_monitor` | both | Logic-clock count over 64 reg_clk cycles, stopped-clock watchdog, oor |
| `ctrl_regs` | both | Register port, code and state handshake, lol |
| `ctrl_sync` | any | Two-flop synchroniser |

Yosys (read_slang, generic synthesis) counts 154 flops against the 250 allowed. Every flop has one asynchronous reset and a plain if-else, as the logic flow's front end needs.

## Ports

| Port | Dir | Meaning |
|---|---|---|
| clk | in | Logic clock (div4 output) |
| rst_n | in | Asynchronous reset, released on the second edge of each clock |
| dec | in | Detector decision, high when the line is short |
| win | in | Both window comparators of the duty loop say inside |
| stby | in | Standby; clears lock without a clock and keeps the code |
| reg_clk | in | Host register clock, 50 to 200 MHz |
| reg_we, reg_re | in | Write and read enables, taken on the rising edge of reg_clk |
| reg_addr[2:0], reg_wdata[7:0] | in | Register address and write data |
| reg_rdata[7:0] | out | Read data, loaded on the edge that takes reg_re |
| code_m[6:0], code_s[6:0] | out | Master and slave code, coarse [6:3], fine [2:0] |
| ld | out | Code-load strobe |
| lock | out | Delay and duty loops locked, and the input clock in range |
| lol | out | Loss of lock, held until a STATUS read with reg_re |
| oor | out | Input clock out of range or stopped |
| fl_en | out | Fast-lock enable |
| pdn2, pdn1, pup1, pup2 | out | Duty presets 45, 47.5, 52.5 and 55% (all low for 50%) |

## Registers

| Address | Name | Bits | Reset | Access |
|---|---|---|---|---|
| 0 | CTRL | [2:0] duty preset, 0 to 4 for 45 to 55% in 2.5% steps; [3] fast-lock enable | 2, 1 | read, write; a preset above 4 leaves the preset as it was |
| 1 | CODE | [6:0] master code | 0 | read only, copied through a handshake |
| 2 | STATUS | [0] lock, [1] lol, [2] oor, [3] duty locked, [6:4] controller state | 0 | read only; a read with reg_re clears lol |
| 3 | FREQ_MIN | [7:0] lowest scaled count in range | 0 | read, write |
| 4 | FREQ_MAX | [7:0] highest scaled count in range | 255 | read, write |
| 5 | TRIM | reserved for the deskew trim | 0 | reads 0, writes ignored |

The scaled count is the number of logic-clock cycles in 64 reg_clk cycles, divided by 8, which is 2·f_in/f_reg. The host sets FREQ_MIN and FREQ_MAX for its own reg_clk. Logic-clock cycles in a window of 64 reg_clk cycles:

| reg_clk | 2.4 GHz | 3.2 GHz | 2.0 GHz | 3.6 GHz |
|---|---|---|---|---|
| 50 MHz | 768 | 1024 | 640 | 1152 |
| 100 MHz | 384 | 512 | 320 | 576 |
| 200 MHz | 192 | 256 | 160 | 288 |

The register values are these counts divided by 8 (96 and 128 at 50 MHz, 24 and 32 at 200 MHz for 2.4 and 3.2 GHz). At 200 MHz one step of the scaled count is 3.1% of 3.2 GHz, which is fine enough to tell 3.2 from 3.6 GHz. The reset values leave the range open, so only a stopped clock sets oor until the host writes the limits.

The controller state is 0 while reset releases, 1 in the first phase of the search, 2 in the second and 3 in fine tracking.

## Sequences

| Event | What the controller does |
|---|---|
| Reset release | Code 0 loaded with ld, coarse search phase one |
| Search phase one | Coarse step (+8) every 8 logic cycles until the vote reads short |
| Search phase two | Coarse step every 8 logic cycles until the vote reads long, then one coarse step back and fine tracking |
| Fine tracking | One fine step per vote of three or four samples out of four; a tie holds |
| Lock | After 8 updates without two moves the same way (2 after standby exit on a code that held lock), duty locked and oor low |
| Loss of lock | Four moves in a row one way while locked: lol set, search restarts from code 0 |
| Code end | A coarse step past coarse 15, or a fine step past 127 or below 0: search restarts from code 0 |
| oor changes | Either way: search restarts from code 0; lock stays low while oor is high |
| Standby | Lock clears at once, the code and state are kept, the monitor is held in reset |
| Standby exit | Fresh vote on the held code, short requalification, duty-locked wait restarts |
| CTRL write | Preset and fast-lock enable change at once, the duty-locked wait restarts |

## Coarse search

The search starts from the minimum code because the sampled level is ambiguous over a period. The detector reads the master output at the reference edge, so it reads high only while the line is short of one period by less than the input's high time. A line far shorter than a period reads low, as a long one does, and a binary search could lock at two periods. Phase one therefore raises the coarse code until the line reads short, and phase two raises it until it reads long. Fine tracking starts one coarse step back, below the period.

Each step is followed by 4 dropped samples and a vote on the next 4, so the search steps every 8 logic cycles and reads only samples taken three or more cycles after its step. A step is one section pair in each of four sections, so the master's coarse step is four pair delays. It must stay below the shortest high time at the detector (40% of the period, 125 ps at 3.2 GHz). The largest coarse step of a section is 11.1 ps at ss and 125 °C (line bench, clean-clone sign-off run of commit 9a32ea4, schematic), 44 ps for the master, so phase one cannot step over the high window. A vote of four samples in phase one reads short on three or more, and a tie steps on. In phase two a vote reads long on three or more long samples, and a tie steps on too.

The search takes at most 16 steps (128 logic cycles, 213 ns at 2.4 GHz). If the code reaches the end of the coarse range without a long reading, the range misses the period and the search starts again from code 0, so lock is never claimed.

## Fine tracking

dec is taken by one flop on the logic clock (`dec_sample`). The detector's retiming flop runs on the reference clock and the divider on the same receiver output, so dec always changes at the same phase of the logic clock and a synchroniser is not needed. That phase margin is measured by the loop bench at every corner it runs (see below). win comes from the duty loop's comparators, which have no fixed phase, and keeps its two-flop synchroniser.

After every code move the next DROP samples are dropped. The next four samples are then counted. When three or more say short, the code goes up by one, and when three or more say long, it goes down by one. A tie of two against two is an update without a move, and the next four samples are voted at once, since the code did not change. The code is a plain 7-bit number, so a fine carry goes into the coarse field. The slave code equals the master code. The master code is not split between sections (n in some, n + 1 in others), because the slave error is met with whole codes (line notes).

An update therefore takes DROP + 4 = 7 logic cycles after a move (8.75 ns at 3.2 GHz, 11.7 ns at 2.4 GHz) and 4 cycles while the vote ties.

## Retiming margin

The loop bench measures, in its settling run, where every dec edge falls against the rising edge of the logic clock, both at mid-supply at the controller's inputs. A decision can flip at any reference edge, so the time from the last logic-clock edge is folded to one input period. The hold margin is the smallest folded time and the setup margin the smallest remainder to a full period. They are printed as `dec_hold_margin_ps` and `dec_setup_margin_ps`. The detector and divider are transistors in that run, so the figures belong to the schematic.

| Corner | Hold margin | Setup margin | Decision latency | Run |
|---|---|---|---|---|
| tt | 14.0 ps | 294 ps | 1.76 logic cycles | loop bench, settling run |
| ff, −40 °C | 10.2 ps | 300 ps | 1.76 logic cycles | loop bench, settling run |

At tt dec changes 14 to 18 ps after the receiver edge that also clocks the divider, because the detector's retiming flop and the divider see the same edge through similar delays. The capture flop therefore samples dec about 14 ps before it may change. At ff the margin is 10 ps. A synthesised flop whose clock arrives later than that after the controller's clock pin, or whose hold time is longer, would sample dec while it changes. The flow has not been run on this controller yet. Clocking the detector's retiming flop on the falling reference edge would move dec by half a period, to about 170 ps of hold and 140 ps of setup by the figures above. That is a change of the detector cell and has not been simulated.

## Drop count

DROP is the number of samples after a move that may still show the old code. We measure it in the loop bench's settling run at each corner. For every move that the detector answers (each move of the dither flips dec), the bench takes the time from the logic-clock edge that moved the code to the next dec edge at the controller's input. This covers the code load (ld one cycle after the code, capture on a falling section input while ld is high), the line transit, the sense amplifier and the retiming flop. The largest of these, in logic cycles, is printed as `dec_latency_cycles`. If it is L, the first flop capture that sees the new decision is at edge ceil(L), the vote reads it one edge later, and the samples read at edges 1 to ceil(L) are stale. The bench prints `drop_spare_samples`, which is DROP − ceil(L) and must not be negative.

Note that the line in the settling run is the fitted model, which takes the code on the first falling input edge while ld is high, as the sections do. The bridges add about 3 ps.

A count that takes the capture as late as possible gives the bound we use. ld rises at edge 1 and falls at edge 2, so every section holds the new code by edge 2. The first rising edge launched after that leaves the master one period later, is sampled at that reference edge and retimed at the next, so dec is fresh about three input periods after edge 2, one period ahead of edge 3. The flop takes it at edge 3, which makes DROP = 3, and the architecture's count of three samples agrees once the synchroniser is replaced by the retiming flop. The measured latency at tt is shorter (1.76 logic cycles, because the sections take the code early in the ld window), so DROP = 3 leaves one sample spare there and at ff. At ss the settling run measured 2.03 cycles with the first-cut duty loop and 2.53 cycles with the redesigned one, so DROP = 3 drops exactly the stale samples there and leaves none spare. The code wander of a scratch run at tt with the redesigned loop was not caused by DROP: its first two samples after each move were stale and the third fresh, as DROP = 3 assumes (duty loop notes, Code wander). DROP therefore stays 3.

## Code load

The code changes on a logic-clock edge, ld rises one cycle later and falls one cycle after that. The next move comes at least DROP + 4 cycles after the last, so the code bus is steady from a cycle before ld rises to well after it falls. The minimum code after reset is loaded the same way, because the sections hold whatever they took before.

## Lock and duty locked

An update counter counts votes since the search ended, standby exit or the last time two successive moves went the same way. The delay loop qualifies when it reaches QUALIFY (8), or REQUALIFY (2) after a standby exit on a code that had qualified before. The code is then trusted, because standby keeps it and the lock point moves only by temperature and supply while the clock is stopped.

Duty locked is not the window flag itself. Inside the lock window the duty can still be several percent off (design review, R11), and with fast lock off the branches never switch, so the branch latch cannot serve either (E5). The controller counts logic cycles with win high after its synchroniser and calls the duty locked after DUTY_SETTLE (32) in a row, 40 ns at 3.2 GHz and 53 ns at 2.4 GHz. That must be longer than the duty loop's slowest settling from the window edge to ±1.5%, which the loop model puts at 15.3 ns at tt, 38.4 ns at ss and 5.6 ns at ff with the typed-in parameter records (model notes). The ss figure rests on an estimated second amplifier pole, and the model bench will replace it with block figures. The count restarts when win falls, on a CTRL write, when oor changes, on a restart of the search and at standby exit, and standby clears it without a clock.

`lock` is the AND of the qualified delay loop, duty locked and oor low. A preset write therefore drops lock until the duty has settled at the new preset. The relock rows are timed from the model's errors, never from this flag.

## Loss of lock and restarts

Four moves in a row in one direction while qualified are a loss of lock. The controller toggles a flag into the reg_clk domain, which sets lol, and restarts the search from code 0. The same restart follows a step past either end of the code and any change of oor. A jump of the input from 2.4 to 3.6 GHz, for example, makes the locked line 1.5 periods long. Depending on the input duty the vote then walks the code towards two periods or back to one, and either way four moves in a row end the lock well before a second lock point. oor rises after the next monitor window, restarts the search and holds lock low. When oor falls, the code found at the wrong frequency is not trusted either, so the search runs again.

stby clears lock and duty locked asynchronously, because the logic clock is already stopped in standby. It also clears the `running` flop without a clock, so the first edge after standby (or reset) sees `resume` high and restarts the drop count and the qualification from zero. The codes and the controller state are not touched by standby.

## Clock monitor

The monitor counts logic-clock cycles in the logic-clock domain, since a count in the reg_clk domain could not see cycles four times faster than itself. The reg_clk side opens a window by raising `gate` for 64 reg_clk cycles. The logic-clock side sees gate through a synchroniser, counts while it is high, and at its fall copies the count divided by 8 into a holding register and raises `ack`. The reg_clk side waits for ack through its own synchroniser and compares the held count with FREQ_MIN and FREQ_MAX. One window outside the limits sets oor, and one inside clears it. Both ends of the window pass the same two synchroniser stages, so the count is exact to about one logic cycle.

A clock that does not answer within 32 reg_clk cycles after a window is a stopped clock, and oor is set. The count normally arrives a few cycles after the window. `started` records that ack fell during the window, so an ack left high by a clock that stopped earlier is never taken as fresh.

The logic-clock side is held in reset through standby (its reset is rst_n AND NOT stby), and its gate synchroniser resets high. A window already open when standby ends is therefore never counted, and its count is reported as not whole and not judged. The reg_clk side sees stby through a synchroniser and closes its window while stby is high, so a clock stopped by standby never sets oor. A standby pulse too short for that synchroniser still resets the logic-clock side and so spoils only the window it falls in. oor keeps its value through standby and is judged again in the first whole window after exit.

## Register port and clock crossings

Writes and reads take effect on the rising edge of reg_clk. The CTRL fields drive fl_en and the preset outputs directly from reg_clk flops, since the duty loop's switches have no clock. A CTRL write also toggles a flag that the logic clock synchronises to restart the duty-locked wait.

CODE and the controller state are copied by a toggle handshake. The reg_clk side toggles a request, the logic-clock side copies code and state when it sees the new request and answers with the same toggle, and the reg_clk side takes the copy when the answer arrives and asks again. The copy does not change between the answer and the next request, so CODE never tears. The delay loop's qualification, duty locked and the loss-of-lock toggle reach STATUS through two-flop synchronisers, each flop on its own, and STATUS's lock is their AND after the synchroniser, so no gate sits ahead of a synchroniser. lol is set by a loss of lock or by oor rising while the synchronised lock was high, because a stopped clock freezes the logic that would see the loss. A STATUS read with reg_re clears lol, and a new event in the same cycle wins.

## Co-simulation in ngspice

The controller runs inside ngspice as a d_cosim instance with Icarus Verilog (benches/cosim.py). `compile_controller` builds rtl/*.sv, with any extra sources such as a bench wrapper, with the chosen top module and parameters into the run folder, and `controller_lines` returns the deck lines: an adc_bridge for clk, rst_n, dec, win and stby, the d_cosim instance, dac_bridges for every output and the ctrl_io level. ctrl_io puts one kit BUFx2_ASAP7_75t_R between each bridge and the analog input it drives (code_m, code_s, ld, fl_en and the four presets). lock only drives a bridge, since it is observed and not used by an analog block.

The hook-up was checked with the first cut (two-flop synchroniser, DROP = 5) in plain ngspice without the kit buffers (cosim alone, 60 ns, TT): with dec held high from INIT_CODE 60 the code stepped every 11.25 ns (9 logic cycles), ld was high for exactly 1.25 ns, and the bits read back from the analog nodes matched the expected count, so no edge was counted twice. With the kit buffers the 30 ns path probe (benches/bringup/path_probe.py, tt) gives the same: updates 9 logic cycles apart and ld high for one cycle.

The buffer is the kit's BUFx2_ASAP7_75t_R taken from the kit's CDL by `tools/kitcell.py` at build time, because the extracted SPICE of the same cell stalled the transient (see below).

Traps met with d_cosim:

- Verilog ports map in declaration order, inputs first, then outputs, and a vector MSB first. The bridges list code_m6 down to code_m0 to match.
- Every adc_bridge has in_low equal to in_high, so an edge never passes through an unknown state that Verilog would see as a second posedge.
- XSPICE bridges and d_cosim default to 1 ns delays. Every delay is set to 1 ps, and the dac_bridges ramp in 1 ps. A 10 ps ramp into a buffer stopped the run with "timestep too small" at a later clock breakpoint; the buffer shapes the edge that the line sees.
- ngspice lowers the case of sim_args, so the image is a plain lower-case file name in the run folder, where spicerun starts ngspice.
- ngspice runs one Icarus image a process. A bench that needs more digital models builds them into one image around ctrl (`model/loop_fit_top.sv`), and `controller_lines` bridges the extra ports.

## Bench start state

The product RTL has no bench switch, and after reset it always searches from code 0. The loop bench needs two other starts, and each comes from a wrapper compiled with rtl/*.sv for that bench only. Neither bench drives the register port, so both wrappers hold the reg_clk domain in reset by force: 50% preset, fast lock on, oor low. Without a reg_clk that domain's reset would never release, and in Icarus a reset that is low from time zero without a falling edge leaves its flops unknown.

The ten-cycle runs and the transistor calibration start in lock and wrap `ctrl` in `benches/ctrl_start.sv`. The wrapper forces every flop of the tracking loop from time zero to RELEASE_PS and then releases it, so rst_n stays high, no reset edge is needed and clock edges while the supply ramps change nothing. It sets the code, lock, duty locked, the update count and the resume flop as after a long lock, and a vote that still has DROP_LEFT samples to drop and three samples cast, SHORT_VOTES of them short. ld is forced high until LOAD_PS and low after it, so that the sections of a transistor line take the start code after the supply ramp.

| Parameter | Default | Meaning |
|---|---|---|
| INIT_CODE | 64 | Code held at the start |
| DROP_LEFT | 2 | Samples still dropped at the start |
| SHORT_VOTES | 2 | Short samples among the three already cast |
| LOAD_PS | 0 | ld held high from time zero until then (0 for none) |
| RELEASE_PS | 1 | Start state held until then; must be later than LOAD_PS |

With SHORT_VOTES = 2 only a short fourth sample steps the code up, and with 1 only a long one steps it down. Any other fourth sample gives a tie and no move. The loop bench uses this to make the step in its ten transistor cycles depend on the transistor detector alone, with ld held over the first three input periods and the release 10 ps after ld falls (see `doc/loop.md`).

The settling run starts in fine tracking, not locked, at the code 10 ps off a quarter period. Its image (`model/loop_fit_top.sv`, the controller with the fitted line) forces the tracking state and INIT_CODE through the bench's reset pulse and releases them just after the internal reset releases. The first edge then resumes tracking with the drop count, the update count, lock and duty locked cleared by the reset, as the first cut did with its INIT_CODE parameter, and no code 0 is loaded.

## Bring-up loop

benches/bringup/ closes the loop in ngspice with the real controller in d_cosim around behavioural stand-ins: a code-controlled section made of two ramps (40 ps plus 1.25 ps a code step, capture while ld is high and the section is low), four of them as the master and one as the slave, a detector of two XSPICE flip-flops on the reference edge (sample, then retime), and a divider of two toggle flip-flops. The duty loop is left out and win is tied high. It is never part of a signed-off run and is run by hand with `python3 benches/bringup/loop.py --init N`.

These runs were made with the first cut (two-flop synchroniser, DROP = 5) and have not been repeated. At 3.2 GHz the lock point lies between codes 30 and 31 (slave 77.5 and 78.75 ps against 78.125 ps). Results of 400 ns runs (bring-up loop, behavioural, not transistors):

| Start code | Initial slave error | Settling into ±3.1 ps | Lock asserted | Codes held after lock | Worst held error | locked |
|---|---|---|---|---|---|---|
| 22 | −10.6 ps | 72.8 ns | 196.4 ns | 30, 31 | 0.63 ps | 1 |
| 39 | +10.6 ps | 83.4 ns | 196.4 ns | 30, 31 | 0.63 ps | 1 |

The code walked one step every 9 logic cycles, then dithered between two values, and lock asserted after eight updates without two moves the same way.

## Tests

tests/test_ctrl.py runs the controller in Icarus with a stub line and detector. The stub line delays the input by four sections of a linear delay per code, takes the code on a falling input edge while ld is high, and its detector samples the delayed input at the reference edge and answers three input periods after the load, as the transistor blocks do. reg_clk runs at 100 MHz. The tests check:

- cold lock from reset through the search at 3.2 GHz with 40% and 60% input and at 2.4 GHz, at one period and on the two codes around it, within the search, acquisition and qualification budget;
- every output known right after rst_n falls and on every edge after it, with fl_en high and no preset after reset;
- no lock while win is low;
- a range that misses the period: no lock, and the search restarts at the end of the code;
- standby: lock low at once, the code kept, and lock back within 40 logic cycles of exit;
- a period jump from 2.4 to 3.2 GHz: lol set, held through a STATUS read without reg_re, cleared by one with reg_re, and lock again at the new code;
- a stopped clock: oor and lol set, lock low;
- a count outside FREQ_MIN to FREQ_MAX sets oor and holds lock low, and one inside does not;
- DROP = 0 with eight periods more of detector delay walks past the lock point, and DROP = 3 locks with four periods more;
- the loop bench's two images: the lock wrapper steps only on the sample taken at the second edge (up from SHORT_VOTES = 2, down from 1), and the settling image tracks up from INIT_CODE after its reset pulse with no search and no load of code 0.

tests/test_loop_start.py checks the held start as the loop bench uses it: ld high until LOAD_PS and low after it, no change on clock edges before the release, then the same step on the second sample, and a release before LOAD_PS refused. tests/test_measure.py covers benches/measure.py, the waveform measurements used by the loop benches.

## Logic bench

The logic bench `rtl` (benches/rtl.py, benches/rtl_cases.py) is a command bench with no corners. cocotb builds rtl/*.sv under Icarus and drives the controller with both loops closed around the loop model (model notes): every input period the bench calls the model's plant with the controller's outputs, applies dec and win a quarter period after the reference edge, and toggles clk as the divide-by-four. reg_clk runs from its own clock (100 MHz unless a case says otherwise), and stby stops the input clock on a low phase. The slow and fast delay tables are the corner records `tests/cases/model_ss.toml` and `model_ff.toml`, whose tables are the line bench's coarse codes at ss and 125 °C and at ff and −40 °C (clean-clone sign-off run of commit 9a32ea4). Each case writes its checks and figures, and the bench prints one line a case, then `failures` and `cases`. A case that cannot run, a missing result or a failed build makes the bench exit non-zero. The judges (benches/rtl_judges.py) have their own tests in tests/test_rtl_bench.py.

Results of `signoff sim signoff/strobe.toml rtl` at commit f5bea54 (RTL around the model with the typed-in records, not transistors), 89.4 CPU s. The listed misses were introduced after it (commit below), with the same case results:

| Case | Result | Figures |
|---|---|---|
| reset | pass | no unknown output in reset with the clocks stopped or 8 cycles after release, codes 0, flags low, fl_en high |
| cold lock, ss table, 60% input, 2.4, 2.8 and 3.2 GHz | pass | lock at 262.6, 194.4 and 150.8 ns, slave error −1.20, +1.32 and −1.26 ps, duty error 0.0%, coarse steps 8 cycles apart |
| cold lock, ss table, 40% input, 2.4, 2.8 and 3.2 GHz | listed miss | no lock in 1500 ns; the delay loop holds codes 45/46, 35/36 and 26/27, but the ss record's duty loop locks at vc − vr = −27.8 to −28.0 mV against a window of ±21 mV, so win stays low and duty locked never rises |
| cold lock, ff table, 40% and 60% input, 2.4, 2.8 and 3.2 GHz | pass (6) | lock at 320.9, 291.6 and 192.1 ns, slave error −0.51, −0.77 and −0.75 ps |
| two-period trap, ss table, 3.2 GHz, 40% input | pass | highest search code 32 against 26.9 for one period, codes held at 26/27 (lock low for the duty reason above) |
| real detector pipeline, ss table, 2.8 GHz | pass | codes 35/36 only after lock, lock 12 updates after the search ends |
| stopped clock | pass | oor 245.6 ns after the stop (reg_clk 200 MHz), lol set, lock low |
| standby with the input duty stepped from 60 to 45% | pass | lock low at once, code held, lock back 50.1 ns after exit and 5 updates, only once the duty is within 1.5% |
| fast lock off | pass | lock back 58.8 ns after standby exit with fast lock on and 322.7 ns with it off |
| preset write while locked (50 to 45%) | pass | duty locked and lock drop, lock back after 38.3 ns, never while the duty is more than 1.5% off |
| 2.0 and 3.6 GHz | pass | oor about 625 ns after the limits are written, no lock while oor is high |
| jump from 2.4 to 3.6 GHz while locked | pass | lock low 24.5 ns after the jump, oor at 1062.6 ns, lol set, no lock at another period |
| calibration that cannot succeed (ff table × 0.75) | pass | no lock in 3 µs, highest code 120, 14 restarts of the search |
| registers | pass | every register and reset value, TRIM reads 0, CODE equals code_m, lol held through a read without reg_re and cleared by a STATUS read with it |
| loss of lock | pass | a restart from code 0 on the fourth move one way, lol set, lock again |
| standby exit in the middle of a monitor window | pass | no oor |
| reg_clk at 50 and 200 MHz | pass | limits 90 to 136 and 22 to 34, no oor at 2.8 GHz, oor at 3.6 GHz |

The three ss cases from 40% input fail on the duty loop's miss at ss from 40% input (design review H2, duty loop notes), seen here through the model, and the controller behaves as it should in them: it does not claim lock while the duty is outside the window. They stay in the bench as listed misses. The bench names each listed miss with its reason (`LISTED_MISSES` in benches/rtl.py), prints it on the case's line and counts it in `listed_misses`, not in `failures`, and any other failed check of the same case still counts. A listed miss that stops failing is printed as such. With them listed, `signoff sim signoff/strobe.toml rtl` gave failures 0, listed_misses 3 and cases 28 (107 CPU s beside other runs), so logic_bench_failures and logic_bench_cases are met. The misses stand in signoff/pending until the duty loop's lock point at ss lies inside its window.

Lock comes 8 + n updates after the search ends, where n is the number of fine moves from one coarse step back to the lock point (up to 8). The pipeline case judges at most 12, which its lock point meets exactly, and cold lock on the ff table at 2.8 GHz took 16.

The planted fault `tests/cases/ctrl_drop_short.patch` drops one sample after a move in place of three, as a count from ld instead of from the move would. In a scratch copy with the patch applied the bench gave failures 15 and listed misses 0 (fine moves 5 logic cycles apart instead of 7, and updates miscounted), against failures 0 on the clean copy, so the fault turns logic_bench_failures from met to missed.

## Not done

- The capture flop's clock arrival and hold time have not been checked against the retiming hold margin (10 ps at ff), because the flow has not been run on this controller.
- DROP and the retiming margin have been measured at tt and ff, not at ss.
- The controller does not drive the standby sequence of the analog blocks; stby reaches them from the pin.

## Failures met

| Failure | Cause | Fix |
|---|---|---|
| Settling image: code unknown after the first move | The reg_clk domain never saw a reset edge without a reg_clk, so oor and the restart it drives were unknown | The bench images hold the reg_clk domain in reset by force |
| STATUS lock crossed to reg_clk as the AND of two logic-clock flops | A gate ahead of a synchroniser can glitch when both flags change on one edge | Each flop is synchronised on its own and the AND follows the synchroniser |
| Reset test: outputs unknown while rst_n was low | rst_n was 0 from time zero, so the asynchronous resets saw no edge until the first clock | The test drives rst_n from unknown to 0, as a pin does |
| Lock reasserted on the first edge after standby | The qualification test used the update count before the resume flag cleared it | Qualification also needs the resume flag low |
| Ten transistor cycles could not show the detector's decision | A decision needed three logic edges after the detector's first whole line transit, and ten reference cycles hold two or three | The two-flop synchroniser on dec is replaced by one retiming flop, and DROP goes from 5 to 3 |
| `$isunknown` on a concatenation reported unknown outputs that were all 0 or 1 (Icarus 13) | Simulator behaviour after a stopped clock | The X check uses `^{...} === 1'bx` and was proved by forcing an output to X |
| DROP = 0 failed to compile | `$clog2(DROP + 1)` gave a zero-width counter | Width from `$clog2(DROP + 2)` |
| Bring-up deck: singular matrix | Ramp capacitors fed by current sources have no DC path | Ramps stop smoothly near the supply, 1 GΩ to ground |
| Bring-up line started at code 0 | The dac_bridges give 0 V at the operating point, before the controller drives the code | `.ic` on the sections' hold nodes at INIT_CODE |
| locked = 0 in a clean run | The held window began at the lock crossing itself, where the flag sits at the threshold | Held window starts four input periods after lock rises |
| Kit buffer deck: operating point failed | Extracted milliohm resistors with the default solver | The buffer now comes from the kit's CDL, without the extracted wiring |
| Kit buffer deck: "timestep too small" at 14.7 ns | 10 ps dac_bridge ramps into the buffers | 1 ps ramps |
