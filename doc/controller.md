# Controller

The controller (module `ctrl`, rtl/ctrl.sv) owns the delay code of the master and slave lines, the code-load strobe and the lock flag. It runs on the logic clock from the divide-by-four. This is the first cut: fine tracking from a preset code, without the coarse search, loss-of-lock flag, frequency monitor or register port.

## Ports

| Port | Dir | Meaning |
|---|---|---|
| clk | in | Logic clock (div4 output) |
| rst_n | in | Asynchronous reset, released on the second clock edge |
| dec | in | Detector decision, high when the line is short |
| win | in | Duty loop error inside its lock window |
| stby | in | Standby, clears lock without a clock |
| code_m[6:0], code_s[6:0] | out | Master and slave code, coarse [6:3], fine [2:0] |
| ld | out | Code-load strobe |
| lock | out | Delay and duty loops locked |
| fl_en | out | Fast-lock enable (reset 1) |
| pdn1, pdn2, pup1, pup2 | out | Duty presets 47.5, 45, 52.5 and 55% (reset all low, 50%) |

| Parameter | Default | Meaning |
|---|---|---|
| INIT_CODE | 64 | Code after reset |
| DROP | 3 | Samples dropped after every move |
| QUALIFY | 8 | Updates before lock |

## Fine tracking

dec is taken by one flop on the logic clock (`dec_sample`). The detector's retiming flop runs on the reference clock and the divider on the same receiver output, so dec always changes at the same phase of the logic clock and a synchroniser is not needed. That phase margin is measured by the loop bench at every corner it runs (see below). win comes from the duty loop's comparators, which have no fixed phase, and keeps its two-flop synchroniser.

After every code move the next DROP samples are dropped. The next four samples are then counted. When three or more say short, the code goes up by one, and when three or more say long, it goes down by one. A tie of two against two is an update without a move, and the next four samples are voted at once, since the code did not change. The code is a plain 7-bit number, so a fine carry goes into the coarse field. It saturates at 0 and 127. The slave code equals the master code in this cut.

An update therefore takes DROP + 4 = 7 logic cycles after a move (8.75 ns at 3.2 GHz, 11.7 ns at 2.4 GHz) and 4 cycles while the vote ties. With the two-flop synchroniser of the first cut it took 9.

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

The code changes on a logic-clock edge, ld rises one cycle later and falls one cycle after that. The next move comes at least DROP + 4 cycles after the last, so the code bus is steady from a cycle before ld rises to well after it falls.

## Lock

An update counter counts votes since reset, standby exit or the last time two successive moves went the same way. Lock is asserted when it reaches QUALIFY (8) with win high after its synchroniser. Four moves in a row in one direction drop lock. stby clears lock asynchronously, because the logic clock is already stopped in standby. It also clears the `running` flop without a clock, so the first edge after standby (or reset) sees `resume` high and restarts the drop count and the qualification from zero. The codes are not touched by standby.

Every flop has one asynchronous reset and a plain if-else, as the logic flow's front end needs. The first cut's resume flop had an asynchronous set as well, and the duty preset flops had a reset branch without an else.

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

