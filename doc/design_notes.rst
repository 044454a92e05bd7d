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

2 Failures met while closing corners and drawing the core
---------------------------------------------------------

Each failure below was met while the corners were closed and the core was
drawn. A figure names its run: "schematic" is the configuration that ``make
schematic`` writes, run by ``signoff sim`` one bench at one corner (every bench
on the schematic core), "extracted" is ``signoff sim signoff/melquad.toml``
on the extracted core, one bench at one corner, and "standalone" is a
transient of one conveyor on a 10 kOhm load with a 20 mV step on Y, run
outside the project's benches at the three corners and Y = 0.4 V, 0.6 V and
0.8 V.

.. list-table:: Failures met while closing corners, with cause and fix
   :header-rows: 1
   :widths: 25 40 35

   * - Failure
     - Cause
     - Fix
   * - The Z outputs carried a systematic offset of 1.5 uA (tt) and
       3.5 uA (fast_hot), which put node I up to 123 mV off the rail in
       the 1 MHz range, and THD of I reached 3.1%.
     - The class-A follower carried 40 uA plus Ix, and Z removed the
       40 uA with a separate sink biased apart from the follower.
     - A push-pull X stage whose sink is driven from the follower current,
       with Z copying both halves (below).
   * - Push-pull, first attempt: the sink's gate was driven from the
       first gain stage. The sink took about 9% of Ix, and the pole read
       98, 48 and 53 MHz (tt, slow_cold, fast_hot, schematic).
     - The sink had no defined share of the current, and the extra gate
       load slowed the follower loop.
     - Dropped for the antiphase drive.
   * - Push-pull, second attempt: a full copy of the follower current was
       taken out of the sink drive node, so that the sink carried twice
       the quiescent current less the follower's. ccii_port and ccii_loop
       read well, but every stage rang at 110 MHz to 128 MHz: on the
       extracted core the envelope ripple read 1.6% at tt, the 4 MHz
       envelope never settled at slow_cold, and bias_start read a probe
       current swinging from 7 uA to 15 uA, so that its start time read
       14 us. The schematic rang too (standalone: up to 70 mV at X).
     - Two loops that breaking the follower loop leaves closed. The sink
       drive path (follower, sense diode, Z- mirror, sink drive diode,
       sink, X) closes a loop of gain near one through X. The W = 200 um
       sense cascodes load the cascoded sense diode so that it peaks: with
       the sink loop removed the stage still rang at Y = 0.4 V at
       slow_cold.
     - Third attempt: the sink drive takes half the follower current, so
       the inner loop gain is near one half; the sink is fed 60 uA and
       Z- is 60 uA less 1.5 times the follower current; the sense
       cascodes are back to W = 60 um. The standalone transient settles
       at all nine cases, and ccii_port now steps both Y inputs and
       prints ring_mv (row conveyor_ring), 5e-05 mV at tt extracted. The
       step test has since moved to a bench of its own, ccii_ring, which
       runs beside ccii_port and prints the same figure.
   * - At the bottom of the swing at fast_hot, Rx read -264 Ohm and
       -1303 Ohm and the Z gain 1.012 at Y = 0.4 V (first circuit).
     - Vds less Vdsat of each device at Y = 0.4 V and 0.8 V showed the
       bottom NMOS devices in triode at every corner (-14 mV to -54 mV),
       because the shared cascode diode ran at twice their density; the
       sense cascode in triode at fast_hot (-64 mV); the input pair at the
       edge of triode at fast_hot, since its Vsd less Vdsat is about
       Y + |Vth_p| - Vgs_n.
     - Each NMOS group biased at its own density, the cascode diode at
       about six times the cascode density; the input pair at L = 1 um with
       a low-density NMOS load; the PMOS cascode diode resized so that the
       lvt sense diode sits just above saturation. rx_switch_1m at
       fast_hot now reads 226 Ohm (extracted).
   * - A smaller Miller capacitor (11 um square) left 29 deg of phase
       margin at fast_hot; 14 um lowered the pole to 104 MHz to 118 MHz
       (schematic, second attempt).
     - The follower loop's crossover sets the conveyor's pole.
     - 13 um square, with a 5 um nulling resistor. ccii_loop reads 56 deg
       (fast_hot) to 59 deg (extracted).
   * - The amplitude followed mobility: 150 mV (slow_cold) to 222 mV
       (fast_hot).
     - A setpoint current into a square-law sensor gives an amplitude
       that goes as the square root of the current over beta.
     - Each rectifier is compared with a replica held at a voltage step
       taken from the rail by a resistor divider, lifted to the
       rectifier's input level by matched lvt followers. The amplitude now
       reads 141 mV to 148 mV at out_i at the three corners (extracted).
   * - With a 2:9 step the amplitude was 163 mV and thd_1m 1.13% at
       slow_cold.
     - Distortion grows with the node swing.
     - A 1:5 step, near 148 mV at out_i.
   * - The amplitude crept for 65 us after enable at fast_hot.
     - The loop filter's zero at 1e5 rad/s bounded the slowest root however
       much current the start gear added.
     - The gear also shorts 600 kOhm of the 800 kOhm series resistor and
       runs the OTA at 3 uA against 0.6 uA; the filter is 9 pF and the
       gear timer 2.6 pF. The envelope error 30 us after enable reads
       under 0.7% (extracted).
   * - Samples of the 4 MHz range held near 400 mV under mismatch.
     - A start that overshoots far enough leaves the loss tail without
       headroom and the OTA at its rail, so the loss cannot grow.
     - The beta-independent setpoint and the presets near each corner's
       operating point keep the start below that point, and rows
       mismatch_amplitude_i_4m and _q_4m hold every sample. The schematic
       core still latched at tt until the loss tail got its headroom
       (below).
   * - The frequency of the extracted core read 0.940 MHz and 3.805 MHz
       at tt.
     - About 0.2 pF of drawn wiring on each node, mostly where the node
       runs over the MIM array.
     - The MIM quarters shrink from 21 um to 20.4 um square: 1.003 MHz
       and 4.092 MHz at tt (extracted).
   * - With the half-copy stage, Z- sank about 1 uA at tt with no
       mismatch, so node I sat 38 mV under the rail in the 1 MHz range and
       thd_1m read 1.12% at fast_hot (extracted).
     - The devices on bic had unequal finger widths (8 um in the mirror
       input, 5.9 um in the Z- sink, 4 um in the sink drive copy), so
       their current ratios differed from their width ratios, and the
       unboosted cascodes gave each a different Vds. With the Z- cascode
       boosted to the input's drain, the sink still carried 1.466 times the
       input current in place of 1.5 (standalone operating point at tt).
     - A first trim of the sink width (1.7% narrower) moved with the
       corner and was removed. Every device on bic now has 4 um fingers
       (input W = 16 um, sink W = 24 um, half copy W = 8 um) and the half
       copy's cascode runs at the density of the input's cascode. The Z-
       offset is -0.21 uA to -0.87 uA over the three corners (ccii_port,
       extracted core).
   * - Zout read 0.50 MOhm (fast_hot) to 1.52 MOhm (slow_cold) against
       5 MOhm, worst at Z = 0.4 V and Y = 0.8 V.
     - Vds less Vdsat at fast_hot showed the Z- sink (L = 0.5 um) at
       0.19 V with 9 kOhm of output resistance under a cascode with 0.21 V
       and a gm ro of 44, and the Z+ pfet copy at 0.16 V with 3 kOhm, since
       a cascoded sense diode limits its own Vds to Vsg less the cascode's
       Vdsat. The nfet side has no room for a third device at Z = 0.4 V.
     - First attempt: boosters on the two nfet cascodes. An lvt input pair
       sat in triode at fast_hot (0.04 V) and Zout did not move; with a
       regular pfet pair Z- read 7.6 MOhm to 8.7 MOhm but Z+ stayed at
       1.46 MOhm, held by its pfet side. Second attempt: a booster for the
       Z+ pfet cascode as well, its inputs shifted down by nfet followers:
       Z+ read 52 MOhm to 83 MOhm, but at a 2 uA tail the boosters cost
       4 MHz phase (pole 50 MHz to 56 MHz, schematic) and the booster's
       finite gain left the Z+ gain at 0.95 at slow_cold and Y = 0.8 V.
       Third attempt, taken: the two nfet boosters at a 24 uA tail, each
       holding its bottom device at the drain voltage of its mirror input,
       with lvt cascodes; on the pfet side a second lvt cascode on its own
       bias (two lvt diodes under the rail) in place of a booster. Zout now
       reads 10.2 MOhm to 39.3 MOhm, Z gains 1.010 to 1.034, and the
       ringing row 5e-05 mV (ccii_port, extracted core, three corners).
   * - The conveyor pole read 100.8 MHz at slow_cold on the extracted
       core, against 115 MHz.
     - The lag is worst at Y = 0.8 V (2.1 deg at 4 MHz). There the follower
       had 0.086 V of Vds, because its drain sits at the sense diode's gate,
       Vsg = 0.82 V under the rail when slow and cold, so the follower loop
       lost its gain. Three attempts, recorded before this cause was found,
       failed: sink drive devices at L = 0.5 um (no change), 60 uA of
       follower current (11 MHz, headroom lost), and the same with an
       11.5 um Miller capacitor (13 MHz).
     - The sense diode and its two copies go from W = 30 um to 45 um, which
       lowers Vsg. The pole reads 215.6 MHz at slow_cold, 260.1 MHz at tt
       and 240.6 MHz at fast_hot (ccii_port, extracted core), and ccii_loop
       55.7 deg worst (fast_hot, extracted). The schematic core reads lower
       poles than the extracted one, as before; the cause of that
       difference is not found.

   * - At ss, 1.71 V, -40 C with low R and C the 4 MHz start overshot and
       latched near 387 mV (make crossings, extracted), and the schematic
       core latched at 240 mV to 291 mV at tt.
     - The loss pair (lvt, W = 1 um, L = 4 um) needs about 1.05 V of Vsg
       there, so its tail sits near 1.6 V over the 0.6 V rail and the
       loss tail is in triode (Vds less Vdsat -168 mV, 1.9 uA passed
       against 13 uA asked), with the OTA at its rail. Even a settled
       start left the loss tail at -17 mV and the gain tail at -69 mV.
     - Loss and gain pairs at W = 2 um on half the tail current (gain
       tail 2 uA, loss tail 3:2 with the ctrl diode), the same loss per
       ctrl current, so the presets are unchanged. The tails keep
       +115 mV and +62 mV at that corner; the 4 MHz range settles at
       150.2 mV there and at 149.0 mV on the schematic core at tt. A 4:1
       loss tail, wider pairs at 1:1, and a copy of the ctrl current
       drained from the gain tail were tried first and failed (latched,
       limit-cycled, or thd_1m 1.15% at slow_cold). A charge kick that
       takes the tone near 400 mV still latched it at slow_cold and
       ss_cold_low_rc, before and after the change (next row).
   * - A charge kick of 2 pC on node I at 30 us, which takes the 4 MHz
       tone near 400 mV, held it there at slow_cold and ss_cold_low_rc
       (extracted); on the schematic core, whose conveyor pole is lower,
       the start alone latched at slow_cold, at 428 mV at out_i
       (``make schematic``, osc_4m and range_switch).
     - At that amplitude the loss pair switches fully, so its loss falls
       as its tail current over the amplitude, and the tail, which sits a
       Vsg over the rail while the node is high, is starved to a few uA.
       The loss that the pair can give there is less than the 3 uS to
       4 uS that the 4 MHz range needs when slow and cold, so the tone
       stays up.
     - A fixed loss in the 4 MHz range, as the architecture allows: a
       300 kOhm res_high_po from each node to the rail through an nfet
       switch on range_hi, 3.3 uS that stays linear at any amplitude, so
       the loop only trims. The 4 MHz preset falls from 20 uA to 6 uA and
       the 1 MHz preset stays at 14 uA. First attempt, 400 kOhm with a
       10 uA preset: the schematic core at slow_cold took 45 us to come
       back from the kick (370 mV for 40 us), and the 4 MHz start at
       ss_cold_low_rc dipped to 76 mV. With 300 kOhm, presets of 10, 12
       and 14 uA dipped to 31, 14 and 7 mV there, 8 uA to 70 mV and 6 uA
       to 111 mV, so 6 uA is taken. The kick now decays within 2.5 us at
       tt, slow_cold, fast_hot and the four crossings (extracted) and
       within 7.5 us on the schematic core at slow_cold. The kick is an
       ngspice run of the osc_4m deck with a current pulse added inside
       the melquad subcircuit, outside the benches, since a bench can
       reach no internal node.
   * - Node offsets under mismatch reached -131 mV to +175 mV in the
       1 MHz range (20 samples at tt, extracted), so node amplitude plus
       offset exceeded the 0.2 V budget.
     - Each node's mean is the other stage's Z offset current times its
       bank resistor, since the two nodes are the outputs of two
       integrators in a loop.
     - An offset servo (zservo) on each node: a small nfet pair compares
       the node with the rail and integrates the difference on 10 pF, and
       the integrator sets a degenerated, cascoded sink against a fixed
       8 uA source on the other node. Node I is sensed on the plus input
       and node Q on the minus input, because current into node Q raises
       node I while current into node I lowers node Q. The loop crosses
       at 13.6 kHz in the 1 MHz range and 3.4 kHz in the 4 MHz range, and
       its output resistance is 35.7 MOhm or more at 1 MHz (zservo_port,
       row servo_zout). The servos lower the frequency by about 1.2% in
       both ranges (their 23 fF and their own current at the tone). A
       systematic offset near -10 mV is left in the 4 MHz range; its
       cause is not isolated. Attempts that failed: a pfet steering pair
       (3 MOhm to 12 MOhm of output resistance), a pfet input pair on the
       node (-2.8% frequency), no filter on the iref line (-2% frequency
       from its ripple), a filter that had not settled at release
       (280 mV offsets), and a 250 kHz second pole (thd_1m 1.05%).
   * - cm_rail_loop judged the rail with the loss pairs' and rectifiers'
       gates on vcm but not the offset servos' (one W = 6 um, L = 1 um
       input gate each), so its margin was read on too light a load.
     - The servos were added after the bench's load estimates were set.
     - Two 50 fF estimates, one for each servo. cm_rail_phase_margin
       reads 53.9 deg at slow_cold (was 55.8 deg), extracted, met.

