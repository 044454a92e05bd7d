.. ===========================================================================
.. design_review.rst        Plan review findings and their results
.. ===========================================================================

Melquad design review
=====================

1 Findings
----------

The plan was reviewed before design work, and again later against the plan
and the specification alone. Each finding below was a failing case worked by
hand, and the plan was changed as stated. The last column gives the run that
covers it and what that run shows today. Unless a corner is named, figures
are from the schematic netlists at the typical corner, in the run
``signoff run signoff/melquad.toml`` of the revision that carries this table.

The first review found the following faults.

.. list-table:: First review
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, and its result
   * - R1
     - A flipped-voltage follower fed from vref sits one Vgs away from it,
       so the nodes centre far from 0.6 V.
     - serious
     - A five-transistor OTA servoes the follower's gate to vref.
     - cm_rail_loop. Phase margin 59.2 deg worst (slow_cold), the smaller
       of the servo and the local follower loop.
   * - R2
     - At the slow corner the lvt pair's tail and the buffer's source lose
       their headroom at a 0.8 V node peak.
     - serious
     - Pair and buffer in their own wells with body to source, tail and
       source devices at 0.1 V saturation, node amplitude near 160 mV.
     - ccii_port at slow_cold reads a tail Vsd of 0.14 V and Rx of 127 Ohm.
       thd_1m reads 0.999% at slow_cold, at the edge of its limit.
   * - R3
     - From the negative end of its span, the 10 us amplitude loop settles
       after 75 us to 125 us.
     - serious
     - Preset near the operating point of each range, start gear, zero at
       1e5 rad/s.
     - settle_1m 7.6 us and settle_4m 22.1 us, worst of three corners.
   * - R4
     - A range change while running leaves the 1 MHz loop with excess loss,
       and the tone dies.
     - serious
     - An RC edge detector on range_hi presets the loop and restarts the
       gear.
     - range_switch at tt gives a ratio of 4.005 and holds the 1 MHz tone.
       At slow_cold and fast_hot the 4 MHz tone is not yet settled before
       the switch, so range_ratio is open.
   * - R5
     - A settling time judged against the run's own end passes a clipped or
       dead oscillation.
     - serious
     - The measurement fails a run that is not settled, too small or off
       frequency.
     - tests/test_post.py: growing, clipped, decaying and dead records each
       fail.
   * - R6
     - The typical frequency ignores about 0.3 pF of node capacitance.
     - serious
     - MIM capacitor drawn at 3.7 pF, resistors short by Rx plus switch.
     - frequency_1m_typical 1.014 MHz, frequency_4m_typical 4.063 MHz.
   * - R7
     - The Z gains were left out of the imbalance budget.
     - serious
     - Mirror area for matching, no lvt devices in mirrors.
     - mismatch_imbalance_4m reads 5.39% at 3 sigma and is open. The sense
       mirrors had to be lvt for headroom. The 200-sample run has not been
       made.
   * - R8
     - The spare Z outputs load the rail one-sidedly.
     - minor
     - Budget 45 uA and 12 Ohm at 5 MHz.
     - cm_rail_loop prints the rail impedance at 5 MHz (3.75 Ohm at tt).
   * - R9
     - A divider on vref for the amplitude target pulls vref low.
     - minor
     - The target is a zero-amplitude replica of the rectifier less a
       setpoint current from iref, and vref drives gates only.
     - Amplitude rows. The amplitude moves from 152 mV to 220 mV over the
       corners, and the rows are open at fast_hot.
   * - R10
     - The kick fires while the bias is still starting.
     - minor
     - Holds released and 0.3 pF kick fired from a bias-ready delay.
     - bias_start 0.064 us worst. Settle rows met at every corner.
   * - R11
     - The phase-noise estimate leaves the goal no margin.
     - minor
     - Stated as an estimate.
     - phase_noise_4m waits for the model.
   * - R12
     - The extra Z- mirror's phase budget is held by no row.
     - minor
     - ccii_port prints the pole of each Z path.
     - Z+ 227 MHz, Z- 135 MHz at tt.

The second review found the following faults.

.. list-table:: Second review
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, and its result
   * - R13
     - Z offset current through the 39.8 kOhm bank moves the nodes by over
       100 mV in the 1 MHz range. DC-coupled rectifiers read it as
       amplitude and starve the tone.
     - serious
     - The rectifiers are AC-coupled through a 2 us mean, and mismatch is
       run in the 1 MHz range too.
     - mismatch_amplitude_i_1m and mismatch_amplitude_q_1m (20 samples).
       The nodes sit up to 162 mV off the rail, as the case said. No
       sample is starved (145 mV least), but 2 of 20 read above 200 mV, so
       both rows are open. The Z offset itself is still to be reduced.
   * - R14
     - Capacitance at X adds a lead that the loss must cancel, so the
       settled loss is negative in both ranges.
     - serious
     - A fixed negative transconductance in loss_gm gives the span its
       negative end.
     - A DC sweep of loss_gm alone at tt, outside CI, gives -7.4 uS with
       the loop's current off and +2.3 uS at a ctrl of 0.6 V. The loop
       settles near -1.3 uS in the 1 MHz range and -0.1 uS in the 4 MHz
       range, inside the span. Both ranges regulate at all three corners.
   * - R15
     - A single probe on the rail can read a good margin for the servo
       while the follower's local loop rings.
     - serious
     - cm_rail_loop breaks the local loop and the servo in turn, each with
       the other closed and the rail loaded, and prints the smaller margin.
     - cm_rail_phase_margin, 59.2 deg worst. The local loop reads 59.2 deg
       and the servo 87.0 deg at their worst corners.
