# =============================================================================
# sensitivity.py        Phase error and imbalance against stage mismatch
# =============================================================================

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from model import oscillator, parameters
from model.parameters import ParameterError

STEPS = (-2.0, -1.0, 0.0, 1.0, 2.0)


# -----------------------------------------------------------------------------
# Perturbations
# -----------------------------------------------------------------------------

def rx_of_stage_1(base, percent):
    """Rx of stage 1 alone moved by percent, the drawn resistor kept."""
    return base.with_stage(0, rx_ohm=base.stages[0].rx_ohm * (1 + percent / 100))


def z_gain_mismatch(base, percent):
    """alpha1 / alpha2 moved by percent, split equally between the stages."""
    half = percent / 200
    moved = base.with_stage(0, z_gain=base.stages[0].z_gain * (1 + half))
    return moved.with_stage(1, z_gain=base.stages[1].z_gain * (1 - half))


def pole_mismatch(base, degrees):
    """Excess phase of stage 1 less that of stage 2 moved by degrees."""
    turn = np.exp(-1j * math.radians(degrees) / 2)
    moved = base.with_stage(0, net=base.stages[0].net * turn)
    return moved.with_stage(1, net=base.stages[1].net / turn)


SWEEPS = (
    ("Rx of stage 1",          "%",   rx_of_stage_1),
    ("Z gain mismatch",        "%",   z_gain_mismatch),
    ("excess phase mismatch",  "deg", pole_mismatch),
)


# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------

def sweep(base, perturb):
    rows = []
    for step in STEPS:
        prediction = oscillator.predict(perturb(base, step))
        rows.append((step, prediction.phase_error_deg, prediction.imbalance_pct))
    steps, phases, imbalances = (np.array(column) for column in zip(*rows))
    return rows, np.polyfit(steps, phases, 1)[0], np.polyfit(steps, imbalances, 1)[0]


def report(path):
    base = parameters.load(path)
    lines = [f"model sensitivities at {base.corner}, parameters from {path}", ""]
    slopes = []
    for name, unit, perturb in SWEEPS:
        rows, phase_slope, imbalance_slope = sweep(base, perturb)
        lines.append(f"{name} ({unit})")
        lines.append(f"  {'step':>6}  {'phase error (deg)':>18}  {'imbalance (%)':>14}")
        for step, phase, imbalance in rows:
            lines.append(f"  {step:>6.1f}  {phase:>18.4f}  {imbalance:>14.4f}")
        lines.append("")
        slopes.append((name, unit, phase_slope, imbalance_slope))
    lines.append(f"{'sensitivity':<24}  {'phase error':>16}  {'imbalance':>14}")
    for name, unit, phase_slope, imbalance_slope in slopes:
        lines.append(f"{name:<24}  {phase_slope:>9.4f} deg/{unit:<3}  "
                     f"{imbalance_slope:>9.4f} %/{unit:<3}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.sensitivity")
    parser.add_argument("parameters", type=Path, help="parameters.json of a model run")
    arguments = parser.parse_args(argv)
    try:
        print(report(arguments.parameters))
    except ParameterError as error:
        print(f"model.sensitivity: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
