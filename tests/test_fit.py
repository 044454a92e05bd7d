# =============================================================================
# test_fit.py   Sine fit, envelope and waveform reader tests
# =============================================================================

import math
from pathlib import Path

import numpy as np
import pytest

from melquad.fit import (Envelope, MeasurementError, SineFit, coherent_fit,
                         crossing_frequency, cycle_envelope, envelope_drift,
                         envelope_ripple, golden_search, peak_ratio,
                         phase_difference, read_wave, settle_time, step_weights)

from grids import solver_grid

CASES = Path(__file__).resolve().parent / "cases"
SPAN  = 10e-6


# -----------------------------------------------------------------------------
# Synthetic signals
# -----------------------------------------------------------------------------

def sine(time, frequency, amplitude, phase_deg=0.0, dc=0.0, harmonics=None):
    """harmonics maps order to (fraction of the fundamental, phase in degrees)."""
    theta = 2 * np.pi * frequency * time + math.radians(phase_deg)
    wave = np.sin(theta)
    for order, (fraction, phase) in (harmonics or {}).items():
        wave = wave + fraction * np.sin(order * theta + math.radians(phase))
    return dc + amplitude * wave


def fit_from_phase(phase_deg):
    return SineFit(frequency=1e6, dc=0.0, amplitudes=np.array([1.0]),
                   phases=np.array([math.radians(phase_deg)]))


# -----------------------------------------------------------------------------
# Waveform reader
# -----------------------------------------------------------------------------

def test_read_ngspice_names():
    time, signals = read_wave(CASES / "osc_1m_a.txt")
    assert set(signals) == {"out_i", "out_q"}
    assert len(time) == len(signals["out_i"]) == len(signals["out_q"]) > 1000
    assert time[0] == 0.0
    assert time[-1] == pytest.approx(40e-6)
    assert np.all(np.diff(time) > 0)


def test_read_plain_names_known_values():
    time, signals = read_wave(CASES / "plain_names.txt")
    assert len(time) == 60
    assert time[1] == pytest.approx(50e-9)
    expected_i = 1.31 + 0.15 * np.sin(2 * np.pi * 1e6 * time)
    expected_q = 1.29 + 0.15 * np.cos(2 * np.pi * 1e6 * time)
    assert np.allclose(signals["out_i"], expected_i, atol=1e-6)
    assert np.allclose(signals["out_q"], expected_q, atol=1e-6)


def test_read_columns_by_name_not_position():
    # The case file holds time, en, out_q, out_i in that order
    time, signals = read_wave(CASES / "osc_4m" / "wave.txt")
    quiet = time < 2e-6
    assert signals["out_i"][quiet] == pytest.approx(1.32, abs=1e-4)
    assert signals["out_q"][quiet] == pytest.approx(1.30, abs=1e-4)


