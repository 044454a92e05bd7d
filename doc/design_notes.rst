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
       Y + abs(Vth_p) - Vgs_n.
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

The circuit departs from the plan in four places, and from the
specification's circuit in none. The specification names lvt devices
for the follower's input pair and says nothing of the mirrors, and the
regulated cascodes still give the cascoded Z outputs that it names, so
neither is an open item.

.. list-table:: Deviations from the plan
   :header-rows: 1
   :widths: 30 70

   * - Deviation
     - Reason and effect
   * - lvt sense mirrors
     - Plain pfets have no headroom at the slow corner. The imbalance
       budget assumed no lvt devices in mirrors; mismatch_imbalance_4m is
       met at -3.99% at 3 sigma of the 20 samples of CI and -3.70% over
       200 (extracted), short of the 2% aimed at (section 12).
   * - Boosted nfet cascodes and a second pfet cascode on each Z output
     - The specification's conveyor has cascoded Z mirrors. Single
       cascodes read 0.50 MOhm at fast_hot, and the nfet side has no
       headroom for a second device at Z = 0.4 V, so its cascodes are
       regulated. The boosters draw 96 uA in all.
   * - A second squarer, on out_q
     - The squarer's load on out_i alone moved the imbalance by 0.04%
       (section 13.1). The two squarers draw 45 uA, where the plan gave
       30 uA to the squarer and the logic together. Power at tt stays
       near 2.6 mW against 4 mW.
   * - The sequencer's reset input is en, active high
     - The plan's block table names it en_n. The RTL is reset while en is
       low, as the pin table asks, so the name follows the pin.

The X stage is now push-pull, as the specification asks; the class-A
follower of the first circuit is gone.

4 Measurement
-------------

The phase error is reported as the measured angle between I and Q less
90 deg. The sign tells a lead from a lag, but a reversed rotation, in which
Q leads I instead of lagging it, would read as the same magnitude.

5 Crossing corners
------------------

``make crossings`` ran every bench of the whole circuit at the six crossing
corners of runs/crossings.toml, on the extracted core, on 2026-12-26 at the
design revision that carries this section; ff_lowsupply: ff, 1.71 V, 85 C,
low R and C; ss_cold_low_rc: ss, 1.71 V, -40 C, low R and C; ff_high_rc:
ff, 1.89 V, 85 C, high R and C; ss_hot: ss, 1.71 V, 85 C, high R and C;
fs_hot_low_rc: fs, 1.89 V, 85 C, low R and C; sf_cold_high_rc: sf,
1.71 V, -40 C, high R and C. The typical-corner rows (frequency_*_typical,
power) do not apply there. The figures follow.

.. list-table:: Crossing corners, extracted core
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Figure
     - ff_lowsupply
     - ss_cold_low_rc
     - ff_high_rc
     - ss_hot
     - fs_hot_low_rc
     - sf_cold_high_rc
   * - osc_1m frequency, amplitude I
     - 1.238 MHz, 143.5 mV
     - 1.321 MHz, 149.1 mV
     - 0.749 MHz, 143.2 mV
     - 0.751 MHz, 145.6 mV
     - 1.218 MHz, 135.2 mV
     - 0.796 MHz, 147.9 mV
   * - osc_1m phase error, THD of I
     - 0.05 deg, 0.36%
     - 0.09 deg, 0.36%
     - 0.02 deg, 0.45%
     - 0.07 deg, 0.28%
     - -0.06 deg, 0.60%
     - 0.05 deg, 0.56%
   * - osc_4m frequency, amplitude I
     - 5.022 MHz, 142.7 mV
     - 5.376 MHz, 148.1 mV
     - 3.044 MHz, 142.6 mV
     - 3.050 MHz, 144.4 mV
     - 4.944 MHz, 132.6 mV
     - 3.241 MHz, 147.3 mV
   * - osc_4m phase error, THD of I
     - -0.08 deg, 0.15%
     - -0.05 deg, 0.26%
     - -0.08 deg, 0.11%
     - -0.05 deg, 0.16%
     - -0.11 deg, 0.14%
     - -0.04 deg, 0.39%
   * - Settling, osc_1m and osc_4m
     - 4.2 us, 7.2 us
     - 8.5 us, 8.6 us
     - 8.9 us, 10.5 us
     - 7.4 us, 8.3 us
     - 8.6 us, 7.2 us
     - 9.6 us, 10.0 us
   * - range_switch ratio
     - 4.051
     - 4.062
     - 4.060
     - 4.056
     - 4.053
     - 4.071
   * - conveyor pole, Zout
     - 209.5 MHz, 8.1 MOhm
     - 388.9 MHz, 14.1 MOhm
     - 92.7 MHz, 20.1 MOhm
     - 342.0 MHz, 16.4 MOhm
     - 242.5 MHz, 6.6 MOhm
     - 94.3 MHz, 23.5 MOhm
   * - Rx and switch, 1 MHz and 4 MHz
     - 239 Ohm, 115 Ohm
     - 182 Ohm, 97 Ohm
     - 178 Ohm, 93 Ohm
     - 95 Ohm, 106 Ohm
     - 905 Ohm, 280 Ohm
     - 118 Ohm, 71 Ohm
   * - follower loop margin, step peak ratio
     - 50.8 deg, 19.5%
     - 42.7 deg, 23.8%
     - 58.7 deg, 4.3%
     - 56.8 deg, 7.9%
     - 52.2 deg, 21.7%
     - 52.1 deg, 10.8%
   * - rail loop margin
     - 63.9 deg
     - 54.6 deg
     - 63.8 deg
     - 54.5 deg
     - 87.3 deg
     - 58.2 deg
   * - servo output resistance, bias start
     - 35.0 MOhm, 0.12 us
     - 46.9 MOhm, 0.12 us
     - 31.0 MOhm, 0.08 us
     - 47.7 MOhm, 0.14 us
     - 51.6 MOhm, 0.15 us
     - 25.1 MOhm, 0.09 us
   * - ready delay
     - 3.4 us
     - 3.7 us
     - 6.6 us
     - 5.9 us
     - 3.6 us
     - 6.5 us

Every bench gives its figures at every crossing, and both ranges start and
settle within 10.5 us at each of them. Five cases miss a row, each listed in
signoff/pending: the conveyor pole at ff_high_rc (92.7 MHz) and at
sf_cold_high_rc (94.3 MHz), both net lags (section 7.1); rx_switch_1m at
fs_hot_low_rc (905 Ohm, section 7.4); and at ss_cold_low_rc the follower
loop's margin (42.7 deg against 45) and the step's peak ratio (23.8%
against 23%, section 7.6). A run of the revision before, with the 3 us
ready delay, latched the 4 MHz range at sf_cold_high_rc near 1.77 MHz
(osc_4m and range_switch) and settled the 4 MHz range at ss_cold_low_rc in
37.0 us; the cause and the fix are in section 11.

6 Two hundred mismatch samples
------------------------------

``make mismatch200`` ran osc_4m and osc_1m at tt with 200 fixed-seed
mismatch samples each, on the extracted core, on 2026-12-26, and printed
the spread below (melquad/mismatch.py; sigma is the sample standard
deviation). Every sample started, settled and gave figures. The run was
made on the revision before the ready delay of section 11, which changes
only the moment the core is released. At tt without mismatch that change
moves the settled phase error by 0.002 deg and the imbalance by 0.03% or
less, and delays the settling by 1.2 us to 2.9 us (``signoff sim`` of osc_1m and
osc_4m at tt, extracted, before and after).

.. list-table:: 200 mismatch samples at tt, extracted core
   :header-rows: 1
   :widths: 28 36 36

   * - Figure
     - 4 MHz range
     - 1 MHz range
   * - Phase error, mean and sigma
     - -0.03 deg, 0.11 deg (-0.36 deg to 0.31 deg at mean and 3 sigma)
     - 0.15 deg, 0.39 deg (-1.02 deg to 1.32 deg)
   * - Imbalance, mean and sigma
     - -0.51%, 1.06% (-3.70% to 2.68% at mean and 3 sigma)
     - -0.53%, 1.08% (-3.77% to 2.72%)
   * - Amplitude of I and Q
     - 123.0 mV to 173.0 mV
     - 123.8 mV to 173.8 mV
   * - THD of I and Q
     - 0.02% to 0.55%
     - 0.09% to 0.47%
   * - Node offsets
     - -27.7 mV to 13.2 mV
     - -16.1 mV to 8.4 mV
   * - Settling
     - 5.3 us to 7.4 us
     - 3.1 us to 16.2 us

