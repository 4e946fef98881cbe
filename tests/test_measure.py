import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "sim"))
import measure  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def sine(frequency, amplitude=0.4, phase=0.0, points_per_cycle=50, cycles=40, offset=0.0):
    time = np.arange(int(points_per_cycle * cycles) + 1) / (frequency * points_per_cycle)
    return time, offset + amplitude * np.sin(2 * np.pi * frequency * time + phase)


# crossings and frequency
def test_crossings_of_a_sine_land_on_the_zero_phase():
    time, value = sine(6.4e9, phase=0.3)
    edges = measure.crossings(time, value, 0.0, rising=True)
    expected = (np.arange(1, 40) - 0.3 / (2 * np.pi)) / 6.4e9
    assert np.allclose(edges[:len(expected)], expected, atol=0.2e-12)


def test_falling_crossings_are_half_a_period_from_rising():
    time, value = sine(6.4e9)
    rising = measure.crossings(time, value, 0.0, rising=True)
    falling = measure.crossings(time, value, 0.0, rising=False)
    assert falling[0] == pytest.approx(0.5 / 6.4e9, abs=0.2e-12)
    assert rising[0] == pytest.approx(1.0 / 6.4e9, abs=0.2e-12)


def test_frequency_of_a_known_sine():
    time, value = sine(6.4e9, offset=0.65)
    assert measure.frequency(time, value, 0.65) == pytest.approx(6.4e9, rel=1e-4)
    time, value = sine(3.2e9, offset=0.65)
    assert measure.frequency(time, value, 0.65) == pytest.approx(3.2e9, rel=1e-4)


def test_frequency_needs_enough_cycles():
    time, value = sine(6.4e9, cycles=4)
    with pytest.raises(measure.MeasureError):
        measure.frequency(time, value, 0.0)


def test_crossings_refuse_unequal_vectors():
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 1, 2], [0, 1], 0.5)


# band overlap
def test_overlap_of_evenly_spaced_bands():
    low = np.array([6.0, 6.1, 6.2, 6.3])
    high = low + 0.15
    assert measure.band_overlap_pct(low, high) == pytest.approx(50.0)


def test_overlap_takes_the_worst_pair_in_either_order():
    low = np.array([6.0, 6.1, 6.25, 6.3])
    high = np.array([6.15, 6.25, 6.4, 6.45])
    worst = measure.band_overlap_pct(low, high)
    assert worst == pytest.approx(0.0, abs=1e-9)
    assert measure.band_overlap_pct(low[::-1], high[::-1]) == pytest.approx(worst)


def test_a_gap_gives_a_negative_overlap():
    low = np.array([6.0, 6.2])
    high = np.array([6.1, 6.3])
    assert measure.band_overlap_pct(low, high) == pytest.approx(-50.0)


def test_overlap_refuses_swapped_ends_and_garbage():
    with pytest.raises(measure.MeasureError):
        measure.band_overlap_pct([6.1, 6.2], [6.0, 6.3])
    with pytest.raises(measure.MeasureError):
        measure.band_overlap_pct([6.0, float("nan")], [6.1, 6.3])
    with pytest.raises(measure.MeasureError):
        measure.band_overlap_pct([6.0], [6.1])


# edge counts
def test_count_edges_over_ten_reference_cycles():
    time, value = sine(6.4e9, points_per_cycle=50, cycles=400)
    start = 0.25 / 6.4e9
    assert measure.count_edges(time, value, 0.0, start, start + 50e-9) == 320
    time, value = sine(6.2e9, points_per_cycle=50, cycles=400)
    assert measure.count_edges(time, value, 0.0, start, start + 50e-9) == 310


def test_count_edges_refuses_a_short_waveform():
    time, value = sine(6.4e9, cycles=10)
    with pytest.raises(measure.MeasureError):
        measure.count_edges(time, value, 0.0, 0.0, 50e-9)


def square(frequency, edges_at, stop, points=20):
    """A 0/1 clock with rising edges at edges_at, high for a fifth of its period"""
    time = np.arange(0.0, stop, 1 / (frequency * points))
    value = np.zeros_like(time)
    for edge in edges_at:
        value[(time >= edge) & (time < edge + 0.2 / frequency)] = 1.0
    return time, value


def test_divider_count_on_an_edge_at_the_window_boundary():
    # fb edges 1 ps after each reference edge still count once a cycle
    reference = 5e-9 * np.arange(12) + 6e-9
    time, value = square(200e6, reference + 1e-12, 75e-9, points=1000)
    assert measure.count_edges_between(time, value, 0.5, reference[0], reference[10], 5e-9) == 10
    time, value = square(200e6, reference - 1e-12, 75e-9, points=1000)
    assert measure.count_edges_between(time, value, 0.5, reference[0], reference[10], 5e-9) == 10


