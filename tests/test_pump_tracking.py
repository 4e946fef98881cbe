import os
import sys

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
