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
covers it and what that run showed. For the first and second reviews that is
the clean-clone CI run of the first circuit (2026-12-24), on the schematic
netlists at the typical corner unless a corner is named; those figures are
kept as they were read. Where a later change moved them, the present figure,
from the extracted core, is in the table of results of README.md and, for
R16 to R23, in the third table.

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
       mirrors had to be lvt for headroom. The 200-sample run, made
       since, is in doc/design_notes.rst, section 6.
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

The review of the first circuit, made from its clean-clone CI run and from
the same benches at four crossing corners, found the following faults. The
results column names its run: "extracted" is ``signoff run
signoff/melquad.toml --only spec`` of 2026-12-25 with the drawn core
extracted in every bench, at the revision that carries this table.

.. list-table:: Review of the first circuit
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, and its result
   * - R16
     - The class-A follower carried 40 uA plus Ix and Z removed the 40 uA
       with a separate sink, a systematic Z offset of 1.5 uA (tt) and
       3.5 uA (fast_hot) that put node I near 0.96 V at its peak, with
       3.1% THD.
     - serious
     - A push-pull X stage: the sink is driven in antiphase from half the
       follower current (a full copy rang at 110 MHz to 128 MHz), and Z+
       copies both the follower and the sink, Z- is the sink drive's
       current less 1.5 copies of the follower's. Every device on the Z-
       mirror's gate has 4 um fingers and the Z- cascode is held at the
       drain voltage of the mirror input, which removed the trim that an
       earlier revision needed.
     - ccii_port, extracted: Z offsets -0.21 uA to -0.87 uA and +0.09 uA
       to +0.47 uA over the three corners; thd_1m 0.65% worst (met).
       conveyor_ring reads 5e-05 mV.
   * - R17
     - At fast_hot and Y = 0.4 V, Rx read -264 Ohm and -1303 Ohm, the Z
       gain 1.012 with 3.3 deg to 3.7 deg of lag; the pole 32 MHz at ff
       with high R and C; Zout 0.27 MOhm to 1.1 MOhm against 5 MOhm; and
       ccii_loop broke the loop at Y = 0.6 V only.
     - serious
     - Vds less Vdsat printed for every device (doc/design_notes.rst):
       each NMOS group at its own density, the input pair at L = 1 um on a
       low-density load, the PMOS cascode diode resized. ccii_loop breaks
       the loop at 0.4 V, 0.6 V and 0.8 V on both banks.
     - ccii_port, ccii_loop, extracted: rx_switch_1m 226 Ohm and
       rx_switch_4m 100 Ohm at fast_hot, phase margin 55.7 deg worst.
       The nfet Z cascodes are now boosted and the pfet side has a second
       cascode, so conveyor_zout reads 10.2 MOhm (fast_hot); the sense
       mirror is wider, so the follower keeps its Vds at Y = 0.8 V and
       conveyor_pole reads 215.6 MHz at slow_cold. All met.
   * - R18
     - The amplitude followed mobility, 150 mV to 222 mV.
     - serious
     - Each rectifier is compared with a replica held at a step taken as
       a resistor ratio of the rail, applied at the rectifier's input
       level.
     - osc_1m, osc_4m, extracted: 142.9 mV to 148.3 mV at out_i at the three
       corners (met).
   * - R19
     - A slow tail of the amplitude loop near 16 us: range_switch gave no
       ratio at slow_cold and fast_hot.
     - serious
     - The start gear also shorts most of the filter's series resistor;
       the filter capacitor is 9 pF; range_switch switches at 60 us and
       runs to 110 us; the envelope error 30 us after enable and after the
       switch is printed.
     - osc_1m, osc_4m, range_switch, extracted: settle 13.3 us worst,
       error 30 us after enable under 0.7%, range_ratio 4.079 to 4.084 at
       the three corners (met).
   * - R20
     - Under mismatch, samples of the 4 MHz range ran near 400 mV, and no
       row judged them.
     - serious
     - Rows mismatch_amplitude_i_4m and _q_4m. The loss was found to
       latch when a start overshoots far enough to leave the loss tail
       without headroom; the beta-independent setpoint and the presets
       keep the start below that.
     - osc_4m, 20 samples, extracted: 131.7 mV to 161.1 mV (met). The
       cause of the schematic core's latch at tt is in R23.
   * - R21
     - Imbalance +1.5% at tt with no mismatch, 5.39% at 3 sigma.
     - serious
     - The push-pull stage removes the Z+ against Z- difference in
       standing current; 4 um fingers on every device of the Z- mirror
       remove the rest, with no trim.
     - osc_4m, extracted: mismatch_imbalance_4m 3.21% at 3 sigma of 20
       samples (met, short of the 2% aimed at); 3.31% over the 200
       samples of make mismatch200.
   * - R22
     - Each node's DC offset is the other stage's Z offset current times
       its resistor, up to 162 mV in the 1 MHz range under mismatch.
     - serious
     - The push-pull stage removes the systematic part. An offset servo
       on each node integrates the node's mean against the rail and trims
       the other node's current; its loop crosses at 13.6 kHz in the
       1 MHz range and 3.4 kHz in the 4 MHz range.
     - osc_1m and osc_4m, 20 samples, extracted: node offsets -16.6 mV
       to +4.1 mV (1 MHz range, 19.6 mV at mean and 3 sigma of the worse
       node) and -23.9 mV to +7.6 mV (4 MHz range, 33.9 mV), so node
       amplitude plus offset stays within 0.2 V; THD 0.90% (I) and 1.00%
       (Q) worst over the 1 MHz samples, where the THD rows judge the
       corners only; mismatch amplitude rows 131.7 mV to 162.3 mV (met).
       servo_zout reads 35.7 MOhm at 1 MHz (zservo_port). The 200-sample
       run (doc/design_notes.rst, section 6) keeps node offsets within
       39 mV, but 13 of its 200 samples of the 1 MHz range read a THD
       over 1%, since closed (R27).
   * - R23
     - At ss, 1.71 V, -40 C with low R and C the 4 MHz start overshot and
       latched near 387 mV, and the schematic core latched at tt
       (240 mV to 291 mV). The loss pair's Vsg of about 1.05 V over the
       0.6 V rail left the loss tail in triode (-168 mV, 1.9 uA against
       13 uA asked) with the OTA at its rail.
     - serious
     - Loss and gain pairs twice as wide on half the tail current, loss
       tail 3:2 with the ctrl diode. A kick that takes the tone near
       400 mV still latched it when slow and cold, and the schematic core
       latched from its start at slow_cold, since a fully switched pair
       gives a loss of its starved tail current over the amplitude. So a
       fixed 300 kOhm loss from each node to the rail is switched in with
       the 4 MHz range (3.3 uS, linear at any amplitude), and the 4 MHz
       preset falls to 6 uA.
     - make crossings, make schematic, and a 2 pC kick on node I at
       30 us (an ngspice run outside the benches): the 4 MHz range
       settles at the three corners on both cores and at the four
       crossings on the extracted core, and the kick
       decays within 2.5 us (extracted) and 7.5 us (schematic core,
       slow_cold).