Every row judged on mismatch holds over the 200 samples: mismatch_phase_4m
-0.36 deg and mismatch_imbalance_4m -3.70% at 3 sigma (the 20 samples of CI
read -0.44 deg and -3.98%), mismatch_thd_i_1m and mismatch_thd_q_1m 0.47%
and 0.43% at most, and every amplitude lies inside 120 mV to 200 mV. No
sample reads a THD over 1% in either range, against 13 samples in the 1 MHz
range before the amplitude loop's second pole (section 10). The imbalance
keeps a margin of only 0.3% at 3 sigma over the 200 samples and 0.02% in
the 20 of CI, its mean of -0.51% being the whole circuit's imbalance at tt
(sections 9.4 and 12).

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
       (schematic), still over 300 Ohm. Both rejected. An operating point
       at that corner (schematic, Y = 0.4 V, 1 MHz range) then showed that
       the loop gain of about 600 accounts for only about 70 Ohm. gn rests
       28 mV to 38 mV above dn at every corner, since MNG carries 1.27
       times the half-tail current (MPG at L = 1 um against MPT at L = 2 um)
       and is shorter than the mirror. MP1 then has 38 mV less Vsd than MP2
       and a gds of 15.6 uS against 11.1 uS, which turns the common-mode
       swing of Y into a gain error of 2.2%. Third attempt: MNG at
       W = 120 um, which puts gn at 0.463 V against dn at 0.461 V
       (schematic). Rx read 139 Ohm at fs_hot_low_rc and 66 Ohm at
       fast_hot (extracted), but ccii_loop read 44.9 deg and ccii_ring
       23.9% at fast_hot (51.8 deg and 20.9% before), and 36.8 deg and
       33.8% at ss_cold_low_rc. Rejected. Open, listed as a crossing miss.
   * - ccii_loop reads 42.7 deg and ccii_ring 23.8% at ss_cold_low_rc,
       Y = 0.8 V, 1 MHz range (extracted), against 45 deg and 23%.
     - The loop phase reaches -180 deg near 145 MHz with a loop gain of
       0.47, so the gain margin is about 6.5 dB and the step's peak ratio
       follows it (half period of the ring 3.4 ns). The pole of the mirror
       at dn is part of what damps it, so anything that speeds the loop
       near 150 MHz makes the damping worse.
     - The nulling resistor at L = 4 um and 5 um (row above). Third
       attempt: the Miller capacitor XCC from 13 um to 13.5 um square,
       46.3 deg and 17.2% there, but the conveyor pole fell from 265 MHz to
       198 MHz at tt, from 222 MHz to 167 MHz at slow_cold, and to 79.3 MHz
       and 80.9 MHz at ff_high_rc and sf_cold_high_rc, where it already
       misses. Rejected. Scaled in place on the extracted netlist: MNF at
       1.5 and 2 times (41.4 deg, 39.7 deg), MNG at 1.5 times (40.2 deg),
       the second stage current at 1.5 times (50.1 deg but 28.3%), XCC at
       14 um (49.4 deg and 11.2%, but a pole of 69.6 MHz at ff_high_rc), the
       load mirror at L = 0.5 um (49.9 deg but 65.5%). Open, listed as a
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
against 215 MHz for Z+ at slow_cold). The resizes were drawn and run later
and none holds every row (section 12).

8 Node coupling in the drawn core
---------------------------------

Each node's four MIM quarters are joined outside the array. A metal5 strap
leaves each quarter over its own top plate towards the nearer long edge of
the array, where a strip above and a strip below carry two metal5 node
lines. In each strip the node whose quarters sit at the corners takes the
inner line, and the other node dives under it on metal3, in a slot of the
vss plane under a metal4 vss lid, to the outer line. A metal5 vss line runs
between the two node lines and another outside them. Node I joins its two
lines by a metal5 line down the left side of the array and node Q by one
down the right side, so the wiring of one node is that of the other turned
by 180 deg. A metal4 vss ring around the plates and a metal4 vss strip
between the two rows keep the top plates of one node from facing those of
the other. The ports node_i and node_q are on the side lines, so neither
node enters the band.

In the band the two stages' tracks of a net share a level wherever their
spans do not overlap, which draws the band as a mirror image. The X tracks
cross the axis, because the 4 MHz segments of both banks lie left of it.
Each X track is therefore drawn over its own span and the mirror of the
other's, on a level of its own with vss shield tracks one level above and
below, and the wires to the lower X track are carried on to the level under
the upper one.

The wiring capacitances below are the sums of the ``Cw`` lines of
``signoff extract signoff/melquad_core.toml melquad_core``, run on the
revision before this section and on the revision that carries it
(extracted).

.. list-table:: Extracted wiring capacitance of the core, in fF
   :header-rows: 1
   :widths: 52 24 24

   * - Capacitance
     - Before
     - After
   * - node_i to node_q
     - 33.90
     - 0.91
   * - node_i, all wiring (to vss)
     - 214.13 (177.79)
     - 217.88 (216.96)
   * - node_q, all wiring (to vss)
     - 212.85 (176.77)
     - 217.87 (216.96)
   * - x1, all wiring (to vss)
     - 59.55 (10.72)
     - 66.43 (43.49)
   * - x2, all wiring (to vss)
     - 70.60 (14.04)
     - 67.26 (43.20)
   * - x1 to its own gn, x2 to its own gn
     - 12.81, 3.32
     - 0.22, 0.22
   * - x2 to vcm
     - 15.24
     - 0.12
   * - x1 to x2
     - 3.60
     - 0.81
   * - x1 to every stage 2 net
     - 3.68
     - 1.36
   * - x2 to every stage 1 net
     - 7.97 (xbank1_slo 3.22)
     - 3.15 (xbank1_rh 1.02, xbank1_rh_n 0.93)

The node capacitance moved by less than 5 fF, so the MIM quarters keep
their 20.4 um side. The oscillator and conveyor figures of the two
revisions are given below. The figures before are the previous revision's,
as section 3 (Results) of the Melquad overview gives them, and those after are
``signoff sim signoff/melquad.toml`` runs of one bench at one corner with
``--samples 0``, and ``signoff run signoff/melquad_core.toml`` (all
extracted).

.. list-table:: Oscillator and conveyor figures before and after the shielded core
   :header-rows: 1
   :widths: 52 24 24

   * - Figure
     - Before
     - After
   * - osc_4m frequency at tt
     - 4.011 MHz
     - 4.006 MHz
   * - osc_1m frequency at tt
     - 0.981 MHz
     - 0.980 MHz
   * - osc_4m phase error at tt, fast_hot
     - 0.36 deg, 0.53 deg
     - 0.73 deg, 0.94 deg
   * - osc_1m phase error at tt, fast_hot
     - not recorded, -0.28 deg
     - 0.15 deg, 0.16 deg
   * - ccii_port pole at slow_cold (core alone and whole circuit)
     - 215.6 MHz
     - 222.1 MHz
   * - Core size
     - 891.9 um by 96.0 um, 85619 um2
     - 897.5 um by 134.2 um, 120439 um2

The phase errors moved towards the schematic's (1.01 deg at tt and 1.25 deg
at fast_hot at 4 MHz, 0.13 deg at fast_hot at 1 MHz), since the node
coupling no longer offsets them. At slow_cold the phase error reads
0.49 deg (4 MHz) and 0.11 deg (1 MHz), at 3.253 MHz and 0.797 MHz. The strips
and the shield tracks make the core 38 um taller. DRC is clean in both decks
and LVS matches.

.. list-table:: Failures met while shielding the nodes, with cause and fix
   :header-rows: 1
   :widths: 25 40 35

   * - Failure
     - Cause
     - Fix
   * - Node I coupled to node Q by 33.9 fF, and the 4 MHz phase error read
       0.53 deg at fast_hot against 1.25 deg on the schematic core.
     - Each node's metal5 strap ran across the other node's quarters to
       reach its own side of the array.
     - The strips and side lines described above. The first cut left
       2.67 fF (next row).
   * - With the strips, 2.67 fF still coupled the nodes, against 2 fF.
     - A metal4 vss ring around the plates alone gave 2.56 fF and a strip
       pitch of 6.4 um in place of 3.2 um gave 2.03 fF, while a row pitch
       of 32 um in place of 24 um gave 0.91 fF. The top plates of the two
       quarters in each column faced each other across the 4 um gap between
       the rows, because the kit's capacitor cell draws its vss metal4 strip
       on its right side only.
     - A metal4 vss strip between the rows, tied to the plane at every
       column, with the 24 um row pitch kept: 0.91 fF.
   * - x1 carried 59.6 fF of wiring (12.8 fF to gn) and x2 70.6 fF (15.2 fF
       to vcm).
     - x1's track ended at its first 1 MHz segment, left of the axis, while
       x2's crossed the axis to its 4 MHz segments, and the band was packed
       stage 1 first, so each X track lay beside different nets.
     - Mirrored spans and vss shield tracks. With the shields on the levels
       next to the X tracks, x1 and x2 read 85.0 fF and 86.4 fF, most of it
       to the shields 0.6 um away, so the shields moved one level out.
   * - With the shields one level out, x1 read 64.8 fF and x2 67.3 fF,
       2.5 fF apart against 2 fF.
     - The wires to the upper X track are four levels longer than those to
       the lower one and run beside the conveyor's other wires for that
       length. Swapping the two levels moved the difference to the other
       net (66.9 fF and 64.8 fF).
     - The wires to the lower X track run on to the level under the upper
       track: 66.4 fF and 67.3 fF.
   * - Magic's DRC of the drawn cell reported met3.3d at the dives.
     - The vss plane is wide metal3, which needs 0.4 um to an unrelated
       wire, and the slot left 0.3 um.
     - The slot leaves 0.45 um on each side and 0.5 um at the ends.

