# =============================================================================
# oscillator.py        Frequency, quadrature, imbalance and phase noise
# =============================================================================
"""Small-signal model of the two-integrator loop.

Stage 1 drives node I from node Q through its Z+ output and stage 2 drives
node Q from node I through its Z- output. Stage k passes
A_k = alpha_k g_k m_k exp(-j phi_k), with g = 1 / (R + Rx + Rr), Rr the rail's
share of the stage's own current, alpha the Z gain at 1 kHz, m the stage's
gain at the tone against its gain at 1 kHz, and phi its excess phase
(follower lag plus mirror lag less the lead of the X capacitance). Node k has admittance G_k + j w C_k to the rail, read with the
other node grounded, so that C_k holds the coupling C_iq, and C_iq also feeds
j w C_iq of the other node's voltage in:

    (G1 + j w C1) V_I = ( A1 + j w C_iq) V_Q
    (G2 + j w C2) V_Q = (-A2 + j w C_iq) V_I

With theta_k = G_k / (w C_k) and c_k = w C_iq / a_k, all small, the first
equation turns Q against I by 90 + phi1 - theta1 - c1 and the second by
90 + theta2 - phi2 - c2. Both hold, so

    theta1 + theta2 = phi1 + phi2 + c2 - c1
    error           = (phi1 - phi2) / 2 + (theta2 - theta1) / 2 - (c1 + c2) / 2

where error is the angle by which Q leads I less 90 deg, which is the sign of
osc_4m's phase_error_deg for this rotation. The amplitude loop adds the same
loss G to both nodes until the first line holds, so theta_k = (G + G_k) / (w C_k)
with G_k each node's own conductance (Z output, loss cell, servo and the rest
at the loop's settled ctrl). With equal capacitances G drops out of the
error, and only the difference of the node conductances remains. The
magnitudes give

    w0^2          = a1 a2 / (C1 C2)
    |V_I| / |V_Q| = sqrt(a1 C2 / (a2 C1))

with a_k = |A_k|, to first order in the angles. The benches read I and Q
at the buffer outputs. Both buffers take their bias from the iref line, so
each output carries a small part of the other node as well:

    out_I = b_I V_I + x_Q V_Q
    out_Q = x_I V_I + b_Q V_Q

with b each buffer's own gain and x_k the other output's response to node k,
both complex. The reported phase error and imbalance are those of out_Q
against out_I.

The phase noise is a white-noise estimate. A current impulse on node k moves
the phase by its charge over C_k V_k, with V_k the node's amplitude, times
sin or cos of the phase, an impulse sensitivity of rms 1/sqrt(2). Each
stage's Z noise S_k (A^2/Hz at the tone) adds S_k / (4 C_k^2 V_k^2 dw^2) at
an offset dw."""

import math
from dataclasses import dataclass

import numpy as np

from model.parameters import ParameterError

OFFSET_HZ  = 100e3
START_HZ   = 4e6
ITERATIONS = 50
TOLERANCE  = 1e-12


@dataclass
class StagePhase:
    follower_lag_deg: float
    mirror_lag_deg:   float
    x_lead_deg:       float
    net_lag_deg:      float


@dataclass
class Prediction:
    frequency_hz:       float
    phase_error_deg:    float
    imbalance_pct:      float
    phase_noise_dbc:    float
    stage_term_deg:     float
    node_term_deg:      float
    coupling_term_deg:  float
    buffer_term_deg:    float
    node_imbalance_pct: float
    common_loss_s:      float
    stages:             tuple


# -----------------------------------------------------------------------------
# Parameters at one frequency
# -----------------------------------------------------------------------------

def at(values, frequencies, frequency):
    if not frequencies[0] <= frequency <= frequencies[-1]:
        raise ParameterError(f"{frequency / 1e6:.4g} MHz is outside the characterised "
                             f"band, {frequencies[0] / 1e6:.4g} MHz to "
                             f"{frequencies[-1] / 1e6:.4g} MHz")
    if np.iscomplexobj(values):
        return complex(np.interp(frequency, frequencies, values.real),
                       np.interp(frequency, frequencies, values.imag))
    return float(np.interp(frequency, frequencies, values))


def stage_gain(parameters, index, frequency):
    stage = parameters.stages[index]
    net = at(stage.net, parameters.frequencies, frequency)
    return stage.z_gain * stage.conductance * abs(net)


def stage_phase(parameters, index, frequency):
    stage = parameters.stages[index]
    def lag(response):
        return -math.degrees(np.angle(at(response, parameters.frequencies, frequency)))
    follower = lag(stage.follower)
    mirror = lag(stage.mirror)
    net = lag(stage.net)
    return StagePhase(follower_lag_deg=follower, mirror_lag_deg=mirror,
                      x_lead_deg=follower + mirror - net, net_lag_deg=net)


def node_value(parameters, index, name, frequency):
    return at(getattr(parameters.nodes[index], name), parameters.frequencies, frequency)


# -----------------------------------------------------------------------------
# Loop equations
# -----------------------------------------------------------------------------

