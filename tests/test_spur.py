import os
import sys

import numpy as np
import pytest
from scipy.special import jv

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "sim"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402
import spur  # noqa: E402

F_OUT = 6.4e9
F_REF = 200e6
RATIO = 32
CYCLES = 8


def edge_train(terms=(), frequency=F_OUT, cycles=CYCLES, start=0.3e-9):
    """Zero crossings of cos(2 pi f t + sum of b sin(2 pi h f_ref t + p)), both edges, from start.

    terms holds (b, h, p): peak phase in rad, harmonic of the reference and its phase.
    """
    def modulation(time):
        return sum(peak * np.sin(2 * np.pi * harmonic * F_REF * time + phase) for peak, harmonic, phase in terms)

    first = np.ceil(2 * frequency * start - 0.5)
    index = first + np.arange(2 * RATIO * cycles)
    target = (index + 0.5) * np.pi
    times = target / (2 * np.pi * frequency)
    for _ in range(60):
        times = (target - modulation(times)) / (2 * np.pi * frequency)
    return times


def dense_sidebands(terms):
    """Sidebands of the same modulation from a dense sampling of one reference period"""
    time = np.arange(4096) / (4096 * F_REF)
    phase = sum(peak * np.sin(2 * np.pi * harmonic * F_REF * time + offset) for peak, harmonic, offset in terms)
    spectrum = np.abs(np.fft.fft(np.exp(1j * phase))) / time.size
    return 20 * np.log10(spectrum[1] / spectrum[0]), 20 * np.log10(spectrum[-1] / spectrum[0])


# the fold and its sidebands
def test_clean_edge_train_has_no_spur():
    print("clean edge train")
    worst, _, _ = measure.reference_spur(edge_train(), RATIO, CYCLES)
    assert worst < -100


@pytest.mark.parametrize("peak", [0.004, 0.02, 0.08])
def test_sinusoidal_modulation_reads_its_bessel_sideband(peak):
    expected = 20 * np.log10(jv(1, peak) / jv(0, peak))
    worst, upper, lower = measure.reference_spur(edge_train([(peak, 1, 0.7)]), RATIO, CYCLES)
    print(f"peak {peak} rad: {worst:.2f} dBc against {expected:.2f}")
    assert worst == pytest.approx(expected, abs=0.5)
    assert upper == pytest.approx(lower, abs=0.01)


def test_sideband_grows_by_6_db_with_twice_the_modulation():
    single, _, _ = measure.reference_spur(edge_train([(0.01, 1, 0.0)]), RATIO, CYCLES)
    double, _, _ = measure.reference_spur(edge_train([(0.02, 1, 0.0)]), RATIO, CYCLES)
    assert double - single == pytest.approx(6.02, abs=0.1)


@pytest.mark.parametrize("error", [1e6, -1e6, 0.1e6])
def test_frequency_error_does_not_move_the_spur(error):
    terms = [(0.02, 1, 1.1)]
    locked, _, _ = measure.reference_spur(edge_train(terms), RATIO, CYCLES)
    off, _, _ = measure.reference_spur(edge_train(terms, frequency=F_OUT + error), RATIO, CYCLES)
    print(f"{error / 1e6:+.1f} MHz: {off:.3f} dBc against {locked:.3f}")
    assert off == pytest.approx(locked, abs=0.05)


def test_frequency_error_alone_reads_no_spur():
    worst, _, _ = measure.reference_spur(edge_train(frequency=F_OUT + 1e6), RATIO, CYCLES)
    assert worst < -80


def test_harmonic_modulation_is_not_read_as_the_fundamental():
    worst, _, _ = measure.reference_spur(edge_train([(0.05, 2, 0.3)]), RATIO, CYCLES)
    assert worst < -100
    # beside a fundamental, the second harmonic leaves the first sideband near its own value
    alone, _, _ = measure.reference_spur(edge_train([(0.01, 1, 0.0)]), RATIO, CYCLES)
    with_harmonic, _, _ = measure.reference_spur(edge_train([(0.01, 1, 0.0), (0.003, 2, 0.0)]), RATIO, CYCLES)
    assert with_harmonic == pytest.approx(alone, abs=0.1)


