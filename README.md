# Melquad

Melquad is a transistor-level quadrature sine source on SKY130. It gives I and Q tones at 1 MHz or 4 MHz, selected by a pin, for the calibration of I/Q imbalance in a low-IF receiver. It is a two-CCII quadrature oscillator: two lossless integrators in a loop with one inversion, each a conveyor driving a switched resistor bank and integrating its Z current on a MIM capacitor. A signed loss transconductance, applied equally on node I and node Q, sets the amplitude. Because the loss leads both nodes by the same angle, the conveyors' common excess phase cancels and only the difference between the two stages appears as quadrature error.

Every analog block is transistors. The core (both conveyors, both resistor banks and both integrating capacitors) is drawn in Magic as one common-centroid leaf with node I and node Q shielded from each other, and every bench of the whole circuit simulates its extracted netlist. A Python model (model/) predicts the frequency, phase error and imbalance of the 4 MHz range from block simulations of the extracted core at each corner, and estimates its phase noise. Every binding transistor, extracted and model row of the specification is met at the three corners of CI; the stretch phase-noise row is not. The open items, among them the conveyor at three crossing corners and the stretch phase-noise row, are listed in signoff/pending. The sequencer and the datasheet are still to come.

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
   out_i, out_q --> rectifier I, Q --> agc_ota (filter with a second pole, preset, start gear) --> ctrl --> loss_gm I and Q
   out_i --> squarer (comparator with hysteresis against the low-passed out_i) --> clk_i
   range_hi --> rcbank (R1, R2), agc_ota preset, loss_gm fixed loss (4 MHz range)
   en, iref --> bias (beta multiplier, bias-ready delay); iref --> each buffer's own bias diode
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
| clk_i | output | Square wave in phase with I, vss to vdd |

The ready pin comes with the sequencer, which is not built yet.

## 3 Results

The extracted column is the spec table of the clean-clone `.ci/run` of 2026-12-26 at commit 4e615a4, the design revision that carries this table (SIGNOFF PASS for melquad_core, SIGNOFF OPEN for melquad with 39 of 44 rows met and the five logic rows open), with the drawn core extracted (Magic, capacitance only) in every bench. The schematic column is `make schematic` of the same day on the same design, every bench on the schematic core with `signoff sim --schematic`. Figures are the range over the three corners (tt, slow_cold, fast_hot) unless a corner is named. Mismatch rows use 20 fixed-seed samples at tt and were run on the extracted core only.

