# Waveform reading and access-time measurement
"""Read ngspice wrdata tables and measure the read access time and read errors."""
import numpy as np

import ngspice_batch


class WaveformError(ValueError):
    """A table or trace that can't be measured."""


def read_table(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames: a list per name, time first and rising."""
    names, data = ngspice_batch.read_table(path, WaveformError, "a waveform", fewest=2)
    if names[0] != "time":
        raise WaveformError(f"{path} has no proper header: {' '.join(names[:4])}")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise WaveformError(f"{path}: time does not rise")
    return {name: data[:, column].tolist() for column, name in enumerate(names)}


def crossings(time, values, level, rising=None):
    """Times at which a trace crosses level, interpolated; rising None takes both ways."""
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1] - level, values[index] - level
        if before < 0 <= after and rising in (None, True) or before >= 0 > after and rising in (None, False):
            fraction = before / (before - after)
            found.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
    return found


def value_at(time, values, when):
    """Trace value at time when, interpolated."""
    if not time[0] <= when <= time[-1]:
        raise WaveformError(f"time {when:.4g} s is outside the trace")
    for index in range(1, len(time)):
        if time[index] >= when:
            span = time[index] - time[index - 1]
            fraction = (when - time[index - 1]) / span if span else 1.0
            return values[index - 1] + fraction * (values[index] - values[index - 1])
    return values[-1]


def clock_edges(time, clock, vdd):
    """Rising and falling 50% crossings of the clock."""
    return crossings(time, clock, vdd / 2, True), crossings(time, clock, vdd / 2, False)


def access_time(time, clock, dout, vdd, cycle_start, expected):
    """Clock rise to the last 50% crossing of dout before the clock falls.

    cycle_start is a time inside the low phase before the read's rising edge.
    expected is the bit the read must give, so a read that ends on the wrong
    level, or never crosses, is an error and not a short access time.
    """
    rises, falls = clock_edges(time, clock, vdd)
    rise = next((edge for edge in rises if edge > cycle_start), None)
    if rise is None:
        raise WaveformError(f"no rising clock edge after {cycle_start:.4g} s")
    fall = next((edge for edge in falls if edge > rise), None)
    if fall is None:
        raise WaveformError(f"the clock does not fall after {rise:.4g} s")
    if expected not in (0, 1):
        raise WaveformError(f"expected bit must be 0 or 1, not {expected!r}")
    final = value_at(time, dout, fall)
    if (final > vdd / 2) != bool(expected):
        raise WaveformError(f"dout is {final:.3f} V when the clock falls at {fall:.4g} s, not {expected}")
    inside = [edge for edge in crossings(time, dout, vdd / 2) if rise < edge < fall]
    if not inside:
        raise WaveformError(f"dout does not cross vdd/2 between {rise:.4g} s and {fall:.4g} s")
    return inside[-1] - rise


def worse_access(times):
    """The longer of the access times, by name, as (name, seconds)."""
    if not times:
        raise WaveformError("no access time to compare")
    return max(times.items(), key=lambda item: item[1])


def read_errors(time, clock, douts, vdd, reads):
    """Bits wrong at the falling clock edge of each read.

    reads is a list of (cycle_start, {bit: expected}) pairs, and douts maps
    each bit to its trace.
    """
    rises, falls = clock_edges(time, clock, vdd)
    errors = []
    for cycle_start, expected in reads:
        rise = next((edge for edge in rises if edge > cycle_start), None)
        fall = next((edge for edge in falls if rise is not None and edge > rise), None)
        if fall is None:
            raise WaveformError(f"no whole clock pulse after {cycle_start:.4g} s")
        for bit, value in expected.items():
            if bit not in douts:
                raise WaveformError(f"no trace for dout{bit}")
            level = value_at(time, douts[bit], fall - 20e-12)
            if (level > vdd / 2) != bool(value):
                errors.append((cycle_start, bit, value, level))
    return errors


def _window(time, values, start, stop):
    """Samples of a trace from start to stop, with both ends interpolated."""
    if not start < stop:
        raise WaveformError(f"the window from {start:.4g} s to {stop:.4g} s is empty")
    inside = [value for when, value in zip(time, values) if start < when < stop]
    return [value_at(time, values, start), *inside, value_at(time, values, stop)]


def lowest(time, traces, start, stop):
    """Lowest level of any of the traces between start and stop."""
    if not traces:
        raise WaveformError("no trace to take a lowest level from")
    return min(min(_window(time, values, start, stop)) for values in traces)


def largest_move(time, values, start, stop):
    """Largest distance of a trace from its level at start, until stop, signed as the move itself."""
    window = _window(time, values, start, stop)
    return max((value - window[0] for value in window), key=abs)


def first_departure(time, values, start, stop, level, band):
    """First time after start and before stop at which a trace is band away from level, interpolated, or None."""
    if not start < stop:
        raise WaveformError(f"the window from {start:.4g} s to {stop:.4g} s is empty")
    previous = (start, value_at(time, values, start))
    if abs(previous[1] - level) > band:
        return start
    for when, value in zip(time, values):
        if not start < when < stop:
            continue
        if abs(value - level) > band:
            edge = level + band if value > level else level - band
            fraction = (edge - previous[1]) / (value - previous[1])
            return previous[0] + fraction * (when - previous[0])
        previous = (when, value)
    return None


def charge(time, current, start, stop):
    """Integral of a current from start to stop, trapezoidal, with both ends interpolated."""
    if not time[0] <= start < stop <= time[-1]:
        raise WaveformError(f"the window from {start:.4g} s to {stop:.4g} s is not inside the trace")
    points = [(start, value_at(time, current, start))]
    points += [(when, value) for when, value in zip(time, current) if start < when < stop]
    points.append((stop, value_at(time, current, stop)))
    return sum(0.5 * (first[1] + second[1]) * (second[0] - first[0]) for first, second in zip(points, points[1:]))
