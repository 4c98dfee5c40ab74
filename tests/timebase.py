import numpy as np


def grid(stop, step, seed):
    """Time axis from 0 to stop with steps between 0.6 and 1.4 of step, as ngspice's are uneven."""
    rng = np.random.default_rng(seed)
    count = int(stop / step * 1.1) + 10
    times = np.concatenate(([0.0], np.cumsum(rng.uniform(0.6 * step, 1.4 * step, count))))
    return np.append(times[times < stop - 0.5 * step], stop)
