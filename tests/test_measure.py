"""Known-answer tests for the measure package."""

import math
from pathlib import Path

import numpy as np
import pytest

from measure.settle import edges, first_rise, settle_time
from measure.tc import box_tc_ppm, line_sensitivity_pct_per_v
from measure.trim import best_code, vref_error_pct
from measure.waveform import load_table

CASES = Path(__file__).parent / "cases"
US = 1e-6


def pwl(points_us, step_us=0.25):
    """Sample a piecewise-linear waveform given as (time in us, value) pairs."""
    times, values = zip(*points_us)
    t = np.arange(times[0], times[-1] + step_us / 2, step_us)
    return t * US, np.interp(t, times, values)


# wrdata tables

def test_load_temperature_sweep():
    table = load_table(CASES / "tc_sweep.txt", ["temp-sweep", "v(vref1)", "v(vref2)"])
    assert list(table) == ["temp-sweep", "v(vref1)", "v(vref2)"]
    assert table["temp-sweep"] == pytest.approx(np.arange(0, 71, 10))
    assert table["v(vref1)"][0] == pytest.approx(0.265)
    assert table["v(vref2)"][-1] == pytest.approx(0.5979)


def test_load_matches_names_without_case():
    table = load_table(CASES / "wakeup.txt", ["TIME", "V(xdut.VREF2)"])
    assert set(table) == {"TIME", "V(xdut.VREF2)"}
    assert len(table["TIME"]) == 7
    assert table["V(xdut.VREF2)"][1] == pytest.approx(0.3792723352971)


def test_load_header_in_upper_case(tmp_path):
    path = tmp_path / "upper.txt"
    path.write_text(" TIME V(VREF1)\n 0.0 0.1\n 1e-6 0.2\n")
    assert load_table(path, ["time", "v(vref1)"])["v(vref1)"] == pytest.approx([0.1, 0.2])


def test_load_needs_exact_name():
    with pytest.raises(ValueError, match="no column"):
        load_table(CASES / "wakeup.txt", ["v(vref1)"])
    with pytest.raises(ValueError, match="no column"):
        load_table(CASES / "tc_sweep.txt", ["temp"])


def test_load_missing_file():
    with pytest.raises(ValueError, match="no such file"):
        load_table(CASES / "not_written.txt", ["time"])


@pytest.mark.parametrize("name", ["empty.txt", "header_only.txt"])
def test_load_empty_table(name):
    with pytest.raises(ValueError, match="no data rows"):
        load_table(CASES / name, ["temp-sweep"])


@pytest.mark.parametrize("name, line", [("garbled.txt", 5), ("short_row.txt", 7)])
def test_load_wrong_field_count(name, line):
    with pytest.raises(ValueError, match=f":{line}: .* fields"):
        load_table(CASES / name, ["v(vref1)"])


def test_load_text_field():
    with pytest.raises(ValueError, match=":5: field is not a number"):
        load_table(CASES / "text_field.txt", ["v(vref2)"])


@pytest.mark.parametrize("name", ["nan_field.txt", "inf_field.txt"])
def test_load_non_finite_field(name):
    with pytest.raises(ValueError, match=":4: non-finite"):
        load_table(CASES / name, ["temp-sweep"])


# box method

def test_tc_of_ramp():
    temp = np.linspace(0, 70, 15)
    v = 0.3 + 1e-3 * (temp - 35)
    assert box_tc_ppm(temp, v) == pytest.approx(3333.33, rel=1e-5)
    assert box_tc_ppm(temp, 0.6 - (v - 0.3)) == pytest.approx(1666.67, rel=1e-5)
    assert box_tc_ppm(temp[::-1], v) == pytest.approx(3333.33, rel=1e-5)


def test_tc_of_bow_takes_full_swing():
    # 2 mV of bow at either end, peak in the middle
    temp = np.linspace(0, 70, 71)
    v = 0.3 - 2e-3 * ((temp - 35) / 35) ** 2
    expected = 2e-3 / (v.mean() * 70) * 1e6
    assert box_tc_ppm(temp, v) == pytest.approx(expected, rel=1e-9)
    assert box_tc_ppm(temp, 0.6 - v) == pytest.approx(2e-3 / ((0.6 - v).mean() * 70) * 1e6, rel=1e-9)


