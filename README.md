# Melquad

Melquad is a transistor-level quadrature sine source on SKY130. It gives I and Q tones at 1 MHz or 4 MHz, selected by a pin, for the calibration of I/Q imbalance in a low-IF receiver. It is a two-CCII quadrature oscillator: two lossless integrators in a loop with one inversion, each a conveyor driving a switched resistor bank and integrating its Z current on a MIM capacitor. A signed loss transconductance, applied equally on node I and node Q, sets the amplitude. Because the loss leads both nodes by the same angle, the conveyors' common excess phase cancels and only the difference between the two stages appears as quadrature error.

Every analog block is transistors. The core (both conveyors, both resistor banks and both integrating capacitors) is drawn in Magic as one common-centroid leaf with node I and node Q shielded from each other, and every bench of the whole circuit simulates its extracted netlist. A transistor comparator with hysteresis squares out_i into clk_i, and a SystemVerilog sequencer clocked by clk_i raises ready a fixed count of clk_i cycles after enable or a change of range; the whole-circuit benches run that RTL inside ngspice through d_cosim and Icarus, and the stock OpenROAD flow places and routes it on sky130hd. A Python model (model/) predicts the frequency, phase error and imbalance of the 4 MHz range from block simulations of the extracted core at each corner, and estimates its phase noise. The datasheet is doc/datasheet.rst.

Every binding row of the specification (transistor, extracted, model and logic) is met at the three corners of CI, and both sign-off configurations end SIGNOFF PASS: in the clean-clone CI of 2026-12-26, whose figures section 3 gives, and in that of 2026-12-27 on the present benches, which run the same circuit with KLU, with ngspice's usual truncation-error tolerance in place of the tighter one that it gives a deck with XSPICE devices, and with a 1 ps input bridge for the sequencer (doc/design_notes.rst, section 14). The stretch phase-noise row is printed as missed and gates nothing. The open items, each with its figure and reason, are listed in signoff/pending: the conveyor at three crossing corners, the imbalance margin that the budget aimed for, the stretch phase-noise row, the first enable after power-up, which no bench runs, and the cost of CI against the budget of a third, which a 2-core machine would still not finish.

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
   out_q --> squarer (the same, clock unused, so out_q carries the same load)
   clk_i, en, range_hi --> sequencer (RTL, counts 20 or 80 cycles) --> ready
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
| en | input | High runs the oscillator, low powers it down and holds the nodes at the rail. Hold it low until vdd is within 1.71 V to 1.89 V; en tied to the supply is not supported |
| range_hi | input | 1 selects 4 MHz, 0 selects 1 MHz, and may change while running |
| iref | input | 10 uA sunk by the bench |
| vref | input | 0.6 V, gate load only |
| out_i, out_q | output | Buffered I and Q, for 2 pF and 5 kOhm through 1 nF |
| clk_i | output | Square wave from vss to vdd, rising within 15.6 ns of out_i's rising crossing of its mean in the 4 MHz range (squarer_delay); 7.3 ns at tt in the CI run of section 3 |
| ready | output | Rises 20 clk_i cycles (1 MHz range) or 80 (4 MHz range) after enable or a change of range_hi, plus two to four synchroniser cycles, and falls at once on a change of range_hi. It is a count and does not sense the amplitude |

## 3 Results

