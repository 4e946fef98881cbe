import os
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "sim"))
import measure  # noqa: E402
import noise_budget as budget  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
F_OUT = 6.4e9


# integration over the band
def test_flat_floor_gives_the_hand_jitter():
    print("flat -150 dBc/Hz from 10 kHz to 100 MHz")
    floor = 2 * 10 ** (-150 / 10)
    frequencies = np.logspace(3, 9, 61)
    expected = np.sqrt(floor * (100e6 - 10e3)) / (2 * np.pi * F_OUT)
    found = budget.jitter(frequencies, np.full(frequencies.size, floor), F_OUT)
    assert found == pytest.approx(expected, rel=1e-3)
    assert found == pytest.approx(11.1e-15, rel=0.01)


def test_falling_spectrum_gives_the_hand_jitter():
    print("1/f^2 phase noise, integrated by hand")
    level = 1e-6
    frequencies = np.logspace(3, 9, 61)
    expected = np.sqrt(level * (1 / 10e3 - 1 / 100e6)) / (2 * np.pi * F_OUT)
    assert budget.jitter(frequencies, level / frequencies ** 2, F_OUT) == pytest.approx(expected, rel=2e-3)


def test_single_sideband_is_half_the_phase_density():
    assert budget.dbc_per_hz(2e-15) == pytest.approx(-150.0)


def test_crystal_assumption_at_corner_and_floor():
    print("crystal: -145 dBc/Hz at 10 kHz, -160 dBc/Hz floor")
    assert budget.dbc_per_hz(budget.crystal_phase_density([10e3]))[0] == pytest.approx(10 * np.log10(
        10 ** -14.5 + 10 ** -16), abs=0.01)
    assert budget.dbc_per_hz(budget.crystal_phase_density([100e6]))[0] == pytest.approx(-160.0, abs=0.01)


def test_spectrum_short_of_the_band_fails():
    frequencies = np.logspace(5, 9, 41)
    with pytest.raises(budget.NoiseError):
        budget.jitter(frequencies, np.ones(frequencies.size), F_OUT)


# sampling and gating
def test_sampled_white_noise_keeps_its_variance():
    print("white noise to 10 GHz read at 200 MHz")
    frequencies = np.logspace(3, 10, 71)
    grid = np.linspace(1e6, 99e6, 50)
    folded = budget.sampled(frequencies, np.full(frequencies.size, 1e-20), 200e6, grid)
    assert folded == pytest.approx(np.full(grid.size, 1e-20 * 10e9 / 100e6), rel=0.02)


def test_gated_noise_is_duty_for_white_and_its_square_for_flicker():
    print("pump gate of duty 1/8")
    frequencies = np.logspace(3, 11, 81)
    grid = np.array([10e3, 100e3])
    white = budget.gated(frequencies, np.full(frequencies.size, 4e-23), 0.125, 200e6, grid)
    assert white == pytest.approx(0.125 * 4e-23, rel=0.01)
    flicker = budget.gated(frequencies, 1e-15 / frequencies, 0.125, 200e6, grid)
    assert flicker == pytest.approx(0.125 ** 2 * 1e-15 / grid, rel=0.01)


# impulse sensitivity
def kicked_sine(isf, share=0.01, kicks=32, spacing=6, frequency=6.4e9, points=100, start_cycles=4):
    """A sine whose phase steps by isf(phase) * share at each kick, and its unkicked twin"""
    period = 1 / frequency
    kick_times = (start_cycles + np.arange(kicks) * (spacing + 1 / kicks)) * period + 0.013 * period
    time = np.arange(int((kick_times[-1] / period + spacing + 1) * points)) * period / points
    phase = 2 * np.pi * frequency * time
    offset = np.zeros_like(time)
    expected = []
    for kick in kick_times:
        here = (2 * np.pi * frequency * kick + np.interp(kick, time, offset)) % (2 * np.pi)
        step = isf(here) * share
        offset = offset + np.where(time > kick, step, 0.0)
        expected.append((here, isf(here)))
    return time, np.sin(phase + offset), np.sin(phase), kick_times, np.array(expected)


def test_isf_of_a_known_phase_step_per_kick():
    print("kicks of a sine with ISF = cos(phase) + 0.3")
    time, kicked, reference, kick_times, expected = kicked_sine(lambda x: np.cos(x) + 0.3)
    phases, isf = budget.impulse_sensitivity(time, 0.4 * kicked, 0.4 * reference, kick_times, 1e-15, 1e-13)
    assert np.allclose(phases, expected[:, 0], atol=0.01)
    assert np.allclose(isf, expected[:, 1], atol=0.01)
    assert np.mean(isf) == pytest.approx(np.mean(expected[:, 1]), abs=1e-3)


def test_isf_sign_follows_the_step():
    print("a kick that delays the crossings reads negative")
    time, kicked, reference, kick_times, _ = kicked_sine(lambda x: -0.5)
    _, isf = budget.impulse_sensitivity(time, kicked, reference, kick_times, 1e-15, 1e-13)
    assert np.allclose(isf, -0.5, atol=0.01)
    _, isf = budget.impulse_sensitivity(time, reference, kicked, kick_times, 1e-15, 1e-13)
    assert np.allclose(isf, 0.5, atol=0.01)


def test_isf_needs_crossings():
    time = np.linspace(0, 1e-9, 100)
    with pytest.raises(budget.NoiseError):
        budget.impulse_sensitivity(time, np.ones(100), np.ones(100), [0.2e-9, 0.6e-9], 1e-15, 1e-13)