def test_read_header_case_blank_lines_and_crlf(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_bytes(b"TIME V(OUT_I) V(OUT_Q)\r\n"
                     b"0.0 1.0 2.0\r\n"
                     b"\r\n"
                     b"1e-9 1.5 2.5\r\n")
    time, signals = read_wave(path)
    assert list(time) == [0.0, 1e-9]
    assert list(signals["out_i"]) == [1.0, 1.5]
    assert list(signals["out_q"]) == [2.0, 2.5]


@pytest.mark.parametrize("name, message", [
    ("does_not_exist.txt", "does not exist"),
    ("empty.txt",          "is empty"),
    ("header_only.txt",    "holds 0 data rows"),
    ("missing_column.txt", "no column out_q"),
    ("garbled_field.txt",  "line 21 is not numeric"),
    ("garbled_row.txt",    "line 31 has 2 fields"),
    ("garbled_nan.txt",    "line 41 holds NaN"),
    ("garbled_time.txt",   "line 26: time does not increase"),
])
def test_read_bad_case_files(name, message):
    with pytest.raises(MeasurementError, match=message):
        read_wave(CASES / name)


@pytest.mark.parametrize("content, message", [
    (b"time v(out_i) v(out_q) out_i\n0 1 2 3\n1 1 2 3\n", "out_i appears 2 times"),
    (b"time v(out_i) time v(out_q)\n0 1 0 2\n1 1 1 2\n",  "time appears 2 times"),
    (b"t v(out_i) v(out_q)\n0 1 2\n1 1 2\n",              "no column time"),
    (b"0 1 2\n1 1 2\n2 1 2\n",                            "no column time"),
    (b"time v(out_i) v(out_q)\n0 1 2\n",                  "holds 1 data rows"),
    (b"time v(out_i) v(out_q)\n0 1 2\n1e-9 inf 2\n",      "line 3 holds NaN or infinity"),
    (b"time v(out_i) v(out_q)\n0 1 2\n1e-9 1 2 3\n",      "line 3 has 4 fields"),
    (b"time v(out_i) v(out_q)\n0 1 2\n-1e-9 1 2\n",       "line 3: time does not increase"),
    (b"\xff\xfe\x00\x81\x00\n",                           "cannot read"),
])
def test_read_bad_content(tmp_path, content, message):
    path = tmp_path / "wave.txt"
    path.write_bytes(content)
    with pytest.raises(MeasurementError, match=message):
        read_wave(path)


def test_read_directory_fails(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        read_wave(tmp_path)


# -----------------------------------------------------------------------------
# Numerical helpers
# -----------------------------------------------------------------------------

def test_step_weights_cover_the_record():
    time = np.array([0.0, 1.0, 3.0, 3.5, 6.0])
    weights = step_weights(time)
    assert weights.sum() == pytest.approx(6.0)
    assert list(weights) == pytest.approx([0.5, 1.5, 1.25, 1.5, 1.25])


def test_golden_search_finds_minimum():
    assert golden_search(lambda x: (x - 0.3) ** 2, 0.0, 1.0) == pytest.approx(0.3, abs=1e-9)
    assert golden_search(lambda x: (x - 0.9) ** 2, 0.0, 1.0) == pytest.approx(0.9, abs=1e-9)


def test_crossing_frequency_irregular_grid():
    time = solver_grid(1.0123e6, 10e-6)
    signal = sine(time, 1.0123e6, 0.15, phase_deg=30.0, dc=1.3)
    assert crossing_frequency(time, signal) == pytest.approx(1.0123e6, rel=1e-4)


def test_crossing_frequency_ignores_noise_near_zero():
    # Dense samples with 2% noise cross zero several times at every real crossing
    time = solver_grid(1e6, 10e-6, samples_per_cycle=400)
    noise = np.random.default_rng(5).normal(0.0, 0.02, len(time))
    signal = sine(time, 1e6, 1.0) + noise
    assert crossing_frequency(time, signal) == pytest.approx(1e6, rel=5e-3)


@pytest.mark.parametrize("signal", [
    lambda time: np.full_like(time, 1.3),
    lambda time: sine(time, 1e6, 0.15, dc=1.3) * (time < 2e-6) + 1.3 * (time >= 2e-6),
])
def test_crossing_frequency_without_oscillation(signal):
    time = solver_grid(1e6, 10e-6)
    with pytest.raises(MeasurementError, match="no oscillation"):
        crossing_frequency(time, signal(time))


# -----------------------------------------------------------------------------
# Coherent fit
# -----------------------------------------------------------------------------

def test_coherent_fit_known_answers():
    frequency = 1.0123e6
    time = solver_grid(frequency, 30e-6)
    signals = {
        "out_i": sine(time, frequency, 0.160, 20.0, 1.31, {3: (0.010, 40.0)}),
        "out_q": sine(time, frequency, 0.140, 20.0 - 92.0, 1.29,
                      {2: (0.005, 17.0), 5: (0.002, 0.0)}),
    }
    fits = coherent_fit(time, signals, SPAN)
    out_i, out_q = fits["out_i"], fits["out_q"]

    assert out_i.frequency == out_q.frequency == pytest.approx(frequency, rel=1e-7)
    assert out_i.dc == pytest.approx(1.31, abs=1e-6)
    assert out_q.dc == pytest.approx(1.29, abs=1e-6)
    assert out_i.amplitude == pytest.approx(0.160, rel=1e-5)
    assert out_q.amplitude == pytest.approx(0.140, rel=1e-5)
    assert phase_difference(out_i, out_q) == pytest.approx(92.0, abs=0.01)

    # Harmonic order n sits at index n - 1
    assert out_i.amplitudes[2] == pytest.approx(0.160 * 0.010, rel=1e-3)
    assert out_q.amplitudes[1] == pytest.approx(0.140 * 0.005, rel=1e-3)
    assert out_q.amplitudes[4] == pytest.approx(0.140 * 0.002, rel=1e-3)
    assert out_i.thd == pytest.approx(0.010, rel=1e-3)
    assert out_q.thd == pytest.approx(math.hypot(0.005, 0.002), rel=1e-3)
    assert len(out_i.amplitudes) == 9


def test_coherent_fit_ninth_harmonic_counts():
    time = solver_grid(1e6, 20e-6, samples_per_cycle=48)
    signals = {"out_i": sine(time, 1e6, 0.15, harmonics={9: (0.03, 0.0)}),
               "out_q": sine(time, 1e6, 0.15, -90.0)}
    fits = coherent_fit(time, signals, SPAN)
    assert fits["out_i"].thd == pytest.approx(0.03, rel=1e-3)
    assert fits["out_q"].thd < 1e-5


def test_coherent_fit_keeps_names_in_both_orders():
    time = solver_grid(1e6, 20e-6)
    large = sine(time, 1e6, 0.160)
    small = sine(time, 1e6, 0.140, -90.0)
    forward = coherent_fit(time, {"out_i": large, "out_q": small}, SPAN)
    reverse = coherent_fit(time, {"out_i": small, "out_q": large}, SPAN)
    assert forward["out_i"].amplitude == pytest.approx(0.160, rel=1e-5)
    assert forward["out_q"].amplitude == pytest.approx(0.140, rel=1e-5)
    assert reverse["out_i"].amplitude == pytest.approx(0.140, rel=1e-5)
    assert reverse["out_q"].amplitude == pytest.approx(0.160, rel=1e-5)


def test_coherent_fit_uses_the_last_cycles():
    # The first half runs at twice the frequency, which must not leak in
    time = solver_grid(2e6, 30e-6)
    theta = 2 * np.pi * (2e6 * np.minimum(time, 15e-6) + 1e6 * np.clip(time - 15e-6, 0, None))
    signals = {"out_i": 0.15 * np.sin(theta), "out_q": 0.15 * np.sin(theta - np.pi / 2)}
    fits = coherent_fit(time, signals, SPAN)
    assert fits["out_i"].frequency == pytest.approx(1e6, rel=1e-6)
    assert fits["out_i"].amplitude == pytest.approx(0.15, rel=1e-5)


def test_coherent_fit_names_the_dead_output():
    time = solver_grid(1e6, 20e-6)
    signals = {"out_i": sine(time, 1e6, 0.15), "out_q": np.full_like(time, 1.29)}
    with pytest.raises(MeasurementError, match="out_q: no oscillation"):
        coherent_fit(time, signals, SPAN)


def test_coherent_fit_needs_three_cycles():
    time = solver_grid(0.25e6, 40e-6)
    signals = {"out_i": sine(time, 0.25e6, 0.15), "out_q": sine(time, 0.25e6, 0.15, -90.0)}
    with pytest.raises(MeasurementError):
        coherent_fit(time, signals, SPAN)


# -----------------------------------------------------------------------------
# Phase sign
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("phase_i, phase_q, expected", [
    (0.0,    -92.0,  92.0),
    (0.0,     92.0, -92.0),
    (0.0,    -88.0,  88.0),
    (0.0,     88.0, -88.0),
    (170.0, -100.0, -90.0),
    (-170.0, 100.0,  90.0),
    (0.0,    180.0, 180.0),
    (0.0,   -180.0, 180.0),
])
def test_phase_difference_sign_and_wrap(phase_i, phase_q, expected):
    value = phase_difference(fit_from_phase(phase_i), fit_from_phase(phase_q))
    assert value == pytest.approx(expected, abs=1e-9)


def test_phase_difference_q_leading_flips_sign():
    time = solver_grid(1e6, 20e-6)
    lagging = coherent_fit(time, {"out_i": sine(time, 1e6, 0.15),
                                  "out_q": sine(time, 1e6, 0.15, -90.0)}, SPAN)
    leading = coherent_fit(time, {"out_i": sine(time, 1e6, 0.15),
                                  "out_q": sine(time, 1e6, 0.15, 90.0)}, SPAN)
    assert phase_difference(lagging["out_i"], lagging["out_q"]) == pytest.approx(90.0, abs=0.01)
    assert phase_difference(leading["out_i"], leading["out_q"]) == pytest.approx(-90.0, abs=0.01)


# -----------------------------------------------------------------------------
# Per-cycle envelope
# -----------------------------------------------------------------------------

def test_cycle_envelope_constant_sine():
    time = solver_grid(1e6, 20.5e-6)
    envelope = cycle_envelope(time, sine(time, 1e6, 0.15, 33.0, 1.3), 1e6, 1e-6)
    assert len(envelope.amplitudes) == 19
    assert envelope.starts == pytest.approx(1e-6 + 1e-6 * np.arange(19))
    assert envelope.centres == pytest.approx(envelope.starts + 0.5e-6)
    assert envelope.amplitudes == pytest.approx(np.full(19, 0.15), rel=1e-6)


def test_cycle_envelope_follows_a_ramp():
    time = solver_grid(1e6, 30e-6)
    amplitude = 0.1 + 2e3 * time
    envelope = cycle_envelope(time, 1.3 + amplitude * np.sin(2 * np.pi * 1e6 * time + 0.4),
                              1e6, 1e-6)
    expected = 0.1 + 2e3 * envelope.centres
    assert envelope.amplitudes == pytest.approx(expected, rel=5e-3)


def test_cycle_envelope_since():
    time = solver_grid(1e6, 20e-6)
    envelope = cycle_envelope(time, sine(time, 1e6, 0.15), 1e6, 0.0)
    tail = envelope.since(9.5e-6)
    assert len(envelope.amplitudes) == 20
    assert len(tail.amplitudes) == 10
    assert tail.starts[0] == pytest.approx(10e-6)


def test_cycle_envelope_too_few_samples():
    time = np.arange(0.0, 20e-6, 0.25e-6)
    with pytest.raises(MeasurementError, match="too few to fit"):
        cycle_envelope(time, sine(time, 1e6, 0.15), 1e6, 0.0)


# -----------------------------------------------------------------------------
# Settling, ripple, drift and peaks
# -----------------------------------------------------------------------------

def envelope_of(amplitudes, period=1.0):
    starts = period * np.arange(len(amplitudes), dtype=float)
    return Envelope(starts, starts + period / 2, np.array(amplitudes, dtype=float))


def test_settle_time_interpolates_between_centres():
    envelope = envelope_of([0.0, 0.5, 0.8, 0.95, 1.0, 1.0])
    # Excess is 0.1 at centre 2.5 and -0.05 at centre 3.5
    assert settle_time(envelope, 1.0, 0.10, 0.0) == pytest.approx(2.5 + 2 / 3)
    assert settle_time(envelope, 1.0, 0.10, 1.0) == pytest.approx(1.5 + 2 / 3)
    assert settle_time(envelope, 1.0, 0.25, 0.0) == pytest.approx(1.5 + 0.25 / 0.3)


def test_settle_time_after_overshoot():
    envelope = envelope_of([0.2, 1.3, 1.15, 1.05, 1.0, 1.0])
    assert settle_time(envelope, 1.0, 0.10, 0.0) == pytest.approx(2.5 + 0.05 / 0.10)


def test_settle_time_inside_from_the_start():
    assert settle_time(envelope_of([0.95, 1.02, 1.0]), 1.0, 0.10, 0.0) == 0.0


def test_settle_time_outside_at_the_end():
    with pytest.raises(MeasurementError, match="outside its settling band"):
        settle_time(envelope_of([0.5, 0.8, 1.0, 1.2]), 1.0, 0.10, 0.0)


def test_envelope_ripple():
    assert envelope_ripple(envelope_of([0.99, 1.01, 1.0])) == pytest.approx(0.02)
    assert envelope_ripple(envelope_of([2.0, 2.0, 2.0])) == 0.0


@pytest.mark.parametrize("slope, expected", [(1e-3, 0.01), (-2e-3, -0.02), (0.0, 0.0)])
def test_envelope_drift_sign_and_size(slope, expected):
    amplitudes = 1.0 + slope * (np.arange(11) - 5)
    assert envelope_drift(envelope_of(amplitudes), 10.0) == pytest.approx(expected, abs=1e-12)


def test_peak_ratio_clean_and_clipped():
    time = solver_grid(1e6, 10e-6, samples_per_cycle=200)
    clean = sine(time, 1e6, 0.17, dc=1.3)
    fit = coherent_fit(time, {"out_i": clean}, SPAN)["out_i"]
    assert peak_ratio(clean, fit) == pytest.approx(1.0, abs=2e-3)

    limit = 0.9 * 0.17
    both = 1.3 + np.clip(clean - 1.3, -limit, limit)
    fit = coherent_fit(time, {"out_i": both}, SPAN)["out_i"]
    assert 0.92 < peak_ratio(both, fit) < 0.95


@pytest.mark.parametrize("side", ["top", "bottom"])
def test_peak_ratio_one_sided_clip(side):
    time = solver_grid(1e6, 10e-6, samples_per_cycle=200)
    clean = sine(time, 1e6, 0.17, dc=1.3)
    limit = 0.85 * 0.17
    if side == "top":
        clipped = np.minimum(clean, 1.3 + limit)
    else:
        clipped = np.maximum(clean, 1.3 - limit)
    fit = coherent_fit(time, {"out_i": clipped}, SPAN)["out_i"]
    assert peak_ratio(clipped, fit) < 0.95
