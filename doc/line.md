# Delay line

## Design

A section is an entry-select line. The input clock goes to a NAND3 entry gate at each of 16 taps, and exactly one entry is enabled by the coarse code (c6..c3). The selected entry launches the edge into a chain of loaded pairs that runs towards a fixed exit, so the coarse code sets how many pairs the edge crosses. At the exit an eight-step interpolator blends the last chain node (a0) with a node one pair later (late), and a restore inverter drives the next section. The fine code (c2..c0) sets the interpolator weight, so one code step is an eighth of a pair delay. A rising input gives a rising output, so sections chain directly.

The insertion path is four stages: entry NAND3, the tap's A gate, the interpolator and the restore inverter. We chose entry select over an output tap mux because the mux adds a heavily loaded mux node (eight tristate drains) to the short end of the range, where the review showed the budget to be tight. The measured comparison between the two structures has not been run yet.

| Port | Dir | Meaning |
|---|---|---|
| in | in | Clock from the previous section or the receiver |
| out | out | Delayed clock, full swing, in phase with in |
| c0..c2 | in | Fine code, c0 the LSB |
| c3..c6 | in | Coarse code, c6 the MSB |
| ld | in | Code-load strobe from the controller |
| vdd, vss | supply | |

### Section loads

Every section output drives the input of a real section or of an exact copy of one, so the master's four sections and the slave see the same load. The copy (`section_copy`) holds the 16 taps of a section wired as in a section, with one p and one q select tied high, because exactly one of each is high in a section at any code. The deselected entry gates then sit in the same states as in a real section. The chain below the selected tap runs open at a0 and x0, which is two stages away from the input.

Every section input also carries a tap buffer (`line_buf`), 1/1 then 4/4 SLVT fins. In a section its output is left open. In a copy it is the only way out: the master's copy drives the detector's fb and the slave's copy drives the control stage of the duty loop. The receiver's ck_r drives a third copy whose buffer drives the detector's ref, so ref and fb both come through a copy and a buffer. The buffer's first stage is all that the copy adds to a section input, and since every section carries it, the copy is exact.

| Subcircuit | Ports | Contents |
|---|---|---|
| `section` | in out c0..c6 ld vdd vss | 16 taps, interpolator, capture, decoder and a tap buffer on in |
| `section_copy` | in tap vdd vss | 16 taps with fixed selects and the tap buffer, whose output is tap |
| `section_input` | in tap vdd vss | The copy with its fifteen deselected taps cut to their entry gates, merged by select state (`line_entry9`, `line_entry3`) |
| `master` | in out tap c0..c6 ld vdd vss | Four sections and a section input on out, whose tap drives the detector's fb |
| `slave` | in out tap c0..c6 ld vdd vss | One section and a section input on out, whose tap drives the duty loop |

Nothing behind a deselected entry gate switches, so `section_input` keeps of those taps only the entry gate, which `line_entry` repeats device for device from `line_tap`, and keeps the selected tap whole with its chain input high, as in a section. The fifteen entry gates sit in three select states (nine with both selects low, three with p high, three with q high), and the gates of one state share every node, so each state is one leaf at the summed fins (`line_entry9`, `line_entry3`) with the wire load of the gates it stands for. That leaves 36 devices against the copy's 228, and the merged gates moved no receiver or tap edge by more than 0.001 ps at tt (loop notes, Section loads and their cost). Against the copy at tt it moved the driving receiver's edges by 0.001 to 0.005 ps, and the line bench gave the same figures to the printed digits at both temperatures. The master, the slave, the receiver loads of the settling run and the cascade's reference use it. The copy stays for the clocking bench.

The slave delay is taken from in to out at half the supply, as before. The tap buffer adds its delay to the strobe path and to fb and ref alike, and the later deskew trim absorbs it on the strobe. out is a port of master and slave, so the build adds no wire load there, and each adds its own {cwire} on out to match s1 to s3.

### Chain

Each tap cell (`line_tap`) holds the entry gate, a NAND2 A gate and an inverter B. The A gate takes the chain from the tap above on one input and the entry on the other. The chain above the selected tap is static, with every B output high, so the selected entry sees its A gate as an inverter. Below it, deselected entries sit high and every A gate passes the chain. The top tap's chain input is tied to vdd.

| Device | Fins, flavour | Reason |
|---|---|---|
| Entry NAND3 | 3, SLVT; in nearest the output | Insertion path; the other two inputs are static selects |
| A gate NAND2 | 3, SLVT | On the insertion path; 3 fins for the mismatch budget |
| B inverter | 3, RVT | Slower than SLVT, so the pair delay reaches the 2.4 GHz end at FF |
| Load inverter on A | 2, RVT, output unused | Sets the pair delay and balances it against the interpolator span |

### Interpolator

The interpolator (`line_interp`) has tristate inverters on a shared node. A fixed 1-fin unit always drives from a0. For each fine bit there is an early unit on a0 and a late unit on late, enabled in opposite states, with 1, 2 and 4 fins for c0, c1 and c2. The late weight is therefore the fine code in eighths, and the fine code needs no decoder. The late node is a copy of the chain's A gate, so the interpolator span is one pair. The 6-fin SLVT restore inverter drives the 16 entry gates and the tap buffer of the next section or its copy.

### Code capture

The code must change only while the whole section is low. With an entry-select line, every entry gate output is high while in is low, whatever the selects, and the interpolator output is fixed while a0 and late are both low. Both hold from the falling edge at out to the next rising edge at in, as long as the section delay is shorter than the input low time. That is true at every lock point (a quarter period against at least 40% of a period low).

The capture cell (`line_capture`) works on the section's own output:

- A static flop samples ld on the rising edge of out. It is the only element that sees an asynchronous input, and it has the out high time (at least 125 ps at 3.2 GHz) to resolve.
- Seven static latches take the code bus while out is low and the sampled ld is high. The enable is a NOR of out and the inverted flop output, so it falls as soon as out rises, ahead of any change of the flop.
- Because the bus is steady around ld, the latches change all seven bits once, right after the falling edge at out, and then only pass a steady value.

The latency from ld rising to the first rising edge launched with the new code is between one and two input periods, plus the section delay for it to reach out. The controller's stale-sample count must cover this. The predecoder (`line_decode`) turns c3, c4 and c5, c6 into two one-of-four groups with NOR2 gates, and each entry NAND3 takes one line of each group.

When the section delay exceeds the input low time (long codes at slow corners, far from any lock point), the falling edge at out can come while in is high. A code change then cuts the pulse in flight at the old entry and can give a runt. This cannot happen at a lock point, and the chain clears itself within one section delay.

### Device count

