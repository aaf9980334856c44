"""Known-answer tests for the fit of the real-number model."""

import math
from pathlib import Path

import numpy as np
import pytest

from measure import model_fit as fit

CASES = Path(__file__).parent / "cases"
US = 1e-6


# Trim weights

def test_k4_follows_the_segment_weights():
    assert fit.k4(0) == 1.0
    assert fit.k4(1) == pytest.approx(25 / 24)
    assert fit.k4(4) == pytest.approx(28 / 24)
    assert fit.k4(15) == pytest.approx(39 / 24)
    assert np.allclose(fit.k4(np.array([8, 2])), [32 / 24, 26 / 24])


def test_mirror_ratio_follows_the_segment_weights():
    assert fit.mirror_ratio(0) == pytest.approx(8 / 32)
    assert fit.mirror_ratio(8) == pytest.approx(0.5)
    assert fit.mirror_ratio(15) == pytest.approx(23 / 32)


@pytest.mark.parametrize("code", [16, -1, 2.5])
def test_codes_outside_the_range_fail(code):
    with pytest.raises(ValueError, match="outside"):
        fit.k4(code)
    with pytest.raises(ValueError, match="outside"):
        fit.mirror_ratio(code)


def test_thermal_voltage_at_room():
    assert fit.thermal_voltage(27.0) == pytest.approx(0.025865, rel=1e-4)


# Fit

def grid():
    temp, code1, code2 = np.meshgrid(np.arange(0.0, 71.0, 14.0), [0, 2, 4, 6, 8, 10, 11, 13, 15], [0, 8, 15])
    vdd = np.where(code2 == 15, 1.5, 1.8) + 0.05 * (temp == 28.0)
    return temp.ravel(), vdd.ravel(), code1.ravel(), code2.ravel()


KNOWN1 = {"V1_GAP0": 0.245, "V1_GAP1": -1.6e-4, "V1_GAP2": 4.8e-7, "V1_GAP3": -5.9e-9, "V1_M0": 1.99,
          "V1_M1": 7.2e-3, "V1_M2": -6e-5, "V1_Q0": 0.33, "V1_Q1": -2e-3, "V1_N": 4.3e-4, "V1_LINE": 4.9e-4}


def test_vref1_fit_recovers_known_coefficients():
    temp, vdd, code1, code2 = grid()
    terms = fit.vref1_terms(temp, vdd, code1, code2)
    values = fit.evaluate(terms, KNOWN1, fit.VREF1_NAMES)
    found = fit.least_squares(terms, values, fit.VREF1_NAMES)
    for name, value in KNOWN1.items():
        assert found[name] == pytest.approx(value, rel=1e-6), name


def test_vref1_rises_with_the_trim1_code():
    # the PTAT term m VT ln K4 with m near 2 gives about 27 mV from code 0 to 15 at 27 C
    low, high = fit.evaluate(fit.vref1_terms(27.0, 1.8, [0, 15], 8), KNOWN1, fit.VREF1_NAMES)
    assert high - low == pytest.approx(1.99 * 0.025865 * math.log(39 / 24) + 0.33 * 0.025865 * math.log(39 / 24) ** 2,
                                       rel=1e-3)


def test_vref2_fit_recovers_known_coefficients():
    temp, vdd, _, code2 = grid()
    vref1 = 0.28 + 1e-4 * (temp - 27)
    known = {"V2_0": 0.05, "V2_1": 1.8e-4, "V2_2": 4.5e-8, "V2_IA": 2.0, "V2_N0": 2.8, "V2_N1": 8e-4, "V2_LINE": 1.2e-3}
    terms = fit.vref2_terms(temp, vdd, code2, vref1 + 1e-3 * np.sin(temp))
    found = fit.least_squares(terms, fit.evaluate(terms, known, fit.VREF2_NAMES), fit.VREF2_NAMES)
    for name, value in known.items():
        assert found[name] == pytest.approx(value, rel=1e-6), name


def test_fit_fails_when_points_do_not_determine_it():
    # one temperature leaves the temperature terms undetermined
    terms = fit.vref1_terms(27.0, 1.8, np.arange(16), 8)
    with pytest.raises(ValueError, match="do not determine"):
        fit.least_squares(terms, np.full(16, 0.28), fit.VREF1_NAMES)


def test_fit_fails_on_a_missing_or_garbled_value():
    temp, vdd, code1, code2 = grid()
    terms = fit.vref1_terms(temp, vdd, code1, code2)
    values = fit.evaluate(terms, KNOWN1, fit.VREF1_NAMES)
    values[3] = np.nan
    with pytest.raises(ValueError, match="non-finite"):
        fit.least_squares(terms, values, fit.VREF1_NAMES)
    with pytest.raises(ValueError, match="do not match"):
        fit.least_squares(terms, values[:-1], fit.VREF1_NAMES)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_difference_in_both_orders(order):
    measured = np.array([0.280, 0.281, 0.282])[::order]
    model = measured + np.array([0.1e-3, -0.4e-3, 0.2e-3])[::order]
    difference, index = fit.worst_difference(model, measured)
    assert difference == pytest.approx(0.4e-3)
    assert index == (1 if order == 1 else 1)
    model[0] -= 0.9e-3
    assert fit.worst_difference(model, measured) == (pytest.approx(abs(model[0] - measured[0])), 0)


def test_worst_difference_fails_on_mismatched_or_empty_input():
    with pytest.raises(ValueError):
        fit.worst_difference([0.28], [0.28, 0.29])
    with pytest.raises(ValueError):
        fit.worst_difference([], [])
    with pytest.raises(ValueError, match="non-finite"):
        fit.worst_difference([np.inf], [0.28])


