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


# band decks
def band_frequency(band):
    return 6.9e9 - 55e6 * band


def band_run(folder, name, bands, held=None, stop=None, dead=None, bit_delay=80e-12, track_shift=0.0, common=0.7):
    """Files of a band deck's run: each band's tank at band_frequency from its step on.

    held gives the codes on the bit nodes in place of bands, dead the index of
    a segment whose tank does not swing, and track_shift a frequency offset
    while the reference is low.
    """
    steps, windows = vco.band_schedule(len(bands))
    stop = windows[-1][1] if stop is None else stop
    time = np.arange(0.0, stop + 1e-15, vco.STEP)
    segment = np.searchsorted(steps, time, side="right") - 1
    reference_time, reference = reference_wave(stop=stop)
    reference = np.interp(time, reference_time, reference)
    frequency = np.array([band_frequency(band) for band in bands])[segment] + track_shift * (reference < VDD / 2)
    phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum(0.5 * (frequency[1:] + frequency[:-1]) * np.diff(time))))
    swing = np.full_like(time, 0.25)
    if dead is not None:
        swing[segment == dead] = 0.0
    p, n = common + swing * np.sin(phase), common - swing * np.sin(phase)
    codes = np.array(held if held is not None else bands)[np.searchsorted(steps, time - bit_delay, side="right") - 1]
    bits = [VDD * ((codes >> bit) & 1) for bit in range(4)]

    def write(suffix, columns):
        np.savetxt(os.path.join(folder, f"{name}_{suffix}.txt"),
                   np.column_stack([value for column in columns for value in (time, column)]))
    write("tank", [p, n])
    write("supply", [np.full_like(time, -5e-3)])
    write("reference", [reference])
    write("bits", bits)


def test_band_schedule_steps_where_each_window_ends():
    print("three bands from 12 ns, 5 ns apart, and two from 32 ns, 3 ns apart")
    steps, windows = vco.band_schedule(3, gap=5e-9, start=12e-9)
    assert np.allclose(steps, [0.0, 17e-9, 27e-9], rtol=0, atol=1e-15)
    assert np.allclose(windows, [(12e-9, 17e-9), (22e-9, 27e-9), (32e-9, 37e-9)], rtol=0, atol=1e-15)
    steps, windows = vco.band_schedule(2, gap=3e-9, start=32e-9)
    assert np.allclose(steps, [0.0, 37e-9], rtol=0, atol=1e-15)
    assert np.allclose(windows, [(32e-9, 37e-9), (40e-9, 45e-9)], rtol=0, atol=1e-15)


def test_band_windows_start_on_reference_rising_edges():
    print("the windows of 16 bands against the reference")
    _, windows = vco.band_schedule(16)
    cycles = (np.array([start for start, _ in windows]) - vco.REFERENCE_START) / vco.T_REFERENCE
    assert np.allclose(cycles, np.round(cycles), rtol=0, atol=1e-6)
    time, reference = reference_wave(first=vco.REFERENCE_START, stop=windows[-1][1])
    rises = measure.crossings(time, reference, VDD / 2, rising=True)
    assert all(np.min(np.abs(rises - start)) < 2e-12 for start, _ in windows)


def test_band_schedule_refuses_no_band_or_a_negative_gap():
    with pytest.raises(measure.MeasureError):
        vco.band_schedule(0)
    with pytest.raises(measure.MeasureError):
        vco.band_schedule(3, gap=-1e-9)


def test_band_sources_step_only_the_bits_that_change():
    print("band 7 to band 8 and band 8 held")
    lines = vco.band_sources([7, 8], [0.0, 17e-9])
    assert "VBAND0_0 band0_0_source 0 pwl(0 {vdd} 1.7e-08 {vdd} 1.705e-08 0)" in lines
    assert "VBAND3_0 band3_0_source 0 pwl(0 0 1.7e-08 0 1.705e-08 {vdd})" in lines
    assert "XBAND3_0 band3_0 band3_0_source vdd 0 sg13g2_buf_1" in lines
    held = vco.band_sources([8, 8], [0.0, 17e-9])
    assert "VBAND3_0 band3_0_source 0 pwl(0 {vdd})" in held and "VBAND0_0 band0_0_source 0 pwl(0 0)" in held


def test_band_sources_refuse_a_bad_list():
    with pytest.raises(measure.MeasureError):
        vco.band_sources([7, 16], [0.0, 17e-9])
    with pytest.raises(measure.MeasureError):
        vco.band_sources([7, 8], [0.0])


