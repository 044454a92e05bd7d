.. ===========================================================================
.. datasheet.rst        Melquad quadrature sine source datasheet
.. ===========================================================================

Melquad quadrature sine source
==============================

1 Description
-------------

Melquad gives two sine tones in quadrature, I and Q, at 1 MHz or 4 MHz,
selected by the pin range_hi. It is made to calibrate the I/Q imbalance of
the complex IF path of a low-IF receiver on SKY130, so its main figures are
the quadrature phase error and the amplitude imbalance between its two
outputs, both untrimmed. Every analog block is transistors, and the core
(two current conveyors, two switched resistor banks and two MIM integrating
capacitors) is drawn in Magic as one common-centroid cell.

The oscillator is a loop of two lossless integrators with one inversion.
Each conveyor (CCII) copies the node voltage on its Y input to X, drives a
resistor bank to the 0.6 V rail from X, and integrates the bank's current
on the other node's capacitor through its Z+ or Z- output. The frequency is
1 / (2 pi sqrt(C1 C2 (R1 + Rx1) (R2 + Rx2))). A small signed loss
transconductance is applied equally to node I and node Q. It sets the
amplitude through a rectifier and OTA loop with a time constant near 10 us,
and because it leads both nodes by the same angle, only the difference of
the two stages' excess phase reaches the outputs as quadrature error.
Source-follower buffers drive the outputs. A comparator with hysteresis
squares out_i into clk_i, and a sequencer clocked by clk_i raises ready a
fixed number of cycles after enable or after a change of range.

The blocks are connected as the following diagram shows.

.. code-block:: text

     node_q                              node_i
       |  y1  +--------+  X                 |
       +----->| ccii 1 |---- R1 ---- vcm    |
              |     Z+ |------------------->+---- C1 to vss
              |     Z- |---> vcm            +---- loss_gm I
                                            +---- buffer ------+--> out_i
     node_i                              node_q                |
       |  y2  +--------+  X                 |                  +--> squarer --> clk_i
       +----->| ccii 2 |---- R2 ---- vcm    |                  |
              |     Z- |------------------->+---- C2 to vss    |
              |     Z+ |---> vcm            +---- loss_gm Q    |
              +--------+                    +---- buffer --+------> out_q
                                                           +--> squarer (load match)

     out_i, out_q --> rectifiers --> agc_ota --> ctrl --> loss_gm I and Q
     node_i, node_q --> zservo I, Q (offset servos)
     clk_i, en, range_hi --> sequencer --> ready
     en, iref --> bias (beta multiplier, bias-ready delay); vref --> cm_rail --> vcm

2 Pins
------

The IP has the following pins.

.. list-table:: Pins
   :header-rows: 1
   :widths: 14 12 74

   * - Pin
     - Direction
     - Description
   * - vdd
     - supply
     - 1.71 V to 1.89 V
   * - vss
     - ground
     -
   * - en
     - input
     - High runs the oscillator. Low powers it down, holds both nodes at
       the rail and resets the sequencer. Hold it low until vdd is within
       1.71 V to 1.89 V; en tied to the supply is not supported
   * - range_hi
     - input
     - 1 selects the 4 MHz range and 0 the 1 MHz range. It may change
       while running
   * - iref
     - input
     - 10 uA sunk from the pin
   * - vref
     - input
     - 0.6 V, gate load only
   * - out_i, out_q
     - output
     - Buffered I and Q tones, near 145 mV peak
   * - clk_i
     - output
     - Square wave from vss to vdd, rising within 15.6 ns of out_i's
       rising crossing of its mean in the 4 MHz range (squarer_delay);
       7.3 ns at tt (section 6)
   * - ready
     - output
     - Rises 20 clk_i cycles (1 MHz range) or 80 (4 MHz range) after
       enable or a change of range_hi, plus two to four synchroniser
       cycles, and falls at once on a change of range_hi. It is a count
       and does not sense the amplitude (section 6)

3 Operating conditions
----------------------

The figures of sections 4 and 6 hold under the following conditions, which
the whole-circuit benches apply.