The extracted column is the spec table of the clean-clone `.ci/run` of 2026-12-26 on this design revision (SIGNOFF PASS for melquad_core and for melquad, faults 4 of 4 and 1 of 1 caught, 62 min 33 s of wall time on 8 cores on a faster machine), with the drawn core extracted (Magic, capacitance only) in every bench and every other analog block as its schematic. The schematic column is `make schematic` of 2026-12-25 on the revision before the squarer and sequencer (design revision 4e615a4), every bench on the schematic core; it was not run again, because the squarer and sequencer leave the core and its blocks as they were. Figures are the range over the three corners (tt, slow_cold, fast_hot) unless a corner is named. Mismatch rows use 20 fixed-seed samples at tt, on the extracted core only. The datasheet (doc/datasheet.rst) gives every row at each corner with its source. The clean-clone `.ci/run` of 2026-12-27 on the present benches (KLU, ngspice's usual truncation-error tolerance, a 1 ps input bridge for the sequencer) ended SIGNOFF PASS for both configurations, with faults 4 of 4 and 1 of 1 caught and 232 pytest tests passed; its figures differ from this column by about 0.001 deg of phase error, 0.003% of THD and 0.15 us of settling at most, with ready_clear as noted below (doc/datasheet.rst, section 4).

| Row | Limit | Schematic (4e615a4) | Extracted | Status (extracted) |
|---|---|---|---|---|
| frequency_1m_typical | 0.95 to 1.05 MHz | 1.043 MHz | 0.981 MHz | met |
| frequency_4m_typical | 3.8 to 4.2 MHz | 4.214 MHz | 3.992 MHz | met |
| frequency_1m | 0.7 to 1.4 MHz | 0.843 to 1.327 MHz | 0.797 to 1.24 MHz | met |
| frequency_4m | 2.8 to 5.6 MHz | 3.41 to 5.35 MHz | 3.25 to 5.04 MHz | met |
| phase_error_1m | within 3 deg | -0.01 to 0.03 deg | 0.03 to 0.09 deg | met |
| phase_error_4m | within 3 deg | 0.16 to 0.19 deg | -0.09 to -0.04 deg | met |
| phase_error_4m_typical (goal) | within 1.5 deg | 0.19 deg | -0.04 deg | met |
| mismatch_phase_4m | within 3 deg, 3 sigma | not run | -0.44 deg | met |
| mismatch_imbalance_4m | within 4%, 3 sigma | not run | -3.99% (-3.70% over 200 samples, `make mismatch200`); -3.985% in CI of 2026-12-27 | met, short of the budget's margin (signoff/pending) |
| range_ratio | 3.84 to 4.16 | 4.02 to 4.04 | 4.06 to 4.07 | met |
| thd_1m | 1% | 0.38% (fast_hot) | 0.41% (slow_cold) | met |
| thd_4m | 1% | 0.32% (slow_cold) | 0.29% (slow_cold) | met |
| settle_1m, settle_4m | 40 us | 10.1 us, 10.3 us (slow_cold) | 10.6 us (slow_cold), 7.6 us (tt) | met |
| amplitude_i_1m, amplitude_q_1m | 120 to 200 mV | 144.1 to 148.4 mV | 143.3 to 148.4 mV | met |
| amplitude_i_4m, amplitude_q_4m | 120 to 200 mV | 144.7 to 147.9 mV | 142.6 to 147.6 mV | met |
| amplitude_loop_1m, amplitude_loop_4m | 2% | 0.01%, 0.03% | 0.03%, 0.04% | met |
| power_1m, power_4m | 4 mW at tt | 2.58 mW | 2.66 mW, 2.65 mW | met |
| conveyor_pole | 115 MHz | 78.4 MHz (slow_cold) | 221.7 MHz (slow_cold) | met |
| conveyor_zout | 5 MOhm | 10.3 MOhm (fast_hot) | 10.2 MOhm (fast_hot) | met |
| rx_switch_1m | 300 Ohm | 231 Ohm (fast_hot) | 226 Ohm (fast_hot) | met |
| rx_switch_4m | 300 Ohm | 107 Ohm (fast_hot) | 100 Ohm (fast_hot) | met |
| conveyor_phase_margin | 45 deg | 61.9 deg (fast_hot) | 51.8 deg (fast_hot) | met |
| cm_rail_phase_margin | 45 deg | 55.9 deg (slow_cold) | 53.4 deg (slow_cold) | met |
| bias_startup | 2 us | 0.17 us | 0.11 us | met |
| model_frequency (model against extracted) | within 3% | not run | -0.29% to -0.16% | met |
| phase_noise_4m (stretch, model estimate) | -100 dBc/Hz | not run | -96.0 to -91.4 dBc/Hz | missed, gates nothing (signoff/pending) |
| logic_bench (RTL, Icarus) | 0 failures | not run | 0 of 181926 checks | met |
| logic_reset (RTL, Icarus) | 0 unknown outputs | not run | 0 of 421 checks | met |
| logic_routed (OpenROAD, sky130hd) | 0 violations | not run | 0 | met |
| logic_setup, logic_hold (slow and fast Liberty, 5% derate) | 0 ns | not run | 7.67 ns, 0.107 ns | met |
| mismatch_amplitude_i_1m, _q_1m (project rows) | 120 to 200 mV, every sample | not run | 132.5 to 161.8 mV | met |
| mismatch_amplitude_i_4m, _q_4m (project rows) | 120 to 200 mV, every sample | not run | 131.6 to 161.1 mV | met |
| mismatch_thd_i_1m, _q_1m (project rows) | 1%, every sample | not run | 0.09% to 0.34% | met |
| node_coupling (project row, extracted wiring) | 2 fF | not run | 0.91 fF | met |
| conveyor_ring (project row) | 1 mV | 0 mV | 5e-05 mV | met |
| conveyor_damping (project row) | 23% | 9.1% (slow_cold) | 20.9% (fast_hot) | met |
| servo_zout (project row) | 20 MOhm | 35.7 MOhm (fast_hot) | 35.7 MOhm (fast_hot) | met |
| ready_margin_1m, ready_margin_4m (project rows) | ready after the settling | not run | 12.8 us, 12.8 us or more (fast_hot) | met |
| mismatch_ready_margin_1m, _4m (project rows) | ready after the settling, every sample | not run | 15.8 us, 16.8 us or more | met |
| ready_time_1m, ready_time_4m (project rows) | 40 us | not run | 32.3 us, 31.6 us (slow_cold) | met from the benches' start; seen past 40 us on the first enable after power-up, which no bench runs (signoff/pending) |
| ready_clear (project row) | 100 ns | not run | 4.2 ns; 3.1 ns to 3.3 ns with the 1 ps input bridge (CI of 2026-12-27) | met |
| ready_margin_after_switch (project row) | ready after the settling | not run | 19.0 us or more (fast_hot) | met |
| squarer_delay (project row, squarer bench) | within 15.6 ns at 4 MHz | 6.4 to 7.6 ns | same bench | met |
| squarer_duty (project row) | 45% to 55% | 50.4% to 50.9% | same bench | met |
| squarer_hysteresis (project row) | 3 to 25 mV | 9.1 to 10.2 mV | same bench | met |
| squarer_min_amplitude (project row) | 25 mV | 8.1 mV (slow_cold) | same bench | met |
| squarer_supply (project row) | 25 uA | 22.8 uA (fast_hot) | same bench | met |
| core_conveyor_pole (core alone, `signoff run signoff/melquad_core.toml`) | 115 MHz | not run | 221.7 MHz (slow_cold) | met |

The squarer's bench drives the schematic squarer through the schematic bias and buffer cells and does not use the core, so its figures, from the same CI run, stand in the schematic column. The model predicts the 4 MHz frequency within 0.3% of the transistors at each corner (3.983 MHz against 3.992 MHz at tt). Its phase error reads -0.27 deg against the transistors' -0.04 deg at tt, and its imbalance -0.89% against -0.59%, both within the model's misses recorded in doc/design_notes.rst, section 9.4.

The sequencer is 48 standard cells, 668 um2, on a 60 um by 60 um block routed by the stock flow (`make logic-flow`). In the whole circuit, from the benches' start (en rising with the supply up and the outputs at their resting level, each load's 1 nF charged), ready rises 19.8 us to 32.3 us after enable, 12.8 us or more after the amplitude has settled, and falls 4.2 ns after a change of range_hi (CI, extracted core; 3.1 ns to 3.3 ns with the present 1 ps input bridge, CI of 2026-12-27). The first enable after power-up is slower, and no bench runs it: the amplitude loop reads the outputs' rising DC as a tone, the tone dies out once and grows again and settles later, and ready has been seen to rise more than 40 us after enable, and before the amplitude had settled at ss, 1.71 V, -40 C with low R and C in the 4 MHz range.