3 Deviations from the plan
--------------------------

The circuit departs from the plan in two places. The lvt mirrors are
kept open in signoff/pending. The regulated cascodes still give the
cascoded Z outputs that the specification names, so they are not listed
there.

.. list-table:: Deviations from the plan
   :header-rows: 1
   :widths: 30 70

   * - Deviation
     - Reason and effect
   * - lvt sense mirrors
     - Plain pfets have no headroom at the slow corner. The imbalance
       budget assumed no lvt devices in mirrors; mismatch_imbalance_4m is
       met at 3.21% at 3 sigma of 20 samples (extracted), short of the 2%
       aimed at.
   * - Boosted nfet cascodes and a second pfet cascode on each Z output
     - The specification's conveyor has cascoded Z mirrors. Single
       cascodes read 0.50 MOhm at fast_hot, and the nfet side has no
       headroom for a second device at Z = 0.4 V, so its cascodes are
       regulated. The boosters draw 96 uA in all.

The X stage is now push-pull, as the specification asks; the class-A
follower of the first circuit is gone.

4 Measurement
-------------

The phase error is reported as the measured angle between I and Q less
90 deg. The sign tells a lead from a lag, but a reversed rotation, in which
Q leads I instead of lagging it, would read as the same magnitude.

5 Crossing corners
------------------