| Cell | Devices | Instances | Total |
|---|---|---|---|
| line_tap | 14 | 16 | 224 |
| line_interp | 34 | 1 | 34 |
| line_decode | 32 | 1 | 32 |
| line_capture | 80 | 1 | 80 |
| line_buf (in every section) | 4 | 1 | 4 |
| Section with its tap buffer | | | 374 |
| section_copy (16 taps and a tap buffer) | | | 228 |

Only the chain, entry and interpolator devices are SLVT. The decoder and capture are LVT and the B inverters RVT. SLVT leakage is about 1.2 nA a fin at TT, 25 °C.

## Line bench

The bench drives the slave (a section and its copy) from a 50 Ω source with 20 ps edges through an SLVT buffer of 2 and 8 fins. It steps the code with the load protocol compressed to three input periods a code at 3.2 GHz: the bus changes at the start of a slot, ld is high from 0.25 to 1.75 periods, and the rising edge of the third period is measured. The code bus is driven from sources through 1 kΩ. The delay table is written to `line_delay.csv` in the run folder.

In the sign-off run the bench measures the coarse codes alone, fine 0 of every coarse step and code 127, in two decks run side by side. Every figure it prints is read from those 17 codes, and the crossings at 78.1 ps and 104.2 ps are interpolated linearly between coarse codes.

With `LINE_FINE=1` the bench then also sweeps every fine code of the coarse step that holds 78.1 ps and of the one that holds 104.2 ps, in two more decks, and prints the fine figures. `make line-fine CORNER=ss` runs it this way at both temperature ends of the corner, one end after the other (`signoff sim signoff/strobe.toml line --corner ss -j 1` into `build/signoff/line-fine-ss`). LINE_FINE unset or 0 gives the sign-off run, and any other value fails the bench. The range rows still take the coarse reading in that run, so the spare steps agree with the sign-off run's.

| Figure | Run | Meaning |
|---|---|---|
| spare_steps_3g2 | both | Coarse steps (eight codes each) below the code that gives 78.1 ps, read between coarse codes |
| spare_steps_2g4 | both | Coarse steps above the code that gives 104.2 ps, up to code 127, read between coarse codes |
| insertion_ps | both | Delay at code 0 |
| pair_delay_ps | both | Mean coarse step from code 0 to code 120 |
| longest_ps | both | Delay at code 127 |
| fine_step_max_ps | line-fine | Largest step over the two fine sweeps, the coarse boundary included |
| fine_dnl_lsb | line-fine | Largest deviation of a step from its sweep's mean step |
| fine_spare_steps_3g2, fine_spare_steps_2g4 | line-fine | The spare steps with the crossing read between fine codes, as the bench gave them before the fine sweeps left it |

The slave's tap buffer drives a 4/4-fin RVT inverter, which stands for the control stage input. It sits behind the buffer and does not reach the measured output.

### Start and solver

Every deck of both benches starts with the supply, the input, the code bus and ld at 0 V. The operating point is then all nodes at 0 V, which Newton finds at once for any mismatch draw and any number of sections, and no deck has needed gmin or source stepping since. The supply ramps to vdd between 10 and 60 ps while the input is still low. In the mismatch decks the bus and ld rise with it, and the line bench moves its bus to the first code just after the ramp. The latches and the ld flop power up in whatever state the ramp leaves, so the code is loaded by the clock as in operation. No `.nodeset`, `.ic` or uic is used. Any ngspice error, including an operating point or a time step that fails, still fails the bench.

The chain needs about 250 ps at tt and 420 ps at ss after the ramp to settle, and during that time the section output sits high. An input edge in that window gives no output edge and loads nothing. Every line bench deck therefore begins with an unmeasured slot on its first code, and the mismatch decks load their first code on the second input edge (see below and the failures).

Both benches solve with KLU instead of the default sparse solver. On a mismatch deck at tt it took 29 CPU seconds against 40, with every measured delay equal within 10⁻¹⁶ s.

## Mismatch bench

`benches/line_mismatch.py` judges the slave at the master's own lock code at 2.4 GHz with mismatch. Each FinFET of the four master sections, the slave and their copies gets its own DELVTRAND, drawn with σ = sigvt/√nfin from fixed seeds 1 to 8 by the shared mismatch helper. The bench first measures the nominal slave at codes 48 and 88 with the line bench deck to guess the lock code. For every seed it then runs each of the four master sections on its own, into its own drawn copy of a section input and from the same buffer as the line bench, at a window of three codes centred on the rounded mean of the guess and the crossings of the seeds done (the code, interpolated between its two dither codes, at which a seed's master reaches one period). A window above every code measured ends at the first code past the crossing extrapolated from its top code. The master delay at a code is the sum of its four sections, and the lock code is the highest code whose master delay is at most one period (416.7 ps). A seed whose window does not bracket one period gets a new window, up to three. Because the loop dithers between the lock code and the next, the slave is then run at those two codes, and each seed prints two values of `slave_error_ps` (slave delay minus 104.17 ps).

In these decks ld rises with the supply and stays high. The bus moves as the input falls, each code latch opens when the section output follows, and the next rising edge runs on the new code, so one code takes one period instead of three. This holds while the code has time to pass the latch and the decoder between the falling output and the next rising input, so the bench fails any code whose rising or falling delay is within 40 ps of half a period. A first try at 3.2 GHz left 16 ps for that and gave a 17 ps step at a coarse boundary, so the runs are at 2.4 GHz, where the falling delay near the lock codes (about 122 ps at tt) leaves 86 ps.

The first two periods hold the first code. The first input edge comes while the chain still settles from the supply ramp (until about 480 ps at ss) and loads nothing. The second loads the first code over whatever code the latches powered up with. Its high time is cut to 100 ps, so that even on the longest code (about 240 ps of falling delay at ss) the latches settle before the third edge, the first measured one. The bench measures the output pulse of that second edge and fails the deck unless it starts after the edge and ends at least 40 ps before the first measured edge.

The slave decks keep that warm-up. A master deck after the first loads its first code as soon as the chain has settled from the supply ramp: every deck records when the section output first falls, and later master decks put their loading edge at 1.25 times the slowest settling seen plus 25 ps (about 310 ps at tt and 261 ps at ff, against 625 ps). The delay of a code depends on the code of the period before it (0.04 ps after the code one below against after itself, about 2 ps for the whole master across a coarse boundary), and a first code loaded over the power-up code comes out 0.13 ps longer at tt, so the slave decks, whose lower dither code sets the figure, keep the full warm-up.

The sections are run apart because a cascade deck costs about four section decks for every code, and each seed needs three codes or more. Running them apart leaves out the difference between the receiver's edge at the first section and at the slave and a section's edge at the next, which is the same for every seed, and the small change of a copy's gate load with its own mismatch.

