"""Edge times, lock, spur and power from ngspice transient data."""
import math
import pathlib

import numpy as np


class MeasurementError(ValueError):
    pass


def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasurementError(f"no data file {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasurementError(f"{path} holds no data")
    names, rows = lines[0], lines[1:]
    if any(len(row) != len(names) for row in rows):
        raise MeasurementError(f"{path}: a row has the wrong number of columns")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasurementError(f"{path}: unparsed value ({error})") from error
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: a value is not finite")
    if np.any(np.diff(table[:, 0]) < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    return {name: table[:, index] for index, name in enumerate(names)}


def crossings(time, signal, level, rising=True):
    """Times at which the signal crosses the level in one direction, linearly interpolated."""
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.size < 2:
        raise MeasurementError("time and signal must be equal arrays of two points or more")
    above = signal > level
    index = np.nonzero(~above[:-1] & above[1:] if rising else above[:-1] & ~above[1:])[0]
    span = signal[index + 1] - signal[index]
    return time[index] + (level - signal[index]) / span * (time[index + 1] - time[index])


def phase_errors(reference_edges, feedback_edges, period):
    """Feedback edge less reference edge for each reference edge that has a feedback edge within half a period."""
    reference_edges, feedback_edges = np.asarray(reference_edges, float), np.asarray(feedback_edges, float)
    if reference_edges.size == 0 or feedback_edges.size == 0:
        raise MeasurementError("no reference or feedback edges")
    times, errors = [], []
    for edge in reference_edges:
        nearest = feedback_edges[np.argmin(np.abs(feedback_edges - edge))]
        if abs(nearest - edge) <= period / 2:
            times.append(edge)
            errors.append(nearest - edge)
    return np.array(times), np.array(errors)


def locked_cycles(reference_edges, feedback_edges, period, tolerance):
    """Reference cycles at the end of the run, in a row, whose feedback edge lies within the tolerance.

    A reference edge with no feedback edge near it (a slip or a stopped divider) ends the run of good cycles."""
    reference_edges = np.asarray(reference_edges, float)
    times, errors = phase_errors(reference_edges, feedback_edges, period)
    good = {time for time, error in zip(times, errors) if abs(error) <= tolerance}
    count = 0
    for edge in reference_edges[::-1]:
        if edge not in good:
            break
        count += 1
    return count


def spur_dbc(edges, reference_hz):
    """Reference spur of a clock from its edge times: the phase sequence's tone at the reference frequency.

    The edges' deviation from the best straight line is the phase modulation; a sideband of a small
    sinusoidal modulation of peak beta radians lies beta/2 below the carrier."""
    edges = np.asarray(edges, float)
    if edges.size < 16:
        raise MeasurementError("too few edges for a spur")
    index = np.arange(edges.size)
    period = np.polyfit(index, edges, 1)[0]
    if period <= 0:
        raise MeasurementError("edges are not increasing")
    cycles_per_reference = 1.0 / (reference_hz * period)
    whole = int(math.floor(edges.size / cycles_per_reference) * cycles_per_reference)
    if whole < 2 * cycles_per_reference:
        raise MeasurementError("fewer than two reference cycles of edges")
    edges, index = edges[:whole], index[:whole]
    trend = np.polyval(np.polyfit(index, edges, 2), index)
    phase = 2 * math.pi * (edges - trend) / period
    tone = 2 * abs(np.sum(phase * np.exp(-2j * math.pi * reference_hz * edges))) / edges.size
    return 20 * math.log10(max(tone / 2, 1e-12))


def mean_power(time, voltage, current, start, stop):
    """Mean of voltage times current over a window, by the trapezoid rule."""
    time = np.asarray(time, float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"power window {start:g} to {stop:g} s lies outside the run")
    inside = (time >= start) & (time <= stop)
    power = np.asarray(voltage, float)[inside] * np.asarray(current, float)[inside]
    return float(np.trapezoid(power, time[inside]) / (time[inside][-1] - time[inside][0]))