9 Model
-------

The Python model (package model) predicts the frequency, phase error and
imbalance of the 4 MHz range and estimates its phase noise from block
simulations of the extracted core and of the blocks on its nodes. The command
bench ``model`` makes those simulations at its corner, runs osc_4m's deck on
the same netlist without the sequencer (section 14.2), measures it with the measurement package, and prints the
model beside the transistors. model_frequency holds the model's frequency
within 3% of the transistors at each corner.

9.1 Equations
~~~~~~~~~~~~~

Stage 1 drives node I from node Q through its Z+ output, and stage 2 drives
node Q from node I through its Z- output. Each stage passes
A = alpha g m exp(-j phi), with g = 1 / (R + Rx + Rr) (Rr is the rail's
share, under 0.5 Ohm) and the Z gain alpha taken at 1 kHz, m the stage's gain
at the tone over its gain at 1 kHz, and phi its excess phase. Each node has its own conductance G and capacitance C, and the
two nodes are joined by the wiring capacitance C_iq. The model uses the
following relations, with a the magnitude of A, theta = G / (omega C) and
c = omega C_iq / a.

.. list-table:: Model equations
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Relation
   * - Frequency
     - omega0^2 = a1 a2 / (C1 C2), each term read at omega0
   * - Loop phase
     - theta1 + theta2 = phi1 + phi2 + c2 - c1, met by the common loss
       that the amplitude loop adds to both nodes
   * - Node phase error
     - (phi1 - phi2) / 2 + (theta2 - theta1) / 2 - (c1 + c2) / 2
   * - Node amplitude ratio
     - amplitude of node I over that of node Q = sqrt(a1 C2 / (a2 C1))
   * - Outputs
     - out_I = b_I V_I + x_Q V_Q and out_Q = x_I V_I + b_Q V_Q
   * - Phase noise at 100 kHz
     - sum over the stages of S / (4 C^2 V^2 domega^2)

The node equations are (G1 + j omega C1) V_I = (A1 + j omega C_iq) V_Q and
(G2 + j omega C2) V_Q = (-A2 + j omega C_iq) V_I, where C1 and C2 are read
with the other node grounded and so hold C_iq. The first turns Q against I by
90 deg + phi1 - theta1 - c1 and the second by 90 deg + theta2 - phi2 - c2.
Both must hold, which gives the loop phase, and their mean gives the node
phase error. The phase error is the angle by which Q leads I less 90 deg,
the sign of osc_4m's phase_error_deg. Q leads I in the transistor runs
below, and the bench fails if it does not. The coupling is a loss of
+omega C_iq on one node and -omega C_iq on the other, so it turns Q by
about -C_iq / C. The common loss drops out of the phase error when the node
capacitances are equal, and only the difference of the node conductances
remains.

