# =============================================================================
# test_plots.py  Readers and spectrum of the datasheet plots
# =============================================================================

import importlib.util
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from melquad import plots
from melquad.fit import MeasurementError
from melquad.plots import (PlotError, core_netlist, corner_names, main,
                           mismatch_samples, post_figures, read_values, spec_limits,
                           spectrum, startup_wave)

from grids import solver_grid

ROOT       = Path(__file__).resolve().parent.parent
CASES      = ROOT / "tests" / "cases"
RUN        = CASES / "plots" / "melquad"
VALUES     = RUN / "spec" / "values.csv"
CI_CORNERS = ["tt", "slow_cold", "fast_hot"]
ROWS       = list(plots.PHASE_ROWS + plots.AMPLITUDE_ROWS)
MATPLOTLIB = importlib.util.find_spec("matplotlib") is not None
drawing    = pytest.mark.skipif(not MATPLOTLIB, reason="matplotlib is not installed, "
                                "only the readers are tested")


def edited(tmp_path, keep=lambda line: True, change=lambda line: line):
    lines = VALUES.read_text().splitlines()
    path = tmp_path / "values.csv"
    path.write_text("\n".join(change(line) for line in lines if keep(line)) + "\n")
    return path


# -----------------------------------------------------------------------------
# values.csv
# -----------------------------------------------------------------------------

def test_values_by_row_and_corner():
    values, units = read_values(VALUES, ROWS, CI_CORNERS)
    assert values["phase_error_4m"] == {"tt": -0.04, "slow_cold": -0.05, "fast_hot": -0.09}
    assert values["amplitude_q_1m"]["fast_hot"] == 144.6
    assert values["amplitude_i_1m"]["tt"] == 146.3
    assert units["phase_error_1m"] == "deg" and units["amplitude_i_4m"] == "mV"


def test_sample_rows_are_not_corners():
    values, _ = read_values(VALUES, ["amplitude_i_1m"], ["tt"])
    assert values["amplitude_i_1m"] == {"tt": 146.3}


def test_missing_row_fails(tmp_path):
    path = edited(tmp_path, keep=lambda line: not line.startswith("phase_error_4m,"))
    with pytest.raises(PlotError, match="no row phase_error_4m"):
        read_values(path, ROWS, CI_CORNERS)


def test_row_missing_at_one_corner_fails(tmp_path):
    path = edited(tmp_path, keep=lambda line: not line.startswith("amplitude_q_4m,slow_cold"))
    with pytest.raises(PlotError, match="no amplitude_q_4m at slow_cold"):
        read_values(path, ROWS, CI_CORNERS)


def test_crossing_corners_absent_fail():
    with pytest.raises(PlotError, match="no phase_error_1m at ff_lowsupply"):
        read_values(VALUES, ["phase_error_1m"], CI_CORNERS + ["ff_lowsupply"])


@pytest.mark.parametrize("change, message", [
    (lambda line: line.replace("-0.09,", "n/a,"), "not numeric"),
    (lambda line: line.replace("-0.09,", "nan,"), "holds nan"),
    (lambda line: line.replace(",deg,configured", ",deg"), "fields"),
    (lambda line: line.replace("value,", "figure,"), "no single value column"),
])
def test_garbled_values_fail(tmp_path, change, message):
    with pytest.raises(PlotError, match=message):
        read_values(edited(tmp_path, change=change), ROWS, CI_CORNERS)


def test_repeated_row_fails(tmp_path):
    path = edited(tmp_path)
    path.write_text(path.read_text() + "phase_error_1m,tt,0.5,deg,configured\n")
    with pytest.raises(PlotError, match="repeats phase_error_1m at tt"):
        read_values(path, ROWS, CI_CORNERS)


def test_missing_or_empty_values_file_fails(tmp_path):
    with pytest.raises(PlotError, match="does not exist"):
        read_values(tmp_path / "values.csv", ROWS, CI_CORNERS)
    (tmp_path / "values.csv").write_text("")
    with pytest.raises(PlotError, match="empty"):
        read_values(tmp_path / "values.csv", ROWS, CI_CORNERS)


# -----------------------------------------------------------------------------
# Corners and limits of the project's own files
# -----------------------------------------------------------------------------

def test_corners_of_ci_and_crossings():
    assert corner_names(plots.LIMITS_FILE) == CI_CORNERS
    crossings = corner_names(plots.CROSSINGS_FILE)
    assert len(crossings) == 6 and not set(crossings) & set(CI_CORNERS)