``make crossings`` ran every bench of the whole circuit at the four crossing
corners of runs/crossings.toml, on the extracted core, on 2026-12-25 at the
design revision that carries this section (ff_lowsupply: ff, 1.71 V, 85 C,
low R and C; ss_cold_low_rc: ss, 1.71 V, -40 C, low R and C; ff_high_rc:
ff, 1.89 V, 85 C, high R and C; ss_hot: ss, 1.71 V, 85 C, high R and C).
The typical-corner rows (frequency_*_typical, power) do not apply there.

.. list-table:: Crossing corners, extracted core
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - Figure
     - ff_lowsupply
     - ss_cold_low_rc
     - ff_high_rc
     - ss_hot
   * - osc_1m frequency, amplitude I
     - 1.239 MHz, 144.0 mV
     - 1.323 MHz, 149.4 mV
     - 0.749 MHz, 143.3 mV
     - 0.752 MHz, 145.7 mV
   * - osc_1m phase error, THD of I
     - -0.26 deg, 0.63%
     - -0.30 deg, 0.29%
     - -0.27 deg, 0.89%
     - -0.25 deg, 0.50%
   * - osc_4m frequency, amplitude I
     - 5.053 MHz, 143.0 mV
     - 5.412 MHz, 148.5 mV
     - 3.055 MHz, 143.1 mV
     - 3.062 MHz, 145.0 mV
   * - osc_4m phase error, THD of I
     - 0.54 deg, 0.26%
     - 0.40 deg, 0.27%
     - 0.30 deg, 0.25%
     - 0.25 deg, 0.23%
   * - osc_4m settling, envelope error 30 us after enable
     - 6.2 us, 0.10%
     - 7.5 us, 0.25%
     - 11.1 us, 1.03%
     - 3.7 us, 0.28%
   * - range_switch ratio
     - 4.075
     - 4.086
     - 4.076
     - 4.071
   * - conveyor pole, Zout
     - 205 MHz, 8.1 MOhm
     - 402 MHz, 14.1 MOhm
     - 92.1 MHz, 20.1 MOhm
     - 329 MHz, 16.4 MOhm
   * - conveyor ringing (ccii_ring)
     - 0 mV
     - 5e-05 mV
     - 0 mV
     - 0 mV
   * - follower loop phase margin
     - 54.8 deg
     - 46.5 deg
     - 62.4 deg
     - 60.5 deg
   * - rail loop phase margin
     - 64.0 deg
     - 55.1 deg
     - 64.2 deg
     - 55.0 deg
   * - servo output resistance at 1 MHz
     - 35.0 MOhm
     - 46.9 MOhm
     - 31.0 MOhm
     - 47.7 MOhm
   * - bias start
     - 0.16 us
     - 0.11 us
     - 0.08 us
     - 0.14 us

