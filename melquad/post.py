# =============================================================================
# post.py       Oscillator bench figures and run validity checks
# =============================================================================

import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from melquad.fit import (MeasurementError, coherent_fit, cycle_envelope,
                         envelope_drift, envelope_ripple, peak_ratio,
                         phase_difference, read_wave, settle_time)
from melquad.ready import clock_lag, ready_after_enable, ready_after_switch

OUTPUTS        = ("out_i", "out_q")
LOGIC          = ("ready", "clk_i")
WAVE_FILE      = "wave.txt"
ANALYSIS_SPAN  = 10e-6
SETTLE_BAND    = 0.10
MAX_DRIFT      = 0.01
MIN_AMPLITUDE  = 0.050
DEAD_SWING     = 0.005
MAX_DETUNING   = 0.50
MIN_PEAK_RATIO = 0.95
ERROR_DELAY    = 30e-6
RANGE_HI_MHZ   = 4.0
RANGE_LO_MHZ   = 1.0


@dataclass
class Oscillation:
    freq_mhz:            float
    amplitude_i_mv:      float
    amplitude_q_mv:      float
    phase_error_deg:     float
    imbalance_pct:       float
    thd_i_pct:           float
    thd_q_pct:           float
    h2_i_pct:            float
    h3_i_pct:            float
    h2_q_pct:            float
    h3_q_pct:            float
    settle_us:           float
    envelope_ripple_pct: float
    error_30us_pct:      float


# -----------------------------------------------------------------------------
# One oscillating window
# -----------------------------------------------------------------------------

