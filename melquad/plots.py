# =============================================================================
# plots.py      Datasheet curves drawn from sign-off runs
# =============================================================================

import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

import numpy as np

from melquad.fit import MeasurementError, coherent_fit, read_wave
from melquad.mismatch import SAMPLE, mean_sigma, read_figures
from melquad.post import ANALYSIS_SPAN, OUTPUTS, SETTLE_BAND, WAVE_FILE

ROOT           = Path(__file__).resolve().parent.parent
LIMITS_FILE    = ROOT / "signoff" / "melquad.limits.toml"
CROSSINGS_FILE = ROOT / "runs" / "crossings.toml"

ENABLE_US      = 1.0
PER_CYCLE      = 128
HARMONICS      = 9
FLOOR_DBC      = -160.0
FIGURE_SIZE    = (6.5, 3.5)
DPI            = 110
MAX_BYTES      = 200_000
EXTRACTED      = "* melquad_core, extracted by Magic"
SCHEMATIC      = "* melquad_core"

RANGES         = {"osc_1m": "1 MHz range", "osc_4m": "4 MHz range"}
PHASE_ROWS     = ("phase_error_1m", "phase_error_4m")
AMPLITUDE_ROWS = ("amplitude_i_1m", "amplitude_q_1m", "amplitude_i_4m", "amplitude_q_4m")
SPREAD_ROWS    = {"phase_error_deg": "mismatch_phase_4m",
                  "imbalance_pct":   "mismatch_imbalance_4m"}

# 4-term Blackman-Harris, sidelobes near -92 dB
WINDOW_TERMS   = (0.35875, 0.48829, 0.14128, 0.01168)


class PlotError(Exception):
    pass


# -----------------------------------------------------------------------------
# Configuration files
# -----------------------------------------------------------------------------

def read_toml(path):
    try:
        with open(path, "rb") as file:
            return tomllib.load(file)
    except FileNotFoundError:
        raise PlotError(f"{path} does not exist") from None
    except tomllib.TOMLDecodeError as error:
        raise PlotError(f"cannot read {path}: {error}") from None


def corner_names(path):
    corners = [corner.get("name") for corner in read_toml(path).get("corner", [])]
    if not corners or None in corners:
        raise PlotError(f"{path} names no corners")
    return corners


def spec_limits(path, name):
    """Figure, lower and upper limit of one [[spec]] row."""
    rows = [row for row in read_toml(path).get("spec", []) if row.get("name") == name]
    if len(rows) != 1:
        raise PlotError(f"{path} holds {len(rows)} spec rows named {name}")
    row = rows[0]
    if "min" not in row or "max" not in row:
        raise PlotError(f"spec row {name} in {path} lacks a min or a max")
    return row["figure"], float(row["min"]), float(row["max"])


# -----------------------------------------------------------------------------
# Run folders
# -----------------------------------------------------------------------------

def core_netlist(folders):
    """Which core the runs simulated, from the netlist each run folder kept."""
    kinds = set()
    for folder in folders:
        path = Path(folder) / "cells.spice"
        try:
            lines = {line.strip() for line in path.read_text(errors="replace").splitlines()}
        except FileNotFoundError:
            raise PlotError(f"{path} does not exist") from None
        if EXTRACTED in lines:
            kinds.add("extracted core")
        elif SCHEMATIC in lines:
            kinds.add("schematic core")
        else:
            raise PlotError(f"{path} holds no melquad_core")
    if len(kinds) != 1:
        raise PlotError(f"the runs mix the {' and the '.join(sorted(kinds))}")
    return kinds.pop()


def post_figures(folder, names):
    figures = read_figures(Path(folder))
    missing = [name for name in names if name not in figures]
    if missing:
        raise PlotError(f"{folder} printed no {', '.join(missing)}")
    return {name: figures[name] for name in names}


