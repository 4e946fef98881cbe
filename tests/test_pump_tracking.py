import os
import sys
import threading
import time

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "sim"))
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402
import pump_tracking  # noqa: E402

T_REF = pump_tracking.T_REF
T_TANK = pump_tracking.T_TANK


def pulsed_current(level, width=0.625e-9, delay=1e-9, cycles=4, step=1e-12):
    """level amperes for width after each reference edge plus delay, zero elsewhere"""
    time = np.arange(int(round(cycles * T_REF / step)) + 1) * step
    phase = np.mod(time, T_REF)
    current = np.where((phase >= delay) & (phase < delay + width), level, 0.0)
    return time, current


# charge a cycle
def test_charge_of_a_known_pulse_train():
    time, current = pulsed_current(2e-6)
    edges = np.arange(4) * T_REF + 0.2e-9
    charges = pump_tracking.cycle_charges(time, current, edges)
    print("charges", charges)
    assert charges.size == 3
    assert np.allclose(charges, 2e-6 * 0.625e-9, rtol=0.01)


def test_charge_keeps_its_sign():
    time, current = pulsed_current(-1e-6)
    edges = np.arange(3) * T_REF + 0.2e-9
    assert np.all(pump_tracking.cycle_charges(time, current, edges) < 0)


def test_charge_refuses_edges_outside_the_waveform():
    time, current = pulsed_current(1e-6, cycles=2)
    with pytest.raises(measure.MeasureError):
        pump_tracking.cycle_charges(time, current, [0.2e-9, 3 * T_REF])


def test_charge_refuses_garbled_current():
    time, current = pulsed_current(1e-6)
    current[100] = np.nan
    with pytest.raises(measure.MeasureError):
        pump_tracking.cycle_charges(time, current, [0.2e-9, T_REF])


def test_steady_magnitude_takes_the_worst_in_either_order():
    assert pump_tracking.steady_magnitude([9.0, 0.1, -0.4, 0.2], 3) == pytest.approx(0.4)
    assert pump_tracking.steady_magnitude([9.0, 0.2, 0.4, -0.1], 3) == pytest.approx(0.4)


def test_steady_magnitude_needs_the_cycles():
    with pytest.raises(measure.MeasureError):
        pump_tracking.steady_magnitude([0.1, 0.2], 3)


# pulse windows
def test_pulse_windows_of_a_known_pulse():
    time, current = pulsed_current(1.2, width=0.6e-9, delay=1.2e-9, cycles=3)
    pairs = pump_tracking.pulse_windows(time, current, 0.6)
    assert pairs.shape == (3, 2)
    assert np.allclose(pairs[:, 1] - pairs[:, 0], 0.6e-9, atol=2e-12)
    assert np.allclose(pairs[:, 0] % T_REF, 1.2e-9, atol=2e-12)


def test_pulse_windows_need_a_pulse():
    time = np.linspace(0, 10e-9, 1001)
    with pytest.raises(measure.MeasureError):
        pump_tracking.pulse_windows(time, np.zeros_like(time), 0.6)


# transconductance
def test_transconductance_of_a_known_pump():
    gm = 20e-6
    width = 0.625e-9
    held = (0.07, -0.07)
    charges = [gm * level * width + 0.3e-15 for level in held]
    assert pump_tracking.transconductance(charges[0], charges[1], held[0], held[1], width) == pytest.approx(gm)


def test_transconductance_is_the_same_in_either_order_and_keeps_its_sign():
    width = 0.625e-9
    forward = pump_tracking.transconductance(1e-15, -1e-15, 0.1, -0.1, width)
    backward = pump_tracking.transconductance(-1e-15, 1e-15, -0.1, 0.1, width)
    swapped = pump_tracking.transconductance(-1e-15, 1e-15, 0.1, -0.1, width)
    assert forward == pytest.approx(backward)
    assert swapped == pytest.approx(-forward)


def test_transconductance_refuses_equal_held_values_and_no_width():
    with pytest.raises(measure.MeasureError):
        pump_tracking.transconductance(1e-15, -1e-15, 0.05, 0.05, 0.625e-9)
    with pytest.raises(measure.MeasureError):
        pump_tracking.transconductance(1e-15, -1e-15, 0.1, -0.1, 0.0)


# sampling instant
@pytest.mark.parametrize("instant", [0.31e-9, 0.27e-9, 0.305e-9])
def test_sampling_instant_of_a_known_sine(instant):
    amplitude = 0.3

    def held(tank_zero):
        return amplitude * np.sin(2 * np.pi * pump_tracking.F_TANK * (instant - tank_zero))

    found = pump_tracking.sampling_instant(held(0.0), held(T_TANK / 4), 0.3e-9)
    print("instant", instant, "found", found)
    assert found == pytest.approx(instant, abs=0.01e-12)
    assert abs(held(found)) < 1e-6


def test_sampling_instant_refuses_a_flat_input():
    with pytest.raises(measure.MeasureError):
        pump_tracking.sampling_instant(0.0, 0.0, 0.3e-9)