def analyse(time, signals, nominal_mhz, start_us, end_us=None):
    """Figures of one run of the oscillator from start_us to end_us (or the end
    of the record). Raises MeasurementError when the run is not a settled,
    unclipped oscillation near its nominal frequency."""
    start = start_us * 1e-6
    end = time[-1] if end_us is None else end_us * 1e-6
    if not time[0] <= start < end <= time[-1]:
        raise MeasurementError(f"the window {start * 1e6:g} us to {end * 1e6:g} us "
                               f"is not inside the record, {time[0] * 1e6:g} us "
                               f"to {time[-1] * 1e6:g} us")
    if end - start < ANALYSIS_SPAN:
        raise MeasurementError(f"the run after {start * 1e6:g} us is shorter than "
                               f"the {ANALYSIS_SPAN * 1e6:g} us analysis window")
    keep = (time >= start) & (time <= end)
    time = time[keep]
    signals = {name: signals[name][keep] for name in OUTPUTS}

    # Dead outputs
    tail = time >= time[-1] - ANALYSIS_SPAN
    for name, signal in signals.items():
        swing = (signal[tail].max() - signal[tail].min()) / 2
        if swing < DEAD_SWING:
            raise MeasurementError(f"{name} is not oscillating, half its swing over "
                                   f"the last {ANALYSIS_SPAN * 1e6:g} us is "
                                   f"{swing * 1e3:.4g} mV")

    # Coherent fit
    fits = coherent_fit(time, signals, ANALYSIS_SPAN)
    for name, fit in fits.items():
        if fit.amplitude < MIN_AMPLITUDE:
            raise MeasurementError(f"{name} amplitude {fit.amplitude * 1e3:.4g} mV "
                                   f"is under {MIN_AMPLITUDE * 1e3:g} mV")
    frequency = fits["out_i"].frequency
    detuning = frequency / (nominal_mhz * 1e6) - 1
    if abs(detuning) > MAX_DETUNING:
        raise MeasurementError(f"frequency {frequency / 1e6:.4g} MHz is "
                               f"{100 * detuning:+.1f}% from nominal {nominal_mhz:g} MHz")

    # Envelope checks
    settle = []
    ripple = []
    errors = []
    for name, fit in fits.items():
        envelope = cycle_envelope(time, signals[name], frequency, start)
        tail_cycles = envelope.since(time[-1] - ANALYSIS_SPAN)
        if len(tail_cycles.amplitudes) < 3:
            raise MeasurementError(f"{name} has {len(tail_cycles.amplitudes)} whole "
                                   f"cycles in the last {ANALYSIS_SPAN * 1e6:g} us")

        drift = envelope_drift(tail_cycles, ANALYSIS_SPAN)
        if abs(drift) >= MAX_DRIFT:
            raise MeasurementError(f"{name} envelope changes by {100 * drift:+.2f}% "
                                   f"over the last {ANALYSIS_SPAN * 1e6:g} us, so the "
                                   f"oscillation has not settled")

        # A hard clip at 90% of the peak holds both peaks near 93% of the
        # fundamental, while smooth distortion of 2% THD moves them by about 2%.
        flatness = peak_ratio(signals[name][tail], fit)
        if flatness < MIN_PEAK_RATIO:
            raise MeasurementError(f"{name} is clipped, its lower peak is "
                                   f"{100 * flatness:.1f}% of the fundamental "
                                   f"amplitude (limit {100 * MIN_PEAK_RATIO:g}%)")

        try:
            settle.append(settle_time(envelope, fit.amplitude, SETTLE_BAND, start))
        except MeasurementError as error:
            raise MeasurementError(f"{name}: {error}") from None
        ripple.append(envelope_ripple(tail_cycles))
        errors.append(envelope_error(envelope, fit.amplitude, start + ERROR_DELAY))

    # Figures
    amplitude_i = fits["out_i"].amplitude
    amplitude_q = fits["out_q"].amplitude
    phase = phase_difference(fits["out_i"], fits["out_q"])
    return Oscillation(
        freq_mhz=frequency / 1e6,
        amplitude_i_mv=1e3 * amplitude_i,
        amplitude_q_mv=1e3 * amplitude_q,
        phase_error_deg=abs(phase) - 90.0,
        imbalance_pct=100 * (amplitude_i - amplitude_q) / ((amplitude_i + amplitude_q) / 2),
        thd_i_pct=100 * fits["out_i"].thd,
        thd_q_pct=100 * fits["out_q"].thd,
        h2_i_pct=100 * fits["out_i"].harmonic(2),
        h3_i_pct=100 * fits["out_i"].harmonic(3),
        h2_q_pct=100 * fits["out_q"].harmonic(2),
        h3_q_pct=100 * fits["out_q"].harmonic(3),
        settle_us=1e6 * max(settle),
        envelope_ripple_pct=100 * max(ripple),
        error_30us_pct=100 * max(errors, key=abs),
    )


def envelope_error(envelope, final, time):
    """Envelope at time, interpolated between cycle centres, against the final
    amplitude."""
    centres = envelope.centres
    if not centres[0] <= time <= centres[-1]:
        raise MeasurementError(f"the envelope at {time * 1e6:g} us is outside the "
                               f"fitted cycles, {centres[0] * 1e6:g} us to "
                               f"{centres[-1] * 1e6:g} us")
    return float(np.interp(time, centres, envelope.amplitudes)) / final - 1.0


# -----------------------------------------------------------------------------
# Bench modes
# -----------------------------------------------------------------------------

def oscillator_figures(time, signals, nominal_mhz, enable_us, vdd=None):
    run = analyse(time, signals, nominal_mhz, enable_us)
    figures = list(vars(run).items())
    if vdd is None:
        return figures

    enable = enable_us * 1e-6
    ready_us, margin_us = ready_after_enable(time, signals["ready"], vdd, enable,
                                             run.settle_us * 1e-6)
    tail = time >= time[-1] - ANALYSIS_SPAN
    lag = clock_lag(time, signals["out_i"], signals["clk_i"], vdd,
                    run.freq_mhz * 1e6, float(signals["out_i"][tail].mean()))
    return figures + [
        ("ready_us",        ready_us),
        ("ready_margin_us", margin_us),
        ("clk_lag_deg",     lag),
    ]