The review of the drawn core, made from the clean-clone CI run of its
landed revision, the schematic and extracted cores side by side, the
extracted netlist read net by net, every bench at two skewed corners and a
harmonic fit of the oscillator waveforms, found the following faults. The
results column names its run; "CI" is the clean-clone run of the revision
that carries this table, on the extracted core.

.. list-table:: Review of the drawn core
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, and its result
   * - R24
     - conveyor_pole was met by a cancellation: the follower lags (4.7 deg
       at slow_cold, Y = 0.8 V, extracted) while the capacitance at X,
       whose current Z copies, leads; the schematic read 81.7 MHz against
       215.6 MHz extracted with the cause not found.
     - serious
     - ccii_port prints each stage's signed parts at every Y and Z level:
       the follower (X against Y), the mirror (Z against a current forced
       into X with Y held) and the lead of the X capacitance (the rest).
       The lead stays, as the capacitance at X made equal on both stages,
       with its own line in the phase budget (design notes, section 7.3);
       taking the unselected string off X lowered every pole (43.3 MHz at
       ff_high_rc, schematic). The drawn wiring on X and on the unselected
       string adds 164 fF, 2.5 deg of lead, which is the whole difference
       between the cores.
     - conveyor_pole 221.7 MHz at slow_cold (CI). Over the nine corners the net
       lies between -2.49 deg and +0.47 deg, and the two crossings with high
       R and C read a net lag: 92.1 MHz at ff_high_rc and 93.0 MHz at
       sf_cold_high_rc (make crossings, signoff/pending).
   * - R25
     - Node I coupled to node Q by 33.9 fF, because each node's metal5
       strap ran over the other node's MIM plates. The coupling turns Q by
       about C_iq / C and flattered the extracted phase error.
     - serious
     - Each node's quarters joined in strips outside the array, with vss
       lines and a vss strip between the two nodes' wiring, and the band
       packed as a mirror image with the X tracks between vss shields
       (design notes, section 8). The model bench reads the coupling and
       each X and node capacitance from the extracted netlist, and the
       project row node_coupling holds the coupling at 2 fF.
     - node_coupling 0.91 fF (CI). x1 and x2 carry 66.4 fF and
       67.3 fF of wiring, node I and node Q 217.9 fF each (signoff
       extract). The 4 MHz phase error moved towards the schematic's, and
       then back once the buffer crosstalk that the coupling had hidden was
       removed (design notes, section 11): -0.09 deg to -0.04 deg (CI).
   * - R26
     - At the skewed corners the conveyor's swing ran out: Rx 905 Ohm at
       fs, 1.89 V, 85 C, low R and C, Y = 0.4 V, and a 93.1 MHz pole at
       sf, 1.71 V, -40 C, high R and C, Y = 0.8 V.
     - serious
     - Both corners joined runs/crossings.toml. Vds less Vdsat of every
       device at Y = 0.4 V and 0.8 V showed the sense diode and its copies
       in triode at both corners and the input pair near triode at fs
       (design notes, section 7.4). An operating point at fs then put
       the Rx on gn resting 38 mV above dn, not on the loop gain. Five
       resizes were tried (input pair longer at two sizes, sense cascodes
       wider, with and without a lower cascode bias, MNG twice as wide
       with gn level with dn); each held one corner or row and lost
       another, so none was kept (section 7.6).
     - make crossings (six corners, extracted, design notes section 5):
       905 Ohm and 94.3 MHz there. rx_switch_1m at fs_hot_low_rc and
       conveyor_pole at sf_cold_high_rc stay open in signoff/pending with
       three attempts each (section 7.6).
   * - R27
     - THD over 1% under mismatch in the 1 MHz range, second harmonic
       (sample 3 of 20: H2 0.86% on I and 0.98% on Q).
     - serious
     - osc_1m and osc_4m print H2 and H3 of I and Q. Turning mismatch off
       one block at a time in that sample showed the rectifiers as the
       cause: a tail mismatch leaves ripple at the tone in the sense
       current, which the series RC filter passes to the loss tails, and a
       loss modulated at the tone makes a second harmonic. A 1 pF second
       pole on the filter node (design notes, section 10). Project rows
       mismatch_thd_i_1m and mismatch_thd_q_1m hold every sample.
     - mismatch_thd_i_1m and _q_1m 0.09% to 0.34% (CI, 20 samples; 0.90% and 1.00% before
       the fix); 0.09% to 0.47% over the 200 samples of make
       mismatch200, none over 1% (design notes, section 6).
   * - R28
     - Nothing showed that the conveyor's inner loops were damped; the
       ring test read only a sustained oscillation.
     - serious
     - ccii_ring prints the overshoot and the ratio of the first dip to
       the first peak within 100 ns of its step, at three Y levels in both
       ranges, and the project row conveyor_damping holds the ratio to the
       23% of a 45 deg loop. The ratio read 26.9% at fast_hot with the
       nulling resistor at 5 um, a follower mode near 130 MHz that the
       56 deg margin at crossover did not show; the resistor is now 4.5 um.
     - conveyor_damping 20.9% at fast_hot (CI); every crossing holds, the closest
       22.0% at ss_cold_low_rc (design notes, section 7.5).
   * - R29
     - The pending row schematic_net_names was not true: ``signoff sim
       --schematic`` gives every figure of ccii_port on the schematic core.
     - minor
     - make schematic runs every bench with --schematic on the project's
       configuration. The row and runs/schematic_port.sh are gone, and the
       lvt mirrors, a departure from the plan only, moved from
       signoff/pending to the design notes, section 3.
     - make schematic, on the revision that carries this table
       (README.md, schematic column).
   * - R30
     - mismatch_imbalance_4m was met with little margin: 3.21% at 3 sigma
       of 20 samples, 3.51% in a second draw.
     - minor
     - The shares were found from 20 samples of ccii_port: the Z copies
       give 3.04% at 3 sigma and the banks 0.33%, and the Z- nfet mirror
       and the sink drive's half copy, both on bic, set most of it (design
       notes, section 7.7). Five resizes and two topologies with separate
       diodes for the Z- mirror and the half copy were drawn and run (section
       12). Each loses the Z- pole, conveyor_zout or conveyor_damping, so
       none is kept. 20 pF on the shared bias lines left the imbalance at
       tt near -0.5% (section 11).
     - mismatch_imbalance_4m -3.99% (CI of the revision that carries this table; -3.98% before the squarers); -2.93% on an earlier revision (second draw of 20,
       ``--seed 2``); the 200 samples of ``make mismatch200`` in design
       notes, section 6. Open in signoff/pending (imbalance_z_mirror_area);
       the systematic part through the bias lines is kept in the design
       notes, section 11, since no row misses by it.