.. list-table:: Operating conditions
   :header-rows: 1
   :widths: 30 70

   * - Condition
     - Value
   * - Supply
     - 1.71 V to 1.89 V
   * - Temperature
     - -40 C to 85 C
   * - iref
     - 10 uA, from a source of 1 MOhm in parallel with 1 pF
   * - vref
     - 0.6 V through 10 kOhm
   * - en and range_hi
     - Driven through 1 kOhm with 2 ns edges
   * - en at power-up
     - Low until vdd is within 1.71 V to 1.89 V
   * - Start
     - en rises with the supply up and out_i and out_q at their resting
       level, each load's 1 nF charged; the first enable after power-up is
       slower (section 6)
   * - out_i and out_q load
     - 2 pF, and 5 kOhm through 1 nF, each
   * - clk_i and ready load
     - 20 fF each

The corners of sign-off are the following. The crossing corners, outside
CI, mix the process, supply, temperature and the resistor and capacitor
corners in the directions that load the conveyor most (``make
crossings``).

.. list-table:: Corners
   :header-rows: 1
   :widths: 20 20 15 15 30

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.80 V
     - 27 C
     - typical
   * - slow_cold
     - ss
     - 1.71 V
     - -40 C
     - high
   * - fast_hot
     - ff
     - 1.89 V
     - 85 C
     - low

4 Electrical characteristics
----------------------------

The following table holds every row of sign-off, the specification's and the
project's own, as the clean-clone CI run (``.ci/run``) of 2026-12-26 on this
design revision printed them. It ended SIGNOFF PASS for melquad and for
melquad_core. The whole-circuit benches have since changed settings of the
simulation only: KLU, ngspice's usual truncation-error tolerance in place of
the tighter one that it gives a deck with XSPICE devices, and a 1 ps input
bridge for the sequencer (design notes, section 14). On them the clean-clone
CI run of 2026-12-27 also ended SIGNOFF PASS for both. Its figures differ
from the table by about 0.001 deg of phase error at most, 0.003% of THD,
0.15 us of settling, 0.4 us of ready's margin and 0.02 points of the model's
frequency error, with the same amplitudes, frequencies and power to the
table's digits and mismatch_imbalance_4m at -3.985%; ready_clear reads 3.13
ns to 3.25 ns with the shorter bridge delay, and the envelope's variation,
far under its 2%, moves by up to 0.027%. The table is typed out by
doc/results.py from the 2026-12-26 run's spec table, and its last column
names the source of each figure: the extracted core with every other analog
block as its schematic, a block's schematic alone, the model, the RTL or the
routed block. A row judged at the typical corner alone reads "tt only" at
the other two, and a mismatch row gives its 20 fixed-seed samples at tt.

.. include:: results.rst

5 Typical curves
----------------

The curves below are drawn by ``make plots`` (melquad/plots.py) from the run
folders named in each caption.

.. figure:: startup.png

   I, Q and ready from the enable edge at 1 us, 4 MHz range, tt, extracted
   core (CI of 2026-12-26).

.. figure:: startup_1m.png

   The same in the 1 MHz range.

.. figure:: spectrum.png

   Spectrum of out_i over the whole cycles of the last 10 us, both ranges
   at tt, extracted core (CI of 2026-12-26).

.. figure:: corners.png

   Phase error and amplitude at the corners of CI (CI of 2026-12-26) and at
   the six crossings (osc_1m and osc_4m by ``signoff sim runs/crossings.toml``
   on this revision), extracted core.

.. figure:: mismatch.png

   Phase error and imbalance over 200 mismatch samples at tt, 4 MHz range,
   extracted core (``make mismatch200`` of 2026-12-25, on the revision
   before the longer bias-ready delay and before the squarer and sequencer).

.. figure:: mismatch_1m.png

   The same in the 1 MHz range, for which the specification sets no
   mismatch limit.

.. figure:: melquad_core.png

   The drawn core, 897.5 um by 134.2 um (``make picture``).

6 Start-up and ready
--------------------

After en rises, the bias cell holds the nodes for about 5 us while its
reference and the bias lines settle. It then releases the nodes and kicks
them in opposite directions, and the start gear of the amplitude loop
brings the tone to its final amplitude within 11 us of enable at every
corner, from the start of section 3. clk_i starts once the tone has passed
the squarer's hysteresis of about 10 mV. The sequencer counts 20 clock
cycles in the 1 MHz range and 80 in the 4 MHz range, 20 us at the nominal
frequencies, and its synchronisers add two to four cycles. ready is this
count and does not sense the amplitude; from the start of section 3 it
rose after the amplitude had settled at each corner of CI and on every
mismatch sample of section 4. A change of range_hi clears ready without waiting for
a clock edge, and the count starts again in the new range. The following
table gives the times of the run of section 4. In that run clk_i's lag of
10.49 deg at tt in the 4 MHz range is 7.3 ns; the present benches step over
clk_i's edges and read its lag to about 1.5 deg only (design notes, section
14.5), and squarer_delay is held by the squarer's own bench.

