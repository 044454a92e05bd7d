# =============================================================================
# bench.py        Model against the 4 MHz transistor circuit
# =============================================================================

import math
import os
import sys
from pathlib import Path

from melquad.fit import MeasurementError, coherent_fit, phase_difference, read_wave
from melquad.post import ANALYSIS_SPAN, OUTPUTS, analyse
from model import characterise, oscillator, parameters
from model.characterise import SimulationError
from model.parameters import ParameterError

NOMINAL_MHZ = 4.0
ENABLE_US   = 1.0
FILE        = "parameters.json"


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set, so this is not a signoff run")
    return value


# -----------------------------------------------------------------------------
# Transistor circuit
# -----------------------------------------------------------------------------

def transistor_figures(folder):
    time, signals = read_wave(Path(folder) / "wave.txt", OUTPUTS)
    run = analyse(time, signals, NOMINAL_MHZ, ENABLE_US)

    # The model's sign holds for Q leading I, which the loop's one inversion
    # gives. A reversed rotation reads the same magnitude, so it is caught here.
    fits = coherent_fit(time, signals, ANALYSIS_SPAN)
    if phase_difference(fits["out_i"], fits["out_q"]) > 0:
        raise MeasurementError("I leads Q in the transistor run, the rotation is reversed")
    return run


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

def run_bench():
    folder = Path(environment("SIGNOFF_DIR"))
    header = Path(environment("SIGNOFF_HEADER"))
    netlist = Path(environment("SIGNOFF_NETLIST"))
    corner = environment("SIGNOFF_CORNER")

    # transient and core together, two ngspice runs at most
    transient = characterise.start("transient", folder / "transient", characterise.compose(
        characterise.OSCILLATOR, header, netlist, top_level=True))
    try:
        core = characterise.start("core", folder / "core", characterise.compose(
            characterise.DECKS / "core.sp", header, netlist))
        characterise.finish(core, marker="core_done")
        transient_figures = characterise.finish(transient)
    finally:
        characterise.stop(transient)
    ctrl = characterise.figure(transient_figures, "ctrl_avg", "transient")

    # node loads at the loop's settled ctrl
    nodes = characterise.start("nodes", folder / "nodes", characterise.compose(
        characterise.DECKS / "nodes.sp", header, netlist, parameters={"ctrl": ctrl}))
    characterise.finish(nodes, marker="nodes_done")
    return evaluate(folder, corner, netlist)


def evaluate(folder, corner, netlist):
    """Model and transistor figures from the runs in folder."""
    wires = characterise.wiring(netlist)
    core_figures = characterise.log_figures(folder / "core", "core", "core_done")
    transient_figures = characterise.log_figures(folder / "transient", "transient")
    ctrl = characterise.figure(transient_figures, "ctrl_avg", "transient")
    circuit = transistor_figures(folder / "transient")

    tone = circuit.freq_mhz * 1e6
    measured = characterise.parameters(
        corner, folder / "core", core_figures, folder / "nodes",
        wires["coupling_iq_ff"] * 1e-15,
        (circuit.amplitude_i_mv * 1e-3, circuit.amplitude_q_mv * 1e-3), tone)
    parameters.save(measured, folder / FILE)
    model = parameters.load(folder / FILE)
    prediction = oscillator.predict(model)
    node_noise = characterise.node_noise(folder / "nodes")
    f0 = prediction.frequency_hz

    figures = [
        ("freq_error_pct",        100 * (f0 / tone - 1)),
        ("model_freq_mhz",        f0 / 1e6),
        ("freq_mhz",              circuit.freq_mhz),
        ("model_phase_error_deg", prediction.phase_error_deg),
        ("phase_error_deg",       circuit.phase_error_deg),
        ("model_imbalance_pct",   prediction.imbalance_pct),
        ("imbalance_pct",         circuit.imbalance_pct),
        ("phase_noise_dbc",       prediction.phase_noise_dbc),
        ("phase_noise_nodes_dbc", oscillator.phase_noise_dbc(model, f0, noises=node_noise)),
    ]
    figures += list(wires.items())
    figures += [
        ("stage_term_deg",        prediction.stage_term_deg),
        ("node_term_deg",         prediction.node_term_deg),
        ("coupling_term_deg",     prediction.coupling_term_deg),
        ("buffer_term_deg",       prediction.buffer_term_deg),
        ("model_node_imbalance_pct", prediction.node_imbalance_pct),
        ("common_loss_us",        1e6 * prediction.common_loss_s),
        ("ctrl_v",                ctrl),
    ]
    for k, name in ((0, "i"), (1, "q")):
        figures += [
            (f"cap_node_{name}_ff", 1e15 * oscillator.node_value(model, k, "capacitance", f0)),
            (f"g_node_{name}_us",   1e6 * oscillator.node_value(model, k, "conductance", f0)),
            (f"amplitude_node_{name}_mv", 1e3 * model.nodes[k].amplitude),
        ]
    for k, stage in enumerate(model.stages):
        phase = prediction.stages[k]
        figures += [
            (f"rx{k + 1}_ohm",            stage.rx_ohm),
            (f"rail{k + 1}_ohm",          stage.rail_ohm),
            (f"z_gain{k + 1}",            stage.z_gain),
            (f"stage_gain{k + 1}",        abs(oscillator.at(stage.net, model.frequencies, f0))),
            (f"zout{k + 1}_mohm",         1e-6 / stage.z_conductance[0]),
            (f"follower_lag{k + 1}_deg",  phase.follower_lag_deg),
            (f"mirror_lag{k + 1}_deg",    phase.mirror_lag_deg),
            (f"x_lead{k + 1}_deg",        phase.x_lead_deg),
            (f"net_lag{k + 1}_deg",       phase.net_lag_deg),
            (f"z_noise{k + 1}_pa_rthz",   1e12 * oscillator.at(stage.z_noise, model.frequencies, f0)),
        ]
    for name, value in figures:
        if not math.isfinite(value):
            raise ParameterError(f"{name} is not a finite number")
    return figures


def main():
    try:
        figures = run_bench()
    except (SimulationError, ParameterError, MeasurementError, OSError) as error:
        print(f"model.bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
