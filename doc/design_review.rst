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
     - model bench, SNDR of the worst aligned residual pattern (*not built*).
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
     - cal bench prints the copier's noise for each decision from .noise
       (*not built*).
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
     - model bench with the worst aligned pattern (*not built*).
   * - 2.2
     - In the store phase the diode-connected copier settles with C/gm of at
       least 1 us, so one 1.95 us cycle leaves at least 14% of any starting
       error. A bus left 0.5 V away moves the gate by 45 mV and leaves
       7.7 nA, 1.8% of Iu, with the sign of the previous decision.
     - High
     - A decision now takes ten cycles: six of store, one of hold with the
       bus swap at its falling edge, two of sense and one to decide. The 35
       decisions take 350 cycles (684 us) after a two-cycle synchroniser.
     - copier bench prints store_settle_pct from a bus started 0.5 V away
       (schematic, signoff sim: at most 0.027% at the three corners). The
       cosim bench prints done_cycle (353 at every corner). Neither bench is
       read by a row, so the CI run does not run them.
