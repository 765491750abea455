Design review
=============

The table below keeps the faults found in the plan before design, each shown by a concrete
case at the worst corner, and five more cases from a second reading of the plan on code
transfer, the duty loop's range, the frequency monitor and the register port. Every fix is
in the design or in the description of a part not built yet. Where the covering test or run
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
     - Icarus test of the controller with a stubbed detector (tests/test_ctrl.py); closed loop
       at tt (``loop``, settling run), where the code dithers between two values and lock
       asserts. The logic bench around the model and the closed loop at ss and ff are pending.
   * - R2
     - The coarse search reads stale samples. At ss, 3.2 GHz and 40% duty the coarse step is
       88 ps against a 125 ps high window, so the search steps over the period and locks at
       two periods, giving a half-period strobe.
     - critical
     - Linear search from the minimum code, one step every eight logic cycles, judging only
       samples taken three or more cycles after the step.
     - Not built yet: the search is not in the first controller. Logic bench case at 3.2 GHz,
       40% duty, slow delay table, and model cold lock at every corner, both pending.
   * - R3
     - The slave budget of 6 ps does not close at ss. Steps of 2.75 ps, interpolator steps up to
       1.6 times nominal and narrow devices give 7.4 to 9 ps in all.
     - critical
     - Largest fine step at most 2.5 ps, sigma of slave against the mean of four at most 1.0 ps
       with wider pair devices, optional split master code with a rounded slave code.
     - Line bench prints the largest step and DNL at each corner. The mismatch bench and the
       closed loop at 3.2 GHz over corners are pending.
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
     - stby clearing lock is in the first controller and its test. The monitor, the restart and
       their logic bench cases are pending.
   * - R9
     - Random pump mismatch does not cancel. The lock point moves by sigma(I)/4, about 2.7% with
       8-fin sources.
     - major
     - Every pump source and sink sized for sigma(I) at most 1.6%, stacked for output resistance.
     - The duty bench over mismatch seeds is pending; the first cut runs without mismatch.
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
     - Not built yet: the first controller uses the window flag directly. Pending with the
       standby sequencing.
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
     - Not built yet: the monitor and its logic bench case are pending.
   * - S4
     - The frequency limits do not fit eight-bit registers, and counting toggles in the reg_clk
       domain sees at most 64.
     - major
     - reg_clk is specified from 50 to 200 MHz. The count runs in the logic-clock domain and
       crosses to reg_clk through a handshake. The window and the limit registers are scaled
       so that both ends of the clock range fit at both ends of the reg_clk range.
     - Not built yet: pending with the register port.
   * - S5
     - The register port has no read strobe, so a host that leaves the address on STATUS
       clears lol unseen.
     - major
     - A reg_re input is added. lol clears only on a STATUS read with reg_re asserted.
     - Not built yet: pending with the register port.