def read_values(path, rows, corners):
    """Values of the given rows at the given corners from a values.csv."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise PlotError(f"{path} does not exist") from None
    lines = list(csv.reader(text.splitlines()))
    if not lines:
        raise PlotError(f"{path} is empty")
    header = lines[0]
    columns = {}
    for name in ("row", "where", "value", "unit"):
        if header.count(name) != 1:
            raise PlotError(f"{path} has no single {name} column: {','.join(header)}")
        columns[name] = header.index(name)

    values = {row: {} for row in rows}
    units = {}
    seen = set()
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise PlotError(f"{path} line {number} has {len(fields)} fields, "
                            f"the header has {len(header)}")
        row, where = fields[columns["row"]], fields[columns["where"]]
        seen.add(row)
        if row not in values or where not in corners:
            continue
        if where in values[row]:
            raise PlotError(f"{path} line {number} repeats {row} at {where}")
        try:
            value = float(fields[columns["value"]])
        except ValueError:
            raise PlotError(f"{path} line {number} is not numeric: "
                            f"{fields[columns['value']]}") from None
        if not math.isfinite(value):
            raise PlotError(f"{path} line {number} holds {value}")
        values[row][where] = value
        units[row] = fields[columns["unit"]]

    for row in rows:
        if row not in seen:
            raise PlotError(f"{path} has no row {row}")
        missing = [corner for corner in corners if corner not in values[row]]
        if missing:
            raise PlotError(f"{path} has no {row} at {', '.join(missing)}")
    return values, units


def startup_wave(folder):
    return read_wave(Path(folder) / WAVE_FILE, OUTPUTS + ("ready",))


def mismatch_samples(bench_folder, names):
    """One array a figure over every sample of a mismatch run. A sample that
    printed none of them fails the whole read, so no sample drops out unseen."""
    bench_folder = Path(bench_folder)
    if not bench_folder.is_dir():
        raise PlotError(f"{bench_folder} does not exist")
    samples = sorted((path for path in bench_folder.iterdir()
                      if path.is_dir() and SAMPLE.search(path.name)),
                     key=lambda path: int(SAMPLE.search(path.name).group(1)))
    if not samples:
        raise PlotError(f"no sample folders in {bench_folder}")
    figures = []
    failed = []
    for sample in samples:
        try:
            figures.append(post_figures(sample, names))
        except PlotError:
            failed.append(sample.name)
    if failed:
        raise PlotError(f"{len(failed)} of {len(samples)} samples in {bench_folder} "
                        f"gave no figures: {', '.join(failed)}")
    return samples, {name: np.array([sample[name] for sample in figures])
                     for name in names}


# -----------------------------------------------------------------------------
# Spectrum over whole cycles
# -----------------------------------------------------------------------------

def resample(time, signal, grid):
    """Cubic Hermite interpolation with second-order slopes, so the solver's
    uneven steps add no harmonics above about -90 dBc."""
    slopes = np.gradient(signal, time, edge_order=2)
    index = np.clip(np.searchsorted(time, grid, side="right") - 1, 0, len(time) - 2)
    step = time[index + 1] - time[index]
    s = (grid - time[index]) / step
    return ((2 * s**3 - 3 * s**2 + 1) * signal[index]
            + (s**3 - 2 * s**2 + s) * step * slopes[index]
            + (-2 * s**3 + 3 * s**2) * signal[index + 1]
            + (s**3 - s**2) * step * slopes[index + 1])


def spectrum(time, signal, frequency, span):
    """Windowed spectrum in dBc over the last whole cycles within span, with
    the fundamental on bin `cycles` and harmonic k on bin k * cycles."""
    cycles = math.floor(span * frequency)
    if cycles < 3:
        raise PlotError(f"{cycles} whole cycles in the last {span * 1e6:g} us")
    start = time[-1] - cycles / frequency
    if start < time[0]:
        raise PlotError("the record is shorter than the spectrum window")
    count = cycles * PER_CYCLE
    grid = start + np.arange(count) / (PER_CYCLE * frequency)
    samples = resample(time, signal, grid)
    samples = samples - samples.mean()

    phase = 2 * np.pi * np.arange(count) / count
    window = sum((-1) ** order * term * np.cos(order * phase)
                 for order, term in enumerate(WINDOW_TERMS))
    magnitude = np.abs(np.fft.rfft(samples * window))
    bins = np.arange(len(magnitude)) * frequency / cycles
    dbc = 20 * np.log10(np.maximum(magnitude / magnitude[cycles], 10 ** (FLOOR_DBC / 20)))
    return bins, dbc, cycles


# -----------------------------------------------------------------------------
# Drawing
# -----------------------------------------------------------------------------

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.titlesize": 8, "legend.fontsize": 7,
                         "axes.grid": True, "grid.color": "0.88", "grid.linewidth": 0.6})
    return plt


def new_figure(columns=1, **options):
    plt = pyplot()
    figure, axes = plt.subplots(1, columns, figsize=FIGURE_SIZE, layout="constrained",
                                **options)
    figure.get_layout_engine().set(rect=(0, 0.04, 1, 0.96))
    return figure, axes


def caption(figure, text):
    figure.text(0.995, 0.006, text, ha="right", va="bottom", fontsize=6.5, color="0.35")


def save(figure, path):
    plt = pyplot()
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(figure)
    size = Path(path).stat().st_size
    if size > MAX_BYTES:
        raise PlotError(f"{path} is {size / 1e3:.0f} kB, over {MAX_BYTES / 1e3:.0f} kB")
    return size


def draw_startup(run, bench, path):
    folder = Path(run) / "spec" / bench / "tt"
    time, signals = startup_wave(folder)
    settle = post_figures(folder, ["settle_us"])["settle_us"]
    core = core_netlist([folder])
    since = (time * 1e6) - ENABLE_US

    figure, axes = new_figure()
    axes.plot(since, signals["out_i"], lw=0.5, color="tab:blue", label="out_i")
    axes.plot(since, signals["out_q"], lw=0.5, color="tab:orange", label="out_q")
    axes.plot(since, signals["ready"], lw=1.2, color="tab:green", label="ready")

    # Ready edge at half its swing
    ready = signals["ready"]
    half = (ready.min() + ready.max()) / 2
    rising = np.nonzero((ready[:-1] < half) & (ready[1:] >= half))[0]
    if len(rising) and ready[-1] >= half:
        edge = since[rising[0]]
        axes.axvline(edge, color="tab:green", ls=":", lw=1)
        axes.annotate(f"ready {edge:.1f} us", (edge, 0.15), xytext=(4, 0),
                      textcoords="offset points", color="tab:green")
    axes.axvline(settle, color="0.3", ls="--", lw=1)
    axes.annotate(f"within {100 * SETTLE_BAND:g}% of final {settle:.1f} us",
                  (settle, 0.05), xytext=(4, 0), textcoords="offset points", color="0.3")

    axes.set_xlim(since[0], since[-1])
    axes.set_ylim(0, max(2.0, ready.max() * 1.05))
    axes.set_xlabel("Time from enable (us)")
    axes.set_ylabel("Voltage (V)")
    axes.set_title(f"Start-up from the enable edge, {RANGES[bench]}")
    axes.legend(loc="upper right", ncols=3)
    caption(figure, f"Run {Path(run).resolve().name}: {bench} at tt, {core}")
    return save(figure, path)


def draw_spectrum(run, path):
    folders = [Path(run) / "spec" / bench / "tt" for bench in RANGES]
    core = core_netlist(folders)
    spectra = []
    for folder in folders:
        time, signals = read_wave(folder / WAVE_FILE, OUTPUTS)
        thd = post_figures(folder, ["thd_i_pct"])["thd_i_pct"]
        frequency = coherent_fit(time, signals, ANALYSIS_SPAN)["out_i"].frequency
        spectra.append((frequency, thd,
                        *spectrum(time, signals["out_i"], frequency, ANALYSIS_SPAN)))

    figure, panels = new_figure(2, sharey=True)
    orders = np.arange(2, HARMONICS + 1)
    for axes, bench, (frequency, thd, bins, dbc, cycles) in zip(panels, RANGES, spectra):
        shown = bins <= (HARMONICS + 0.5) * frequency
        axes.plot(bins[shown] / 1e6, dbc[shown], lw=0.8, color="tab:blue")
        axes.plot(orders * frequency / 1e6, dbc[orders * cycles], "o", ms=3.5,
                  mfc="none", color="tab:red",
                  label=f"harmonics 2 to {HARMONICS}\nTHD {thd:.2f}% (melquad.post)")
        axes.set_title(f"{RANGES[bench]}, {frequency / 1e6:.3f} MHz")
        axes.set_xlabel("Frequency (MHz)")
        axes.set_xlim(0, (HARMONICS + 0.5) * frequency / 1e6)
        axes.legend(loc="upper right")
    panels[0].set_ylabel("out_i (dBc)")
    panels[0].set_ylim(-150, 10)
    caption(figure, f"Run {Path(run).resolve().name}: osc_1m and osc_4m at tt, {core}, "
                    f"whole cycles of the last {ANALYSIS_SPAN * 1e6:g} us, "
                    f"Blackman-Harris window")
    return save(figure, path)


def panel_limits(rows):
    return sorted({bound for row in rows for bound in spec_limits(LIMITS_FILE, row)[1:]})


def draw_corners(run, crossings, path):
    ci_corners = corner_names(LIMITS_FILE)
    crossing_corners = corner_names(CROSSINGS_FILE)
    rows = PHASE_ROWS + AMPLITUDE_ROWS
    ci, _ = read_values(Path(run) / "spec" / "values.csv", rows, ci_corners)
    cross, _ = read_values(Path(crossings) / "spec" / "values.csv", rows, crossing_corners)
    core = core_netlist(
        [Path(run) / "spec" / bench / corner for bench in RANGES for corner in ci_corners]
        + [Path(crossings) / "spec" / bench / corner
           for bench in RANGES for corner in crossing_corners])
    phase_limits = panel_limits(PHASE_ROWS)
    amplitude_limits = panel_limits(AMPLITUDE_ROWS)

    corners = ci_corners + crossing_corners
    position = np.arange(len(corners))
    figure, panels = new_figure(2)
    series = [(panels[0], "phase_error_1m", "1 MHz",   "tab:blue",   "o",  0.0),
              (panels[0], "phase_error_4m", "4 MHz",   "tab:orange", "o",  0.0),
              (panels[1], "amplitude_i_1m", "I 1 MHz", "tab:blue",   "o", -0.12),
              (panels[1], "amplitude_q_1m", "Q 1 MHz", "tab:blue",   "s",  0.12),
              (panels[1], "amplitude_i_4m", "I 4 MHz", "tab:orange", "o", -0.12),
              (panels[1], "amplitude_q_4m", "Q 4 MHz", "tab:orange", "s",  0.12)]
    for axes, row, label, colour, marker, shift in series:
        axes.plot(position[:len(ci_corners)] + shift,
                  [ci[row][corner] for corner in ci_corners],
                  marker, ms=4, color=colour, label=f"{label}, CI")
        axes.plot(position[len(ci_corners):] + shift,
                  [cross[row][corner] for corner in crossing_corners],
                  marker, ms=4, mfc="none", color=colour, label=f"{label}, crossings")

    for axes, limits in ((panels[0], phase_limits), (panels[1], amplitude_limits)):
        for bound in limits:
            axes.axhline(bound, color="tab:red", lw=1)
        margin = 0.12 * (limits[-1] - limits[0])
        axes.set_ylim(limits[0] - margin, limits[-1] + margin)
        axes.axvline(len(ci_corners) - 0.5, color="0.5", lw=0.8, ls=":")
        axes.set_xticks(position, corners, rotation=40, ha="right", fontsize=6.5)
        axes.set_xlim(-0.6, len(corners) - 0.4)

    panels[0].set_ylabel("Quadrature phase error (deg)")
    panels[0].set_title(f"Phase error, limits {' and '.join(f'{b:g}' for b in phase_limits)} deg")
    panels[0].legend(loc="upper right", bbox_to_anchor=(1, 0.87), ncols=2)
    panels[1].set_ylabel("Final amplitude, peak (mV)")
    panels[1].set_title(f"Amplitude, limits "
                        f"{' and '.join(f'{b:g}' for b in amplitude_limits)} mV")
    panels[1].legend(loc="upper right", bbox_to_anchor=(1, 0.87), ncols=2, fontsize=6)
    caption(figure, f"Runs {Path(run).resolve().name} (CI corners, filled) and "
                    f"{Path(crossings).resolve().name} (open): osc_1m and osc_4m, {core}")
    return save(figure, path)


def draw_mismatch(mismatch, bench, path):
    folder = Path(mismatch) / "spec" / bench
    samples, figures = mismatch_samples(folder, list(SPREAD_ROWS))
    core = core_netlist(samples)

    # The specification sets mismatch limits on the 4 MHz range only.
    limits = {}
    if bench == "osc_4m":
        for name, row in SPREAD_ROWS.items():
            figure_name, low, high = spec_limits(LIMITS_FILE, row)
            if figure_name != f"{bench}.{name}":
                raise PlotError(f"spec row {row} judges {figure_name}, not {bench}.{name}")
            limits[name] = (low, high)

    figure, panels = new_figure(2)
    labels = {"phase_error_deg": "Quadrature phase error (deg)",
              "imbalance_pct":   "I/Q amplitude imbalance (%)"}
    for axes, name in zip(panels, SPREAD_ROWS):
        values = figures[name]
        mean, sigma = mean_sigma(list(values))
        low, high = mean - 3 * sigma, mean + 3 * sigma
        span = [values.min(), values.max(), low, high, *limits.get(name, ())]
        width = max(span) - min(span)
        axes.hist(values, bins=np.linspace(min(span) - 0.05 * width,
                                           max(span) + 0.05 * width, 61),
                  color="tab:blue", alpha=0.75)
        axes.axvline(mean, color="0.2", lw=1.2, label=f"mean {mean:.2f}")
        axes.axvline(low, color="0.2", lw=1, ls="--",
                     label=f"mean \u00b1 3 sigma, {low:.2f} to {high:.2f}")
        axes.axvline(high, color="0.2", lw=1, ls="--")
        if name in limits:
            axes.axvline(limits[name][0], color="tab:red", lw=1.2,
                         label=f"limits {limits[name][0]:g} and {limits[name][1]:g}")
            axes.axvline(limits[name][1], color="tab:red", lw=1.2)
        axes.set_xlabel(labels[name])
        axes.legend(loc="upper left", fontsize=6.5)
        axes.set_ylim(top=axes.get_ylim()[1] * 1.35)
        axes.yaxis.get_major_locator().set_params(integer=True)
    panels[0].set_ylabel("Samples")
    title = f"Mismatch, {RANGES[bench]}, {len(samples)} samples at tt"
    if not limits:
        title += ", no limit in the specification"
    figure.suptitle(title, fontsize=8)
    caption(figure, f"Run {Path(mismatch).resolve().name}: {bench} at tt, {core}")
    return save(figure, path)


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

PLOTS = {
    "startup":     lambda args, path: draw_startup(args.run, "osc_4m", path),
    "startup_1m":  lambda args, path: draw_startup(args.run, "osc_1m", path),
    "spectrum":    lambda args, path: draw_spectrum(args.run, path),
    "corners":     lambda args, path: draw_corners(args.run, args.crossings, path),
    "mismatch":    lambda args, path: draw_mismatch(args.mismatch, "osc_4m", path),
    "mismatch_1m": lambda args, path: draw_mismatch(args.mismatch, "osc_1m", path),
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m melquad.plots",
                                     description="Draws the datasheet's plots")
    parser.add_argument("--run",       type=Path, default=Path("build/signoff/melquad"))
    parser.add_argument("--crossings", type=Path, default=Path("build/signoff/crossings"))
    parser.add_argument("--mismatch",  type=Path, default=Path("build/signoff/mismatch200"))
    parser.add_argument("--out",       type=Path, default=Path("doc"))
    parser.add_argument("plots", nargs="*", metavar="PLOT",
                        help=f"any of {', '.join(PLOTS)} (default all)")
    args = parser.parse_args(argv)
    unknown = [name for name in args.plots if name not in PLOTS]
    if unknown:
        parser.error(f"no plot named {', '.join(unknown)}")
    args.plots = args.plots or list(PLOTS)

    # A plot that fails leaves no picture of an earlier run behind.
    failed = 0
    for name in args.plots:
        path = args.out / f"{name}.png"
        path.unlink(missing_ok=True)
        try:
            size = PLOTS[name](args, path)
        except (PlotError, MeasurementError) as error:
            print(f"plots: {name}: {error}", file=sys.stderr)
            failed += 1
            continue
        print(f"{path}: {size / 1e3:.0f} kB")
    if failed:
        print(f"plots: {failed} of {len(args.plots)} plots not drawn", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
