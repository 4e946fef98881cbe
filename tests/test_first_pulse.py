import os
import sys

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "sim"))
import ngspice  # noqa: E402

MEASURE = os.path.join(ROOT, "benches", "measures", "first_pulse.inc")
PERIOD = 156.25e-12
RAMP = 4e-12


def deck(edges, event="0.3n", start_high=False, node="out"):
    """Output with edges at the given mid-points, and the measure on it"""
    low, high = (1.2, 0.0) if start_high else (0.0, 1.2)
    points = [(0.0, low)]
    level = low
    for edge in edges:
        other = high if level == low else low
        points += [(edge - RAMP / 2, level), (edge + RAMP / 2, other)]
        level = other
    source = " ".join(f"{time:.6g} {value:g}" for time, value in points)
    event_line = f"let event = {event}\n" if event is not None else ""
    return (f"first pulse after an event\nVout {node} 0 pwl({source})\nRout {node} 0 1k\n"
            f".csparam period={PERIOD}\n.control\ntran 0.5p 1.2n 0 0.5p\nlet half = 0.6\n{event_line}"
            f".include {MEASURE}\n"
            "print first_high_pct first_low_pct first_pulse_pct measure_faults\n.endc\n.end\n")


def measure(tmp_path, *args, **options):
    log = ngspice.run(deck(*args, **options), str(tmp_path), "first")
    return ngspice.figures(log)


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
    with pytest.raises(ngspice.SimulationError):
        measure(tmp_path, [0.4e-9, 0.46e-9], node="output")