@pytest.mark.parametrize("sign", [1, -1])
def test_larger_of_unequal_sidebands_is_taken_on_either_side(sign):
    # a second harmonic in sine phase with the fundamental tilts the sidebands
    terms = [(0.05, 1, 0.0), (sign * 0.4, 2, 0.0)]
    expected_upper, expected_lower = dense_sidebands(terms)
    worst, upper, lower = measure.reference_spur(edge_train(terms), RATIO, CYCLES)
    print(f"sign {sign}: upper {upper:.2f} lower {lower:.2f} against {expected_upper:.2f} {expected_lower:.2f}")
    assert abs(expected_upper - expected_lower) > 3
    assert upper == pytest.approx(expected_upper, abs=0.2)
    assert lower == pytest.approx(expected_lower, abs=0.2)
    assert worst == pytest.approx(max(expected_upper, expected_lower), abs=0.2)
    assert (upper > lower) == (sign < 0)


def test_sideband_does_not_depend_on_where_the_window_starts():
    terms = [(0.02, 1, 0.0)]
    first, _, _ = measure.reference_spur(edge_train(terms, start=0.3e-9), RATIO, CYCLES)
    later, _, _ = measure.reference_spur(edge_train(terms, start=1.7e-9), RATIO, CYCLES)
    assert later == pytest.approx(first, abs=0.05)


def test_too_few_edges_fail():
    times = edge_train([(0.02, 1, 0.0)])
    with pytest.raises(measure.MeasureError):
        measure.reference_spur(times[:-1], RATIO, CYCLES)
    with pytest.raises(measure.MeasureError):
        measure.reference_spur(times[:2 * RATIO], RATIO, 1)


def test_a_missing_edge_fails_even_when_the_count_is_made_up():
    times = edge_train([(0.02, 1, 0.0)], cycles=CYCLES + 1)
    gapped = np.delete(times, 100)[:2 * RATIO * CYCLES]
    with pytest.raises(measure.MeasureError):
        measure.reference_spur(gapped, RATIO, CYCLES)


def test_garbled_edges_fail():
    times = edge_train([(0.02, 1, 0.0)])
    for bad in (np.where(np.arange(times.size) == 7, np.nan, times), times[::-1], np.zeros_like(times)):
        with pytest.raises(measure.MeasureError):
            measure.reference_spur(bad, RATIO, CYCLES)
    with pytest.raises(measure.MeasureError):
        measure.sidebands([0.0, np.nan, 0.0, 0.0])


# held spread
def test_held_spread_of_known_steps():
    time = np.linspace(0, 10e-9, 1001)
    held = np.where(time < 4.5e-9, 0.010, -0.004) + np.where(time > 8e-9, 0.020, 0.0)
    edges = np.array([1e-9, 3e-9, 5e-9, 7e-9])
    assert measure.held_spread(time, held, edges, 1e-9) == pytest.approx(0.014)
    assert measure.held_spread(time, held, edges[::-1], 1e-9) == pytest.approx(0.014)
    assert measure.held_spread(time, held, np.append(edges, 8.5e-9), 1e-9) == pytest.approx(0.020)


def test_held_spread_needs_reads_inside_the_waveform():
    time = np.linspace(0, 10e-9, 101)
    held = np.zeros_like(time)
    with pytest.raises(measure.MeasureError):
        measure.held_spread(time, held, np.array([1e-9, 9.5e-9]), 1e-9)
    with pytest.raises(measure.MeasureError):
        measure.held_spread(time, held, np.array([1e-9]), 1e-9)
    with pytest.raises(measure.MeasureError):
        measure.held_spread(time, held[:-1], np.array([1e-9, 2e-9]), 1e-9)


