import os

import pytest

import pulse_deck

MEASURE = os.path.join(pulse_deck.ROOT, "benches", "measures", "rise.inc")
SUPPLY = 1.2


def deck(edges, event="1n", count=2, node="out", probe=None, start=0.0):
    """Probe ramping linearly through each (start time, length, level) edge"""
    points, level = [(0.0, start)], start
    for time, length, target in edges:
        points += [(time, level), (time + length, target)]
        level = target
    source = " ".join(f"{time:.6g} {value:g}" for time, value in points)
    settings = [f"let probe = {probe or 'v(' + node + ')'}", f"let edges = {count}", f"let supply = {SUPPLY}"]
    if event is not None:
        settings.append(f"let event = {event}")
    return (f"rise of a ramp train\nVout out 0 pwl({source})\nRout out 0 1k\n.control\ntran 0.5p 6n 0 0.5p\n"
            + "\n".join(settings) + f"\n.include {MEASURE}\nprint rise_ps rise_faults\n.endc\n.end\n")


def measure(tmp_path, *args, **options):
    return pulse_deck.figures(deck(*args, **options), tmp_path, "rise")


def train(first, second):
    """Two rises of the given lengths, 1 ns apart, each followed by a 100 ps fall"""
    return [(1.5e-9, first, SUPPLY), (2.0e-9, 100e-12, 0.0), (2.5e-9, second, SUPPLY), (3.0e-9, 100e-12, 0.0)]


# known rises
def test_linear_ramp_reads_eighty_percent_of_its_length(tmp_path):
    found = measure(tmp_path, train(25e-12, 25e-12))
    assert found["rise_ps"] == pytest.approx(20.0, abs=0.3)
    assert found["rise_faults"] == 0


@pytest.mark.parametrize("first, second", [(25e-12, 50e-12), (50e-12, 25e-12)])
def test_slower_edge_in_either_order(tmp_path, first, second):
    found = measure(tmp_path, train(first, second))
    assert found["rise_ps"] == pytest.approx(40.0, abs=0.3)
    assert found["rise_faults"] == 0


def test_slow_falls_are_not_read(tmp_path):
    found = measure(tmp_path, train(20e-12, 20e-12))
    assert found["rise_ps"] == pytest.approx(16.0, abs=0.3)


def test_only_edges_after_the_event_count(tmp_path):
    edges = [(0.3e-9, 200e-12, SUPPLY), (0.8e-9, 100e-12, 0.0)] + train(25e-12, 25e-12)
    found = measure(tmp_path, edges)
    assert found["rise_ps"] == pytest.approx(20.0, abs=0.3)
    assert found["rise_faults"] == 0


# cases that must read as failures
def test_too_few_edges_fail(tmp_path):
    found = measure(tmp_path, train(25e-12, 25e-12), count=3)
    assert found["rise_faults"] >= 1
    assert found["rise_ps"] == 1000


def test_a_probe_that_never_rises_fails(tmp_path):
    found = measure(tmp_path, [(1.5e-9, 25e-12, 0.0)], start=SUPPLY)
    assert found["rise_faults"] >= 1
    assert found["rise_ps"] == 1000


def test_a_glitch_before_the_edge_fails(tmp_path):
    edges = [(1.2e-9, 10e-12, 0.4), (1.3e-9, 10e-12, 0.0)] + train(25e-12, 25e-12)
    found = measure(tmp_path, edges)
    assert found["rise_faults"] >= 1
    assert found["rise_ps"] == 1000


def test_an_edge_cut_by_the_event_fails(tmp_path):
    found = measure(tmp_path, train(400e-12, 25e-12), event="1.6n")
    assert found["rise_faults"] >= 1
    assert found["rise_ps"] == 1000


def test_a_missing_event_fails(tmp_path):
    found = measure(tmp_path, train(25e-12, 25e-12), event=None)
    assert found["rise_faults"] >= 1
    assert found["rise_ps"] == 1000


def test_a_missing_probe_node_fails(tmp_path):
    with pytest.raises(pulse_deck.ngspice.SimulationError):
        measure(tmp_path, train(25e-12, 25e-12), node="output", probe="v(output)")
