import os
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "sim"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import divider_margin  # noqa: E402
import measure  # noqa: E402

F_IN = 7.0e9
VDD = 1.2


def square(frequency, time, phase=0.1):
    return VDD * (np.mod(time * frequency + phase, 1.0) < 0.5)


WARM = 16


def divider_waves(div400_ratio=16, fb_ratio=32, drop=None):
    """Clock and outputs sampled at 40 points a clock cycle; drop removes one clock cycle"""
    period = 1.0 / F_IN
    cycles = WARM + divider_margin.COUNTED_CYCLES + 2 * fb_ratio + 2
    time = np.arange(cycles * 40 + 1) * period / 40
    clock = square(F_IN, time)
    if drop is not None:
        clock[(time >= (drop - 0.2) * period) & (time < (drop + 0.6) * period)] = 0.0
    return {"time": time, "clk_cmos": clock, "div400": square(F_IN / div400_ratio, time, 0.3),
            "fb": square(F_IN / fb_ratio, time, 0.7)}, period


# edge counts of the divider path
def test_a_working_divider_counts_every_ratio():
    print("counting a clean divide by 16 and 32")
    data, period = divider_waves()
    counts = divider_margin.count_outputs(data, VDD, period, WARM)
    assert counts == {"clk_cmos": 64, "div400": [16] * 4, "fb": [32] * 2}
    assert divider_margin.divides(counts)


def test_swapped_outputs_fail():
    print("counting outputs swapped between 16 and 32")
    data, period = divider_waves(div400_ratio=32, fb_ratio=16)
    assert not divider_margin.divides(divider_margin.count_outputs(data, VDD, period, WARM))


def test_a_divide_by_two_error_fails():
    print("counting a first stage that divides by four")
    data, period = divider_waves(div400_ratio=32, fb_ratio=64)
    assert not divider_margin.divides(divider_margin.count_outputs(data, VDD, period, WARM))


def test_a_dropped_clock_cycle_fails():
    print("counting a clock with one cycle missing")
    data, period = divider_waves(drop=WARM + 20)
    counts = divider_margin.count_outputs(data, VDD, period, WARM)
    assert counts["clk_cmos"] == 63
    assert not divider_margin.divides(counts)


def test_one_long_output_period_fails():
    print("counting an fb period of 33 clock cycles")
    data, period = divider_waves()
    late = data["time"] > (WARM + 40) * period
    data["fb"][late] = square(F_IN / 32, data["time"][late] - period, 0.7)
    counts = divider_margin.count_outputs(data, VDD, period, WARM)
    assert 33 in counts["fb"]
    assert not divider_margin.divides(counts)


def test_cycles_between_rounds_each_output_period():
    assert divider_margin.cycles_between([3.5, 19.5, 35.5], 1.0) == [16, 16]
    assert divider_margin.cycles_between([3.5, 35.5, 51.5], 1.0) == [32, 16]
    assert divider_margin.cycles_between([3.0, 19.2, 34.9], 1.0) == [16, 16]
    assert divider_margin.cycles_between([3.0, 19.2, 36.0], 1.0) == [16, 17]


def test_cycles_between_needs_a_period():
    with pytest.raises(measure.MeasureError):
        divider_margin.cycles_between([3.5, 19.5], 0.0)


def test_output_delay_drift_near_a_clock_edge_still_divides():
    print("counting an fb whose edges drift across a clock edge")
    data, period = divider_waves()
    time = data["time"]
    drift = 0.1 * period * (time - time[0]) / (time[-1] - time[0])
    data["fb"] = square(F_IN / 32, time - drift, 0.5)
    assert divider_margin.divides(divider_margin.count_outputs(data, VDD, period, WARM))


def test_a_missing_count_is_an_error():
    with pytest.raises(measure.MeasureError):
        divider_margin.divides({"clk_cmos": 64, "div400": [16] * 4})


def test_a_short_waveform_is_an_error():
    data, period = divider_waves()
    short = {name: values[:400] for name, values in data.items()}
    with pytest.raises(measure.MeasureError):
        divider_margin.count_outputs(short, VDD, period, WARM)


# search
def limit_at(limit, trials):
    def works(frequencies):
        trials.append(list(frequencies))
        return [frequency <= limit for frequency in frequencies]
    return works


def test_search_finds_a_known_limit():
    print("searching a divider that works up to 7.7 GHz, three probes a round")
    trials = []
    low, high, record = divider_margin.search(limit_at(7.7e9, trials), 3.5e9, 10.5e9, 4)
    assert len(trials) == 4 and all(len(round_) == 3 for round_ in trials)
    assert len(record) == 12
    assert low <= 7.7e9 < high
    assert high - low == pytest.approx(7e9 / 256)


def test_search_matches_the_bisection_it_replaced():
    print("three rounds of three probes against six bisection steps")
    for limit in (5.0e9, 6.8e9, 7.7e9, 9.9e9):
        low, high, _ = divider_margin.search(limit_at(limit, []), 3.5e9, 10.5e9, 3)
        assert high - low == pytest.approx(7e9 / 64)
        assert low <= limit < high


def test_search_keeps_the_first_failure_when_passes_are_not_monotonic():
    print("a pass above a failure is not taken")
    low, high, _ = divider_margin.search(lambda points: [True, False, True], 4e9, 8e9, 1)
    assert (low, high) == (5e9, 6e9)


def test_search_that_never_works_stays_at_the_bottom():
    low, high, record = divider_margin.search(lambda points: [False] * len(points), 3.5e9, 10.5e9, 2)
    assert low == 3.5e9
    assert not any(passed for _, passed in record)


def test_search_refuses_a_swapped_bracket_no_rounds_or_short_answers():
    with pytest.raises(measure.MeasureError):
        divider_margin.search(lambda points: [True] * len(points), 10.5e9, 3.5e9, 3)
    with pytest.raises(measure.MeasureError):
        divider_margin.search(lambda points: [True] * len(points), 3.5e9, 10.5e9, 0)
    with pytest.raises(measure.MeasureError):
        divider_margin.search(lambda points: [True], 3.5e9, 10.5e9, 2)


# margin
def test_margin_in_both_orders():
    assert divider_margin.margin_pct(7.7e9, 7.0e9) == pytest.approx(10.0)
    assert divider_margin.margin_pct(7.0e9, 7.7e9) == pytest.approx(-100.0 / 11)


def test_margin_refuses_garbled_frequencies():
    with pytest.raises(measure.MeasureError):
        divider_margin.margin_pct(float("nan"), 7.0e9)
    with pytest.raises(measure.MeasureError):
        divider_margin.margin_pct(7.7e9, 0.0)
