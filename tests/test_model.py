# =============================================================================
# test_model.py        Oscillator model equations and parameter file
# =============================================================================

import math
from pathlib import Path

import numpy as np
import pytest

from model import characterise, oscillator, parameters, sensitivity
from model.characterise import SimulationError
from model.parameters import Node, ParameterError, Parameters, Stage

CASES       = Path(__file__).resolve().parent / "cases" / "model"
FREQUENCIES = np.array([1e3, 1e6, 2e6, 3e6, 4e6, 5e6, 6e6, 8e6])
CAPACITANCE = 4e-12
GAIN        = 2 * math.pi * 4e6 * CAPACITANCE
AMPLITUDE   = 0.16
NOISE       = 8e-12


# -----------------------------------------------------------------------------
# Flat parameters with closed-form answers
# -----------------------------------------------------------------------------

def flat(value):
    return np.full(len(FREQUENCIES), value, dtype=complex if isinstance(value, complex) else float)


def stage(gain=GAIN, z_gain=1.0, lag_deg=0.0, follower_deg=0.0, mirror_deg=0.0,
          magnitude=1.0, noise=NOISE):
    return Stage(drawn_ohm=z_gain / gain - 80.0, rx_ohm=70.0, rail_ohm=10.0, z_gain=z_gain,
                 follower=flat(complex(np.exp(-1j * math.radians(follower_deg)))),
                 mirror=flat(complex(np.exp(-1j * math.radians(mirror_deg)))),
                 net=flat(complex(magnitude * np.exp(-1j * math.radians(lag_deg)))),
                 z_conductance=flat(1e-7), z_noise=flat(noise))


def node(capacitance=CAPACITANCE, conductance=0.0, buffer=0.9, cross=0.0, amplitude=AMPLITUDE):
    return Node(conductance=flat(conductance), capacitance=flat(capacitance),
                buffer=flat(complex(buffer)), buffer_cross=flat(complex(cross)),
                amplitude=amplitude)


def model(stages=None, nodes=None, coupling=0.0):
    return Parameters(corner="tt", frequencies=FREQUENCIES, coupling=coupling,
                      stages=tuple(stages or (stage(), stage())),
                      nodes=tuple(nodes or (node(), node())))


# -----------------------------------------------------------------------------
# Frequency
# -----------------------------------------------------------------------------

def test_frequency_of_equal_stages():
    assert oscillator.frequency(model()) == pytest.approx(4e6, rel=1e-9)


@pytest.mark.parametrize("order", [0, 1])
def test_frequency_of_unequal_stages_and_nodes(order):
    stages = [stage(gain=1.2 * GAIN, z_gain=1.03), stage(gain=0.9 * GAIN, z_gain=0.98)]
    nodes = [node(capacitance=1.1 * CAPACITANCE), node(capacitance=0.95 * CAPACITANCE)]
    if order:
        stages.reverse()
        nodes.reverse()
    expected = math.sqrt(1.2 * 0.9 / (1.1 * 0.95)) * 4e6
    assert oscillator.frequency(model(stages, nodes)) == pytest.approx(expected, rel=1e-9)


def test_frequency_takes_each_stage_gain_at_the_tone():
    stages = [stage(magnitude=1.02), stage(magnitude=1.01)]
    expected = math.sqrt(1.02 * 1.01) * 4e6
    assert oscillator.frequency(model(stages)) == pytest.approx(expected, rel=1e-9)


def test_frequency_outside_the_characterised_band_fails():
    with pytest.raises(ParameterError, match="outside"):
        oscillator.frequency(model(nodes=[node(capacitance=CAPACITANCE / 9), node()]))


# -----------------------------------------------------------------------------
# Phase error
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("lags, expected", [((2.0, 0.5), 0.75), ((0.5, 2.0), -0.75)])
def test_phase_error_is_half_the_difference_of_stage_lags(lags, expected):
    prediction = oscillator.predict(model([stage(lag_deg=lags[0]), stage(lag_deg=lags[1])]))
    assert prediction.phase_error_deg == pytest.approx(expected, abs=1e-9)
    assert prediction.node_term_deg == pytest.approx(0.0, abs=1e-12)


