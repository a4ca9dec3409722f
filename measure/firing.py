# ==============================================================================
# firing.py  Clamp firings, trigger level and relaxation period
# ==============================================================================

import math
from dataclasses import dataclass

import numpy as np

from measure.model_fit import FitError, read_columns

# Firing current, as the trigger_level row defines the level
FIRING_A = 10e-3


class FiringError(ValueError):
    pass


@dataclass(frozen=True)
class Relaxation:
    period: float
    cycles: int
    spread: float


def checked(time, *signals):
    """Return time and signals as float arrays, or raise on bad samples."""
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or len(time) < 2:
        raise FiringError("a waveform needs at least two samples")
    arrays = []
    for signal in signals:
        array = np.asarray(signal, dtype=float)
        if array.shape != time.shape:
            raise FiringError(f"{array.shape[0] if array.ndim else 0} samples "
                              f"against {len(time)} time points")
        arrays.append(array)
    if not all(np.all(np.isfinite(array)) for array in (time, *arrays)):
        raise FiringError("a sample is not finite")
    if np.any(np.diff(time) <= 0):
        raise FiringError("time does not increase")
    return (time, *arrays)


def read_waveform(path):
    """Return time, rail and clamp current of a slow-charge wrdata file."""
    try:
        time, (rail, current) = read_columns(path, 2)
    except FitError as error:
        raise FiringError(str(error)) from None
    return time, rail, current


def firing_times(time, current, threshold=FIRING_A, rearm=None):
    """Return the times at which the current rises through the threshold.

    Each time is interpolated between samples. A crossing counts as a new
    firing only once the current has fallen under rearm since the previous
    one (half the threshold unless given), so that a clamp which dips under
    the threshold while still on fires once.
    """
    time, current = checked(time, current)
    rearm = threshold / 2 if rearm is None else rearm
    if not (math.isfinite(threshold) and threshold > 0):
        raise FiringError(f"threshold {threshold!r} is not positive")
    if not (math.isfinite(rearm) and rearm < threshold):
        raise FiringError(f"rearm level {rearm!r} is not under the threshold")

    rising = np.flatnonzero((current[:-1] <= threshold)
                            & (current[1:] > threshold))
    firings = []
    last = None
    for index in rising:
        if last is not None and current[last + 1:index + 1].min() >= rearm:
            continue
        share = (threshold - current[index]) / (current[index + 1]
                                                - current[index])
        firings.append(time[index] + share * (time[index + 1] - time[index]))
        last = index
    return np.array(firings)


def level(time, rail, current, threshold=FIRING_A):
    """Return the time of the first firing and the rail at that time."""
    time, rail, current = checked(time, rail, current)
    firings = firing_times(time, current, threshold)
    if not len(firings):
        raise FiringError(f"the clamp current never exceeds "
                          f"{threshold * 1e3:g} mA")
    return float(firings[0]), float(np.interp(firings[0], time, rail))


def relaxation(firings):
    """Return the period of the firings that follow the first, or None.

    The first cycle starts from the charge of the domain from 0 V and is
    left out. None means no whole cycle follows it, as when the clamp holds
    the rail latched.
    """
    firings = np.asarray(firings, dtype=float)
    if firings.ndim != 1 or not np.all(np.isfinite(firings)):
        raise FiringError("firing times are garbled")
    if np.any(np.diff(firings) <= 0):
        raise FiringError("firing times do not increase")
    cycles = np.diff(firings[1:])
    if not len(cycles):
        return None
    return Relaxation(float(cycles.mean()), len(cycles),
                      float(cycles.max() - cycles.min()))