def test_divider_count_sees_skipped_cycles_and_a_double_rate():
    reference = 5e-9 * np.arange(12) + 1e-9
    slow = 14.9e-9 + np.cumsum([0, 9.8, 9.9, 8.0, 7.5, 8.0, 7.5, 9.0]) * 1e-9
    time, value = square(100e6, slow, 70e-9, points=1000)
    assert measure.count_edges_between(time, value, 0.5, reference[0], reference[10], 5e-9) == 5
    reference = reference + 5e-9
    fast = 2.5e-9 * np.arange(30) + 1.3e-9
    time, value = square(400e6, fast, 75e-9, points=1000)
    assert measure.count_edges_between(time, value, 0.5, reference[0], reference[10], 5e-9) == 20


def test_divider_count_fails_without_edges_or_cover():
    time = np.linspace(0, 70e-9, 7001)
    with pytest.raises(measure.MeasureError):
        measure.count_edges_between(time, np.zeros_like(time), 0.5, 1e-9, 51e-9, 5e-9)
    time, value = square(200e6, 5e-9 * np.arange(12) + 1e-9, 52e-9, points=1000)
    with pytest.raises(measure.MeasureError):
        measure.count_edges_between(time, value, 0.5, 1e-9, 51e-9, 5e-9)
    with pytest.raises(measure.MeasureError):
        measure.count_edges_between(time, value, 0.5, 51e-9, 1e-9, 5e-9)


# spread against the reference
def test_locked_edges_have_no_spread():
    reference = np.arange(40) * 5e-9 + 1e-9
    output = np.arange(40 * 32 + 40) / 6.4e9 + 1.02e-9
    delays = measure.edge_delays(reference, output, 32)
    assert delays[0] == pytest.approx(20e-12, abs=1e-15)
    assert measure.spread(delays, 16) == pytest.approx(0.0, abs=1e-15)


def test_a_wrong_ratio_spreads_by_nanoseconds():
    reference = np.arange(40) * 5e-9 + 1e-9
    output = np.arange(40 * 33 + 40) * (5e-9 / 33) + 1.02e-9
    delays = measure.edge_delays(reference, output, 32)
    assert measure.spread(delays, 16) == pytest.approx(15 * 5e-9 / 33, rel=1e-6)


def test_spread_is_the_same_in_either_order():
    values = np.array([3.0, 1.0, 4.0, 1.5, 9.0, 2.6])
    assert measure.spread(values, 4) == pytest.approx(7.5)
    assert measure.spread(values[-4:][::-1], 4) == pytest.approx(7.5)
    assert measure.spread(values, 3) == pytest.approx(7.5)


def test_edge_delays_refuse_a_short_output():
    reference = np.arange(10) * 5e-9
    output = np.arange(100) / 6.4e9
    with pytest.raises(measure.MeasureError):
        measure.edge_delays(reference, output, 32)


# correction sign
def test_correction_sign_follows_gain_and_offset():
    assert measure.correction_sign(+2e-3, +1) == 1
    assert measure.correction_sign(-2e-3, +1) == -1
    assert measure.correction_sign(-2e-3, -1) == 1
    assert measure.correction_sign(+2e-3, +1, reference_early=False) == -1


def test_correction_sign_refuses_no_change():
    with pytest.raises(measure.MeasureError):
        measure.correction_sign(0.0, 1)
    with pytest.raises(measure.MeasureError):
        measure.correction_sign(1e-3, 0)


# supply power
def test_mean_power_of_a_known_current():
    time = np.linspace(0, 10e-9, 1001)
    current = 10e-3 + 2e-3 * np.sin(2 * np.pi * 1e9 * time)
    assert measure.mean_power(time, np.full_like(time, 1.2), current, 0, 10e-9) == pytest.approx(12e-3, rel=1e-3)
    half = measure.mean_power(time, np.full_like(time, 1.2), current, 0.0, 0.5e-9)
    assert half == pytest.approx(1.2 * (10e-3 + 2e-3 * 2 / np.pi), rel=1e-3)


def test_mean_power_refuses_a_window_outside_the_run():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(measure.MeasureError):
        measure.mean_power(time, time, time, 0, 20e-9)


# wrdata files
def test_read_wrdata_of_a_written_case():
    data = measure.read_wrdata(os.path.join(CASES, "wrdata_two_vectors.txt"), ["a", "b"])
    assert data["time"][-1] == pytest.approx(3e-12)
    assert data["b"][2] == pytest.approx(-0.5)


def test_read_wrdata_refuses_garbled_and_missing_files():
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(os.path.join(CASES, "wrdata_garbled.txt"), ["a", "b"])
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(os.path.join(CASES, "no_such_file.txt"), ["a", "b"])
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(os.path.join(CASES, "wrdata_two_vectors.txt"), ["a"])
