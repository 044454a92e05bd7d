# =============================================================================
# fit.py        Coherent sine fit, harmonics and envelope
# =============================================================================

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

HARMONICS         = 9
MIN_CROSSINGS     = 3
MIN_CYCLES        = 3
MIN_CYCLE_SAMPLES = 6
SEARCH_STEPS      = 60
SEARCH_HALF_WIDTH = 0.3
HYSTERESIS        = 0.25
GOLDEN            = (math.sqrt(5.0) - 1.0) / 2.0


class MeasurementError(Exception):
    pass


# -----------------------------------------------------------------------------
# Waveform file
# -----------------------------------------------------------------------------

def column_index(header, name):
    labels = [label.lower() for label in header]
    matches = [index for index, label in enumerate(labels)
               if label in (name, f"v({name})")]
    if not matches:
        raise MeasurementError(f"no column {name} in header {' '.join(header)}")
    if len(matches) > 1:
        raise MeasurementError(f"column {name} appears {len(matches)} times")
    return matches[0]


def read_wave(path, names=("out_i", "out_q")):
    """Read an ngspice wrdata file with one time column and named vectors."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasurementError(f"{path} does not exist") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from None

    lines = [(number, line.split())
             for number, line in enumerate(text.splitlines(), start=1)
             if line.strip()]
    if not lines:
        raise MeasurementError(f"{path} is empty")
    header = lines[0][1]
    rows = lines[1:]
    time_column = column_index(header, "time")
    columns = [column_index(header, name) for name in names]
    if len(rows) < 2:
        raise MeasurementError(f"{path} holds {len(rows)} data rows")

    for number, fields in rows:
        if len(fields) != len(header):
            raise MeasurementError(f"{path} line {number} has {len(fields)} "
                                   f"fields, the header has {len(header)}")
    values = []
    for number, fields in rows:
        try:
            values.append([float(field) for field in fields])
        except ValueError:
            raise MeasurementError(f"{path} line {number} is not numeric: "
                                   f"{' '.join(fields)}") from None
    data = np.array(values)

    finite = np.isfinite(data).all(axis=1)
    if not finite.all():
        number = rows[int(np.argmin(finite))][0]
        raise MeasurementError(f"{path} line {number} holds NaN or infinity")
    time = data[:, time_column]
    steps = np.diff(time)
    if (steps <= 0).any():
        number = rows[int(np.argmax(steps <= 0)) + 1][0]
        raise MeasurementError(f"{path} line {number}: time does not increase")

    return time, {name: data[:, column] for name, column in zip(names, columns)}


# -----------------------------------------------------------------------------
# Weighted least squares on non-uniform samples
# -----------------------------------------------------------------------------

def step_weights(time):
    """Midpoint rule weights, so that densely sampled stretches count by duration."""
    edges = np.concatenate(([time[0]], (time[1:] + time[:-1]) / 2, [time[-1]]))
    return np.diff(edges)


def harmonic_basis(time, frequency, harmonics):
    phase = 2 * np.pi * frequency * time
    columns = [np.ones_like(time)]
    for order in range(1, harmonics + 1):
        columns += [np.cos(order * phase), np.sin(order * phase)]
    return np.column_stack(columns)


def weighted_fit(basis, signals, weights):
    root = np.sqrt(weights)[:, None]
    coefficients, _, rank, _ = np.linalg.lstsq(basis * root, signals * root,
                                               rcond=None)
    if rank < basis.shape[1]:
        raise MeasurementError(f"{len(weights)} samples cannot resolve "
                               f"{basis.shape[1]} fit terms")
    residual = float(np.sum(((signals - basis @ coefficients) * root) ** 2))
    return coefficients, residual


# -----------------------------------------------------------------------------
# Frequency estimate and refinement
# -----------------------------------------------------------------------------

def crossing_frequency(time, signal):
    """Rising zero crossings of the mean-removed signal, with hysteresis."""
    centred = signal - np.average(signal, weights=step_weights(time))
    threshold = -HYSTERESIS * (centred.max() - centred.min()) / 2
    crossings = []
    armed = False
    for index in range(len(time) - 1):
        if centred[index] < threshold:
            armed = True
        if armed and centred[index] < 0 <= centred[index + 1]:
            fraction = centred[index] / (centred[index] - centred[index + 1])
            crossings.append(time[index] + fraction * (time[index + 1] - time[index]))
            armed = False
    if len(crossings) < MIN_CROSSINGS:
        raise MeasurementError(f"no oscillation, {len(crossings)} rising zero "
                               f"crossings in the analysis window")
    return (len(crossings) - 1) / (crossings[-1] - crossings[0])


def golden_search(function, low, high, steps=SEARCH_STEPS):
    inner_low = high - GOLDEN * (high - low)
    inner_high = low + GOLDEN * (high - low)
    value_low = function(inner_low)
    value_high = function(inner_high)
    for _ in range(steps):
        if value_low < value_high:
            high, inner_high, value_high = inner_high, inner_low, value_low
            inner_low = high - GOLDEN * (high - low)
            value_low = function(inner_low)
        else:
            low, inner_low, value_low = inner_low, inner_high, value_high
            inner_high = low + GOLDEN * (high - low)
            value_high = function(inner_high)
    return (low + high) / 2


# -----------------------------------------------------------------------------
# Coherent fit over the last whole cycles
# -----------------------------------------------------------------------------

@dataclass
class SineFit:
    frequency:  float
    dc:         float
    amplitudes: np.ndarray
    phases:     np.ndarray

    @property
    def amplitude(self):
        return float(self.amplitudes[0])

    @property
    def phase(self):
        return float(self.phases[0])

    @property
    def thd(self):
        return float(np.sqrt(np.sum(self.amplitudes[1:] ** 2)) / self.amplitudes[0])

    def harmonic(self, order):
        """Amplitude of one harmonic against the fundamental."""
        return float(self.amplitudes[order - 1] / self.amplitudes[0])


def coherent_fit(time, signals, span, harmonics=HARMONICS):
    """Fit DC and harmonics at one shared frequency over the last whole cycles
    within span before the end of the record."""
    end = time[-1]
    first_cut = time >= end - span
    estimates = []
    for name, signal in signals.items():
        try:
            estimates.append(crossing_frequency(time[first_cut], signal[first_cut]))
        except MeasurementError as error:
            raise MeasurementError(f"{name}: {error}") from None
    estimate = float(np.mean(estimates))

    cycles = math.floor(span * estimate)
    if cycles < MIN_CYCLES:
        raise MeasurementError(f"{cycles} whole cycles in the analysis window")
    start = end - cycles / estimate
    window = time >= start
    local_time = time[window] - start
    weights = step_weights(time[window])
    stacked = np.column_stack([signal[window] for signal in signals.values()])

    # Frequency refinement
    # The bracket is narrower than the residual's main lobe (one cycle over the
    # window), so the residual has a single minimum inside it.
    def residual(frequency):
        basis = harmonic_basis(local_time, frequency, harmonics)
        return weighted_fit(basis, stacked, weights)[1]

    half_width = SEARCH_HALF_WIDTH * estimate / cycles
    low, high = estimate - half_width, estimate + half_width
    frequency = golden_search(residual, low, high)
    if min(frequency - low, high - frequency) < 1e-3 * half_width:
        raise MeasurementError(f"frequency fit reached its bound near "
                               f"{frequency / 1e6:.6g} MHz")

    # Harmonics at the fitted frequency
    basis = harmonic_basis(local_time, frequency, harmonics)
    coefficients, _ = weighted_fit(basis, stacked, weights)
    fits = {}
    for column, name in enumerate(signals):
        cosine = coefficients[1::2, column]
        sine = coefficients[2::2, column]
        fits[name] = SineFit(frequency=frequency,
                             dc=float(coefficients[0, column]),
                             amplitudes=np.hypot(cosine, sine),
                             phases=np.arctan2(cosine, sine))
    return fits


def phase_difference(lead, lag):
    """Phase of lead over lag in degrees, wrapped to (-180, 180]."""
    degrees = math.degrees(lead.phase - lag.phase)
    return 180.0 - (180.0 - degrees) % 360.0


# -----------------------------------------------------------------------------
# Per-cycle envelope
# -----------------------------------------------------------------------------

@dataclass
class Envelope:
    starts:     np.ndarray
    centres:    np.ndarray
    amplitudes: np.ndarray

    def since(self, time):
        keep = self.starts >= time
        return Envelope(self.starts[keep], self.centres[keep], self.amplitudes[keep])


def cycle_envelope(time, signal, frequency, start):
    """Fit DC and one sine at the given frequency over each whole cycle from
    start to the end of the record."""
    period = 1.0 / frequency
    count = math.floor((time[-1] - start) * frequency + 1e-9)
    edges = start + period * np.arange(count + 1)
    bounds = np.searchsorted(time, edges)
    bounds[-1] = np.searchsorted(time, edges[-1], side="right")
    weights = step_weights(time)

    amplitudes = np.empty(count)
    for cycle in range(count):
        part = slice(bounds[cycle], bounds[cycle + 1])
        if part.stop - part.start < MIN_CYCLE_SAMPLES:
            raise MeasurementError(f"the cycle at {edges[cycle] * 1e6:.3f} us holds "
                                   f"{part.stop - part.start} samples, too few to fit")
        basis = harmonic_basis(time[part] - edges[cycle], frequency, 1)
        coefficients, _ = weighted_fit(basis, signal[part, None], weights[part])
        amplitudes[cycle] = math.hypot(coefficients[1, 0], coefficients[2, 0])

    return Envelope(edges[:-1], edges[:-1] + period / 2, amplitudes)


def settle_time(envelope, final, band, start):
    """Time from start after which the envelope stays within band of final.

    The crossing is interpolated between the centres of the last cycle outside
    the band and the first one inside it."""
    excess = np.abs(envelope.amplitudes - final) - band * final
    outside = np.nonzero(excess > 0)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(excess) - 1:
        raise MeasurementError("the envelope is outside its settling band at the end")
    fraction = excess[last] / (excess[last] - excess[last + 1])
    centres = envelope.centres
    return centres[last] + fraction * (centres[last + 1] - centres[last]) - start


def peak_ratio(signal, fit):
    """Lower of the two largest excursions from DC, over the fundamental amplitude."""
    excursion = min(signal.max() - fit.dc, fit.dc - signal.min())
    return float(excursion / fit.amplitude)


def envelope_ripple(envelope):
    amplitudes = envelope.amplitudes
    return float((amplitudes.max() - amplitudes.min()) / amplitudes.mean())


def envelope_drift(envelope, span):
    """Change of a straight-line fit to the envelope over span, relative to its mean."""
    slope = np.polyfit(envelope.centres, envelope.amplitudes, 1)[0]
    return float(slope * span / envelope.amplitudes.mean())
