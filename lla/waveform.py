# ============================================================================
# waveform.py    ngspice wrdata tables, edges and pulses
# ============================================================================

import math
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A bench output that is missing, garbled or does not allow the figure."""


# ----------------------------------------------------------------------------
# Tables written by wrdata with wr_singlescale and wr_vecnames
# ----------------------------------------------------------------------------

def read_table(path):
    """Columns of a wrdata file by vector name. A complex vector has two columns, joined here."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no data")
    names, rows = lines[0], lines[1:]
    try:
        data = np.array([[float(word) for word in row] for row in rows])
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise MeasureError(f"{path}: {len(names)} names but rows of other lengths")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds values that are not finite")

    columns, index = {}, 0
    while index < len(names):
        name = names[index].lower()
        if index + 1 < len(names) and names[index + 1].lower() == name:
            columns[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            columns[name] = data[:, index]
            index += 1
    scale = names[0].lower()
    if np.any(np.diff(columns[scale].real) <= 0):
        raise MeasureError(f"{path}: the {scale} column does not rise")
    return columns


def read_points(path, names):
    """Operating points appended one at a time by wrdata, each under its own header line."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or len(lines) % 2:
        raise MeasureError(f"{path} does not hold header and value lines in pairs")
    header = [name.lower() for name in lines[0]]
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path} has no {', '.join(missing)}")
    rows = []
    for names_line, values in zip(lines[0::2], lines[1::2]):
        if [name.lower() for name in names_line] != header or len(values) != len(header):
            raise MeasureError(f"{path}: a point does not follow the first header")
        try:
            rows.append([float(word) for word in values])
        except ValueError as error:
            raise MeasureError(f"{path}: {error}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds values that are not finite")
    return {name: data[:, header.index(name)] for name in names}


def column(table, name):
    try:
        return table[name.lower()]
    except KeyError:
        raise MeasureError(f"no vector {name} among {', '.join(table)}") from None


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------

def crossings(time, value, level, direction="rise"):
    """Times at which value crosses level, linearly interpolated. direction is rise or fall."""
    above = value >= level
    if direction == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif direction == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise ValueError(direction)
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def edges(time, value, level):
    """Crossings of level either way, in time order."""
    return sorted(list(crossings(time, value, level, "rise")) + list(crossings(time, value, level, "fall")))


def value_at(time, value, when):
    if when < time[0] or when > time[-1]:
        raise MeasureError(f"{when:.4g} s lies outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    return float(np.interp(when, time, value))


def window(time, value, start, stop):
    """Samples within [start, stop], with both ends interpolated in."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the run")
    inside = (time > start) & (time < stop)
    times = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([value_at(time, value, start)], value[inside], [value_at(time, value, stop)]))
    return times, values


def longest_step(time, start, stop):
    """The longest time step that overlaps start to stop."""
    first = max(np.searchsorted(time, start, side="right") - 1, 0)
    last = min(np.searchsorted(time, stop, side="left"), len(time) - 1)
    if last <= first:
        raise MeasureError(f"the run holds no step from {start:.4g} to {stop:.4g} s")
    return float(np.diff(time[first:last + 1]).max())


def average(time, value, start, stop):
    times, values = window(time, value, start, stop)
    return float(np.trapezoid(values, times) / (stop - start))


# ----------------------------------------------------------------------------
# Sensor pulses
# ----------------------------------------------------------------------------

def pulse_starts(time, current, fraction=0.01, span=3e-9):
    """Start times of the sensor's current pulses: the last quiet sample before each rise.

    Quiet is judged against each pulse's own peak within span, so that a small pulse in a train
    of large ones starts at its own corner and not where it reaches the largest one's floor.
    """
    magnitude = np.abs(current)
    peak = magnitude.max()
    if not peak > 0:
        raise MeasureError("the sensor current holds no pulse")
    quiet = magnitude <= fraction * 1e-2 * peak
    starts = []
    for index in np.nonzero(quiet[:-1] & ~quiet[1:])[0]:
        stop = np.searchsorted(time, time[index] + span, side="right")
        floor = fraction * 1e-2 * magnitude[index:stop].max()
        while index > 0 and magnitude[index] > floor:
            index -= 1
        starts.append(float(time[index]))
    return starts


def one_pulse(time, current, where):
    """Start of the one sensor pulse of a run; none or more than one raises."""
    starts = pulse_starts(time, current)
    if len(starts) != 1:
        raise MeasureError(f"{where} holds {len(starts)} pulses, not one")
    return starts[0]


def pulse_charges(time, current, starts, span=3e-9):
    """Charge of each pulse in coulombs, integrated over span from its start."""
    charges = []
    for start in starts:
        stop = min(start + span, time[-1])
        times, values = window(time, np.abs(current), start, stop)
        charges.append(float(np.trapezoid(values, times)))
    return charges


def supply(environment_value):
    """The corner's supply voltage from SIGNOFF_VDD, which a post script must have."""
    try:
        volts = float(environment_value)
    except (TypeError, ValueError):
        raise MeasureError(f"SIGNOFF_VDD is {environment_value!r}, not a voltage") from None
    if not 0.5 < volts < 5 or math.isnan(volts):
        raise MeasureError(f"SIGNOFF_VDD of {volts} V is not a supply")
    return volts
