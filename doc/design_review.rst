.. ==============================================================================
.. design_review.rst    Review findings, fixes and the runs that cover them
.. ==============================================================================

JUJAC design review
===================

1. Review of the plan
---------------------

The plan was reviewed before design work by reviewers who had no part in it.
They worked concrete cases through it by hand and with behavioural scripts,
without circuit simulation, and reported only faults they could show. The
findings, their fixes and the test or run that covers each are listed in the
following table. A test marked *not built* is still open and stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Calibration opens the loop. Removing a cell leaves 800 nA of imbalance,
       which rails integ1 in about 15 us, so conversion starts saturated and
       the first window misses by about 0.9% of full scale.
     - High
     - cal clamps both integrators and resets the latches to a balanced
       pattern, all released at one falling clock edge when done rises.
     - startup bench, which prints the integrator states at done. The clamps
       are in integ1 and integ2 and the reset pattern in flash.
   * - 2
     - The noise and leak benches solve a railed operating point, because
       seven cells give at least 400 nA of differential DAC current in any
       fixed state. The noise deck also left out the stages after integ1.
     - High
     - Balance the DAC with the operating point held by a bench servo open
       above 0.01 Hz (a 1e12 H inductor across each integrator), and include
       integ2, d2s and the detectors. Steering one cell both ways, as first
       proposed, makes its switch pair a differential pair that loads integ1
       (5.3 kHz leak pole, 675 pA), so three cells face three and the fourth
       dumps to vdd.
     - integ and noise benches print each integrator's differential operating
       point and print their figure as failed above 5 mV. Schematic, CI run
       of signoff run: leak poles of 44 to 144 Hz over the three corners,
       noise of 110.7 pA rms at tt, all operating points at 0 mV.
   * - 3
     - The trim range was sized against the cell's spread, but each cell is
       trimmed to the reference, so the correction has sqrt(2) times that
       sigma and 25% of 8-sample sets clipped a cell.
     - High
     - Cell sigma at most 0.4%, 31 trim steps of 0.15% centred on the
       copier's offset.
     - cal bench prints every final code and codes_at_limit, the number of
       codes at 0 or 31, and the untrimmed spread row reports the spread.
   * - 4
     - Each detector drives a fixed cell, so the level error is a running sum
       of residuals. Residuals within the old 0.25% budget, aligned as a bow,
       gave -61 dBc.
     - High
     - Trim step of 0.15%, so the worst residual is 0.175%. The second review
       (case 2.1 below) corrects the level error to twice the running sum.
     - model bench, SNDR of the worst aligned residual pattern at the
       largest residual that the model's trim search leaves (case 4.3).
   * - 5
     - A follower and inverter detector rests about 0.47 V from its trip
       point, which 50 nA crosses in 250 ns only with under 21 fF on the node.
     - High
     - The detector holds its input within 0.1 V of the trip point with an
       amplifier and complementary low-Vt followers, then a starved inverter.
     - latch bench at every corner prints rest_voltage_mv and crossing_ns.
       Schematic, signoff sim of the latch bench at tt, ss_cold and ff_hot:
       39, 36 and 34 mV, 112, 109 and 112 ns. The CI run of signoff run
       finds the decision correct at all three.
   * - 6
     - Abrupt steps of the dc bench drove integ1 to 9 units and integ2 to 27,
       which cut off the d2s outputs.
     - High
     - Levels are reached by 16-cycle ramps. integ1 is linear to 6 units and
       integ2 to 30, both saturate without wind-up, and d2s outputs may clip
       beyond the outer thresholds.
     - dc bench ends with an abrupt step from +2 to -2 uA and prints
       recovery_cycles, the cycles until a 16-cycle mean is within 0.25 code.
   * - 7
     - 100 MOhm beside the 1 uA reference passes 14.5 nA at ff_hot, so the
       full-scale row reached 1.04%.
     - Medium
     - The benches model a cascoded reference with 1 GOhm, and the unit
       current's absolute error is held to 0.5%.
     - dc bench at ss_cold and ff_hot. bias_gen's pin voltage is printed by
       the bias bench (schematic, signoff sim at tt: 0.745 V, so 0.75 nA
       flows in the 1 GOhm).
   * - 8
     - Skew between the store switch and the bus select leaves the stored
       gate open while the bus is empty. 1 ns costs 0.39% of Iu.
     - Medium
     - store opens while the reference still drives the bus, and the bus
       swaps at the following falling edge. The store switch has a dummy.
     - copier bench sweeps the skew by -2 and +2 ns at ss_cold and ff_hot and
       prints skew_shift_na (limit 0.2 nA).
   * - 9
     - Gate kT/C and sense noise give 0.06% to 0.1% sigma a decision, which
       the residual budget had no room for.
     - Medium
     - At least 1 pF of MIM at the stored gate, copier gm of 1 uS or less,
       two sense cycles, a 0.03% sigma budget, and the noise carried into the
       model.
     - model bench prints the copier's noise for each decision from .noise,
       and the model draws it on every decision (case 4.4). The cal bench
       does not print it.
   * - 10
     - With Iu of 400 nA, 2 uA was exactly five units, so the full-scale row
       held a constant code and exercised no loop dynamics.
     - Medium
     - Iu is 420 nA.
     - dc bench prints full_scale_codes_seen, the number of distinct codes in
       the windows at -2 and +2 uA.

2. Second review
----------------