The review of the third step, the squarer and the sequencer, was made on the
plan and the specification before they were built, with the extracted core's
start-up records at hand, and the whole circuit was read again once they
were in. It found the following faults. "CI" is the clean-clone run of the
revision that carries this table, on the extracted core.

.. list-table:: Review of the squarer and sequencer
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, and its result
   * - R31
     - ready is a count of clk_i cycles, so its time scales with the
       frequency. A count sized at the nominal frequency for the 10.6 us
       settling of the corners is 22% shorter at the fastest corner, and
       the 200-sample run settles as late as 16.2 us at tt in the 1 MHz
       range.
     - serious
     - Counts of 20 and 80 cycles, 20 us at nominal, and the clock only
       starts once the tone has passed the squarer's hysteresis. ready's
       margin over the settling is a row at every corner and on every
       mismatch sample, and its time from enable is held under 40 us.
     - ready_margin_1m, ready_margin_4m, mismatch_ready_margin_1m,
       mismatch_ready_margin_4m, ready_time_1m, ready_time_4m (CI):
       ready follows the settling by 12.8 us at least (fast_hot), and by 15.8 us on the worst sample; it rises 19.8 us to 32.3 us after enable (slow_cold the latest).
   * - R32
     - A change from 4 MHz to 1 MHz while running presets the loop and
       the tone falls (R4), so clk_i can pause. A ready cleared at the next
       clock edge would stand over a dead output for as long as the pause.
     - serious
     - ready falls straight from the pin while range_hi differs from its
       synchronised copy, and the count restarts in the new range.
     - ready_clear and ready_margin_after_switch (range_switch, CI):
       ready falls 4.2 ns after range_hi, and rises again 19.0 us or more after the new range has settled.. logic_bench checks ready 1 ns after every range change:
       0 failures in 181926 checks, 3893 of them just after a range change.
   * - R33
     - A range_hi pulse shorter than two clock periods never reaches the
       second synchroniser stage, but the edge detector in agc_ota still
       restarts the start gear on it, so the count would not restart while
       the amplitude does.
     - minor
     - The restart compares the pin with the synchronised copy without a
       clock, so any difference, however short, clears the count.
     - logic_bench drives range pulses at random times, on clock edges and
       shorter than a count, against the model (CI).
   * - R34
     - en falls while the core is held or the tone has died, when clk_i
       does not run. A reset taken on the clock would leave ready high.
     - serious
     - Reset while en is low without a clock, and released through two
       flip-flops on clk_i.
     - logic_reset (unknown outputs after reset, every register starting
       unknown) and logic_bench's enable pulses shorter than a count (CI):
       0 unknown outputs in 421 checks, and 0 failures over 4001 enable checks.
   * - R35
     - A comparator against the low-passed output starts with its
       reference at zero when the core is released, and 1 MOhm with 2 pF
       takes near 10 us to reach the mean, so clk_i would stick high or
       miss cycles and delay ready.
     - minor
     - A switch across the filter's resistor while the core is held, so the
       reference starts at the output's DC level.
     - squarer bench (delay, duty cycle and hysteresis after release) and
       ready_time rows (CI): delay 6.4 ns to 7.6 ns and duty cycle 50.4% to 50.9% at the three corners, and ready within 32.3 us at every corner.
   * - R36
     - Found in the first whole-circuit run: the squarer loads out_i and
       not out_q, and moved the imbalance of osc_4m at tt from -0.59% to
       -0.63%, against a mismatch_imbalance_4m met by 0.02%.
     - serious
     - A second squarer on out_q with its clock unused (design notes,
       section 13.1).
     - mismatch_imbalance_4m and imbalance at tt (CI): -0.59% at tt in osc_4m, as before the squarer, and mismatch_imbalance_4m -3.99% at 3 sigma of 20 samples, met.