| Row | Limit | Schematic | Extracted | Status (extracted) |
|---|---|---|---|---|
| frequency_1m_typical | 0.95 to 1.05 MHz | 1.043 MHz | 0.981 MHz | met |
| frequency_4m_typical | 3.8 to 4.2 MHz | 4.214 MHz | 3.991 MHz | met |
| frequency_1m | 0.7 to 1.4 MHz | 0.843 to 1.327 MHz | 0.797 to 1.24 MHz | met |
| frequency_4m | 2.8 to 5.6 MHz | 3.41 to 5.35 MHz | 3.25 to 5.03 MHz | met |
| phase_error_1m | within 3 deg | -0.01 to 0.03 deg | 0.03 to 0.09 deg | met |
| phase_error_4m | within 3 deg | 0.16 to 0.19 deg | -0.09 to -0.04 deg | met |
| phase_error_4m_typical (goal) | within 1.5 deg | 0.19 deg | -0.04 deg | met |
| mismatch_phase_4m | within 3 deg, 3 sigma | not run | -0.44 deg | met |
| mismatch_imbalance_4m | within 4%, 3 sigma | not run | -3.98% (-3.70% over 200 samples, `make mismatch200`) | met, with little margin (signoff/pending) |
| range_ratio | 3.84 to 4.16 | 4.02 to 4.04 | 4.06 to 4.07 | met |
| thd_1m | 1% | 0.38% (fast_hot) | 0.41% (slow_cold) | met |
| thd_4m | 1% | 0.32% (slow_cold) | 0.29% (slow_cold) | met |
| settle_1m, settle_4m | 40 us | 10.1 us, 10.3 us (slow_cold) | 10.6 us (slow_cold), 7.6 us (tt) | met |
| amplitude_i_1m, amplitude_q_1m | 120 to 200 mV | 144.1 to 148.4 mV | 143.5 to 148.5 mV | met |
| amplitude_i_4m, amplitude_q_4m | 120 to 200 mV | 144.7 to 147.9 mV | 142.6 to 147.6 mV | met |
| amplitude_loop_1m, amplitude_loop_4m | 2% | 0.01%, 0.03% | 0.01%, 0.03% | met |
| power_1m, power_4m | 4 mW at tt | 2.58 mW | 2.58 mW, 2.57 mW | met |
| conveyor_pole | 115 MHz | 78.4 MHz (slow_cold) | 221.7 MHz (slow_cold) | met |
| conveyor_zout | 5 MOhm | 10.3 MOhm (fast_hot) | 10.2 MOhm (fast_hot) | met |
| rx_switch_1m | 300 Ohm | 231 Ohm (fast_hot) | 226 Ohm (fast_hot) | met |
| rx_switch_4m | 300 Ohm | 107 Ohm (fast_hot) | 100 Ohm (fast_hot) | met |
| conveyor_phase_margin | 45 deg | 61.9 deg (fast_hot) | 51.8 deg (fast_hot) | met |
| cm_rail_phase_margin | 45 deg | 55.9 deg (slow_cold) | 53.4 deg (slow_cold) | met |
| bias_startup | 2 us | 0.17 us | 0.11 us | met |
| model_frequency (model against extracted) | within 3% | not run | -0.26% to -0.15% | met |
| phase_noise_4m (stretch, model estimate) | -100 dBc/Hz | not run | -96.0 to -91.4 dBc/Hz | missed, gates nothing (signoff/pending) |
| mismatch_amplitude_i_1m, _q_1m (project rows) | 120 to 200 mV, every sample | not run | 132.7 to 162.0 mV | met |
| mismatch_amplitude_i_4m, _q_4m (project rows) | 120 to 200 mV, every sample | not run | 131.6 to 161.1 mV | met |
| mismatch_thd_i_1m, _q_1m (project rows) | 1%, every sample | not run | 0.09% to 0.34% | met |
| node_coupling (project row, extracted wiring) | 2 fF | not run | 0.91 fF | met |
| conveyor_ring (project row) | 1 mV | 0 mV | 5e-05 mV | met |
| conveyor_damping (project row) | 23% | 9.1% (slow_cold) | 20.9% (fast_hot) | met |
| servo_zout (project row) | 20 MOhm | 35.7 MOhm (fast_hot) | 35.7 MOhm (fast_hot) | met |
| core_conveyor_pole (core alone, `signoff run signoff/melquad_core.toml`) | 115 MHz | not run | 221.7 MHz (slow_cold) | met |

The model predicts the 4 MHz frequency within 0.3% of the transistors at each corner (3.983 MHz against 3.991 MHz at tt). Its phase error reads -0.27 deg against the transistors' -0.04 deg at tt, and its imbalance -0.89% against -0.59%, both within the model's misses recorded in doc/design_notes.rst, section 9.4.

The schematic core reads a lower conveyor pole than the extracted one (78.4 MHz against 215 MHz at slow_cold), because the drawn wiring on X and on the unselected bank string adds about 164 fF of X capacitance, whose current the Z mirrors copy as a phase lead (doc/design_notes.rst, section 7.2); the specification sets the pole after extraction. The MIM capacitors are drawn short for the extracted wiring, so the schematic core runs about 5% fast. The model column of the model rows compares the Python model with osc_4m's deck run in the same bench on the same extracted netlist (doc/design_notes.rst, section 9).

The core is 897.5 um by 134.2 um, 120439 um2 (`signoff extract`), with DRC clean in both decks and LVS matching. Node I and node Q are joined by 0.91 fF of wiring, and x1 and x2 carry 66.4 fF and 67.3 fF:

![melquad_core layout](doc/melquad_core.png)

The runs at the six crossing corners (`make crossings`, every bench of this revision, both ranges starting and settling within 10.5 us at each), the conveyor's phase parts, the second harmonic under mismatch, the buffer crosstalk and the cold start, the attempts on the Z- path's matching and the model's sensitivities are recorded in doc/design_notes.rst, sections 5, 7, 10, 11, 12 and 9. `make mismatch200` (section 6) read mismatch_phase_4m -0.36 deg and mismatch_imbalance_4m -3.70% at 3 sigma over 200 samples, and no THD over 1% in either range; it was run on the revision before the longer ready delay, which moves the settled figures at tt by 0.03% or less. The open items, each with its figure and reason, are listed in signoff/pending, which CI prints.

