# Clocking: receiver, detector and divider

## Design

The receiver (`rx`) gates the forwarded clock and fans it out to the master line, the slave, the detector's reference and the divider. The bang-bang detector (`bbpd`) compares the master output with the next reference edge. The divide-by-four (`div4`) makes the logic clock. Each block is one xschem leaf of the same name, so no hand-written level is needed. Every figure below comes from the schematics (transistors, with cwire on every internal net) in the `clocking` testbench.

| Cell | Devices | Passives |
|---|---|---|
| rx | 30 | none |
| bbpd | 58 | none |
| div4 | 38 | none |

### Receiver and clock gate

clk_in goes straight to a NAND2 whose other input is the gate enable `en`. `en` is the inverted output of a static flop that samples stby on the falling edge of clk_in. Because the flop output moves only just after a falling edge, the NAND sees `en` change while clk_in is low, so a pulse is never cut. Four inverters on the NAND output give the four outputs in phase with clk_in.

ck_m, ck_s and ck_r come from identical 12/12-fin drivers, and each drives a section input: ck_m the master's first section, ck_s the slave, and ck_r a copy of a section input (`section_copy`, see the line notes) whose tap buffer drives the detector's ref. The three loads are the same gates, so the outputs need no trim against each other. ck_d has a 4/4-fin driver because the divider input is small and its timing is not compared with anything.

On standby entry the current high phase finishes, and every output falls at the first falling edge of clk_in after stby is sampled, one to two input periods after stby rises. On exit the flop sets `en` at the first falling edge after stby falls, and the first output pulse is the next full high phase. The restart therefore comes one to two periods after stby falls and always begins with a whole pulse. In standby clk_in still toggles the gate flop, which is the receiver's standby power.

### Bang-bang detector

The detector is a StrongARM sense amplifier, a NOR set-reset latch and a retiming flop.

- ref and fb arrive through the tap buffers of two section copies, one on ck_r and one on the master's last section output, so the detector compares two edges of the same shape. Each pin carries 4/4 fins (r1 on ref, f1 and a 2/2 dummy on fb), so the buffers see the same load. The offset is taken between the two copy inputs, which is where the loop compares the master with ck_r.
- ref passes two inverters (r1, r2) to `clks`, which drives the tail and the precharge devices. The sense amplifier evaluates while ref is high.
- fb passes four inverters. The input pair compares the true signal (`fbi`) with its complement (`fbb`). The two extra stages delay fb by the sense amplifier's aperture, so the decision flips when fb and ref cross mid-supply together at the pins. f4's fin count (3/3) is the trim.
- An always-on device between the drains of the input pair keeps a discharge path on both sides after the decision, when fb moves on during evaluation.
- Inverters between the amplifier outputs and the NOR latch give both outputs the same load whatever the latch holds.
- The retiming flop takes the latch on the next rising edge of ref, so `dec` changes once per period at a fixed phase, and the amplifier has a whole period to resolve at any input duty. The flop has its own clock pair (r3, r4) taken from `refb`, so its state never loads `clks`.

`dec` is high when fb was already high at the ref edge, meaning the line is short.

We use the complement of fb as the comparison reference rather than a resistive divider. With the divider, the reference input sits at vdd/2, so that side of the pair has little overdrive and discharges slowly. In the first version the amplifier then judged a fb edge 30 ps late as high, because fb rose during the slow evaluation and won. The complement gives a full differential swing, draws no static current and has no high-impedance node for kickback. Its crossing time depends on inverter delays, which the f2 to f4 trim covers.

The decision reaches `dec` on the rising edge of ref after the one that sampled, so the latency from the sampling ref edge to a settled `dec` is one reference period plus the flop's clock-to-output delay (see the results table).

### Divide-by-four

The divider is a two-bit Johnson counter of two static transmission-gate flops with a shared clock buffer. Flop a takes the inverse of flop b's output, and flop b takes flop a. Every one of the four states lies on the counting cycle, so the counter needs no reset and has no lock-up state. `out` is flop b's output, at a 50% duty.

## Ports

