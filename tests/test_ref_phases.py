import os

import pytest

import pulse_deck

MEASURE = os.path.join(pulse_deck.ROOT, "benches", "measures", "ref_phases.inc")
SUPPLY = 1.2
PERIOD = 5e-9
EDGE = 20e-12


def source(name, edges, start=0.0):
    """A node ramping through each (time, level) edge over EDGE"""
    points, level = [(0.0, start)], start
    for time, target in sorted(edges):
        points += [(time, level), (time + EDGE, target)]
        level = target
    text = " ".join(f"{time:.6g} {value:g}" for time, value in points)
    return f"V{name} {name} 0 pwl({text})\nR{name} {name} 0 1k\n"


def reference(lows, high_start=0.2e-9, floor=0.0):
    """ref rising at high_start in each 5 ns cycle and low for the given times before the next rise"""
    edges = []
    for cycle, low in enumerate(lows):
        rise = high_start + cycle * PERIOD
        edges.append((rise, SUPPLY))
        if low:
            edges.append((rise + PERIOD - low, floor))
    return edges


def pulses(counts, offset=1.5e-9, width=0.625e-9):
    """counts[k] pump pulses in cycle k, 0.7 ns apart, the first offset after the rise"""
    edges = []
    for cycle, count in enumerate(counts):
        for index in range(count):
            start = 0.2e-9 + cycle * PERIOD + offset + 0.7e-9 * index
            edges += [(start, SUPPLY), (start + width, 0.0)]
    return edges


def deck(ref_edges, pulse_edges, event="1n", cycles=6, pulse_node="pulse"):
    settings = ["let probe = v(ref)", f"let pulse = v({pulse_node})", f"let cycles = {cycles}",
                f"let supply = {SUPPLY}"]
    if event is not None:
        settings.append(f"let event = {event}")
    return ("ref phases of a known train\n" + source("ref", ref_edges) + source("pulse", pulse_edges)
            + ".control\ntran 5p 42n 0 5p\n" + "\n".join(settings)
            + f"\n.include {MEASURE}\nprint low_ns high_ns pulse_errors phase_faults\n.endc\n.end\n")


def measure(tmp_path, *args, **options):
    return pulse_deck.figures(deck(*args, **options), tmp_path, "phases")


# known phases
def test_steady_train_reads_its_low_and_high_phase(tmp_path):
    found = measure(tmp_path, reference([1.4e-9] * 8), pulses([1] * 8))
    assert found["low_ns"] == pytest.approx(1.4, abs=0.01)
    assert found["high_ns"] == pytest.approx(3.6, abs=0.01)
    assert found["pulse_errors"] == 0
    assert found["phase_faults"] == 0


@pytest.mark.parametrize("lows", [[1.4e-9, 0.7e-9] + [1.4e-9] * 6, [1.4e-9] * 4 + [0.7e-9] + [1.4e-9] * 3])
def test_shortest_low_phase_in_either_place(tmp_path, lows):
    found = measure(tmp_path, reference(lows), pulses([1] * 8))
    assert found["low_ns"] == pytest.approx(0.7, abs=0.01)
    assert found["high_ns"] == pytest.approx(3.6, abs=0.01)


def test_low_and_high_are_not_swapped(tmp_path):
    found = measure(tmp_path, reference([3.0e-9] * 8), pulses([1] * 8, offset=0.5e-9, width=0.3e-9))
    assert found["low_ns"] == pytest.approx(3.0, abs=0.01)
    assert found["high_ns"] == pytest.approx(2.0, abs=0.01)


def test_only_cycles_after_the_event_count(tmp_path):
    lows = [0.5e-9] + [1.4e-9] * 7
    assert measure(tmp_path, reference(lows), pulses([1] * 8), event="5n")["low_ns"] == pytest.approx(1.4, abs=0.01)
    assert measure(tmp_path, reference(lows), pulses([1] * 8), event="0.1n")["low_ns"] == pytest.approx(0.5,
                                                                                                         abs=0.01)


# cases that must read as failures
def test_a_runt_low_phase_reads_zero(tmp_path):
    edges = reference([1.4e-9] * 8)
    edges = [edge for edge in edges if not (edge[1] == 0.0 and 12e-9 < edge[0] < 15e-9)]
    edges += [(13.9e-9, 0.2), (14.0e-9, SUPPLY)]
    found = measure(tmp_path, edges, pulses([1] * 8))
    assert found["low_ns"] == 0
    assert found["phase_faults"] == 0


@pytest.mark.parametrize("counts", [[1, 1, 0, 1, 1, 1, 1, 1], [1, 1, 1, 2, 1, 1, 1, 1]])
def test_a_cycle_without_exactly_one_pulse_counts(tmp_path, counts):
    found = measure(tmp_path, reference([1.4e-9] * 8), pulses(counts))
    assert found["pulse_errors"] == 1
    assert found["low_ns"] == pytest.approx(1.4, abs=0.01)


def test_no_pulses_count_every_cycle(tmp_path):
    found = measure(tmp_path, reference([1.4e-9] * 8), [])
    assert found["pulse_errors"] == 6


def test_a_ref_stuck_high_fails(tmp_path):
    found = measure(tmp_path, [(0.2e-9, SUPPLY)], pulses([1] * 8))
    assert found["pulse_errors"] == 6
    assert found["low_ns"] == 0 and found["high_ns"] == 0


def test_too_few_cycles_fail(tmp_path):
    found = measure(tmp_path, reference([1.4e-9] * 8), pulses([1] * 8), cycles=9)
    assert found["pulse_errors"] >= 1
    assert found["low_ns"] == 0


def test_a_missing_event_fails(tmp_path):
    found = measure(tmp_path, reference([1.4e-9] * 8), pulses([1] * 8), event=None)
    assert found["phase_faults"] >= 1
    assert found["pulse_errors"] >= 1
    assert found["low_ns"] == 0


def test_a_missing_probe_node_fails(tmp_path):
    with pytest.raises(pulse_deck.ngspice.SimulationError):
        measure(tmp_path, reference([1.4e-9] * 8), pulses([1] * 8), pulse_node="pump")
