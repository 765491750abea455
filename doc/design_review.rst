Design review
=============

The tables below keep the faults found by each review of the plan and of the design, each
shown by a concrete case at the worst corner. Every fix is in the design or in the
description of a part not built yet. Where the covering test or run
does not exist yet, the table says so and the item stands in signoff/pending.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Voted tracking reads stale samples. A decision reaches the vote three logic cycles
       after the code that caused it, so the code walks two steps past the lock point each
       way, lock never asserts and the slave swings about 9 ps at the slow corner.
     - critical
     - After each move the controller drops the stale samples (now counted with the code-load
       latency too) and votes on four fresh ones, three of four to move.
     - Icarus test of the controller with a stubbed detector (tests/test_ctrl.py), where DROP = 0
       with a longer detector walks past the lock point; logic bench case with the model's
       real pipeline (``rtl``, two code values after the first reversal, lock within 12
       updates); closed loop at every corner (``loop``, settling run).
   * - R2
     - The coarse search reads stale samples. At ss, 3.2 GHz and 40% duty the coarse step is
       88 ps against a 125 ps high window, so the search steps over the period and locks at
       two periods, giving a half-period strobe.
     - critical
     - Linear search from the minimum code, one step every eight logic cycles, judging only
       samples taken three or more cycles after the step.
     - Logic bench case at 3.2 GHz, 40% input, on the line bench's slow delay table (``rtl``,
       lock at one period), and the cold-lock cases at 2.4, 2.8 and 3.2 GHz on the slow and
       fast tables. Model cold lock at every corner is pending with the model bench.
   * - R3
     - The slave budget of 6 ps does not close at ss. Steps of 2.75 ps, interpolator steps up to
       1.6 times nominal and narrow devices give 7.4 to 9 ps in all.
     - critical
     - Largest fine step at most 2.5 ps, sigma of slave against the mean of four at most 1.0 ps
       with wider pair devices, optional split master code with a rounded slave code.
     - Line bench prints the largest step and DNL at each corner; ``line_mismatch`` runs at
       every corner in the sign-off run. The closed loop at 3.2 GHz over corners is pending.
   * - R4
     - The short end of the range is out of reach. At ss an input buffer, an 8:1 mux, an
       interpolator and a restore inverter need 63 to 73 ps against 56 ps available.
     - critical
     - Insertion at most 50 ps at ss, -40 C, doubled wires, from the fewest and fastest stages;
       the tap multiplexer chosen by the first line bench (doc/line.md).
     - Line bench at ss with ``--at temp=-40`` and ``--at cwire=0.3e-15``, recorded in
       doc/line.md. The range rows in CI are pending.
   * - R5
     - Both integrating nodes at vdd in standby put the exit inside the fast-lock window, so
       fast lock never acts, relock runs past 64 ns and the fast-lock fault cannot move a row.
     - major
     - In standby vc is held at vdd and vr at vss.
     - Duty loop standby exit in the duty bench (doc/duty_loop.md). Model relock with fast lock
       on and off, the planted fast-lock fault and the glitch bench are pending.
   * - R6
     - A natural frequency of 10 MHz is too slow, and the passive spread moves it by up to 1.8
       times.
     - major
     - The natural frequency lies between 20 and 45 MHz at every corner with the spread.
     - Loop numbers in doc/duty_loop.md at tt. The model's per-corner figures and the passives
       crossing are pending.
   * - R7
     - A 25% pulse floor conflicts with the presets, which need a 62.5 ps edge shift from 40% or
       60% input at 2.4 GHz.
     - major
     - No runt means a full-swing pulse into 20 fF. The control range has a minimum of 62.5 ps
       plus distortion and a maximum that still leaves a full-swing pulse at 3.2 GHz.
     - Duty bench at 2.4 and 3.2 GHz. The glitch bench with the control at both ends is pending.
   * - R8
     - Flags made by logic clocked from the clock they judge freeze when that clock stops, and
       a jump from 2.4 to 3.6 GHz climbs to two periods with lock still set.
     - major
     - A frequency monitor in the reg_clk domain sets oor and lol; stby clears lock at once; loss
       of lock restarts the search.
     - Logic bench cases (``rtl``): stopped clock, 2.0 and 3.6 GHz, a jump from 2.4 to 3.6 GHz
       while locked, standby entry and exit; Icarus tests of the stopped clock and the period
       jump (tests/test_ctrl.py).
   * - R9
     - Random pump mismatch does not cancel. The lock point moves by sigma(I)/4, about 2.7% with
       8-fin sources.
     - major
     - Every pump source and sink sized for sigma(I) at most 1.6%, stacked for output resistance.
     - Duty bench with 8 seeds a corner in the sign-off run, and 32 seeds in
       ``make duty-presets``. At tt (commit 734f256) the 32 seeds gave a duty sigma of 0.38%
       at 50% and 0.70% at the 55% preset, worst -1.453%; the preset's wider spread comes
       from lock points outside the window (pending duty-window-3sigma).
   * - R10
     - The closed loop costs 35 to 70 CPU minutes a corner and the whole CI about 670 CPU minutes.
     - major
     - Measure the loop's CPU time first and use the specification's two-run scheme where it is
       over 30 minutes a corner.
     - The loop bench's CPU time at tt and the estimate for a whole transistor settling run
       are recorded in doc/loop.md. The loop bench uses the two-run scheme.
   * - R11
     - Duty inside the window does not mean duty near target, so lock can return with the duty
       4 to 7% off after standby exit.
     - minor
     - Duty locked is reported only after the switched branches have stayed off longer than the
       slowest duty settling.
     - Duty locked after the window flag has stayed high for 32 logic cycles, over the loop
       model's slowest settling from the window edge (38.4 ns at ss); logic bench case of
       standby exit with a 15% duty step (``rtl``).
   * - R12
     - The power table summed to 3.10 mW.
     - minor
     - Rebalanced to 2.6 mW with 0.4 mW reserve.
     - The power bench is pending.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Sections sample the code bus on their own clocks while its bits change, because bus
       arrival is not specified and moves with the corner. A section can take a half-changed
       code (four pairs short) or switch while carrying weight.
     - critical
     - A load strobe one logic cycle after the bus settles. Each section captures all seven
       bits with its own clock, only while the whole section is low. The controller drops the
       samples made stale by the added latency.
     - The ten transistor cycles of the ``loop`` bench run the protocol through kit buffers into
       the sections' own capture cells and show one clean code step. The glitch bench stepping
       the code across coarse boundaries with skewed bus arrival is pending.
   * - S2
     - The duty and glitch benches state no clock frequency or input duty, so a stage with too
       little range passes at 3.2 GHz and one with too much range makes runts at standby exit.
     - major
     - The duty bench runs at 2.4 and 3.2 GHz. The control range has a maximum as well as a
       minimum at every corner. The standby-exit glitch case runs at 3.2 GHz with 40% input.
     - Duty bench at tt, at 2.4 and 3.2 GHz. The maximum is not met yet: at 3.2 GHz with 40%
       input the top of the control range gives no strobe pulse, which stands in the pending
       list. The glitch bench and the range at ss and ff are pending.
   * - S3
     - The frequency monitor keeps counting through standby, so the first window after exit
       holds half the count and raises a false loss of lock.
     - major
     - The monitor is held in reset during standby, and after reset or standby only windows
       that ran wholly with the clock enabled are judged.
     - Logic bench case of standby exit in the middle of a monitor window (``rtl``, no oor).
   * - S4
     - The frequency limits do not fit eight-bit registers, and counting toggles in the reg_clk
       domain sees at most 64.
     - major
     - reg_clk is specified from 50 to 200 MHz. The count runs in the logic-clock domain and
       crosses to reg_clk through a handshake. The window and the limit registers are scaled
       so that both ends of the clock range fit at both ends of the reg_clk range.
     - Logic bench cases with reg_clk at 50 and 200 MHz and limits scaled for each (``rtl``).
   * - S5
     - The register port has no read strobe, so a host that leaves the address on STATUS
       clears lol unseen.
     - major
     - A reg_re input is added. lol clears only on a STATUS read with reg_re asserted.
     - Logic bench register case (``rtl``, lol held through a read without reg_re) and the
       Icarus period-jump test (tests/test_ctrl.py).

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The master's last section drove only the detector's input while the others drove a
       next section, so it ran 7.5 ps fast and the slave sat about 2 ps long at tt, nearing
       5 ps at ss with doubled wires.
     - critical
     - Every section output drives a real next-section input or an exact copy, and the strobe
       path hangs on the slave through a buffer inside that copy. The receiver outputs and the
       detector's reference are trimmed against their real loads.
     - Every section output drives a section or ``section_copy``, and ref and fb both come through
       a copy and its tap buffer; the detector was retrimmed to +0.05 ps at tt (clocking
       bench, tt), and gave -0.52 ps at ss, -40 C and +0.16 ps at ff, 125 C, 0.665 V
       (crossing notes). The master, the slave and the settling run's receiver loads end on
       ``section_input``, the copy with its deselected entry gates merged by select state into
       two leaves at the summed fins, which moved no edge by more than 0.001 ps at tt
       (``tests/test_section_input.py`` keeps the gates, fins and wire loads equal to the
       copy's). Line bench at every corner and ``line_mismatch`` in the sign-off run, which also
       prints a nominal master and slave cascade. The line bench itself does not print the
       cascade, which stands in signoff/pending.
   * - D2
     - 1-fin ladder and common-mode sources on vc and vr gave about 2.2% of duty sigma with
       perfect pumps, and the 1-fin preset reference about 1% at 45%.
     - critical
     - Only the pump outputs, matched common-mode injectors and gates touch vc and vr. The duty
       sigma budget is split 0.3% pumps, 0.2% other static current, 0.15% preset units.
     - Duty loop redesigned (doc/duty_loop.md). Its seeded runs at tt (``make duty-presets``,
       commit 734f256) gave a duty sigma of 0.38% over 16 seeds locking at 50%, against 0.38%
       planned. The duty bench runs with 8 seeds at every corner in the sign-off run, and the
       duty rows stand in signoff/pending for ss.
   * - D3
     - The control stage's range followed a resistor and ideal capacitors and moved 0.64 to
       1.44 times over the corners: the 45% preset from 60% input at 2.4 GHz was out of reach
       at ff, and the narrow end gave no pulse at ss.
     - critical
     - Ramp currents from a bias proportional to C·f, so the range is a fixed fraction of the
       period at every corner and both frequencies.
     - Control stage with a switched-capacitor ramp bias: Kc from 1.07 to 1.21 per volt at tt, ss
       and ff and both frequencies (``make control-stage``, doc/control_stage.md), and a
       full-swing narrow pulse at ss, -40 C and 0.665 V. The range ends fall short of the 8%
       margin and the ss characteristic at 3.2 GHz is not monotonic at its ends; both stand
       in signoff/pending.
   * - D4
     - With an amplifier gain of 2.77 the lock points of vc − vr spread over about 90 mV, and
       offsets left about 7% of seeded cases locked outside the fast-lock window.
     - major
     - Higher amplifier gain, comparators sized for offset, and the branches latched off at the
       first window entry until standby exit or reset.
     - A two-stage amplifier with a gain of 7.0 at tt that stays above 4.3 over the vctl range
       the lock points need, window comparators with a second stage that give logic levels at
       tt and ss, and a branch latch cleared at the first window entry (doc/duty_loop.md, Window
       flag). The lock points at tt span -15.6 to +24.7 mV against window edges at -18.8 and
       +25.5 mV, so with 3-sigma offsets the wide presets fall outside, and the comparators lag
       the window edge by up to 1.8 ns; both stand in signoff/pending.
   * - D5
     - The preloaded vote moved the code in the ten transistor cycles whatever the detector
       said, and the held window was shorter than one update.
     - major
     - Two ten-cycle runs at the two codes of the dither with the pipeline one sample short;
       the settling run holds lock for four updates.
     - Two ten-cycle runs with a bench wrapper (benches/ctrl_start.sv) that starts the
       controller one sample short, and a settling run that holds lock for four updates. Every
       deck starts from a supply ramp and finds its operating point at tt, ss and ff. Short
       transistor decks before the settling run set the fitted line's latency against the
       transistor line and give the transistor detector's own verdicts, which choose the two
       ten-cycle codes; the ten-cycle figures are printed only when the settling run held those
       codes (doc/loop.md, Fitted line against the transistor line). The sign-off run's figures
       are in doc/loop.md and the README.
   * - D6
     - After standby exit the lock flag waited for eight fresh updates, about 93 ns at 3.2 GHz,
       and the dropped sample count exceeded the measured latency.
     - major
     - A short requalification after standby exit, and the dropped count from the measured
       latency.
     - DROP = 3 from the measured decision latency with the retiming flop (doc/controller.md,
       settling runs at tt and ff). Two updates after standby exit on a code that held
       lock: logic bench standby case (``rtl``) and the Icarus standby test.
   * - D7
     - The duty loop drew about 13 µW in standby, and the whole deck had no operating point
       without uic or rshunt.
     - major
     - Every duty-loop current path off in standby, and an operating point that converges at
       every corner.
     - Every duty-loop current path is off in standby: 4.1 uA for the whole loop at tt in a
       transient before the amplifier's second stage (doc/duty_loop.md) and 45 nA for the
       control stage. The loop bench's decks now start from a supply ramp and find their
       operating points at every corner. The duty bench's control-stage bias run at ff still
       finds none; it and the power bench stand in signoff/pending.
   * - D8
     - The README's commands failed on a fresh machine because only the CI script installed
       the Python packages.
     - minor
     - The Makefile builds the pinned Python environment that its targets need, and the CI
       script calls ``make test``.
     - ``.ci/run`` on a clean clone with an empty HOME.
   * - D9
     - The leaf schematics were written by a Python schematic writer, and bench-only preload
       parameters sat in the product RTL.
     - minor
     - The schematics are the sources, with each size's reason beside its device, and the
       writers are gone. A bench wrapper sets the pipeline state.
     - The writers and their test are gone, and the size reasons are texts beside the devices in
       the schematics. rtl/ctrl.sv has no preload parameter; benches/ctrl_start.sv sets the
       start state (tests/test_ctrl.py).

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - The CPU budgets did not follow the measured rates: the duty bench's cases could not fit
       25 CPU minutes, and the two ten-cycle runs alone took 13.5 minutes.
     - major
     - Budgets from measured rates, seeded runs started at their nominal lock state, CI under
       60 minutes.
     - Measured in the clean-clone sign-off run of commit 27d2131: the settling run with the
       redesigned duty loop took 2989 (tt), 2506 (ss) and 3552 (ff) CPU s after the merged
       entry gates, the code buffers left out and the end after lock (1088 to 1768 s with the
       first cut), the ten-cycle runs 410 to 570 s each, and line_mismatch 18 to 24 CPU minutes
       a corner in one process. The spec check took 4597 s, over the 60 minutes CI must stay
       under. Budgets were later re-summed from measured rates (H3): the clean-clone run of
       commit 9a32ea4, with the duty bench and its seeds, took 76.8 minutes. Each bench's CPU
       time is in doc/loop.md, doc/line.md and doc/duty_loop.md; the overruns stand in
       signoff/pending.
   * - E2
     - A ladder current centred on vr put a current on vr again, 0.42% of duty sigma on its
       own.
     - critical
     - The ladder hangs on a unity-gain buffered copy of vr.
     - The ladder hangs on a unity-gain copy of vr. Its share of the duty sigma is part of the
       seeded duty runs, which stand in signoff/pending.
   * - E3
     - With the window wider than the amplifier's linear range, the loop crawled on the base
       current with the control stage at its end, about 67 ns at 60% input and the 45% preset.
     - major
     - The window edge inside the amplifier's linear range, a control range of about ±23% of the
       period with ends at least 8% of duty beyond every lock point, and a full-swing narrow
       pulse at ss, −40 °C and 0.665 V.
     - Partly: from 50% input the control stage reaches about -20 to +23% of the period at 2.4 GHz
       and -20 to +15% at 3.2 GHz at tt, short of the 8% margin; the narrow pulse is full
       swing at ss, -40 C and 0.665 V. The two-stage amplifier removed the output floor that
       slowed the 40%-input lock points at 3.2 GHz. The range margin and the ss cases, which
       had not settled in 25 ns, stand in signoff/pending.
   * - E4
     - The ten-cycle runs could not see the transistor decision, because sample, synchroniser
       and vote need three logic edges and ten reference cycles hold two or three.
     - major
     - The divider is started so that its first edge falls in the first reference cycle and the
       vote is preloaded one sample short, or the synchroniser is dropped for a retiming on a
       fixed phase.
     - The second option: the two-flop synchroniser is dropped and the decision is retimed in one
       flop on the logic clock. The loop bench prints the margin, 289 ps setup and 19.2 ps
       hold at tt and 295 and 14.7 ps at ff with the supply ramp start. The thin hold side
       and ss stand in signoff/pending.
   * - E5
     - A duty-locked flag that follows the branch latch is wrong with fast lock off, where the
       branches never switch.
     - major
     - Duty locked from the window comparators staying inside for the settling time, restarted
       on preset writes, out of range, loss of lock and standby exit.
     - Logic bench cases (``rtl``): fast lock off, a preset write while locked. The model bench
       (``model``) times relock with fast lock on and off from the model's errors, never from a
       flag, and the planted fault ``fast_lock_polarity`` (the enable inverted in the controller)
       moves relock_time from 23.1 to 302.8 ns at tt and from 13.4 to 188.1 ns at ff. signoff
       cannot count it while relock_time fails at ss without it, so it stands in signoff/pending.

Jitter of the first control stage
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The control stage's ramps of 10 to 20 µA for about 100 ps each added about 0.7 ps rms,
       and the unfiltered bias lines up to 1.57 ps, against 0.4 ps for all added jitter.
     - major (stretch row)
     - Ramps at a few hundred µA or shortened, no slow ramp into a logic threshold, bias lines
       filtered.
     - Partly: ramps at about 300 uA with their bias filtered. A hand estimate from .noise gives
       0.58 to 0.77 ps an edge at tt, mostly comparator noise, against 0.3 ps
       (doc/control_stage.md); it and the jitter bench stand in signoff/pending.

Review of the first redesign
----------------------------

The first redesign of the duty loop's control stage (two ramps from a servoed switched-capacitor
bias, each ended by a two-stage comparator) was measured at every corner and crossing before
this review. Its findings and the lean stage that replaced it follow. Figures named here are
from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - The stage's fixed delays reach a third of the period at ss, so at 3.2 GHz with 40% input
       its ramps overran into the next cycle (Kc 0.17 /V), 12 of 22 duty cases did not settle at
       ss, and ss −40 °C gave no figure. Insertion 201 to 310 ps, 0.58 to 0.77 ps of jitter,
       0.71 mW, a servo restart of 15 to 20 ns after standby, 57% of the duty loop's device
       evaluation and a step collapse at 4 ps.
     - critical
     - A lean stage of 57 FinFETs replaces it: a switched-capacitor reference with no servo, held
       through standby, and two ramps with their own capacitors and resets that end at gate
       thresholds, the falling one started lower by a kick that follows vctl.
     - Partly. The control-stage bench at tt, ss, ff and the four crossings (control stage notes):
       0.175 mW, ready 1.7 to 3.6 ns after standby exit, an operating point without .ic
       everywhere. Still missed: insertion 180 ps (58% of T) at ss and 3.2 GHz, the stage fails
       at ss −40 °C and 3.2 GHz, one non-monotonic step at tt, a 4 ps step still collapses the
       settling deck. These stand in signoff/pending.
   * - G2
     - The CPU budgets did not follow the rates, and CI needed over 540 CPU minutes.
     - high
     - Each bench budgeted from simulated ns and measured CPU s a ns, the duty bench at 45 CPU
       minutes a corner with a lean stage.
     - Not met. The duty bench runs in the sign-off configuration at every corner without its
       seeds, at 4.2 to 6.1 CPU s a ns at a 4 ps step (65 to 85 CPU minutes a corner), and the
       settling run takes 3014 to 4054 CPU s at 2 ps. The clean-clone CI of commit 3355ab0 took
       104 minutes and the landing run of commit c47ba1b 98 minutes. Its ngspice time sums to
       about 44700 s, 93 minutes on 8 cores with perfect packing, so the 55 minutes need about
       half of it: a duty loop of about 200 devices, or a settling run at 4 ps, whose collapse
       comes from an invalid floating-point operation in the model's evaluation (loop notes, CI
       time against the budget and Step collapse traced to the model). Listed in
       signoff/pending.
   * - G3
     - A current proportional to C·f is zero in standby, and a re-measured bias narrows the
       strobe at exit below about 0.75 of its settled value.
     - high
     - The lean stage holds its reference on its filter capacitor through standby, by cutting
       the diode's source.
     - Control-stage bench readiness after standby exit (1.7 to 3.6 ns to within 2%, every
       corner and crossing). The glitch bench that would judge the pulse at exit is not built.
   * - G4
     - The ±23% range did not add up; ±26% is needed, and the narrowest pulse at 40% input is
       14% of T.
     - high
     - Range ±26% of T, with the 14% pulse full swing into 20 fF at ss −40 °C 0.665 V.
     - Partly. The narrowest pulse is full swing at every corner and crossing (control-stage
       bench). The wide side of the range is short by 1 to 13 points, and the narrow side at ss
       with 40% input stops at 28%; listed in signoff/pending.
   * - G5
     - After standby exit the loop approaches the window too slowly for the duty's share of
       relock.
     - high
     - Outer-region branch currents sized for the window within 30 ns at 60% input, 45%
       preset, C at +20%, every corner.
     - Partly. The branch enable was held off by a pull-up gated on the wrong standby phase, so
       fast lock never acted; with it fixed and branches of 2, 6, 10 and 22 Ip on their own
       pump switches, the window is reached 13.1, 17.1 and 5.3 ns after exit at tt, ss and ff
       (45% preset, 60% input, C at +20%, scratch decks), and the duty bench relocks in 25.1,
       39.2 and 16.3 ns at 3.2 GHz with 60% input. In the clean-clone sign-off run of commit
       3355ab0 every case settled within the plan's lengths at tt and ff (relock 16 to 26 ns),
       and every lock case at ss still drifted after its 40 ns. With C = 6.5 pF·cfac and
       Cf = 22 fF·cfac (commit 7cf5bdf) the duty bench of the sign-off configuration relocks in
       15.10 to 16.04 ns at tt, 9.15 to 15.00 ns at ff and 22.34 and 33.80 ns at ss from 60%
       input, while the runs from 40% input at ss still miss the window (G6, H2). The duty
       bench covers this in the sign-off configuration at every corner. Listed in
       signoff/pending.
   * - G6
     - A higher amplifier gain cannot bring the lock points inside the window; the room between
       the outermost lock point and the range end is about 4 mV against 3σ offsets.
     - medium
     - Room widened by more pump current per unit of integrating capacitance, offsets sized to
       it.
     - Not met. The room is 9.9, 14.6 and 7.3 mV a side at tt, ss and ff against about 16 mV of
       3σ offsets (duty loop notes, Loop numbers); the bias that would give about 20 mV is
       designed but not built. The duty bench's seeds at tt put the 55% preset outside the
       window in three of eight seeds, and one of them 2.77% short (duty loop notes, Seeds at
       tt).
   * - G7
     - An insertion of at most 40% of T cannot hold a falling-edge-only stage at ss −40 °C, and
       at 60% input the wide-end falling ramp runs past the next rising edge.
     - medium
     - Insertion at most 50% of T, separate ramps, capacitors and resets for the two edges.
     - Partly. The lean stage has separate ramps and resets, and meets 50% of T at tt and ff at
       the centre. At ss (58% of T) and ss −40 °C (63% of T) it does not (control-stage bench).

