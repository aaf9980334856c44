"""Coefficients of the real-number model from transistor sweeps, and the model's time constants."""

import math
import re
from pathlib import Path

import numpy as np

from measure.settle import _after

BOLTZMANN_PER_CHARGE = 8.617333262e-5
ZERO_CELSIUS = 273.15
ROOM = 27.0
VDD_REFERENCE = 1.8

# Nominal weights of cells/culvet_core.spice, in unit devices. The model uses
# these and never a value per code, so a segment drawn with the wrong weight
# shows up as a model error.
M4_UNITS = 24
TRIM1_SEGMENTS = (1, 2, 4, 8)
M1_UNITS = 32
M3_UNITS = 8
TRIM2_SEGMENTS = (1, 2, 4, 8)
DEFAULT_CODE = 8

VREF1_NAMES = ("V1_GAP0", "V1_GAP1", "V1_GAP2", "V1_GAP3", "V1_M0", "V1_M1", "V1_M2",
               "V1_Q0", "V1_Q1", "V1_N", "V1_LINE")
VREF2_NAMES = ("V2_0", "V2_1", "V2_2", "V2_IA", "V2_N0", "V2_N1", "V2_LINE")


def _codes(code):
    code = np.asarray(code)
    if np.any(code != np.round(code)) or np.any((code < 0) | (code > 15)):
        raise ValueError(f"trim code outside 0 to 15 in {code!r}")
    return code.astype(int)


def _weight(code, fixed, segments):
    code = _codes(code)
    return fixed + sum(units * ((code >> bit) & 1) for bit, units in enumerate(segments))


def k4(code):
    """Width of the selected M4 group over M4 alone, for a TRIM1 code."""
    return _weight(code, M4_UNITS, TRIM1_SEGMENTS) / M4_UNITS


def mirror_ratio(code):
    """N, the VREF2 branch current over IA, for a TRIM2 code."""
    return _weight(code, M3_UNITS, TRIM2_SEGMENTS) / M1_UNITS


def thermal_voltage(temp_c):
    return BOLTZMANN_PER_CHARGE * (np.asarray(temp_c, dtype=float) + ZERO_CELSIUS)


def _columns(*arrays):
    arrays = [np.asarray(array, dtype=float) for array in arrays]
    shape = np.broadcast_shapes(*(array.shape for array in arrays))
    return [np.broadcast_to(array, shape).ravel() for array in arrays]


def vref1_terms(temp, vdd, trim1, trim2):
    """Design matrix of VREF1, one column for each of VREF1_NAMES."""
    temp, vdd, trim1, trim2 = _columns(temp, vdd, trim1, trim2)
    t = temp - ROOM
    vt = thermal_voltage(temp)
    ratio = np.log(k4(trim1))
    ones = np.ones_like(t)
    return np.column_stack([
        ones, t, t ** 2, t ** 3,
        vt * ratio, vt * ratio * t, vt * ratio * t ** 2,
        vt * ratio ** 2, vt * ratio ** 2 * t,
        np.log(mirror_ratio(trim2) / mirror_ratio(DEFAULT_CODE)),
        vdd - VDD_REFERENCE,
    ])


def vref2_terms(temp, vdd, trim2, vref1):
    """Design matrix of VREF2, one column for each of VREF2_NAMES."""
    temp, vdd, trim2, vref1 = _columns(temp, vdd, trim2, vref1)
    t = temp - ROOM
    vt = thermal_voltage(temp)
    ratio = np.log(mirror_ratio(trim2))
    return np.column_stack([np.ones_like(t), t, t ** 2, vref1, vt * ratio, vt * ratio * t, vdd - VDD_REFERENCE])


def least_squares(terms, values, names):
    """Coefficients by name; fails on too few or degenerate points."""
    terms = np.asarray(terms, dtype=float)
    values = np.asarray(values, dtype=float)
    if terms.ndim != 2 or terms.shape[1] != len(names) or values.shape != (terms.shape[0],):
        raise ValueError(f"{terms.shape} terms do not match {values.shape} values and {len(names)} names")
    if not (np.isfinite(terms).all() and np.isfinite(values).all()):
        raise ValueError("non-finite value among the fit points")

    # Columns are scaled to unit size first, since t**3 and the line term
    # differ by seven decades.
    scale = np.abs(terms).max(axis=0)
    if np.any(scale == 0) or np.linalg.matrix_rank(terms / scale) < len(names):
        raise ValueError(f"{terms.shape[0]} fit points do not determine the {len(names)} coefficients")
    solution, *_ = np.linalg.lstsq(terms / scale, values, rcond=None)
    return dict(zip(names, solution / scale))


def evaluate(terms, coefficients, names):
    return np.asarray(terms, dtype=float) @ np.array([coefficients[name] for name in names])


def worst_difference(model, measured):
    """Largest absolute difference and its index."""
    model = np.asarray(model, dtype=float)
    measured = np.asarray(measured, dtype=float)
    if model.shape != measured.shape or model.size == 0:
        raise ValueError(f"{model.shape} model values against {measured.shape} measured")
    if not (np.isfinite(model).all() and np.isfinite(measured).all()):
        raise ValueError("non-finite value in the comparison")
    difference = np.abs(model - measured)
    index = int(np.argmax(difference))
    return float(difference[index]), index


