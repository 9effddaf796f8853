import numpy as np

from meas import MeasurementError


def rising_edges(time, voltage, level, hysteresis=0.0, min_spacing=0.0):
    """Times at which the voltage rises through level, linearly interpolated.

    An edge counts only after the voltage has been below level - hysteresis and then
    reaches level + hysteresis. Its time is the last crossing of level on the way up.
    An edge closer than min_spacing to the edge before it is dropped.
    """
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.shape != voltage.shape or time.ndim != 1:
        raise MeasurementError("time and voltage must be 1-D arrays of one length")
    if time.size < 2:
        raise MeasurementError("fewer than two samples")
    if hysteresis < 0 or min_spacing < 0:
        raise MeasurementError("hysteresis and min_spacing must not be negative")

    # SCHMITT STATE
    index = np.arange(time.size)
    state = np.zeros(time.size, dtype=np.int8)
    state[voltage >= level + hysteresis] = 1
    state[voltage < level - hysteresis] = -1
    held = state[np.maximum.accumulate(np.where(state != 0, index, 0))]
    armed = np.flatnonzero((held[1:] == 1) & (held[:-1] == -1)) + 1

    # INTERPOLATION AT LEVEL
    last_below = np.maximum.accumulate(np.where(voltage < level, index, -1))
    before = last_below[armed]
    after = before + 1
    fraction = (level - voltage[before]) / (voltage[after] - voltage[before])
    edges = time[before] + fraction * (time[after] - time[before])

    if min_spacing > 0 and edges.size:
        kept = [edges[0]]
        for edge in edges[1:]:
            if edge - kept[-1] >= min_spacing:
                kept.append(edge)
        edges = np.array(kept)
    return edges


def falling_edges(time, voltage, level, hysteresis=0.0, min_spacing=0.0):
    """Times at which the voltage falls through level, as rising_edges."""
    return rising_edges(time, -np.asarray(voltage, dtype=float), -level, hysteresis, min_spacing)