# relaxation of a settling node
def test_relaxation_finds_a_known_exponential_under_ripple():
    time = np.linspace(1.5e-9, 10e-9, 60)
    value = 0.690 - 0.013 * np.exp(-time / 25e-9) + 0.0004 * np.sin(2 * np.pi * time / 5e-9)
    final, amplitude, tau = measure.relaxation(time, value, final=0.690)
    print(f"amplitude {amplitude * 1e3:.2f} mV, tau {tau * 1e9:.1f} ns")
    assert final == 0.690
    assert amplitude == pytest.approx(-0.013, rel=0.1)
    final, amplitude, tau = measure.relaxation(time, 0.690 + 0.020 * np.exp(-time / 25e-9))
    assert final == pytest.approx(0.690, abs=1e-4)
    assert amplitude == pytest.approx(0.020, rel=0.01)
    assert tau == pytest.approx(25e-9, rel=0.05)


def test_relaxation_refuses_short_or_garbled_input():
    with pytest.raises(measure.MeasureError):
        measure.relaxation(np.arange(3.0), np.zeros(3))
    with pytest.raises(measure.MeasureError):
        measure.relaxation(np.arange(6.0), np.array([0, 1, np.nan, 0, 0, 0]))


def test_cycle_means_remove_the_ripple_of_whole_cycles():
    time = np.linspace(0, 10e-9, 20001)
    value = 1.0 + 0.4 * np.sin(2 * np.pi * 6.4e9 * time)
    edges = np.arange(1, 60) / 6.4e9
    middles, means = measure.cycle_means(time, value, edges)
    assert np.allclose(means, 1.0, atol=1e-4)
    assert middles[0] == pytest.approx(1.5 / 6.4e9)
    with pytest.raises(measure.MeasureError):
        measure.cycle_means(time, value, edges[::-1])
    with pytest.raises(measure.MeasureError):
        measure.cycle_means(time, value, np.array([1e-9, 11e-9]))


# the deck's check against the bench's read
CHECK_LOG = "fit_held = -9.2e-03\nspur_fit_error = {error}\nspur_fit_held = {held}\nspur_closing = 0\n"


def test_deck_check_reads_its_printed_values():
    assert spur.deck_check(CHECK_LOG.format(error="102404", held="-0.0092034"), "spur4") == pytest.approx(
        (102404.0, -0.0092034))


@pytest.mark.parametrize("log", [CHECK_LOG.format(error="nan", held="-0.009"),
                                 CHECK_LOG.format(error="1.0e5x", held="-0.009"),
                                 "spur_fit_held = -0.009\nspur_closing = 0\n",
                                 CHECK_LOG.format(error="1e5", held="1e-3") + "spur_fit_held = 2e-3\n"])
def test_missing_twice_printed_or_garbled_check_fails(log):
    with pytest.raises(measure.MeasureError):
        spur.deck_check(log, "spur4")


def test_decision_at_the_tolerance_edge_is_the_decks():
    # the case seen: the deck read 102.4 kHz, the bench 94.1 kHz
    assert spur.check_within((102.4e3, -9.2e-3), (94.1e3, -9.2e-3), "spur4") is False
    assert spur.check_within((94.1e3, -9.2e-3), (102.4e3, -9.2e-3), "spur4") is True


def test_held_outside_its_tolerance_is_not_within():
    assert spur.check_within((10e3, -12e-3), (10e3, -12e-3), "spur4") is False
    assert spur.check_within((10e3, 9e-3), (10e3, 9e-3), "spur4") is True


@pytest.mark.parametrize("checked, read", [((50e3, 0.0), (80e3, 0.0)), ((80e3, 0.0), (50e3, 0.0)),
                                           ((50e3, 2e-3), (50e3, 0.5e-3)), ((50e3, 0.5e-3), (50e3, 2e-3)),
                                           ((50e3, 0.0), (-50e3, 0.0))])