.. include:: ready.rst

The first enable after power-up is slower, and no bench runs it. The
outputs start near vss with their loads' 1 nF uncharged, the amplitude
loop reads their rising DC as a tone and sets a net loss, and the tone
dies out once and grows again before it settles. On that start ready has
been seen to rise more than 40 us after enable, and, at ss, 1.71 V, -40 C
with low R and C in the 4 MHz range, before the amplitude had settled.

7 Model
-------

A Python model (package model) predicts the frequency, phase error and
imbalance of the 4 MHz range from block simulations of the extracted core
at the same corner. Its frequency is held within 3% of the transistors at
each corner (model_frequency). The following sensitivities are the model's
slopes at tt, from the parameters of the model bench of CI of 2026-12-26
(``make sensitivities``).

.. list-table:: Model sensitivities at tt, 4 MHz range
   :header-rows: 1
   :widths: 40 30 30

   * - Parameter moved
     - Phase error
     - Imbalance
   * - Rx of stage 1, per %
     - 0.0000 deg
     - -0.0037%
   * - Z gain of stage 1 against stage 2, per %
     - 0.0000 deg
     - 0.5000%
   * - Excess phase of stage 1 against stage 2, per deg
     - 0.5000 deg
     - 0.0000%

The phase error follows half the difference of the two stages' excess
phase, and the imbalance half the difference of their Z gains, as the
model's equations give. The phase noise at 100 kHz offset is a white-noise
estimate from the conveyors' .noise, because ngspice has no periodic noise
analysis (phase_noise_4m).

8 Area
------

Area is reported and not bound. The drawn core is 897.5 um by 134.2 um,
120439 um2 (``signoff extract``). The sequencer is placed and routed by the
stock flow on a 60 um by 60 um block, in which its 48 standard cells take
668 um2 (``make logic-flow``). The other blocks are schematics and have no
drawn area.

9 Power
-------

The supply current is read over the last 10 us of each oscillator run,
with both squarers running. The sequencer's flip-flops are not in it,
because the bench runs them as RTL. The flow's power report of the routed
sequencer gives 9.3 uW at the slow and 13.8 uW at the fast Liberty corner,
with its 150 ns constraint clock and the flow's default switching activity,
so it adds under 1% at the 4 MHz range's clock. Power at tt is bound at
4 mW (power_1m, power_4m).

.. include:: power.rst

10 Open items
-------------

The rows below are not met or not at the margin that the design aimed for,
and each is listed with its figure in the project's open items
(signoff/pending), which CI prints. None is a binding row of the corners
of CI. The attempts on each are recorded in the design notes.

.. list-table:: Open items
   :header-rows: 1
   :widths: 28 72

   * - Item
     - Figure and reason
   * - Conveyor pole at two crossings
     - 92.7 MHz at ff, 1.89 V, 85 C with high R and C, and 94.3 MHz at sf,
       1.71 V, -40 C with high R and C, against 115 MHz (``make
       crossings``, extracted). Three attempts each, none kept, because
       each lost another row.
   * - Rx at one crossing
     - 905 Ohm at fs, 1.89 V, 85 C with low R and C, against 300 Ohm, a
       follower gain error of 2.2%. Three attempts, none kept.
   * - Follower loop at one crossing
     - 42.7 deg of phase margin and a peak ratio of 23.8% at ss, 1.71 V,
       -40 C with low R and C, against 45 deg and 23%. Three attempts, none
       kept.
   * - Imbalance margin
     - mismatch_imbalance_4m is met (-3.99% at 3 sigma of the 20 samples
       of CI of 2026-12-26, -3.985% in CI of 2026-12-27, -3.70% over 200
       samples on an earlier revision) but not with the 2% that the budget
       aimed for. Seven attempts on the Z- path, none kept.
   * - Phase noise (stretch)
     - -96.0 to -91.4 dBc/Hz at 100 kHz (model estimate) against -100 dBc/Hz.
       It gates nothing.
