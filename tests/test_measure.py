"""Tests of the measurement code"""

import math
from pathlib import Path

import numpy as np
import pytest

from julpeak import measure

CASES = Path(__file__).parent / "cases"


def parabola_topped_pulse(peak_time, peak_value, step=2e-9):
    """A pulse that rises linearly, has an exact parabola on top, and falls linearly."""
    time = np.arange(0.0, 400e-9, step) + 0.37e-9
    width = 30e-9
    curve = peak_value * 0.2 / width**2
    top = peak_value - curve * (time - peak_time) ** 2
    rising = peak_value * 0.8 * np.clip(time / (peak_time - width), 0, 1)
    falling = peak_value * 0.8 * np.clip(1 - (time - peak_time - width) / 200e-9, 0, 1)
    return time, np.where(np.abs(time - peak_time) <= width, top, np.where(time < peak_time, rising, falling))


def test_parabola_top_gives_known_peak():
    print("peak of a parabola-topped pulse")
    time, value = parabola_topped_pulse(137.3e-9, 0.245)
    found_time, found_value = measure.peak(time, value)
    assert found_time == pytest.approx(137.3e-9, abs=1e-13)
    assert found_value == pytest.approx(0.245, rel=1e-9)


def test_peak_sign_and_scale():
    print("peak follows the pulse's scale and ignores a negative copy")
    time, value = parabola_topped_pulse(90.1e-9, 0.035)
    assert measure.peak(time, 2 * value)[1] == pytest.approx(0.070, rel=1e-9)
    assert measure.peak(time, value - 0.5 * value[::-1])[1] < 0.035


def test_truncated_waveform_fails():
    print("a waveform cut before its peak must fail")
    columns = measure.read_waveforms(CASES / "truncated_pulse.txt", ["shout", "flag"])
    with pytest.raises(measure.MeasureError, match="truncated"):
        measure.peak(columns["time"], columns["shout"])


def test_garbled_and_missing_files_fail():
    print("garbled and missing inputs must fail")
    with pytest.raises(measure.MeasureError):
        measure.read_waveforms(CASES / "garbled_wrdata.txt", ["shout", "flag"])
    with pytest.raises(measure.MeasureError, match="no such"):
        measure.read_waveforms(CASES / "absent.txt", ["shout"])
    with pytest.raises(measure.MeasureError):
        measure.peak([0, 1, 2], [0, float("nan"), 0])


def test_error_against_fitted_line():
    print("error in percent of reading from a known line")
    charge = np.array([1.0, 2.0, 3.0, 4.0, 5.0])
    reading = 0.035 * charge + 0.9
    assert measure.error_pct_of_reading(charge, reading) == pytest.approx(0.0, abs=1e-9)
    bent = reading.copy()
    bent[2] += 0.00105
    slope, intercept = measure.fit_line(charge, bent)
    assert slope == pytest.approx(0.035, rel=1e-9)
    assert intercept == pytest.approx(0.9 + 0.00105 / 5, rel=1e-9)
    line = 0.035 * 3.0 + 0.9 + 0.00105 / 5
    assert measure.error_pct_of_reading(charge, bent) == pytest.approx(0.00105 * 0.8 / line * 100, rel=1e-6)


def test_line_needs_good_input():
    print("a line from too few or equal charges must fail")
    with pytest.raises(measure.MeasureError):
        measure.fit_line([1.0, 2.0], [1.0, 2.0])
    with pytest.raises(measure.MeasureError):
        measure.fit_line([1.0, 1.0, 1.0], [1.0, 2.0, 3.0])


@pytest.mark.parametrize("order", [["tt", "ss", "ff"], ["ff", "ss", "tt"]])
def test_worst_corner_in_both_orders(order):
    print(f"worst of unequal corners, order {order}")
    values = {"tt": 0.41, "ss": 0.93, "ff": 0.55}
    figures = {corner: values[corner] for corner in order}
    assert measure.worst(figures) == ("ss", 0.93)
    assert measure.worst(figures, higher_is_worse=False) == ("tt", 0.41)


def test_worst_refuses_missing_figure():
    print("a corner without a figure must fail")
    with pytest.raises(measure.MeasureError):
        measure.worst({"tt": 0.4, "ss": math.nan})
    with pytest.raises(measure.MeasureError):
        measure.worst({})