A second reading of the plan and the specification found two more cases,
also without simulation. They are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 2.1
     - A cell moves from -Iu to +Iu, so the DAC level error is twice the
       running sum of residuals. Residuals of +0.175% on cells 1 to 3 and
       -0.175% on cells 5 to 7 give 1.05% of Iu at mid-code, about -63 dBc,
       and an SNDR near 63 dB against the 66 dB limit.
     - High
     - The budget counts twice the running sum. Residuals must be held to
       about 0.12%, and the model run fails when the worst aligned pattern
       gives less than 66 dB.
     - model bench with the worst aligned pattern, a row of the project's
       own at 66 dB (case 4.3).
   * - 2.2
     - In the store phase the diode-connected copier settles with C/gm of at
       least 1 us, so one 1.95 us cycle leaves at least 14% of any starting
       error. A bus left 0.5 V away moves the gate by 45 mV and leaves
       7.7 nA, 1.8% of Iu, with the sign of the previous decision.
     - High
     - A decision now takes ten cycles: six of store, one of hold with the
       bus swap at its falling edge, two of sense and one to decide. The 35
       decisions take 350 cycles (684 us) after a two-cycle synchroniser,
       and the first store is held ten cycles more (case 3.5), so done comes
       at cycle 363.
     - copier bench prints store_settle_pct from a bus started 0.5 V away
       (schematic, signoff sim: at most 0.027% at the three corners). The
       cosim bench prints done_cycle (363 at tt after case 3.5). Neither
       bench is read by a row, so the CI run does not run them. On the
       extracted array the copier bench reads 0.048% at ss_cold, where its
       bus carries 100 fF.

3. Review of the first circuit
------------------------------

