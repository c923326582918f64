"""Peak finding, the fitted line and worst-case picks"""

import math
import re
from pathlib import Path

import numpy as np
from scipy import stats

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


class MeasureError(ValueError):
    """A waveform or report that cannot give the figure asked for."""


def read_waveforms(path, names):
    """Columns of an ngspice wrdata file as {name: array}, with the shared time first under 'time'."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: garbled waveform file ({error})") from None
    if table.shape[0] < 3 or table.shape[1] != 2 * len(names):
        raise MeasureError(f"{path}: {table.shape[1]} columns and {table.shape[0]} rows, expected {2 * len(names)} columns")
    time = table[:, 0]
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: the file holds a value that is not a number")
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    found = {"time": time}
    for index, name in enumerate(names):
        found[name] = table[:, 2 * index + 1]
    return found


def peak(time, value):
    """Time and value of a pulse's maximum, refined by a parabola through the highest sample and its neighbours."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or time.size < 3:
        raise MeasureError("a peak needs at least three samples of equal-length time and value")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("the waveform holds a value that is not a number")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise from sample to sample")
    top = int(np.argmax(value))
    if top == 0 or top == value.size - 1:
        raise MeasureError("the waveform is truncated: its maximum is at an end")

    # fit the parabola on the three samples around the maximum
    window = slice(top - 1, top + 2)
    curve, slope, offset = np.polyfit(time[window] - time[top], value[window], 2)
    if curve >= 0:
        return float(time[top]), float(value[top])
    shift = -slope / (2 * curve)
    return float(time[top] + shift), float(offset - slope * slope / (4 * curve))


def fit_line(charge, reading):
    """Slope and intercept of the least-squares line through the readings."""
    charge, reading = np.asarray(charge, float), np.asarray(reading, float)
    if charge.size < 3 or charge.shape != reading.shape:
        raise MeasureError("a line needs at least three pairs of charge and reading")
    if not (np.all(np.isfinite(charge)) and np.all(np.isfinite(reading))):
        raise MeasureError("a charge or a reading is not a number")
    if np.ptp(charge) == 0:
        raise MeasureError("the charges are all equal")
    fit = stats.linregress(charge, reading)
    return float(fit.slope), float(fit.intercept)


def residual_pct(charge, reading):
    """Each reading's distance from the fitted line, in percent of the fitted reading at its charge."""
    slope, intercept = fit_line(charge, reading)
    line = slope * np.asarray(charge, float) + intercept
    if np.any(line <= 0):
        raise MeasureError("the fitted line is not positive over the charges, so a percentage of reading means nothing")
    return (np.asarray(reading, float) - line) / line * 100


def error_pct_of_reading(charge, reading):
    """The largest distance from the fitted line, in percent of the fitted reading at that charge."""
    return float(np.max(np.abs(residual_pct(charge, reading))))


def worst(figures, higher_is_worse=True):
    """The corner and value of the worst figure in {corner: value}."""
    if not figures:
        raise MeasureError("no figures to pick from")
    for corner, value in figures.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasureError(f"corner {corner} has no numeric figure ({value!r})")
    pick = max if higher_is_worse else min
    corner = pick(figures, key=figures.get)
    return corner, figures[corner]


def read_figures(text, names=None):
    """The 'name = number' lines of a simulator log, as {name: last value}. A named figure that is missing or garbled fails."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name = match[1].lower()
        if names is not None and name not in names:
            continue
        try:
            found[name] = float(match[2].rstrip(","))
        except ValueError:
            raise MeasureError(f"figure {name} is not a number: {line.strip()!r}") from None
    if names is not None:
        missing = [name for name in names if name not in found]
        if missing:
            raise MeasureError(f"figures missing from the log: {', '.join(missing)}")
    return found


def crossing(time, value, level, after=0.0, before=math.inf, rising=True):
    """First time after `after` and before `before` at which the waveform crosses `level`, or None."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    above = value > level
    edges = np.flatnonzero(above[1:] & ~above[:-1]) if rising else np.flatnonzero(~above[1:] & above[:-1])
    for index in edges:
        t0, t1 = time[index], time[index + 1]
        v0, v1 = value[index], value[index + 1]
        t = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if after <= t < before:
            return float(t)
    return None


def edges(time, value, level, after=0.0, before=math.inf, rising=True):
    """Every crossing of level in one sense between after and before, in order."""
    found = []
    while (edge := crossing(time, value, level, after=after, before=before, rising=rising)) is not None:
        found.append(edge)
        after = np.nextafter(edge, math.inf)
    return found


def window_means(time, value, bounds):
    """The time average of the waveform between each pair of neighbouring bounds."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if len(bounds) < 2:
        raise MeasureError("window means need at least two bounds")
    means = []
    for start, stop in zip(bounds, bounds[1:]):
        if not time[0] <= start < stop <= time[-1]:
            raise MeasureError(f"the window {start * 1e9:.1f} to {stop * 1e9:.1f} ns is empty or outside the record")
        inside = (time > start) & (time < stop)
        grid = np.concatenate(([start], time[inside], [stop]))
        samples = np.interp(grid, time, value)
        means.append(float(np.sum((samples[1:] + samples[:-1]) * np.diff(grid)) / 2 / (stop - start)))
    return np.array(means)


def value_at(time, value, moment):
    """The waveform's value at one moment, by linear interpolation; a moment outside the record fails."""
    time = np.asarray(time, float)
    if not time[0] <= moment <= time[-1]:
        raise MeasureError(f"{moment * 1e9:.1f} ns lies outside the record")
    return float(np.interp(moment, time, np.asarray(value, float)))



def high_at(wave, names, moment, level):
    """The named waveforms of {name: values, 'time': times} that are above level at one moment."""
    missing = [name for name in ["time", *names] if name not in wave]
    if missing:
        raise MeasureError(f"no waveform {', '.join(missing)}")
    return [name for name in names if value_at(wave["time"], wave[name], moment) > level]