def test_limits_of_plotted_rows():
    assert spec_limits(plots.LIMITS_FILE, "phase_error_4m") == (
        "osc_4m.phase_error_deg", -3.0, 3.0)
    assert spec_limits(plots.LIMITS_FILE, "amplitude_q_1m")[1:] == (120.0, 200.0)
    assert spec_limits(plots.LIMITS_FILE, "mismatch_imbalance_4m") == (
        "osc_4m.imbalance_pct", -4.0, 4.0)


def test_unknown_limit_row_fails():
    with pytest.raises(PlotError, match="0 spec rows named phase_error_2m"):
        spec_limits(plots.LIMITS_FILE, "phase_error_2m")


def test_limits_without_bound_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "thd_1m"\nfigure = "osc_1m.thd_i_pct"\nmax = 1\n')
    with pytest.raises(PlotError, match="lacks a min or a max"):
        spec_limits(path, "thd_1m")


# -----------------------------------------------------------------------------
# Run folders
# -----------------------------------------------------------------------------

def test_ready_is_read_by_name():
    time, signals = startup_wave(RUN / "spec" / "osc_4m" / "tt")
    ready = signals["ready"]
    assert ready[time < 2.4e-6].max() == 0.0 and ready[time > 2.6e-6].min() == 1.8
    assert abs(signals["out_i"].max() - 1.2) < 1e-3
    assert abs(signals["out_q"].max() - 1.199) < 1e-3


def test_wave_without_ready_fails():
    with pytest.raises(MeasurementError, match="no column ready"):
        startup_wave(CASES / "osc_4m")


def test_netlist_kind_of_run_folders(tmp_path):
    assert core_netlist([RUN / "spec" / "osc_4m" / "tt"]) == "extracted core"
    schematic = tmp_path / "schematic"
    schematic.mkdir()
    schematic.joinpath("cells.spice").write_text("* The cells\n* melquad_core\n.subckt melquad_core a\n")
    assert core_netlist([schematic]) == "schematic core"
    with pytest.raises(PlotError, match="mix"):
        core_netlist([RUN / "spec" / "osc_4m" / "tt", schematic])
    schematic.joinpath("cells.spice").write_text("* The cells\n* buffer\n")
    with pytest.raises(PlotError, match="no melquad_core"):
        core_netlist([schematic])
    with pytest.raises(PlotError, match="does not exist"):
        core_netlist([tmp_path])


def test_missing_post_figure_fails():
    folder = RUN / "spec" / "osc_4m" / "tt"
    assert post_figures(folder, ["settle_us", "thd_i_pct"]) == {"settle_us": 1.8,
                                                                "thd_i_pct": 0.21}
    with pytest.raises(PlotError, match="printed no thd_q_pct"):
        post_figures(folder, ["thd_i_pct", "thd_q_pct"])


def write_sample(bench, index, phase, imbalance, post=True):
    folder = bench / f"tt_sample_{index}"
    folder.mkdir(parents=True)
    shutil.copy(RUN / "spec" / "osc_4m" / "tt" / "cells.spice", folder)
    folder.joinpath("run.log").write_text("node_i_offset_mv = 1.5\n")
    if post:
        folder.joinpath("post.log").write_text(
            f"freq_mhz = 3.9\nphase_error_deg = {phase}\nimbalance_pct = {imbalance}\n")


def test_mismatch_samples_in_sample_order(tmp_path):
    bench = tmp_path / "osc_4m"
    for index, phase, imbalance in [(10, 0.3, -1.0), (2, -0.2, 2.0), (1, 0.1, 0.5)]:
        write_sample(bench, index, phase, imbalance)
    (bench / "tt").mkdir()
    samples, figures = mismatch_samples(bench, ["phase_error_deg", "imbalance_pct"])
    assert [sample.name for sample in samples] == ["tt_sample_1", "tt_sample_2",
                                                   "tt_sample_10"]
    assert figures["phase_error_deg"].tolist() == [0.1, -0.2, 0.3]
    assert figures["imbalance_pct"].tolist() == [0.5, 2.0, -1.0]


def test_sample_without_figures_fails(tmp_path):
    bench = tmp_path / "osc_4m"
    write_sample(bench, 1, 0.1, 0.5)
    write_sample(bench, 2, 0.1, 0.5, post=False)
    with pytest.raises(PlotError, match="1 of 2 samples .* tt_sample_2"):
        mismatch_samples(bench, ["phase_error_deg", "imbalance_pct"])


def test_mismatch_folder_without_samples_fails(tmp_path):
    with pytest.raises(PlotError, match="does not exist"):
        mismatch_samples(tmp_path / "osc_4m", ["phase_error_deg"])
    (tmp_path / "osc_4m" / "tt").mkdir(parents=True)
    with pytest.raises(PlotError, match="no sample folders"):
        mismatch_samples(tmp_path / "osc_4m", ["phase_error_deg"])


