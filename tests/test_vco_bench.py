import os
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "sim"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402
import vco  # noqa: E402

VDD = 1.2


# oscillator states under the reference
def reference_wave(high=3.5e-9, period=5e-9, first=2.05e-9, stop=22e-9):
    time = np.arange(0, stop + 1e-12, 1e-12)
    phase = np.mod(time - first, period)
    return time, np.where((time >= first) & (phase < high), VDD, 0.0)


def test_state_windows_follow_the_reference():
    print("splitting 12 to 22 ns into hold and track")
    time, reference = reference_wave()
    windows = vco.state_windows(time, reference, VDD / 2, 12e-9, 22e-9, guard=0.1e-9)
    hold = [(12.15e-9, 15.45e-9), (17.15e-9, 20.45e-9)]
    track = [(15.65e-9, 16.95e-9), (20.65e-9, 22e-9)]
    assert np.allclose(windows["hold"], hold, atol=2e-12)
    assert np.allclose(windows["track"], track, atol=2e-12)


def test_inverted_reference_swaps_the_states():
    time, reference = reference_wave()
    windows = vco.state_windows(time, VDD - reference, VDD / 2, 12e-9, 22e-9, guard=0.1e-9)
    assert np.allclose(windows["track"][0], (12.15e-9, 15.45e-9), atol=2e-12)


def test_state_windows_need_an_edge_before_the_start():
    time, reference = reference_wave(first=13e-9)
    with pytest.raises(measure.MeasureError):
        vco.state_windows(time, reference, VDD / 2, 12e-9, 22e-9)


def test_windowed_frequency_of_a_known_sine():
    print("frequency of a 6.4 GHz sine in two windows")
    time = np.arange(0, 22e-9, 1 / 6.4e9 / 50)
    value = np.sin(2 * np.pi * 6.4e9 * time)
    edges = measure.crossings(time, value, 0.0)
    frequency = vco.windowed_frequency(edges, [(12.1e-9, 15.4e-9), (17.1e-9, 20.4e-9)])
    assert frequency == pytest.approx(6.4e9, rel=1e-4)
    assert vco.windowed_frequency(edges / 2, [(6e-9, 8e-9), (9e-9, 10e-9)]) == pytest.approx(12.8e9, rel=1e-4)


def test_windowed_frequency_needs_cycles():
    edges = np.arange(10) / 6.4e9
    with pytest.raises(measure.MeasureError):
        vco.windowed_frequency(edges, [(0.0, 0.5e-9)])


# deck and inputs
def test_a_design_run_gets_the_load_cells():
    lines = vco.includes(["/ip/vco.spice", "/ip/coil.spice"])
    assert any(line.endswith("sampler.spice") for line in lines)
    assert any(line.endswith("output_buffer.spice") for line in lines)


def test_a_signoff_netlist_is_taken_as_it_is():
    lines = vco.includes(["/signoff/netlist.spice"])
    assert not any("sampler" in line or "output_buffer" in line for line in lines)


def test_the_deck_starts_with_its_title():
    text = vco.deck("* header\n", ["/signoff/netlist.spice"], [(7, 0.3627)], "points0", 7.0123e-6)
    assert text.startswith("vco bench, 1 oscillators\n* header\n")
    assert "XSAMPLER0 ref0 tank_p0 tank_n0" in text and "XBUFFER0 tank_p0 tank_n0" in text
    assert "XGATE0 clk0 0 cap_cmim w=7.012u l=7.012u" in text


def test_the_deck_needs_a_gate_load():
    with pytest.raises(measure.MeasureError):
        vco.deck("* header\n", ["/signoff/netlist.spice"], [(7, 0.3627)], "points0", None)
    with pytest.raises(measure.MeasureError):
        vco.oscillator(0, 7, 0.3627, 0.0)


def test_a_design_run_of_the_gate_load_gets_the_clock_gate():
    text = vco.gate_load_deck("* header\n.param vdd=1.2\n", ["/ip/vco.spice", "/ip/coil.spice"], "gate_load")
    assert any(line.endswith("clock_gate.spice") for line in text.splitlines() if line.startswith(".include"))
    assert "XGATE in_gate out_en reset out open vdd 0 clock_gate" in text
    assert "XCsmall in_small 0 cap_cmim w=4.000u l=4.000u" in text


# clock gate's input load
AREA = 1.5e-3
EDGE = 40e-12


def mim(side, area=AREA, edge=EDGE):
    return area * side ** 2 + 4 * edge * side


def charging(capacitance, vdd=VDD, resistance=200.0, start=0.1e-9):
    """A ramp through a resistor into a capacitor, sampled finely: node voltage and current"""
    period = vco.GATE_PERIOD
    time = np.arange(0, 12 * period, period / 400)
    phase = np.mod(time, period)
    ramp = vco.GATE_RAMP
    source = vdd * np.clip(np.minimum(phase / ramp, (period / 2 + ramp - phase) / ramp), 0, 1)
    node = np.zeros_like(time)
    step = time[1] - time[0]
    for index in range(1, time.size):
        node[index] = node[index - 1] + (source[index - 1] - node[index - 1]) * step / (resistance * capacitance)
    current = np.gradient(node, time) * capacitance
    return time, node, current


def test_edge_capacitance_of_a_known_capacitor():
    print("input charge of 74 fF over its last rising edge")
    for capacitance in (74e-15, 37e-15):
        time, node, current = charging(capacitance)
        found = vco.edge_capacitance(time, node, current, VDD / 2, vco.GATE_PERIOD)
        assert found == pytest.approx(capacitance, rel=0.01)


