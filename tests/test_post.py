# =============================================================================
# test_post.py  Oscillator bench figures and validity check tests
# =============================================================================

import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from melquad import post
from melquad.fit import MeasurementError
from melquad.post import analyse, main, range_figures

from grids import solver_grid

ROOT   = Path(__file__).resolve().parent.parent
CASES  = ROOT / "tests" / "cases"
ENABLE = 1e-6
KICK   = 4e-6
NOISE  = 5e-6

OSC_NAMES = ["freq_mhz", "amplitude_i_mv", "amplitude_q_mv", "phase_error_deg",
             "imbalance_pct", "thd_i_pct", "thd_q_pct", "h2_i_pct", "h3_i_pct",
             "h2_q_pct", "h3_q_pct", "settle_us",
             "envelope_ripple_pct", "error_30us_pct"]
RANGE_NAMES = ["ratio", "freq_hi_mhz", "freq_lo_mhz", "settle_after_switch_us",
               "error_30us_after_switch_pct"]


# -----------------------------------------------------------------------------
# Synthetic oscillator records
# -----------------------------------------------------------------------------

def rise(time, start=KICK, tau=1.5e-6):
    return np.where(time < start, 0.0, 1.0 - np.exp(-np.clip(time - start, 0, None) / tau))


def output(time, frequency, amplitude=0.150, shift_deg=0.0, envelope=None, dc=1.3, seed=0):
    """Sine from the kick with a 1.5 us rise unless an envelope is given."""
    theta = 2 * np.pi * frequency * (time - ENABLE) + math.radians(shift_deg)
    envelope = rise(time) if envelope is None else envelope
    noise = np.random.default_rng(seed).normal(0.0, NOISE, len(time))
    return dc + amplitude * envelope * np.sin(theta) + noise


def quadrature_pair(frequency=1e6, end=40e-6):
    time = solver_grid(frequency, end, seed=11)
    return time, {"out_i": output(time, frequency, seed=1),
                  "out_q": output(time, frequency, shift_deg=-90.0, seed=2)}


def with_output(name, build, frequency=1e6, end=40e-6):
    """Quadrature pair with one output replaced by build(time)."""
    time, signals = quadrature_pair(frequency, end)
    signals[name] = build(time)
    return time, signals


def other(name):
    return "out_q" if name == "out_i" else "out_i"


def write_wave(path, time, signals):
    lines = [" time            v(out_i)        v(out_q)"]
    for row in zip(time, signals["out_i"], signals["out_q"]):
        lines.append(" " + "  ".join(f"{value:.8e}" for value in row))
    path.write_text("\n".join(lines) + "\n")


# -----------------------------------------------------------------------------
# Command line runs
# -----------------------------------------------------------------------------

def run_main(capsys, arguments):
    code = main(arguments)
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        assert match, f"unexpected output line: {line!r}"
        figures[match.group(1)] = float(match.group(2))
    return figures


def osc_file(capsys, name, nominal_mhz=1.0, enable_us=1.0):
    return run_main(capsys, ["osc", "--nominal-mhz", str(nominal_mhz),
                             "--enable-us", str(enable_us), "--file", str(CASES / name)])


def passing_figures(capsys, arguments):
    code, out, err = run_main(capsys, arguments)
    assert code == 0, err
    assert err == ""
    return parse_figures(out)


def assert_fails(capsys, arguments, message):
    code, out, err = run_main(capsys, arguments)
    assert code != 0
    assert out == ""
    assert re.search(message, err), err


# -----------------------------------------------------------------------------
# Case files with known answers
# -----------------------------------------------------------------------------

# Both files hold a 160 mV output with a 3 us rise, 0.4% envelope ripple at a
# quarter of the oscillation frequency and 1% third harmonic, and a 140 mV
# output with a 1.5 us rise, 0.15% ripple and 0.5% second harmonic. In case a
# the large output is I and Q lags by 92 deg, in case b the large output is Q
# and Q leads by 88 deg.
SLOW_SETTLE_US = 4.0 + 3.0 * math.log(10.0) - 1.0

