import os
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "sim"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import divider_margin  # noqa: E402
import measure  # noqa: E402
import ngspice  # noqa: E402

F_IN = 7.0e9
VDD = 1.2


def square(frequency, time, phase=0.1):
    return VDD * (np.mod(time * frequency + phase, 1.0) < 0.5)


WARM = 16


def divider_waves(div400_ratio=16, fb_ratio=32, drop=None, cycles=None, clock_phase=0.1, fb_phase=0.7):
    """Clock and outputs sampled at 40 points a clock cycle; drop removes one clock cycle"""
    period = 1.0 / F_IN
    cycles = cycles or WARM + divider_margin.COUNTED_CYCLES + 2 * fb_ratio + 2
    time = np.arange(cycles * 40 + 1) * period / 40
    clock = square(F_IN, time, clock_phase)
    if drop is not None:
        clock[(time >= (drop - 0.2) * period) & (time < (drop + 0.6) * period)] = 0.0
    return {"time": time, "clk_cmos": clock, "div400": square(F_IN / div400_ratio, time, 0.3),
            "fb": square(F_IN / fb_ratio, time, fb_phase)}, period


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


def test_the_run_span_holds_every_judged_edge():
    print("a clean divider cut where the run stops, at 8 clock and 32 fb phases")
    for clock_phase in np.arange(8) / 8:
        for fb_phase in np.arange(32) / 32:
            data, period = divider_waves(cycles=WARM + divider_margin.SPAN_CYCLES, clock_phase=clock_phase,
                                         fb_phase=fb_phase)
            counts = divider_margin.count_outputs(data, VDD, period, WARM)
            assert divider_margin.divides(counts), (clock_phase, fb_phase, counts)


