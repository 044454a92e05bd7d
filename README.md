# Melquad

Melquad is a transistor-level quadrature sine source on SKY130. It gives I and Q tones at 1 MHz or 4 MHz, selected by a pin, for the calibration of I/Q imbalance in a low-IF receiver. It is a two-CCII quadrature oscillator: two lossless integrators in a loop with one inversion, each a conveyor driving a switched resistor bank and integrating its Z current on a MIM capacitor. A signed loss transconductance, applied equally on node I and node Q, sets the amplitude. Because the loss leads both nodes by the same angle, the conveyors' common excess phase cancels and only the difference between the two stages appears as quadrature error.

Every analog block is transistors. The core (both conveyors, both resistor banks and both integrating capacitors) is drawn in Magic as one common-centroid leaf, and every bench of the whole circuit simulates its extracted netlist. Every transistor row of the specification is met on the extracted core at the three corners. The conveyor pole at one crossing corner, the THD of some 1 MHz samples of the 200-sample mismatch run and the lvt mirrors, a departure from the specification's conveyor, are listed in signoff/pending. The squarer, the sequencer and the Python model are still to come.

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

   node_i, node_q --> zservo I, Q (offset servo, each trims the other node's current)
   out_i, out_q --> rectifier I, Q --> agc_ota (filter, preset, start gear) --> ctrl --> loss_gm I and Q
   range_hi --> rcbank (R1, R2), agc_ota preset, loss_gm fixed loss (4 MHz range)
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

The extracted column is the spec table of `signoff run signoff/melquad.toml --only spec` of 2026-12-25 on the design revision that carries this table, with the drawn core extracted (Magic, capacitance only) in every bench; the clean-clone CI run of the same revision prints the same table. The schematic column is `make schematic` of the same day and revision, every bench on the schematic core; its ccii_port figures come from the same deck run by ngspice with the hierarchical net names kept (runs/schematic_port.sh, called by `make schematic`), since `signoff sim` rewrites them for the extracted core's flat names (signoff/pending, schematic_net_names). Figures are the worst over the three corners (tt, slow_cold, fast_hot) unless a corner is named. Mismatch rows use 20 fixed-seed samples at tt and were run on the extracted core only.

| Row | Limit | Schematic | Extracted | Status (extracted) |
|---|---|---|---|---|
| frequency_1m_typical | 0.95 to 1.05 MHz | 1.042 MHz | 0.981 MHz | met |
| frequency_4m_typical | 3.8 to 4.2 MHz | 4.230 MHz | 4.011 MHz | met |
| frequency_1m | 0.7 to 1.4 MHz | 0.843 to 1.326 MHz | 0.798 to 1.241 MHz | met |
| frequency_4m | 2.8 to 5.6 MHz | 3.420 to 5.373 MHz | 3.257 to 5.066 MHz | met |
| phase_error_1m | within 3 deg | 0.13 deg (fast_hot) | -0.28 deg (fast_hot) | met |
| phase_error_4m | within 3 deg | 1.25 deg (fast_hot) | 0.53 deg (fast_hot) | met |
| phase_error_4m_typical (goal) | within 1.5 deg | 1.01 deg | 0.36 deg | met |
| mismatch_phase_4m | within 3 deg, 3 sigma | not run | 0.68 deg | met |
| mismatch_imbalance_4m | within 4%, 3 sigma | not run | 3.21% | met |
| range_ratio | 3.84 to 4.16 | 4.048 to 4.057 | 4.079 to 4.084 | met |
| thd_1m | 1% | 0.64% (fast_hot) | 0.65% (fast_hot) | met |
| thd_4m | 1% | 0.35% (slow_cold) | 0.34% (slow_cold) | met |
| settle_1m, settle_4m | 40 us | 9.4 us, 7.8 us | 13.3 us, 8.0 us | met |
| amplitude_i_1m, amplitude_q_1m | 120 to 200 mV | 144.1 to 148.1 mV | 143.9 to 148.3 mV | met |
| amplitude_i_4m, amplitude_q_4m | 120 to 200 mV | 144.2 to 148.4 mV | 142.9 to 147.6 mV | met |
| amplitude_loop_1m, amplitude_loop_4m | 2% | 0.02%, 0.02% | 0.02%, 0.04% | met |
| power_1m, power_4m | 4 mW at tt | 2.58 mW | 2.58 mW | met |
| conveyor_pole | 115 MHz | 81.7 MHz (slow_cold) | 215.6 MHz (slow_cold) | met |
| conveyor_zout | 5 MOhm | 9.4 MOhm (fast_hot) | 10.2 MOhm (fast_hot) | met |
| rx_switch_1m | 300 Ohm | 174 Ohm (fast_hot) | 226 Ohm (fast_hot) | met |
| rx_switch_4m | 300 Ohm | 95 Ohm (fast_hot) | 100 Ohm (fast_hot) | met |
| conveyor_phase_margin | 45 deg | 64.0 deg (fast_hot) | 55.7 deg (fast_hot) | met |
| cm_rail_phase_margin | 45 deg | 56.0 deg (slow_cold) | 53.9 deg (slow_cold) | met |
| bias_startup | 2 us | 0.17 us | 0.11 us | met |
| mismatch_amplitude_i_1m, _q_1m (project rows) | 120 to 200 mV, every sample | not run | 132.3 to 162.3 mV | met |
| mismatch_amplitude_i_4m, _q_4m (project rows) | 120 to 200 mV, every sample | not run | 131.7 to 161.1 mV | met |
| conveyor_ring (project row) | 1 mV | 0 mV | 5e-05 mV | met |
| servo_zout (project row) | 20 MOhm | 35.7 MOhm (fast_hot) | 35.7 MOhm (fast_hot) | met |
| core_conveyor_pole (core alone, `signoff run signoff/melquad_core.toml`) | 115 MHz | 81.7 MHz (slow_cold) | 215.6 MHz (slow_cold) | met |

The specification sets the pole after extraction, and the MIM capacitors are drawn short for the extracted wiring, so the schematic core runs about 6% fast (frequency_4m_typical 4.230 MHz there) and its conveyor pole reads lower than the extracted one (81.7 MHz against 215.6 MHz at slow_cold); the cause of that pole difference is not found (doc/design_notes.rst, section 2). The node offsets of the 20 mismatch samples, read from each sample's run, are -16.6 mV to +4.1 mV in the 1 MHz range and -23.9 mV to +7.6 mV in the 4 MHz range, with the offset servo on each node. The model and logic rows wait for those parts. doc/design_notes.rst keeps each design failure met and its fix.

The core is 891.9 um by 96.0 um, 85619 um2 (LVS of `signoff run signoff/melquad_core.toml`), with DRC clean in both decks and LVS matching:

![melquad_core layout](doc/melquad_core.png)

The runs at the four crossing corners (`make crossings`) and the 200-sample mismatch run (`make mismatch200`), both on the extracted core and on this design revision, are recorded in doc/design_notes.rst, sections 5 and 6. The open items, each with its figure and reason, are listed in signoff/pending, which CI prints.

## 4 Use

The project needs the `signoff` sign-off command, xschem, ngspice, Magic, Netgen, KLayout and the sky130A PDK under `$PDK_ROOT`, with Python 3, NumPy and pytest. `.ci/run` installs NumPy and pytest in a venv under build/ and then calls the test command:

```
make check
```

It netlists the xschem cells into build/, draws the core with Magic (`make layout`), runs the pytest tests of the measurement code, prints signoff/pending and runs `signoff run signoff/melquad_core.toml` (DRC, LVS, extraction and the core's pole row) and `signoff run signoff/melquad.toml` (every row of the whole circuit on the extracted core, and the planted faults). Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. The wall time of the last clean-clone CI run is given in the closing note of the work that changed it. One bench at one corner runs with:

```
make bench BENCH=osc_4m CORNER=tt
```

Runs kept out of CI: `make schematic` (every bench on the schematic core, for the schematic column above), `make crossings` (the four crossing corners of runs/crossings.toml) and `make mismatch200` (200 mismatch samples of osc_1m and osc_4m at tt). `make picture` redraws doc/melquad_core.png from the extracted GDS.

## 5 Files

The project is laid out as follows.

| Path | Contents |
|---|---|
| cells/src/*.cir | Device lists of the leaf cells, from which cells/gen_sch.py writes the xschem schematics |
| cells/*.sch | Leaf cell schematics (generated, netlisted by the Makefile into build/) |
| spice/ | melquad_core and melquad, hand-written SPICE |
| layout/ | Magic script that draws melquad_core (`make layout`) and the script of its picture |
| runs/ | Configuration of the crossing corners and the schematic ccii_port script, both run outside CI |
| benches/ | ngspice benches, one for each bench of the sign-off configuration |
| melquad/ | Measurement code: coherent sine fit, THD, envelope and settling, and the spread of a mismatch run (`make mismatch200`) |
| tests/ | pytest tests of the measurement code; the records in tests/cases/ are generated by tests/cases/make_cases.py; tests/faults/ holds the planted faults, each a patch whose first lines say that it is a deliberate test bug |
| signoff/ | Sign-off configuration, locked limits and the pending list |
| doc/ | Design review, design notes and the picture of the core's layout |
