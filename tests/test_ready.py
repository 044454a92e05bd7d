# =============================================================================
# test_ready.py Ready and clk_i timing tests
# =============================================================================

from pathlib import Path

import numpy as np
import pytest

from melquad import post
from melquad.fit import MeasurementError
from melquad.ready import (clock_lag, crossings, ready_after_enable,
                           ready_after_switch)

VDD    = 1.8
ENABLE = 1e-6
STEP   = 2e-9


def record(end=60e-6):
    return np.arange(0.0, end, STEP)


def logic(time, rises, falls=()):
    """A logic level with 2 ns edges, high from each rise to the next fall."""
    level = np.zeros_like(time)
    for rise in rises:
        level += np.clip((time - rise) / 2e-9, 0.0, 1.0)
    for fall in falls:
        level -= np.clip((time - fall) / 2e-9, 0.0, 1.0)
    return VDD * level


def square_after(time, frequency, lag_deg, start=4e-6):
    """clk_i: high for the first half of each cycle, lag_deg after I rises."""
    phase = (frequency * time - lag_deg / 360.0) % 1.0
    clock = np.where(phase < 0.5, VDD, 0.0)
    return np.where(time < start, 0.0, clock)


# -----------------------------------------------------------------------------
# Edges
# -----------------------------------------------------------------------------

def test_crossings_are_interpolated():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    signal = np.array([0.0, 1.0, 0.0, 1.0])
    assert crossings(time, signal, 0.25) == pytest.approx([0.25, 2.25])
    assert crossings(time, signal, 0.25, rising=False) == pytest.approx([1.75])


# -----------------------------------------------------------------------------
# Ready after enable
# -----------------------------------------------------------------------------

def test_ready_time_and_margin():
    time = record()
    ready = logic(time, [25e-6])
    ready_us, margin_us = ready_after_enable(time, ready, VDD, ENABLE, 8e-6)
    assert ready_us == pytest.approx(25.0 - 1.0 + 0.001, abs=2e-3)
    assert margin_us == pytest.approx(ready_us - 8.0)


def test_ready_before_settling_gives_negative_margin():
    time = record()
    ready = logic(time, [6e-6])
    _, margin_us = ready_after_enable(time, ready, VDD, ENABLE, 8e-6)
    assert margin_us < 0


def test_ready_that_never_rises_fails():
    time = record()
    with pytest.raises(MeasurementError, match="does not rise"):
        ready_after_enable(time, np.zeros_like(time), VDD, ENABLE, 8e-6)


def test_ready_high_before_enable_fails():
    time = record()
    ready = logic(time, [0.5e-6])
    with pytest.raises(MeasurementError, match="before"):
        ready_after_enable(time, ready, VDD, ENABLE, 8e-6)


def test_ready_that_falls_again_fails():
    time = record()
    ready = logic(time, [25e-6], [40e-6])
    with pytest.raises(MeasurementError, match="falls at"):
        ready_after_enable(time, ready, VDD, ENABLE, 8e-6)


# -----------------------------------------------------------------------------
# Ready across a range change
# -----------------------------------------------------------------------------

def test_ready_falls_at_switch_and_rises_again():
    time = record(90e-6)
    ready = logic(time, [25e-6, 70e-6], [40.05e-6])
    fall_ns, after_us, margin_us = ready_after_switch(time, ready, VDD, 40e-6, 2e-6)
    assert fall_ns == pytest.approx(51.0, abs=1.0)
    assert after_us == pytest.approx(30.0, abs=0.01)
    assert margin_us == pytest.approx(after_us - 2.0)


def test_ready_kept_over_switch_fails():
    time = record(90e-6)
    ready = logic(time, [25e-6])
    with pytest.raises(MeasurementError, match="does not fall"):
        ready_after_switch(time, ready, VDD, 40e-6, 2e-6)


def test_ready_not_back_after_switch_fails():
    time = record(90e-6)
    ready = logic(time, [25e-6], [40.05e-6])
    with pytest.raises(MeasurementError, match="does not rise"):
        ready_after_switch(time, ready, VDD, 40e-6, 2e-6)


# -----------------------------------------------------------------------------
# clk_i against I
# -----------------------------------------------------------------------------

def test_clock_lag_is_read_in_degrees():
    time = record(30e-6)
    frequency = 4e6
    out_i = 1.3 + 0.15 * np.sin(2 * np.pi * frequency * time)
    clock = square_after(time, frequency, 20.0)
    lag = clock_lag(time, out_i, clock, VDD, frequency, 1.3)
    assert lag == pytest.approx(20.0, abs=360 * frequency * STEP)


def test_clock_that_misses_cycles_fails():
    time = record(30e-6)
    frequency = 4e6
    out_i = 1.3 + 0.15 * np.sin(2 * np.pi * frequency * time)
    clock = square_after(time, frequency / 2, 20.0)
    with pytest.raises(MeasurementError, match="rising edges"):
        clock_lag(time, out_i, clock, VDD, frequency, 1.3)


def test_stopped_clock_fails():
    time = record(30e-6)
    frequency = 4e6
    out_i = 1.3 + 0.15 * np.sin(2 * np.pi * frequency * time)
    with pytest.raises(MeasurementError, match="rising edges"):
        clock_lag(time, out_i, np.zeros_like(time), VDD, frequency, 1.3)


# -----------------------------------------------------------------------------
# Bench script
# -----------------------------------------------------------------------------

CASES = Path(__file__).resolve().parent / "cases"


def test_logic_mode_fails_without_a_ready_column(capsys):
    wave = CASES / "osc_4m" / "wave.txt"
    status = post.main(["osc", "--nominal-mhz", "4", "--enable-us", "1",
                        "--logic", "--vdd", "1.8", "--file", str(wave)])
    assert status == 1
    assert "no column ready" in capsys.readouterr().err


def test_logic_mode_fails_without_a_supply(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    wave = CASES / "osc_4m" / "wave.txt"
    status = post.main(["osc", "--nominal-mhz", "4", "--enable-us", "1",
                        "--logic", "--file", str(wave)])
    assert status == 1
    assert "SIGNOFF_VDD" in capsys.readouterr().err


def test_cosim_port_warning_fails(tmp_path, capsys):
    wave = tmp_path / "wave.txt"
    wave.write_text((CASES / "osc_4m" / "wave.txt").read_text())
    (tmp_path / "run.log").write_text(
        "Warning: mismatched XSPICE/co-simulator input counts: 3/0\n")
    status = post.main(["osc", "--nominal-mhz", "4", "--enable-us", "1",
                        "--logic", "--vdd", "1.8", "--file", str(wave)])
    assert status == 1
    assert "co-simulator" in capsys.readouterr().err


def test_clock_lead_is_negative():
    time = record(30e-6)
    frequency = 1e6
    out_i = 1.3 + 0.15 * np.sin(2 * np.pi * frequency * time)
    clock = square_after(time, frequency, -5.0)
    lag = clock_lag(time, out_i, clock, VDD, frequency, 1.3)
    assert lag == pytest.approx(-5.0, abs=360 * frequency * STEP)


def test_clock_missing_one_edge_fails():
    time = record(30e-6)
    frequency = 4e6
    out_i = 1.3 + 0.15 * np.sin(2 * np.pi * frequency * time)
    clock = square_after(time, frequency, 20.0)
    gap = (time > 25e-6) & (time < 25.25e-6)
    clock[gap] = 0.0
    with pytest.raises(MeasurementError, match="rising edges"):
        clock_lag(time, out_i, clock, VDD, frequency, 1.3)