Every bench gives its figures at every crossing, and the 4 MHz range
settles at each of them, with the fixed loss of the 4 MHz range in place
(section 2). One case misses a row and is listed in signoff/pending: at
ff_high_rc the conveyor pole reads 92.1 MHz, worst at Y = 0.4 V (2.49 deg
of lag at 4 MHz on the Z+ path), against 115 MHz, a figure that the
specification sets for the slow and cold corner. A revision before the
boosted Z cascodes read 127 MHz there; the cause of the drop is not
isolated. The follower loop's 46.5 deg at ss_cold_low_rc is close to its
45 deg. The envelope at ff_high_rc is still 1.03% (4 MHz) and 1.36%
(1 MHz) off its final value 30 us after enable, though it settles within
10% by 11.1 us.

6 Two hundred mismatch samples
------------------------------

``make mismatch200`` ran osc_4m and osc_1m at tt with 200 fixed-seed
mismatch samples each, on the extracted core, on 2026-12-25 at the design
revision that carries this section, and printed the spread below
(melquad/mismatch.py; sigma is the sample standard deviation). Every sample
started, settled and gave figures; none failed.

.. list-table:: 200 mismatch samples at tt, extracted core
   :header-rows: 1
   :widths: 28 36 36

   * - Figure
     - 4 MHz range
     - 1 MHz range
   * - Phase error, mean and sigma
     - 0.38 deg, 0.12 deg (0.73 deg at mean and 3 sigma)
     - -0.19 deg, 0.42 deg (-1.45 deg to 1.06 deg)
   * - Imbalance, mean and sigma
     - 0.22%, 1.03% (-2.87% to 3.31% at mean and 3 sigma)
     - -0.21%, 1.10% (-3.50% to 3.07%)
   * - Amplitude of I and Q
     - 124.6 mV to 172.5 mV
     - 125.7 mV to 173.9 mV
   * - THD of I and Q
     - 0.02% to 0.60%
     - 0.21% to 1.53%, over 1% in 13 samples
   * - Node offsets
     - -38.3 mV to 8.2 mV
     - -27.8 mV to 10.7 mV
   * - Settling
     - 2.8 us to 6.9 us
     - 3.4 us to 17.3 us

The rows judged on mismatch hold over the 200 samples: mismatch_phase_4m
0.73 deg and mismatch_imbalance_4m 3.31% at 3 sigma (the 20 samples of CI
read 0.68 deg and 3.21%), and every amplitude lies inside 120 mV to
200 mV. With the offset servos the node offsets stay within 39 mV (an
earlier revision without them reached -209 mV to +185 mV in the 1 MHz
range, with 28 samples over 1% THD). In the 1 MHz range 13 samples still
read a THD of I or Q over 1% (1.53% at most), though every corner reads
0.65% or less; the THD rows judge the corners only, so no row catches
them. Their node offsets are small, so the cause is not the offset; it is
not isolated, and the case stays open in signoff/pending
(thd_1m_under_mismatch).

7 Conveyor phase parts, headroom and damping
--------------------------------------------

Each stage's excess phase at 4 MHz has three parts, which ccii_port prints
for every stage, Z path and level of Y and Z in the 4 MHz range (lines
``parts``), with a lead counted positive:

- the follower, X against Y;
- the mirror, Z against a current forced into X while Y is held, where X
  barely moves, so that neither the bank nor the capacitance at X takes any
  of it;
- the lead of the capacitance at X, which is the net (Z against Y) less the
  other two.

