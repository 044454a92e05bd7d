# =============================================================================
# make_cases.py   Generates the measurement test case files
# =============================================================================

import math
from pathlib import Path

import numpy as np

HERE        = Path(__file__).resolve().parent
SEED        = 20240
NOISE       = 5e-6
ENABLE      = 1e-6
KICK        = 4e-6
BURST_RATE  = 0.01
BURST_STEPS = 12
MAX_ROWS    = 20000


# -----------------------------------------------------------------------------
# Sampling and file format
# -----------------------------------------------------------------------------

def time_grid(rng, end, period, samples_per_cycle):
    """Irregular steps with occasional dense bursts, like a variable-step solver.
    period is a function of time so that a range switch changes the step."""
    times = [0.0]
    while times[-1] < end and len(times) < MAX_ROWS:
        step = period(times[-1]) / samples_per_cycle * rng.uniform(0.4, 1.6)
        if rng.random() < BURST_RATE:
            for _ in range(BURST_STEPS):
                times.append(times[-1] + step / 8)
        else:
            times.append(times[-1] + step)
    if len(times) >= MAX_ROWS:
        raise RuntimeError("time grid is too long for a case file")
    times = np.array(times)
    times = times[times < end - 1e-12]
    return np.append(times, end)


def ngspice_text(columns):
    names = list(columns)
    header = " " + "".join(f"{name:<15}" for name in names)
    lines = [header]
    for row in zip(*columns.values()):
        lines.append(" " + "".join(f"{value:.7e}  " for value in row).rstrip() + " ")
    return "\n".join(lines) + "\n"


def write(name, columns):
    path = HERE / name
    path.parent.mkdir(parents=True, exist_ok=True)
    text = ngspice_text(columns)
    check = [line.split()[0] for line in text.splitlines()[1:]]
    if np.any(np.diff(np.array(check, dtype=float)) <= 0):
        raise RuntimeError(f"{name}: rounded time does not increase")
    path.write_text(text)


# -----------------------------------------------------------------------------
# Signal pieces
# -----------------------------------------------------------------------------

def rise(time, start, tau):
    return np.where(time < start, 0.0, 1.0 - np.exp(-np.clip(time - start, 0, None) / tau))


def tone(theta, amplitude, envelope, harmonics=None):
    """Sine with harmonics given as {order: (fraction, phase)}, scaled by the envelope."""
    wave = np.sin(theta)
    for order, (fraction, phase) in (harmonics or {}).items():
        wave = wave + fraction * np.sin(order * theta + phase)
    return amplitude * envelope * wave


def oscillator(rng, frequency, end, samples_per_cycle, outputs, names=("v(out_i)", "v(out_q)")):
    """outputs holds (dc, function of (time, theta)) for I and then Q."""
    time = time_grid(rng, end, lambda _: 1.0 / frequency, samples_per_cycle)
    theta = 2 * np.pi * frequency * (time - ENABLE)
    columns = {"time": time}
    for name, (dc, wave) in zip(names, outputs):
        columns[name] = dc + wave(time, theta) + rng.normal(0.0, NOISE, len(time))
    return columns


# -----------------------------------------------------------------------------
# Oscillator cases
# -----------------------------------------------------------------------------

def unequal_pair(rng, first, second, q_shift_deg):
    """1.0123 MHz pair with one output larger, slower, more rippled and with 1%
    third harmonic, and the other with 0.5% second harmonic."""
    frequency = 1.0123e6
    ripple_phase = lambda time: 2 * np.pi * frequency / 4 * (time - ENABLE) + np.pi / 4

    def wave(spec, shift):
        amplitude, tau, ripple, harmonics = spec
        return lambda time, theta: tone(
            theta + shift, amplitude,
            rise(time, KICK, tau) * (1 + ripple * np.sin(ripple_phase(time))),
            harmonics)

    return oscillator(rng, frequency, 40e-6, 32, [
        (1.31, wave(first, 0.3)),
        (1.29, wave(second, 0.3 + math.radians(q_shift_deg))),
    ])


