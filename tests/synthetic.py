import numpy as np


def ramps(rises, falls, high=1.8, ramp=50e-12):
    """Breakpoints of a 0..high square wave with linear edges centred on the given times."""
    times = np.concatenate([rises, falls])
    going_up = np.concatenate([np.ones(len(rises), bool), np.zeros(len(falls), bool)])
    order = np.argsort(times)
    times, going_up = times[order], going_up[order]
    before = np.where(going_up, 0.0, high)
    corner_t = np.ravel(np.column_stack([times - ramp / 2, times + ramp / 2]))
    corner_v = np.ravel(np.column_stack([before, high - before]))
    return np.concatenate(([0.0], corner_t)), np.concatenate(([before[0]], corner_v))
