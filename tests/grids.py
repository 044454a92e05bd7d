# =============================================================================
# grids.py      Solver-like time grids for the measurement tests
# =============================================================================

import numpy as np


def solver_grid(frequency, end, samples_per_cycle=32, seed=7):
    """Irregular time steps between 0.4 and 1.6 of the nominal step."""
    rng = np.random.default_rng(seed)
    count = int(end * frequency * samples_per_cycle * 1.2) + 10
    steps = rng.uniform(0.4, 1.6, count) / (frequency * samples_per_cycle)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < end - 1e-12], end)
