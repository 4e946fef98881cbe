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


def folded_phase(times, ratio, cycles, edges=2):
    """Phase of an edge train over one reference cycle, in radians of the carrier, less a straight line.

    times holds edges crossings an output cycle (rising and falling in turn
    for 2) over ratio output cycles a reference cycle, for cycles whole
    reference cycles. The line and the phase at each place in the reference
    cycle are fitted together, because a line fitted first takes part of a
    reference-rate term over a window of a few cycles.
    """
    times = np.asarray(times, dtype=float)
    places = int(ratio) * int(edges)
    if ratio < 1 or edges < 1 or int(ratio) != ratio or int(edges) != edges:
        raise MeasureError("the ratio and edges a cycle must be positive whole numbers")
    if cycles < 2 or int(cycles) != cycles:
        raise MeasureError("the fold needs two whole reference cycles or more")
    if times.ndim != 1 or times.size != places * int(cycles):
        raise MeasureError(f"expected {places * int(cycles)} edges over {cycles} reference cycles, "
                           f"found {times.size}")
    if not np.all(np.isfinite(times)):
        raise MeasureError("edge times that are not numbers")
    spacing = np.diff(times)
    typical = np.median(spacing)
    if not typical > 0 or np.any(spacing < 0.5 * typical) or np.any(spacing > 1.5 * typical):
        raise MeasureError("edge spacing strays more than half an edge from its median")

    # fit the line and the fold together
    index = np.arange(times.size)
    place = index % places
    design = np.zeros((times.size, places + 1))
    design[index, place] = 1.0
    design[:, places] = index
    solution, _, rank, _ = np.linalg.lstsq(design, times - times[0], rcond=None)
    if rank != places + 1:
        raise MeasureError("the edge train does not fix a line and a fold")
    offsets, step = solution[:places], solution[places]

    # each kind of edge keeps its own mean delay
    for kind in range(int(edges)):
        offsets[kind::int(edges)] -= np.mean(offsets[kind::int(edges)])
    return -2.0 * np.pi / edges * offsets / step


def sidebands(phase):
    """Upper and lower first sidebands, in dBc, of a carrier phase-modulated by one period of phase"""
    phase = np.asarray(phase, dtype=float)
    if phase.ndim != 1 or phase.size < 4 or not np.all(np.isfinite(phase)):
        raise MeasureError("the phase needs four or more finite points a period")
    spectrum = np.abs(np.fft.fft(np.exp(1j * phase))) / phase.size
    if not spectrum[0] > 0:
        raise MeasureError("the carrier vanishes under this modulation")
    floor = np.finfo(float).tiny
    upper = 20 * np.log10(max(spectrum[1], floor) / spectrum[0])
    lower = 20 * np.log10(max(spectrum[-1], floor) / spectrum[0])
    return float(upper), float(lower)


def reference_spur(times, ratio, cycles, edges=2):
    """The larger first reference sideband in dBc, from an edge train (see folded_phase), and both sidebands"""
    upper, lower = sidebands(folded_phase(times, ratio, cycles, edges))
    return max(upper, lower), upper, lower


def held_spread(time, held, edges, delay):
    """Peak-to-peak of held, read delay after each edge"""
    time = np.asarray(time, dtype=float)
    held = np.asarray(held, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if time.shape != held.shape or time.size < 2:
        raise MeasureError("time and held must be equal vectors of two points or more")
    if edges.size < 2:
        raise MeasureError("the spread needs two edges or more")
    reads = edges + delay
    if not np.all(np.isfinite(reads)) or reads.min() < time[0] or reads.max() > time[-1]:
        raise MeasureError("a read of the held value lies outside the waveform")
    values = np.interp(reads, time, held)
    if not np.all(np.isfinite(values)):
        raise MeasureError("held values that are not numbers")
    return float(np.ptp(values))


def cycle_means(time, value, edges):
    """Mean of value over each interval between consecutive edges, trapezoidal, and the intervals' midpoints"""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal vectors of two points or more")
    if edges.size < 2 or np.any(np.diff(edges) <= 0) or edges[0] < time[0] or edges[-1] > time[-1]:
        raise MeasureError("the edges must rise and lie inside the waveform")
    means = []
    for start, stop in zip(edges[:-1], edges[1:]):
        inside = (time > start) & (time < stop)
        grid = np.concatenate(([start], time[inside], [stop]))
        values = np.interp(grid, time, value)
        means.append(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)) / (stop - start))
    return 0.5 * (edges[1:] + edges[:-1]), np.array(means)


def relaxation(time, value, final=None, shortest=3e-9, longest=300e-9):
    """Final value, amplitude at time zero and time constant of value = final + amplitude exp(-time / tau).

    The time constant is searched on a log grid between shortest and longest,
    and the amplitude, with the final value where it is not given, fitted by
    least squares at each.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 4:
        raise MeasureError("the relaxation needs four points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("relaxation points that are not numbers")
    if final is not None and not np.isfinite(final):
        raise MeasureError("a final value that is not a number")
    best = None
    for tau in np.geomspace(shortest, longest, 300):
        decay = np.exp(-time / tau)
        if final is None:
            design = np.column_stack((np.ones_like(time), decay))
            solution = np.linalg.lstsq(design, value, rcond=None)[0]
            fitted, level, amplitude = design @ solution, float(solution[0]), float(solution[1])
        else:
            amplitude = float(np.dot(decay, value - final) / np.dot(decay, decay))
            level, fitted = float(final), final + amplitude * decay
        residual = float(np.sum((fitted - value) ** 2))
        if best is None or residual < best[0]:
            best = (residual, level, amplitude, float(tau))
    return best[1], best[2], best[3]