def test_tc_from_table():
    table = load_table(CASES / "tc_sweep.txt", ["temp-sweep", "v(vref1)", "v(vref2)"])
    assert box_tc_ppm(table["temp-sweep"], table["v(vref1)"]) == pytest.approx(3333.33, rel=1e-5)
    assert box_tc_ppm(table["temp-sweep"], table["v(vref2)"]) == pytest.approx(100.0, rel=1e-9)


def test_line_sensitivity_of_ramp():
    vdd = np.linspace(1.5, 1.95, 10)
    v = 0.3 + 3e-3 * (vdd - 1.725)
    assert line_sensitivity_pct_per_v(vdd, v) == pytest.approx(1.0, rel=1e-9)
    assert line_sensitivity_pct_per_v(vdd, 0.6 - (v - 0.3)) == pytest.approx(0.5, rel=1e-9)


@pytest.mark.parametrize("function", [box_tc_ppm, line_sensitivity_pct_per_v])
@pytest.mark.parametrize("sweep, v, message", [
    ([0, 70], [0.3, 0.31], "at least 3"),
    ([0, 35, 70], [0.3, 0.31], "equal length"),
    ([27, 27, 27], [0.3, 0.31, 0.32], "span is zero"),
    ([0, 35, 70], [0.3, math.nan, 0.32], "non-finite"),
    ([0, math.inf, 70], [0.3, 0.31, 0.32], "non-finite"),
    ([0, 35, 70], [-0.1, 0.0, 0.05], "not positive"),
])
def test_box_rejects_bad_sweep(function, sweep, v, message):
    with pytest.raises(ValueError, match=message):
        function(sweep, v)


# settling

def rc_step(start_us, tau_us=10.0, stop_us=400.0, final=0.3):
    t = np.arange(0, stop_us, 0.1) * US
    v = np.where(t >= start_us * US, final * (1 - np.exp(-(t - start_us * US) / (tau_us * US))), 0.0)
    return t, v


def test_settle_rc_step():
    t, v = rc_step(start_us=100)
    assert settle_time(t, v, 100 * US, final=0.3) == pytest.approx(146.05 * US, abs=0.02 * US)
    assert settle_time(t, v, 100 * US) == pytest.approx(146.05 * US, abs=0.02 * US)
    assert settle_time(t, v, 100 * US, tol=0.001) == pytest.approx(169.08 * US, abs=0.02 * US)


def test_settle_negative_output():
    t, v = rc_step(start_us=100)
    assert settle_time(t, -v, 100 * US, final=-0.3) == pytest.approx(146.05 * US, abs=0.02 * US)


def test_settle_last_excursion_above():
    t, v = pwl([(0, 0.0), (10, 1.05), (20, 1.0), (50, 1.0)])
    assert settle_time(t, v, 0.0) == pytest.approx(18 * US)


def test_settle_last_excursion_below():
    t, v = pwl([(0, 0.0), (5, 1.02), (10, 0.95), (30, 1.0), (50, 1.0)])
    assert settle_time(t, v, 0.0) == pytest.approx(26 * US)


def test_settle_ignores_excursions_before_t0():
    t, v = pwl([(0, 0.0), (10, 1.05), (20, 1.0), (50, 1.0)])
    assert settle_time(t, v, 40.1 * US) == pytest.approx(40.1 * US)
    assert settle_time(t, v, 15.1 * US) == pytest.approx(18 * US)


def test_settle_rejects_unsettled_end():
    t, v = rc_step(start_us=100, stop_us=130)
    with pytest.raises(ValueError, match="not settled"):
        settle_time(t, v, 100 * US, final=0.3)


@pytest.mark.parametrize("t, v, t0, message", [
    ([0, 2e-6, 1e-6, 3e-6], [0, 1, 1, 1], 0.0, "not increasing"),
    ([0, 1e-6, 1e-6, 3e-6], [0, 1, 1, 1], 0.0, "not increasing"),
    ([0, 1e-6, 2e-6, 3e-6], [0, 1, 1, 1], -1e-6, "outside the record"),
    ([0, 1e-6, 2e-6, 3e-6], [0, 1, 1, 1], 4e-6, "outside the record"),
    ([0, 1e-6, 2e-6, 3e-6], [0, 1, 1], 0.0, "equal length"),
])
def test_settle_rejects_bad_record(t, v, t0, message):
    with pytest.raises(ValueError, match=message):
        settle_time(t, v, t0)


# digital edges