def test_the_band_deck_drives_the_bits_through_buffers():
    text = vco.band_deck("* header\n", ["/signoff/netlist.spice"], [3, 4, 5], 0.3, "tuning0", 7.0123e-6, 0.6345)
    assert text.startswith("vco bench, 3 bands at vctrl 0.3000 V\n* header\n")
    assert "XVCO0 tank_p0 tank_n0 vctrl0 band0_0 band1_0 band2_0 band3_0 ibias0 vdd0 0 vco" in text
    assert text.count("sg13g2_buf_1") == 4
    assert f"tran 3.125e-12 {vco.BAND_START + 25e-9:.9g} 0 3.125e-12" in text
    assert "wrdata tuning0_bits.txt v(band0_0) v(band1_0) v(band2_0) v(band3_0)" in text
    assert ".ic v(tank_p0)={0.634500+0.02} v(tank_n0)={0.634500-0.02}" in text


@pytest.mark.parametrize("bands", [[3, 4, 5], [5, 4, 3], [0, 15]])
def test_measure_bands_of_a_known_run(tmp_path, bands):
    print(f"bands {bands} at 55 MHz a band")
    band_run(str(tmp_path), "tuning0", bands)
    rows = vco.measure_bands(str(tmp_path), "tuning0", bands, 0.3)
    assert [row["band"] for row in rows] == bands
    for row in rows:
        assert row["frequency"] == pytest.approx(band_frequency(row["band"]), rel=2e-5)
        assert row["amplitude"] == pytest.approx(0.25, rel=0.01)
        assert row["common_mode"] == pytest.approx(0.7, abs=0.01)
        assert row["supply_current"] == pytest.approx(-5e-3)


def test_measure_bands_splits_track_and_hold(tmp_path):
    print("tank 40 MHz lower while the reference is low")
    band_run(str(tmp_path), "tuning0", [2, 3], track_shift=-40e6)
    rows = vco.measure_bands(str(tmp_path), "tuning0", [2, 3], 0.9)
    for row in rows:
        assert row["frequency_hold"] == pytest.approx(band_frequency(row["band"]), rel=2e-5)
        assert row["frequency_track"] == pytest.approx(band_frequency(row["band"]) - 40e6, rel=2e-5)
        assert row["frequency_track"] < row["frequency"] < row["frequency_hold"]


@pytest.mark.parametrize("held, words", [([3, 4, 6], "hold band 6"), ([3, 5, 4], "hold band 5")])
def test_measure_bands_reads_the_bits(tmp_path, held, words):
    print(f"bits holding {held} for bands 3, 4, 5")
    band_run(str(tmp_path), "tuning0", [3, 4, 5], held=held)
    with pytest.raises(measure.MeasureError, match=words):
        vco.measure_bands(str(tmp_path), "tuning0", [3, 4, 5], 0.3)


def test_a_bit_that_switches_inside_a_window_fails(tmp_path):
    band_run(str(tmp_path), "tuning0", [3, 4], bit_delay=7e-9)
    with pytest.raises(measure.MeasureError, match="band bit"):
        vco.measure_bands(str(tmp_path), "tuning0", [3, 4], 0.3)


def test_a_short_run_or_a_dead_segment_fails(tmp_path):
    print("a run that stops inside the last window, and a tank that stops in the second")
    band_run(str(tmp_path), "short", [3, 4, 5], stop=35e-9)
    with pytest.raises(measure.MeasureError, match="not its window"):
        vco.measure_bands(str(tmp_path), "short", [3, 4, 5], 0.3)
    band_run(str(tmp_path), "dead", [3, 4, 5], dead=1)
    with pytest.raises(measure.MeasureError, match="band 4.*did not start"):
        vco.measure_bands(str(tmp_path), "dead", [3, 4, 5], 0.3)


def test_a_missing_or_garbled_band_run_fails(tmp_path):
    band_run(str(tmp_path), "tuning0", [3, 4])
    os.remove(os.path.join(str(tmp_path), "tuning0_bits.txt"))
    with pytest.raises(measure.MeasureError):
        vco.measure_bands(str(tmp_path), "tuning0", [3, 4], 0.3)
    band_run(str(tmp_path), "tuning1", [3, 4])
    with open(os.path.join(str(tmp_path), "tuning1_tank.txt"), "w") as handle:
        handle.write("0 0.1 0 oops\n")
    with pytest.raises(measure.MeasureError):
        vco.measure_bands(str(tmp_path), "tuning1", [3, 4], 0.3)