The bench therefore also runs the whole line once without mismatch, at the nominal guess of the lock code: the master (four sections and a copy), the slave and a reference copy in one deck. Each of the three is driven from its own 12/12-fin RVT inverter on a shared gate node, as the receiver drives ck_m, ck_s and ck_r, and the figure is the slave delay (from ck_s) minus a quarter of the master delay (from ck_m). ld is high from the start and the bus holds the code, so each section loads it after its own first output edges. Two consecutive periods are measured after four periods of warm-up, and the bench fails unless they agree within 0.5 ps.

| Figure | Meaning |
|---|---|
| slave_error_ps | Slave delay minus a quarter period at each of the two dither codes, every seed (row slave_delay_line_mismatch, ±6 ps) |
| slave_minus_quarter_master_sigma_ps | σ over the seeds of slave delay minus a quarter of the master delay, at the lower dither code |
| slave_minus_quarter_master_worst_ps | The largest of those differences |
| cascade_slave_minus_quarter_master_ps | Slave minus a quarter of the master in the nominal cascade deck, at the guessed lock code |
| cpu_s | CPU seconds of all the ngspice runs |

`make line-mismatch-32 CORNER=tt` runs 32 seeds (LINE_MISMATCH_SEEDS=32) through `signoff sim`. `make line-mismatch-seeds FIRST_SEED=22 LAST_SEED=32 CORNER=tt` runs those seeds alone (LINE_MISMATCH_SEEDS=22-32) with one ngspice run at a time (LINE_MISMATCH_JOBS=1). Seed n draws the same offsets in either run, but its first code window starts from the nominal guess rather than from the seeds before it, which changes only which codes are run. LINE_MISMATCH_STEP_PS sets the largest time step of every deck of the bench in ps (1 by default), and the line bench takes its own from `STEP` in `benches/line.py`.

## Results

Line bench, schematic (transistors) with estimated wire loads, slave with its section copy, run with `signoff sim signoff/strobe.toml line` at the corner and temperature given, on the working tree of commit ff07552 (`.nodeset` start, default solver). The range rows ask for both temperature ends of every corner. We ran one end at tt and ff and both at ss.

| Run | insertion_ps | pair_delay_ps | fine_step_max_ps | fine_dnl_lsb | spare_steps_3g2 | spare_steps_2g4 | longest_ps | CPU min |
|---|---|---|---|---|---|---|---|---|
| TT, −40 °C | 28.76 | 7.57 | 1.41 | 0.50 | 6.43 | 5.91 | 148.6 | 7.4 |
| SS, −40 °C | 33.65 | 9.34 | 1.76 | 0.51 | 4.71 | 8.43 | 181.7 | 8.3 |
| SS, 125 °C | 40.96 | 11.00 | 1.92 | 0.40 | 3.31 | 10.18 | 215.3 | 8.3 |
| FF, −40 °C | 25.53 | 6.38 | 1.16 | 0.46 | 8.20 | 3.61 | 126.4 | 7.3 |

Both range rows are met in every run, and the largest fine step stays within 2.5 ps. Against the runs with the lumped dummy (sign-off run on commit c113836), the insertion grew by 0.5 to 0.7 ps and the spare steps moved by less than 0.1. The SS, 125 °C run is the 3.2 GHz end with the least margin (3.31 steps).

The CPU column is the user time of the whole bench, about 7 to 8 CPU minutes a temperature against the 5 planned. Each deck now holds a section and a copy (602 devices against 376 with the lumped dummy), and the runs are longer in proportion.

With the supply-ramp start and KLU (commit a4737ee, no warm-up slot yet), the run at tt, −40 °C gave every figure as above to the printed digits: spare_steps_3g2 6.428, spare_steps_2g4 5.911, fine_step_max_ps 1.417, fine_dnl_lsb 0.498, insertion_ps 28.76, pair_delay_ps 7.571 and longest_ps 148.64, in 6.4 CPU minutes against 7.4. The final bench (commit 0641411, with the warm-up slot) at ss, 125 °C gave every figure as above: spare_steps_3g2 3.312, spare_steps_2g4 10.176, fine_step_max_ps 1.918, fine_dnl_lsb 0.396, insertion_ps 40.956, pair_delay_ps 11.00 and longest_ps 215.26, in 6.6 CPU minutes against 8.3. Both range rows are met in both runs.

The doubled-wire budget cases were run outside signoff, with the bench's deck and nodeset functions of commit ff07552, the SS model card, 0.665 V and cwire at 0.3 fF in a header written by hand. The insertion at SS, −40 °C is 38.36 ps against the 50 ps budget (37.7 ps with the dummy), in 28 CPU seconds. The largest fine step at SS, 125 °C is 2.363 ps against the 2.5 ps budget (2.37 ps with the dummy), taken over the 3.2 GHz lock step (codes 16 to 24, crossing at code 18.7) and codes 40 to 48, in 140 CPU seconds. The 2.4 GHz lock step (codes 32 to 40, crossing at 34.4) was not swept.

Not run with the new loads: TT and FF at 125 °C, power at 3.2 GHz, FF at low supply and the comparison with an output tap mux. The slave against a quarter of the master is printed by the mismatch bench from its nominal cascade deck, at the lock code guessed there, rather than by this bench (see the CPU time below).

### Mismatch

Mismatch bench, schematic (transistors) with estimated wire loads, sigvt 20 mV, eight seeds, run with `signoff sim signoff/strobe.toml line_mismatch --corner C`, tt and ss on the working tree of commit 1950712 (supply-ramp start, KLU, narrowed loading pulse, slave at the dither codes alone, nominal cascade) and ff on commit 0641411, whose first window is centred on the rounded guess and then on the median lock code of the seeds done. That change moves only which codes are run, not a figure at a given code. No deck of these runs needed gmin or source stepping for its operating point.

| Corner | slave_error_ps, 16 values | σ of slave minus a quarter master (ps) | Worst (ps) | Lock codes | Cascade slave minus a quarter master (ps) | CPU min |
|---|---|---|---|---|---|---|
| tt | −1.67 to +0.57 | 0.65 | −1.25 | 70 to 72 | −0.62 (code 71) | 22.9 |
| ss | −1.54 to +1.77 | 0.71 | +1.06 | 44 to 47 | −0.86 (code 45) | 30.4 |
| ff | −1.94 to +1.48 | 0.69 | −1.10 | 97 and 98 | −0.52 (code 99) | 41.3 |

The row slave_delay_line_mismatch (±6 ps) is met at tt, ss and ff, and every seed now runs at every corner. The seeds at tt are below. Each master locks at codes 70 to 72, where the nominal slave crosses a quarter period at code 71.04.