The review of the complete IP found R37 to R43. R38 is taken up below;
R37 and R39 to R43 are not yet taken up and are not entered here. "CI" is
the last clean-clone run of 2026-12-27, on the benches that this table
describes.

.. list-table:: Review of the complete IP
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, and its result
   * - R38
     - CI's verdict depended on the machine. On an 8-core machine of this
       project osc_4m at tt and at fast_hot stopped at the 30-minute limit
       of a run, so CI could not finish.
     - serious
     - KLU in the whole-circuit decks, and xtrtol = 7: their XSPICE
       devices had set the truncation-error tolerance to 1, which
       doubled each run; the sequencer's input bridge at 1 ps, so that
       the co-simulation no longer runs ahead of a step that is then
       cut back (a time reversal error); the model's transient without
       the sequencer (design notes, section 14). Runs cut to 45 us were
       tried and given up: the mismatch samples' imbalance still moved,
       and mismatch_imbalance_4m read -4.065%.
     - osc_4m at tt, 70 us, one thread: 1844 s of CPU before, 587 s
       after, the imbalance within 0.0002%, the phase error 0.0003 deg
       and the frequency 0.01%. CI on the same machine: SIGNOFF PASS
       for melquad and melquad_core, every run inside 9.7 min (osc_4m
       at fast_hot), 316 run-minutes for the 49 whole-circuit runs and
       1 h 2 min of wall time, against an estimated two and a half
       hours before: each run at about a third, the whole run at about
       half. Open in signoff/pending (ci_wall_time).

A reading of the datasheet against whole-circuit runs from power-up, made
outside the project's benches, found the following fault.

.. list-table:: Review of the datasheet
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, and its result
   * - R44
     - Start-up and ready figures held only from outputs at rest; ready was
       called a settling flag; clk_i's 8 ns was nominal; en at power-up was
       unstated.
     - minor
     - Datasheet and README state each; en low until vdd is in range.
     - Documents only.
