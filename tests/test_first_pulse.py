import os

import pytest

import pulse_deck

MEASURE = os.path.join(pulse_deck.ROOT, "benches", "measures", "first_pulse.inc")


def deck(edges, event="0.3n", start_high=False, node="out"):
    """Output with edges at the given mid-points, and the measure on it"""
    return pulse_deck.deck("first pulse after an event", MEASURE, edges,
                           "first_high_pct first_low_pct first_pulse_pct measure_faults", event, start_high, node)


def measure(tmp_path, *args, **options):
    return pulse_deck.figures(deck(*args, **options), tmp_path, "first")


# known widths
def test_first_pulse_and_gap_after_the_event(tmp_path):
    found = measure(tmp_path, [0.4e-9, 0.46e-9, 0.55e-9, 0.625e-9, 0.7e-9, 0.71e-9])
    assert found["first_high_pct"] == pytest.approx(38.4, abs=0.05)
    assert found["first_low_pct"] == pytest.approx(57.6, abs=0.05)
    assert found["first_pulse_pct"] == pytest.approx(38.4, abs=0.05)
    assert found["measure_faults"] == 0


@pytest.mark.parametrize("edges, high, low", [
    ([0.4e-9, 0.5e-9, 0.525e-9, 0.6e-9], 64.0, 16.0),
    ([0.4e-9, 0.425e-9, 0.525e-9, 0.6e-9], 16.0, 64.0),
])
def test_shorter_of_pulse_and_gap_in_either_order(tmp_path, edges, high, low):
    found = measure(tmp_path, edges)
    assert found["first_high_pct"] == pytest.approx(high, abs=0.05)
    assert found["first_low_pct"] == pytest.approx(low, abs=0.05)
    assert found["first_pulse_pct"] == pytest.approx(16.0, abs=0.05)


# cases that must read as failures
def test_no_pulse_after_the_event_reads_zero(tmp_path):
    found = measure(tmp_path, [])
    assert found["first_high_pct"] == 0 and found["first_low_pct"] == 0
    assert found["first_pulse_pct"] == 0


def test_an_output_left_high_reads_zero(tmp_path):
    found = measure(tmp_path, [0.4e-9])
    assert found["first_high_pct"] == 0 and found["first_pulse_pct"] == 0


def test_a_single_pulse_has_no_gap(tmp_path):
    found = measure(tmp_path, [0.4e-9, 0.46e-9])
    assert found["first_high_pct"] == pytest.approx(38.4, abs=0.05)
    assert found["first_low_pct"] == 0 and found["first_pulse_pct"] == 0


def test_a_pulse_before_the_event_fails(tmp_path):
    found = measure(tmp_path, [0.1e-9, 0.16e-9, 0.4e-9, 0.46e-9, 0.55e-9, 0.61e-9])
    assert found["measure_faults"] >= 1
    assert found["first_pulse_pct"] == 0


def test_an_output_that_starts_high_fails(tmp_path):
    found = measure(tmp_path, [0.4e-9, 0.46e-9, 0.55e-9], start_high=True)
    assert found["measure_faults"] >= 1
    assert found["first_pulse_pct"] == 0


def test_a_missing_event_fails(tmp_path):
    found = measure(tmp_path, [0.4e-9, 0.46e-9, 0.55e-9, 0.61e-9], event=None)
    assert found["measure_faults"] >= 1
    assert found["first_pulse_pct"] == 0


def test_a_missing_output_fails(tmp_path):
    with pytest.raises(pulse_deck.ngspice.SimulationError):
        measure(tmp_path, [0.4e-9, 0.46e-9], node="output")
