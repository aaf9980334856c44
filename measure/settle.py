"""Settling and edge times on transient waveforms."""

import numpy as np


def _after(t, v, t0):
    """Return the record from t0 on, with a sample interpolated at t0."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise ValueError("t and v must be 1-D arrays of equal length with at least 2 samples")
    if not (np.isfinite(t).all() and np.isfinite(v).all()):
        raise ValueError("non-finite sample")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time is not increasing")
    if not t[0] <= t0 <= t[-1]:
        raise ValueError(f"t0 = {t0:g} s is outside the record ({t[0]:g} to {t[-1]:g} s)")

    later = t > t0
    return np.r_[t0, t[later]], np.r_[np.interp(t0, t, v), v[later]]


def settle_time(t, v, t0, tol=0.01, final=None):
    """Absolute time after t0 at which v last enters final*(1 +- tol) and stays there.

    The final value defaults to the last sample. The result is t0 itself when v
    never leaves the band after t0.
    """
    if not tol > 0:
        raise ValueError(f"tolerance {tol:g} must be positive")
    t, v = _after(t, v, t0)
    if final is None:
        final = v[-1]
    low, high = sorted((final * (1 - tol), final * (1 + tol)))

    outside = (v < low) | (v > high)
    if outside[-1]:
        raise ValueError(f"not settled: last sample {v[-1]:g} is outside {low:g} to {high:g}")
    if not outside.any():
        return float(t[0])

    # interpolate at the band edge of the last entry
    k = np.flatnonzero(outside)[-1]
    edge = high if v[k] > high else low
    return float(t[k] + (edge - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k]))


def edges(t, v, t0, low, high):
    """Transitions of a digital waveform after t0 as (time, +1 or -1), timed at the mid level.

    A rise is counted once v reaches high after having been at or below low, and
    a fall the other way round, so ringing between the thresholds is ignored.
    """
    if not low < high:
        raise ValueError(f"low threshold {low:g} must be below high threshold {high:g}")
    t, v = _after(t, v, t0)
    mid = 0.5 * (low + high)

    if v[0] <= low:
        state = -1
    elif v[0] >= high:
        state = +1
    else:
        raise ValueError(f"level {v[0]:g} at t0 is neither low nor high")

    found = []
    for i in range(1, len(v)):
        if (state < 0 and v[i] >= high) or (state > 0 and v[i] <= low):
            state = -state

            # walk back to the last mid-level crossing
            j = i - 1
            while (v[j] >= mid) if state > 0 else (v[j] <= mid):
                j -= 1
            time = t[j] + (mid - v[j]) * (t[j + 1] - t[j]) / (v[j + 1] - v[j])
            found.append((float(time), state))
    return found


def first_rise(t, v, t0, low, high):
    """Time of the first rising edge after t0."""
    for time, direction in edges(t, v, t0, low, high):
        if direction > 0:
            return time
    raise ValueError("no rising edge after t0")
