"""Sub-sampling loop in the phase domain"""
from dataclasses import dataclass

import numpy as np

F_REF = 200e6
F_OUT = 6.4e9
RATIO = 32


@dataclass
class Loop:
    """Loop factors in SI units.

    kpd is the held differential per second that the reference edge leads
    the tank's stable crossing (V/s), kvco the tank's gain (Hz/V), delay the
    time from the sampling edge to the middle of the pump pulse.
    """
    kpd: float
    gm: float
    pulse_width: float
    t_ref: float
    kvco: float
    r: float
    c1: float
    c2: float
    delay: float
    ratio: int = RATIO

    def __post_init__(self):
        for name in ("kpd", "gm", "pulse_width", "t_ref", "kvco", "r", "c1", "c2"):
            value = getattr(self, name)
            if not (np.isfinite(value) and value > 0):
                raise ValueError(f"{name} must be a positive number, not {value!r}")
        if not (np.isfinite(self.delay) and self.delay >= 0):
            raise ValueError(f"delay must be zero or more, not {self.delay!r}")
        if self.ratio < 1 or int(self.ratio) != self.ratio:
            raise ValueError("the ratio must be a positive whole number")

    @property
    def f_out(self):
        return self.ratio / self.t_ref

    @property
    def kpd_rad(self):
        """Held differential per radian of output phase"""
        return self.kpd / (2 * np.pi * self.f_out)

    @property
    def kcp(self):
        """Pump transconductance averaged over the reference period"""
        return self.gm * self.pulse_width / self.t_ref

    @property
    def zero(self):
        return self.r * self.c1

    @property
    def pole(self):
        return self.r * self.c1 * self.c2 / (self.c1 + self.c2)


def _s(f):
    return 2j * np.pi * np.asarray(f, dtype=float)


def impedance(loop, f):
    """Filter impedance seen by the pump, Z = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2 / (C1 + C2)))"""
    s = _s(f)
    return (1 + s * loop.zero) / (s * (loop.c1 + loop.c2) * (1 + s * loop.pole))


def oscillator(loop, f):
    """Output phase per volt of control, 2 pi Kvco / s"""
    return 2 * np.pi * loop.kvco / _s(f)


def open_loop(loop, f):
    """T(s) = Kpd Kcp Z(s) 2 pi Kvco / s exp(-s delay), complex"""
    s = _s(f)
    return loop.kpd_rad * loop.kcp * impedance(loop, f) * oscillator(loop, f) * np.exp(-s * loop.delay)


def closed_loop(loop, f):
    """T / (1 + T), output phase over ratio times reference phase, complex"""
    gain = open_loop(loop, f)
    return gain / (1 + gain)


def noise_transfer(loop, f):
    """Magnitude (not squared) of each source's transfer to output phase in rad.

    'reference' is per rad of reference phase, 'detector' per volt of held
    differential, 'pump' per ampere of pump current averaged over the
    reference period, 'filter' per volt in series with R, 'vco' per rad of
    free-running oscillator phase.
    """
    gain = open_loop(loop, f)
    error = 1 / (1 + gain)
    forward = oscillator(loop, f) * error
    s = _s(f)
    divider = loop.c1 / (loop.c1 + loop.c2) / (1 + s * loop.pole)
    return {
        "reference": np.abs(loop.ratio * gain * error),
        "detector": np.abs(gain * error / loop.kpd_rad),
        "pump": np.abs(impedance(loop, f) * forward),
        "filter": np.abs(divider * forward),
        "vco": np.abs(error),
    }


def phase_deg(loop, f):
    """Phase of T in degrees, unwrapped from the two integrators' -180"""
    omega = 2 * np.pi * np.asarray(f, dtype=float)
    radians = -np.pi + np.arctan(omega * loop.zero) - np.arctan(omega * loop.pole) - omega * loop.delay
    return np.degrees(radians)