def test_common_excess_phase_cancels():
    prediction = oscillator.predict(model([stage(lag_deg=3.0), stage(lag_deg=3.0)]))
    assert prediction.phase_error_deg == pytest.approx(0.0, abs=1e-12)
    expected_loss = math.radians(3.0) * 2 * math.pi * 4e6 * CAPACITANCE
    assert prediction.common_loss_s == pytest.approx(expected_loss, rel=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_unequal_node_conductance_turns_q(sign):
    difference = 2e-6
    nodes = [node(conductance=1e-6), node(conductance=1e-6 + sign * difference)]
    prediction = oscillator.predict(model(nodes=nodes))
    expected = math.degrees(sign * difference / (2 * GAIN))
    assert prediction.phase_error_deg == pytest.approx(expected, rel=1e-9)


def test_coupling_between_nodes_turns_q_by_its_share_of_c():
    coupling = 30e-15
    prediction = oscillator.predict(model(coupling=coupling))
    assert prediction.coupling_term_deg == pytest.approx(
        -math.degrees(coupling / CAPACITANCE), rel=1e-9)
    assert prediction.phase_error_deg == pytest.approx(prediction.coupling_term_deg, rel=1e-9)


def test_stage_phase_parts():
    phase = oscillator.stage_phase(
        model([stage(lag_deg=0.5, follower_deg=4.0, mirror_deg=1.5), stage()]), 0, 4e6)
    assert phase.follower_lag_deg == pytest.approx(4.0, abs=1e-9)
    assert phase.mirror_lag_deg == pytest.approx(1.5, abs=1e-9)
    assert phase.net_lag_deg == pytest.approx(0.5, abs=1e-9)
    assert phase.x_lead_deg == pytest.approx(5.0, abs=1e-9)


# -----------------------------------------------------------------------------
# Imbalance
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [0, 1])
def test_imbalance_from_the_stage_gain_ratio(order):
    gains = [1.04 * GAIN, GAIN][::-1 if order else 1]
    prediction = oscillator.predict(model([stage(gain=gains[0]), stage(gain=gains[1])]))
    ratio = math.sqrt(gains[0] / gains[1])
    assert prediction.imbalance_pct == pytest.approx(200 * (ratio - 1) / (ratio + 1), rel=1e-9)
    assert math.copysign(1, prediction.imbalance_pct) == (-1 if order else 1)


def test_imbalance_from_capacitance_and_buffers():
    nodes = [node(capacitance=1.02 * CAPACITANCE, buffer=0.91), node(buffer=0.90)]
    ratio = math.sqrt(1 / 1.02) * 0.91 / 0.90
    prediction = oscillator.predict(model(nodes=nodes))
    assert prediction.imbalance_pct == pytest.approx(200 * (ratio - 1) / (ratio + 1), rel=1e-9)


def test_buffer_crosstalk_in_phase_turns_the_outputs():
    cross = 0.004
    prediction = oscillator.predict(model(nodes=[node(cross=cross), node(cross=cross)]))
    assert prediction.phase_error_deg == pytest.approx(-2 * math.degrees(math.atan(cross / 0.9)),
                                                       rel=1e-9)
    assert prediction.buffer_term_deg == pytest.approx(prediction.phase_error_deg, rel=1e-9)
    assert prediction.imbalance_pct == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_buffer_crosstalk_in_quadrature_splits_the_amplitudes(sign):
    cross = sign * 0.004j
    prediction = oscillator.predict(model(nodes=[node(cross=cross), node(cross=cross)]))
    assert prediction.imbalance_pct == pytest.approx(-200 * sign * 0.004 / 0.9, rel=1e-9)
    assert prediction.phase_error_deg == pytest.approx(0.0, abs=1e-9)


def test_imbalance_as_the_bench_reports_it():
    assert oscillator.imbalance_pct(1.1 / 0.9) == pytest.approx(20.0, rel=1e-12)


# -----------------------------------------------------------------------------
# Phase noise
# -----------------------------------------------------------------------------

def white_noise_dbc(pairs):
    domega = 2 * math.pi * 100e3
    return 10 * math.log10(sum(noise ** 2 / (4 * (c * AMPLITUDE) ** 2 * domega ** 2)
                               for noise, c in pairs))


def test_phase_noise_of_equal_stages():
    prediction = oscillator.predict(model())
    assert prediction.phase_noise_dbc == pytest.approx(
        white_noise_dbc([(NOISE, CAPACITANCE)] * 2), abs=1e-9)


