"""Box-method figures over temperature and supply sweeps."""

import numpy as np


def _box(sweep, v, label):
    sweep = np.asarray(sweep, dtype=float)
    v = np.asarray(v, dtype=float)
    if sweep.ndim != 1 or sweep.shape != v.shape:
        raise ValueError(f"{label} and v must be 1-D arrays of equal length")
    if len(v) < 3:
        raise ValueError(f"need at least 3 points, got {len(v)}")
    if not (np.isfinite(sweep).all() and np.isfinite(v).all()):
        raise ValueError("non-finite value in the sweep")

    span = sweep.max() - sweep.min()
    mean = v.mean()
    if span <= 0:
        raise ValueError(f"{label} span is zero")
    if mean <= 0:
        raise ValueError(f"mean output {mean:g} V is not positive")
    return (v.max() - v.min()) / (mean * span)


def box_tc_ppm(temp_c, v):
    """Temperature coefficient in ppm/C by the box method."""
    return _box(temp_c, v, "temperature") * 1e6


def line_sensitivity_pct_per_v(vdd, v):
    """Line sensitivity in %/V, the box method applied to a supply sweep."""
    return _box(vdd, v, "supply") * 100