# -----------------------------------------------------------------------------
# Spectrum
# -----------------------------------------------------------------------------

def test_harmonics_land_on_their_bins():
    frequency = 1.0123e6
    time = solver_grid(frequency, 30e-6, samples_per_cycle=100)
    phase = 2 * np.pi * frequency * time
    signal = (1.05 + 0.15 * np.sin(phase) + 0.0015 * np.sin(3 * phase + 0.4)
              + 1.5e-4 * np.sin(2 * phase + 1.1))
    bins, dbc, cycles = spectrum(time, signal, frequency, 10e-6)
    assert cycles == 10
    assert bins[cycles] == pytest.approx(frequency)
    assert dbc[cycles] == 0.0
    assert dbc[3 * cycles] == pytest.approx(-40.0, abs=0.05)
    assert dbc[2 * cycles] == pytest.approx(-60.0, abs=0.2)
    assert dbc[5 * cycles] < -90


def test_spectrum_needs_whole_cycles():
    time = np.linspace(0.0, 2e-6, 400)
    with pytest.raises(PlotError, match="2 whole cycles"):
        spectrum(time, np.sin(2 * np.pi * 1e6 * time), 1e6, 2.5e-6)
    with pytest.raises(PlotError, match="shorter"):
        spectrum(time, np.sin(2 * np.pi * 1e6 * time), 1e6, 10e-6)


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def test_module_imports_no_matplotlib():
    code = "import sys, melquad.plots; print('matplotlib' in sys.modules)"
    result = subprocess.run([sys.executable, "-c", code], cwd=ROOT,
                            capture_output=True, text=True, check=True)
    assert result.stdout.strip() == "False"


def test_missing_ready_fails_and_leaves_no_picture(tmp_path, capsys):
    run = tmp_path / "melquad"
    shutil.copytree(RUN, run)
    shutil.copy(CASES / "osc_4m" / "wave.txt", run / "spec" / "osc_4m" / "tt" / "wave.txt")
    stale = tmp_path / "startup.png"
    stale.write_bytes(b"earlier picture")
    assert main(["--run", str(run), "--out", str(tmp_path), "startup"]) == 1
    assert "startup: no column ready" in capsys.readouterr().err
    assert not stale.exists()


def test_corners_with_a_missing_row_fails(tmp_path, capsys):
    crossings = tmp_path / "crossings" / "spec"
    crossings.mkdir(parents=True)
    shutil.copy(VALUES, crossings / "values.csv")
    assert main(["--run", str(RUN), "--crossings", str(tmp_path / "crossings"),
                 "--out", str(tmp_path), "corners"]) == 1
    assert "has no phase_error_1m at ff_lowsupply" in capsys.readouterr().err


def test_unknown_plot_is_refused(tmp_path):
    with pytest.raises(SystemExit):
        main(["--out", str(tmp_path), "bode"])


@drawing
def test_startup_is_drawn(tmp_path):
    assert main(["--run", str(RUN), "--out", str(tmp_path), "startup"]) == 0
    size = (tmp_path / "startup.png").stat().st_size
    assert 10_000 < size < plots.MAX_BYTES


@drawing
def test_corners_and_mismatch_are_drawn(tmp_path):
    run = tmp_path / "melquad"
    shutil.copytree(RUN, run)
    crossings = tmp_path / "crossings"
    names = corner_names(plots.CROSSINGS_FILE)
    lines = ["row,where,value,unit,netlist"]
    for number, row in enumerate(ROWS):
        value = 130 + number if row.startswith("amplitude") else 0.1 * number
        lines += [f"{row},{corner},{value},x,configured" for corner in names]
    (crossings / "spec").mkdir(parents=True)
    (crossings / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    cells = RUN / "spec" / "osc_4m" / "tt" / "cells.spice"
    for folder, corners in ((run, CI_CORNERS), (crossings, names)):
        for bench in ("osc_1m", "osc_4m"):
            for corner in corners:
                (folder / "spec" / bench / corner).mkdir(parents=True, exist_ok=True)
                shutil.copy(cells, folder / "spec" / bench / corner)

    mismatch = tmp_path / "mismatch200"
    for index in range(1, 21):
        write_sample(mismatch / "spec" / "osc_4m", index, 0.05 * math.sin(index),
                     1.5 * math.cos(index))

    assert main(["--run", str(run), "--crossings", str(crossings), "--mismatch",
                 str(mismatch), "--out", str(tmp_path), "corners", "mismatch"]) == 0
    for name in ("corners", "mismatch"):
        assert (tmp_path / f"{name}.png").stat().st_size < plots.MAX_BYTES