UNEQUAL_PAIRS = {
    "osc_1m_a.txt": dict(amplitude_i_mv=160.0, amplitude_q_mv=140.0, phase_error_deg=2.0,
                         imbalance_pct=100 * 20 / 150, thd_i_pct=1.0, thd_q_pct=0.5,
                         h2_i_pct=0.0, h3_i_pct=1.0, h2_q_pct=0.5, h3_q_pct=0.0),
    "osc_1m_b.txt": dict(amplitude_i_mv=140.0, amplitude_q_mv=160.0, phase_error_deg=-2.0,
                         imbalance_pct=-100 * 20 / 150, thd_i_pct=0.5, thd_q_pct=1.0,
                         h2_i_pct=0.5, h3_i_pct=0.0, h2_q_pct=0.0, h3_q_pct=1.0),
}


@pytest.mark.parametrize("name", sorted(UNEQUAL_PAIRS))
def test_unequal_pairs_both_orders(capsys, name):
    code, out, err = osc_file(capsys, name)
    assert code == 0, err
    figures = parse_figures(out)
    expected = UNEQUAL_PAIRS[name]
    assert list(figures) == OSC_NAMES
    assert figures["freq_mhz"] == pytest.approx(1.0123, rel=1e-5)
    assert figures["amplitude_i_mv"] == pytest.approx(expected["amplitude_i_mv"], abs=0.5)
    assert figures["amplitude_q_mv"] == pytest.approx(expected["amplitude_q_mv"], abs=0.5)
    assert figures["phase_error_deg"] == pytest.approx(expected["phase_error_deg"], abs=0.05)
    assert figures["imbalance_pct"] == pytest.approx(expected["imbalance_pct"], abs=0.15)
    assert figures["thd_i_pct"] == pytest.approx(expected["thd_i_pct"], abs=0.02)
    assert figures["thd_q_pct"] == pytest.approx(expected["thd_q_pct"], abs=0.02)
    for name in ("h2_i_pct", "h3_i_pct", "h2_q_pct", "h3_q_pct"):
        assert figures[name] == pytest.approx(expected[name], abs=0.02)

    # Worst of the two outputs, whichever carries it
    assert figures["settle_us"] == pytest.approx(SLOW_SETTLE_US, abs=0.3)
    assert 0.6 < figures["envelope_ripple_pct"] < 0.85


def test_compressed_passes_with_known_thd(capsys):
    # Q is tanh(0.5 sin), whose THD comes from a uniform FFT here
    theta = 2 * np.pi * np.arange(4096) / 4096
    spectrum = np.abs(np.fft.rfft(np.tanh(0.5 * np.sin(theta))))
    thd_q = 100 * np.sqrt(np.sum(spectrum[2:10] ** 2)) / spectrum[1]

    code, out, err = osc_file(capsys, "compressed.txt")
    assert code == 0, err
    figures = parse_figures(out)
    assert figures["freq_mhz"] == pytest.approx(1.0, rel=1e-5)
    assert figures["amplitude_i_mv"] == pytest.approx(150.0, abs=0.3)
    assert figures["amplitude_q_mv"] == pytest.approx(150.0, abs=0.3)
    assert figures["phase_error_deg"] == pytest.approx(0.0, abs=0.05)
    assert figures["imbalance_pct"] == pytest.approx(0.0, abs=0.1)
    assert figures["thd_i_pct"] == pytest.approx(2.0, abs=0.02)
    assert figures["thd_q_pct"] == pytest.approx(thd_q, abs=0.02)
    assert figures["settle_us"] == pytest.approx(3.0 + 1.5 * math.log(10.0), abs=0.2)


def test_osc_4m_from_signoff_dir(capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES / "osc_4m"))
    figures = passing_figures(capsys, ["osc", "--nominal-mhz", "4", "--enable-us", "1"])
    assert list(figures) == OSC_NAMES
    assert figures["freq_mhz"] == pytest.approx(3.93, rel=1e-5)
    assert figures["amplitude_i_mv"] == pytest.approx(150.0, abs=0.3)
    assert figures["amplitude_q_mv"] == pytest.approx(150.0, abs=0.3)
    assert figures["phase_error_deg"] == pytest.approx(0.0, abs=0.05)
    assert figures["thd_i_pct"] < 0.05
    assert figures["settle_us"] == pytest.approx(2.0 + math.log(10.0), abs=0.2)


def test_range_switch_from_signoff_dir(capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES / "range_switch"))
    figures = passing_figures(capsys, ["range", "--switch-us", "60", "--enable-us", "1"])
    assert list(figures) == RANGE_NAMES
    assert figures["freq_hi_mhz"] == pytest.approx(3.95, rel=1e-5)
    assert figures["freq_lo_mhz"] == pytest.approx(1.0, rel=1e-5)
    assert figures["ratio"] == pytest.approx(3.95, rel=1e-5)

    # The amplitude dips to half at the switch and recovers with a 2 us time constant
    assert figures["settle_after_switch_us"] == pytest.approx(2.0 * math.log(5.0), abs=0.3)