def test_figures_from_a_log():
    print("figures read from a simulator log")
    text = "Note: something\nflag_delay_ns = 2.31e+02\nheld_3 = 9.5e-01\n"
    assert measure.read_figures(text, ["flag_delay_ns"]) == {"flag_delay_ns": 231.0}
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.read_figures(text, ["flag_delay_ns", "function_ok"])
    with pytest.raises(measure.MeasureError, match="not a number"):
        measure.read_figures("held_1 = failed\n", ["held_1"])


def test_crossing_finds_the_first_edge_of_the_asked_sense():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert measure.crossing(time, value, 0.5) == pytest.approx(0.5)
    assert measure.crossing(time, value, 0.5, rising=False) == pytest.approx(1.5)
    assert measure.crossing(time, value, 0.5, after=1.0) == pytest.approx(2.5)
    assert measure.crossing(time, value, 0.5, after=3.0) is None


def test_value_at_interpolates_and_refuses_a_moment_outside_the_record():
    time = np.array([0.0, 2.0])
    value = np.array([1.0, 3.0])
    assert measure.value_at(time, value, 0.5) == pytest.approx(1.5)
    with pytest.raises(measure.MeasureError):
        measure.value_at(time, value, 2.5)


def test_high_at_names_the_high_waveforms():
    print("waveforms above a level at one moment")
    time = np.array([0.0, 1e-9, 2e-9])
    wave = {"time": time, "flag": np.array([0.0, 0.0, 1.8]), "enable": np.array([1.8, 1.8, 0.0])}
    assert measure.high_at(wave, ["flag", "enable"], 0.5e-9, 0.9) == ["enable"]
    assert measure.high_at(wave, ["flag", "enable"], 1.9e-9, 0.9) == ["flag"]
    with pytest.raises(measure.MeasureError, match="sequence"):
        measure.high_at(wave, ["flag", "sequence"], 0.5e-9, 0.9)


def test_residuals_follow_a_bent_reading():
    print("residual of each reading from the fitted line")
    charge = np.array([1.0, 2.0, 3.0, 4.0, 5.0])
    reading = 0.035 * charge + 0.9
    reading[2] += 0.00105
    line = 0.035 * charge + 0.9 + 0.00105 / 5
    expected = (reading - line) / line * 100
    assert measure.residual_pct(charge, reading) == pytest.approx(expected, rel=1e-6)
    assert measure.residual_pct(charge, reading)[2] > 0 > measure.residual_pct(charge, reading)[0]
    with pytest.raises(measure.MeasureError, match="not positive"):
        measure.residual_pct(charge, -reading)


def test_edges_lists_every_crossing_of_one_sense():
    print("every rising and falling edge of a square wave")
    time = np.arange(1001) * 0.1e-9
    value = np.where((np.arange(1001) // 100) % 2 == 1, 1.8, 0.0)
    rises = measure.edges(time, value, 0.9)
    falls = measure.edges(time, value, 0.9, rising=False)
    assert rises == pytest.approx([9.95e-9, 29.95e-9, 49.95e-9, 69.95e-9, 89.95e-9], abs=1e-12)
    assert falls == pytest.approx([19.95e-9, 39.95e-9, 59.95e-9, 79.95e-9, 99.95e-9], abs=1e-12)
    assert measure.edges(time, value, 0.9, after=31e-9, before=71e-9) == pytest.approx([49.95e-9, 69.95e-9], abs=1e-12)
    assert measure.edges(time, value, 2.0) == []


def test_window_means_of_a_ramp_and_a_step():
    print("means of a ramp and a step over windows that split samples")
    time = np.array([0.0, 10e-9, 20e-9, 30e-9])
    ramp = np.array([0.0, 1.0, 2.0, 3.0])
    assert measure.window_means(time, ramp, [0.0, 10e-9, 25e-9]) == pytest.approx([0.5, 1.75])
    step = np.array([1e-6, 1e-6, 3e-6, 3e-6])
    assert measure.window_means(time, step, [20e-9, 30e-9]) == pytest.approx([3e-6])
    with pytest.raises(measure.MeasureError, match="outside"):
        measure.window_means(time, ramp, [10e-9, 40e-9])
    with pytest.raises(measure.MeasureError, match="two bounds"):
        measure.window_means(time, ramp, [10e-9])