def range_figures(time, signals, switch_us, enable_us, vdd=None):
    high = analyse(time, signals, RANGE_HI_MHZ, enable_us, switch_us)
    low = analyse(time, signals, RANGE_LO_MHZ, switch_us)
    figures = [
        ("ratio",                       high.freq_mhz / low.freq_mhz),
        ("freq_hi_mhz",                 high.freq_mhz),
        ("freq_lo_mhz",                 low.freq_mhz),
        ("settle_after_switch_us",      low.settle_us),
        ("error_30us_after_switch_pct", low.error_30us_pct),
    ]
    if vdd is None:
        return figures

    enable, switch = enable_us * 1e-6, switch_us * 1e-6
    ready_us, margin_us = ready_after_enable(time, signals["ready"], vdd, enable,
                                             high.settle_us * 1e-6, end=switch)
    fall_ns, after_us, after_margin_us = ready_after_switch(
        time, signals["ready"], vdd, switch, low.settle_us * 1e-6)
    return figures + [
        ("ready_us",                     ready_us),
        ("ready_margin_us",              margin_us),
        ("ready_fall_ns",                fall_ns),
        ("ready_after_switch_us",        after_us),
        ("ready_margin_after_switch_us", after_margin_us),
    ]


def wave_path(file):
    if file is not None:
        return Path(file)
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set and no --file was given")
    return Path(folder) / WAVE_FILE


def cosim_warnings(wave):
    """The co-simulator's port-count warning in the run's log beside the wave.
    ngspice only warns when it loads a module without its ports, and the
    sequencer's outputs then stay low."""
    log = Path(wave).parent / "run.log"
    if not log.exists():
        return
    for line in log.read_text(errors="replace").splitlines():
        if "mismatched XSPICE/co-simulator" in line:
            raise MeasurementError(f"{log}: {line.strip()}")


def supply(text):
    """The --vdd value, by default the corner's supply that signoff sets."""
    if text is None:
        text = os.environ.get("SIGNOFF_VDD")
        if not text:
            raise MeasurementError("--logic needs --vdd or SIGNOFF_VDD")
    try:
        value = float(text)
    except ValueError:
        raise MeasurementError(f"supply {text!r} is not a number") from None
    if not 0 < value < 5:
        raise MeasurementError(f"supply {text!r} is out of range")
    return value


def positive(text):
    value = float(text)
    if not 0 < value < math.inf:
        raise argparse.ArgumentTypeError(f"{text} is not a positive number")
    return value


def parse_arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m melquad.post")
    modes = parser.add_subparsers(dest="mode", required=True)

    osc = modes.add_parser("osc", help="one range from the enable edge")
    osc.add_argument("--nominal-mhz", type=positive, required=True)
    osc.add_argument("--enable-us",   type=float, required=True)
    osc.add_argument("--file",        type=Path)
    osc.add_argument("--logic",       action="store_true")
    osc.add_argument("--vdd")

    switch = modes.add_parser("range", help="4 MHz range, then 1 MHz after the switch")
    switch.add_argument("--switch-us", type=float, required=True)
    switch.add_argument("--enable-us", type=float, required=True)
    switch.add_argument("--file",      type=Path)
    switch.add_argument("--logic",     action="store_true")
    switch.add_argument("--vdd")

    return parser.parse_args(argv)


def main(argv=None):
    arguments = parse_arguments(argv)
    try:
        vdd = supply(arguments.vdd) if arguments.logic else None
        names = OUTPUTS + LOGIC if arguments.logic else OUTPUTS
        wave = wave_path(arguments.file)
        if arguments.logic:
            cosim_warnings(wave)
        time, signals = read_wave(wave, names)
        if arguments.mode == "osc":
            figures = oscillator_figures(time, signals, arguments.nominal_mhz,
                                         arguments.enable_us, vdd)
        else:
            figures = range_figures(time, signals, arguments.switch_us,
                                    arguments.enable_us, vdd)
        for name, value in figures:
            if not math.isfinite(value):
                raise MeasurementError(f"{name} is not a finite number")
    except MeasurementError as error:
        print(f"melquad.post: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