| Seed | Dither codes | Master at the lower code (ps) | slave_error_ps at the two codes | Slave minus a quarter of the master (ps) |
|---|---|---|---|---|
| 1 | 71, 72 | 415.73 | −0.71, −0.20 | −0.47 |
| 2 | 70, 71 | 416.59 | −0.01, +0.57 | +0.01 |
| 3 | 71, 72 | 414.15 | +0.04, +0.32 | +0.67 |
| 4 | 71, 72 | 415.78 | −1.41, +0.06 | −1.19 |
| 5 | 71, 72 | 414.98 | −1.67, −0.54 | −1.25 |
| 6 | 71, 72 | 415.26 | −0.42, +0.52 | −0.07 |
| 7 | 71, 72 | 413.78 | −1.28, −0.39 | −0.56 |
| 8 | 71, 72 | 414.52 | −0.56, −0.02 | −0.02 |

- Seeds 1 to 6 agree with the earlier `.nodeset` run within 0.01 ps, and seeds 7 and 8 now run. A run with the supply-ramp start and the earlier two-period warm-up (commit a4737ee) gave the same sixteen values within 0.01 ps.
- σ of the slave against a quarter of the master is 0.65 ps at tt (plan budget 1.0 ps). The review's independent deck gave 0.93 ps over 16 seeds.
- σ is 0.71 ps at ss and 0.69 ps at ff, so the slower corners need no wider line devices, and the devices were not widened.
- The nominal cascade puts the slave 0.62 ps short of a quarter of the master at tt. The master's sections 1 to 3 take their edge from a section's 6-fin restore inverter, and the slave and section 0 from a 12/12-fin receiver driver, so the slave runs a little faster than the mean master section. This term is the same for every seed and adds to the mismatch figures above.
- A first cascade deck drove the master, the slave and the reference copy from one 8-fin buffer, whose slow edge lengthened the slave and section 0 alike. It gave +1.41 ps at tt and +2.16 ps at ss (runs outside signoff, codes 71 and 46), so the figure depends on the receiver's edge against a section's own. The bench now copies the receiver's 12/12-fin output drivers. Run outside signoff with those drivers, the cascade gave −0.86 ps at ss (code 46) and −0.54 ps at ff (code 98). Every cascade deck found its operating point with no stepping and took 160 to 250 CPU s. At the guessed code the cascade's master was 0.7 to 4.4 ps over a period, so the figure is taken at or above the cascade's own upper dither code. It hardly moves with the code: at ss it was −0.86 ps at both code 45 and code 46.

The runs above still ended the master and the slave on `section_copy`. With `section_input` the netlist holds fewer devices, so the same seed draws a different set of offsets. The clean-clone sign-off run of commit 20179cc, with `section_input`, gave these figures:

| Corner | slave_error_ps, 16 values | σ of slave minus a quarter master (ps) | Worst (ps) | Cascade (ps) | CPU min |
|---|---|---|---|---|---|
| tt | −1.32 to +2.53 | 0.90 | +1.69 | −0.62 | 23.5 |
| ss | −1.22 to +2.07 | 0.78 | +1.81 | −0.86 | 22.2 |
| ff | −0.88 to +1.31 | 0.23 | +0.75 | −0.52 | 27.4 |

The row is met at every corner in that run too, and the nominal cascade, which draws nothing, is unchanged.

The 32-seed run (`make line-mismatch-32 CORNER=tt`, commit 0641411) was started once and stopped by hand after 21 seeds, for lack of time. Over those 21 seeds every slave_error_ps lies between −1.67 and +1.71 ps, σ of the slave against a quarter of the master is 0.83 ps (plan budget 1.0 ps) and the worst difference is +2.23 ps. Every lower dither code is 70 or 71, no deck needed stepping, and the finished ngspice runs took 57.7 CPU minutes.

Seeds 22 to 32 ran later on their own (`make line-mismatch-seeds FIRST_SEED=22 LAST_SEED=32 CORNER=tt`, commit e2f5952, one ngspice run at a time), schematic with estimated wire loads and `section_input` at the ends of the master and the slave. Note that the 21-seed run still ended them on `section_copy`, so the two runs draw their offsets over different netlists, and seed n of one is not seed n of the other.

| Seed | Dither codes | Master at the lower code (ps) | slave_error_ps at the two codes | Slave minus a quarter of the master (ps) |
|---|---|---|---|---|
| 22 | 70, 71 | 414.36 | −0.73, −0.12 | −0.15 |
| 23 | 71, 72 | 414.74 | −1.48, −0.59 | −0.99 |
| 24 | 71, 72 | 414.42 | +0.67, +0.95 | +1.23 |
| 25 | 71, 72 | 416.53 | −0.39, +1.12 | −0.36 |
| 26 | 71, 72 | 416.49 | −0.21, +0.91 | −0.16 |
| 27 | 71, 72 | 416.23 | −0.55, +1.21 | −0.44 |
| 28 | 70, 71 | 414.32 | −0.87, −0.19 | −0.28 |
| 29 | 71, 72 | 415.77 | +0.72, +2.03 | +0.94 |
| 30 | 69, 70 | 413.97 | −1.97, −1.39 | −1.29 |
| 31 | 71, 72 | 413.33 | −0.42, +1.35 | +0.41 |
| 32 | 70, 71 | 414.88 | −1.26, −0.60 | −0.81 |

Over these 11 seeds slave_error_ps lies between −1.97 and +2.03 ps, so the row slave_delay_line_mismatch (±6 ps) holds, σ of the slave against a quarter of the master is 0.77 ps and the worst difference is −1.29 ps. The nominal cascade gave −0.62 ps, as before. No deck needed stepping, and the run took 28.3 CPU minutes (cascade and guess included).

Taken together, the 32 seeds give slave_error_ps from −1.97 to +2.03 ps and a worst difference of +2.23 ps, and every seed meets the row. The σ of the 21-seed run (0.83 ps) and of seeds 22 to 32 (0.77 ps) cannot be pooled exactly, because the first run's mean was not recorded and its netlist differs. On the present netlist, seeds 1 to 8 of the clean-clone run of commit 20179cc and seeds 22 to 32 together give σ = 0.91 ps over 19 seeds (mean +0.18 ps, worst +1.69 ps), inside the 1.0 ps of the plan. Seeds 9 to 21 have not been run on the present netlist.

### CPU time

Nearly every time point of a line deck sits at the 1 ps maximum step (2695 points for a 2.59 ns mismatch deck), and each point costs 11 to 15 ms of CPU for a section and its copy, nearly all of it in device evaluation and the matrix solution. The CPU of both benches therefore follows the simulated time and the devices in each deck. Before these changes a line bench run held 29 ns of one section and its copy, and a mismatch seed five decks of 2.3 ns.