The capacitance at X is the wiring on X, the unselected bank string, which
hangs on X because its switch sits at the rail end, a third of the selected
string's own capacitance, and the junctions of the X devices. The Z mirrors
copy the current into it together with the bank current, so Z leads the bank
current by about atan(omega R Cx), with R the selected string plus Rx. The
deck also prints that lead as the capacitance that would give it
(``s1_lead_cx_ff``, ``s2_lead_cx_ff``). The row conveyor_pole keeps the net,
and a net lead counts as a pole of the same phase cost.

7.1 Parts on the extracted core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The following table gives the parts of the case that sets the pole at each
corner (the largest net). The runs are ccii_port on the extracted core,
``signoff sim runs/crossings.toml ccii_port``, before the nulling resistor
change of section 7.5. That change moves each part by under 0.01 deg at
tt, slow_cold and fast_hot, where ``signoff run signoff/melquad_core.toml``
after it reads the pole at 259.8 MHz, 215.3 MHz and 240.5 MHz.

.. list-table:: Excess phase parts at 4 MHz, worst case of each corner, extracted core
   :header-rows: 1
   :widths: 20 16 12 12 12 12 16

   * - Corner
     - Case
     - Follower
     - Lead
     - Mirror
     - Net
     - Pole
   * - tt
     - stage 2, Z+, Y 0.4 V
     - -4.00 deg
     - +5.02 deg
     - -1.89 deg
     - -0.88 deg
     - 260.1 MHz
   * - slow_cold
     - stage 2, Z+, Y 0.8 V
     - -4.59 deg
     - +5.29 deg
     - -1.76 deg
     - -1.06 deg
     - 215.6 MHz
   * - fast_hot
     - stage 2, Z+, Y 0.8 V
     - -2.98 deg
     - +3.77 deg
     - -1.74 deg
     - -0.95 deg
     - 240.6 MHz
   * - ss_cold_low_rc
     - stage 2, Z+, Y 0.8 V
     - -2.58 deg
     - +3.34 deg
     - -1.33 deg
     - -0.57 deg
     - 401.9 MHz
   * - ff_high_rc
     - stage 2, Z+, Y 0.4 V
     - -5.78 deg
     - +6.33 deg
     - -3.04 deg
     - -2.49 deg
     - 92.1 MHz
   * - fs_hot_low_rc
     - stage 2, Z+, Y 0.4 V
     - -3.20 deg
     - +4.63 deg
     - -2.39 deg
     - -0.96 deg
     - 238.3 MHz
   * - sf_cold_high_rc
     - stage 2, Z+, Y 0.8 V
     - -5.14 deg
     - +4.77 deg
     - -2.10 deg
     - -2.46 deg
     - 93.1 MHz

The lead is large, 3.3 deg to 6.6 deg, and it is what meets conveyor_pole
at the three sign-off corners. It follows R times C, and the follower's lag
follows R too, because the beta-multiplier bias sets the conveyor currents
from a res_high_po resistor. The net over the seven corners lies between
-2.49 deg and +0.47 deg (ss_cold_low_rc, stage 1, Z-, Y 0.6 V). The two
crossings with high R and C and fast or skewed transistors read a net lag,
not a lead: the 92.1 MHz at ff_high_rc (section 5) and the
93.1 MHz at sf_cold_high_rc come from the slowest follower and mirror of
all the corners, with the bias current low and the lead not large enough
to cover them.

The lead is the same on both stages to within 0.1 deg: at Y = Z = 0.6 V the
extracted core reads 4.91 deg and 4.81 deg at tt and 5.81 deg and 5.71 deg at
slow_cold, or 373 fF and 367 fF of equivalent capacitance at slow_cold.
Read from the extracted netlist, stage 1 carries 59.6 fF of wiring on x1
and 138.2 fF on its unselected 1 MHz string (93.7 fF between its segments
and 44.5 fF at its switch), and stage 2 carries 70.6 fF on x2 and 113.1 fF
on its string. With the kit's body capacitance of the sixteen unselected
segments (about 175 fF), a third of the selected string's (about 28 fF with
its wiring) and the X devices, about 420 fF in all, atan(omega R Cx)
with the 10.85 kOhm of R + Rx that ccii_port reads gives about 6.5 deg at
slow_cold against the 5.8 deg read, since the far segments of the
unselected string sit behind up to 40 kOhm and follow X less than fully.

7.2 Schematic against extracted pole
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The schematic core reads a lower conveyor pole than the extracted one
(81.7 MHz against 215.6 MHz at slow_cold in the results table of the
Melquad overview, section 3). The parts show why. ``signoff sim signoff/melquad.toml ccii_port --corner
slow_cold --schematic`` and the same run on the extracted core give the
following at Y = Z = 0.6 V, stage 1, Z+ path.

.. list-table:: Parts at slow_cold, stage 1, Z+, Y = Z = 0.6 V
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Core
     - Follower
     - Lead (equivalent Cx)
     - Mirror
     - Net
   * - Schematic
     - -4.36 deg
     - +3.27 deg (209 fF)
     - -1.34 deg
     - -2.44 deg
   * - Extracted
     - -4.67 deg
     - +5.81 deg (373 fF)
     - -1.65 deg
     - -0.51 deg

The follower and the mirror lag by about the same on both cores, a little
more when extracted. The lead grows by 2.5 deg, which is the 164 fF of
equivalent capacitance that the drawn wiring adds at X and on the
unselected string. In the same runs the schematic's worst case (Y = 0.8 V,
Z+, net -2.92 deg) reads 78.4 MHz and the extracted core's reads
215.6 MHz. The 81.7 MHz of the results table was read by
runs/schematic_port.sh from the configuration that ``make schematic``
writes, not by this run.