def main():
    rng = np.random.default_rng(SEED)
    strong = (0.160, 3.0e-6, 0.004,  {3: (0.010, 0.7)})
    weak   = (0.140, 1.5e-6, 0.0015, {2: (0.005, 0.3)})

    # I larger and lagging 92 deg behind in Q, then the mirror image
    write("osc_1m_a.txt", unequal_pair(rng, strong, weak, -92.0))
    write("osc_1m_b.txt", unequal_pair(rng, weak, strong, +88.0))

    # 4 MHz in run folder form, columns by plain name in another order
    frequency = 3.93e6
    columns = oscillator(rng, frequency, 40e-6, 24, [
        (1.32, lambda time, theta: tone(theta, 0.150, rise(time, 3e-6, 1e-6))),
        (1.30, lambda time, theta: tone(theta - np.pi / 2, 0.150, rise(time, 3e-6, 1e-6))),
    ], names=("out_i", "out_q"))
    enable = 1.8 * np.clip((columns["time"] - ENABLE) / 1e-9, 0, 1)
    write("osc_4m/wave.txt", {"time": columns["time"], "en": enable,
                              "out_q": columns["out_q"], "out_i": columns["out_i"]})

    # Smooth compression of about 2% THD, which must pass
    a = 0.5
    write("compressed.txt", oscillator(rng, 1.0e6, 40e-6, 32, [
        (1.31, lambda time, theta: tone(theta, 0.150, rise(time, KICK, 1.5e-6),
                                        {3: (0.020, 0.0)})),
        (1.29, lambda time, theta: 0.150 * rise(time, KICK, 1.5e-6)
                                   * np.tanh(a * np.sin(theta - np.pi / 2)) / 0.471143),
    ]))

    # Invalid oscillations
    settled = lambda amplitude, shift=0.0: (
        lambda time, theta: tone(theta + shift, amplitude, rise(time, KICK, 1.5e-6)))
    quadrature = settled(0.150, -np.pi / 2)

    growing = lambda time, theta: tone(theta, 0.150, (time >= KICK) * np.exp((time - 30e-6) / 250e-6))
    write("growing.txt", oscillator(rng, 0.98e6, 30e-6, 32, [(1.31, growing), (1.29, quadrature)]))

    decaying = lambda time, theta: tone(theta, 0.150, (time >= KICK) * np.exp(-(time - KICK) / 200e-6))
    write("decaying.txt", oscillator(rng, 0.98e6, 30e-6, 32, [(1.31, decaying), (1.29, quadrature)]))

    clip = 0.9 * 0.170
    clipped = lambda time, theta: np.clip(settled(0.170)(time, theta), -clip, clip)
    write("clipped.txt", oscillator(rng, 1.0e6, 30e-6, 32, [(1.31, clipped), (1.29, quadrature)]))

    write("low_amplitude.txt", oscillator(rng, 1.0e6, 30e-6, 32, [
        (1.31, settled(0.040)), (1.29, settled(0.040, -np.pi / 2))]))

    dead = lambda time, theta: np.zeros_like(time)
    write("dead_q.txt", oscillator(rng, 1.0e6, 30e-6, 32, [(1.31, settled(0.150)), (1.29, dead)]))

    time = np.linspace(0.0, 30e-6, 61)
    write("flat.txt", {"time": time, "v(out_i)": np.full_like(time, 1.31),
                       "v(out_q)": np.full_like(time, 1.29)})

    # Range switch, 3.95 MHz then 1 MHz from 60 us with a 50% amplitude dip
    switch, f_high, f_low = 60e-6, 3.95e6, 1.0e6
    time = time_grid(rng, 110e-6, lambda t: 1.0 / (f_high if t < switch else f_low), 20)
    theta = 2 * np.pi * (f_high * (np.minimum(time, switch) - ENABLE)
                         + f_low * np.clip(time - switch, 0, None))
    dip = np.where(time < switch, 1.0, 1.0 - 0.5 * np.exp(-np.clip(time - switch, 0, None) / 2e-6))
    envelope = rise(time, 3e-6, 1e-6) * dip
    write("range_switch/wave.txt", {
        "time":     time,
        "v(out_i)": 1.31 + tone(theta, 0.150, envelope) + rng.normal(0, NOISE, len(time)),
        "v(out_q)": 1.29 + tone(theta - np.pi / 2, 0.150, envelope) + rng.normal(0, NOISE, len(time)),
    })

    # Malformed files, cut from a short clean record
    time = np.arange(60) * 50e-9
    base = {"time": time, "v(out_i)": 1.31 + 0.15 * np.sin(2 * np.pi * 1e6 * time),
            "v(out_q)": 1.29 + 0.15 * np.cos(2 * np.pi * 1e6 * time)}
    text = ngspice_text(base)
    lines = text.splitlines()

    (HERE / "empty.txt").write_text("")
    (HERE / "header_only.txt").write_text(lines[0] + "\n")
    write("plain_names.txt", {"time": time, "out_i": base["v(out_i)"], "out_q": base["v(out_q)"]})
    write("missing_column.txt", {"time": time, "v(out_i)": base["v(out_i)"]})

    def garble(name, row, edit):
        changed = list(lines)
        changed[row] = edit(changed[row])
        (HERE / name).write_text("\n".join(changed) + "\n")

    garble("garbled_field.txt", 20, lambda line: line.replace(".", "o", 2))
    garble("garbled_row.txt", 30, lambda line: line[:line.rfind("  ")])
    garble("garbled_nan.txt", 40, lambda line: " ".join(line.split()[:2] + ["nan"]))
    garble("garbled_time.txt", 25, lambda _: lines[24])

    total = sum(path.stat().st_size for path in HERE.rglob("*") if path.is_file())
    print(f"case files written, {total / 1e3:.0f} kB in {HERE}")


if __name__ == "__main__":
    main()