The first whole modulator was reviewed against its netlists, benches, open
items and a rerun of its sign-off on a clean clone. The cases found, their
fixes and the run that covers each are listed in the following table. Every
figure is schematic with estimated wire loads unless it says extracted, and
names the run that made it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 3.1
     - With trap integration and no bound on the step, ngspice let the step
       grow to the 244 ns print step, and the flash latched codes that were
       not thermometer codes (6 of 112 cycles at +2 uA at tt).
     - High
     - Every deck that runs the loop, a latch or the copier bounds its step
       with tran's fourth argument (100 ns, 0.5 ns in the latch bench), and
       each whole-modulator bench prints bubble_cycles, the non-thermometer
       cycles in its windows, as a row of the project's own at 0.
     - dc, ramp and startup benches, rows dc_thermometer, ramp_thermometer
       and startup_thermometer. A 100 ns bound still left 1 to 4 such cycles in 760 of the dc
       bench at tt, where trap's ringing flipped latches between clock
       edges, so the whole-modulator decks bound the step at 50 ns: 0 such
       cycles in the windows of the dc bench at tt and ff, 1.7 V, 70 C
       (make crossings) and of the start-up bench at the three corners
       (signoff sim, extracted array). One run at ff_hot on the array's
       schematic still held 2 in its windows at 50 ns, so the bound lowers
       the rate of these numerical flips rather than ending them, and the
       rows stay to show any that return. The CI run of .ci/run on a clean clone reads 0 in all three rows at every corner.
   * - 3.2
     - The misses of mean_code at ff_hot (1.34%) and full_scale_stability at
       tt (1.03%) came from the unbounded step, not from the circuit.
     - Medium
     - The step bound of case 3.1.
     - dc bench at the three corners, CI run of signoff run. CI run of .ci/run on a clean clone, extracted array,
       after the re-centring of case 3.11: mean_code 0.29%, 0.06% and
       0.94%, full_scale_stability 0.31%, 0.09% and 0.25% at tt, ss_cold
       and ff_hot.
   * - 3.3
     - The start-up bench stopped with timestep too small at 90.2 us at
       ss_cold. The dac_bridge of each control line drove its buffer's gate
       straight from an ideal source.
     - High
     - Each control line is driven through 1 kOhm, as the clock is, and the
       48 lines and the search's d_cosim instance are one include,
       benches/trim_search.sp. The stop itself came from case 3.4: a probe
       of the start-up deck to 90 us showed nb pumped to 34 V by the
       reference while the bias stayed off, and the bias snapping on at
       90.2 us.
     - startup bench at the three corners. CI run of .ci/run on a clean
       clone, extracted array: 0%, 0% and 0.11% of full scale at tt,
       ss_cold and ff_hot, integ1 at 0.73, 1.53 and 0.40 mV when done
       rises.
   * - 3.4
     - bias_gen can stay off. With nbc at 0 and pbc at vdd no branch
       conducts whatever pb does, and the start-up kick pulled only pb.
     - High
     - The kick also pulls pbc low while su is high (XMsu_pbc). The kick
       leaves every node within 0.71 uV of a netlist without it, at six
       corners. A scan of the operating point from 27 starting points found
       one solution at each corner, so the 0.815 V read at ss was a slow
       start, not a second state.
     - bias bench (1 us and 1 ms supply ramps and .op, loaded) at every
       corner, row bias_startup at 5 mV: 0.001 mV at tt and ss_cold, 0 at
       ff_hot (signoff sim). The old cell read 21270 mV at ss_cold.
   * - 3.5
     - trim_residual missed in 3 of 8 samples at ss_cold (worst 0.466%), and
       the search left sample 4 no better than before trim.
     - High
     - The first store starts with the held gate parked at
       pb, 0.42 V above its working level at ss_cold, and the copier settles
       on 2.9 us there, so six store cycles left the copier 0.61% to 0.79%
       of Iu short in samples 3, 4 and 7 and the first decision went wrong.
       The search now holds the first store sixteen cycles (FIRST_STORE in
       trim_sar), which leaves 0.002%, and done comes at cycle 363.
     - cal bench at the three corners and 8 samples, on the extracted array.
       signoff sim at 8 samples: 0.047% to 0.081% at tt,
       0.078% to 0.115% at ss_cold, 0.044% to 0.104% at ff_hot, no code at
       0 or 31. The CI run of .ci/run on a clean clone reads at most
       0.130% (ss_cold sample 7), with 0.16% to 0.53% before trim.
   * - 3.6
     - CI took 66 minutes and 480 core-minutes on a slower machine, and the
       dc, ramp and startup runs hit their time-outs. No whole-modulator deck
       saved only what it read.
     - High
     - Every deck saves only the vectors its measurement reads. The
       whole-modulator decks use KLU, which solved a 60 us profile at tt
       1.5 times faster than Sparse with the same timepoints. The cal bench starts from the powered operating point with
       reset held (checked against ranges of ntrim, pb and the parked bus),
       reads each cell over the last of three cycles, and clocks the logic
       with a sine, since no analog block in it takes the clock; a cal run
       fell from 376 to 555 s to 134 to 239 s of CPU. Device bypass and a
       looser reltol were tried and dropped, because they moved the
       full-scale windows by up to 4 codes in 128 and the cal readings by up
       to 0.09%.
     - .ci/run prints the CPU sum of the runs' own counts and its wall
       time. The CI run of .ci/run on a clean clone took 223
       core-minutes of ngspice CPU over 50 runs and 32 minutes on eight
       cores, against 120 core-minutes and 30 minutes, so the budget stands
       unmet in signoff/pending.
   * - 3.7
     - A failed .meas keeps its old value, so a cell whose reading failed in
       the cal bench repeated the previous cell's current.
     - Medium
     - Every reading and timing of the cal bench starts at a
       failing value and prints failed when its .meas fails, which fails the
       residual and spread figures.
     - cal bench.
   * - 3.8
     - The noise bench was believed to hold only six cells' noise, with
       cell 3 dumping to vdd.
     - Medium
     - The deck already steered cell 3 to inp, so all seven cells are in and
       the DC servo carries the odd cell's current. Its comment said
       otherwise and is corrected, and the bench prints the servo current.
     - noise and integ benches print servo_na: -208.8 nA at tt (half of Iu
       in each inductor), noise 110.67 pA rms (signoff sim, schematic).
   * - 3.9
     - The latch's clock phases come from inverters one stage apart, so at
       the falling edge the master's pass gate opens while the slave's is
       still on.
     - Medium
     - None needed. A latch-bench case moves the data from 2 ns before to
       2 ns after the falling edge's midpoint, both ways, and q holds.
     - latch bench, row latch_falling_edge: held at tt, ss_cold and ff_hot,
       largest disturbance of q 0.17, 0.22 and 0.18 mV (signoff sim).
   * - 3.10
     - The copier bench kept a stale expectation at code 15, stray run
       output sat at the root, and five decks repeated the CPU-time block.
     - Low
     - The copier bench tests code 12, four steps below the
       reference, because code 15 lies within 0.015% of code 16 at every
       corner (the trim-step open item in signoff/pending) and code 14 lies
       inside the copier's offset, which every cell shares in calibration. The stray file is removed, and the CPU-time block is
       one sourced file, benches/cpu_time.sp.
     - copier bench at the three corners. 4 of 4 decisions at tt, ss_cold
       and ff_hot, store_settle_pct 0.012%, 0.048% and 0.015%,
       skew_shift_na 0.049, 0.005 and 0.024 nA (signoff sim, extracted
       array).
   * - 3.11
     - On the drawn array the loop's unit current lies 0.5%, 1.4% and 2.4%
       below its static value at tt, ss_cold and ff_hot, and the mean code
       at ff_hot read 1.05% of full scale off at +1.5 uA.
     - High
     - The array diode fingers narrowed from 4.795 to 4.73 um, which puts a
       cell at code 16 at 424.0, 421.0 and 427.7 nA static at tt, ss_cold
       and ff_hot (trim-step bench, extracted array).
     - dc bench: mean_code 0.29%, 0.06% and 0.94% at tt, ss_cold and
       ff_hot (signoff sim, extracted array). The CI run of .ci/run on a clean clone gives the same figures.
   * - 3.12
     - The crossings of the specification's ranges had not been run.
     - Medium
     - make crossings runs each block's shortest bench at ss, 1.7 V, 0 C,
       at ff, 1.7 V, 70 C, and with the passives against the transistors,
       and the dc bench at ff, 1.7 V, 70 C and with its step bound halved.
     - doc/crossings.md. Every row read there is met at every crossing.
       The step-bound check is not: halving the bound moved the +1.5 uA
       window at tt by one code in 128 (0.11% of full scale against
       0.05%), which a 128-cycle window cannot resolve, and it stands in
       signoff/pending. The block runs were made before the array was
       drawn and the dc runs before its diode was re-centred (case 3.11).

4. Review of the model and its benches
--------------------------------------