def frequency(parameters):
    """Solve w0^2 = a1 a2 / (C1 C2), with each term read at w0."""
    guess = START_HZ
    for _ in range(ITERATIONS):
        product = stage_gain(parameters, 0, guess) * stage_gain(parameters, 1, guess)
        capacitance = (node_value(parameters, 0, "capacitance", guess)
                       * node_value(parameters, 1, "capacitance", guess))
        update = math.sqrt(product / capacitance) / (2 * math.pi)
        if abs(update - guess) <= TOLERANCE * update:
            return update
        guess = update
    raise ParameterError(f"the frequency did not settle in {ITERATIONS} steps "
                         f"(last {guess / 1e6:.6g} MHz)")


def phase_terms(parameters, frequency):
    """Stage, node and coupling terms of the phase error, in radians, and the
    common loss that the amplitude loop sets."""
    omega = 2 * math.pi * frequency
    lags = [math.radians(stage_phase(parameters, k, frequency).net_lag_deg) for k in (0, 1)]
    gains = [stage_gain(parameters, k, frequency) for k in (0, 1)]
    capacitances = [node_value(parameters, k, "capacitance", frequency) for k in (0, 1)]
    conductances = [node_value(parameters, k, "conductance", frequency) for k in (0, 1)]
    coupling = [omega * parameters.coupling / gain for gain in gains]

    # common loss that closes the loop
    reactance = [1 / (omega * c) for c in capacitances]
    needed = lags[0] + lags[1] + coupling[1] - coupling[0]
    common = (needed - sum(g * x for g, x in zip(conductances, reactance))) / sum(reactance)
    leads = [(common + g) * x for g, x in zip(conductances, reactance)]

    stage_term = (lags[0] - lags[1]) / 2
    node_term = (leads[1] - leads[0]) / 2
    coupling_term = -(coupling[0] + coupling[1]) / 2
    return stage_term, node_term, coupling_term, common


def node_ratio(parameters, frequency, node_error):
    """V_Q / V_I, from the amplitude ratio and the quadrature error in radians."""
    gains = [stage_gain(parameters, k, frequency) for k in (0, 1)]
    capacitances = [node_value(parameters, k, "capacitance", frequency) for k in (0, 1)]
    amplitude = math.sqrt(gains[1] * capacitances[0] / (gains[0] * capacitances[1]))
    return amplitude * complex(math.cos(math.pi / 2 + node_error), math.sin(math.pi / 2 + node_error))


def outputs(parameters, frequency, ratio):
    """Buffer outputs for V_I = 1 and V_Q = ratio. Each node reaches its own
    output and, through the buffers' shared bias, the other one."""
    own = [node_value(parameters, k, "buffer", frequency) for k in (0, 1)]
    cross = [node_value(parameters, k, "buffer_cross", frequency) for k in (0, 1)]
    return own[0] + cross[1] * ratio, cross[0] + own[1] * ratio


def imbalance_pct(ratio):
    """100 (A_I - A_Q) / mean, as osc_4m reports it."""
    return 200 * (ratio - 1) / (ratio + 1)


def phase_noise_dbc(parameters, frequency, offset=OFFSET_HZ, noises=None):
    """White-noise estimate from the stages' Z noise, or from the given noise
    current on each node (A/rtHz over the frequency grid)."""
    if noises is None:
        noises = [stage.z_noise for stage in parameters.stages]
    domega = 2 * math.pi * offset
    total = 0.0
    for k in (0, 1):
        noise = at(noises[k], parameters.frequencies, frequency)
        charge = node_value(parameters, k, "capacitance", frequency) * parameters.nodes[k].amplitude
        total += noise ** 2 / (4 * charge ** 2 * domega ** 2)
    return 10 * math.log10(total)


def predict(parameters):
    f0 = frequency(parameters)
    stage_term, node_term, coupling_term, common = phase_terms(parameters, f0)
    node_error = stage_term + node_term + coupling_term
    ratio = node_ratio(parameters, f0, node_error)
    out_i, out_q = outputs(parameters, f0, ratio)
    output_error = float(np.angle(out_q / out_i)) - math.pi / 2
    prediction = Prediction(
        frequency_hz=f0,
        phase_error_deg=math.degrees(output_error),
        imbalance_pct=imbalance_pct(abs(out_i) / abs(out_q)),
        phase_noise_dbc=phase_noise_dbc(parameters, f0),
        stage_term_deg=math.degrees(stage_term),
        node_term_deg=math.degrees(node_term),
        coupling_term_deg=math.degrees(coupling_term),
        buffer_term_deg=math.degrees(output_error - node_error),
        node_imbalance_pct=imbalance_pct(1 / abs(ratio)),
        common_loss_s=common,
        stages=tuple(stage_phase(parameters, k, f0) for k in (0, 1)),
    )
    for name, value in vars(prediction).items():
        if name != "stages" and not math.isfinite(value):
            raise ParameterError(f"the model's {name} is not finite")
    return prediction
