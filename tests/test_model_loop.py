import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from model import loop  # noqa: E402

T_REF = 5e-9
RATIO = 32


def factors_for(gain_over_ct, gm=20e-6, pulse_width=0.625e-9, kvco=265e6):
    """kpd in V/s that gives Kpd Kcp 2 pi Kvco / (C1 + C2) = gain_over_ct, worked by hand from the definitions"""
    kcp = gm * pulse_width / T_REF
    kpd_rad = gain_over_ct / (kcp * 2 * math.pi * kvco)
    return kpd_rad * 2 * math.pi * RATIO / T_REF


def shaped_loop(delay=0.0):
    """T = K (1 + s tz) / (s^2 (1 + s tp)) with tp = tz / 16 and unity gain at 4 / tz"""
    r, c1 = 10e3, 25e-12
    c2 = c1 / 15
    zero = r * c1
    unity = 4 / zero
    gain = unity ** 2 / 4
    kpd = factors_for(gain * (c1 + c2))
    return loop.Loop(kpd=kpd, gm=20e-6, pulse_width=0.625e-9, t_ref=T_REF, kvco=265e6, r=r, c1=c1, c2=c2,
                     delay=delay), unity


# margin and unity gain
def test_margin_of_a_loop_with_its_zero_and_pole_a_factor_4_either_side():
    print("margin of a hand-worked loop")
    shape, unity = shaped_loop()
    pm, found = loop.margin(shape)
    assert found == pytest.approx(unity / (2 * math.pi), rel=1e-6)
    assert pm == pytest.approx(math.degrees(math.atan(4) - math.atan(0.25)), abs=1e-3)
    assert pm == pytest.approx(61.93, abs=0.01)


def test_delay_takes_its_phase_from_the_margin():
    print("margin with 3 ns of delay")
    shape, unity = shaped_loop(delay=3e-9)
    pm, found = loop.margin(shape)
    assert found == pytest.approx(unity / (2 * math.pi), rel=1e-6)
    assert pm == pytest.approx(61.93 - math.degrees(unity * 3e-9), abs=0.01)


def test_open_loop_magnitude_is_one_at_the_unity_frequency():
    shape, unity = shaped_loop()
    assert abs(loop.open_loop(shape, unity / (2 * math.pi))) == pytest.approx(1.0, rel=1e-9)


def test_kpd_is_converted_to_volts_per_radian_of_output_phase():
    shape = loop.Loop(kpd=1.37e10, gm=20e-6, pulse_width=0.625e-9, t_ref=T_REF, kvco=265e6, r=10e3, c1=25e-12,
                      c2=1.7e-12, delay=0.0)
    # 13.7 mV/ps over 6.4 GHz is 0.341 V/rad
    assert shape.kpd_rad == pytest.approx(1.37e10 / (2 * math.pi * 6.4e9), rel=1e-12)
    assert shape.kcp == pytest.approx(2.5e-6, rel=1e-12)


def test_doubling_the_gain_moves_the_unity_frequency():
    low, _ = shaped_loop()
    high = loop.Loop(**{**low.__dict__, "gm": 2 * low.gm})
    assert loop.margin(high)[1] > 1.3 * loop.margin(low)[1]


# closed loop and bandwidth
def second_order(zeta, natural):
    """C2 negligible, no delay: H = (2 zeta wn s + wn^2) / (s^2 + 2 zeta wn s + wn^2)"""
    r, c1, c2 = 10e3, 25e-12, 1e-20
    zero = 2 * zeta / natural
    r = zero / c1
    kpd = factors_for(natural ** 2 * (c1 + c2))
    return loop.Loop(kpd=kpd, gm=20e-6, pulse_width=0.625e-9, t_ref=T_REF, kvco=265e6, r=r, c1=c1, c2=c2, delay=0.0)