The benches read I and Q at the buffer outputs. Both buffers take their bias
from the iref line, so each output also carries a small part of the other
node (x above, with b each buffer's own gain, both complex). The reported
phase error and imbalance are those of out_Q against out_I, and the
imbalance is 100 times the difference of the I and Q amplitudes over their
mean, as osc_4m prints it.

The phase noise is a white-noise estimate. A charge q injected on a node
turns the phase by q / (C V) times the sine or cosine of the phase, with V
the node's amplitude, an impulse sensitivity of rms 1/sqrt(2). Each stage's
Z noise S (A^2/Hz near the tone) therefore gives S / (4 C^2 V^2 domega^2).
Flicker noise, the other blocks' noise and any correlation through the
shared bias are left out, so the figure is an estimate and not a bound.

9.2 Parameters
~~~~~~~~~~~~~~

The bench writes every parameter to parameters.json in its run folder, and
the model reads that file back, failing on a missing, incomplete or garbled
file or on a value that is not finite. Every response is taken from 0.5 MHz
to 6 MHz in 0.5 MHz steps, and the model reads it at its own frequency. The
parameters come from the following runs.

.. list-table:: Model parameters and the runs that give them
   :header-rows: 1
   :widths: 30 70

   * - Parameter
     - Run (ngspice, extracted core, the bench's corner)
   * - g, alpha, Rx
     - Core with the bias and rail cells, 4 MHz range, Y and the loop's Z
       outputs at 0.6 V, the spare Z outputs on the rail, both stages from
       one operating point (model/decks/core.sp). At 1 kHz, Rx is Y less
       the rail over the bank current, less the drawn string of the port
       bench, the rail's share is the rail's own movement over the bank
       current, and alpha is the Z current over the bank current. g is one
       over the sum of the three resistances.
   * - Excess phase and m
     - The same run, Z current over Y from Z+ of stage 1 and Z- of stage 2.
       The follower's lag is the phase of X against Y. The mirror's lag
       comes from a second run that injects a current at X with Y held, so
       that X barely moves. The lead of the X capacitance is the net less
       those two.
   * - Z noise
     - .noise of each loop output's Z current, Y held, Sparse solver.
   * - G and C of each node
     - Core wired as in the oscillator with the bias and rail cells, both
       loss cells, both offset servos and both buffers with their loads,
       the loss cells' ctrl held at the transistor run's settled level,
       each node held at 0.6 V by a source and driven in turn
       (model/decks/nodes.sp).
   * - b and x
     - The same run, each output over the driven node.
   * - C_iq
     - Sum of the extracted Cw lines between node_i and node_q.
   * - Node amplitude
     - The transistor run's output amplitudes over the buffer gains.

The amplitude loop, not the model, sets ctrl and the amplitude, so both are
taken from the transistor run. The amplitude enters only the phase-noise
estimate. ctrl sets the part of G that is equal on both nodes and, through
the loss pairs' gates, a small part of C.

9.3 Model against the transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/melquad.toml model --corner NAME --out
build/signoff/model_NAME`` was run at tt, slow_cold and fast_hot on
2026-12-25 on the core before its nodes were shielded (section 8) and
before the buffers' bias was filtered (section 11), so the coupling and
buffer terms below are of that revision; the clean-clone CI run of the
present revision reads freq_error_pct -0.21%, -0.15% and -0.26%, a model
phase error of -0.27 deg against -0.04 deg and a model imbalance of -0.89%
against -0.59% at tt, and 0.91 fF of coupling. The model
column is the model fed by that run's block simulations, and the extracted
column is osc_4m's deck in the same run, both on the extracted core.

.. list-table:: Model against the extracted transistors, 4 MHz range
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - Frequency, model and extracted
     - 3.985 MHz, 4.011 MHz
     - 3.243 MHz, 3.257 MHz
     - 5.021 MHz, 5.066 MHz
   * - freq_error_pct (model_frequency, within 3%)
     - -0.65%
     - -0.42%
     - -0.89%
   * - Phase error, model and extracted
     - 0.13 deg, 0.36 deg
     - -0.04 deg, 0.15 deg
     - 0.41 deg, 0.53 deg
   * - Imbalance, model and extracted
     - 0.03%, 0.19%
     - 0.34%, 0.48%
     - -0.31%, -0.25%
   * - phase_noise_dbc (stretch, -100 dBc/Hz)
     - -93.7 dBc/Hz
     - -96.0 dBc/Hz
     - -91.4 dBc/Hz

The terms of the model's phase error and imbalance are listed below from the
same runs. The node phase error is the sum of the first three rows, and the
output phase error adds the fourth.

.. list-table:: Terms of the model at the three corners
   :header-rows: 1
   :widths: 28 24 24 24

   * - Term
     - tt
     - slow_cold
     - fast_hot
   * - Stages, (phi1 - phi2) / 2
     - 0.20 deg
     - 0.18 deg
     - 0.25 deg
   * - Node conductances
     - -0.12 deg
     - -0.16 deg
     - -0.05 deg
   * - Coupling, 33.9 fF
     - -0.47 deg
     - -0.42 deg
     - -0.52 deg
   * - Buffer crosstalk
     - 0.52 deg
     - 0.37 deg
     - 0.73 deg
   * - Node imbalance
     - -0.61%
     - -0.32%
     - -0.85%
   * - Excess phase of stage 1 (follower lag, mirror lag, less the X lead)
     - 0.68 deg (3.92, 1.64, -4.88)
     - 0.38 deg (3.78, 1.33, -4.74)
     - 1.06 deg (3.90, 2.18, -5.01)
   * - Excess phase of stage 2
     - 0.27 deg (3.84, 1.21, -4.78)
     - 0.02 deg (3.72, 0.95, -4.65)
     - 0.57 deg (3.81, 1.65, -4.89)
   * - Z gain, stage 1 and stage 2
     - 1.0023, 1.0074
     - 1.0009, 1.0040
     - 1.0012, 1.0091
   * - Rx, stage 1 and stage 2
     - 72.1 Ohm, 72.2 Ohm
     - 87.6 Ohm, 87.7 Ohm
     - 65.8 Ohm, 66.3 Ohm
   * - Rail's share, stage 2 (stage 1 under 0.01 Ohm)
     - 0.17 Ohm
     - 0.12 Ohm
     - 0.44 Ohm
   * - Node capacitance, I and Q
     - 4143 fF, 4102 fF
     - 4591 fF, 4565 fF
     - 3726 fF, 3676 fF

The frequency is met at every corner with at least 2.1% of margin, and the
model reads 0.4% to 0.9% low.

9.4 Where the model misses
~~~~~~~~~~~~~~~~~~~~~~~~~~

The model's phase error is 0.12 deg (fast_hot) to 0.22 deg (tt) below the
transistors', and its imbalance 0.06% (fast_hot) to 0.16% (tt) below them.
Three checks were run outside the bench with the tt run's node deck.

First, both node currents were recorded for each driven node, and the
resulting two-port was solved for the loop without the stage parameters. It
gives -0.38 deg and -0.62% at the nodes, the same as the model's -0.39 deg
and -0.61%, so the model composes its parameters correctly. It gives
4.004 MHz against the model's 3.985 MHz, because each stage's gain reads
0.46% higher in the whole node circuit than in the core run. With the
buffers left out of the node circuit, stage 1 agrees within 0.03% and stage 2
reads 0.42% low, so the buffers' swing reaches both stages through the iref
line, and a further cross term, not isolated, lowers stage 2. The model
leaves both out, and they account for about three quarters of its frequency
error at tt.

Second, the node deck was run as a transient with both nodes driven in
quadrature at 172 mV and 4.011 MHz, and its source currents were solved for
the loop by one Newton step on the small-signal two-port. The node phase
error moves from -0.38 deg to -0.08 deg and the buffers read 0.48 deg, so
the output phase error comes to 0.40 deg against the transistors' 0.36 deg.
The phase error miss therefore comes from the 172 mV swing, which the
small-signal model does not see. The same run moves the node imbalance from
-0.62% to -0.23% and reads the buffers at +1.07% against the small-signal
+0.64%, so it overshoots the transistors' imbalance (0.85% against 0.19%),
and the imbalance miss is not explained. It is small against the imbalance
spread under mismatch, 1.03% sigma at tt (section 6).

Third, the node capacitances differ by 41 fF at tt (1.0%), which puts
-0.50% into the node imbalance. The bank nodes alone, the Y inputs alone and
the Z outputs alone read equal on both stages (within 1 fF). The difference
appears only when the core is wired as in the oscillator, with one stage's
Y input, the other stage's Z output and the bank node on each node, and its
path is the conveyors' shared bias lines. A stage driven at Y moves pb and
nb, and the other stage's Z output, which sits on the same node, copies that
at opposite signs on Z+ and Z-. In a core-only run with an ideal rail, the
difference falls from 52 fF to 5.5 fF and the conductance difference from
0.49 uS to under 0.01 uS when pb and nb are held to their rails by 1 uF.

The buffer crosstalk is larger than the 0.2 deg that the phase error budget
gives the buffers (Melquad architecture, section 4). At tt each output
carries 0.58% of the other node through the shared iref line. The coupling
of 33.9 fF takes -0.47 deg and the buffers give back 0.52 deg, so the
extracted phase error is low partly by that cancellation.

9.5 Phase noise
~~~~~~~~~~~~~~~

The white-noise estimate is -91.4 dBc/Hz (fast_hot) to -96.0 dBc/Hz
(slow_cold) at 100 kHz from the tone, short of the stretch row's
-100 dBc/Hz by 4 dB to 9 dB. Stage 2's Z- output is the noisier,
15.6 pA/rtHz against 9.5 pA/rtHz for Z+ at tt, because of its extra mirror,
and it gives about 70% of the total. The same estimate from the whole noise
current into each node (every block on the node) reads within 0.7 dB
(phase_noise_nodes_dbc). Meeting the row needs up to 2.8 times the product
of capacitance and amplitude, or quieter mirrors.

The levers were weighed with the model's own relation, S / (4 C^2 V^2
domega^2), on the parameters of the model bench of CI, and none was built.
The amplitude can rise only to the specification's 200 mV, 1.38 times the
present 145 mV, which gains 2.8 dB. Twice the capacitance needs half the
resistance for the same frequency, and so twice the conveyors' current to
keep Rx a small part of R. The Z noise current then doubles, so the net gain
is 3 dB, and the conveyors' 1 mA becomes 2 mA, which puts the power at tt
near 4.4 mW, over the 4 mW limit. Both together would give 5.8 dB, which
still leaves fast_hot near -97 dBc/Hz. Degenerating the Z mirrors would lower their noise
current, but the Z outputs have no headroom left at slow_cold for a
resistor under each mirror (section 7.4). The stretch row is therefore out
of reach within the specification's amplitude and power, as far as this
estimate goes, and it stays open. It gates nothing.

9.6 Sensitivities
~~~~~~~~~~~~~~~~~

``make sensitivities`` sweeps the parameters of the tt run above through the
model in steps of -2 to +2 (percent or degrees): Rx of stage 1 alone, the
mismatch of alpha1 against alpha2, and the mismatch of the two stages'
excess phase. Its slopes are listed below.

.. list-table:: Sensitivities at tt, from the model
   :header-rows: 1
   :widths: 40 30 30

   * - Swept parameter
     - Phase error
     - Imbalance
   * - Rx of stage 1
     - 0.000 deg/%
     - -0.004 %/%
   * - Z gain mismatch
     - 0.000 deg/%
     - 0.500 %/%
   * - Excess phase mismatch
     - 0.500 deg/deg
     - 0.000 %/deg

Rx is 0.7% of the stage's resistance, so a change of Rx alone moves the
imbalance little, and it moves the phase error only through the lead of
the X capacitance, which the model takes from its run rather than from Rx.
The mismatch of the Z gains and of the excess phase each reach the outputs
at half their value, as the loop's equations say.

10 Second harmonic under mismatch
---------------------------------

In the 1 MHz range some mismatch samples read a THD near 1% (sample 3 of
``signoff sim signoff/melquad.toml osc_1m --corner tt --samples 20``,
extracted core: 0.90% on I and 1.00% on Q), while every corner read 0.65%
or less. The oscillator benches now print the second and third harmonics of
I and Q, and the distortion was second harmonic (0.86% and 0.98%, H3 0.19%
and 0.13%). The runs below are ngspice runs of that sample's own deck,
with the sign-off's start-up file, outside the benches.

.. list-table:: Where the second harmonic is made, 1 MHz range, tt
   :header-rows: 1
   :widths: 50 50

   * - Run
     - Result
   * - Node voltage against buffer output (nominal, waveforms of both)
     - H2 0.44% at node I and 0.46% at out_i, so the buffer adds little
   * - Each block alone, a 170 mV sine on its input
     - H2 current 9.5 nA out of each loss_gm cell, 4.2 nA out of Z+ for a
       sine on Y, 1.4 nA for a sine on Z+, under 0.1 nA from zservo
   * - Sample 3 with mismatch turned off in one block at a time
     - H2 of I and Q: core off 0.85% and 0.96%, loss_gm off 0.93% and
       1.02%, zservo, buffer, agc_ota, bias or cm_rail off no change,
       rectifier off 0.35% and 0.45%

The cause is the rectifiers. Each is two unbalanced pairs on separate tails,
and a tail mismatch leaves a term in the sense current that is linear in the
output, at the tone frequency, which the sum of I squared and Q squared
does not cancel. The loop filter is a series RC, flat at the tone, so the
ripple passes through RZ to the ctrl line and modulates both loss tails.
A loss that varies at the tone times a node swing at the tone is a second
harmonic. The 1 MHz range suffers most, because its node impedance is four
times that of the 4 MHz range and the filter passes the same ripple.

The fix is a 1 pF capacitor from the filter node to ground (agc_ota, XCP),
a second pole near 200 kHz (800 kHz while the gear shorts RZ1) that
attenuates the ripple five times at 1 MHz. Larger rectifier devices (four
times the area, sample 3 at 0.72% and 0.90%) and 2 pF on the sense and
target lines (0.74% and 0.80%) were tried first and helped little; 3 pF at
the filter node read 0.18% but slowed the settling to 8 us. With 1 pF the
20 samples of ``signoff sim signoff/melquad.toml osc_1m --corner tt
--samples 20`` read THD 0.12% to 0.36% (H3 under 0.04%), and the corners
read THD 0.27% (tt), 0.37% (slow_cold) and 0.39% (fast_hot) in the 1 MHz
range with settling of 12.4 us and 13.8 us at the extremes (``signoff sim``
of osc_1m, osc_4m and range_switch at the three corners, extracted core).
The project rows mismatch_thd_i_1m and mismatch_thd_q_1m hold every
sample of the 1 MHz range at 1%.

11 Buffer crosstalk and the cold start
--------------------------------------

With the node coupling removed (section 8), the 4 MHz phase error at tt rose
from 0.36 deg to 0.72 deg (``signoff sim`` of osc_4m at tt, extracted). The
model's terms (section 9.3) put 0.52 deg of it on the buffers, each of whose
outputs carried 0.58% of the other node. Both buffers took the gate of
their 200 uA source from the shared iref line, and the source's drain swings
with the output, so its gate-drain capacitance put each output's swing on
the line and into the other buffer's current.

Each buffer now filters its own gate line, 400 kOhm and 4 pF to vdd (a
100 kHz pole), with a switch across the resistor while the core is held, as
the offset servos do. The model's buffer term falls to 0.0004 deg, and
osc_4m at tt reads a phase error of -0.04 deg (model bench at tt,
extracted). The 20 samples of ``signoff sim signoff/melquad.toml osc_4m
--corner tt --samples 20`` read -0.37 deg and -3.17% at mean and 3 sigma
(mismatch_phase_4m and mismatch_imbalance_4m, met).

With the filtered lines and the ready delay of 3 us that the bias cell then
had, the start of the 4 MHz range suffered at two cold crossings (``make
crossings``, extracted): at ss, 1.71 V, -40 C with low R and C it settled
only after 37 us, and at sf, 1.71 V, -40 C with high R and C it latched at
1.77 MHz. At slow_cold it settled in 19.7 us. Two other buffers were run
against it, with the following figures.

.. list-table:: Buffer bias, 4 MHz range, extracted core
   :header-rows: 1
   :widths: 30 35 35

   * - Bias of the 200 uA source
     - Start at sf_cold_high_rc and ss_cold_low_rc
     - mismatch_imbalance_4m, 20 samples (mean, sigma)
   * - Shared iref line (before)
     - 14.6 us and 10.7 us
     - +4.10% (+0.55%, 1.18%), missed
   * - Filtered gate line (taken)
     - latched, and 37.0 us
     - -3.17% (-0.11%, 1.02%), met
   * - Own bias diode fed by a 10 uA mirror
     - 9.7 us and 10.7 us
     - -4.06% (-0.52%, 1.18%), missed

The own-diode buffer fixes the start and reads a phase error of 0.01 deg at
tt, but its 20 samples miss the imbalance row, as do the shared line's. The
imbalance row has too little margin for either (R30 of the design review,
section 12), so the filtered line is kept.

The start at sf_cold_high_rc was traced with osc_4m's deck run by ngspice
outside the bench (extracted core, with the buffer gate lines, the iref
line, the rail, ctrl, sense and target saved). The hold is released near
4.5 us. The fast gear then takes the loss too far, and the tone falls to
about 17 mV by 8 us. The slow loop lowers the loss again, the tone grows
about fourteen times from 10 us to 12 us (a net negative conductance near
12 uS per node, which the slow loop cannot follow), and at 12 us it runs
into an oscillation from rail to rail at 1.8 MHz (nodes 0.03 V to 1.58 V)
with ctrl at its full-loss end (0.39 V). The latched state is a
large-signal oscillation that the starved loss pairs cannot pull back.
Three attempts on the amplitude loop and the buffer bias were run first,
and none is kept.

.. list-table:: Attempts on the cold start before its cause was found
   :header-rows: 1
   :widths: 40 60

   * - Change
     - Figures
   * - Negative pair's tail from 2 uA to 4 uA and fixed loss from 300 kOhm
       to 200 kOhm, so that the linear loss covers the conveyors' net lag
       at sf_cold_high_rc (about 4 uS per node)
     - Still latched at 1.80 MHz at sf_cold_high_rc, 33.3 us to settle at
       ss_cold_low_rc; 6.75 us at tt (``make crossings`` benches and
       ``signoff sim`` at tt, extracted)
   * - The amplitude loop's fast gear twice as long (timer capacitor
       2.6 pF to 5.2 pF), and separately its extra tail current at a
       quarter (2.4 uA to 0.6 uA)
     - Still latched at 1.77 MHz and 1.78 MHz at sf_cold_high_rc
       (``signoff sim runs/crossings.toml osc_4m``, extracted)
   * - Shared iref line without the filter, held by 20 pF of pfet gate
       capacitance at the bias cell
     - Phase error 0.33 deg at 4 MHz and 0.19 deg at 1 MHz at tt against
       -0.04 deg and 0.09 deg with the filtered lines (``signoff sim``,
       extracted), so the crosstalk stays; not run at the crossings