def test_band_decks_run_two_at_a_time_in_the_order_of_the_sweeps(tmp_path, monkeypatch):
    print("three sweeps on two threads")
    import threading
    import time
    running, most, lock = [0], [0], threading.Lock()

    def run(text, folder, name):
        with lock:
            running[0] += 1
            most[0] = max(most[0], running[0])
        if name.endswith("_common"):
            sweep = sweeps[int(name[-8])]
            assert f"band {sweep[1][0]}, vctrl {sweep[0]:.4f}" in text
            band_run(folder, name, sweep[1][:1], stop=vco.COMMON_RUN, common=0.6 + sweep[0] / 10)
        else:
            sweep = sweeps[int(name[-1])]
            assert text.startswith(f"vco bench, {len(sweep[1])} bands at vctrl {sweep[0]:.4f} V")
            assert f"v(tank_p0)={{{0.6 + sweep[0] / 10:.6f}+0.02}}" in text
            band_run(folder, name, sweep[1])
        time.sleep(0.05)
        with lock:
            running[0] -= 1
        return "Total analysis time (seconds) = 1.5\n"
    monkeypatch.setattr(vco.ngspice, "run", run)
    monkeypatch.setattr(vco, "gate_load", lambda header, netlist, folder: 7e-6)
    sweeps = [(0.3, [0, 1, 2]), (0.6, [4, 5]), (0.9, [9])]
    results = vco.simulate_bands("* header\n", ["/a.spice"], sweeps, str(tmp_path), "fit_tuning")
    assert [[row["band"] for row in rows] for rows in results] == [[0, 1, 2], [4, 5], [9]]
    assert [rows[0]["vctrl"] for rows in results] == [0.3, 0.6, 0.9]
    assert most[0] == 2


def test_running_common_mode_of_a_known_run(tmp_path):
    print("tank at 0.66 and 0.72 V")
    for common in (0.66, 0.72):
        band_run(str(tmp_path), "start", [4], stop=vco.COMMON_RUN, common=common)
        found = vco.running_common_mode(vco.read_run(str(tmp_path), "start"), vco.COMMON_SETTLED, "start")
        assert found == pytest.approx(common, abs=1e-3)


def test_a_common_mode_run_that_is_short_or_dead_fails(tmp_path):
    band_run(str(tmp_path), "start", [4], stop=vco.COMMON_SETTLED / 2)
    with pytest.raises(measure.MeasureError, match="ends"):
        vco.running_common_mode(vco.read_run(str(tmp_path), "start"), vco.COMMON_SETTLED, "start")
    band_run(str(tmp_path), "dead", [4], stop=vco.COMMON_RUN, dead=0)
    with pytest.raises(measure.MeasureError, match="did not start"):
        vco.running_common_mode(vco.read_run(str(tmp_path), "dead"), vco.COMMON_SETTLED, "dead")


def test_band_decks_need_bands():
    with pytest.raises(measure.MeasureError):
        vco.simulate_bands("", [], [], "", "t")
    with pytest.raises(measure.MeasureError):
        vco.simulate_bands("", [], [(0.3, [])], "", "t")


def test_characterize_reads_the_gain_from_the_band_decks(monkeypatch, capsys):
    print("gain of a synthetic oscillator at 250 MHz/V")
    calls = []

    def simulate_bands(header, netlist, sweeps, folder, name, threads=2):
        calls.append(sweeps)
        return [[{"band": band, "vctrl": vctrl, "frequency": band_frequency(band) + 250e6 * (vctrl - 0.6),
                  "amplitude": 0.5, "common_mode": 0.7, "supply_current": -5e-3} for band in bands]
                for vctrl, bands in sweeps]
    monkeypatch.setattr(vco, "simulate_bands", simulate_bands)
    ends = [{"band": band, "vctrl": vctrl, "frequency": band_frequency(band) + 250e6 * (vctrl - 0.6)}
            for vctrl in (0.3, 0.9) for band in range(16)]
    results = vco.characterize("* header\n", [], 1.2, "unused", ends)
    printed = capsys.readouterr().out
    assert len(calls) == 1 and [bands for _, bands in calls[0]] == [[0, 8, 15], [0, 8, 15], list(range(16))]
    assert "kvco_band8_mhz_per_v = 250.0" in printed and "kvco_band15_mhz_per_v = 250.0" in printed
    assert "band  9 reaches 6.4 GHz at vctrl 0.580 V" in printed
    assert [row["band"] for row in results] == list(range(16))