@pytest.mark.parametrize("zeta", [0.5, 0.7071, 1.0])
def test_bandwidth_of_a_second_order_loop(zeta):
    print(f"bandwidth at zeta {zeta}")
    natural = 2 * math.pi * 2e6
    a = 1 + 2 * zeta ** 2
    expected = natural * math.sqrt(a + math.sqrt(a * a + 1)) / (2 * math.pi)
    assert loop.bandwidth(second_order(zeta, natural)) == pytest.approx(expected, rel=1e-4)


def test_closed_loop_and_noise_transfers_at_their_ends():
    shape, _ = shaped_loop(delay=1e-9)
    low, high = 1e3, 5e9
    transfer = loop.noise_transfer(shape, np.array([low, high]))
    assert abs(loop.closed_loop(shape, low)) == pytest.approx(1.0, abs=1e-4)
    assert transfer["reference"][0] == pytest.approx(RATIO, rel=1e-4)
    assert transfer["detector"][0] == pytest.approx(1 / shape.kpd_rad, rel=1e-4)
    assert transfer["pump"][0] == pytest.approx(1 / (shape.kpd_rad * shape.kcp), rel=1e-4)
    # resistor noise is shaped: rising from DC to the loop's unity gain, falling above
    unity = loop.margin(shape)[1]
    filtered = loop.noise_transfer(shape, np.array([low, unity, high]))["filter"]
    assert filtered[0] < 1e-2 * filtered[1]
    assert filtered[2] < 1e-2 * filtered[1]
    assert transfer["vco"][0] < 1e-4
    assert transfer["vco"][1] == pytest.approx(1.0, abs=1e-3)
    assert transfer["reference"][1] < 1e-3


def test_resistor_noise_peaks_near_the_loop_bandwidth():
    shape, unity = shaped_loop()
    f = np.logspace(3, 9, 601)
    peak = f[np.argmax(loop.noise_transfer(shape, f)["filter"])]
    assert 0.3 < peak / (unity / (2 * math.pi)) < 3


# step response
def test_step_starts_at_the_step_and_settles_to_zero():
    print("step response of the plan's loop")
    plan = loop.Loop(kpd=1.37e10, gm=20e-6, pulse_width=0.625e-9, t_ref=T_REF, kvco=265e6, r=10e3, c1=25e-12,
                     c2=1.7e-12, delay=1.5e-9)
    times = np.arange(0, 3e-6, T_REF)
    response = loop.step(plan, times, 10e-12)
    assert response[0] == pytest.approx(10e-12, rel=1e-12)
    assert 0 < response[1] < 10e-12
    assert abs(response[-1]) < 1e-3 * 10e-12
    assert np.all(np.abs(response) <= 10e-12 * 1.0001)
    # the sign follows the step
    assert loop.step(plan, times[:3], -10e-12)[1] == pytest.approx(-response[1], rel=1e-12)


def test_first_cycle_of_the_step_by_hand():
    """With R C2 tiny the charge lands on C1 + C2 at once and the tank integrates it"""
    kvco, gm, kpd, width, delay = 265e6, 20e-6, 1.37e10, 0.625e-9, 1.5e-9
    c1, c2 = 25e-12, 1e-15
    fast = loop.Loop(kpd=kpd, gm=gm, pulse_width=width, t_ref=T_REF, kvco=kvco, r=1.0, c1=c1, c2=c2, delay=delay)
    step_s = 10e-12
    charge = gm * kpd * step_s * width
    end = delay + width / 2
    # ramp during the pulse, then flat to the next edge
    area = charge / (c1 + c2) * (width / 2 + (T_REF - end))
    expected = step_s - kvco / (RATIO / T_REF) * area
    assert loop.step(fast, [0.0, T_REF], step_s)[1] == pytest.approx(expected, rel=1e-6)


def test_step_times_read_the_edge_at_or_before_them():
    plan, _ = shaped_loop(delay=1e-9)
    values = loop.step(plan, [0.0, 0.5 * T_REF, T_REF, 1.5 * T_REF], 10e-12)
    assert values[0] == values[1]
    assert values[2] == values[3]
    assert values[2] != values[0]