def _bisect(function, low, high, count=200):
    """Root of function between low and high on a log scale; the signs must differ"""
    f_low = function(low)
    if np.sign(f_low) == np.sign(function(high)):
        raise ValueError(f"no crossing between {low:g} and {high:g} Hz")
    for _ in range(count):
        middle = np.sqrt(low * high)
        if np.sign(function(middle)) == np.sign(f_low):
            low = middle
        else:
            high = middle
        if high / low - 1 < 1e-12:
            break
    return np.sqrt(low * high)


def margin(loop):
    """(phase margin in degrees, unity-gain frequency in Hz)"""
    grid = np.logspace(0, 11, 1101)
    level = np.log(np.abs(open_loop(loop, grid)))
    below = np.nonzero(level < 0)[0]
    if below.size == 0 or below[0] == 0 or np.any(level[below[0]:] >= 0):
        raise ValueError("the open loop does not cross unity gain once between 1 Hz and 100 GHz")
    index = below[0]
    unity = _bisect(lambda f: np.log(np.abs(open_loop(loop, f))), grid[index - 1], grid[index])
    return float(180.0 + phase_deg(loop, unity)), float(unity)


def bandwidth(loop):
    """Highest frequency at which the closed loop falls through -3 dB, in Hz"""
    grid = np.logspace(0, 11, 1101)
    level = np.abs(closed_loop(loop, grid)) ** 2 - 0.5
    if level[0] <= 0 or level[-1] >= 0:
        raise ValueError("the closed loop does not fall through -3 dB between 1 Hz and 100 GHz")
    index = np.nonzero(level >= 0)[0][-1]
    return float(_bisect(lambda f: np.abs(closed_loop(loop, f)) ** 2 - 0.5, grid[index], grid[index + 1]))


def _expm(matrix):
    """Matrix exponential by scaling and squaring of a Taylor series"""
    norm = np.max(np.sum(np.abs(matrix), axis=1))
    squarings = max(0, int(np.ceil(np.log2(norm))) + 1) if norm > 0 else 0
    scaled = matrix / 2.0 ** squarings
    result = np.eye(len(matrix))
    term = np.eye(len(matrix))
    for order in range(1, 24):
        term = term @ scaled / order
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


def _interval(system, current, duration):
    """Exact state map over duration with a constant pump current: x -> Phi x + gamma"""
    size = system.shape[0]
    augmented = np.zeros((size + 1, size + 1))
    augmented[:size, :size] = system
    augmented[1, size] = current
    exponential = _expm(augmented * duration)
    return exponential[:size, :size], exponential[:size, size]


def step(loop, times, step_s):
    """Change of the reference-to-output delay after the reference advances by step_s.

    The loop is taken in sampled-data form, because the detector acts once a
    reference cycle and the transistor run records one delay a cycle. Time 0
    is the first reference edge after the step, where the change is step_s;
    each time reads the value at the reference edge at or before it. The
    pump delivers gm times the held differential for pulse_width, centred
    delay after the edge, into C2, which shares it with C1 through R, and the
    output edges move by -Kvco / f_out per volt and second.
    """
    times = np.asarray(times, dtype=float)
    if np.any(times < 0) or not np.all(np.isfinite(times)):
        raise ValueError("times must be zero or later")
    start = loop.delay - loop.pulse_width / 2
    end = start + loop.pulse_width
    if start < 0 or end > loop.t_ref:
        raise ValueError("the pump pulse must lie inside one reference period")

    # states: C1 voltage, C2 (control) voltage, output edge shift in seconds
    system = np.array([
        [-1 / (loop.r * loop.c1), 1 / (loop.r * loop.c1), 0.0],
        [1 / (loop.r * loop.c2), -1 / (loop.r * loop.c2), 0.0],
        [0.0, -loop.kvco / loop.f_out, 0.0],
    ])
    before, _ = _interval(system, 0.0, start)
    pulse, unit = _interval(system, 1.0 / loop.c2, loop.pulse_width)
    after, _ = _interval(system, 0.0, loop.t_ref - end)

    # one reference cycle: x -> cycle x + response * held current
    cycle = after @ pulse @ before
    response = after @ unit

    cycles = int(np.floor(np.max(times, initial=0.0) / loop.t_ref + 1e-9)) + 1
    state = np.zeros(3)
    delays = np.empty(cycles)
    for index in range(cycles):
        delays[index] = state[2] + step_s
        current = loop.gm * loop.kpd * delays[index]
        state = cycle @ state + response * current
    edges = np.floor(times / loop.t_ref + 1e-9).astype(int)
    return delays[edges]