The product RTL has no bench switch. A bench that starts in lock wraps `ctrl` in `benches/ctrl_start.sv`, which is compiled with rtl/*.sv for that bench only. The wrapper forces every flop of the controller from time zero to RELEASE_PS and then releases it, so rst_n stays high, no reset edge is needed and clock edges while the supply ramps change nothing. It sets the code, lock, the update count and the resume flop as after a long lock, and a vote that still has DROP_LEFT samples to drop and three samples cast, SHORT_VOTES of them short. ld is forced high until LOAD_PS and low after it, so that the sections of a transistor line take the start code after the supply ramp.

| Parameter | Default | Meaning |
|---|---|---|
| INIT_CODE | 64 | Code held at the start |
| DROP_LEFT | 2 | Samples still dropped at the start |
| SHORT_VOTES | 2 | Short samples among the three already cast |
| LOAD_PS | 0 | ld held high from time zero until then (0 for none) |
| RELEASE_PS | 1 | Start state held until then; must be later than LOAD_PS |

With SHORT_VOTES = 2 only a short fourth sample steps the code up, and with 1 only a long one steps it down. Any other fourth sample gives a tie and no move. The loop bench uses this to make the step in its ten transistor cycles depend on the transistor detector alone, with ld held over the first three input periods and the release 10 ps after ld falls (see `doc/loop.md`).

## Bring-up loop

benches/bringup/ closes the loop in ngspice with the real controller in d_cosim around behavioural stand-ins: a code-controlled section made of two ramps (40 ps plus 1.25 ps a code step, capture while ld is high and the section is low), four of them as the master and one as the slave, a detector of two XSPICE flip-flops on the reference edge (sample, then retime), and a divider of two toggle flip-flops. The duty loop is left out and win is tied high. It is never part of a signed-off run and is run by hand with `python3 benches/bringup/loop.py --init N`.

These runs were made with the first cut (two-flop synchroniser, DROP = 5) and have not been repeated. At 3.2 GHz the lock point lies between codes 30 and 31 (slave 77.5 and 78.75 ps against 78.125 ps). Results of 400 ns runs (bring-up loop, behavioural, not transistors):

| Start code | Initial slave error | Settling into ±3.1 ps | Lock asserted | Codes held after lock | Worst held error | locked |
|---|---|---|---|---|---|---|
| 22 | −10.6 ps | 72.8 ns | 196.4 ns | 30, 31 | 0.63 ps | 1 |
| 39 | +10.6 ps | 83.4 ns | 196.4 ns | 30, 31 | 0.63 ps | 1 |

The code walked one step every 9 logic cycles, then dithered between two values, and lock asserted after eight updates without two moves the same way.

## Tests

tests/test_ctrl.py runs the controller in Icarus with a stub line and detector that answer three input periods after the load, as the transistor blocks will. It checks that the code reaches the target from below and above and through a fine carry, that it holds two adjacent values after lock, that lock waits for win, that standby clears lock without a clock and keeps the code, and that no output is unknown after reset. With the retiming flop, DROP = 0 leaves only two stale samples of four with this stub, which the vote absorbs, so the stale-sample case now adds eight input periods of detector delay: DROP = 0 then walks past the lock point, and DROP = 3 still locks with four periods added. The bench wrapper is tested on its own: the code steps only on the sample taken at the second edge, up from SHORT_VOTES = 2 and down from 1. tests/test_loop_start.py checks the held start as the loop bench uses it: ld high until LOAD_PS and low after it, no change on clock edges before the release, then the same step on the second sample, and a release before LOAD_PS refused.

tests/test_measure.py covers benches/measure.py, the waveform measurements used by the loop benches.

## Not done

- Coarse search, loss of lock, out-of-range flag, frequency monitor and the register port are not in this cut.
- The capture flop's clock arrival and hold time have not been checked against the retiming hold margin (10 ps at ff), because the flow has not been run on this controller.
- DROP and the retiming margin have been measured at tt and ff, not at ss.

## Failures met

| Failure | Cause | Fix |
|---|---|---|
| Lock reasserted on the first edge after standby | The qualification test used the update count before the resume flag cleared it | Qualification also needs the resume flag low |
| Ten transistor cycles could not show the detector's decision | A decision needed three logic edges after the detector's first whole line transit, and ten reference cycles hold two or three | The two-flop synchroniser on dec is replaced by one retiming flop, and DROP goes from 5 to 3 |
| `$isunknown` on a concatenation reported unknown outputs that were all 0 or 1 (Icarus 13) | Simulator behaviour after a stopped clock | The X check uses `^{...} === 1'bx` and was proved by forcing an output to X |
| DROP = 0 failed to compile | `$clog2(DROP + 1)` gave a zero-width counter | Width from `$clog2(DROP + 2)` |
| Bring-up deck: singular matrix | Ramp capacitors fed by current sources have no DC path | Ramps stop smoothly near the supply, 1 GΩ to ground |
| Bring-up line started at code 0 | The dac_bridges give 0 V at the operating point, before the controller drives the code | `.ic` on the sections' hold nodes at INIT_CODE |
| locked = 0 in a clean run | The held window began at the lock crossing itself, where the flag sits at the threshold | Held window starts four input periods after lock rises |
| Kit buffer deck: operating point failed | Extracted milliohm resistors with the default solver | The buffer now comes from the kit's CDL, without the extracted wiring |
| Kit buffer deck: "timestep too small" at 14.7 ns | 10 ps dac_bridge ramps into the buffers | 1 ps ramps |