# white current noise into the tank
def test_white_tank_noise_through_a_cosine_isf():
    print("white tank noise, ISF cos: S_phi = S_i / 2 / (q_max w)^2")
    phases = np.linspace(0, 2 * np.pi, 32, endpoint=False)
    bias_phases = np.linspace(0, 2 * np.pi, 16, endpoint=False)
    grid = np.array([10e3, 1e6])
    density, q_max = 1e-22, 0.5e-12
    baseband = np.full((16, grid.size), density)
    found = budget.oscillator_phase_density(phases, np.cos(phases), q_max, bias_phases, np.full(16, density),
                                            baseband, F_OUT, grid)
    assert found == pytest.approx(density / 2 / (q_max * 2 * np.pi * grid) ** 2, rel=0.01)


def test_baseband_noise_through_a_constant_isf():
    print("baseband tank noise, ISF 1: S_phi = S_i / (q_max w)^2")
    phases = np.linspace(0, 2 * np.pi, 32, endpoint=False)
    bias_phases = np.linspace(0, 2 * np.pi, 16, endpoint=False)
    grid = np.array([10e3, 1e6])
    baseband = np.tile(1e-20 / grid, (16, 1))
    found = budget.oscillator_phase_density(phases, np.ones(32), 0.5e-12, bias_phases, np.zeros(16), baseband,
                                            F_OUT, grid)
    assert found == pytest.approx(1e-20 / grid / (0.5e-12 * 2 * np.pi * grid) ** 2, rel=0.01)


def test_white_pump_noise_through_the_loop():
    print("white pump current well inside the loop: S_phi = duty S / (Kpd Kcp)^2")
    loop = budget.phase_loop.Loop(kpd=1.37e10, gm=20e-6, pulse_width=0.625e-9, t_ref=5e-9, kvco=265e6, r=10e3,
                                  c1=25e-12, c2=1.7e-12, delay=1.5e-9)
    frequencies = np.logspace(3, 10, 71)
    grid = np.array([10e3])
    current = budget.gated(frequencies, np.full(frequencies.size, 7.5e-23), 0.125, 200e6, grid)
    transfer = budget.phase_loop.noise_transfer(loop, grid)["pump"]
    kpd_rad = 1.37e10 / (2 * np.pi * 6.4e9)
    kcp = 20e-6 * 0.125
    assert current * transfer ** 2 == pytest.approx(0.125 * 7.5e-23 / (kpd_rad * kcp) ** 2, rel=0.01)


# inputs
def test_parameters_read():
    values = budget.read_parameters(os.path.join(CASES, "noise_params_good.txt"))
    assert values["filter_c1"] == 25e-12
    assert values["vco_v"] == [0.3, 0.6, 0.9]
    assert values["held_common_v"] == 0.92


def test_parameters_without_the_held_common_mode_fail(tmp_path):
    text = open(os.path.join(CASES, "noise_params_good.txt")).read()
    path = tmp_path / "no_common.txt"
    path.write_text(text.replace("held_common_v 0.92\n", ""))
    with pytest.raises(budget.NoiseError, match="held_common_v"):
        budget.read_parameters(str(path))


@pytest.mark.parametrize("name", ["noise_params_garbled.txt", "noise_params_missing.txt", "noise_params_absent.txt"])
def test_bad_parameters_fail(name):
    with pytest.raises(budget.NoiseError):
        budget.read_parameters(os.path.join(CASES, name))


def test_garbled_spectrum_fails():
    with pytest.raises(measure.MeasureError):
        budget.read_noise(os.path.join(CASES, "noise_spectrum_garbled.txt"), 1)


def test_negative_density_fails():
    with pytest.raises(budget.NoiseError):
        budget.interpolate([1e3, 1e4], [1e-20, -1e-20], [5e3])


def test_subcircuit_nodes():
    ports, inner = budget.subckt_nodes([os.path.join(CASES, "noise_subckt.spice")], "tank")
    assert ports == ["a", "b", "bias", "vss"]
    assert inner == ["tail", "gate"]
    with pytest.raises(budget.NoiseError):
        budget.subckt_nodes([os.path.join(CASES, "noise_subckt.spice")], "nokit")


def test_subcircuit_nodes_leave_out_ground():
    ports, inner = budget.subckt_nodes([os.path.join(CASES, "noise_subckt_extracted.spice")], "tank")
    assert ports == ["a", "b", "bias", "vss"]
    assert inner == ["tail", "spare", "gate"]


# saved spectra
def test_saved_spectra_give_the_jitter_of_a_flat_floor(tmp_path):
    offsets = budget.OFFSETS
    floor = -120.0
    columns = [offsets] + [np.full_like(offsets, floor - 10.0)] * len(budget.SOURCES) + [np.full_like(offsets, floor)]
    path = tmp_path / "phase_noise.txt"
    np.savetxt(path, np.column_stack(columns))
    result = budget.saved_result(str(path))
    # L = -120 dBc/Hz is 2e-12 rad^2/Hz one-sided over 10 kHz to 100 MHz
    expected = np.sqrt(2e-12 * (100e6 - 10e3)) / (2 * np.pi * 6.4e9)
    assert result["total"] == pytest.approx(expected, rel=1e-3)
    assert result["vco"] == pytest.approx(expected / np.sqrt(10), rel=1e-3)


def test_saved_spectra_with_a_missing_column_fail(tmp_path):
    path = tmp_path / "phase_noise.txt"
    np.savetxt(path, np.column_stack([budget.OFFSETS, budget.OFFSETS]))
    with pytest.raises(budget.NoiseError):
        budget.saved_result(str(path))