The schematic core reads a lower conveyor pole than the extracted one (78.4 MHz against 215 MHz at slow_cold), because the drawn wiring on X and on the unselected bank string adds about 164 fF of X capacitance, whose current the Z mirrors copy as a phase lead (doc/design_notes.rst, section 7.2); the specification sets the pole after extraction. The MIM capacitors are drawn short for the extracted wiring, so the schematic core runs about 5% fast.

The core is 897.5 um by 134.2 um, 120439 um2 (`signoff extract`), with DRC clean in both decks and LVS matching. Node I and node Q are joined by 0.91 fF of wiring, and x1 and x2 carry 66.4 fF and 67.3 fF:

![melquad_core layout](doc/melquad_core.png)

The runs at the six crossing corners (`make crossings` of every bench on revision 4e615a4, and osc_1m and osc_4m again on this revision), the conveyor's phase parts, the second harmonic under mismatch, the buffer crosstalk and the cold start, the attempts on the Z- path's matching, the squarer and sequencer and the model's sensitivities are recorded in doc/design_notes.rst, sections 5, 7, 10, 11, 12, 13 and 9. `make mismatch200` (section 6) read mismatch_phase_4m -0.36 deg and mismatch_imbalance_4m -3.70% at 3 sigma over 200 samples, and no THD over 1% in either range; it was run on the revision before the longer bias-ready delay and before the squarer and sequencer. The open items, each with its figure and reason, are listed in signoff/pending, which CI prints.