The same trace with the own-diode buffer showed the cause. While the core
is held, each buffer's switch joins its 4 pF gate filter to the iref line,
so the line charges 8 pF from vdd to its level of about 0.47 V. With the
filters it settles at about 3.8 us, against 2.5 us without them, and the
rail and the amplitude loop, which take their bias from the same line,
settle later still. At 4.0 us the rail still moved by 10 mV, sense read
1.03 V and ctrl 0.84 V, where the settled loop holds about 0.88 V and
0.42 V, so the 3 us ready delay released the core with the amplitude loop
far from its preset. The fast gear then took the loss too far, as above.
The own-diode buffer does not load the line, which is why it started.

The ready delay of the bias cell is now about 5 us (XCDL from 0.8 pF to
1.35 pF; ``signoff sim`` of bias_start reads 4.9 us at tt, 6.4 us at
slow_cold and 3.6 us at fast_hot, extracted). The 4 MHz range then starts
at sf_cold_high_rc and settles in 10.0 us, and range_switch reads a ratio
of 4.071 there (``signoff sim runs/crossings.toml osc_4m range_switch
--corner sf_cold_high_rc``, extracted). At the three corners of CI the
settling reads 6.7 us, 10.6 us and 7.5 us (1 MHz, tt, slow_cold,
fast_hot) and 7.6 us, 6.6 us and 7.0 us (4 MHz), against 3.8 us to 19.7 us
before, and the phase error, imbalance and THD are unchanged (``signoff
sim`` of osc_1m, osc_4m and range_switch at the three corners). The
crossings of section 5 were run with this delay.

The delay makes room for the load on the iref line rather than removing it.
Removing it would need another way to settle each buffer's filter at
release, and the filter and its switch exist for the crosstalk. That was
not tried. The timer is not tied to the line, so its margin was read at the
slowest crossing: in the trace the line settles about 2.8 us after enable
at sf_cold_high_rc, and bias_start reads a ready delay of 6.5 us there
(section 5).

The node imbalance through the shared bias lines was tried the same way:
20 pF of gate capacitance from pb to vdd and from nb to vss at the bias
cell moved the imbalance at tt from -0.56% to -0.53% (4 MHz) and from
-0.59% to -0.64% (1 MHz), and slowed the 4 MHz settling from 6.35 us to
7.44 us (``signoff sim`` of osc_4m and osc_1m at tt, extracted). It is not
kept, and the whole-circuit imbalance at tt is not set by the bias lines
alone. Its path is still not found. Because no row misses by it (the
imbalance at tt is near -0.6% against 4%, and mismatch_imbalance_4m is met
with it included), it is kept here as a known systematic part rather than
as an open item.

12 Matching of the Z- path
--------------------------

The Z copies set the imbalance (section 7.7), most of it the Z- nfet mirror
on bic. With the sink drive's half copy k = 0.5, the gain of the Z- output
is::

   alpha_zn = (1 + k) c_zn / (1 + k c_ss)

where c_zn is the ratio of MNZN to MNZID and c_ss that of MNSS to MNZID, so
the Z- mirror enters in full and the half copy at a third of its error. Both
share bic. Gate area on bic lowers the Z- pole, and it also slows the sink
drive loop through MNSS and X, which rings. A deck of 100 mirror pairs at tt
with the kit's mismatch (MNZID into MNZN at 40 uA, outside the benches) gives
the ratio's sigma for the sizes tried.