def test_file_option_wins_over_signoff_dir(capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES / "osc_4m"))
    code, out, err = osc_file(capsys, "osc_1m_a.txt")
    assert code == 0, err
    assert parse_figures(out)["freq_mhz"] == pytest.approx(1.0123, rel=1e-5)


# -----------------------------------------------------------------------------
# Invalid runs must print no figures
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("name, message", [
    ("growing.txt",       r"out_i envelope changes by \+4\.\d\d% .* not settled"),
    ("decaying.txt",      r"out_i envelope changes by -[45]\.\d\d% .* not settled"),
    ("clipped.txt",       r"out_i is clipped"),
    ("dead_q.txt",        r"out_q is not oscillating"),
    ("flat.txt",          r"out_i is not oscillating"),
    ("low_amplitude.txt", r"out_i amplitude 40 mV is under 50 mV"),
])
def test_invalid_oscillation_case_files(capsys, name, message):
    assert_fails(capsys, ["osc", "--nominal-mhz", "1", "--enable-us", "1",
                          "--file", str(CASES / name)], message)


@pytest.mark.parametrize("name", [
    "does_not_exist.txt", "empty.txt", "header_only.txt", "missing_column.txt",
    "garbled_field.txt", "garbled_row.txt", "garbled_nan.txt", "garbled_time.txt",
])
def test_bad_input_files(capsys, name):
    assert_fails(capsys, ["osc", "--nominal-mhz", "1", "--enable-us", "1",
                          "--file", str(CASES / name)], r"^melquad\.post: ")


def test_record_shorter_than_analysis_window(capsys):
    assert_fails(capsys, ["osc", "--nominal-mhz", "1", "--enable-us", "0",
                          "--file", str(CASES / "plain_names.txt")],
                 "shorter than the 10 us analysis window")


