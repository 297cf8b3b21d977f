# ----------------------------------------------------------------------------
# column.py    Bitline discharge equations of one column and the replica
# ----------------------------------------------------------------------------
"""A bitline obeys C dV/dt = -I(V), with I the net current that leaves it.

For the far column's discharging bitline

    I(V) = Icell(V) (1 + dc) + n Ileak(V) - Ikeeper(V)

with n unselected cells leaking (none in its worst data), for a held one

    I(V) = n Ileak(V) (1 + dl) - Ikeeper(V)        n = 15

and for the replica bitline, whose precharge cell has the same keeper,

    I(V) = Irep(V) (1 + dr) - Ikeeper(V).

Each starts precharged at VDD when its wordline crosses half supply.  The
equation has V alone on its right, so the time to fall to a level is the
integral  t(V) = integral from V to VDD of C / I(v) dv,  which is taken by
the trapezoid rule on the voltage grid of the block simulations.  A level
below the point where I(V) reaches zero is never reached (infinite time).
"""

import numpy as np


def fall_times(volts, current, capacitance):
    """Time for a bitline precharged to volts[-1] to fall to each of volts.

    volts rises along its index and current is the net current leaving
    the bitline at each of them.  Levels at or below a point where the
    current is not positive get an infinite time.
    """
    volts = np.asarray(volts, dtype=float)
    current = np.asarray(current, dtype=float)
    if volts.ndim != 1 or len(volts) < 2 or np.any(np.diff(volts) <= 0):
        raise ValueError("volts must rise along the grid")
    if capacitance <= 0:
        raise ValueError("capacitance must be positive")
    shape = current.shape
    current = current.reshape(-1, len(volts))
    times = np.full(current.shape, np.inf)
    times[:, -1] = 0.0
    stopped = current <= 0
    with np.errstate(divide="ignore"):
        inverse = np.where(stopped, np.inf, capacitance / np.where(stopped, 1.0, current))
    steps = 0.5 * (inverse[:, 1:] + inverse[:, :-1]) * np.diff(volts)
    # cumulative from the top of the grid downwards
    times[:, :-1] = np.cumsum(steps[:, ::-1], axis=1)[:, ::-1]
    # the current stays above zero on the way down only while no stop lies above
    blocked = np.cumsum(stopped[:, ::-1], axis=1)[:, ::-1] > 0
    blocked[:, -1] = False
    times[blocked] = np.inf
    return times.reshape(shape)


def time_to(volts, current, capacitance, level):
    """Time to fall from the top of the grid to level, by interpolation."""
    volts = np.asarray(volts, dtype=float)
    if not volts[0] <= level <= volts[-1]:
        raise ValueError(f"level {level} is outside the grid")
    times = fall_times(volts, current, capacitance)
    return interpolate_time(volts, times, level)


def interpolate_time(volts, times, level):
    index = int(np.clip(np.searchsorted(volts, level) - 1, 0, len(volts) - 2))
    low, high = times[index], times[index + 1]
    if not np.isfinite(low) and not np.isfinite(high):
        return np.inf
    if not np.isfinite(low):
        return np.inf
    share = (level - volts[index]) / (volts[index + 1] - volts[index])
    return low + share * (high - low)


def level_at(volts, current, capacitance, time):
    """Bitline voltage at a time after its wordline rose.

    Where the bitline settles above the bottom of the grid, it is taken to
    stay at the lowest level it reaches.
    """
    volts = np.asarray(volts, dtype=float)
    times = fall_times(volts, current, capacitance)
    finite = np.isfinite(times)
    lowest = np.argmax(finite)
    reachable_times = times[lowest:][::-1]
    reachable_volts = volts[lowest:][::-1]
    if time <= 0:
        return float(volts[-1])
    if time >= reachable_times[-1]:
        return float(reachable_volts[-1])
    return float(np.interp(time, reachable_times, reachable_volts))
