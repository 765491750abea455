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
| DROP | 5 | Samples dropped after every move |
| QUALIFY | 8 | Updates before lock |

## Fine tracking

dec and win each pass a two-flop synchroniser. After every code move the next DROP samples are dropped. The next four samples are then counted. When three or more say short, the code goes up by one, and when three or more say long, it goes down by one. A tie of two against two is an update without a move, and the next four samples are voted at once, since the code did not change. The code is a plain 7-bit number, so a fine carry goes into the coarse field. It saturates at 0 and 127. The slave code equals the master code in this cut.

An update therefore takes DROP + 4 = 9 logic cycles after a move (11.25 ns at 3.2 GHz, 15 ns at 2.4 GHz) and 4 cycles while the vote ties.

## Drop count

We count the latency from the edge that moves the code (edge 0) to the first sample that can only have seen the new code:

- The code-load protocol raises ld at edge 1 and drops it at edge 2. Every section captures while ld is high, so all four master sections hold the new code by edge 2.
- A rising edge that enters the line after the load leaves it one period later and is sampled by the sense amplifier at that reference edge. The retiming flop passes the decision on at the next reference edge. With one period of wait for the next input edge, dec is fresh within three input periods of edge 2, that is before edge 3 but with no margin to it.
- Because the phase between the retiming flop and the divider is not fixed, the capture at edge 3 is not trusted. The first trusted capture of dec is at edge 4.
- The two synchroniser flops deliver that value to the vote at edge 6.

The vote reads samples at edges 1 to 5 that may be stale, so DROP = 5. The architecture's count of three predates the code-load protocol, which adds two cycles (ld one cycle after the code, capture before ld falls). A smaller DROP can be set with `-Pctrl.DROP=N` when the transistor blocks show a shorter pipeline.

## Code load

The code changes on a logic-clock edge, ld rises one cycle later and falls one cycle after that. The next move comes at least DROP + 4 cycles after the last, so the code bus is steady from a cycle before ld rises to well after it falls.

## Lock

An update counter counts votes since reset, standby exit or the last time two successive moves went the same way. Lock is asserted when it reaches QUALIFY (8) with win high after its synchroniser. Four moves in a row in one direction drop lock. stby clears lock asynchronously, because the logic clock is already stopped in standby. It also sets a resume flag without a clock, so the first edge after standby restarts the drop count and the qualification from zero. The codes are not touched by standby.

## Co-simulation in ngspice