| Cell | Port | Dir | Meaning |
|---|---|---|---|
| rx | clk_in | in | Forwarded clock from the 50 ohm source |
| rx | stby | in | Standby, high gates every output low |
| rx | ck_m, ck_s, ck_r | out | Clocks for the master line, the slave and the detector reference, matched |
| rx | ck_d | out | Clock for the divider |
| bbpd | ref | in | Reference clock (ck_r) |
| bbpd | fb | in | Master line output |
| bbpd | dec | out | Retimed decision, high when fb led ref |
| div4 | in | in | ck_d |
| div4 | out | out | Logic clock, input divided by four |
| all | vdd, vss | supply | |

## Testbench

`benches/clocking.py` runs at the corner it is given, with ideal supplies (one for each block, for power) and clocks from 50 ohm sources with 20 ps edges.

| Figure | Meaning |
|---|---|
| bbpd_offset_ps | fb-to-ref skew at the pins (ref minus fb, positive when fb leads) at which `dec` flips, the larger of the two values below |
| bbpd_offset_after_0_ps, bbpd_offset_after_1_ps | The same, with the previous period's decision 0 or 1 |
| bbpd_resolve_ok | 1 if fb 1 ps either side of the flip point gives the right `dec`, with the latch settled within half a period |
| bbpd_latch_ps | Time from the ref edge to the latch output at mid-supply for those 1 ps skews |
| bbpd_latency_ps | Time from the sampling ref edge to `dec` at mid-supply |
| rx_duty_in_pct_N, rx_duty_out_pct_N | Duty at clk_in and at ck_s for a source duty of N = 40, 50, 60% at 3.2 GHz |
| rx_skew_ps | Largest spread of the rising edges of ck_m, ck_s and ck_r over three periods at each duty |
| rx_standby_runt | 1 if any output shows a pulse below 80% of the supply or narrower than 80% of the input high time during ten standby entries and exits |
| rx_standby_low | 1 if every output stays below 20% of the supply from two periods after entry to the exit, and runs again after the last exit |
| div4_ok | 1 if the divider, driven from a source through a buffer, divides by four with full swing and a 50% duty at 2.0 and 3.6 GHz |
| div4_edge_ps | Worst 10 to 90% edge of `out` at 3.2 GHz |
| rx_power_mw, bbpd_power_mw, div4_power_mw | Supply power at 3.2 GHz, 50% duty |
| rx_standby_uw, bbpd_standby_uw, div4_standby_uw | Supply power in standby with clk_in running |

The detector is measured in one transient per sweep, at a 1 ps step (0.5 ps before the section copies more than doubled the deck). The fb source gets its own edge time in every period, and each test skew comes once after a period with fb 30 ps late and once after a period with fb 30 ps early, so any memory of the previous decision shows as two different flip points. A coarse sweep in 2 ps steps finds the flip, and a fine sweep in 0.2 ps steps around it gives the offset to 0.1 ps. The skew is measured at the pins, because the ref and fb drivers differ.

The receiver runs with its real loads: ck_m, ck_s and ck_r each drive a section copy, the copy on ck_r feeds the detector's ref through its tap buffer, and ck_d drives a divider. The detector's fb runs from its own source through a section-like driver (2/2 then 6/6 SLVT fins, as the restore inverter) and a second copy. The standby run places stby edges at awkward phases of clk_in: mid-high, mid-low, at the falling edge, at and just before the rising edge, and 5 to 10 ps either side of the falling edge, where the gate flop samples.

The operating point of circuits with latches does not converge at −40 °C in ngspice 45 with ASAP7. Every deck of this testbench sets `.option rshunt=1e10`, which adds 70 pA a node and changes no figure here.

