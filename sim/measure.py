"""Waveform measurements used by the benches"""
import numpy as np


class MeasureError(ValueError):
    pass


def read_wrdata(path, names):
    """Read an ngspice wrdata file of len(names) vectors into {name: values, 'time': t}"""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from error
    if data.shape[1] != 2 * len(names) or data.shape[0] < 2:
        raise MeasureError(f"{path}: expected {2 * len(names)} columns, found {data.shape[1]}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: values that are not numbers")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    result = {"time": time}
    for index, name in enumerate(names):
        result[name] = data[:, 2 * index + 1]
    return result


def crossings(time, value, level, rising=True):
    """Times at which value crosses level, linearly interpolated"""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal vectors of two points or more")
    before, after = value[:-1], value[1:]
    if rising:
        index = np.nonzero((before < 0) & (after >= 0))[0]
    else:
        index = np.nonzero((before > 0) & (after <= 0))[0]
    fraction = before[index] / (before[index] - after[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def frequency(time, value, level, start=0.0, minimum_cycles=8):
    """Mean frequency from rising crossings after start"""
    edges = crossings(time, value, level, rising=True)
    edges = edges[edges >= start]
    if edges.size < minimum_cycles + 1:
        raise MeasureError(f"only {edges.size} rising crossings after {start:g} s")
    return (edges.size - 1) / (edges[-1] - edges[0])


def band_overlap_pct(low, high):
    """Least overlap of adjacent bands, as a share of their step, in percent.

    low[b] and high[b] are the frequencies of band b at the two ends of the
    control window. Bands are taken in order of frequency whatever their
    codes; a gap gives a negative overlap.
    """
    low = np.asarray(low, dtype=float)
    high = np.asarray(high, dtype=float)
    if low.shape != high.shape or low.size < 2:
        raise MeasureError("need the two ends of at least two bands")
    if not (np.all(np.isfinite(low)) and np.all(np.isfinite(high))):
        raise MeasureError("band frequencies that are not numbers")
    if np.any(high <= low):
        raise MeasureError("a band whose high end is not above its low end")
    order = np.argsort(low + high)
    low, high = low[order], high[order]
    step = 0.5 * ((low[1:] - low[:-1]) + (high[1:] - high[:-1]))
    if np.any(step <= 0):
        raise MeasureError("two bands with the same frequency")
    overlap = high[:-1] - low[1:]
    return float(np.min(100.0 * overlap / step))


def count_edges(time, value, level, start, stop):
    """Rising crossings of level in [start, stop)"""
    if not stop > start:
        raise MeasureError("the window must end after it starts")
    time = np.asarray(time, dtype=float)
    if time.size < 2 or time[0] > start or time[-1] < stop:
        raise MeasureError(f"the waveform does not cover {start:g} to {stop:g} s")
    edges = crossings(time, value, level, rising=True)
    return int(np.count_nonzero((edges >= start) & (edges < stop)))


def count_edges_between(time, value, level, first, last, period):
    """Rising crossings of level over [first, last) shifted half a period from the first edge after first.

    A divided clock has one edge a period at any phase against the window, so
    its window is moved to lie midway between its edges, where a few ps of
    jitter cannot move an edge across a boundary.
    """
    if not period > 0:
        raise MeasureError("the period must be positive")
    if not last > first:
        raise MeasureError("the window must end after it starts")
    time = np.asarray(time, dtype=float)
    edges = crossings(time, value, level, rising=True)
    after = edges[edges >= first]
    if after.size == 0:
        raise MeasureError(f"no rising edge after {first:g} s")
    shift = np.mod(after[0] - first, period) - period / 2
    return count_edges(time, value, level, first + shift, last + shift)


def edge_delays(reference_edges, output_edges, ratio):
    """Time from each reference edge to its output edge, stepping ratio output edges a cycle.

    The first reference edge takes the first output edge at or after it; each
    later one takes the output edge ratio edges after the previous one's, so a
    loop locked to another ratio drifts by an output period every cycle.
    """
    reference_edges = np.asarray(reference_edges, dtype=float)
    output_edges = np.asarray(output_edges, dtype=float)
    if reference_edges.size < 2:
        raise MeasureError("need at least two reference edges")
    if ratio < 1 or int(ratio) != ratio:
        raise MeasureError("the ratio must be a positive whole number")
    first = int(np.searchsorted(output_edges, reference_edges[0]))
    index = first + int(ratio) * np.arange(reference_edges.size)
    if index[-1] >= output_edges.size:
        raise MeasureError("the output stops before the last reference edge's output edge")
    return output_edges[index] - reference_edges


def spread(values, last):
    """Peak-to-peak spread of the last entries"""
    values = np.asarray(values, dtype=float)
    if values.size < last or last < 2:
        raise MeasureError(f"need {last} values, have {values.size}")
    tail = values[-last:]
    return float(np.max(tail) - np.min(tail))


def correction_sign(control_change, gain_sign, reference_early=True):
    """+1 when the pump's charge moves the output edge toward the reference edge.

    A reference edge that comes early finds the output late, so the output
    must speed up: the control voltage must move in the direction of the
    oscillator's gain.
    """
    if control_change == 0 or not np.isfinite(control_change):
        raise MeasureError("the control voltage did not move")
    if gain_sign not in (-1, 1):
        raise MeasureError("the gain sign must be +1 or -1")
    wanted = gain_sign if reference_early else -gain_sign
    return 1 if np.sign(control_change) == wanted else -1


def mean_power(time, voltage, current, start, stop):
    """Mean of voltage times current over [start, stop], trapezoidal"""
    time = np.asarray(time, dtype=float)
    if not stop > start or time[0] > start or time[-1] < stop:
        raise MeasureError(f"the waveform does not cover {start:g} to {stop:g} s")
    power = np.asarray(voltage, dtype=float) * np.asarray(current, dtype=float)
    inside = (time >= start) & (time <= stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, power)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)) / (stop - start))