def test_a_read_that_disagrees_with_the_check_fails_in_either_order(checked, read):
    with pytest.raises(measure.MeasureError):
        spur.check_within(checked, read, "spur4")


# the fit's level step
class _Run:
    def __init__(self, band, level, frequency):
        self.band, self.level, self.frequency = band, level, frequency


def _history(*runs):
    return [(_Run(band, level, 0.0), _Run(band, level, frequency)) for band, level, frequency in runs]


TUNING_GAIN = 281.5e6


@pytest.mark.parametrize("first, second", [((0.86666, 6.390577e9), (0.90014, 6.395199e9)),
                                           ((0.90014, 6.395199e9), (0.86666, 6.390577e9))])
def test_fit_gain_is_the_secant_of_two_runs_in_either_order(first, second):
    history = _history((8, 0.62264, 6.301641e9), (7,) + first, (7,) + second)
    assert spur.fit_gain(history, 7, TUNING_GAIN) == pytest.approx(4.622e6 / 0.03348, rel=1e-3)


def test_fit_gain_leaves_out_the_first_run():
    # the case seen at fast: the first run and the second gave 86.6 MHz/V
    history = _history((7, 0.69642, 6.414360e9), (7, 0.64050, 6.409516e9))
    assert spur.fit_gain(history, 7, 256.8e6) == 256.8e6
    history = _history((8, 0.5, 6.3e9), (7, 0.69642, 6.414360e9), (7, 0.64050, 6.409516e9))
    assert spur.fit_gain(history, 7, 256.8e6) == pytest.approx(4.844e6 / 0.05592, rel=1e-3)


def test_fit_gain_takes_the_latest_usable_pair():
    history = _history((8, 0.5, 6.3e9), (7, 0.80, 6.380e9), (7, 0.85, 6.390e9), (7, 0.90, 6.398e9),
                       (7, 0.901, 6.3981e9))
    # the last pair is 0.1 MHz apart, under the read's limit; the pair before it reads 160 MHz/V
    assert spur.fit_gain(history, 7, TUNING_GAIN) == pytest.approx(160e6)


@pytest.mark.parametrize("runs", [[(7, 0.90, 6.3990e9), (7, 0.905, 6.3995e9)],
                                  [(8, 0.60, 6.390e9), (8, 0.65, 6.398e9)],
                                  [(7, 0.60, 6.390e9), (7, 0.65, 6.380e9)],
                                  [(7, 0.60, 6.390e9), (7, 0.61, 6.400e9)],
                                  [(7, 0.60, 6.390e9)]])
def test_fit_gain_falls_back_to_the_tuning_gain(runs):
    # under 1 MHz apart, another band, a falling secant, one 3.6 times the tuning gain, a single run
    assert spur.fit_gain(_history((9, 0.5, 6.3e9), *runs), 7, TUNING_GAIN) == TUNING_GAIN


def test_fit_steps_on_a_plant_at_0p6_of_the_tuning_gain_reach_the_tolerance_in_three_runs():
    plant = 0.6 * TUNING_GAIN
    lock = 0.9289

    def frequency(level):
        return spur.F_OUT + plant * (level - lock)

    history, level = _history((8, 0.62264, 6.301641e9)), 0.8667
    for run in range(3):
        history.append((_Run(7, level, 0.0), _Run(7, level, frequency(level))))
        level += (spur.F_OUT - frequency(level)) / spur.fit_gain(history, 7, TUNING_GAIN)
    assert abs(frequency(level) - spur.F_OUT) < spur.FIT_TOLERANCE
    # at the tuning's gain alone, the same three steps leave 0.4 cubed, 6 %, of the first 10.5 MHz
    level = 0.8667
    for run in range(3):
        level += (spur.F_OUT - frequency(level)) / TUNING_GAIN
    assert abs(frequency(level) - spur.F_OUT) > 6 * spur.FIT_TOLERANCE