def test_edge_capacitance_without_an_edge_fails():
    time = np.linspace(0, 1e-9, 500)
    with pytest.raises(measure.MeasureError):
        vco.edge_capacitance(time, np.zeros_like(time), np.zeros_like(time), VDD / 2, vco.GATE_PERIOD)


def test_mim_side_from_two_reference_mims():
    print("square MIM of 74 fF from 4 um and 8 um references")
    small, large = (mim(side) for side in vco.REFERENCE_SIDES)
    side = vco.mim_side(74e-15, small, large)
    assert mim(side) == pytest.approx(74e-15, rel=1e-9)
    assert side == pytest.approx(6.9706e-6, rel=1e-4)
    # a corner with 10% more capacitance a square micron needs a smaller MIM
    slow = vco.mim_side(74e-15, mim(4e-6, 1.1 * AREA, 1.1 * EDGE), mim(8e-6, 1.1 * AREA, 1.1 * EDGE))
    assert slow == pytest.approx(vco.mim_side(74e-15 / 1.1, small, large), rel=1e-9)
    assert slow < side


def test_mim_side_with_the_references_swapped_fails():
    small, large = (mim(side) for side in vco.REFERENCE_SIDES)
    with pytest.raises(measure.MeasureError):
        vco.mim_side(74e-15, large, small)


def gate_run(capacitance=74e-15, open_gate=True):
    columns = {}
    for load, value in zip(vco.GATE_LOADS, (capacitance, mim(4e-6), mim(8e-6))):
        time, node, current = charging(value)
        columns[f"v_{load}"], columns[f"i_{load}"] = node, current
    columns["out"] = (columns["v_gate"] > VDD / 2) * VDD if open_gate else np.zeros_like(time)
    columns["time"] = time
    return columns


def test_gate_input_of_a_known_load():
    capacitance, side = vco.gate_input(gate_run())
    assert capacitance == pytest.approx(74e-15, rel=0.01)
    assert mim(side) == pytest.approx(74e-15, rel=0.02)


def test_a_closed_gate_or_a_missing_column_fails():
    with pytest.raises(measure.MeasureError, match="not open"):
        vco.gate_input(gate_run(open_gate=False))
    data = gate_run()
    del data["i_large"]
    with pytest.raises(measure.MeasureError, match="i_large"):
        vco.gate_input(data)


def write_gate_run(folder, data):
    columns = ["v_gate", "i_gate", "v_small", "i_small", "v_large", "i_large", "out"]
    table = np.column_stack([value for name in columns for value in (data["time"], data[name])])
    np.savetxt(os.path.join(folder, "gate_load.txt"), table)


def test_gate_load_runs_once_a_corner(tmp_path, monkeypatch):
    print("asking for the gate load from four threads and another corner")
    import threading
    runs = []

    def run(text, folder, name):
        runs.append(text.splitlines()[1])
        write_gate_run(folder, gate_run())
        return "log\n"
    monkeypatch.setattr(vco.ngspice, "run", run)
    monkeypatch.setattr(vco, "_gate_loads", {})
    sides = []
    threads = [threading.Thread(target=lambda: sides.append(vco.gate_load("* typical\n", ["/a.spice"], str(tmp_path))))
               for _ in range(4)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert runs == ["* typical"] and len(set(sides)) == 1
    assert mim(sides[0]) == pytest.approx(74e-15, rel=0.02)
    vco.gate_load("* slow\n", ["/a.spice"], str(tmp_path))
    assert runs == ["* typical", "* slow"]


def test_a_garbled_gate_load_run_fails(tmp_path, monkeypatch):
    def run(text, folder, name):
        with open(os.path.join(folder, "gate_load.txt"), "w") as handle:
            handle.write("0 0.1 0 oops\n")
        return "log\n"
    monkeypatch.setattr(vco.ngspice, "run", run)
    monkeypatch.setattr(vco, "_gate_loads", {})
    with pytest.raises(measure.MeasureError):
        vco.gate_load("* typical\n", ["/a.spice"], str(tmp_path))


def test_a_missing_run_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        vco.measure_point(str(tmp_path), "points0", (7, 0.3627), vco.T_STOP)


def test_parallel_runs_keep_the_order_of_the_points(monkeypatch):
    calls = []

    def fake(header, netlist, points, folder, name, stop=None):
        calls.append(name)
        return [{"band": band, "vctrl": vctrl} for band, vctrl in points]

    monkeypatch.setattr(vco, "simulate", fake)
    points = [(band, 0.3 + 0.01 * band) for band in range(7)]
    assert [(row["band"], row["vctrl"]) for row in vco.simulate_parallel("", [], points, "", "t", threads=3)] == points
    assert sorted(calls) == ["t0_", "t1_", "t2_"]
    # fewer points than threads leaves the empty decks out
    calls.clear()
    assert [row["band"] for row in vco.simulate_parallel("", [], points[:2], "", "t", threads=4)] == [0, 1]
    assert sorted(calls) == ["t0_", "t1_"]


# band bisection
@pytest.mark.parametrize("target, pair", [(6.41e9, (8, 9)), (6.9e9, (0, 1)), (7.5e9, (0, 1)), (5.0e9, (14, 15)),
                                          (6.08e9, (14, 15))])
def test_bracket_band_finds_the_neighbours_around_the_target(target, pair):
    print(f"band bisection for {target / 1e9:.2f} GHz")
    asked = []

    def frequency(band):
        asked.append(band)
        return 6.9e9 - 55e6 * band

    assert vco.bracket_band(frequency, target) == pair
    assert len(asked) <= 4