Review of the lean control stage and the verification budget
-------------------------------------------------------------

The lean control stage came into the duty loop together with the duty bench in the sign-off
run at every corner. The duty rows were then met at tt and ff without mismatch and missed at
ss from 40% input, and the clean-clone CI runs took 94 to 104 minutes. H5 to H7 came from
reading those results and the pending list, and H1 to H4 from one reviewer with no part in
the plan who worked cases through the revised verification and duty-loop sections. Figures
named here are from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - A settling run that starts 10 ps off at the detector instead of at the strobe moves only
       one or two codes at ss, where a master code is about 7.7 ps, so "locked" passes a loop
       that barely travelled. The phase agreement is then mostly dither, and a correct model
       one update out of phase over 105 ns of dither reads about 75% against the 20% row.
     - high
     - The start stays 10 ps off at the strobe (40 ps at the detector, six to twelve codes).
       Phase agreement is judged over the travel to the first reversal, the dither is compared
       on its own, and the 32 judged cycles lie inside the four-update hold.
     - The loop bench's settling run, started 10 ps off at the strobe and ended four updates
       after the lock flag, with the 32 judged cycles the last of that hold. model_phase_agreement
       at every corner, judged from the start to the first reversal of the code, with the dither's
       codes and update period printed on their own (model notes, Agreement with the transistor
       settling run).
   * - H2
     - A skew of the stage's centre puts every lock point the skew over A0·Kc away from the
       window's centre, so trading A0 against Kc cannot remove it. At ss the rising path runs
       39 ps slow (12.5% of T at 3.2 GHz), and the 50% lock point from 40% input sat at
       −24 mV, outside the −12 mV window edge, so the case never settled. The skew also moves
       both range ends and counts twice against the 8% end margin.
     - high
     - Centre skew at most 2% of T at every corner and crossing, from rising and falling paths
       that track, or from a Vbal set by a replica of the stage's 50% point with its delays.
     - The duty bench at ss from 40% input, which fails and stands in signoff/pending, and
       the control-stage bench's range ends. The centre-skew figure is not built yet and is
       pending with the duty loop's redesign.
   * - H3
     - CI does not fit. The clean-clone runs took 94 to 104 minutes (about 745 CPU minutes of
       ngspice), and the benches still to come with their faults would take today's rates to
       about 130 minutes, past the 120 after which nothing lands. The first revised budget had
       also mis-added the loop row and left the model bench too little time for its block
       decks.
     - critical
     - The budget is re-summed from measured rates: about 39,600 CPU s and 83 minutes with
       every bench and fault, within 75 minutes for the benches built now and 85 with all. It
       needs the bench cuts and a duty loop of about 200 devices. A larger settling step is
       ruled out, because at ff the calibration's fitted deck collapsed at 3 and 4 ps.
     - The timed clean-clone CI run, with each bench's CPU in the loop notes (CI time against
       the budget): 104 minutes for commit 3355ab0, 98 minutes for commit c47ba1b, and 77.8
       minutes for commit ba5bd08 with the model bench (300 to 314 CPU s a corner against its
       600) and its fault, about 90 minutes scaled to the slower machine. The smaller duty loop
       is not built, and ci-time stands in signoff/pending.
   * - H4
     - The ten-cycle runs could vote on a sample taken before any edge had left the master
       line, so both runs would see the same decision and one would step the wrong way.
     - low
     - No change to the bench, which loads the start code over three input periods with the
       controller held and counts the ten cycles from the first logic edge after release. The
       plan now says so.
     - Rows loop_ten_cycle_count and loop_ten_cycle_sign. In the clean-clone sign-off run of
       commit 3355ab0 both runs stepped the right way at every corner.
   * - H5
     - The sign-off run judges the duty rows without mismatch, since the seeds were left out for
       CI time, so "met at tt and ff" is not the row as specified. The one seeded run at tt
       (3.2 GHz, 40% input, 55% preset) put seed 4 at −2.77%, and in seeds 1, 3 and 4 the
       preset locked outside the window.
     - high
     - Seeds back in the sign-off run, 8 a corner from standby exit, four locking at 50% and
       four with the end preset written, and 32 seeds as a make target with recorded results.
     - The duty bench with 8 seeds at every corner in the sign-off run, and 32 seeds as
       ``make duty-presets``. The seeded figures recorded so far are the 8 seeds at tt of
       commit 561a6a3 (duty loop notes, Seeds at tt).
   * - H6
     - After standby exit the strobe is released before the stage's reference is back within
       2% (about 3 ns), so the first pulses run on a low reference current and can be narrow.
       By G3's arithmetic they become runts below 0.75 of the settled current.
     - medium
     - The strobe is held low for the readiness time, at most 5 ns, counted in relock.
     - The glitch bench's standby exit at 3.2 GHz with 40% input. Not built, pending as
       ctrl-exit-hold.
   * - H7
     - At ss, −40 °C and 0.665 V, a legal operating point, the control stage fails at 3.2 GHz
       with every input duty (insertion 0.63 T, strobe cycles merged or skipped, seven
       non-monotonic steps), because its fixed gate delays take a large part of the period.
     - high
     - The tracking stage of H2, with fixed delays at most 50% of T at every crossing. The
       crossing stays listed until then.
     - The control-stage bench at the crossings, which fails at ss −40 °C (pending as
       ctrl-cold-range). With the lean stage the duty loop fails there too: from 40% input at
       3.2 GHz the strobe stays near the input duty (duty-cold-start).
   * - H8
     - Under mismatch the duty loop locked with win low, so lock never asserted.
     - high
     - A ladder that divides the supply, and a wider buffer, comparators and amplifier.
     - Row duty_window_held, with duty bench seeds from both input duties.
   * - H9
     - The notes called the cold duty loop unrun and read the bench's input duty as clk_in's.
     - low
     - The failure stated, and the input duty named at the loop's input.
     - Duty loop and crossings notes, README and pending rows.