`python3 benches/clocking.py --seeds N` is a mismatch run over fixed seeds 1 to N. It draws DELVTRAND with sigvt/sqrt(nfin) for every device of the three cells (the testbench's own loads and drivers stay nominal) and prints the mean, sigma and worst detector offset and the worst receiver skew.

## Results

### With the section loads

Schematic with estimated wire loads, section copies as above, at tt (`signoff sim` of a configuration that lists the bench's leaves, running the detector sweeps and the three receiver runs of `benches/clocking.py`). The standby run and the divider check were not repeated.

| Figure | f4 at 10/10 | f4 at 6/6 | f4 at 3/3 (kept) |
|---|---|---|---|
| bbpd_offset_after_0_ps | 4.48 | 1.87 | 0.05 |
| bbpd_offset_after_1_ps | 4.49 | 1.87 | 0.05 |
| bbpd_resolve_ok | 1 | 1 | 1 |
| bbpd_latch_ps | 74.7 | 70.6 | 69.6 |
| bbpd_latency_ps | 353.3 | not printed | |
| rx_duty_out_pct_40, 50, 60 | 39.52, 49.52, 59.52 | not run | |
| rx_skew_ps | 0.00 | not run | |
| rx_power_mw, bbpd_power_mw, div4_power_mw | 0.0306, 0.0109, 0.0035 | not run | |
| CPU minutes | 11.1 | 6.9 (detector only) | 6.9 (detector only) |

- The three receiver outputs now drive the same gates, and their skew is zero to the bench's 0.01 ps.
- With f4 at 10/10 the detector flips when fb leads by 4.5 ps, outside the 2 ps budget. The old trim leaned on the 42/42 dummy, which slowed ref, and on the old drivers. f4 is now 3/3 fins, which lightens fbb and gives +0.05 ps at tt. The receiver runs, the standby run, the divider, SS, FF and the crossings were not repeated with this trim.
- The receiver's duty distortion grew from 0.21% to 0.48% of the period with the real loads.
- The detector draws less without the ref dummy (0.011 mW against 0.021 mW).

### Before the section loads

All figures are from the schematics, in the `clocking` testbench run by `signoff sim` at each corner and crossing listed. One run takes about 5.5 CPU minutes at TT, of which the standby run takes 2.6.

| Figure | TT 25 °C 0.7 V | SS 125 °C 0.665 V | FF −40 °C 0.735 V | SS −40 °C 0.665 V | FF 125 °C 0.665 V | TT, 2× wire | SS, 2× wire | FF, 2× wire |
|---|---|---|---|---|---|---|---|---|
| bbpd_offset_after_0_ps | -0.1 | 0.06 | 0.47 | -2.2 | 1.155 | 0 | 0.5 | 0.565 |
| bbpd_offset_after_1_ps | -0.1 | 0.06 | 0.5 | -2.2 | 1.155 | -0 | 0.3 | 0.565 |
| bbpd_offset_ps | -0.1 | 0.06 | 0.5 | -2.2 | 1.155 | -0 | 0.5 | 0.565 |
| bbpd_resolve_ok | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| bbpd_latch_ps | 72.2 | 92.6 | 50.2 | 90.3 | 62.8 | 87.4 | 137.4 | 65.3 |
| bbpd_latency_ps | 345.9 | 359 | 336.9 | 354.2 | 344.6 | 355.4 | 373 | 343.1 |
| rx_duty_in_pct_40 | 40 | 40 | 40 | 40 | 40 | 40 | 40 | 40 |
| rx_duty_out_pct_40 | 39.79 | 39.95 | 39.74 | 39.77 | 39.72 | 39.83 | 40.03 | 39.76 |
| rx_duty_in_pct_50 | 50 | 50 | 50 | 50 | 50 | 50 | 50 | 50 |
| rx_duty_out_pct_50 | 49.79 | 49.96 | 49.74 | 49.77 | 49.73 | 49.83 | 50.04 | 49.76 |
| rx_duty_in_pct_60 | 60 | 60 | 60 | 60 | 60 | 60 | 60 | 60 |
| rx_duty_out_pct_60 | 59.79 | 59.96 | 59.74 | 59.77 | 59.73 | 59.84 | 60.04 | 59.76 |
| rx_skew_ps | 0.03 | 0.01 | 0.06 | 0.08 | 0.09 | 0.11 | 0.24 | 0 |
| rx_standby_runt | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| rx_standby_low | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| div4_ok | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| div4_edge_ps | 13.9 | 20.9 | 10 | 15 | 14.7 | 19 | 29 | 13.3 |
| rx_power_mw | 0.0408 | 0.0332 | 0.0524 | 0.0321 | 0.0428 | 0.0423 | 0.0345 | 0.054 |
| bbpd_power_mw | 0.0211 | 0.0215 | 0.0243 | 0.0143 | 0.0273 | 0.0246 | 0.0246 | 0.0279 |
| div4_power_mw | 0.0035 | 0.003 | 0.0042 | 0.0029 | 0.0035 | 0.0048 | 0.0042 | 0.0057 |
| rx_standby_uw | 0.663 | 0.628 | 0.754 | 0.548 | 0.714 | 1.003 | 0.946 | 1.121 |
| bbpd_standby_uw | 0.0598 | 0.3949 | 0.0227 | 0.0206 | 0.8366 | 0.0758 | 0.4469 | 0.0329 |
| div4_standby_uw | 0.0121 | 0.0206 | 0.0101 | 0.0095 | 0.0244 | 0.0227 | 0.0369 | 0.018 |

- The offset stays inside ±2 ps at TT, SS and FF, at the hot FF crossing and with doubled wire loads. At the crossing of SS with −40 °C it was −2.2 ps before the section loads, outside the budget. With the section loads the whole bench gave −0.52 ps there (crossing notes).
- Hysteresis between the two previous decisions is at most 0.05 ps, except 0.2 ps at SS with doubled wires.
- A 1 ps skew settles the latch in at most 93 ps at the three corners and 137 ps at SS with doubled wires, inside half a period (156 ps). `dec` settles 337 to 373 ps after the sampling ref edge, one reference period plus 25 to 60 ps.
- Receiver duty distortion is at most 0.26% of the period, and the skew among ck_m, ck_s and ck_r is at most 0.24 ps with the testbench loads. With the dummy at 44/44 fins ck_r was 0.30 ps late, and at 40/40 fins 0.37 ps early (TT).
- Power is well under the budgets (rx 0.15 mW, bbpd 0.05 mW, div4 0.05 mW). The detector's standby figure is leakage, and the receiver's is the gate flop clocked by clk_in.

The mismatch run (`--seeds`) has not been run.

## Failures met

- **Slow reference side.** A resistive divider at vdd/2 on one side of the pair gave that side too little overdrive, and a fb edge 30 ps late was judged high. We now compare fb with its complement.
- **Sense amplifier stuck half-way.** When fb moved after the decision, the input device of the losing side turned off and left its output at about mid-supply. The latch then took up to 150 ps near the flip point and showed 0.9 ps of hysteresis. An always-on device between the drains of the input pair fixed both.
- **State-dependent latch load.** A NAND latch driven straight from the amplifier outputs loaded them according to its state, which gave 1.7 ps of hysteresis. Inverters now sit between the amplifier and a NOR latch.
- **Aperture offset.** With matched two-inverter paths on ref and fb the flip point lay 13.5 ps late, the aperture of the amplifier after `clks`. Two added fb stages and the f4 trim bring it to the values in the results.
- **Wire-sensitive trim.** With 1-fin f2 and f3 the trim moved by 2.5 ps at SS with doubled wire loads. A 2-fin f2 with a larger f4 keeps the trim in gate capacitance.
- **Retiming flop on the amplifier clock.** The flop's clock gates on `clks` loaded it by its stored state, which gave 0.4 ps of hysteresis. The flop now has its own clock pair.
- **Retiming on the falling edge of ref.** At SS with doubled wires the latch took 127 ps for a 1 ps skew, longer than the 125 ps high time of a 40% input. The flop now takes the next rising edge.
- **Section load underestimated.** The first receiver drove 4/4 fins on each output, against a section input of 96 SLVT fins. The drivers are now 12/12, and the detector's ref carries a dummy of the same fin count, so ck_r matches ck_m and ck_s.
- **No operating point at −40 °C.** Every deck with latches failed gmin and source stepping at −40 °C. `.option rshunt=1e10` is set in the testbench.
- **Loads unlike the loop's.** The bench stood in for a section input with 16 inverters, and the 42/42 dummy on ref was trimmed against that. An independent deck of the closed loop at tt measured ck_r 1.58 ps late, against 0.03 ps in this bench. Every receiver output now drives a real section input or its exact copy, here and in the loop, so the outputs need no trim, and the dummy is gone.
- **Offset at SS and −40 °C.** The flip point was −2.2 ps there before the section loads, outside the 2 ps budget. With the section loads it is −0.52 ps (crossing notes).