## 4 Use

The project needs the `signoff` sign-off command, xschem, ngspice, Magic, Netgen, KLayout and the sky130A PDK under `$PDK_ROOT`, with Python 3, NumPy and pytest. `signoff` is the project's sign-off, and only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list. `.ci/run` installs NumPy and pytest in a venv under build/ and then calls the test command:

```
make check
```

It netlists the xschem cells into build/, draws the core with Magic (`make layout`), runs the pytest tests of the measurement code and of the model, prints signoff/pending and runs `signoff run signoff/melquad_core.toml` (DRC, LVS, extraction and the core's pole row) and `signoff run signoff/melquad.toml` (every row of the whole circuit and of the model on the extracted core, and the planted faults). The wall time of the last clean-clone CI run is given in the closing note of the work that changed it. One bench at one corner runs with:

```
make bench BENCH=osc_4m CORNER=tt
```

Runs kept out of CI: `make schematic` (every bench on the schematic core with `signoff sim --schematic`, for the schematic column above; it exits non-zero because the schematic core misses rows that the specification sets after extraction), `make crossings` (the six crossing corners of runs/crossings.toml), `make mismatch200` (200 mismatch samples of osc_1m and osc_4m at tt) and `make sensitivities` (the model's phase-error and imbalance slopes from the parameters of a model run). `make picture` redraws doc/melquad_core.png from the extracted GDS.

`make plots` installs matplotlib into build/venv and draws the datasheet's curves into doc/ from the run folders named by RUN (a whole `signoff run signoff/melquad.toml`, by default build/signoff/melquad), CROSSINGS (build/signoff/crossings) and MISMATCH (build/signoff/mismatch200). It draws the following pictures, each of which names the run and the core netlist that it comes from.

| Picture | Contents | Source |
|---|---|---|
| startup.png, startup_1m.png | out_i, out_q and ready from the enable edge, with the settling time that melquad.post printed | RUN, osc_4m and osc_1m at tt |
| spectrum.png | Spectrum of out_i in dBc over the whole cycles of the last 10 us, harmonics 2 to 9 marked, with the THD that melquad.post printed | RUN, osc_1m and osc_4m at tt |
| corners.png | Phase error and amplitude of I and Q at each CI corner and crossing, with the specification's limits | RUN and CROSSINGS, values.csv |
| mismatch.png, mismatch_1m.png | Histograms of phase error and imbalance, with the mean, the mean plus and minus 3 sigma and, at 4 MHz, the specification's limits | MISMATCH, each sample's post.log |

A plot whose run lacks a column, a row or a sample's figures is not drawn, and its old picture is removed. The target then exits non-zero.

## 5 Files

The project is laid out as follows.

| Path | Contents |
|---|---|
| cells/src/*.cir | Device lists of the leaf cells, from which cells/gen_sch.py writes the xschem schematics |
| cells/*.sch | Leaf cell schematics (generated, netlisted by the Makefile into build/) |
| spice/ | melquad_core and melquad, hand-written SPICE |
| layout/ | Magic script that draws melquad_core (`make layout`) and the script of its picture |
| runs/ | Configuration of the crossing corners, run outside CI |
| benches/ | ngspice benches, one for each deck bench of the sign-off configuration |
| melquad/ | Measurement code: coherent sine fit, THD and harmonics, envelope and settling, the spread of a mismatch run (`make mismatch200`), and the datasheet's plots (`make plots`) |
| model/ | The oscillator model, its characterisation decks and the command bench `model` |
| tests/ | pytest tests of the measurement code and the model; the records in tests/cases/ are generated by tests/cases/make_cases.py and the model's parameter files by tests/cases/model/make_cases.py and the run folder of the plots' tests by tests/cases/plots/make_cases.py; tests/faults/ holds the planted faults, each a patch whose first lines say that it is a deliberate test bug |
| signoff/ | Sign-off configuration, locked limits and the pending list |
| doc/ | Design review, design notes, the picture of the core's layout and the datasheet's plots |