The controller runs inside ngspice as a d_cosim instance with Icarus Verilog (benches/cosim.py). `compile_controller` builds rtl/*.sv with the chosen INIT_CODE and DROP into the run folder, and `controller_lines` returns the deck lines: an adc_bridge for clk, rst_n, dec, win and stby, the d_cosim instance, dac_bridges for every output and the ctrl_io level. ctrl_io puts one kit BUFx2_ASAP7_75t_R between each bridge and the analog input it drives (code_m, code_s, ld, fl_en and the four presets). lock only drives a bridge, since it is observed and not used by an analog block.

The hook-up was checked in plain ngspice without the kit buffers (cosim alone, 60 ns, TT): with dec held high from INIT_CODE 60 the code stepped every 11.25 ns (9 logic cycles), ld was high for exactly 1.25 ns, and the bits read back from the analog nodes matched the expected count, so no edge was counted twice. With the kit buffers the 30 ns path probe (benches/bringup/path_probe.py, tt) gives the same: updates 9 logic cycles apart and ld high for one cycle.

The buffer is the kit's BUFx2_ASAP7_75t_R taken from the kit's CDL by `tools/kitcell.py` at build time, because the extracted SPICE of the same cell stalled the transient (see below).

Traps met with d_cosim:

- Verilog ports map in declaration order, inputs first, then outputs, and a vector MSB first. The bridges list code_m6 down to code_m0 to match.
- Every adc_bridge has in_low equal to in_high, so an edge never passes through an unknown state that Verilog would see as a second posedge.
- XSPICE bridges and d_cosim default to 1 ns delays. Every delay is set to 1 ps, and the dac_bridges ramp in 1 ps. A 10 ps ramp into a buffer stopped the run with "timestep too small" at a later clock breakpoint; the buffer shapes the edge that the line sees.
- ngspice lowers the case of sim_args, so the image is a plain lower-case file name in the run folder, where spicerun starts ngspice.
- ngspice runs one Icarus image a process. A bench that needs more digital models builds them into one image around ctrl (`model/loop_fit_top.sv`), and `controller_lines` bridges the extra ports.
- A preloaded controller (`PRELOAD`, for benches that start in lock and last a few logic cycles) releases its reset asynchronously and needs a falling edge of rst_n after time zero.

## Bring-up loop

benches/bringup/ closes the loop in ngspice with the real controller in d_cosim around behavioural stand-ins: a code-controlled section made of two ramps (40 ps plus 1.25 ps a code step, capture while ld is high and the section is low), four of them as the master and one as the slave, a detector of two XSPICE flip-flops on the reference edge (sample, then retime), and a divider of two toggle flip-flops. The duty loop is left out and win is tied high. It is never part of a signed-off run and is run by hand with `python3 benches/bringup/loop.py --init N`.

At 3.2 GHz the lock point lies between codes 30 and 31 (slave 77.5 and 78.75 ps against 78.125 ps). Results of 400 ns runs (bring-up loop, behavioural, not transistors):

| Start code | Initial slave error | Settling into ±3.1 ps | Lock asserted | Codes held after lock | Worst held error | locked |
|---|---|---|---|---|---|---|
| 22 | −10.6 ps | 72.8 ns | 196.4 ns | 30, 31 | 0.63 ps | 1 |
| 39 | +10.6 ps | 83.4 ns | 196.4 ns | 30, 31 | 0.63 ps | 1 |

The code walked one step every 9 logic cycles, then dithered between two values, and lock asserted after eight updates without two moves the same way.

## Tests

tests/test_ctrl.py runs the controller in Icarus with a stub line and detector that answer three input periods after the load, as the transistor blocks will. It checks that the code reaches the target from below and above and through a fine carry, that it holds two adjacent values after lock, that lock waits for win, that standby clears lock without a clock and keeps the code, and that no output is unknown after reset. A run with DROP = 0 shows the stale-sample failure of the plan's first version.

tests/test_measure.py covers benches/measure.py, the waveform measurements used by the loop benches.

## Not done

- Coarse search, loss of lock, out-of-range flag, frequency monitor and the register port are not in this cut.

## Failures met

| Failure | Cause | Fix |
|---|---|---|
| Lock reasserted on the first edge after standby | The qualification test used the update count before the resume flag cleared it | Qualification also needs the resume flag low |
| `$isunknown` on a concatenation reported unknown outputs that were all 0 or 1 (Icarus 13) | Simulator behaviour after a stopped clock | The X check uses `^{...} === 1'bx` and was proved by forcing an output to X |
| DROP = 0 failed to compile | `$clog2(DROP + 1)` gave a zero-width counter | Width from `$clog2(DROP + 2)` |
| Bring-up deck: singular matrix | Ramp capacitors fed by current sources have no DC path | Ramps stop smoothly near the supply, 1 GΩ to ground |
| Bring-up line started at code 0 | The dac_bridges give 0 V at the operating point, before the controller drives the code | `.ic` on the sections' hold nodes at INIT_CODE |
| locked = 0 in a clean run | The held window began at the lock crossing itself, where the flag sits at the threshold | Held window starts four input periods after lock rises |
| Kit buffer deck: operating point failed | Extracted milliohm resistors with the default solver | The buffer now comes from the kit's CDL, without the extracted wiring |
| Kit buffer deck: "timestep too small" at 14.7 ns | 10 ps dac_bridge ramps into the buffers | 1 ps ramps |