7.3 Excess phase budget
~~~~~~~~~~~~~~~~~~~~~~~

The lead stays, as a capacitance at X made equal on both stages, because the
quadrature error takes only the difference between the stages. The
common part moves the loss that the amplitude loop settles at, by about
omega C tan(phi) per node (1.6 uS per degree in the 4 MHz range). The budget of
one stage at 4 MHz is the following, from the runs of section 7.1.

.. list-table:: Excess phase of one stage at 4 MHz, 4 MHz range, extracted core
   :header-rows: 1
   :widths: 40 30 30

   * - Part
     - Common to both stages
     - Difference between stages
   * - Follower lag
     - -2.6 deg to -5.9 deg
     - 0.1 deg (layout)
   * - Mirror lag, Z+ and Z- paths
     - -0.8 deg to -3.0 deg
     - Z- against Z+ 0.3 deg to 0.6 deg
   * - Lead of the capacitance at X (wiring, unselected string, devices)
     - +3.3 deg to +6.6 deg
     - 0.1 deg (stage 1 carries 14 fF more wiring)
   * - Net, held by conveyor_pole at 1.99 deg (115 MHz)
     - -2.49 deg to +0.47 deg
     - 0.44 deg at tt, 0.47 deg at slow_cold (stage 1 Z+ against stage 2 Z-)

The stage 2 path is Z- and the stage 1 path is Z+, so the Z- against Z+
difference of the mirror is the one that the phase-error budget of the
Melquad architecture (section 4, Budgets) holds at 0.4 deg. The lead's
difference follows the wiring, so the core's routing must give x1 and x2,
with their unselected strings, equal wiring. The lead's own line in that
budget is then its difference between the stages, 0.1 deg, while its
common part is carried by conveyor_pole through the net.

7.4 Headroom at the skewed corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Two crossings join runs/crossings.toml: fs_hot_low_rc (fs, 1.89 V, 85 C,
low R and C) and sf_cold_high_rc (sf, 1.71 V, -40 C, high R and C). The
conveyor benches read the following there on the extracted core
(``signoff sim runs/crossings.toml ccii_port ccii_loop ccii_ring``, after the
change of section 7.5).

.. list-table:: Conveyor rows at the skewed corners, extracted core
   :header-rows: 1
   :widths: 28 18 27 27

   * - Row
     - Limit
     - fs_hot_low_rc
     - sf_cold_high_rc
   * - conveyor_pole
     - 115 MHz
     - 238.2 MHz
     - 93.0 MHz, missed
   * - conveyor_zout
     - 5 MOhm
     - 6.57 MOhm
     - 23.5 MOhm
   * - rx_switch_1m
     - 300 Ohm
     - 905 Ohm, missed
     - 118 Ohm
   * - rx_switch_4m
     - 300 Ohm
     - 280 Ohm
     - 71 Ohm
   * - conveyor_phase_margin
     - 45 deg
     - 54.6 deg
     - 53.7 deg
   * - conveyor_ring
     - 1 mV
     - 0 mV
     - 5e-05 mV
   * - conveyor_damping
     - 23%
     - 17.4%
     - 10.4%

Both misses are at Y = 0.4 V or 0.8 V and not at 0.6 V. Vds less Vdsat of
every conveyor device at Y = 0.4 V and 0.8 V, read on the schematic core by
a diagnostic deck run with ``--schematic`` (not kept), shows which devices
leave saturation. The conveyor currents follow the bias, which runs near
1.6 times its typical current at fs_hot_low_rc and near 0.65 times at
sf_cold_high_rc.

.. list-table:: Devices out of saturation at the skewed corners, schematic core, 4 MHz range
   :header-rows: 1
   :widths: 30 35 35

   * - Device
     - fs_hot_low_rc
     - sf_cold_high_rc
   * - MPD, sense diode, and its Z copies MPZP and MPZI
     - -108 mV at Y = 0.8 V (80 uA), -12 mV at Y = 0.4 V
     - -47 mV at Y = 0.8 V (38 uA)
   * - MPDC, sense cascode
     - -54 mV at Y = 0.4 V (49 uA)
     - +538 mV or more
   * - MNPB2, second pfet cascode bias
     - +539 mV
     - -80 mV at every level (0.7 uA)
   * - MP1 and MP2, input pair
     - +89 mV at Y = 0.4 V, with gm/gds of 13 against 42 at Y = 0.6 V
     - +630 mV or more

The sense diode's Vds is the difference of two pfet Vsg (the cascode bias
diode MPPB against the cascode MPDC), and the whole of its Vsg must hold
both its own and the cascode's saturation voltage. At fs_hot_low_rc the hot
lvt diode's Vsg (0.32 V at Y = 0.4 V) is less than the two together, so one
of the pair is always in triode, and the Z copies follow it, which gives the
Z gains of 1.017 and 1.024 there. At sf_cold_high_rc the cold diode has room
but the split gives it too little, which slows the mirror and the follower
at Y = 0.8 V (mirror -2.10 deg against -1.77 deg at 0.6 V) and sets the
93.0 MHz pole. The Rx of 905 Ohm at fs_hot_low_rc is a follower gain error
of 2.3% at Y = 0.4 V, where the input pair's Vsd (Y plus its Vsg less the
nfet load's Vgs) leaves it with a third of its output resistance. MNPB2
feeds the second cascodes' gate, which sits 76 mV above ground at
sf_cold_high_rc. No figure of ccii_port points at it, so it was left as it
is. Four resizes were tried on the schematic core (``signoff sim
runs/crossings.toml ccii_port --schematic``, section 7.6). None holds both
skewed corners without losing a row elsewhere, so both misses are left open
with their figures.