def test_step_rejects_a_pulse_outside_the_cycle():
    late, _ = shaped_loop(delay=4.9e-9)
    with pytest.raises(ValueError):
        loop.step(late, [0.0, T_REF], 10e-12)


def test_negative_or_missing_factors_raise():
    with pytest.raises(ValueError):
        loop.Loop(kpd=-1.37e10, gm=20e-6, pulse_width=0.625e-9, t_ref=T_REF, kvco=265e6, r=10e3, c1=25e-12,
                  c2=1.7e-12, delay=0.0)
    with pytest.raises(ValueError):
        loop.Loop(kpd=1.37e10, gm=20e-6, pulse_width=0.625e-9, t_ref=T_REF, kvco=float("nan"), r=10e3,
                  c1=25e-12, c2=1.7e-12, delay=0.0)


# parameters and lock range
def table(frequencies_at_ends):
    """Parameters with bands linear in vctrl between the window's ends"""
    voltages = [0.0, 0.3, 0.6, 0.9, 1.2]
    parameters = {"vdd": 1.2, "vmid": 0.6, "window_low": 0.3, "window_high": 0.9, "vco_v": voltages,
                  "kpd_v_per_s": 1.37e10, "pump_gm": 20e-6, "pulse_width_s": 0.625e-9, "pulse_delay_s": 1.2e-9,
                  "filter_r": 10e3, "filter_c1": 25e-12, "filter_c2": 1.7e-12}
    for band in range(16):
        low, high = frequencies_at_ends.get(band, (5.0e9 + band, 5.1e9 + band))
        slope = (high - low) / 0.6
        parameters[f"vco_f_{band}"] = [low + slope * (v - 0.3) for v in voltages]
    return parameters


def test_lock_range_takes_every_band_crossing_inside_the_window():
    print("lock range over three crossing bands")
    parameters = table({6: (6.385e9, 6.52e9), 7: (6.33e9, 6.46e9), 8: (6.28e9, 6.415e9), 5: (6.44e9, 6.58e9)})
    low, high = loop.lock_range_ends(parameters)
    assert low == pytest.approx(0.3 + 0.6 * (6.4e9 - 6.385e9) / 0.135e9, abs=1e-6)
    assert high == pytest.approx(0.3 + 0.6 * (6.4e9 - 6.28e9) / 0.135e9, abs=1e-6)
    assert [band for band, _ in loop.lock_points(parameters)] == [6, 7, 8]


def test_from_parameters_takes_the_slope_of_the_band_crossing_nearest():
    parameters = table({6: (6.385e9, 6.52e9), 7: (6.33e9, 6.47e9)})
    low, high = loop.lock_range_ends(parameters)
    assert loop.from_parameters(parameters, low).kvco == pytest.approx(0.135e9 / 0.6, rel=1e-9)
    assert loop.from_parameters(parameters, high).kvco == pytest.approx(0.14e9 / 0.6, rel=1e-9)
    assert loop.from_parameters(parameters, low).delay == pytest.approx(1.2e-9 + 0.3125e-9, rel=1e-12)


def test_slope_follows_the_segment_of_the_table():
    parameters = table({})
    parameters["vco_f_3"] = [6.0e9, 6.1e9, 6.3e9, 6.4e9, 6.45e9]
    assert loop.tuning(parameters, 3, 0.45) == pytest.approx((6.2e9, 0.2e9 / 0.3))
    assert loop.tuning(parameters, 3, 0.75)[1] == pytest.approx(0.1e9 / 0.3)
    # a table point takes the segment below it, as the real-number model does
    assert loop.tuning(parameters, 3, 0.6)[1] == pytest.approx(0.2e9 / 0.3)


def test_no_band_at_6g4_raises():
    with pytest.raises(ValueError):
        loop.lock_range_ends(table({}))