.. list-table:: Sigma of the Z- mirror ratio, 100 pairs at tt, schematic
   :header-rows: 1
   :widths: 40 20 20 20

   * - MNZID and MNZN
     - Gate area
     - Vgs
     - Sigma
   * - 16 um and 24 um, L = 0.5 um (taken)
     - 20 um2
     - 0.71 V
     - 2.14%
   * - 8 um and 12 um, L = 1 um
     - 20 um2
     - 0.79 V
     - 1.19%
   * - 32 um and 48 um, L = 1 um
     - 80 um2
     - 0.67 V
     - 1.04%
   * - 4 um and 6 um, L = 2 um
     - 20 um2
     - 0.98 V
     - 0.43%

Five resizes were drawn and run on the extracted core (DRC and LVS by
``signoff run signoff/melquad_core.toml``, then ``signoff sim`` of ccii_port,
ccii_loop and ccii_ring at slow_cold and fast_hot). None holds every row, so
none is kept.

.. list-table:: Attempts on the Z- path, extracted core
   :header-rows: 1
   :widths: 34 33 33

   * - Change
     - Figures
     - Result
   * - Z- mirror at four times the area (L = 1 um, 8 um fingers), own-diode
       buffer
     - mismatch_imbalance_4m -3.33% (sigma 0.88%, 20 samples at tt),
       conveyor_damping 28.0% at fast_hot (24.4% with the nulling resistor
       at 4 um), pole 139.1 MHz at slow_cold (Z-)
     - The sink drive loop rings. Twice the area (L = 0.7 um) read 24.7%.
   * - MNZID, MNZN and MNSS at L = 1 um with the gate area of L = 0.5 um
       (strong inversion)
     - conveyor_damping 27.2% at fast_hot, conveyor_zout 3.6 MOhm at
       fast_hot (Z-), Z- pole 133.5 MHz at fast_hot
     - The sink drive loop rings, and MNZN leaves saturation at the drain
       level of MNZID.
   * - The same with a quarter copy, k = 0.25 (MPS and MPZB at 50 uA, MNZN
       1.25 times MNZID)
     - conveyor_damping 13.7%, but conveyor_pole 85.6 MHz at slow_cold
       (Z-) and conveyor_zout 4.6 MOhm at fast_hot
     - The Z- pole is lost.
   * - k = 0.25 with the Z- mirror at twice the area, L = 0.5 um
     - conveyor_damping 9.7%, conveyor_zout 11.8 MOhm, conveyor_pole
       117.0 MHz at slow_cold (Z-) and 138.0 MHz on Z+ (221.6 MHz before)
     - A smaller k puts more of Ix on the sensed follower current, so the
       Z+ mirror lag grows as 1 / (1 + k), from -1.67 deg to -1.99 deg at
       slow_cold. No margin is left for the crossings.
   * - Separate diodes: MPZI split into a Z- copy of two thirds and a sink
       drive copy of one third, each with its own cascode and nfet diode,
       so that bic leaves the loop through X; Z- mirror at twice the area
     - conveyor_pole 159.9 MHz and conveyor_zout 13.5 MOhm, but
       conveyor_damping 24.1% at fast_hot, and the Z- gain falls with Y to
       0.979 at slow_cold (0.997 at Y = 0.4 V)
     - The sink copy's cascode (5 um fingers) does not match MPDC, which
       matters once the sense diode leaves saturation at Y = 0.8 V (Vds
       83 mV against a Vdsat of 130 mV, operating point at slow_cold). The
       small sink diode is slower than bic was.
   * - Separate diodes at one half each, cascodes with the fingers of MPDC,
       Z- mirror at 1.5 times the area
     - Z- gain flat with Y (1.004 to 1.007 at slow_cold), conveyor_damping
       20.5%, but conveyor_pole 111.8 MHz at slow_cold (Z-)
     - The Z- diode carries half the current into more area, so its pole
       falls under 115 MHz. The estimated gain in matching was small
       (1.05% and 0.74% for the two mirrors in place of 1.43% and 0.64%).

Each lever trades the Z- pole or the damping of the loop through X against
the match. The Z- mirror is bound by the Z- pole at bic, and the half copy,
which must stay small and fast inside that loop, still carries a third of
its error into alpha_zn. So 2% at 3 sigma is out of reach with this Z-
path, and mismatch_imbalance_4m stays at its present margin (-3.99% at 3
sigma in CI, the 200 samples in section 6). The item stays open in
signoff/pending (imbalance_z_mirror_area).

13 Squarer and sequencer
------------------------

13.1 Squarer
~~~~~~~~~~~~

The squarer compares out_i with its own mean. An nfet pair (W = 10 um,
L = 1 um) takes out_i on one gate and, on the other, out_i low-passed by
1 MOhm of res_high_po and 2 pF of MIM at 80 kHz. A pfet switch shorts the
resistor while the core is held, so the reference starts at the output's
DC level and needs no settling at release. The pair's tail is about 11 uA
from the iref line. Hysteresis comes from 0.5 uA, a twentieth of the tail,
switched by clk and its complement onto one diode load or the other, so it
is a fixed fraction of the overdrive and tracks the tail over corners. A
1.5 times mirror and two inverters drive clk to the rails. While held, the
bias is cut and clk is pulled low.

The squarer's own bench drives it through the bias and buffer cells with a
sine on a node at 0.6 V and the specification's output load. The figures
below are ``signoff sim signoff/melquad.toml squarer`` at each corner
(schematic leaf, every figure at 150 mV peak unless named).

.. list-table:: Squarer bench at the corners of CI
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - clk_i delay after out_i's rising mean crossing, 4 MHz
     - 6.94 ns
     - 6.39 ns
     - 7.63 ns
   * - Delay, 1 MHz
     - 1.28 ns
     - 1.75 ns
     - 0.78 ns
   * - Hysteresis at out_i
     - 9.47 mV
     - 9.06 mV
     - 10.25 mV
   * - Duty cycle, 4 MHz
     - 50.6%
     - 50.9%
     - 50.4%
   * - Smallest tone that toggles it, 4 MHz
     - 7.9 mV
     - 8.1 mV
     - 7.5 mV
   * - Supply current, running at 4 MHz
     - 22.3 uA
     - 22.2 uA
     - 22.8 uA

The load on out_i is about 70 fF of gate, wire and resistor end, and the
1 MOhm path to the reference. Loaded this way out_i alone, the squarer
moved the imbalance of osc_4m at tt from -0.59% to -0.63% (``signoff sim``,
extracted core), which would have taken mismatch_imbalance_4m, met by
0.02% at 3 sigma, past its limit. A second squarer on out_q, with its clock
left unconnected, now loads and kicks out_q the same way. It costs another
22 uA (section 3).

13.2 Sequencer
~~~~~~~~~~~~~~

The sequencer (rtl/sequencer.sv) counts clk_i edges from enable and from
each change of range_hi: 20 in the 1 MHz range and 80 in the 4 MHz range,
20 us at the nominal frequencies. The reason for the count is kept beside
its parameters. It is reset while en is low, and range_hi is brought into
the clk_i domain by two flip-flops. ready falls straight from the pin when
range_hi differs from its synchronised copy, since the tone can pause while
the amplitude loop restarts and a clocked clear would leave ready standing
over a dead output. Because ready is counted on clk_i, it never rises while
the oscillator is not running, provided that en was low while the supply
came up: the flip-flops are cleared only while en is low.

At the six crossings (``signoff sim runs/crossings.toml osc_1m osc_4m`` on
this revision, extracted core) the tone runs from 0.749 MHz to 1.321 MHz
and from 3.04 MHz to 5.38 MHz. Every oscillator row except the two
typical-corner frequency rows, which do not apply there, is met, and ready
rises 18.9 us to 34.1 us after enable (ff_high_rc, 1 MHz range, the
latest) and 10.3 us or more after the amplitude has settled (ss_cold_low_rc,
4 MHz range). The phase error reads -0.11 deg to 0.09 deg there.

The whole-circuit benches run the RTL itself through ngspice's d_cosim
with Icarus, clocked by the transistor squarer, and melquad.post prints the
time at which ready rises and its margin over the amplitude's settling.
The self-checking testbench (logic/) drives the RTL and a behavioural
model written from the function above, and the reset test starts every
register unknown. The flow script (flow/run.sh) takes the RTL through the
stock OpenROAD flow for sky130hd and times the routed block at the slow
(ss, 1.60 V, -40 C) and fast (ff, 1.95 V, -40 C) Liberty corners, each
alone, with a 5% derate. Its figures are in README.md and the datasheet.

13.3 Failures met
~~~~~~~~~~~~~~~~~