7.5 Damping of the conveyor's loops
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

ccii_loop breaks the follower loop alone, and ccii_ring's swing 0.9 us to
1.4 us after its step is left only by a sustained oscillation. ccii_ring now
also reads each X within 100 ns of the 20 mV step on Y, at Y = 0.4 V, 0.6 V
and 0.8 V in both ranges. It prints the overshoot and the ratio of the first
dip to it (successive peaks half a period apart, both against the settled
step), and prints no figure when the step does not reach X within 10% or
when the peak or the dip falls at the end of the window. The project row
conveyor_damping holds that ratio to 23%, which is what a second-order loop
with 45 deg of margin (damping ratio 0.42) keeps from one half period to the
next.

On the drawn core with the nulling resistor at L = 5 um the ratio read
26.9% at fast_hot, 17.7% at tt and 9.6% at slow_cold, all in the 1 MHz range
at Y = 0.4 V, while the schematic core read 4.9% at fast_hot. The half period
was 3.6 ns to 4 ns, a mode near 130 MHz, beyond the loop's crossover of
64 MHz to 70 MHz. The loop gain on the extracted core still reads 0.53 at
132 MHz with -157 deg of phase (fast_hot, 1 MHz range, Y = 0.4 V), so the
mode is the follower loop's own, left poorly damped by a slow roll-off past
crossover that a margin read at crossover (56 deg) does not show. The
nulling resistor moves that mode strongly, and L = 4.5 um was taken
(section 7.6). The following table gives the figures
with each resistor on the extracted core (ccii_ring and ccii_loop).

.. list-table:: Step damping and follower margin, extracted core
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - Corner
     - Peak ratio, L = 5 um
     - Peak ratio, L = 4.5 um
     - Overshoot, L = 4.5 um
     - Margin, L = 4.5 um
   * - tt
     - 17.7%
     - 7.0%
     - 11.1%
     - 57.2 deg
   * - slow_cold
     - 9.6%
     - 6.6%
     - 9.0%
     - 57.1 deg
   * - fast_hot
     - 26.9%
     - 16.3%
     - 14.9%
     - 54.2 deg
   * - ss_cold_low_rc
     - 25.1%
     - 22.0%
     - 24.8%
     - 45.1 deg
   * - ff_high_rc
     - 4.7%
     - 3.8%
     - 6.8%
     - 60.3 deg
   * - ff_lowsupply
     - 24.1%
     - 15.1%
     - 15.5%
     - 53.2 deg
   * - ss_hot
     - 29.3%
     - 7.1%
     - 9.2%
     - 58.5 deg
   * - fs_hot_low_rc
     - 28.3%
     - 17.4%
     - 13.2%
     - 54.6 deg
   * - sf_cold_high_rc
     - 8.5%
     - 10.4%
     - 12.1%
     - 53.7 deg

Every case holds 23% and 45 deg with L = 4.5 um. The closest is
ss_cold_low_rc at Y = 0.8 V in the 1 MHz range (22.0% and 45.1 deg), where
the follower's Vds is smallest. ring_mv reads 5e-05 mV or less everywhere.
The resistor does not move the oscillator: osc_4m and osc_1m at tt after it
(extracted) read 4.012 MHz and 0.981 MHz, a phase error of 0.36 deg and
-0.26 deg and THD of I of 0.24% and 0.49%, against 4.011 MHz, 0.981 MHz
and 0.36 deg at tt in the results table of the Melquad overview.

7.6 Failures and attempts
~~~~~~~~~~~~~~~~~~~~~~~~~

Each failure met in this work is kept below with its cause and its fix, or
with the attempts where it is not fixed. "Extracted" is ``signoff sim`` on
the extracted core and "schematic" the same run with ``--schematic``.

