# =============================================================================
# make_cases.py        Run folder records for the plot readers' tests
# =============================================================================
# Run from the project's root: python3 tests/cases/plots/make_cases.py

from pathlib import Path

import numpy as np

HERE      = Path(__file__).resolve().parent
SPEC      = HERE / "melquad" / "spec"
FREQUENCY = 3.93e6
ENABLE    = 1e-6
READY     = 2.5e-6
END       = 4e-6
PER_CYCLE = 16
VDD       = 1.8

CELLS = """* The cells of bench osc_4m
* melquad_core, extracted by Magic
.subckt melquad_core node_i node_q vdd vss
.ends
"""

POST = """freq_mhz = 3.93
amplitude_i_mv = 150
amplitude_q_mv = 149
phase_error_deg = 0.12
imbalance_pct = 0.67
thd_i_pct = 0.21
settle_us = 1.8
"""


def ngspice_text(columns):
    lines = [" " + "".join(f"{name:<15}" for name in columns)]
    for row in zip(*columns.values()):
        lines.append(" " + "".join(f"{value:.7e}  " for value in row).rstrip() + " ")
    return "\n".join(lines) + "\n"


def values_text():
    # Each row differs by corner and from every other row, so a swapped
    # corner or row shows in the tests.
    rows = [("phase_error_1m", (0.08, 0.06, 0.03), "deg"),
            ("phase_error_4m", (-0.04, -0.05, -0.09), "deg"),
            ("amplitude_i_1m", (146.3, 147.8, 143.5), "mV"),
            ("amplitude_q_1m", (147.2, 148.5, 144.6), "mV"),
            ("amplitude_i_4m", (145.4, 147.0, 142.6), "mV"),
            ("amplitude_q_4m", (146.2, 147.6, 143.6), "mV"),
            ("thd_1m",         (0.25, 0.41, 0.30), "%")]
    lines = ["row,where,value,unit,netlist"]
    for name, values, unit in rows:
        for corner, value in zip(("tt", "slow_cold", "fast_hot"), values):
            lines.append(f"{name},{corner},{value:g},{unit},configured")
    lines.append("amplitude_i_1m,tt sample 1,149.0,mV,configured")
    return "\n".join(lines) + "\n"


def main():
    folder = SPEC / "osc_4m" / "tt"
    folder.mkdir(parents=True, exist_ok=True)

    time = np.arange(0.0, END, 1 / (PER_CYCLE * FREQUENCY))
    phase = 2 * np.pi * FREQUENCY * (time - ENABLE)
    running = time >= ENABLE
    columns = {
        "time":     time,
        "v(out_i)": 1.05 + running * 0.150 * np.sin(phase),
        "v(out_q)": 1.05 - running * 0.149 * np.cos(phase),
        "v(ready)": np.where(time >= READY, VDD, 0.0),
        "v(clk_i)": np.where(running & (np.sin(phase) >= 0), VDD, 0.0),
    }
    (folder / "wave.txt").write_text(ngspice_text(columns))
    (folder / "post.log").write_text(POST)
    (folder / "cells.spice").write_text(CELLS)
    (SPEC / "values.csv").write_text(values_text())

    total = sum(path.stat().st_size for path in HERE.rglob("*") if path.is_file())
    print(f"case files written, {total / 1e3:.0f} kB in {HERE}")


if __name__ == "__main__":
    main()