# operating point found apart, with the pump bench's own settings
def test_failed_operating_point_reruns_under_the_plain_setting(tmp_path, monkeypatch):
    print("failing the plain operating point once, then setting the nodes found under the ramp")
    calls = []

    def run(text, folder, name):
        calls.append((name, text))
        if len(calls) == 1:
            raise pump_tracking.ngspice.SimulationError(f"{name}: no operating point")
        if name.endswith("_op"):
            (tmp_path / f"{name}.txt").write_text("sample_p0 = 6.1e-01\n")
        return "log"
    monkeypatch.setattr(pump_tracking.ngspice, "run", run)
    deck = "pump deck\n" + pump_tracking.OPTIONS + "\nR1 a 0 1k\n.control\ntran 1p 1n\n.endc\n.end\n"
    pump_tracking.run_deck(deck, str(tmp_path), "held_0")
    assert [name for name, _ in calls] == ["held_0", "held_0_op", "held_0"]
    assert "optran" in calls[1][1]
    assert "optran" not in calls[2][1] and "reltol" not in calls[2][1]
    assert ".nodeset v(sample_p0)=0.61\n" in calls[2][1]


# run lengths
def ref_square(stop, edge, step=5e-12, vdd=1.2):
    """ref rising edge at edge into each cycle and falling half a cycle later, from a high start"""
    time = np.arange(int(round(stop / step)) + 1) * step
    phase = np.mod(time - edge, T_REF)
    return {"time": time, "ref": np.where((phase < T_REF / 2) | (time < edge), vdd, 0.0)}


@pytest.mark.parametrize("edge", [0.22e-9, 0.30e-9])
def test_run_ends_just_after_the_last_counted_edge(edge):
    stop = pump_tracking.run_stop(pump_tracking.CYCLES, edge)
    print("edge", edge, "stop", stop)
    assert stop == pytest.approx(pump_tracking.CYCLES * T_REF + edge + pump_tracking.END_AFTER_EDGE)
    edges = pump_tracking.reference_edges(ref_square(stop, edge), 1.2)
    assert edges[-1] == pytest.approx(pump_tracking.CYCLES * T_REF + edge, abs=5e-12)
    assert edges.size == pump_tracking.CYCLES


def test_run_stop_refuses_an_edge_outside_the_cycle_and_too_few_cycles():
    with pytest.raises(measure.MeasureError):
        pump_tracking.run_stop(pump_tracking.CYCLES, -0.1e-9)
    with pytest.raises(measure.MeasureError):
        pump_tracking.run_stop(pump_tracking.CYCLES, T_REF)
    with pytest.raises(measure.MeasureError):
        pump_tracking.run_stop(pump_tracking.COUNTED, 0.3e-9)


def test_timing_run_takes_in_the_probe_of_the_second_cycle():
    assert pump_tracking.TIMING_STOP > T_REF + 0.35e-9 + pump_tracking.PROBE_AFTER_EDGE
    assert pump_tracking.TIMING_STOP < 2 * T_REF


# decks and their runs
SETTING = ("* corner\n", ["/kit/cell.spice"], 1.2)


def test_deck_carries_its_step_and_tolerance():
    tank = [dict(tank_zero=0.0, enable=False)]
    text = pump_tracking.deck(SETTING, tank, 6.3e-9, "timing_0", pump_tracking.TANK_STEP)
    held = pump_tracking.deck(SETTING, [dict(inputs=(0.9, 0.8))], 25.6e-9, "held_0", pump_tracking.HELD_STEP)
    assert f"tran {T_TANK / 25:.6g} 6.3e-09 0 {T_TANK / 25:.6g}\n" in text
    assert f"tran {T_TANK / 50:.6g} 2.56e-08 0 {T_TANK / 50:.6g}\n" in held
    assert pump_tracking.TOLERANCE + "\n" in text and pump_tracking.TOLERANCE + "\n" in held
    assert "VTP0" in text and "VTP0" not in held


def fake_runs(monkeypatch, seconds="1.5"):
    """Stand-in for ngspice: each deck writes a short waveform and its analysis time"""
    active = {"now": 0, "most": 0, "decks": 0}
    lock = threading.Lock()

    def run_deck(text, folder, name):
        with lock:
            active["now"] += 1
            active["most"] = max(active["most"], active["now"])
            active["decks"] += 1
        time.sleep(0.05)
        rows = np.array([[value for k in range(7) for value in (t, 0.1 * k)] for t in (0.0, 1e-9)])
        np.savetxt(os.path.join(folder, name + ".txt"), rows)
        with lock:
            active["now"] -= 1
        return "" if seconds is None else f"Total analysis time (seconds) = {seconds}\n"
    monkeypatch.setattr(pump_tracking, "run_deck", run_deck)
    return active


def test_simulate_runs_two_decks_at_a_time_and_adds_their_time(tmp_path, monkeypatch):
    active = fake_runs(monkeypatch)
    copies = [dict(inputs=(0.9, 0.8))] * 5
    waves, cpu = pump_tracking.simulate(SETTING, copies, 1e-9, str(tmp_path), "held", pump_tracking.HELD_STEP)
    print("decks", active["decks"], "most at once", active["most"], "cpu", cpu)
    assert active["decks"] == 5
    assert active["most"] == pump_tracking.PARALLEL == 2
    assert cpu == pytest.approx(7.5)
    assert len(waves) == 5 and np.allclose(waves[4]["vctrl"], 0.6)


def test_simulate_refuses_a_log_without_analysis_time(tmp_path, monkeypatch):
    fake_runs(monkeypatch, seconds=None)
    with pytest.raises(measure.MeasureError):
        pump_tracking.simulate(SETTING, [dict(inputs=(0.9, 0.8))], 1e-9, str(tmp_path), "held")