# Time constants

def approach_time_constant(t, v, start, stop):
    """Time from start until v first covers 1 - 1/e of its way from v(start) to v(stop).

    The time constant of a first-order move between the two levels. A wave that
    passes the end level and comes back counts at its first passage.
    """
    times, values = _after(t, v, start)
    if len(t) < 3:
        raise ValueError("t and v must hold at least 3 samples")
    if not start < stop <= times[-1]:
        raise ValueError(f"window {start:g} to {stop:g} s is outside the record")
    first, last = values[0], np.interp(stop, times, values)
    if first == last:
        raise ValueError(f"v does not move between {start:g} and {stop:g} s")
    level = last + (first - last) * math.exp(-1)
    times, values = times[times <= stop], values[times <= stop]
    beyond = (values - level) * np.sign(last - first) >= 0
    k = int(np.flatnonzero(beyond)[0])
    crossing = times[k - 1] + (level - values[k - 1]) * (times[k] - times[k - 1]) / (values[k] - values[k - 1])
    return float(crossing - start)


def pole_time_constant(frequency, magnitude):
    """1 / (2 pi f) at the first frequency where magnitude falls to 1/sqrt(2) of its first value."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    if frequency.ndim != 1 or frequency.shape != magnitude.shape or len(frequency) < 3:
        raise ValueError("frequency and magnitude must be 1-D arrays of equal length with at least 3 points")
    if not (np.isfinite(frequency).all() and np.isfinite(magnitude).all()):
        raise ValueError("non-finite point in the response")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequencies must be positive and increasing")
    if not magnitude[0] > 0:
        raise ValueError("response is zero at the lowest frequency")
    level = magnitude[0] / math.sqrt(2)
    below = np.flatnonzero(magnitude <= level)
    if len(below) == 0:
        raise ValueError(f"response does not fall by 3 dB up to {frequency[-1]:g} Hz")
    k = below[0]
    if magnitude[1] < 0.99 * magnitude[0]:
        raise ValueError("response already falls between the first two frequencies, so the sweep starts too high")

    # interpolate on log scales
    x = np.log(frequency[k - 1:k + 1])
    y = np.log(magnitude[k - 1:k + 1])
    corner = math.exp(x[0] + (math.log(level) - y[0]) * (x[1] - x[0]) / (y[1] - y[0]))
    return 1 / (2 * math.pi * corner)


def bracketed_trip(vdd, level, threshold):
    """Supply trip from single points: the middle and half the width of the gap between low and high points."""
    vdd = np.asarray(vdd, dtype=float)
    level = np.asarray(level, dtype=float)
    if vdd.ndim != 1 or vdd.shape != level.shape or len(vdd) < 2:
        raise ValueError("vdd and level must be 1-D arrays of equal length with at least 2 points")
    if not (np.isfinite(vdd).all() and np.isfinite(level).all()):
        raise ValueError("non-finite point")
    high = vdd[level >= threshold]
    low = vdd[level < threshold]
    if len(high) == 0:
        raise ValueError(f"level is below {threshold:g} at every supply, up to {vdd.max():g} V")
    if len(low) == 0:
        raise ValueError(f"level stays above {threshold:g} down to {vdd.min():g} V")
    if low.max() >= high.min():
        raise ValueError(f"level is low at {low.max():g} V but high at {high.min():g} V")
    return float((low.max() + high.min()) / 2), float((high.min() - low.max()) / 2)


# Parameter file of the model

PARAMETER_LINE = re.compile(r"^\s*localparam\s+real\s+([A-Z][A-Z0-9_]*)\s*=\s*(\S+?)\s*;\s*(//.*)?$")
CORNERS = ("tt", "ss_cold", "ff_hot")


def params_text(blocks, command, notes=None):
    """The include file of the model, one block of localparams for each corner, with a note line each."""
    notes = notes or {}
    lines = [f"// Generated by {command}; do not edit.", ""]
    for corner, values in blocks.items():
        if corner not in CORNERS:
            raise ValueError(f"corner {corner!r} is not one of {', '.join(CORNERS)}")
        lines.append(f"// {corner}" + (f", {notes[corner]}" if corner in notes else ""))
        for name, value in values.items():
            if not math.isfinite(value):
                raise ValueError(f"{corner} {name} is {value}")
            lines.append(f"localparam real {corner.upper()}_{name} = {value:.10g};")
        lines.append("")
    return "\n".join(lines)


def read_params(path):
    """Values of a parameter file by corner and name."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    blocks = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("//"):
            continue
        match = PARAMETER_LINE.match(line)
        if not match:
            raise ValueError(f"{path}:{number}: not a real localparam")
        full, text = match.group(1), match.group(2)
        corner = next((corner for corner in CORNERS if full.startswith(corner.upper() + "_")), None)
        if corner is None:
            raise ValueError(f"{path}:{number}: {full} names no corner")
        try:
            value = float(text)
        except ValueError:
            raise ValueError(f"{path}:{number}: {text} is not a number") from None
        blocks.setdefault(corner, {})[full[len(corner) + 1:]] = value
    if not blocks:
        raise ValueError(f"{path}: no parameters")
    return blocks
