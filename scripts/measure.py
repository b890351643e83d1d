"""Edge times, lock, spur and power from ngspice transient data."""
import math
import pathlib

import numpy as np
from scipy import optimize


class MeasurementError(ValueError):
    pass


STEP_RECORD_MIN = 16       # cycles of one step's response
SETTLED_CYCLES = 4         # last cycles of the record that must sit at the step
ANCHOR_GAIN = 10.0         # |L| at which the open loop's phase is taken as near -180 deg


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


def phase_errors(reference_edges, feedback_edges):
    """Feedback edge less reference edge, pairing the edges in order as a tri-state PFD does.

    Both lists must start where the detector was enabled. The error is unwrapped: a slipped cycle shows as a
    whole period, never as a jump to the nearest edge."""
    reference_edges, feedback_edges = np.asarray(reference_edges, float), np.asarray(feedback_edges, float)
    if reference_edges.size == 0 or feedback_edges.size == 0:
        raise MeasurementError("no reference or feedback edges")
    count = min(reference_edges.size, feedback_edges.size)
    return reference_edges[:count], feedback_edges[:count] - reference_edges[:count]


def slips(errors, period):
    """Whole periods gained or lost: changes of the error's period count, taken toward zero."""
    whole = np.trunc(np.asarray(errors, float) / period)
    return int(np.count_nonzero(np.diff(whole)))


def locked_cycles(reference_edges, feedback_edges, period, tolerance):
    """Reference cycles at the end of the run, in a row, within the tolerance of the final lock point.

    The final lock point is the last error's whole number of periods, so a slip ends the run of good cycles.
    Only the last reference edge may lack its feedback edge (it can fall after the run ends); more unpaired
    edges mean that the divider stopped or the loop is slipping."""
    reference_edges = np.asarray(reference_edges, float)
    _, errors = phase_errors(reference_edges, feedback_edges)
    if reference_edges.size - errors.size > 1:
        return 0
    offset = np.round(errors[-1] / period) * period
    good = np.abs(errors - offset) <= tolerance
    bad = np.nonzero(~good)[0]
    return int(good.size - (bad[-1] + 1 if bad.size else 0))


