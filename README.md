# Melquad

Melquad is a transistor-level quadrature sine source on SKY130. It gives I and Q tones at 1 MHz or 4 MHz, selected by a pin, for the calibration of I/Q imbalance in a low-IF receiver. It is a two-CCII quadrature oscillator: two lossless integrators in a loop with one inversion, each a conveyor driving a switched resistor bank and integrating its Z current on a MIM capacitor. A signed loss transconductance, applied equally on node I and node Q, sets the amplitude. Because the loss leads both nodes by the same angle, the conveyors' common excess phase cancels and only the difference between the two stages appears as quadrature error.

The circuit is a first cut. Every analog block is transistors, and the main-function rows are met at the typical corner on the schematic. The core is not drawn yet, and the squarer, sequencer and Python model are still to come.

## 1 Block diagram

The signal path runs through the two conveyor stages and back, as the following diagram shows.

```
   node_q                              node_i
     |  y1  +--------+  X                 |
     +----->| ccii 1 |---- R1 ---- vcm    |
            |     Z+ |------------------->+---- C1 to vss
            |     Z- |---> vcm            +---- loss_gm I
                                          +---- buffer -------> out_i
   node_i                              node_q
     |  y2  +--------+  X                 |
     +----->| ccii 2 |---- R2 ---- vcm    |
            |     Z- |------------------->+---- C2 to vss
            |     Z+ |---> vcm            +---- loss_gm Q
            +--------+                    +---- buffer -------> out_q

   out_i, out_q --> rectifier I, Q --> agc_ota (filter, preset, start gear) --> ctrl --> loss_gm I and Q
   en, iref --> bias (beta multiplier, bias-ready delay)
   vref --> cm_rail (servoed flipped-voltage follower) --> vcm, 0.6 V
```

## 2 Pins

The IP has the following pins.

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | 1.71 V to 1.89 V |
| vss | ground | |
| en | input | High runs the oscillator, low powers it down and holds the nodes at the rail |
| range_hi | input | 1 selects 4 MHz, 0 selects 1 MHz, and may change while running |
| iref | input | 10 uA sunk by the bench |
| vref | input | 0.6 V, gate load only |
| out_i, out_q | output | Buffered I and Q, for 2 pF and 5 kOhm through 1 nF |

The ready and clk_i pins come with the sequencer and squarer, which are not built yet.

## 3 Results

The table gives the worst figure over the three corners (tt, slow_cold, fast_hot) unless a corner is named. Every figure is from the schematic netlists with estimated wire loads, not from an extracted layout, and is taken from the spec table of the clean-clone CI run (`.ci/run`, which calls `signoff run signoff/melquad.toml`) of 2026-12-24 at the revision that adds this table. Mismatch rows use 20 fixed-seed samples at tt.

| Row | Limit | Figure | Status |
|---|---|---|---|
| frequency_1m_typical | 0.95 to 1.05 MHz | 1.014 MHz | met |
| frequency_4m_typical | 3.8 to 4.2 MHz | 4.063 MHz | met |
| frequency_1m | 0.7 to 1.4 MHz | 0.816 to 1.311 MHz | met |
| frequency_4m | 2.8 to 5.6 MHz | 3.264 to 5.137 MHz | met |
| phase_error_1m | within 3 deg | -0.46 deg | met |
| phase_error_4m | within 3 deg | 0.66 deg (fast_hot) | met |
| phase_error_4m_typical (goal) | within 1.5 deg | 0.52 deg | met on the schematic |
| mismatch_phase_4m | within 3 deg, 3 sigma | 1.39 deg | met |
| mismatch_imbalance_4m | within 4%, 3 sigma | 5.39% | open |
| range_ratio | 3.84 to 4.16 | 4.005 (tt), no value at slow_cold and fast_hot | open |
| thd_1m | 1% | 0.41% tt, 3.13% fast_hot | open |
| thd_4m | 1% | 0.41% tt, 1.93% fast_hot | open |
| settle_1m, settle_4m | 40 us | 7.6 us, 22.1 us | met |
| amplitude_i_1m, amplitude_q_1m | 120 to 200 mV | 184 and 182 mV tt, 219 mV fast_hot | open |
| amplitude_i_4m, amplitude_q_4m | 120 to 200 mV | 185 and 182 mV tt, 220 mV fast_hot | open |
| amplitude_loop_1m, amplitude_loop_4m | 2% | 0.04%, 0.36% | met |
| power_1m, power_4m | 4 mW at tt | 1.98 mW | met |
| conveyor_pole | 115 MHz | 135 MHz tt, 61 MHz fast_hot | open |
| conveyor_zout | 5 MOhm | 0.27 MOhm | open |
| rx_switch_1m | 300 Ohm | 96 Ohm tt, -1303 Ohm fast_hot | open |
| rx_switch_4m | 300 Ohm | 94 Ohm slow_cold, -264 Ohm fast_hot | met, but the negative reading at fast_hot is not understood yet |
| conveyor_phase_margin | 45 deg | 66.4 deg | met |
| cm_rail_phase_margin | 45 deg | 59.2 deg | met |
| bias_startup | 2 us | 0.064 us | met |
| mismatch_amplitude_i_1m, _q_1m (project rows) | 120 to 200 mV, every sample | 145 to 223 mV | open |

The model, logic and layout rows wait for those parts. The open items, each with its figure and reason, are listed in signoff/pending, which CI prints.

## 4 Use

The project needs the `signoff` sign-off command, xschem, ngspice and the sky130A PDK under `$PDK_ROOT`, with Python 3, NumPy and pytest. `.ci/run` installs NumPy and pytest in a venv under build/ and then calls the test command:

```
make check
```

It netlists the xschem cells into build/, runs the pytest tests of the measurement code, prints signoff/pending and runs `signoff run signoff/melquad.toml`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. A whole CI run from a clean clone took 2 min 32 s of wall time and 18 CPU minutes on 8 cores (2026-12-24). One bench at one corner runs with:

```
make bench BENCH=osc_4m CORNER=tt
```

## 5 Files

The project is laid out as follows.

| Path | Contents |
|---|---|
| cells/src/*.cir | Device lists of the leaf cells, from which cells/gen_sch.py writes the xschem schematics |
| cells/*.sch | Leaf cell schematics (generated, netlisted by the Makefile into build/) |
| spice/ | melquad_core and melquad, hand-written SPICE |
| benches/ | ngspice benches, one for each bench of the sign-off configuration |
| melquad/ | Measurement code: coherent sine fit, THD, envelope and settling |
| tests/ | pytest tests of the measurement code; the records in tests/cases/ are generated by tests/cases/make_cases.py |
| signoff/ | Sign-off configuration, locked limits and the pending list |
| doc/ | Design review and design notes |