.. list-table:: Failures met while adding the squarer and sequencer
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - ready rose 17.4 us after enable in osc_4m at tt, after 50 clock
       edges where the count and the synchronisers need 100 (``signoff
       sim``, extracted core, counts of 96 at the time).
     - The input bridge had two thresholds (0.6 V and 1.1 V), and between
       them it gives an unknown level. A clock edge then reached the RTL
       as 0 to x and x to 1, which are two rising edges, so each was
       counted twice.
     - One threshold at 0.9 V. ready now rises 25.4 us after enable at tt
       with counts of 80 (tt, 4 MHz, section 13.2).
   * - The first counts, 24 and 96 cycles, gave ready 29.4 us after enable
       at tt in the 4 MHz range (``signoff sim``, extracted core).
     - The clock starts 5 us after enable and the synchronisers add four
       edges, so the slowest corner (0.81 times the frequency) would have
       left ready near 37 us, with little room under the 40 us in which
       the amplitude must settle.
     - Counts of 20 and 80. The 200-sample run's slowest settling, 16.2 us
       at tt in the 1 MHz range, is 9.7 us ahead of ready there (25.9 us,
       osc_1m at tt).
   * - The first squarer had a cross-coupled load for its hysteresis, which
       read 6.9 mV to 17.6 mV over the corners and 2.4 mV to 8.9 mV over
       six mismatch samples at tt (squarer bench, schematic).
     - The load on the off side rises near vdd, so the cross-coupled device
       enters triode and the ratio that sets the hysteresis drifts.
     - A switched 0.5 uA, a twentieth of the tail, on one diode load or the
       other: 9.1 mV to 10.2 mV over the corners and 9.4 mV to 9.8 mV over
       eight mismatch samples.
   * - The reference started 97 mV under out_i at release, and the first
       clock edges came late (squarer bench, tt).
     - The switch across the filter's resistor was a pfet_01v8 with its
       body at vdd. With out_i near 1.05 V its threshold, raised by the
       body effect, left it off.
     - An lvt pfet in its own well, tied to the input.
   * - The squarer's delay was 36 ns at 4 MHz (squarer bench, tt).
     - Pfet loads and mirrors at L = 2 um put about 300 fF on the latch
       nodes.
     - Diodes at L = 1 um, a lighter output node (the first inverter at
       L = 0.35 um, a smaller nfet mirror) and a tail near 11 uA: 6.9 ns.
   * - The squarer's tail drew 32 uA where 20 uA was sized.
     - A W = 1 um bias diode was mirrored into a W = 8 um tail, and narrow
       devices do not scale with width.
     - The tail is made of fingers of the diode's own width.

While the squarer was tried out in a copy of the top level without it,
clk_i was left with only 20 fF on it, and ngspice's operating point failed
to converge. The transient then started from a different state, and osc_4m
at tt settled in 23 us instead of 7.6 us. In the top level every output,
clk_q too, has a driver, and the settle rows at each corner cover the start
as it is.

14 Cost of the whole-circuit runs
---------------------------------

14.1 Where the time goes
~~~~~~~~~~~~~~~~~~~~~~~~

A clean-clone ``.ci/run`` of the design of section 13 on an 8-core machine
(2026-12-27) stopped osc_4m at tt, at fast_hot and on two mismatch samples
at the 30-minute limit of a run, so CI could not finish there. Under CI's
eight parallel runs osc_1m took 14.7 min to 19.1 min at the three corners
and osc_4m at slow_cold 26.8 min. The run was ended after 65 minutes, with
osc_4m's samples 6 to 13 still running.

The following runs of the osc_4m deck at tt, one ngspice thread each, were
made beside it on the same machine with one to six other runs at a time.
Times are ngspice's CPU seconds; rows of one group ran together.

.. list-table:: osc_4m at tt, extracted core, 70 us or the first 20 us
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Deck
     - Length
     - CPU (s)
     - Timepoints
     - Rejected
     - Iterations
   * - As in CI (Sparse)
     - 70 us
     - 1844
     - 48361
     - 11610
     - 225924
   * - KLU
     - 70 us
     - 1338
     - 48245
     - 11537
     - 225581
   * - Sparse, sequencer's co-simulation left out
     - 70 us
     - 778
     - 20117
     - 1528
     - 101619
   * - Sparse, co-simulation and both squarers left out
     - 70 us
     - 412
     - 17535
     - 14
     - 51679
   * - As in CI (Sparse)
     - 20 us
     - 427
     - 11598
     - 2501
     - 50985
   * - Iteration limit itl4 = 40
     - 20 us
     - 435
     - 11598
     - 2501
     - 50985
   * - Gear integration
     - 20 us
     - 533
     - 15651
     - 3698
     - 60719
   * - KLU and itl4 = 40
     - 20 us
     - 336
     - 11750
     - 2548
     - 52068
   * - KLU, largest step 8 ns in place of 4 ns
     - 20 us
     - 394
     - 10951
     - 3113
     - 62520

Without the squarers the step is the 4 ns ceiling throughout. The
squarers' own edges add about 2.6 thousand timepoints over the run, and
the co-simulated sequencer, clocked by clk_i, adds about 28 thousand
timepoints and ten thousand rejected ones, near 50 and 18 for each edge of
clk_i: it costs about as much as the rest of the circuit. Section 14.5 finds
that the sequencer's devices cost this through the truncation-error
tolerance that ngspice gives a deck with XSPICE devices, not through their
own work. The rejections are
not Newton failures, since a higher iteration limit changes nothing. A
larger largest step and gear integration give more rejections. Two further
decks were stopped unfinished: the 70 us run with an 8 ns largest step,
slower than the 4 ns run it started beside, and an input bridge with
1 ps delays in place of 1 ns.

14.2 What was changed
~~~~~~~~~~~~~~~~~~~~~

- The three whole-circuit decks use KLU, about a quarter less CPU. KLU
  breaks .noise, and these decks run none. The figures of osc_4m at tt
  move by 1e-4 % (imbalance -0.5949% against -0.5950%) and 1e-4 deg.
- osc_4m and osc_1m run 45 us in place of 70 us and 90 us, and range_switch
  changes range at 40 us in place of 60 us and ends at 85 us in place of
  110 us. Each keeps a 10 us window after the latest settling and ends
  after the latest ready of the corners and crossings (34.1 us, and about
  37 us after a range change). A first cut at 55 us, 50 us and 95 us ran in
  a clean-clone CI run on this machine (2026-12-27, stopped after the
  oscillator runs): osc_1m took 6.5 min to 8.3 min and osc_4m 18.0 min
  (slow_cold) to 29.9 min (fast_hot) under eight parallel runs, too near
  the 30-minute limit.
- The model bench's transient leaves out the sequencer's bridges and
  co-simulation and holds ready low through 1 MOhm. It compares analog
  figures only, the bridge reads clk_i without loading it and ready drives
  nothing in the circuit. osc_4m, osc_1m and range_switch keep the
  sequencer.

The input bridge itself, not the co-simulation, sets the sequencer's cost:
the 20 us deck with the bridge and no co-simulator or output bridge takes
the same 11750 timepoints as the whole deck, against 5683 without the
bridge, and its delays of 0.1 ns, 1 ns and 10 ns give the same count. Its
cause, found later, is in section 14.5; the shorter runs of this section
were then given up.

14.3 Figures against the window
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The records of the runs above and of the stopped CI runs were read again by
melquad.post over the 10 us before 40, 45, 50 and 55 us. A run cut shorter
is not the same run to the last digit: osc_4m at tt run to 55 us reads an
imbalance of -0.597596% where the 70 us run read over the same window gives
-0.597518%.

- osc_4m at tt (Sparse, 70 us): the window before 45 us gives an imbalance
  of -0.6012% against -0.5949% before 70 us, a phase error of -0.0376 deg
  against -0.0395 deg, amplitudes 0.03 mV higher and the same frequency to
  1.4e-4 MHz.
- osc_1m at the three corners: the window before 45 us moves the imbalance
  by at most 0.012%, the phase error by 0.005 deg, the amplitudes by
  0.11 mV and THD by 0.010%.
- Five mismatch samples of osc_4m at tt, run to 55 us: the window before
  45 us moves the imbalance by -0.015% to +0.001% on four of them and by
  -0.047% on sample 2 (1.751% against 1.799%), whose imbalance still grows
  by about 0.005% a microsecond. mismatch_imbalance_4m, met by about 0.01%
  at 3 sigma, can therefore move by a few hundredths of a percent with the
  length of the run alone.
- clk_i's lag changes by up to 2 deg from one window to the next in either
  range; it is printed, and no row holds it.

14.4 The clean-clone run on the shorter benches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The clean-clone ``.ci/run`` of these benches on the same 8-core machine
(2026-12-27) finished every run inside its limit. Under eight parallel runs
osc_4m took 13.1 min to 22.1 min (fast_hot the longest), osc_1m 4.8 min to
6.8 min, range_switch 17.7 min to 26.1 min (fast_hot) and the model bench
about 8 min; the 49 whole-circuit runs took 567 run-minutes, against about
two hours for osc_4m's 23 runs alone before. The whole ``.ci/run`` took
1 h 39 min 40 s of wall time and 40310 s of CPU. range_switch at fast_hot keeps
only 13% of margin under the 30-minute limit, and osc_4m at fast_hot 26%.