# tuning table of the fit
def tuning(parameters, band, vctrl):
    """Frequency and slope (Hz, Hz/V) of a band at vctrl, linear between the table's voltages.

    The segments are chosen as the real-number model chooses them: a voltage
    on a table point takes the segment below it, and voltages beyond the
    table extend its end segments.
    """
    voltages = np.asarray(parameters["vco_v"], dtype=float)
    frequencies = np.asarray(parameters[f"vco_f_{band}"], dtype=float)
    if voltages.size != frequencies.size or voltages.size < 2:
        raise ValueError(f"band {band}: the table needs two or more voltages with one frequency each")
    if np.any(np.diff(voltages) <= 0):
        raise ValueError("the table's voltages must rise")
    index = 0
    while index < voltages.size - 2 and vctrl > voltages[index + 1]:
        index += 1
    slope = (frequencies[index + 1] - frequencies[index]) / (voltages[index + 1] - voltages[index])
    return float(frequencies[index] + slope * (vctrl - voltages[index])), float(slope)


def crossing(parameters, band, target=F_OUT):
    """Control voltage at which band reaches target inside the window, or None"""
    low, high = parameters["window_low"], parameters["window_high"]
    f_low = tuning(parameters, band, low)[0] - target
    f_high = tuning(parameters, band, high)[0] - target
    if f_low == 0:
        return float(low)
    if np.sign(f_low) == np.sign(f_high):
        return None
    for _ in range(60):
        middle = 0.5 * (low + high)
        value = tuning(parameters, band, middle)[0] - target
        if np.sign(value) == np.sign(f_low):
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def lock_points(parameters):
    """(band, vctrl) of every band in the table that reaches 6.4 GHz inside the window, lowest vctrl first"""
    points = []
    for band in range(16):
        if f"vco_f_{band}" not in parameters:
            continue
        vctrl = crossing(parameters, band)
        if vctrl is not None:
            points.append((band, vctrl))
    if not points:
        raise ValueError("no band reaches 6.4 GHz inside the control window")
    return sorted(points, key=lambda point: point[1])


def lock_range_ends(parameters):
    """Lowest and highest vctrl at which the search can leave the loop.

    The search ends on a band whose 6.4 GHz crossing lies inside the window
    (0.3 V to vdd - 0.3 V). Where neighbouring bands both cross inside it,
    the comparator's trial and the neighbour check can settle on either, so
    every band's crossing counts, and the ends are the lowest and highest of
    them.
    """
    points = lock_points(parameters)
    return points[0][1], points[-1][1]


def from_parameters(parameters, vctrl, band=None):
    """Loop at vctrl, Kvco from the lock band's local slope there.

    Without a band, the lock band is the one whose 6.4 GHz crossing lies
    nearest vctrl. The delay runs from the sampling edge to the middle of the
    pump pulse.
    """
    if band is None:
        band = min(lock_points(parameters), key=lambda point: abs(point[1] - vctrl))[0]
    _, slope = tuning(parameters, band, vctrl)
    return Loop(kpd=parameters["kpd_v_per_s"], gm=parameters["pump_gm"],
                pulse_width=parameters["pulse_width_s"], t_ref=1 / F_REF, kvco=slope,
                r=parameters["filter_r"], c1=parameters["filter_c1"], c2=parameters["filter_c2"],
                delay=parameters["pulse_delay_s"] + parameters["pulse_width_s"] / 2)
