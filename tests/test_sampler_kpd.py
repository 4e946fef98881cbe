import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "sim"))
import measure  # noqa: E402
import sampler_kpd  # noqa: E402

F_TANK = 6.4e9
PERIOD = 1.0 / F_TANK
OMEGA = 2 * np.pi * F_TANK


def walk(count=30, step=5.3e-12, start=-70e-12):
    return start + step * np.arange(count)


# detector gain from walked edges
def test_slope_of_a_sine_is_amplitude_times_omega():
    print("detector gain of a 0.4 V sine falling at zero")
    phases = walk()
    held = -0.4 * np.sin(OMEGA * phases)
    result = sampler_kpd.detector_gain(phases, held, F_TANK)
    assert result["stable_slope"] == pytest.approx(0.4 * OMEGA, rel=0.01)
    assert result["other_slope"] == pytest.approx(0.4 * OMEGA, rel=0.01)
    assert result["stable_phase"] == pytest.approx(0.0, abs=0.2e-12)
    assert result["swing"] == pytest.approx(0.4, rel=0.02)


def test_a_delayed_sine_moves_the_stable_phase():
    print("stable zero of a sine delayed by 7 ps")
    phases = walk()
    held = -0.3 * np.sin(OMEGA * (phases - 7e-12))
    result = sampler_kpd.detector_gain(phases, held, F_TANK)
    assert result["stable_phase"] == pytest.approx(7e-12, abs=0.2e-12)
    assert result["stable_slope"] == pytest.approx(0.3 * OMEGA, rel=0.01)


def test_swapped_sign_puts_the_stable_zero_half_a_cycle_away():
    print("held value of the opposite sign")
    phases = walk()
    held = 0.4 * np.sin(OMEGA * phases)
    result = sampler_kpd.detector_gain(phases, held, F_TANK)
    assert abs(result["stable_phase"]) == pytest.approx(PERIOD / 2, abs=0.3e-12)


def test_unequal_zeros_in_both_orders():
    print("steeper falling zero, then steeper rising zero")
    phases = walk(count=40, step=4.1e-12)
    for sign in (1, -1):
        held = -0.4 * np.sin(OMEGA * phases) + sign * 0.1 * np.sin(2 * OMEGA * phases)
        result = sampler_kpd.detector_gain(phases, held, F_TANK)
        steep, shallow = (0.4 + 0.2) * OMEGA, (0.4 - 0.2) * OMEGA
        expected = (steep, shallow) if sign < 0 else (shallow, steep)
        assert result["stable_slope"] == pytest.approx(expected[0], rel=0.02)
        assert result["other_slope"] == pytest.approx(expected[1], rel=0.02)


def test_flat_topped_held_value_keeps_its_zero_slope():
    print("clipped sine, slope at the zero unchanged")
    phases = walk(count=60, step=2.7e-12)
    held = np.clip(-0.8 * np.sin(OMEGA * phases), -0.4, 0.4)
    result = sampler_kpd.detector_gain(phases, held, F_TANK, window=8e-12)
    assert result["stable_slope"] == pytest.approx(0.8 * OMEGA, rel=0.03)
    assert result["swing"] == pytest.approx(0.4, rel=0.01)


def test_phases_outside_one_cycle_are_folded():
    print("phases one period late")
    phases = walk()
    held = -0.4 * np.sin(OMEGA * phases)
    result = sampler_kpd.detector_gain(phases + PERIOD, held, F_TANK)
    assert result["stable_slope"] == pytest.approx(0.4 * OMEGA, rel=0.01)


@pytest.mark.parametrize("phases, held, frequency", [
    (np.array([]), np.array([]), F_TANK),
    (walk(), np.full(30, np.nan), F_TANK),
    (walk(), -0.4 * np.sin(OMEGA * walk())[:-1], F_TANK),
    (walk(), -0.4 * np.sin(OMEGA * walk()), 0.0),
    (walk(), np.full(30, 0.2), F_TANK),
    (walk(count=12, step=2e-12), -0.4 * np.sin(OMEGA * walk(count=12, step=2e-12)), F_TANK),
])
def test_bad_input_fails(phases, held, frequency):
    print("missing, garbled or one-sided held values must fail")
    with pytest.raises(measure.MeasureError):
        sampler_kpd.detector_gain(phases, held, frequency)


# edge places in the tank cycle
def test_edge_phases_from_a_sampled_sine():
    print("edges 5 ps after a falling crossing and 10 ps before one")
    time = np.arange(0, 40 * PERIOD, PERIOD / 200)
    difference = np.sin(OMEGA * time)
    falling = (np.arange(30) + 0.5) * PERIOD
    edges = np.array([falling[5] + 5e-12, falling[12] - 10e-12])
    phases = sampler_kpd.edge_phases(time, difference, edges, F_TANK)
    assert phases == pytest.approx([5e-12, -10e-12], abs=0.1e-12)


def test_edge_before_any_crossing_fails():
    print("edge ahead of the first crossing must fail")
    time = np.arange(0, 10 * PERIOD, PERIOD / 200)
    difference = np.sin(OMEGA * time)
    with pytest.raises(measure.MeasureError):
        sampler_kpd.edge_phases(time, difference, np.array([0.1 * PERIOD]), F_TANK)


# corner header at another temperature
def test_corner_header_takes_the_new_temperature():
    print("typical header at -40 C")
    text = sampler_kpd.corner_header("typ_1p20V_27C", -40)
    assert ".temp -40\n" in text and ".temp 27" not in text
    assert "mos_tt" in text and ".param vdd=1.2" in text


def test_corner_header_without_temperature_is_unchanged():
    import corners
    assert sampler_kpd.corner_header("slow_1p14V_125C") == corners.header("slow_1p14V_125C")


def test_unknown_corner_fails():
    with pytest.raises(KeyError):
        sampler_kpd.corner_header("nokit_1p20V_27C", 27)


def test_unsampled_rising_zero_leaves_the_stable_slope():
    print("walk that misses the rising zero")
    phases = np.concatenate((walk(count=28, step=4e-12, start=-41e-12), [-74e-12]))
    held = -0.4 * np.sin(OMEGA * phases)
    result = sampler_kpd.detector_gain(phases, held, F_TANK)
    assert result["stable_slope"] == pytest.approx(0.4 * OMEGA, rel=0.01)
    assert np.isnan(result["other_slope"])


# band code of a sweep deck
def test_band_of_reads_the_band_sources(tmp_path):
    deck = tmp_path / "sweep.sp"
    deck.write_text("title\nVB0 b0 0 {vdd}\nVB1 b1 0 0\nVB2 b2 0 {vdd}\nVB3 b3 0 0\n")
    assert sampler_kpd.band_of(str(deck)) == 5
    deck.write_text("title\nVB0 b0 0 {vdd}\nVB1 b1 0 0\n")
    with pytest.raises(measure.MeasureError):
        sampler_kpd.band_of(str(deck))
