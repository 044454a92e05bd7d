# =============================================================================
# ready.py      Ready and clk_i timing from the whole-circuit records
# =============================================================================

import numpy as np

from melquad.fit import MeasurementError

CLOCK_SPAN  = 10e-6
MIN_EDGES   = 3


# -----------------------------------------------------------------------------
# Logic edges
# -----------------------------------------------------------------------------

def crossings(time, signal, level, rising=True):
    """Interpolated times at which signal passes level in one direction."""
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    before, after = signal[index], signal[index + 1]
    fraction = (level - before) / (after - before)
    return time[index] + fraction * (time[index + 1] - time[index])


def first_edge(time, signal, level, after, rising=True, name="ready"):
    edges = crossings(time, signal, level, rising)
    edges = edges[edges > after]
    if len(edges) == 0:
        direction = "rise" if rising else "fall"
        raise MeasurementError(f"{name} does not {direction} after {after * 1e6:g} us")
    return float(edges[0])


def held_high(time, signal, level, since, until, name="ready"):
    """Fails when signal falls below level between since and until."""
    falls = crossings(time, signal, level, rising=False)
    falls = falls[(falls > since) & (falls < until)]
    if len(falls):
        raise MeasurementError(f"{name} falls at {falls[0] * 1e6:.4g} us with no "
                               f"change of range")


def low_before(time, signal, level, until, name="ready"):
    """Fails when signal is high anywhere before until."""
    early = signal[time < until]
    if len(early) and early.max() > level:
        first = time[np.argmax(signal > level)]
        raise MeasurementError(f"{name} is high at {first * 1e6:.4g} us, before "
                               f"{until * 1e6:g} us")


# -----------------------------------------------------------------------------
# Ready against the amplitude's settling
# -----------------------------------------------------------------------------

def ready_after_enable(time, ready, vdd, enable, settle, end=None):
    """Ready's rise from the enable edge and its margin over the settling,
    both in us. Ready must be low before enable and stay high to end."""
    level = vdd / 2
    low_before(time, ready, level, enable)
    rise = first_edge(time, ready, level, enable)
    held_high(time, ready, level, rise, time[-1] if end is None else end)
    ready_us = 1e6 * (rise - enable)
    return ready_us, ready_us - 1e6 * settle


def ready_after_switch(time, ready, vdd, switch, settle):
    """Ready's fall after a range change in ns, and its new rise and margin in us."""
    level = vdd / 2
    fall = first_edge(time, ready, level, switch, rising=False)
    rise = first_edge(time, ready, level, fall)
    held_high(time, ready, level, rise, time[-1])
    after_us = 1e6 * (rise - switch)
    return 1e9 * (fall - switch), after_us, after_us - 1e6 * settle


# -----------------------------------------------------------------------------
# clk_i against I
# -----------------------------------------------------------------------------

def clock_lag(time, out_i, clk, vdd, frequency, dc):
    """Lag of clk_i's rising edges behind I's rising crossings of its mean, in
    degrees, over the last CLOCK_SPAN of the record, negative for a lead.
    Each clock edge is paired with the nearest crossing. Fails when clk_i
    misses a cycle or toggles more than once in one."""
    tail = time >= time[-1] - CLOCK_SPAN
    time, out_i, clk = time[tail], out_i[tail], clk[tail]
    sine_edges = crossings(time, out_i, dc)
    clock_edges = crossings(time, clk, vdd / 2)
    if len(sine_edges) < MIN_EDGES or len(clock_edges) < MIN_EDGES:
        raise MeasurementError(f"clk_i has {len(clock_edges)} rising edges and I "
                               f"{len(sine_edges)} rising crossings in the last "
                               f"{CLOCK_SPAN * 1e6:g} us")
    period = 1.0 / frequency
    nearest = np.abs(clock_edges[:, None] - sine_edges[None, :]).argmin(axis=1)
    lags = clock_edges - sine_edges[nearest]

    # the first and last edges of the span may have lost their partner
    inside = (clock_edges > sine_edges[0] - period / 4) & \
             (clock_edges < sine_edges[-1] + period / 4)
    paired = nearest[inside]
    inner = set(range(1, len(sine_edges) - 1))
    if not inner <= set(paired.tolist()) \
            or len(np.unique(paired)) != len(paired) \
            or np.abs(lags[inside]).max() >= period / 4:
        raise MeasurementError(f"clk_i gives {len(clock_edges)} rising edges for "
                               f"{len(sine_edges)} cycles of I in the last "
                               f"{CLOCK_SPAN * 1e6:g} us")
    return float(360.0 * lags[inside].mean() / period)