.. list-table:: Failures met on the conveyor's phase parts, headroom and damping
   :header-rows: 1
   :widths: 25 40 35

   * - Failure
     - Cause
     - Fix or attempts
   * - conveyor_pole was met by a cancellation whose parts were not
       printed, and the schematic read 78.4 MHz against 215.6 MHz
       extracted at slow_cold.
     - The capacitance at X (wiring, the unselected string and its
       wiring) leads by 3.3 deg to 6.6 deg and cancels most of the
       follower's and the mirror's lag. The drawn wiring adds about
       164 fF of it, which is the whole difference between the two cores.
     - ccii_port prints the three signed parts of every case and the
       figures s1_* and s2_* at Y = Z = 0.6 V (sections 7.1 to 7.3). The
       lead stays, equal on both stages to within 0.1 deg.
   * - The ratio of successive peaks of X after a step read 26.9% at
       fast_hot in the 1 MHz range (extracted), and 25.1% to 29.3% at four
       crossings, against the 23% of a 45 deg loop. The schematic read
       4.9% at fast_hot, and ccii_loop 55.7 deg.
     - The follower loop's gain falls slowly past its crossover on the
       extracted core, where the phase reaches -157 deg at 132 MHz with
       the loop gain still 0.53 (fast_hot, 1 MHz range, Y = 0.4 V), so a
       pole pair near 130 MHz is poorly damped although the margin at
       crossover is 56 deg. The pole of the nulling resistor with the
       capacitance at h sits in that range.
     - Nulling resistor from L = 5 um to 4.5 um (res_high_po_0p35). Tried
       first on the extracted netlist, fast_hot, 1 MHz range, Y = 0.4 V:
       L = 7 gave 57.7 deg but a ratio of 86%, L = 3.5 gave 9.9% but
       50.5 deg, L = 4 gave 10.4% and 52.7 deg. L = 4 was taken first, and
       then read 43.4 deg and 23.4% at ss_cold_low_rc, Y = 0.8 V (46.5 deg
       and 25.1% at L = 5). L = 4.5 gave 16.1% at fast_hot and 45.1 deg and
       21.8% at ss_cold_low_rc on the same netlists, and was taken. The
       results are in section 7.5. Bypassing the cascode bias lines pcas and
       pcas2, and removing the extracted coupling of gn to them, changed
       nothing.
   * - rx_switch_1m reads 905 Ohm at fs_hot_low_rc, Y = 0.4 V (extracted).
     - Follower gain error of 2.3% from the input pair near the edge of
       saturation (section 7.4).
     - First attempt: input pair L = 1.5 um, W = 45 um. Rx 560 Ohm
       (schematic, 882 Ohm before), slow_cold pole 88.7 MHz against
       78.4 MHz (schematic), but the margin fell from 59.6 deg to 49.5 deg
       at fast_hot (schematic), which would leave the extracted 52.3 deg
       under 45 deg. Second attempt: L = 2 um, W = 60 um, Rx 494 Ohm
       (schematic), still over 300 Ohm. Both rejected. Open, listed as a
       crossing miss.
   * - conveyor_pole reads 93.0 MHz at sf_cold_high_rc, Y = 0.8 V, Z+
       (extracted), a net lag of 2.46 deg.
     - Slowest follower of all corners with the bias current low, and the
       sense diode MPD in triode at Y = 0.8 V (-47 mV).
     - First attempt: sense cascodes MPDC, MPZPC and MPZIC from W = 60 um
       to 120 um. MPD at sf_cold_high_rc -5 mV and the pole 64.7 MHz
       against 54.9 MHz (schematic), but at fs_hot_low_rc the pole fell
       from 92.9 MHz to 69.9 MHz and MPDC went to -65 mV (schematic).
       Second attempt: the same with the cascode bias diode MPPB at
       W = 2 um, which lowers pcas. sf_cold_high_rc 66.3 MHz, but
       fs_hot_low_rc 61.7 MHz, a Z+ gain of 0.981 and MPDC -70 mV to
       -129 mV (schematic). Both rejected. A third, the unselected string
       taken off X (next row), lowers every pole. Open, listed as a
       crossing miss.
   * - conveyor_pole reads 92.1 MHz at ff_high_rc, Y = 0.4 V, Z+
       (extracted), which section 5 left without a cause.
     - A net lag of 2.49 deg, not a lead: follower -5.78 deg, mirror
       -3.04 deg, lead +6.33 deg. High R lowers the bias current, which
       slows the follower and the mirror more than it raises the lead.
     - Taking the unselected string off X, with each string's switch at its
       X end, was tried on the schematic: the lead fell from 3.27 deg to
       2.17 deg, the pole from 78.4 MHz to 59.8 MHz at slow_cold and to
       43.3 MHz at ff_high_rc, and rx_switch_4m rose to 505 Ohm at
       slow_cold, since the switch then swings with X. Rejected. The net
       spread over the seven corners (2.96 deg) fits the 3.98 deg window of
       the row only if centred, for example by about 60 fF more at X on
       both stages (about +1 deg), which would also lower the loss that the
       4 MHz loop settles at by about 1.6 uS per node. That was not run on
       the oscillator. Open, as before.

7.7 Shares of the amplitude imbalance
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The I/Q amplitude ratio goes as the square root of alpha1 g1 C2 / (alpha2
g2 C1), with alpha1 the Z+ gain of stage 1, alpha2 the Z- gain of stage 2
and g = 1 / (R + Rx). ccii_port was run on the extracted core at tt with 20
fixed-seed mismatch samples (``signoff sim`` with ``--samples 20`` through a
diagnostic row on its Z gain, not kept), and each sample's Z gains and Rx of
both stages at Y = Z = 0.6 V in the 4 MHz range were read from its log. The
following table gives each share of the imbalance, which is half the spread
of the ratio.

.. list-table:: Shares of the 4 MHz imbalance, 20 samples at tt, extracted core
   :header-rows: 1
   :widths: 40 30 30

   * - Block
     - Sigma of the ratio
     - Share of the imbalance, 3 sigma
   * - Z copies, alpha1 against alpha2
     - 2.03%
     - 3.04%
   * - Banks and Rx, g1 against g2
     - 0.22%
     - 0.33%
   * - MIM quarters and buffers (the rest of the 3.21% of mismatch_imbalance_4m)
     - not read
     - about 1.0%

The Z copies set the imbalance. Between the stages the Z+ gains differ with
a sigma of 0.72% and the Z- gains with 2.33%, so the Z- path, whose
inverting nfet mirror (MNZID into MNZN, W = 16 um and 24 um at L = 0.5 um)
is the smallest mirror of the stage, takes most of it. For 2% at 3 sigma
the Z copies must come to about 1.7% at 3 sigma, which asks for about four
times the area in the Z- mirror and its half copy MNSS, at the cost of
capacitance on bic. The Z- path has room for it (its pole reads 442 MHz
against 215 MHz for Z+ at slow_cold), but the resize, its layout and its
mismatch run were not done in this work, so mismatch_imbalance_4m stays at
3.21% at 3 sigma.
