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
    text = vco.deck("* header\n", ["/signoff/netlist.spice"], [(7, 0.3627)], "points0")
    assert text.startswith("vco bench, 1 oscillators\n* header\n")
    assert "XSAMPLER0 ref0 tank_p0 tank_n0" in text and "XBUFFER0 tank_p0 tank_n0" in text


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