Fitting the real-number model to block runs put every bench that feeds it
under review, and the model was then compared with the transistors. The cases
found, their fixes and the run that covers each are listed in the following
table. Figures marked CI come from the CI run of .ci/run on a clean clone
of commit d2dfaa1, the others from the signoff sim run they name.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 4.1
     - The noise bench referred its noise to a test source across inp and
       inn. That source takes a current out of one input and puts it into
       the other, a differential input of twice its value, so the bench read
       half the input noise: 112.1 pA at tt stood for 224 pA, over the
       specification's 200 pA.
     - High
     - The bench doubles its figure, and the model's loop deck scales its
       noise spectrum the same way (and its integ1 admittance by two, since
       the input and the DAC are differences of two sinks).
     - noise bench: 125.1 pA rms at tt (CI, schematic).
   * - 4.2
     - Three quarters of the input noise came from the flicker of two 1/4 um
       devices in bias_gen, the reference and its copy, which every unit
       current follows. The noise bench holds four cells against three, so
       the odd cell's current carries that noise to the input. In the chip
       it is a gain noise of the DAC, near zero at zero input and largest at
       full scale.
     - High
     - The reference, its copy and the sink that sets pbc are drawn w=4 l=16,
       the same W/L in 16 times the area. Enlarging only the first two
       lowered nb by 24 mV at ff_hot, raised pbc by 62 mV and moved the mean
       code at ff_hot to 1.39% (signoff sim, dc bench), so the pbc sink
       follows them.
     - noise bench (case 4.1), bias bench at the three corners
       (startup_disagreement_mv 0, CI) and the dc bench (CI). The model takes
       the bench's noise as an input noise, which overstates it at zero
       input and may understate the gain part at full scale.
   * - 4.3
     - Review cases 4 and 2.1 ask for the SNDR of the worst aligned pattern
       of the residuals the trim leaves.
     - High
     - The model bench sets every cell to the mean of code 16 times one plus
       the pattern (+1, +1, +1, 0, -1, -1, -1) at the largest residual that
       the model's own search leaves in that sample, and prints the peak
       SNDR over the same amplitude sweep. The row worst_pattern holds it to
       66 dB at every corner and sample.
     - model bench (CI, model): worst over three samples 73.16, 73.82 and 73.50 dB at tt, ss_cold and ff_hot, at largest residuals of 0.099%, 0.064% and 0.074%.
   * - 4.4
     - Review case 9 asks for the copier's noise for each decision from
       .noise, carried into the model.
     - Medium
     - The model bench's copier deck runs .noise of the stored gate in the
       store state (sampled noise, through the copier's transconductance)
       and of the copier's own current up to 128 kHz (two sense cycles), and
       the model draws their sum on every decision. The cal bench cannot run
       .noise, since its copier is parked at its operating point and KLU
       breaks .noise.
     - model bench (CI, model): copier noise 0.017%, 0.013% and 0.021% of Iu for each
       decision against the 0.03% budget.
   * - 4.5
     - Mismatch overshoots integ2's cross-coupled cancellation in some
       samples, which leaves a right half-plane leak pole (-354 and -845 Hz
       in two of three fitted samples at tt). The integrator row is judged at
       nominal devices only.
     - Medium
     - None in the circuit: the loop holds such a pole, and the model, which
       first refused it, accepts leak poles of either sign up to a quarter of
       the clock. The model's SNDR in those samples is among the highest.
     - model bench at tt (signoff sim, model).
   * - 4.6
     - At ff_hot the model's mean codes differ from the transistors' by
       1.45% of full scale, against 0.5%. The transistor loop's unit current
       lies about 2% below its static value there, which the DC block runs
       do not see.
     - High
     - Open, in signoff/pending. A cell's share measured as what it sinks on
       one side less what its open switch leaks on the other changed
       nothing (427.5 nA both ways), and one cell toggling each cycle through
       a latch loses 0.33% of its charge, the same at tt and ff_hot.
       Closed by case 5.9: the codes had been read where flipped latches
       already showed their next code.
     - agree bench (CI): 0.11%, 0.11% and 1.45% of full scale at tt, ss_cold and ff_hot.

5. Review of the quantizer's timing and the benches
---------------------------------------------------

The review of commit 6150514 traced the model's disagreement at ff_hot to the
flash, whose outputs moved at the falling clock edge, and tried the benches
and targets as a new user would. The cases found, their fixes and the run
that covers each are listed in the following table. Figures marked CI come
from the CI run of .ci/run on a clean clone of commit 1876dcc, the others
from the signoff sim run or probe they name.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 5.1
     - At ff_hot the flash outputs moved half a period early at the falling
       clock edge (30 of q5's 185 changes at 0.502 of the period in the
       review's hold at +1.5 uA), so the code a register reads disagreed
       with the charge fed back and the dc bench's mean code depended on
       where in the cycle it was read.
     - High
     - The cause is the integration, not a race in the latch. The bench's
       5 ns clock ramp crossed the flash buffer's threshold inside a solver
       step of about 1 ns, and the timepoint there held a latch's master
       node half way to the new data with both its pass gates shut. Every
       whole-modulator deck now gives each clock edge a timepoint every
       0.5 ns through its middle, on the same 5 ns ramp.
     - Probe of the dc deck at +1.5 uA, 250 us at ff_hot (schematic with
       the extracted array): 23 changes at 0.500 of the period before, none
       after. dc bench rows dc_mid_cycle, ramp_mid_cycle and
       startup_mid_cycle (case 5.3).
   * - 5.2
     - The latch's master and slave were open together for one inverter
       delay at each clock edge, and its keepers were weakened (l=1) to lose
       that fight.
     - Medium
     - The flash's clock_phases generator gives the seven latches master
       and slave phases that cannot overlap at any edge rate or corner. The
       keepers are full strength, and q and qb leave the slave loop through
       one inverter each.
     - Latch bench, race case (row latch_race): decisions made 300 ns after
       a rising edge through the whole flash, both ways, move q only after
       the next rising edge at tt, ss_cold, ff_hot and ff 1.7 V 70 C, with q
       and qb 0.04 to 0.18 ns apart against 0.85 ns before (signoff sim,
       schematic). The case held on the old latch at ff_hot too (section 2
       of the failures record).
   * - 5.3
     - The whole-modulator benches read each cycle's code half a period
       after its rising edge, just before the falling edge, which hid the
       changes of case 5.1.
     - High
     - Each deck writes the latch outputs at their own timepoints, and each
       code is read 2 ns before the next rising edge. The dc, ramp and
       start-up benches print mid_cycle_changes, the changes in their
       windows outside the first fifth of a period, held to 0 by rows of
       the project's own.
     - tests/test_measure.py. dc, ramp and start-up benches (CI): ramp 0,
       dc 1, 0 and 1 at tt, ss_cold and ff_hot, start-up 1, 0 and 0.
   * - 5.4
     - Other late changes. Before the fixes the dc and ramp benches at tt
       each held 8 latch changes between edges, and the ramp 2 cycles that
       were not thermometer codes (signoff sim, read at the end of the
       cycle).
     - High
     - Partly. The latch mend and the timepoints of case 5.1 end the
       changes at the falling edge, and the dc bench bounds its step at
       25 ns. One or two changes a record remain, each a latch's state moved
       inside one long solver step with its slave shut, and rows
       dc_mid_cycle and startup_mid_cycle stand in signoff/pending.
     - dc bench, scratch copies at 25 ns, trtol 3 and itl4 4 at tt and
       ff_hot, ramp at tt (0 changes), start-up at three corners (signoff
       sim, schematic with the extracted array), and the CI run.
   * - 5.5
     - The q and qb skew against the unit cell's dump window and both-on
       overlap, the headroom of the cell at the loop's output level, and the
       layout couplings of the drawn array.
     - Medium
     - The skew is 0.04 to 0.18 ns with the mended latch (case 5.2), a
       charge of at most 0.01% of Iu times the period for each change. The
       headroom holds (failures record, section 4). The couplings do not:
       each cell's q track couples 18.2 fF to the shared cascode gate ncas,
       so every change of one cell moves the others' charge by 0.24% of Iu
       times the period and its own by 1.1% to 1.4%, in the sign of the
       change (open, failures record section 8).
     - DC deck of the extracted array at 0.8 to 1.5 V at the three corners,
       and a transient deck toggling cell 0 at tt and ff_hot (signoff sim,
       extracted array).
   * - 5.6
     - Held levels were judged by one 128-cycle window each.
     - Medium
     - make hold holds six levels for three windows each, every level
       reached by a ramp from another and 0 uA from two, and writes
       doc/hold.md.
     - make hold (its first record, before the power-up boost, signoff
       sim, schematic with the extracted array): every window within
       0.064%, 0.271% and 0.287% of full scale at tt, ss_cold and ff_hot
       against the 0.5% aim, with 0, 1 and 6 changes between edges. The
       record in doc/hold.md is the rerun of row 6.18.
   * - 5.7
     - The array diode had been narrowed to 4.73 um for the dc bench's high
       reading at ff_hot, which case 5.1 made.
     - Medium
     - The diode fingers are 4.77 um, the generator's grid point nearest
       420 nA at code 16 at tt.
     - Trim-step bench (signoff sim, extracted array): 419.93, 416.96 and
       423.65 nA at tt, ss_cold and ff_hot, steps 0.113% to 0.165% of Iu.
   * - 5.8
     - The model bench fitted integ1's leak pole at 244 to 313 Hz at
       ff_hot, against 143.3 Hz in the integ bench.
     - Low
     - None in the circuit. The model bench fits mismatch samples and the
       integ bench runs nominal devices. On the same devices they agree, and
       the model bench prints both integrators' poles of each sample.
     - integ bench and the model's loop deck at ff_hot (schematic with the
       extracted array): 143.07 Hz nominal in both, 245.9, 260.1 and 312.3
       Hz in the three samples in both. tests/test_model.py.
   * - 5.9
     - model_agreement missed at ff_hot (1.45% of full scale).
     - High
     - Cases 5.1, 5.2 and 5.7.
     - agree bench (CI): 0.22%, 0.11% and 0.11% of full scale at tt,
       ss_cold and ff_hot.
   * - 5.10
     - The bias bench loaded bias_gen with a copy of the array diode whose
       cascode gates sat at vdd, not with the array's own bias branches.
     - Medium
     - The bench places the extracted unit array at mid-scale trim.
     - Bias bench (signoff sim, schematic bias_gen with the extracted
       array): 0.074, 0.064 and 0.084 mV at tt, ss_cold and ff_hot, against
       0 mV with the old load. ntrim still stands 197 to 320 mV below its
       operating point 50 us after a 1 us ramp, which no row reads.
   * - 5.11
     - make sim, make cal and make model printed only the worst figure or a
       range, and SEED=abc was refused only after the build.
     - Low
     - Each level, each ramp window, each unit current before and after
       trim in nA and each sample's SNDR and SFDR are printed by name, and
       SEED is checked before anything is built.
     - tests/test_datasheet.py. make cal at tt, seed 1 (signoff sim, two
       samples, residuals 0.113% and 0.097%), make model at tt (model, SNDR
       76.77, 81.10 and 75.85 dB).
   * - 5.12
     - make datasheet on a run without every row wrote over
       doc/datasheet.md with rows marked not run, and its error named no
       command that makes a run.
     - Medium
     - The datasheet refuses a run that lacks a row of the specification,
       names make signoff, and writes into build/doc unless DOC_DIR is
       given. The README names DATASHEET_RUN, RUN_NAME and DOC_DIR as the
       Makefile reads them.
     - tests/test_datasheet.py.

6. Review of the power-up, the integrators and the sign-off time
----------------------------------------------------------------

The review of the model issue's commit 6150514 found a power-up that held
reset 400 us for one slow bias node, a copier parked on the whole chip's PMOS
bias, integrators whose cancellation mismatch could overshoot, and a sign-off
at twice its aim. The cases, their fixes and the run that covers each are
listed in the following table. Figures marked CI come from the CI run named
in the README, the others from the signoff sim run or probe deck they name.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 6.1
     - ntrim, the gate of every trim unit, was fed 100 nA through a diode of
       twenty trim units and settled with a time constant near 50 us, so
       reset was held 400 us and 205 of the start-up bench's cycles waited
       for it.
     - High
     - A power-up boost in the unit array while cal is high. The trim
       diode's drain leaves ntrim and drives an NMOS follower onto it
       against a 5 uA sink, with a dominant pole of 2.7 pF at the drain, so
       the loop makes the diode itself carry the feed. Reset is released
       31.5 us after the supply ramp and the start-up bench stops at
       1040 us instead of 1400 us.
     - Bias bench, rows ntrim_settle and ntrim_release (schematic bias_gen
       with the extracted array, signoff sim): ntrim within 0.49, 0.46 and
       0.49 mV of its operating point 30 us after the ramp at tt, ss_cold
       and ff_hot (limit 2 mV), after case 6.12. Start-up bench at every
       corner (CI).
   * - 6.2
     - The first boost left ntrim 3.5 mV below its operating point, since
       the diode's drain sat a follower's Vgs (0.75 V) higher while boosting
       than in conversion.
     - Medium
     - A diode-connected device of the follower's density drops the drain
       by the same Vgs while boosting, and a switch shorts it in
       conversion. The boost now holds ntrim 0.46 to 0.49 mV low, which is
       the feed's own output conductance.
     - Operating points with the boost on and off (schematic, probe decks):
       -3.54 mV before, -0.40 mV after at tt. Bias bench, ntrim_held_mv.
   * - 6.3
     - Let go at the start of the search, the boost left ntrim to sag 2 to
       4 mV over the next 40 us, as the series trim stacks drew charge for
       hundreds of microseconds after the supply ramp.
     - Medium
     - The boost is held through the search and lets go at done, when cal
       falls.
     - Probe decks at tt and ss_cold (schematic): a sag of 4.2 mV after a
       release at 40 us, 2.2 mV at 140 us. Bias bench, release 700 us after
       the ramp (row ntrim_release).
   * - 6.4
     - With the pole tied to vdd, the drain started at the rail, ntrim
       overshot to 0.55 V, the drain was pulled to ground and took up to
       40 us to recover, 20 mV off at 30 us after a 1 us ramp at ss_cold.
     - Medium
     - The pole is split between vdd (1.8 pF) and vss (0.9 pF), so the ramp
       carries the drain to two thirds of the rail, near its working level.
     - Bias bench (schematic array): 8.09 mV before, 0.37 mV after at
       ss_cold, 30 us after the ramp.
   * - 6.5
     - Closing the diode at release poured the drain's charge into ntrim,
       1.4 to 1.7 mV on the extracted array, four times the schematic's.
     - Low
     - A 25 fF capacitor from ntrim to boost takes back 45 fC as boost
       falls.
     - Bias bench, row ntrim_release (extracted array): 1.14, 1.30 and
       0.72 mV at tt, ss_cold and ff_hot, of which 0.46 to 0.49 mV is the
       held offset of case 6.2.
   * - 6.6
     - The copier parked its held gate and the cal bus on pb, the chip's
       PMOS bias. Parking at done poured 0.4 pC into pb (161 mV peak), the
       unit current rose 27% for a cycle and ntrim moved 1.57 mV.
     - High
     - The copier parks on a node of its own, a quarter-scale replica of
       the copier and its degeneration fed 105 nA from pb (0.39 uW).
     - Probe decks at ss_cold (extracted array): pb 161 mV before, 4.8 mV
       after, the cell's current within 0.005% of its final level from the
       second cycle after done. The cal bench now reads three cycles after
       done, not twenty. Cal and copier benches (CI).
   * - 6.7
     - A stray sel while en was low sank a cell's current from the park,
       which pulled pb 40 to 50 mV and the array's feed up 42%.
     - Medium
     - Each unit cell gates its sel with en (a NAND and an inverter), so no
       select acts outside the search.
     - LVS of the drawn array (unit_array configuration, CI). Copier bench,
       whose reference select rises before en.
   * - 6.8
     - A cycle of the start-up bench took more timepoints in reset and
       calibration than the dc bench's in conversion.
     - Low
     - The cause is the trim search's XSPICE devices, which make ngspice
       lower trtol from 7 to 1 for the whole circuit. Reset and
       calibration do not add points themselves. The start-up and cal
       benches set xtrtol to 7, as the dc bench runs.
     - Probe copies of the start-up deck at tt: 204 timepoints a cycle in
       reset and 214 in calibration at trtol 1, 150 and 154 at 7, and the
       bridges replaced by fixed levels gave 150 at 7 and 204 at 1. Cal
       bench at ss_cold sample 7: 389 against 535 s of CPU, the same codes.
   * - 6.9
     - Mismatch put integ2's leak pole at -840 Hz (tt sample 3) and -674 Hz
       (ff_hot), integ1's at -50 Hz (ss_cold sample 7), and integ2's up to
       1430 Hz, since the cancellation was nominally exact.
     - High
     - Each cross-coupled device is drawn longer than its diode on a common
       unit, 57/56 in integ1 and 81/80 in integ2, so the cancellation is
       short by design, with larger devices and cascodes for matching and
       the MIM capacitors reduced by the added gate capacitance. Counting
       parallel fingers could not set so small a shortfall.
     - Row integrator_mismatch, eight samples at each corner (schematic):
       510.7 to 1130.3 Hz, nominal 717 to 920 Hz. Model at tt: SNDR 77.1
       to 81.8 dB over three samples.
   * - 6.10
     - No bench drove the modulator beyond full scale and back.
     - Medium
     - benches/overload.sp drives +3.5 uA and then -3.5 uA for 100 us each
       and returns to zero, run by make overload at the sample with the
       highest pole.
     - doc/overload.md, generated by make overload on commit ba985ee
       with the deck's step bounded at 12.5 ns: tt sample 1 recovers in
       16 cycles against the 32 the record allows, and its last window
       lies within 0.000% of full scale. Sample 2, run beside it, also
       recovers in 16 cycles, its last window within 0.335%, with no
       bubble and no late change in either. At the earlier 50 ns bound
       sample 2 stopped on a latch output between levels at cycle 209,
       the solver effect of case 6.13.
   * - 6.11
     - The model accepted a fitted leak pole of either sign up to a quarter
       of the clock.
     - Medium
     - The model and the model bench refuse a pole outside 0 to 1600 Hz.
       The model bench's fit agrees with the integ bench on the same
       devices.
     - tests/test_model.py with parameter files at -354 and 1700 Hz. Model
       bench at tt: 1035.1 and 1130.3 Hz in sample 1, as in the integ bench.
   * - 6.12
     - The crossing run of the bias bench at ff_hot with high passives read
       ntrim 8.1 mV off 30 us after a 1 us ramp. The split pole rose with
       the ramp above its working level at tt and ff_hot, ntrim overshot,
       the follower shut and ntrim fell to ground, and the pole climbed back
       on the 100 nA feed, which at ff_hot ended near 29 us.
     - Medium
     - The pole is split 25/27 um in place of 30/21 um, the same 2.7 pF, so
       the ramp leaves it 0.1 to 0.4 V below its working level at every
       corner and the feed lifts it without an overshoot.
     - Probe decks of the 1 us ramp at six corners (extracted array): within
       0.09 mV of the 60 us level at 30 us. Bias bench at tt, ss_cold and
       ff_hot (signoff sim): 0.49, 0.46 and 0.49 mV. Crossing runs of the
       bias bench, doc/crossings.md.
   * - 6.13
     - The dc bench on this circuit read one cycle that was not a
       thermometer code at tt, and one late latch change at tt and one at
       ff_hot. A probe traced the
       bubble to a shut slave that took the other state of its loop inside
       one solver step, while its master took a new decision.
     - Medium
     - None kept. chgtol 1e-15, which let the error control see the
       latch's nodes, removed that flip but left a latch output between
       levels at the read in the dc and ramp benches and cost 45% to 55%
       more CPU, so it was dropped. Rows dc_thermometer and dc_mid_cycle
       stand in signoff/pending with these figures.
     - 76 us probe of the dc deck at tt (schematic with the extracted
       array). dc, ramp and start-up benches with chgtol 1e-15 and without
       it (signoff sim, circuit of commit 1c0aaca): the start-up and ramp
       benches read no bubble and no late change without it. CI.
       doc/failures.md, section 2.
   * - 6.14
     - doc/crossings.md predated the drawn array, the bias changes and the
       mended latch.
     - Low
     - make crossings is rerun on this circuit: each block's shortest bench
       at the four crossings, the dc bench at ff 1.7 V 70 C, and the dc
       bench at tt with its bound and with half of it. The table generator
       takes the figures that signoff's summary line leaves out from each
       run's own logs.
     - doc/crossings.md (make crossings, schematic with the extracted
       array): every block row met at every crossing after case 6.12,
       ntrim_settle 0.46 to 0.51 mV, leak poles 624 to 1057 Hz, noise
       99.7 to 106.5 pA, power up to 55.9 uW at ff 1.9 V 70 C with high
       passives. The dc bench at ff 1.7 V 70 C reads 0.287% of full scale
       with no bubble or late change, at tt the bubble and late change of
       case 6.13, and the halved bound moves the 0 and +2 uA windows by
       one code in 128. Rerun on the same circuit at commit 380fe60 with
       the dc bench's 12.5 ns bound: every block figure repeats, the dc
       bench reads 0.287% of full scale at ff 1.7 V 70 C and 0.064% at
       tt, with no bubble and no late change, and the bound halved to
       6.25 ns moves the +2 uA window by one code in 128
       (dc_step_bound_check, signoff/pending). tests/test_crossings.py.
   * - 6.15
     - The CI run of commit 7852039 read a unit current error after trim
       of 1.109% and 1.049% at ff_hot samples 7 and 8, against 0.3%. Probe
       decks of its netlists found the copier's output latch taking its
       other state in the 1 ns step in which sense fell and its keeper
       closed: 16 of 28 decisions of 1 lost in sample 7 and 32 of 34 in
       sample 8, so the codes climbed. Timepoints every 0.05 ns through one
       such edge kept the state, so the flip is trap's and not the
       circuit's.
     - High
     - The cal bench integrates by gear, which carries no capacitor
       current from one step into the next.
     - Cal bench at tt, ss_cold and ff_hot, eight samples each (signoff
       sim on commit ba353ee, extracted array): trim_residual 0.050% to
       0.201%, worst at ff_hot sample 7. Probe decks of ff_hot samples 7
       and 8 with trap and gear. CI. doc/failures.md, section 4.
   * - 6.16
     - The planted fault small_integ1_capacitor could not be applied in the
       CI run of commit 7852039. Its patch named integ1's capacitors as
       they were before the integrators were redrawn.
     - Medium
     - The patch is rewritten against the present integ1.
     - Row 6.19.
   * - 6.17
     - The dc bench at its 25 ns bound kept one latch output change between
       clock edges at tt, which also read as a bubble, and one at ff_hot
       (case 6.13), so rows dc_thermometer and dc_mid_cycle stood in
       signoff/pending.
     - Medium
     - The dc bench bounds its step at 12.5 ns, and its time-out rises to
       200 minutes from the slowest run. make crossings halves the new
       bound to 6.25 ns for its step-bound check.
     - dc bench at tt at 12.5 ns (make crossings, run tt/dc_half_step,
       3401 s of CPU), at ss_cold and ff_hot (signoff sim on commit
       8edd9f6, 3544 and 3282 s): no bubble and no late change, mean code
       within 0.29% of full scale. CI. At 6.25 ns (make crossings on the
       circuit of commit 380fe60, run tt/dc_half_step, 4092 s): no bubble
       and no late change, four windows identical to the 12.5 ns run and
       the +2 uA window one code in 128 apart, 0.111% of full scale
       against the check's 0.05% (dc_step_bound_check, signoff/pending).
   * - 6.18
     - doc/hold.md predated the power-up boost, the copier's park replica
       and the integrators' length ratio.
     - Low
     - make hold is rerun on this circuit.
     - doc/hold.md (make hold on the circuit of commit 0fcd62c, schematic
       with the extracted array): all 54 windows within 0.287% of full
       scale at tt, ss_cold and ff_hot. At its 50 ns bound the record
       keeps 7 late latch changes and one bubble at tt and 4 late changes
       at ff_hot, which no row reads (doc/failures.md, section 8).
   * - 6.19
     - The rewritten small_integ1_capacitor was not caught in the CI run of
       commit cd2bbd4: spec:sndr gave no value in its nine runs, since
       the model bench refuses integ1's fitted leak pole of 2806 Hz, and a
       run with no value is an error, not a fail.
     - Medium
     - The fault declares spec:integrator_stability, the row its pole
       truly breaks. A new circuit fault, crossed_integ1_outputs, moves
       the model's SNDR with both leak poles inside the row's range.
     - signoff sim of the integ bench on a copy with the capacitor patch:
       integ1's pole at 2116, 2380 and 1794 Hz at tt, ss_cold and ff_hot.
       signoff sim of the model bench on a copy with the crossed outputs:
       SNDR -12.6 dB in all nine runs, poles 511 to 1154 Hz. CI of commit
       b3a5e69: faults 4 of 4 caught. doc/failures.md, section 5.
   * - 6.20
     - The CI run of commit b3a5e69 took 617.6 core-minutes of ngspice CPU
       and 104 minutes on eight cores, against 349 and 59 for commit
       cd2bbd4, which leaves 16 minutes inside CI's 120. The slowest dc
       run took 67 minutes, just over a third of its time-out.
     - High
     - None yet. The dc bench's 12.5 ns bound (row 6.17) and the cal
       bench's gear integration (row 6.15) made most of the rise, and
       both cure false decisions, so neither was eased. Gear in the dc
       bench at 25 and 50 ns saved 8% to 21% of a run's CPU but brought
       latch changes between clock edges back at tt and ff_hot, and was
       dropped.
     - CI of commit b3a5e69. ci_cpu_budget, signoff/pending.
       doc/failures.md, section 8. signoff sim of the dc bench with gear
       at tt and ff_hot on commit 380fe60 (doc/failures.md, section 7).
   * - 6.21
     - The agree runs, one whole-modulator run of three levels a corner
       and last among the rows, took 25 minutes of CI after the cal runs,
       the slowest 1500 s of CPU.
     - Medium
     - The agree bench runs one level a run, each reached from 0 uA by
       the 8-cycle ramp, settled 8 cycles and held 128, the three side by
       side with the model's fit. A test holds the deck's input and the
       model's to the same times and currents.
     - signoff sim of the agree bench at tt, ss_cold and ff_hot together
       on eight cores (schematic with the extracted array): 0.11%, 0.11%
       and 0.22% of full scale, slowest ngspice run 635 s of elapsed
       analysis time, 10.8 minutes a corner, 1599 to 1706 s of CPU a
       corner under /usr/bin/time, 4927 s in all against 4767 s in the
       CI of commit b3a5e69. CI of commit 210ebc7: the same three figures,
       13.4 to 14.9 minutes a corner, 79 minutes in all against 104.
   * - 6.22
     - The CPU that each ngspice run printed was rusage's analysis time,
       which is elapsed time. The CI of commit 830b1d0 summed 598.1
       core-minutes from it against 550.2 for every process, since the
       agree bench runs more processes than cores at the end.
     - Medium
     - Every deck reads its process's user and system ticks from /proc
       through benches/cpu_time.sp, so the sum that .ci/run prints is
       CPU whatever the load.
     - Probe outside the project: sixteen copies of one deck on eight
       cores each counted 27 s of analysis time against 13.5 s of user
       and system time. signoff sim of the integ, latch and model benches
       at tt and of the trim_step bench with the new count. CI of commit
       210ebc7: 561.6 core-minutes from the runs' counts against 571.2 for
       every process. doc/failures.md, section 5.
   * - 6.23
     - The documents named neither the latch step's start nor which
       input raises the code.
     - Low
     - The README and datasheet name the 200 nA start, the far start
       failing, and the ideal transfer.
     - Flash transient runs outside the project.