@pytest.mark.parametrize("order", [0, 1])
def test_phase_noise_puts_each_stage_on_its_own_node(order):
    noises = [NOISE, 3 * NOISE][::-1 if order else 1]
    capacitances = [CAPACITANCE, 2 * CAPACITANCE]
    parameters_ = model([stage(noise=noises[0]), stage(noise=noises[1])],
                        [node(capacitance=capacitances[0]), node(capacitance=capacitances[1])])
    expected = white_noise_dbc(zip(noises, capacitances))
    f0 = oscillator.frequency(parameters_)
    assert oscillator.phase_noise_dbc(parameters_, f0) == pytest.approx(expected, abs=1e-9)


# -----------------------------------------------------------------------------
# Parameter file
# -----------------------------------------------------------------------------

def test_file_round_trip(tmp_path):
    original = model([stage(lag_deg=1.0), stage(gain=1.01 * GAIN)], coupling=2e-15)
    parameters.save(original, tmp_path / "parameters.json")
    again = parameters.load(tmp_path / "parameters.json")
    assert oscillator.predict(again) == oscillator.predict(original)


def test_case_file_reads():
    prediction = oscillator.predict(parameters.load(CASES / "flat.json"))
    assert prediction.frequency_hz == pytest.approx(4e6, rel=1e-6)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ParameterError, match="does not exist"):
        parameters.load(tmp_path / "parameters.json")


@pytest.mark.parametrize("case, message", [
    ("garbled.json",      "not JSON"),
    ("incomplete.json",   "has no capacitance_f"),
    ("not_finite.json",   "not finite"),
    ("short_table.json",  "has 7 values"),
    ("text_value.json",   "not a number"),
    ("negative_cap.json", "must be positive"),
])
def test_bad_file_fails(case, message):
    with pytest.raises(ParameterError, match=message):
        parameters.load(CASES / case)


# -----------------------------------------------------------------------------
# Wiring read from the extracted netlist
# -----------------------------------------------------------------------------

def test_wiring_sums_through_an_include():
    figures = characterise.wiring(CASES / "cells.spice")
    assert figures["coupling_iq_ff"] == pytest.approx(33.9 + 0.1, rel=1e-9)
    assert figures["wire_node_i_ff"] == pytest.approx(33.9 + 0.1 + 177.8 + 0.2, rel=1e-9)
    assert figures["wire_node_q_ff"] == pytest.approx(33.9 + 0.1 + 176.8, rel=1e-9)
    assert figures["cap_x1_ff"] == pytest.approx(10.7 + 12.8 + 0.2, rel=1e-9)
    assert figures["cap_x2_ff"] == pytest.approx(14.0, rel=1e-9)


def test_schematic_core_without_wiring_fails():
    with pytest.raises(SimulationError, match="no Cw lines"):
        characterise.wiring(CASES / "schematic_core.spice")


def test_oscillator_deck_takes_the_top_level_text_without_the_sequencer(tmp_path):
    text = characterise.compose(characterise.OSCILLATOR, "header.spice", "cells.spice",
                                top_level=True)
    lines = text.splitlines()
    assert lines[1:3] == [".include header.spice", ".include cells.spice"]
    assert ".subckt melquad" in text
    assert "$ROOT" not in text
    assert not [line for line in lines if line.startswith(("aseq", ".model seq"))]
    assert lines.index(characterise.READY_TIE) + 1 == lines.index(".ends melquad")
    assert characterise.TOP_INCLUDE not in lines


def test_top_level_without_the_sequencer_lines_fails(tmp_path, monkeypatch):
    top = tmp_path / "melquad.spice"
    top.write_text(".subckt melquad a b\nR1 a b 1k\n.ends melquad\n")
    monkeypatch.setattr(characterise, "TOP_LEVEL", top)
    with pytest.raises(SimulationError, match="sequencer"):
        characterise.top_level_lines()


def test_deck_with_its_own_models_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.lib models.spice tt\n.end\n")
    with pytest.raises(SimulationError, match="includes a file"):
        characterise.compose(deck, "header.spice", "cells.spice")


# -----------------------------------------------------------------------------
# Sensitivities
# -----------------------------------------------------------------------------

def test_mismatch_reaches_the_outputs_at_half_its_value():
    base = model()
    _, phase_slope, _ = sensitivity.sweep(base, sensitivity.pole_mismatch)
    _, _, imbalance_slope = sensitivity.sweep(base, sensitivity.z_gain_mismatch)
    assert phase_slope == pytest.approx(0.5, rel=1e-6)
    assert imbalance_slope == pytest.approx(0.5, rel=1e-3)