def step_response(errors, period, settle_fraction=0.1, final=None):
    """Peak excursion and settling time of the phase error after a step, one error a reference cycle.

    The first error is the step. The output's phase moves by the step less the error, so its peak
    excursion is 1 plus the error's overshoot through its final value, as a share of the step. The
    settling time runs from the step to where the error last leaves the band of settle_fraction of the
    step about its final value, interpolated between cycles. The final value, unless given, is the mean
    of the last quarter of the record, which must have settled."""
    errors = np.asarray(errors, float)
    if errors.size < 8 or not np.all(np.isfinite(errors)):
        raise MeasurementError("a step response needs eight or more finite errors")
    if final is None:
        final = float(np.mean(errors[-max(errors.size // 4, 2):]))
    step = errors[0] - final
    if abs(step) < 1e-15:
        raise MeasurementError("the record holds no step")
    response = (errors - final) / step
    peak = 1.0 + max(0.0, float(-response.min()))
    outside = np.nonzero(np.abs(response) > settle_fraction)[0]
    last = int(outside[-1])
    if last >= response.size - 1:
        raise MeasurementError("the error has not settled by the end of the record")
    before, after = abs(response[last]), abs(response[last + 1])
    crossing = last + (before - settle_fraction) / (before - after) if before != after else last + 1
    return peak, crossing * period


def loop_from_step(ref_step, ref_base, fb_step, fb_base, start, stop, period, tolerance=0.02):
    """Closed-loop bandwidth, peaking, crossover and phase margin of a sampled loop from fb's step response.

    The four lists hold one edge a reference cycle, ref edge k paired with fb edge k, from a run with a
    reference phase step and the same run without it. The input x = ref_step - ref_base steps by s at cycle
    start and holds to cycle stop - 1 (stop None runs to the end); the output is y = fb_step - fb_base.
    H(z) = Y(z) / X(z) has h[n] = (y[start + n] - y[start + n - 1]) / s over the record, and the open loop
    is L = H / (1 - H). The bandwidth is where |H| first falls below 1/sqrt(2) above its peak; the phase
    margin is 180 deg plus the phase of L where |L| first falls below 1. fb must sit at the input's level,
    within tolerance times s, on the cycle before the step and on the record's last cycles."""
    try:
        edges = [np.asarray(values, dtype=float) for values in (ref_step, ref_base, fb_step, fb_base)]
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"unreadable edge times ({error})") from error
    if any(values.ndim != 1 for values in edges) or len({values.size for values in edges}) != 1:
        raise MeasurementError("the four edge lists must be flat and of one length")
    if not all(np.all(np.isfinite(values)) for values in edges):
        raise MeasurementError("an edge time is not finite")
    if not (isinstance(period, (int, float)) and math.isfinite(period) and period > 0):
        raise MeasurementError(f"period must be a positive time, not {period!r}")
    if not (isinstance(tolerance, (int, float)) and 0 < tolerance < 1):
        raise MeasurementError(f"tolerance must lie between 0 and 1, not {tolerance!r}")
    ref_step, ref_base, fb_step, fb_base = edges
    stop = ref_base.size if stop is None else stop
    if any(isinstance(index, bool) or not isinstance(index, (int, np.integer)) for index in (start, stop)):
        raise MeasurementError("the record's start and stop must be cycle indices")
    if not 1 <= start < stop <= ref_base.size:
        raise MeasurementError(f"record {start} to {stop} must start after cycle 0 and end by cycle {ref_base.size}")
    if stop - start < STEP_RECORD_MIN:
        raise MeasurementError(f"a step record needs {STEP_RECORD_MIN} cycles or more, not {stop - start}")
    for reference in (ref_step, ref_base):
        if np.any(np.abs(np.diff(reference[start - 1:stop]) - period) > 0.1 * period):
            raise MeasurementError("reference edges are not one period apart")

    # input and output steps
    x = ref_step - ref_base
    y = fb_step - fb_base
    step = x[start] - x[start - 1]
    if abs(step) < 1e-15:
        raise MeasurementError(f"no reference step at cycle {start}")
    band = tolerance * abs(step)
    if np.any(np.abs(x[start:stop] - x[start]) > band):
        raise MeasurementError("the reference does not hold one step through the record")
    if abs(y[start - 1] - x[start - 1]) > band:
        raise MeasurementError("fb had moved from the reference's level before the step")
    if np.any(np.abs(y[stop - SETTLED_CYCLES:stop] - x[start]) > band):
        raise MeasurementError("fb has not settled to the step by the end of the record")

    # closed loop
    impulse = np.diff(y[start - 1:stop]) / step
    lags = np.arange(impulse.size)
    count = max(4096, 1 << math.ceil(math.log2(64 * impulse.size)))
    grid = np.arange(1, count // 2 + 1) / (count * period)
    closed = np.fft.rfft(impulse, count)[1:]

    def closed_at(freq):
        return complex(np.sum(impulse * np.exp(-2j * math.pi * freq * period * lags)))

    def open_at(freq):
        value = closed_at(freq)
        return value / (1 - value)

    # bandwidth
    magnitude = np.abs(closed)
    peak = int(np.argmax(magnitude))
    falls = np.nonzero(magnitude[peak:] < 1 / math.sqrt(2))[0]
    if falls.size == 0 or falls[0] == 0:
        raise MeasurementError("the closed loop does not fall by 3 dB below half the reference")
    index = peak + int(falls[0])
    bandwidth = optimize.brentq(lambda f: abs(closed_at(f)) - 1 / math.sqrt(2), grid[index - 1], grid[index],
                                xtol=1e-9 * grid[index])

    # crossover and margin
    gain = closed / (1 - closed)
    below = np.nonzero(np.abs(gain) < 1)[0]
    if below.size == 0 or below[0] == 0:
        raise MeasurementError("the open loop has no unity crossing below half the reference")
    index = int(below[0])
    crossover = optimize.brentq(lambda f: math.log(abs(open_at(f))), grid[index - 1], grid[index],
                                xtol=1e-9 * grid[index])

    # Unwrap from where |L| falls through ANCHOR_GAIN rather than from the lowest bin: near DC, 1 - H is as small
    # as the record's unsettled remainder, so its phase there says nothing about the loop's two integrators.
    strong = np.nonzero(np.abs(gain[:index]) >= ANCHOR_GAIN)[0]
    anchor = int(strong[-1]) if strong.size else 0
    phase = np.unwrap(np.angle(gain[anchor:index + 1]))
    phase -= 2 * math.pi * round((phase[0] + math.pi) / (2 * math.pi))
    exact = float(np.angle(open_at(crossover)))
    exact += 2 * math.pi * round((phase[-1] - exact) / (2 * math.pi))
    return {"bandwidth_hz": bandwidth, "phase_margin_deg": 180.0 + math.degrees(exact), "crossover_hz": crossover,
            "peaking_db": 20 * math.log10(magnitude[peak])}


def period_charges(time, current, edges, period, lead=0.15):
    """Charge of the current over one period from lead of a period before each edge, by the trapezoid rule."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    starts = np.asarray(edges, float) - lead * period
    if starts.size == 0 or starts[0] < time[0] or starts[-1] + period > time[-1]:
        raise MeasurementError("a charge window lies outside the run")
    charge = np.concatenate([[0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)])
    return np.interp(starts + period, time, charge) - np.interp(starts, time, charge)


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