# Time constants

def test_approach_of_a_first_order_rise():
    t = np.linspace(0, 200 * US, 4001)
    start, tau, final = 20 * US, 13 * US, 0.28
    v = np.where(t < start, 0.0, final * (1 - np.exp(-(t - start) / tau)))
    assert fit.approach_time_constant(t, v, start, 190 * US) == pytest.approx(tau, rel=1e-3)


@pytest.mark.parametrize("sign", [1, -1])
def test_approach_from_either_side(sign):
    t = np.linspace(0, 600 * US, 6001)
    start, tau, final = 100 * US, 40 * US, 0.57
    v = np.where(t < start, final + sign * 0.05, final + sign * 0.05 * np.exp(-(t - start) / tau))
    assert fit.approach_time_constant(t, v, start, 500 * US) == pytest.approx(tau, rel=1e-3)


def test_approach_counts_the_first_passage_of_an_overshoot():
    # a damped swing from 0.31 V through 0.27 V that ends at 0.26 V
    t = np.linspace(0, 300 * US, 3001)
    v = 0.26 + 0.05 * np.exp(-t / (20 * US)) * np.cos(2 * np.pi * t / (150 * US))
    found = fit.approach_time_constant(t, v, 0.0, 300 * US)
    level = v[-1] + (v[0] - v[-1]) * math.exp(-1)
    assert np.interp(found, t, v) == pytest.approx(level, abs=1e-6)
    assert found < 30 * US


def test_approach_fails_outside_the_record_or_without_a_move():
    t = np.linspace(0, 100 * US, 101)
    with pytest.raises(ValueError, match="outside"):
        fit.approach_time_constant(t, t, 50 * US, 150 * US)
    with pytest.raises(ValueError, match="does not move"):
        fit.approach_time_constant(t, np.full_like(t, 0.28), 10 * US, 50 * US)


def test_pole_of_a_single_pole_response():
    frequency = np.logspace(0, 6, 61)
    tau = 398 * US
    magnitude = 8e7 / np.sqrt(1 + (2 * np.pi * frequency * tau) ** 2)
    assert fit.pole_time_constant(frequency, magnitude) == pytest.approx(tau, rel=5e-3)


def test_pole_fails_on_a_flat_or_late_starting_response():
    frequency = np.logspace(0, 6, 61)
    with pytest.raises(ValueError, match="does not fall"):
        fit.pole_time_constant(frequency, np.full_like(frequency, 1e6))
    magnitude = 1 / np.sqrt(1 + (frequency / 0.1) ** 2)
    with pytest.raises(ValueError, match="starts too high"):
        fit.pole_time_constant(frequency, magnitude)
    with pytest.raises(ValueError, match="increasing"):
        fit.pole_time_constant(frequency[::-1], magnitude)


def test_trip_between_the_low_and_high_points_in_any_order():
    vdd = [1.8, 1.4, 1.2, 1.1, 1.15, 1.175]
    level = [1.8 if value > 1.16 else 0.0 for value in vdd]
    assert fit.bracketed_trip(vdd, level, 0.9) == (pytest.approx(1.1625), pytest.approx(0.0125))
    assert fit.bracketed_trip(vdd[::-1], level[::-1], 0.9) == (pytest.approx(1.1625), pytest.approx(0.0125))


def test_trip_fails_without_both_levels_or_out_of_order():
    with pytest.raises(ValueError, match="stays above"):
        fit.bracketed_trip([1.8, 1.4], [1.8, 1.8], 0.9)
    with pytest.raises(ValueError, match="below 0.9 at every"):
        fit.bracketed_trip([1.8, 1.4], [0.0, 0.0], 0.9)
    with pytest.raises(ValueError, match="low at 1.4"):
        fit.bracketed_trip([1.8, 1.4, 1.2], [1.8, 0.0, 1.8], 0.9)
    with pytest.raises(ValueError, match="non-finite"):
        fit.bracketed_trip([1.8, np.nan], [1.8, 0.0], 0.9)


# Parameter file

def test_params_round_trip(tmp_path):
    blocks = {"tt": {"V1_GAP0": 0.245, "TAU_CORE1": 3.98e-4}, "ff_hot": {"V1_GAP0": 0.231, "TAU_CORE1": 1.1e-4}}
    path = tmp_path / "culvet_model_params.svh"
    path.write_text(fit.params_text(blocks, "make model-params", {"tt": "fitted"}))
    assert path.read_text().splitlines()[0] == "// Generated by make model-params; do not edit."
    assert fit.read_params(path) == blocks


def test_params_reads_the_written_case():
    blocks = fit.read_params(CASES / "model_params.svh")
    assert blocks["ss_cold"]["TAU_CORE1"] == pytest.approx(2.1e-3)
    assert blocks["tt"]["V1_GAP0"] == pytest.approx(0.245)


@pytest.mark.parametrize("name, message", [("model_params_garbled.svh", "is not a number"),
                                           ("model_params_no_corner.svh", "names no corner"),
                                           ("model_params_missing.svh", "no such file"),
                                           ("empty.txt", "no parameters")])
def test_params_fail_on_a_garbled_or_missing_file(name, message):
    with pytest.raises(ValueError, match=message):
        fit.read_params(CASES / name)


def test_params_refuse_an_unknown_corner_or_value():
    with pytest.raises(ValueError, match="not one of"):
        fit.params_text({"nokit_corner": {"V1_GAP0": 0.2}}, "test")
    with pytest.raises(ValueError, match="nan"):
        fit.params_text({"tt": {"V1_GAP0": math.nan}}, "test")
