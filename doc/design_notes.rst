.. ===========================================================================
.. design_notes.rst        Design failures, their causes and fixes
.. ===========================================================================

Melquad design notes
====================

1 Failures and fixes
--------------------

Each failure seen while the first circuit was brought up is kept here with
its cause and its fix. Figures are from the schematic at the typical corner
unless a corner is named.

.. list-table:: Failures seen in the schematic, with cause and fix
   :header-rows: 1
   :widths: 25 40 35

   * - Failure
     - Cause
     - Fix
   * - The beta multiplier did not start, and the bias current was zero.
     - The drain of the nfet mirror output was wired to the wrong side of
       the resistor.
     - Rewired. bias_start reads about 0.02 us from the enable edge to 90%
       of the current.
   * - Netlisting failed for an lvt pfet of 0.15 um length.
     - pfet_01v8_lvt has a minimum length of 0.35 um in the kit's models.
     - Every lvt device is 0.35 um or longer.
   * - The Z- output carried a 7.7 uA offset.
     - Channel-length modulation of the plain Z- mirror at 0.6 V against
       the diode's drain voltage.
     - Wide-swing cascodes on both Z mirrors.
   * - The Z- path pole sat well below the Z+ pole.
     - The extra mirror of the Z- path was drawn at a long length.
     - L = 0.5 um in the Z- mirror, so the two paths stay within a few MHz.
   * - A class-AB push-pull X stage would not fit at the slow supply.
     - Two gate-source drops and a saturation voltage exceed 1.71 V with
       the node at 0.76 V.
     - A class-A source follower drives X. The specification names a
       push-pull X output, so this stands as a deviation (section 2).
   * - The common-source push-pull X loop oscillated, with a phase margin
       of -24 deg.
     - Two high-impedance nodes inside the follower loop.
     - A two-stage Miller amplifier drives the class-A follower. The loop
       now has 68.9 deg at typical (ccii_loop).
   * - The current mirrors of the sensed X current had no headroom.
     - Plain pfet_01v8 has a threshold near 1 V at the slow corner.
     - The sense mirrors are pfet_01v8_lvt, against the plan's rule of no
       lvt devices in mirrors (section 2).
   * - The X-to-Y gain was 1.018, so Rx read high.
     - Too little loop gain in the follower.
     - lvt loads and a 2 um tail, and then, with the loop gain still near
       22 dB, a second gain stage.
   * - The Z+ output carried a current offset.
     - Channel-length modulation in the Z+ mirror.
     - Cascoded, as the Z- mirror.
   * - The 1 MHz range showed tones at 2.14 MHz and 43 MHz during
       bring-up.
     - The cause was not recorded.
     - Neither tone is seen with the present X stage. osc_1m reads
       1.014 MHz with 0.41% THD.
   * - The amplitude loop OTA had no output swing.
     - Its tail was starved, because the inputs sat too near the supply.
     - 140 kOhm loads drop the inputs to 0.85 V.
   * - The loop filter preset was too weak to set the 12 pF capacitor in
       time.
     - A single replica device gave too little current.
     - An eight-fold gated replica of the loss V-to-I transistor presets
       the filter.
   * - The 4 MHz range ran at 406 mV with 3.4% THD, and the amplitude
       loop sat at its limit.
     - The loss tail mirrored the ctrl diode 1:1, so the loss could not
       exceed about 9 uA of tail, while the 4 MHz range needs more
       because of the conveyors' excess phase.
     - The loss tail is 3:1 with the ctrl diode. The 4 MHz range now
       settles at 185 mV with 0.41% THD.

2 Deviations from the plan
--------------------------

The first circuit departs from the plan in three places. Each stays open
until the corners are closed.

.. list-table:: Deviations from the plan
   :header-rows: 1
   :widths: 30 70

   * - Deviation
     - Reason and effect
   * - Class-A X stage
     - A push-pull X stage does not fit in 1.71 V. The follower sinks only
       its bias current, which is ample for the 10 kOhm bank.
   * - lvt sense mirrors
     - Plain pfets have no headroom at the slow corner. The imbalance
       budget assumed no lvt devices in mirrors, and
       mismatch_imbalance_4m is open at 5.39%.
   * - Z output resistance of 0.77 MOhm
     - Below the 5 MOhm of the specification (conveyor_zout, pending).

3 Measurement
-------------

The phase error is reported as the measured angle between I and Q less
90 deg. The sign tells a lead from a lag, but a reversed rotation, in which
Q leads I instead of lagging it, would read as the same magnitude.