| Change | Effect |
|---|---|
| KLU instead of the default solver | 29 against 40 CPU s on the same mismatch deck at tt, delays equal |
| Slave run at the two dither codes alone | One slave deck of 1.9 ns a seed instead of 2.3 ns a window |
| Supply-ramp start | Two operating-point runs fewer a bench, no reruns |
| Warm-up slot in every line deck | 3.75 ns more a line bench run (13%) |
| Nominal cascade in the mismatch bench | About 200 CPU s a corner |

Measured CPU (user time of the bench's ngspice runs, from `cpu_s` or the shell). The machine ran nine to ten ngspice processes on its eight cores during the runs after the change, and the same deck took 18 to 50 CPU s from run to run, so these figures carry about ±20%.

| Bench, corner | Before (CPU min) | After (CPU min) | Note |
|---|---|---|---|
| line, tt, −40 °C | 7.4 | 6.4 | Supply-ramp start and KLU, before the warm-up slot |
| line, ss, 125 °C | 8.3 | 6.6 | Final bench, with the warm-up slot |
| line_mismatch, tt | 21.9 for six seeds (stopped at seed 7) | 22.9 | Guess 0.9, cascade 3.3, eight seeds 18.9; no seed needed a second window |
| line_mismatch, ss | 36 | 30.4 | Guess 1.2, cascade 3.4; three seeds needed a second window |
| line_mismatch, ff | Stopped at seed 1 | 41.3 | Guess 1.2, cascade 4.2; seven seeds needed a second window |

A seed whose first window misses its lock code costs about 60% more. At ff the guess from the nominal slave (code 98.70, a secant from codes 48 and 88 extrapolated) lay above the lock codes 97 and 98, and the seeds done so far had all locked at 97 when later seeds started, so a window centred on 97 missed the seeds that lock at 98. Centring later windows on the mean crossing of the seeds done now brackets them (Mismatch bench against its budget).

The 5 CPU minutes a corner planned for the mismatch bench cannot be had with this method. Each seed needs four master decks of at least 5.5 periods at 2.4 GHz and a slave deck of 4.5, about 11 ns of section and copy, so eight seeds take about 88 ns, or 18 to 20 CPU minutes at 12 to 14 CPU s a ns. Fewer seeds or codes would weaken the figure, and a lighter copy would break the load match. Two other cuts were tried and a third was only reckoned:

- A larger maximum step moves the delays (0.4 ps at 1.5 ps, 1.0 ps at 2 ps, at tt) and ends in "timestep too small" at 3 ps and above (see the failures). The whole bench at 2 ps, compared below, ended the same way at tt and ff.
- A load pulse right after the supply ramp, to save a warm-up period, loads nothing, because the chain takes about as long to settle as the period it was to save.
- Putting the sections of a seed in one deck would save nothing, because every section switches on every edge and the cost per time point grows with the devices. This was not run.

The cascade is run by the mismatch bench rather than the line bench because the line bench runs six times in the sign-off run and six more for the planted fault, where 200 CPU s a run would add about 40 CPU minutes.

### Mismatch bench against its budget

The mismatch bench was cut by the early master loading and the window centring above (commit 3ca166d), against the bench of commit 632b8b9. Both ran `signoff sim signoff/strobe.toml line_mismatch --corner C` with one ngspice process, seeds 1 to 8, schematic, on a machine at a load average of 9 to 12, so CPU compares only where the runs overlapped.

| Figure | tt before | tt after | ff before | ff after |
|---|---|---|---|---|
| slave_error_ps, 16 values | −1.286 to +1.828 | the same to the printed digit | −1.466 to +0.927 | the same to the printed digit |
| Dither codes of every seed | | unchanged | | unchanged |
| σ of slave minus a quarter master | 0.615 ps | 0.622 ps | 0.229 ps | 0.236 ps |
| Seeds needing a second window | 2 | 0 | 5 | 1 |
| Section decks, codes | 48, 130 | 44, 118 | 60, 152 | 44, 120 |
| Section simulation, guess and cascade apart | 103.3 ns | 83.1 ns | 125.8 ns | 83.0 ns |
| cpu_s | 1200 | 1212 (heavier load) | 1781 and 1730 | 1243 (overlapping the second before run) |

σ moved because the master at the lower dither code of seeds 2 (tt) and 5 (ff) is now the first code of an early-loading deck. Scaled by the simulated section time, the clean-clone figures of commit 3355ab0 (1768 s at tt, 2165 s at ff) become about 1470 and 1510 CPU s, still about 60% over the 900 CPU s budgeted. The bench is not within its budget, and the 25 ns of section simulation planned for eight seeds (about 3 ns a seed, less than one deck of every section) is out of reach with this method. What was weighed:

- The slave's warm-up cannot go, because it moves the lower dither code by about 0.13 ps at tt.
- Two-code master windows would have bracketed 6 of the 8 tt seeds, but seed 2 at tt (416.711 ps at code 71) and seed 5 at ff (416.713 ps at code 98) sit within 0.05 ps of a period at the code above their lock code, which would then be the first code of its deck.
- Two warm-up periods in the cascade instead of four moved its figure by 0.0001 ps at tt, code 71, and would save about 3% of the bench. It was not run at ss, where the slow power-up codes needed the four, so it is not made.
- reltol of 2·10⁻³ and 5·10⁻³, vntol of 10⁻⁵ and 10⁻⁴ V, abstol of 10⁻⁹ A and chgtol of 10⁻¹² C cut the Newton iterations by at most 6%, and xmu = 0.4 moved the delays by 0.65 ps.

The new bench was not run at ss, with more than one process, or with 32 seeds.

### Largest time step

The mismatch bench took 1074 to 1441 CPU s a corner in the clean-clone sign-off run of commit 27d2131, against 12 CPU minutes planned. We ran it at a largest step of 1 ps and of 2 ps at tt, ss and ff, seeds 1 to 8, one ngspice process a run and two runs at a time, with `LINE_MISMATCH_STEP_PS=1` or `2` and `LINE_MISMATCH_JOBS=1` on `signoff sim signoff/strobe.toml line_mismatch --corner C` at commit 515f95c. The step applies to the guess, every section and slave deck and the cascade. Every figure comes from the schematic (transistors with estimated wire loads). CPU is the bench's cpu_s, or the user time of the run where the bench stopped. The machine carried a load average of 6 to 9 during these runs, so the CPU seconds at 1 ps are 44 to 64% above those of the clean-clone run.

| Corner | Step | Result | slave_error_ps, 16 values | σ (ps) | Worst (ps) | Cascade (ps) | CPU s |
|---|---|---|---|---|---|---|---|
| tt | 1 ps | Eight seeds | −1.29 to +1.83 | 0.615 | +0.805 | −0.622 | 1954 |
| tt | 2 ps | Stopped at seed 1 on "timestep too small" at node drive, in a section deck and in the cascade deck | | | | | 300 |
| ss | 1 ps | Eight seeds | −2.14 to +1.69 | 1.033 | +1.660 | −0.860 | 1545 |
| ss | 2 ps | Eight seeds | −1.63 to +2.19 | 1.000 | +1.669 | −0.840 | 961 |
| ff | 1 ps | Eight seeds | −1.47 to +0.93 | 0.229 | −0.398 | −0.523 | 2339 |
| ff | 2 ps | Stopped in the guess deck on "timestep too small" at node drive | | | | | 14 |

σ and worst are the slave against a quarter of the master at the lower dither code, and the cascade figure is the slave against a quarter of the master in the nominal cascade. The row slave_delay_line_mismatch (±6 ps) is met in every run that finished. σ at ss with 1 ps is 1.03 ps, just above the plan's 1.0 ps.

Seed by seed, slave_error_ps at the two dither codes, lower code first. The change is the 2 ps value less the 1 ps value at the same place, whatever the codes.

| Corner | Seed | Codes, 1 ps | 1 ps (ps) | Codes, 2 ps | 2 ps (ps) | Change (ps) |
|---|---|---|---|---|---|---|
| tt | 1 | 71, 72 | −1.09, +0.13 | | stopped | |
| tt | 2 | 70, 71 | −0.89, −0.24 | 69, 70 | −0.52, +0.13 | +0.37, +0.37 |
| tt | 3 | 71, 72 | +0.31, +0.43 | | not run | |
| tt | 4 | 72, 73 | +0.73, +1.83 | | not run | |
| tt | 5 | 71, 72 | −0.88, +0.89 | | not run | |
| tt | 6 | 71, 72 | −0.60, +0.28 | | not run | |
| tt | 7 | 71, 72 | −1.29, −0.47 | | not run | |
| tt | 8 | 71, 72 | −0.19, +0.98 | | not run | |
| ss | 1 | 46, 47 | +0.36, +1.29 | 45, 46 | −0.12, +0.80 | −0.48, −0.48 |
| ss | 2 | 45, 46 | −0.84, +0.08 | 44, 45 | −1.62, −0.33 | −0.78, −0.41 |
| ss | 3 | 46, 47 | +1.10, +1.69 | 45, 46 | +0.62, +1.30 | −0.48, −0.39 |
| ss | 4 | 45, 46 | −1.20, −0.31 | 45, 46 | −0.69, +0.21 | +0.51, +0.52 |
| ss | 5 | 45, 46 | −0.43, +0.40 | 44, 45 | −0.98, +0.07 | −0.55, −0.33 |
| ss | 6 | 45, 46 | −2.14, −1.13 | 45, 46 | −1.63, −0.62 | +0.50, +0.52 |
| ss | 7 | 46, 47 | +0.93, +1.68 | 46, 47 | +1.45, +2.19 | +0.52, +0.52 |
| ss | 8 | 45, 46 | +0.30, +1.51 | 44, 45 | −0.35, +0.82 | −0.65, −0.69 |
| ff | 1 to 8 | 97 to 99 | −1.47 to +0.93 | | not run | |

The seed 2 values at tt with 2 ps are read from its deck logs, because the bench stopped on seed 1 before it printed them. At the same code every delay is longer with 2 ps: the 15 section and slave delays that both tt runs measured by 0.93 to 1.09 ps (the guess deck's two codes by 0.70 and 1.23 ps), and at ss the 92 section delays by 0.25 to 0.82 ps and the 11 slave delays by 0.20 to 0.52 ps. The master of four sections therefore moves more than the slave, and five of the eight seeds at ss lock one code lower. σ, the worst difference and the cascade moved by 0.03 ps or less at ss, but no seed did.

We keep 1 ps. Every seed that ran at 2 ps moved its slave_error_ps by 0.33 to 0.78 ps, against the 0.1 ps allowed, and at tt and ff the bench cannot finish at 2 ps. The failure is the one described under the failures: the input buffer's gate (node drive, behind 50 Ω) has a time constant of about 10 fs, and trap does not hold it at 2 ps.

A third run at 1.5 ps, seeds 1 and 2 at tt alone (`LINE_MISMATCH_SEEDS=1-2 LINE_MISMATCH_STEP_PS=1.5`, same commit and schematic), ran in 443 CPU s. Seed 1 locked at codes 70 and 71 against 71 and 72 at 1 ps, with slave_error_ps of −1.36 and −0.68 ps, so its values moved by −0.26 and −0.82 ps. Seed 2 kept codes 70 and 71, with −0.47 and +0.19 ps, a move of +0.42 and +0.43 ps. Every section and slave delay of seed 1 grew by 0.41 to 0.44 ps at the same code, and the cascade figure went from −0.622 to −0.603 ps. A 1.5 ps step fails the same test, and seeds 3 to 8, ss and ff were not run at 1.5 ps.

The line bench took 1049 CPU s at tt for both temperatures (`signoff sim signoff/strobe.toml line --corner tt`, commit 515f95c, schematic with estimated wire loads), about 600 s a temperature by ngspice's own analysis time, against 4 CPU minutes planned. We ran the 125 °C half once more with `STEP` set to 2 ps in `benches/line.py` (working tree of the same commit), in 363 s of analysis time against 602 s. The −40 °C half of that run started after `STEP` was restored, so it ran at 1 ps and repeated every figure of the 1 ps run to the printed digits.

| Figure, tt, 125 °C | 1 ps | 2 ps | Change |
|---|---|---|---|
| spare_steps_3g2 | 4.893 | 4.818 | −0.075 |
| spare_steps_2g4 | 8.077 | 8.221 | +0.144 |
| fine_step_max_ps | 1.531 | 1.542 | +0.011 |
| fine_dnl_lsb | 0.383 | 0.387 | +0.004 |
| insertion_ps | 34.846 | 34.937 | +0.091 |
| pair_delay_ps | 8.903 | 8.993 | +0.090 |
| longest_ps | 175.756 | 177.324 | +1.568 |

Every one of the 31 measured codes is longer at 2 ps, by 0.09 ps at code 0 up to 1.57 ps at code 127, so the error grows with the number of stages. The line bench keeps 1 ps as well.

A shorter window was only reckoned. Every section and slave deck runs on for a period after its last measured rising edge, half of it to measure the last falling delay, which no later code needs. Ending each deck half a period earlier would save about 9% of a seed's simulated time and should change no figure, because the time points before the end stay the same. That is far from the 40% needed to reach 12 CPU minutes. The warm-up periods cannot be cut (see the start and the failures). This was not run.

### Coarse codes in the sign-off run

The sign-off run's line bench now measures the 17 coarse codes alone, and the fine sweeps run through `make line-fine` (commit 73ded7a). Every figure below comes from the schematic (transistors with estimated wire loads) and the slave with its section input, run on a machine with 10 to 12 ngspice processes on its 8 cores, so CPU seconds are only comparable between runs close in time.

| Run | Command, commit | Decks a temperature end | CPU s, both ends | Wall time | Load average, start and end |
|---|---|---|---|---|---|
| Bench before the change | `signoff sim signoff/strobe.toml line --corner tt -j 1`, 632b8b9 | coarse 2, fine 2 | 675.6 | 6 min 10 s | 2.2, 9.7 |
| Bench after the change | same command, 73ded7a | coarse 2 | 424.9 | 3 min 59 s | 9.7, 10.3 |
| `make line-fine CORNER=tt` | 73ded7a | coarse 2, fine 2 | 684.0 | 6 min 14 s | 10.3, 10.0 |

CPU is the user and system time of the whole `signoff sim` process tree. The limit of two ngspice processes at a time kept the runs from going side by side, so the split inside each run is the better measure. By ngspice's own analysis time, the fine decks took 358 of 693 s in the run before the change (209 of 384 s at −40 °C, 149 of 309 s at 125 °C) and 328 of 700 s in the line-fine run at tt, which ran the same decks right after the new bench. The bench now takes 225 s at −40 °C and 203 s at 125 °C of analysis time at tt, and the coarse decks of the line-fine runs took 224 to 280 s a temperature end at ss and ff. That is within the 400 CPU s planned for each end. The speed of this machine against the slower one of the plan was not measured, because the ten-cycle reference run was not run here.

The coarse delays of the new bench at tt equal those of the bench before the change at every code to the printed digits, and so do insertion_ps, pair_delay_ps and longest_ps. The spare steps do not. The bench used to interpolate each crossing between the fine codes of its sweep, and it now interpolates between the coarse codes on either side. The two readings differ by up to 0.093 steps (0.75 code) over the six runs below, in either direction, because the delay within a coarse step is not a straight line (DNL up to 0.53 LSB). `make line-fine` prints the fine reading as fine_spare_steps_3g2 and fine_spare_steps_2g4. Its decks are those of the bench before the change, and at tt, where both ran, it repeats that bench's figures exactly.

| Point | spare_steps_3g2, before | spare_steps_3g2, after | spare_steps_2g4, before | spare_steps_2g4, after |
|---|---|---|---|---|
| tt, −40 °C | 6.428 | 6.511 | 5.911 | 5.922 |
| tt, 125 °C | 4.893 | 4.854 | 8.077 | 8.095 |

`make line-fine` at tt, ss and ff, commit 73ded7a, both temperature ends of each corner. Sweeps name the two coarse steps swept, at 3.2 and 2.4 GHz. Both range rows are met at all six points, the largest fine step stays within 2.5 ps, and no deck failed.

| Corner, temperature | Sweeps | insertion_ps | pair_delay_ps | longest_ps | fine_step_max_ps | fine_dnl_lsb | spare_steps_3g2 | spare_steps_2g4 | fine_spare_steps_3g2 | fine_spare_steps_2g4 |
|---|---|---|---|---|---|---|---|---|---|---|
| tt, −40 °C | 6, 9 | 28.757 | 7.571 | 148.64 | 1.414 | 0.496 | 6.511 | 5.922 | 6.428 | 5.911 |
| tt, 125 °C | 4, 7 | 34.846 | 8.903 | 175.76 | 1.531 | 0.383 | 4.854 | 8.095 | 4.893 | 8.077 |
| ss, −40 °C | 4, 7 | 33.643 | 9.34 | 181.69 | 1.763 | 0.511 | 4.747 | 8.337 | 4.709 | 8.430 |
| ss, 125 °C | 3, 5 | 40.954 | 11.00 | 215.26 | 1.918 | 0.396 | 3.365 | 10.141 | 3.312 | 10.176 |
| ff, −40 °C | 8, 12 | 25.525 | 6.376 | 126.40 | 1.163 | 0.457 | 8.243 | 3.544 | 8.199 | 3.613 |
| ff, 125 °C | 6, 9 | 30.665 | 7.458 | 148.55 | 1.426 | 0.530 | 6.362 | 6.021 | 6.309 | 5.970 |

The runs took 684.0, 771.8 and 862.9 CPU s at tt, ss and ff (6 min 14 s, 7 min 47 s and 8 min 51 s of wall time), with load averages of 10 to 12. At tt, −40 °C, at ss and at ff, −40 °C the figures agree with the earlier results above to the digits given there, and within 0.003 ps where more digits were given. At tt, 125 °C they repeat the 1 ps run under the largest time step to every printed digit. ff at 125 °C has no earlier figures in these notes.

## Planted fault

`tests/cases/line_coarse_bits_swapped.patch` wires the slave's section with c3 and c6 swapped, a slip on one instance line. The `[[fault]]` entry line_coarse_bits_swapped in `signoff/strobe.toml` applies it to a copy, rebuilds the netlists and expects range_spare_3g2 to fail. With the bits swapped, coarse code 1 enters at tap 8, so the delay jumps by eight pairs after code 0 and the 3.2 GHz crossing falls inside the first coarse step.

With the coarse reading the crossing falls between codes 0 and 8. The earlier reading took the fine codes of tap 0 up to code 7 and crossed between codes 7 and 8, which gave 0.974 steps at tt, −40 °C against 6.43 without the fault (patch applied by hand to a copy, `signoff sim signoff/strobe.toml line --corner tt --at temp=-40`).

We ran the fault with `signoff run signoff/strobe.toml --only faults -j 1 --out build/signoff/fault` on commit 73ded7a. signoff applied the patch to a copy, ran `make netlists` there and ran the line bench at every corner and both temperature ends, in 12 min of wall time and 1,353 s of ngspice analysis time. range_spare_3g2 failed at five of the six points, as below, with the values without the fault from the runs above (schematic with estimated wire loads).

| Corner | −40 °C, fault | 125 °C, fault | −40 °C, no fault | 125 °C, no fault |
|---|---|---|---|---|
| tt | 0.814 | 0.607 | 6.511 | 4.854 |
| ss | 0.594 | 0.422 | 4.747 | 3.365 |
| ff | 2.781 | 0.795 | 8.243 | 6.362 |

At ff, −40 °C the swapped code 8 enters at tap 8 and gives less than 78.1 ps, code 16 drops back to tap 2 and code 24 enters at tap 10, so the crossing is read between codes 16 and 24 and the row passes there.

After the faulted run, signoff started a second copy with `--only =spec` and an empty item list, to run the clean case. The faulted run, limited to the one row, had also listed every pending row of the specification as failing ("nothing fails under the pending row"), and the clean run began on the loop bench. We stopped it after about three minutes, since every bench at every corner does not fit the time or the two ngspice processes we had. The faults check therefore ended in an error and gave no verdict. The failing figures above are those of signoff's faulted run, and the clean ones those of the bench's own runs.

## Failures met

- No operating point for a cascade of sections. Before the supply-ramp start, a deck with the master (four sections and a copy), with the master and the slave, or with just two sections in series failed dynamic and true gmin stepping, source stepping and the transient operating point at tt, with or without `.ic` on the code latches, `.nodeset`, rshunt of 1 GΩ, a larger gmin or KLU. One master deck at 2.4 GHz did converge by source stepping, and the same deck at 3.2 GHz did not. With the supply-ramp start the cascade of master, slave and reference copy ran at tt, ss and ff with no stepping (see the results), and the mismatch bench now runs it at nominal.
- No operating point for one mismatch draw, with ld high. With ld already high at the operating point, section 1 of seed 1 at tt failed gmin stepping, source stepping and the transient operating point. ld then rose 1 ps after the start. This was the same fight as for seed 7 below, and with the supply-ramp start ld simply rises with the supply.
- No operating point for a section with its copy at −40 °C. The line bench at tt, −40 °C failed every stepping while a section alone and a copy alone converged. Both benches then started every deck from a `.nodeset` made from a section and a copy solved alone with the input, bus and ld low. That start has been replaced by the supply ramp.
- NaN after every stepping had failed. Several decks ended with NaN on every node, which we first read as NaN at the first iteration of the operating point. The log of seed 7 below shows dynamic gmin, true gmin and source stepping failing first, then ngspice's transient operating point, which gave NaN at its first time point. The benches ran such a deck once more, which helped some decks, since removed. Any failed deck now fails the bench.
- A code still loading at the first measured edge. With one period on the first code, section 0 of seed 3 at tt gave 123.8 ps at code 70 (about 103 ps for the other sections) and a falling edge before its input edge. The latches had started on a long code, whose falling output came after the measured rising input, so the new code arrived with the edge in flight. The bench caught it by its load-time check and stopped. Two periods now hold the first code.
- No operating point for seed 7 at tt and seed 1 at ff. Section 0 of seed 7 at tt failed every stepping and ended with NaN. The cause was the nodeset start. The nodeset came from a section solved with the bus at 0 V, in which the ld flop held a high output, so the code latches were transparent and held code 0. The mismatch decks drive the first code from time zero (code 70 at tt, so c1, c2 and c6 high), and the nodeset pinned the latch, decoder and entry-select nodes against the bus. The same deck without the nodeset converged by source stepping, and with the bus at 0 V at time zero it converged at once (both run by hand at tt). Whether Newton escaped the fight depended on the draw. Every deck now starts from the supply ramp, and the eight-seed runs at tt, ss and ff find every operating point with no stepping. The ff deck of seed 1 was not rerun by hand, and the new ff run stands for it.
- No load during the supply-ramp settling. A first version of the mismatch deck loaded the first code with a short input pulse 40 ps after the ramp, to save a period of warm-up. The chain takes about 250 ps at tt after the ramp to settle, with the section output high, so that pulse gave no output edge and loaded nothing. The first measured code then ran on the power-up code (33 to 39 ps instead of 104 ps for the slave at tt, run of the eight seeds). The load pulse was dropped. Two periods on the first code cover it, because the second input edge comes after the chain has settled. The line bench's 3.2 GHz slot protocol has ld high from 0.25 to 1.75 periods, so on a long power-up code the second edge's output could come after ld falls. Its tables at tt, −40 °C came out right without a warm-up slot, but since that depends on the power-up state every line deck now repeats its first code in an unmeasured slot.
- Timestep too small with a larger step, explained. A maximum step of 2 to 6 ps on a mismatch deck at tt ended in "timestep too small" at the input buffer's gate (node drive) with trap, gear and trap with xmu 0.4, and where it ran the delays moved: 103.47 ps at 2 ps and 102.91 ps at 1.5 ps against 102.49 ps at 1 ps. The drive node sees 50 Ω and a few gate capacitances, about 10 fs, and rang from point to point under trap at 1 ps already (±5 µV). The truncation-error control hardly acts, because the default chgtol (10⁻¹⁴ C) is a hundred times the charge on a 0.15 fF wire load. A chgtol of 10⁻¹⁷ C with a 5 ps step ran and gave 102.64 ps, but took as long as the 1 ps step. Every line deck keeps 1 ps.
- Long codes read as negative delays. The first delay measure started its search for the output edge before the measured input edge, so a delay longer than the time between them picked the previous output edge. The measure now starts at the source edge of the measured period, and the bench fails any delay within 10 ps of a period.
- Non-monotonic coarse boundary at FF. With unloaded chain nodes the interpolator span (B0 plus the late gate driving seven late units) was longer than a chain pair, and the step from fine 7 to the next coarse code was negative (exploratory deck, FF). A 2-fin load inverter on every A node lengthens the pair and cures it. Making the late gate larger did not help, because it loads B0.
- Range at FF. With 2-fin SLVT pairs the longest delay at FF was 110 ps, one spare step short. RVT B inverters with 3 fins and the load inverter give the range.
- A run with the kit's buffer cells driving the code bus did not finish in 15 CPU minutes. Those cells are the extracted netlists, with many small RC nodes. The bench now drives the bus through 1 kΩ.
- Singular matrix during the operating point. Gate loads drawn as devices with drain, source and body on one rail left internal model nodes without a path, and gmin stepping reported it. The loads are now inverters with their own output net, and the slave's dummy at the time became a lumped copy of the deselected entry gates.

## Delay per code

![Section delay per code](delay_per_code.png)

The plot shows the section delay per code from the line bench's tables (schematic with the section copy, `signoff sim signoff/strobe.toml line` at tt and −40 °C, ss and 125 °C, ff and −40 °C), drawn by `tools/plot_line.py` from the `line_delay.csv` of each run. Those runs measured every coarse code and the fine codes around the two lock points, and the plot interpolates nothing. The sign-off run's table now holds the coarse codes alone, and `make line-fine` gives the whole table again.