## 4 Use

The project needs the `signoff` sign-off command, xschem, ngspice (with its XSPICE code models and d_cosim), Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Magic, Netgen, KLayout and the sky130A PDK under `$PDK_ROOT`, with Python 3, NumPy, matplotlib and pytest. `signoff` is the project's sign-off, and only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list. `.ci/run` installs GNU time and PyYAML for the flow, puts NumPy, matplotlib and pytest in a venv under build/, and then calls the test command:

```
make check
```

It netlists the xschem cells into build/, compiles the sequencer's RTL for d_cosim (build/sequencer.vvp), draws the core with Magic (`make layout`), runs the pytest tests of the measurement, plot and model code, prints signoff/pending and runs `signoff run signoff/melquad_core.toml` (DRC, LVS, extraction and the core's pole row) and `signoff run signoff/melquad.toml` (every row of the whole circuit and of the model on the extracted core, the squarer's bench, the sequencer's testbench, reset test and OpenROAD flow, and the planted faults). `make logic-bench` and `make logic-flow` run the sequencer's two command benches alone. The last clean-clone `.ci/run` (2026-12-27) took 1 h 1 min 39 s of wall time and 24786 s of CPU on 8 cores, its longest run 9.7 min (doc/design_notes.rst, section 14.6). One bench at one corner runs with:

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
| rtl/ | The sequencer, SystemVerilog |
| logic/ | The sequencer's self-checking testbench, its behavioural model and the reset test (Icarus) |
| flow/ | The sequencer's OpenROAD flow settings, constraints and the script that runs the stock flow for sky130hd and times the routed block |
| layout/ | Magic script that draws melquad_core (`make layout`) and the script of its picture |
| runs/ | Configuration of the crossing corners, run outside CI |
| benches/ | ngspice benches, one for each deck bench of the sign-off configuration |
| melquad/ | Measurement code: coherent sine fit, THD and harmonics, envelope and settling, the spread of a mismatch run (`make mismatch200`), and the datasheet's plots (`make plots`) |
| model/ | The oscillator model, its characterisation decks and the command bench `model` |
| tests/ | pytest tests of the measurement code and the model; the records in tests/cases/ are generated by tests/cases/make_cases.py and the model's parameter files by tests/cases/model/make_cases.py and the run folder of the plots' tests by tests/cases/plots/make_cases.py; tests/faults/ holds the planted faults, each a patch whose first lines say that it is a deliberate test bug |
| signoff/ | Sign-off configuration, locked limits and the pending list |
| doc/ | Datasheet, its tables (generated by doc/results.py from a sign-off run) and plots, design review, design notes and the picture of the core's layout |