It failed one row: mismatch_imbalance_4m reads -4.065% and +3.046% at
3 sigma of the 20 samples (mean -0.51%), against -3.99% and +3.01% on the
70 us runs of the clean-clone CI of 2026-12-26. Every other row of melquad
and melquad_core holds. The samples' imbalance has not stopped moving at
45 us (section 14.3), so the row's margin of about 0.01% lay inside what
the length of the run alone moves. The row is not listed as open, since it
was met; the change of design that gives the imbalance its margin (R37) is
what mends it.

14.5 The truncation-error tolerance of a deck with XSPICE devices
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A small deck reproduces the cost of section 14.1 without the oscillator:
two chains of three kit inverters (1 um and 2 um wide, L = 0.15 um) squaring
4 MHz sines in quadrature into 30 fF each, 20 us with a 4 ns largest step,
tt. ngspice 45 gives these counts:

.. list-table:: Two inverter chains, 20 us
   :header-rows: 1
   :widths: 60 20 20

   * - Deck
     - Timepoints
     - Rejected
   * - No XSPICE device
     - 5647
     - 393
   * - An input bridge on one chain's output
     - 12143
     - 2740
   * - The bridge with its input tied to the supply
     - 12250
     - 2776
   * - An analog gain block in place of the bridge
     - 12104
     - 2710
   * - No XSPICE device, trtol = 1
     - 12356
     - 2812
   * - The bridge, trtol = 7 set
     - 12143
     - 2740
   * - The bridge, xtrtol = 3
     - 9996
     - 1874
   * - The bridge, xtrtol = 7
     - 5528
     - 326

Any XSPICE device, even a bridge whose input never moves or a block with
no events, doubles the run, and trtol = 1 does the same without one. So a
deck that holds an XSPICE device runs with a truncation-error tolerance of
1 in place of the usual 7; trtol does not change that, and xtrtol sets it.
The step then resolves every fast edge, of both squarers, not only the
bridged clk_i, which is the 50 timepoints an edge of section 14.1. The
bridge's own events cost nothing that can be seen.

Every deck of the project without an XSPICE device (the block benches and,
since section 14.2, the model's transient) runs at 7. The whole-circuit
decks now set xtrtol = 7 as well, and go back to 70 us (osc_4m), 90 us
(osc_1m) and 110 us with the change at 60 us (range_switch), with KLU, so
that the mismatch samples are read well after 45 us, where their imbalance
still moved (section 14.3).

osc_4m, 70 us, KLU, one ngspice thread, run beside six others on the same
8-core machine (2026-12-27):

.. list-table:: osc_4m at 70 us against the tolerance
   :header-rows: 1
   :widths: 28 18 18 18

   * - Figure
     - tt, xtrtol 1
     - tt, xtrtol 3
     - tt, xtrtol 7
   * - CPU (s)
     - 1338
     - 1021
     - 671
   * - Frequency (MHz)
     - 3.99161
     - 3.99174
     - 3.99122
   * - Amplitude I, Q (mV)
     - 145.343, 146.211
     - 145.340, 146.208
     - 145.340, 146.208
   * - Phase error (deg)
     - -0.0394
     - -0.0404
     - -0.0400
   * - Imbalance (%)
     - -0.5950
     - -0.5956
     - -0.5953
   * - THD I, Q (%)
     - 0.156, 0.112
     - 0.156, 0.114
     - 0.155, 0.113
   * - Settling (us)
     - 7.559
     - 7.565
     - 7.531
   * - ready after enable (us)
     - 25.376
     - 25.379
     - 25.381
   * - clk_i's lag (deg)
     - 11.07
     - 11.86
     - 9.61

The oscillator's figures move by at most 4e-4 MHz, 0.003 mV, 0.001 deg,
0.0003% of imbalance, 0.001% of THD and 0.03 us, inside the fit's
tolerance and far inside every row's margin. clk_i's lag moves by 1.5 deg,
since its edges are now stepped over: on the inverter deck xtrtol = 7 moves
the crossings of the bridged output by -165 ps on average and by up to
2.0 ns. The lag is printed and held by no row; squarer_delay comes from the
squarer's own bench, which runs at 7 with a 0.5 ns largest step.

At fast_hot the same two runs read 5.03602 MHz against 5.03499 MHz, an
imbalance of -0.7050% against -0.7059%, a phase error of -0.0872 deg
against -0.0877 deg and THD within 0.002%, for 2026 s of CPU against 671 s.
Mismatch sample 20, the one furthest from the mean, reads -3.2277% at
xtrtol = 1 and -3.2254% at 7.

Runs at xtrtol = 7 with the bridges as before printed ngspice's "time
reversal" error from the co-simulation once or twice, which voids a run:
every osc_4m run (tt, fast_hot and samples 1, 2, 3 and 20), range_switch
at tt and 9 of the 21 runs of osc_1m at tt. The co-simulator runs when a step has
been solved, up to the input events inside the step, and cannot go back.
The input bridge posted each edge 1 ns after the accepted point where it
saw it, and when the truncation check then cut the step back to less than
1 ns, the next step ended before the time that Icarus had reached (by
0.6 ns to 0.7 ns each time). At xtrtol = 1 the steps at an edge are tens
of picoseconds, far under 1 ns, and no run at xtrtol = 1 that was read
(the CI runs of 2026-12-27 on 45 us benches among them) printed it. The
input bridge's delay is now 1 ps, so a step would have to be cut back to
under 1 ps; the sequencer's standard cells are not modelled to that
accuracy either way. With it, osc_4m at tt (587 s) and on sample 4 and
range_switch at tt (765 s, 110 us) ran without the error. osc_4m at tt
reads as before to 0.0005% of imbalance and 0.0003 deg; ready's rise moves
by 1 ns, and its fall after a change of range_hi, 1 ns earlier, reads
3.13 ns at tt against 4.16 ns in CI of 2026-12-26.

Against the deck as it ran in CI of 2026-12-26 (Sparse, tolerance 1, 1 ns
bridge; 1844 s), the present one (KLU, xtrtol = 7, 1 ps bridge; 587 s)
reads osc_4m at tt within 0.0002% of imbalance (-0.5947% against
-0.5949%), 0.0003 deg of phase error, 4e-4 MHz, 0.002 mV of amplitude,
0.001% of THD and 0.03 us of settling: about a third of the CPU time for
the same figures.

14.6 The clean-clone run on the present benches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The clean-clone ``.ci/run`` of these benches (70 us, 90 us and 110 us, KLU,
xtrtol = 7, 1 ps input bridge) on the same 8-core machine (2026-12-27), with
an empty HOME, ended SIGNOFF PASS for melquad_core and for melquad, with
spec 57 of 57, faults 4 of 4 and 1 of 1 caught and 232 pytest tests passed.
No run printed a time reversal. It took 1 h 10 min 6 s of wall time and
27499 s of CPU. Under eight parallel runs osc_4m took 7.0 min to 10.8 min,
osc_1m 3.4 min to 5.8 min, range_switch 10.6 min to 11.0 min and the model
bench 10 min at each corner; the 49 whole-circuit runs took 342 run-minutes.

mismatch_imbalance_4m reads -3.985% and +3.013% at 3 sigma (mean -0.486%),
against -3.99% and +3.01% in CI of 2026-12-26. Against that run's table
(doc/results.rst) the figures move by about 0.001 deg of phase error at
most, 0.003% of THD, 0.15 us of settling (osc_1m at fast_hot, 7.35 us to
7.50 us), 0.4 us of ready's margin and 0.02 points of the model's frequency
error; amplitudes, frequencies and power agree to the table's digits. The
envelope's variation, a few hundredths of a percent against 2%, moves by up
to 0.027%, and ready_clear reads 3.13 ns to 3.25 ns against 4.14 ns to
4.16 ns, from the bridge's 1 ps.

Against the budget (the architecture's section 5): each run now takes at
most 11.0 min against the 31 min of the longest before, about a third; the
whole run, estimated at two and a half hours for the landed benches on this
machine, is at about half. The 342 run-minutes would need nearly three
hours on two cores, so ci_wall_time stays open.

A second clean-clone ``.ci/run`` on the same benches, after comments and
documents only had changed (2026-12-27), ended the same way: SIGNOFF PASS
for both, spec 57 of 57, faults 4 of 4 and 1 of 1, 232 pytest tests,
mismatch_imbalance_4m at -3.985%, and no time reversal. It took 1 h 1 min
39 s of wall time and 24786 s of CPU; osc_4m took 7.6 min to 9.7 min
(fast_hot the longest), osc_1m 3.1 min to 5.1 min, range_switch 8.0 min
to 9.6 min and the model 8 min to 9 min, 316 run-minutes for the
whole-circuit runs. Only comments had changed, so the spread between the two
runs is the machine's, not the benches'.