def test_a_shorter_run_fails_or_refuses_a_clean_divider():
    print("a clean divider cut one cycle after the counted clock, and after half the span")
    data, period = divider_waves(cycles=WARM + divider_margin.COUNTED_CYCLES + 2)
    counts = divider_margin.count_outputs(data, VDD, period, WARM)
    assert counts["clk_cmos"] == 64 and len(counts["fb"]) < 2
    assert not divider_margin.divides(counts)
    data, period = divider_waves(cycles=WARM + divider_margin.SPAN_CYCLES // 2)
    with pytest.raises(measure.MeasureError):
        divider_margin.count_outputs(data, VDD, period, WARM)


def test_the_deck_stops_at_the_end_of_the_span():
    print("the deck's stop at 7 GHz")
    text, stop = divider_margin.divider_deck("* header\n", [], F_IN, 0.7, 0.5, "span")
    cycles = divider_margin.warm_cycles(F_IN) + divider_margin.SPAN_CYCLES
    assert divider_margin.warm_cycles(F_IN) == 210 and divider_margin.SPAN_CYCLES == 98
    assert stop == pytest.approx(cycles / F_IN)
    assert f"tran {1 / F_IN / 50:.6g} {stop:.6g} 0" in text and "stop after" not in text
    text, _ = divider_margin.divider_deck("* header\n", [], F_IN, 0.7, 0.5, "span", level=0.6, steps=25)
    assert f"tran {1 / F_IN / 25:.6g} {stop:.6g} 0" in text and "stop after" in text
    with pytest.raises(measure.MeasureError):
        divider_margin.divider_deck("* header\n", [], F_IN, 0.7, 0.5, "span", steps=0)
    _, longer = divider_margin.divider_deck("* header\n", [], F_IN, 0.7, 0.5, "span", 129)
    assert longer == pytest.approx((210 + 129) / F_IN)
    with pytest.raises(measure.MeasureError):
        divider_margin.divider_deck("* header\n", [], F_IN, 0.7, 0.5, "span", divider_margin.SPAN_CYCLES - 1)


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


def test_search_takes_a_round_that_stops_at_its_failure():
    print("a round that stops after its first failure, at each of three probes")
    for failure in range(3):
        low, high, record = divider_margin.search(lambda points: [True] * failure + [False], 4e9, 8e9, 1)
        assert (low, high) == ([4e9, 5e9, 6e9][failure], [5e9, 6e9, 7e9][failure])
        assert record == [(5e9 + 1e9 * index, index < failure) for index in range(failure + 1)]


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
    with pytest.raises(measure.MeasureError):
        divider_margin.search(lambda points: [], 3.5e9, 10.5e9, 2)


def test_search_refuses_a_round_that_stops_without_a_failure_or_runs_over():
    for answer in ([True, True], [True], [True, True, False, False], [False, True, True, True]):
        with pytest.raises(measure.MeasureError):
            divider_margin.search(lambda points: answer, 3.5e9, 10.5e9, 2)


# probes of a round
def divider_limited_at(monkeypatch, limit):
    asked = []

    def run_one(self, frequency, name):
        asked.append(frequency)
        return frequency <= limit, frequency * 1e-13, 1.0
    monkeypatch.setattr(divider_margin.Divider, "run_one", run_one)
    return divider_margin.Divider("* header\n", [], VDD, "unused", 0.7, 0.5), asked


def test_a_round_runs_its_probes_up_to_the_first_failure(monkeypatch):
    print("a divider that works up to 6.0 GHz, probed at 5.5, 6.5 and 7.5 GHz")
    divider, asked = divider_limited_at(monkeypatch, 6.0e9)
    assert divider.works([5.5e9, 6.5e9, 7.5e9]) == [True, False]
    assert sorted(asked) == [5.5e9, 6.4e9, 6.5e9]
    assert divider.nominal == (False, pytest.approx(6.4e-4))
    assert divider.runs == 3 and divider.seconds == 3.0
    # the next round has no 6.4 GHz run
    assert divider.works([5.6e9, 5.8e9, 5.9e9]) == [True, True, True]
    assert divider.runs == 6 and asked.count(6.4e9) == 1


def test_a_round_whose_first_probe_fails_takes_one_run_and_the_6p4_ghz_run(monkeypatch):
    print("a divider that works up to 6.45 GHz, probed at 6.5, 7.5 and 8.5 GHz")
    divider, asked = divider_limited_at(monkeypatch, 6.45e9)
    assert divider.works([6.5e9, 7.5e9, 8.5e9]) == [False]
    assert sorted(asked) == [6.4e9, 6.5e9]
    assert divider.nominal == (True, pytest.approx(6.4e-4))


def test_the_search_on_rounds_that_stop_finds_the_same_limit(monkeypatch):
    print("the bench's search with rounds that stop at a failure, against rounds of three")
    for limit, runs in ((5.0e9, 7), (6.8e9, 9), (7.7e9, 9), (9.9e9, 10)):
        divider, asked = divider_limited_at(monkeypatch, limit)
        low, high, record = divider_margin.search(divider.works, 3.5e9, 10.5e9, 3)
        *bracket, nine = divider_margin.search(limit_at(limit, []), 3.5e9, 10.5e9, 3)
        assert (low, high) == tuple(bracket)
        assert len(asked) == runs and [point for point, _ in record] == [point for point in asked if point != 6.4e9]
        assert set(record) <= set(nine)


# margin
def test_margin_in_both_orders():
    assert divider_margin.margin_pct(7.7e9, 7.0e9) == pytest.approx(10.0)
    assert divider_margin.margin_pct(7.0e9, 7.7e9) == pytest.approx(-100.0 / 11)


def test_margin_refuses_garbled_frequencies():
    with pytest.raises(measure.MeasureError):
        divider_margin.margin_pct(float("nan"), 7.0e9)
    with pytest.raises(measure.MeasureError):
        divider_margin.margin_pct(7.7e9, 0.0)


# judged stop in ngspice
def wave(ratio, delay):
    """A sine that rises through VDD / 2 every ratio input cycles from delay cycles on, with no time step breakpoints"""
    return f"sin({VDD / 2} {VDD / 2} {F_IN / ratio:.9g} 0 0 {-360.0 * delay / ratio:.6g})"


def judged_run(folder, div400=(16, 0.4), fb=(32, 0.3), level=VDD / 2, span=divider_margin.SPAN_CYCLES):
    """The deck's judged stop on sources for clk_cmos, div400 and fb, each (ratio, delay in cycles) or None"""
    period = 1.0 / F_IN
    stop = (divider_margin.warm_cycles(F_IN) + span) * period
    lines = ["judged stop on sine sources", f"VCLOCK clk_cmos 0 {wave(1, 0.2)}"]
    lines += [f"V{node} {node} 0 {wave(*shape) if shape else 0}" for node, shape in (("div400", div400), ("fb", fb))]
    lines += [".control", "save v(clk_cmos) v(div400) v(fb)"]
    lines += divider_margin.judged_stop(F_IN, period / divider_margin.STEPS_PER_CYCLE, stop, level)
    lines += ["wrdata judged.txt v(clk_cmos) v(div400) v(fb)", ".endc", ".end"]
    print(f"judged stop, div400 {div400}, fb {fb}", flush=True)
    ngspice.run("\n".join(lines) + "\n", str(folder), "judged")
    return measure.read_wrdata(os.path.join(str(folder), "judged.txt"), ["clk_cmos", "div400", "fb"]), period, stop


def test_a_clean_divider_stops_two_cycles_after_its_last_judged_edge(tmp_path):
    warm = divider_margin.warm_cycles(F_IN)
    # fb phases with an edge just before, on and just after the warm-up's end
    for delay in (0.3, 7.6, 17.2, 17.8, 18.4, 31.7):
        data, period, stop = judged_run(tmp_path, fb=(32, delay))
        counts = divider_margin.count_outputs(data, VDD, period, warm)
        assert divider_margin.divides(counts), (delay, counts)
        edges = measure.crossings(data["time"], data["fb"], VDD / 2)
        last = edges[edges >= (warm + 0.5) * period][2]
        end = data["time"][-1]
        assert last < end <= last + (divider_margin.CHECK_CYCLES + 0.25) * period, (delay, last / period, end / period)
        assert end < stop - period / 2


def test_the_stop_waits_for_a_third_fb_edge_that_sits_on_the_start(tmp_path):
    warm = divider_margin.warm_cycles(F_IN)
    data, period, _ = judged_run(tmp_path, fb=(32, 18.05))
    edges = measure.crossings(data["time"], data["fb"], VDD / 2)
    assert abs(edges[edges > warm * period][0] / period - warm - 0.05) < 0.02
    assert data["time"][-1] > (warm + 96) * period
    assert divider_margin.divides(divider_margin.count_outputs(data, VDD, period, warm))


def test_outputs_without_their_edges_run_the_whole_span(tmp_path):
    warm = divider_margin.warm_cycles(F_IN)
    for div400, fb in (((16, 0.4), None), ((32, 0.4), (16, 0.3)), ((16, 0.4), (48, 0.3))):
        data, period, stop = judged_run(tmp_path, div400=div400, fb=fb)
        assert data["time"][-1] == pytest.approx(stop, rel=1e-6), (div400, fb)
        assert not divider_margin.divides(divider_margin.count_outputs(data, VDD, period, warm))


def test_a_longer_run_without_its_edges_goes_on_past_the_last_check(tmp_path):
    data, period, stop = judged_run(tmp_path, fb=None, span=129)
    assert data["time"][-1] == pytest.approx(stop, rel=1e-6)
    data, period, stop = judged_run(tmp_path, span=129)
    assert data["time"][-1] < (divider_margin.warm_cycles(F_IN) + divider_margin.SPAN_CYCLES) * period


def test_a_level_above_the_outputs_runs_the_whole_span(tmp_path):
    data, _, stop = judged_run(tmp_path, level=1.5 * VDD)
    assert data["time"][-1] == pytest.approx(stop, rel=1e-6)


def test_the_judged_stop_needs_a_level():
    for level in (0.0, -0.6, float("nan")):
        with pytest.raises(measure.MeasureError):
            divider_margin.judged_stop(F_IN, 1 / F_IN / 25, 1e-8, level)
