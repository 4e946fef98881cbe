import os

import pytest

import pulse_deck

MEASURE = os.path.join(pulse_deck.ROOT, "benches", "measures", "pulses_after.inc")


def deck(pulses, event="0.5n", start_high=False, left_high=None, node="out"):
    """Output with pulses given as (rise, fall) mid-points, and the measure on it"""
    edges = [time for pulse in pulses for time in pulse]
    if left_high is not None:
        edges.append(left_high)
    return pulse_deck.deck("pulses after an event", MEASURE, edges,
                           "pulse_count shortest_pct first_pct ends_high measure_faults", event, start_high, node)


def measure(tmp_path, *args, **options):
    return pulse_deck.figures(deck(*args, **options), tmp_path, "pulses")


# known widths
def test_shortest_pulse_after_the_event(tmp_path):
    pulses = [(0.1e-9, 0.16e-9), (0.3e-9, 0.31e-9), (0.6e-9, 0.65e-9), (0.8e-9, 0.825e-9), (1.0e-9, 1.0625e-9)]
    found = measure(tmp_path, pulses)
    assert found["pulse_count"] == 3
    assert found["shortest_pct"] == pytest.approx(16.0, abs=0.05)
    assert found["first_pct"] == pytest.approx(38.4, abs=0.05)
    assert found["ends_high"] == 0 and found["measure_faults"] == 0


def test_a_pulse_across_the_event_counts_whole(tmp_path):
    found = measure(tmp_path, [(0.2e-9, 0.26e-9), (0.48e-9, 0.51e-9), (0.7e-9, 0.76e-9)])
    assert found["pulse_count"] == 2
    assert found["shortest_pct"] == pytest.approx(19.2, abs=0.05)


@pytest.mark.parametrize("widths", [(25e-12, 62.5e-12), (62.5e-12, 25e-12)])
def test_shortest_in_either_order(tmp_path, widths):
    pulses = [(0.2e-9, 0.26e-9), (0.6e-9, 0.6e-9 + widths[0]), (0.9e-9, 0.9e-9 + widths[1])]
    found = measure(tmp_path, pulses)
    assert found["pulse_count"] == 2
    assert found["shortest_pct"] == pytest.approx(16.0, abs=0.05)


# cases that must read as failures
def test_no_pulse_after_the_event_reads_zero(tmp_path):
    found = measure(tmp_path, [(0.1e-9, 0.16e-9), (0.3e-9, 0.36e-9)])
    assert found["pulse_count"] == 0
    assert found["shortest_pct"] == 0
    assert found["first_pct"] == pytest.approx(38.4, abs=0.05)


def test_an_output_left_high_is_no_pulse(tmp_path):
    found = measure(tmp_path, [(0.2e-9, 0.26e-9), (0.6e-9, 0.66e-9)], left_high=0.9e-9)
    assert found["ends_high"] == 1
    assert found["pulse_count"] == 1
    assert found["shortest_pct"] == pytest.approx(38.4, abs=0.05)
    assert found["measure_faults"] == 0


def test_a_gate_that_opens_after_the_event_reads_zero(tmp_path):
    found = measure(tmp_path, [(0.6e-9, 0.66e-9), (0.8e-9, 0.86e-9)])
    assert found["pulse_count"] == 2
    assert found["shortest_pct"] == 0
    assert found["first_pct"] == pytest.approx(38.4, abs=0.05)


def test_an_output_that_starts_high_fails(tmp_path):
    found = measure(tmp_path, [(0.2e-9, 0.26e-9), (0.6e-9, 0.66e-9), (0.8e-9, 0.86e-9)], start_high=True)
    assert found["measure_faults"] >= 1
    assert found["shortest_pct"] == 0 and found["first_pct"] == 0


def test_a_missing_event_fails(tmp_path):
    found = measure(tmp_path, [(0.6e-9, 0.66e-9)], event=None)
    assert found["measure_faults"] >= 1
    assert found["shortest_pct"] == 0 and found["first_pct"] == 0


def test_a_missing_output_fails(tmp_path):
    with pytest.raises(pulse_deck.ngspice.SimulationError):
        measure(tmp_path, [(0.6e-9, 0.66e-9)], node="output")