def test_no_file_and_no_signoff_dir(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert_fails(capsys, ["osc", "--nominal-mhz", "1", "--enable-us", "1"],
                 "SIGNOFF_DIR is not set")


def test_signoff_dir_without_wave(capsys, monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert_fails(capsys, ["range", "--switch-us", "60", "--enable-us", "1"], "does not exist")


@pytest.mark.parametrize("arguments", [
    ["osc", "--enable-us", "1"],
    ["osc", "--nominal-mhz", "0", "--enable-us", "1"],
    ["osc", "--nominal-mhz", "-4", "--enable-us", "1"],
    ["osc", "--nominal-mhz", "nan", "--enable-us", "1"],
    ["osc", "--nominal-mhz", "1"],
    ["range", "--switch-us", "40"],
    ["sweep", "--enable-us", "1"],
    [],
])
def test_bad_arguments(capsys, arguments):
    with pytest.raises(SystemExit) as stop:
        main(arguments)
    assert stop.value.code != 0
    assert capsys.readouterr().out == ""


def test_non_finite_figure_prints_nothing(capsys, monkeypatch, tmp_path):
    time, signals = quadrature_pair()
    write_wave(tmp_path / "wave.txt", time, signals)
    monkeypatch.setattr(post, "oscillator_figures",
                        lambda *_: [("freq_mhz", 1.0), ("settle_us", math.nan)])
    assert_fails(capsys, ["osc", "--nominal-mhz", "1", "--enable-us", "1",
                          "--file", str(tmp_path / "wave.txt")], "settle_us is not a finite")


def test_written_record_round_trip(capsys, tmp_path):
    time, signals = quadrature_pair()
    write_wave(tmp_path / "wave.txt", time, signals)
    figures = passing_figures(capsys, ["osc", "--nominal-mhz", "1", "--enable-us", "1",
                                       "--file", str(tmp_path / "wave.txt")])
    assert figures["freq_mhz"] == pytest.approx(1.0, rel=1e-6)
    assert figures["amplitude_i_mv"] == pytest.approx(150.0, abs=0.1)
    assert figures["settle_us"] == pytest.approx(3.0 + 1.5 * math.log(10.0), abs=0.2)


# -----------------------------------------------------------------------------
# Module run as the bench post script
# -----------------------------------------------------------------------------

def run_module(arguments, folder):
    environment = {"PATH": "/usr/bin:/bin", "PYTHONPATH": str(ROOT),
                   "SIGNOFF_DIR": str(folder)}
    return subprocess.run([sys.executable, "-m", "melquad.post", *arguments],
                          cwd=ROOT, env=environment, capture_output=True,
                          text=True, timeout=60)


def test_module_prints_figures():
    result = run_module(["osc", "--nominal-mhz", "4", "--enable-us", "1"], CASES / "osc_4m")
    assert result.returncode == 0, result.stderr
    assert list(parse_figures(result.stdout)) == OSC_NAMES


def test_module_exits_non_zero(tmp_path):
    (tmp_path / "wave.txt").write_text("time v(out_i) v(out_q)\n")
    result = run_module(["osc", "--nominal-mhz", "4", "--enable-us", "1"], tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "holds 0 data rows" in result.stderr


# -----------------------------------------------------------------------------
# Figures from synthetic records
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("shift_deg, phase_error", [
    (-92.0,  2.0),
    (-88.0, -2.0),
    (88.0,  -2.0),
    (92.0,   2.0),
])
def test_phase_error_is_deviation_from_quadrature(shift_deg, phase_error):
    time, signals = with_output("out_q", lambda time: output(time, 1e6, shift_deg=shift_deg))
    run = analyse(time, signals, 1.0, 1.0)
    assert run.phase_error_deg == pytest.approx(phase_error, abs=0.01)


@pytest.mark.parametrize("large, imbalance", [("out_i", 100 * 0.02 / 0.15),
                                              ("out_q", -100 * 0.02 / 0.15)])
def test_imbalance_sign_follows_the_larger_output(large, imbalance):
    shift = 0.0 if large == "out_i" else -90.0
    time, signals = with_output(large, lambda time: output(time, 1e6, 0.16, shift))
    signals[other(large)] = output(time, 1e6, 0.14, -90.0 - shift)
    run = analyse(time, signals, 1.0, 1.0)
    assert run.imbalance_pct == pytest.approx(imbalance, abs=0.01)
    assert max(run.amplitude_i_mv, run.amplitude_q_mv) == pytest.approx(160.0, abs=0.05)
    assert min(run.amplitude_i_mv, run.amplitude_q_mv) == pytest.approx(140.0, abs=0.05)


@pytest.mark.parametrize("slow", ["out_i", "out_q"])
def test_settle_reports_the_slower_output(slow):
    shift = 0.0 if slow == "out_i" else -90.0
    time, signals = with_output(
        slow, lambda time: output(time, 1e6, shift_deg=shift, envelope=rise(time, tau=3e-6)))
    run = analyse(time, signals, 1.0, 1.0)
    assert run.settle_us == pytest.approx(SLOW_SETTLE_US, abs=0.2)


@pytest.mark.parametrize("rippled", ["out_i", "out_q"])
def test_ripple_reports_the_worse_output(rippled):
    shift = 0.0 if rippled == "out_i" else -90.0
    # Ripple peaks fall on cycle centres, and the one-cycle fit scales them by sinc(pi/4)
    swell = lambda time: rise(time) * (1 + 0.005 * np.cos(2 * np.pi * (time - 0.5e-6) / 4e-6))
    time, signals = with_output(
        rippled, lambda time: output(time, 1e6, shift_deg=shift, envelope=swell(time)))
    run = analyse(time, signals, 1.0, 1.0)
    expected = 1.0 * math.sin(math.pi / 4) / (math.pi / 4)
    assert run.envelope_ripple_pct == pytest.approx(expected, abs=0.03)


def settling(time, step):
    """Envelope that starts step above its final value and settles with 10 us."""
    return rise(time) * (1 + step * np.exp(-(time - ENABLE) / 10e-6))


def expected_error_pct(step, end=70e-6):
    """Envelope 30 us after enable against its mean over the last 10 us."""
    tail = np.linspace(end - 10e-6, end, 1001)
    final = 1 + step * np.mean(np.exp(-(tail - ENABLE) / 10e-6))
    return 100 * ((1 + step * math.exp(-3.0)) / final - 1)


@pytest.mark.parametrize("name", ["out_i", "out_q"])
@pytest.mark.parametrize("step", [0.2, -0.2])
def test_error_30us_known_answer(name, step):
    shift = 0.0 if name == "out_i" else -90.0
    time, signals = with_output(
        name, lambda time: output(time, 1e6, shift_deg=shift, envelope=settling(time, step)),
        end=70e-6)
    run = analyse(time, signals, 1.0, 1.0)
    assert run.error_30us_pct == pytest.approx(expected_error_pct(step), abs=0.05)
    assert abs(run.error_30us_pct) == pytest.approx(0.96, abs=0.05)


@pytest.mark.parametrize("larger", ["out_i", "out_q"])
def test_error_30us_reports_the_larger_error(larger):
    time = solver_grid(1e6, 70e-6, seed=11)
    small, large = settling(time, 0.1), settling(time, -0.2)
    envelopes = {larger: large, other(larger): small}
    signals = {"out_i": output(time, 1e6, envelope=envelopes["out_i"], seed=1),
               "out_q": output(time, 1e6, shift_deg=-90.0, envelope=envelopes["out_q"], seed=2)}
    run = analyse(time, signals, 1.0, 1.0)
    assert run.error_30us_pct == pytest.approx(expected_error_pct(-0.2), abs=0.05)


def test_error_30us_needs_the_record_to_reach_it():
    time, signals = quadrature_pair(end=30e-6)
    with pytest.raises(MeasurementError, match="envelope at 31 us is outside the fitted cycles"):
        analyse(time, signals, 1.0, 1.0)


def test_settle_counts_from_the_enable_edge():
    time, signals = quadrature_pair()
    early = analyse(time, signals, 1.0, 1.0)
    late = analyse(time, signals, 1.0, 2.0)
    assert early.settle_us == pytest.approx(3.0 + 1.5 * math.log(10.0), abs=0.2)
    assert early.settle_us - late.settle_us == pytest.approx(1.0, abs=0.1)


# -----------------------------------------------------------------------------
# Validity rules on synthetic records
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["out_i", "out_q"])
def test_dead_output_fails(name):
    time, signals = with_output(name, lambda time: np.full_like(time, 1.3)
                                + np.random.default_rng(5).normal(0, NOISE, len(time)))
    with pytest.raises(MeasurementError, match=f"{name} is not oscillating"):
        analyse(time, signals, 1.0, 1.0)


@pytest.mark.parametrize("name", ["out_i", "out_q"])
def test_output_that_stops_fails(name):
    shift = 0.0 if name == "out_i" else -90.0
    stops = lambda time: rise(time) * (time < 15e-6)
    time, signals = with_output(name, lambda time: output(time, 1e6, shift_deg=shift,
                                                          envelope=stops(time)))
    with pytest.raises(MeasurementError, match=f"{name} is not oscillating"):
        analyse(time, signals, 1.0, 1.0)


@pytest.mark.parametrize("name", ["out_i", "out_q"])
@pytest.mark.parametrize("amplitude, passes", [(0.055, True), (0.045, False)])
def test_amplitude_limit(name, amplitude, passes):
    shift = 0.0 if name == "out_i" else -90.0
    time, signals = with_output(name, lambda time: output(time, 1e6, amplitude, shift))
    if passes:
        run = analyse(time, signals, 1.0, 1.0)
        assert getattr(run, f"amplitude_{name[-1]}_mv") == pytest.approx(1e3 * amplitude, abs=0.05)
    else:
        with pytest.raises(MeasurementError, match=f"{name} amplitude .* under 50 mV"):
            analyse(time, signals, 1.0, 1.0)


@pytest.mark.parametrize("name", ["out_i", "out_q"])
@pytest.mark.parametrize("change, passes", [(0.005, True), (-0.005, True),
                                            (0.02, False), (-0.02, False)])
def test_envelope_drift_limit(name, change, passes):
    shift = 0.0 if name == "out_i" else -90.0
    trend = lambda time: rise(time) * np.exp(change * (time - 30e-6) / 10e-6)
    time, signals = with_output(name, lambda time: output(time, 1e6, shift_deg=shift,
                                                          envelope=trend(time)))
    if passes:
        analyse(time, signals, 1.0, 1.0)
    else:
        sign = re.escape("+" if change > 0 else "-")
        with pytest.raises(MeasurementError, match=f"{name} envelope changes by {sign}2"):
            analyse(time, signals, 1.0, 1.0)


@pytest.mark.parametrize("name", ["out_i", "out_q"])
@pytest.mark.parametrize("side", ["top", "bottom"])
def test_one_sided_clip_fails(name, side):
    shift = 0.0 if name == "out_i" else -90.0

    def clipped(time):
        swing = output(time, 1e6, 0.17, shift) - 1.3
        limit = 0.9 * 0.17
        swing = np.minimum(swing, limit) if side == "top" else np.maximum(swing, -limit)
        return 1.3 + swing

    time, signals = with_output(name, clipped)
    with pytest.raises(MeasurementError, match=f"{name} is clipped"):
        analyse(time, signals, 1.0, 1.0)


@pytest.mark.parametrize("nominal_ratio, passes", [(0.6, True), (1.4, True),
                                                   (0.4, False), (1.6, False)])
def test_frequency_limit(nominal_ratio, passes):
    # The record runs at nominal_ratio times the nominal frequency
    time, signals = quadrature_pair()
    if passes:
        assert analyse(time, signals, 1.0 / nominal_ratio, 1.0).freq_mhz == pytest.approx(1.0)
    else:
        with pytest.raises(MeasurementError, match="from nominal"):
            analyse(time, signals, 1.0 / nominal_ratio, 1.0)


def test_wrong_range_fails(capsys):
    assert_fails(capsys, ["osc", "--nominal-mhz", "4", "--enable-us", "1",
                          "--file", str(CASES / "osc_1m_a.txt")], r"-74\.7% from nominal 4 MHz")


@pytest.mark.parametrize("enable_us, message", [
    (-1.0, "not inside the record"),
    (35.0, "shorter than the 10 us analysis window"),
])
def test_window_outside_record(enable_us, message):
    time, signals = quadrature_pair()
    with pytest.raises(MeasurementError, match=message):
        analyse(time, signals, 1.0, enable_us)


# -----------------------------------------------------------------------------
# Range switch on synthetic records
# -----------------------------------------------------------------------------

def range_record(first, second, switch=60e-6, end=110e-6, seed=3, recovery=2e-6):
    rng = np.random.default_rng(seed)
    time = solver_grid(max(first, second), end, samples_per_cycle=24, seed=11)
    theta = 2 * np.pi * (first * (np.minimum(time, switch) - ENABLE)
                         + second * np.clip(time - switch, 0, None))
    dip = np.where(time < switch, 1.0,
                   1.0 - 0.5 * np.exp(-np.clip(time - switch, 0, None) / recovery))
    envelope = 0.15 * rise(time, 3e-6, 1e-6) * dip
    return time, {"out_i": 1.3 + envelope * np.sin(theta) + rng.normal(0, NOISE, len(time)),
                  "out_q": 1.3 + envelope * np.sin(theta - np.pi / 2)
                           + rng.normal(0, NOISE, len(time))}


def test_range_figures_known_answers():
    time, signals = range_record(4.1e6, 1.05e6)
    figures = dict(range_figures(time, signals, 60.0, 1.0))
    assert figures["freq_hi_mhz"] == pytest.approx(4.1, rel=1e-5)
    assert figures["freq_lo_mhz"] == pytest.approx(1.05, rel=1e-5)
    assert figures["ratio"] == pytest.approx(4.1 / 1.05, rel=1e-5)
    assert figures["settle_after_switch_us"] == pytest.approx(2.0 * math.log(5.0), abs=0.3)


def test_range_error_30us_after_switch():
    time, signals = range_record(4.0e6, 1.0e6, recovery=10e-6)
    figures = dict(range_figures(time, signals, 60.0, 1.0))
    tail = np.linspace(100e-6, 110e-6, 1001)
    final = 1 - 0.5 * np.mean(np.exp(-(tail - 60e-6) / 10e-6))
    expected = 100 * ((1 - 0.5 * math.exp(-3.0)) / final - 1)
    assert figures["error_30us_after_switch_pct"] == pytest.approx(expected, abs=0.05)
    assert expected == pytest.approx(-1.92, abs=0.02)


def test_range_switch_in_the_wrong_direction_fails():
    time, signals = range_record(1.0e6, 4.0e6)
    with pytest.raises(MeasurementError, match="from nominal 4 MHz"):
        range_figures(time, signals, 60.0, 1.0)


def test_range_switch_edge_too_late_fails():
    time, signals = range_record(4.0e6, 1.0e6)
    with pytest.raises(MeasurementError, match="from nominal 4 MHz"):
        range_figures(time, signals, 80.0, 1.0)