SQUARE = [(0, 0.0), (10, 0.0), (11, 1.8), (25, 1.8), (26, 0.0), (40, 0.0), (41, 1.8), (50, 1.8)]


def test_edges_of_square_wave():
    t, v = pwl(SQUARE)
    found = edges(t, v, 0.0, 0.3, 1.5)
    assert [direction for _, direction in found] == [+1, -1, +1]
    assert [time for time, _ in found] == pytest.approx([10.5 * US, 25.5 * US, 40.5 * US])


def test_edges_starting_high():
    t, v = pwl(SQUARE)
    found = edges(t, v, 20 * US, 0.3, 1.5)
    assert [direction for _, direction in found] == [-1, +1]
    assert [time for time, _ in found] == pytest.approx([25.5 * US, 40.5 * US])
    assert first_rise(t, v, 20 * US, 0.3, 1.5) == pytest.approx(40.5 * US)
    assert first_rise(t, v, 0.0, 0.3, 1.5) == pytest.approx(10.5 * US)


def test_edges_hysteresis():
    # the glitch passes the mid level but never reaches the high threshold
    t, v = pwl([(0, 0.0), (5, 0.0), (6, 1.0), (7, 0.0), (10, 0.0), (11, 1.8), (20, 1.8)])
    found = edges(t, v, 0.0, 0.3, 1.5)
    assert [direction for _, direction in found] == [+1]
    assert found[0][0] == pytest.approx(10.5 * US)


def test_edges_time_last_mid_crossing():
    t, v = pwl([(0, 0.0), (10, 0.0), (11, 1.2), (12, 0.6), (13, 1.8), (20, 1.8)])
    found = edges(t, v, 0.0, 0.3, 1.5)
    assert [direction for _, direction in found] == [+1]
    assert found[0][0] == pytest.approx(12.25 * US)


def test_edges_reject_undefined_start():
    t, v = pwl(SQUARE)
    with pytest.raises(ValueError, match="neither low nor high"):
        edges(t, v, 10.5 * US, 0.3, 1.5)
    with pytest.raises(ValueError, match="below high"):
        edges(t, v, 0.0, 1.5, 0.3)


def test_first_rise_missing():
    t, v = pwl([(0, 0.0), (5, 0.0), (6, 1.0), (7, 0.0), (10, 0.0)])
    with pytest.raises(ValueError, match="no rising edge"):
        first_rise(t, v, 0.0, 0.3, 1.5)
    t, v = pwl(SQUARE)
    with pytest.raises(ValueError, match="no rising edge"):
        first_rise(t, v, 42 * US, 0.3, 1.5)


def test_first_rise_from_table():
    table = load_table(CASES / "wakeup.txt", ["time", "v(vref_rdy)"])
    assert first_rise(table["time"], table["v(vref_rdy)"], 0.0, 0.3, 1.5) == pytest.approx(55 * US)


# trim

def test_best_code_first_and_last():
    assert best_code({5: 10.0, 9: 20.0, 2: 30.0}) == 5
    assert best_code({2: 30.0, 9: 20.0, 5: 10.0}) == 5
    assert best_code({0: 140.0, 15: 12.5}) == 15


def test_best_code_ties():
    assert best_code({7: 20.0, 10: 20.0, 1: 50.0}) == 7
    assert best_code({10: 20.0, 7: 20.0}) == 7
    assert best_code({6: 20.0, 10: 20.0}) == 6
    assert best_code({10: 20.0, 6: 20.0}) == 6
    assert best_code({15: 20.0, 0: 20.0}) == 15


@pytest.mark.parametrize("results, message", [
    ({}, "no trim results"),
    ({16: 1.0}, "outside"),
    ({-1: 1.0}, "outside"),
    ({2.5: 1.0}, "outside"),
    ({3: math.nan}, "figure"),
    ({3: 5.0, 4: math.inf}, "figure"),
])
def test_best_code_rejects(results, message):
    with pytest.raises(ValueError, match=message):
        best_code(results)


def test_vref_error_takes_worse_output():
    assert vref_error_pct(0.306, 0.597) == pytest.approx(2.0)
    assert vref_error_pct(0.2985, 0.588) == pytest.approx(2.0)
    assert vref_error_pct(0.3, 0.6) == pytest.approx(0.0, abs=1e-12)
    assert vref_error_pct(0.31, 0.62, nominal1=0.31, nominal2=0.6) == pytest.approx(3.3333, rel=1e-4)
