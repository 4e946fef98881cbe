import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from model import fit  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return os.path.join(CASES, name)


# parameter file
def test_round_trip_keeps_every_value():
    print("parameter file round trip")
    parameters = fit.read(case("fit_valid.txt"))
    assert parameters["pump_gm"] == pytest.approx(21.2e-6)
    assert parameters["vco_v"] == [0.0, 0.3, 0.6, 0.9, 1.2]
    assert len(parameters["vco_f_15"]) == 5


def test_write_then_read_gives_the_same_parameters(tmp_path):
    parameters = fit.read(case("fit_valid.txt"))
    parameters["pump_offset_a"] = -6.31234567e-8
    path = tmp_path / "parameters.txt"
    fit.write(parameters, str(path), "typ_1p20V_27C")
    first = path.read_text().splitlines()[0]
    assert first.startswith("#") and "model/fit.py" in first and "typ_1p20V_27C" in first
    again = fit.read(str(path))
    assert again.keys() == parameters.keys()
    for name, value in parameters.items():
        assert np.allclose(again[name], value, rtol=1e-9, atol=0), name


@pytest.mark.parametrize("name, words", [
    ("fit_missing.txt", "filter_c2"),
    ("fit_garbled.txt", "pump_gm"),
    ("fit_short_band.txt", "vco_f_3"),
])
def test_a_bad_file_raises_and_names_the_line(name, words):
    print(f"bad parameter file {name}")
    with pytest.raises(fit.FitError, match=words):
        fit.read(case(name))


@pytest.mark.parametrize("line", ["pump_gm", "pump_gm 1e-5 2e-5", "pump_gm nan", "pumpgm 1e-5", "vdd 1.2"])
def test_a_garbled_or_repeated_line_raises(tmp_path, line):
    text = open(case("fit_valid.txt")).read()
    text = text.replace("pump_gm 2.12e-05\n", line + "\n" if line != "vdd 1.2" else "pump_gm 2.12e-05\nvdd 1.2\n")
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(fit.FitError):
        fit.read(str(path))


def test_missing_file_raises():
    with pytest.raises(OSError):
        fit.read(case("fit_none.txt"))


def test_write_refuses_a_missing_or_unfinished_value(tmp_path):
    parameters = fit.read(case("fit_valid.txt"))
    del parameters["in_window_s"]
    with pytest.raises(fit.FitError, match="in_window_s"):
        fit.write(parameters, str(tmp_path / "p.txt"))
    parameters = fit.read(case("fit_valid.txt"))
    parameters["kpd_v_per_s"] = float("nan")
    with pytest.raises(fit.FitError):
        fit.write(parameters, str(tmp_path / "p.txt"))


def test_table_voltages_are_the_window_ends_and_middle():
    for vdd in (1.14, 1.2, 1.26):
        voltages = fit.control_voltages(vdd)
        assert len(voltages) == 3
        assert voltages[0] == 0.3 and abs(voltages[-1] - (vdd - 0.3)) < 1e-12
        assert abs(voltages[1] - vdd / 2) < 1e-12
        assert np.all(np.diff(voltages) > 0)


# filter
def network(frequencies, r, c1, c2):
    s = 2j * np.pi * np.asarray(frequencies)
    return 1 / (s * c2 + s * c1 / (1 + s * r * c1))


@pytest.mark.parametrize("r, c1, c2", [(10e3, 25e-12, 1.7e-12), (11e3, 27.5e-12, 1.87e-12), (10e3, 3e-12, 9e-12)])
def test_filter_values_from_an_ideal_network(r, c1, c2):
    print(f"filter of {r:g} Ohm, {c1:g} F, {c2:g} F")
    frequencies = np.logspace(4, 8, 41)
    found = fit.filter_values(frequencies, network(frequencies, r, c1, c2))
    assert found == pytest.approx((r, c1, c2), rel=1e-4)


def test_filter_without_a_series_branch_raises():
    frequencies = np.logspace(4, 8, 41)
    capacitor = 1 / (2j * np.pi * frequencies * 25e-12)
    with pytest.raises(fit.FitError):
        fit.filter_values(frequencies, capacitor)


# detector
def held(leads, amplitude=0.3, zero=-15e-12):
    return amplitude * np.sin(2 * np.pi * 6.4e9 * (np.asarray(leads) - zero))


def test_detector_slope_and_limit_of_a_line():
    print("detector slope of a straight held characteristic")
    leads = [-9e-12, 1e-12, 11e-12, 40e-12, -38e-12]
    helds = [19.2e9 * (lead - 0.5e-12) for lead in leads[:3]] + [0.32, -0.30]
    slope, zero, limit = fit.detector_figures(leads, helds, 3)
    assert slope == pytest.approx(19.2e9, rel=1e-9)
    assert zero == pytest.approx(0.5e-12, abs=1e-15)
    assert limit == pytest.approx(0.32)


def test_detector_slope_of_a_sine_reads_the_chord():
    # a line over +-10 ps of the 6.4 GHz sine reads 2.7 % under its tangent
    leads = [-10e-12, 0.0, 10e-12, 39e-12, -39e-12]
    slope, zero, _ = fit.detector_figures(leads, held(leads, zero=0.0), 3)
    tangent = 0.3 * 2 * math.pi * 6.4e9
    assert slope == pytest.approx(tangent * math.sin(tangent / 0.3 * 10e-12) / (tangent / 0.3 * 10e-12), rel=1e-3)
    assert zero == pytest.approx(0.0, abs=1e-15)


def test_detector_slope_of_a_bent_characteristic_is_taken_at_its_zero():
    # held = 20 mV/ps (x - x0) - 0.4 mV/ps^2 (x - x0)^2, zero at x0 = -4 ps
    print("detector slope at the zero of a bent held characteristic")
    leads = [-10e-12, 0.0, 10e-12, 39e-12, -39e-12]
    bent = [20e9 * (lead + 4e-12) - 0.4e21 * (lead + 4e-12) ** 2 for lead in leads[:3]] + [0.33, -0.34]
    slope, zero, _ = fit.detector_figures(leads, bent, 3)
    assert zero == pytest.approx(-4e-12, abs=1e-16)
    assert slope == pytest.approx(20e9, rel=1e-6)
    # the chord across the three points reads about 16 % low here
    chord = np.polyfit(leads[:3], bent[:3], 1)[0]
    assert chord < 0.9 * slope


def test_detector_limit_takes_the_larger_peak_in_either_order():
    near = [-10e-12, 0.0, 10e-12]
    for peaks in ([0.31, -0.28], [0.28, -0.31]):
        helds = list(held(near, zero=0.0)) + peaks
        assert fit.detector_figures(near + [39e-12, -39e-12], helds, 3)[2] == pytest.approx(0.31)


def test_detector_with_the_held_falling_raises():
    leads = [-25e-12, -15e-12, -5e-12, 24e-12, -54e-12]
    with pytest.raises(fit.FitError, match="falls"):
        fit.detector_figures(leads, -held(leads), 3)


def test_detector_with_the_zero_outside_the_offsets_raises():
    leads = [-25e-12, -15e-12, -5e-12, 24e-12, -54e-12]
    with pytest.raises(fit.FitError, match="outside"):
        fit.detector_figures(leads, held(leads, zero=10e-12), 3)


# divider chain and window
F_IN = 6.4e9


def divided(ratio, cycles=300, phase=0.3):
    """div400 of a chain that passes one input cycle in every ratio / 16, sampled at 40 points a cycle"""
    time = np.arange(cycles * 40 + 1) / (40 * F_IN)
    return {"time": time, "div400": 1.2 * (np.mod(time * F_IN / ratio + phase, 1.0) < 0.5)}


@pytest.mark.parametrize("ratio, share", [(16, 1.0), (32, 0.5), (64, 0.25), (20, 0.8)])
def test_passed_share_of_a_known_chain(ratio, share):
    print(f"div400 every {ratio} input cycles")
    assert fit.passed_share(divided(ratio), 1.2, 1 / F_IN, 30) == pytest.approx(share, abs=0.01)


def test_a_div400_faster_than_its_ratio_raises():
    with pytest.raises(fit.FitError, match="more than"):
        fit.passed_share(divided(8), 1.2, 1 / F_IN, 30)


def test_a_stopped_div400_passes_nothing():
    data = divided(16)
    data["div400"] = np.zeros_like(data["time"])
    assert fit.passed_share(data, 1.2, 1 / F_IN, 30) == 0.0
    with pytest.raises(fit.waveform.MeasureError):
        fit.passed_share({"time": data["time"][:1], "div400": data["div400"][:1]}, 1.2, 1 / F_IN, 30)


def chain_top_with(monkeypatch, limit, share=lambda frequency: 0.5):
    from concurrent.futures import ThreadPoolExecutor
    asked = []

    def chain_run(setting, folder, common, amplitude, frequency, name):
        asked.append(frequency)
        return frequency <= limit, (1.0 if frequency <= limit else share(frequency))
    monkeypatch.setattr(fit, "chain_run", chain_run)
    with ThreadPoolExecutor(4) as pool:
        return fit.chain_top(object(), "unused", 0.6, 0.5, pool.submit), asked


STEP_RATIO = (fit.CHAIN_BRACKET[1] / fit.CHAIN_BRACKET[0]) ** (1 / (fit.CHAIN_PROBES + 1) ** fit.CHAIN_ROUNDS)


def test_chain_top_brackets_a_known_limit(monkeypatch):
    print("a chain that divides up to 7.7 GHz and passes 0.55 of the cycles above")
    (top, share), asked = chain_top_with(monkeypatch, 7.7e9, lambda frequency: 0.55)
    assert len(asked) == fit.CHAIN_ROUNDS * fit.CHAIN_PROBES
    assert top <= 7.7e9 < top * STEP_RATIO * (1 + 1e-9)
    assert STEP_RATIO < 1.04
    assert share == 0.55


def test_chain_share_is_taken_nearest_6p4_ghz(monkeypatch):
    print("a chain that stops just above its 5.1 GHz top and skips cycles higher up")
    (top, share), asked = chain_top_with(monkeypatch, 5.1e9, lambda frequency: 0.0 if frequency < 5.5e9 else
                                         1e9 / frequency * 4)
    assert top <= 5.1e9 < top * STEP_RATIO * (1 + 1e-9)
    failed = [frequency for frequency in asked if frequency > 5.1e9]
    nearest = min(failed, key=lambda frequency: abs(frequency - 6.4e9))
    assert 5.5e9 < nearest and share == pytest.approx(4e9 / nearest)
    # the same chain with its shares the other way round
    (_, share), _ = chain_top_with(monkeypatch, 5.1e9, lambda frequency: 0.0 if frequency >= 5.5e9 else 0.7)
    assert share == 0.0


def test_the_chain_deck_runs_129_cycles_past_the_warm_up():
    print("the chain deck's stop at 7 GHz")
    _, stop = fit.divider_bench.divider_deck("* header\n", [], 7e9, 0.7, 0.5, "chain", fit.CHAIN_SPAN_CYCLES)
    assert fit.CHAIN_SPAN_CYCLES == 129
    assert stop == pytest.approx((210 + 129) / 7e9)


def chain_waves(path, frequency, cycles, div400_ratio=16, fb_ratio=32):
    """A wrdata file of the chain deck's columns at 20 points a cycle over cycles input cycles"""
    time = np.arange(cycles * 20 + 1) / (20 * frequency)
    columns = [np.mod(time * frequency + 0.1, 1.0) < 0.5, np.mod(time * frequency / div400_ratio + 0.3, 1.0) < 0.5,
               np.mod(time * frequency / fb_ratio + 0.7, 1.0) < 0.5]
    columns = [1.2 * column for column in columns] + [np.full(time.shape, -4e-4)]
    np.savetxt(path, np.column_stack([value for column in columns for value in (time, column)]))


def chain_run_with(monkeypatch, tmp_path, first, whole):
    """chain_run at 7 GHz on stand-in runs: first (cycles past the warm-up, div400 ratio, fb ratio) for the deck
    that stops at its judged edges, whole the same for the deck over the whole span"""
    from types import SimpleNamespace
    runs = []

    def run(text, folder, name):
        runs.append((name, "stop after" in text))
        cycles, div400_ratio, fb_ratio = whole if name.endswith("_whole") else first
        chain_waves(os.path.join(folder, name + ".txt"), 7e9, 210 + cycles, div400_ratio, fb_ratio)
        return {}, ""
    monkeypatch.setattr(fit, "run", run)
    setting = SimpleNamespace(header="* header\n", netlist=[], vdd=1.2)
    return fit.chain_run(setting, str(tmp_path), 0.7, 0.5, 7e9, "chain"), runs


def test_a_chain_that_divides_stops_at_its_judged_edges(monkeypatch, tmp_path):
    print("a chain that divides, cut 90 cycles past the warm-up")
    (divides, share), runs = chain_run_with(monkeypatch, tmp_path, (90, 16, 32), (129, 24, 48))
    assert divides and share == 1.0
    assert runs == [("chain", True)]


def test_a_chain_cut_at_its_judged_edges_that_fails_runs_the_whole_span(monkeypatch, tmp_path):
    print("a chain whose fb fails at its judged edges, and passes two of three cycles over the whole span")
    (divides, share), runs = chain_run_with(monkeypatch, tmp_path, (97, 16, 31), (129, 24, 48))
    assert not divides and share == pytest.approx(2 / 3, abs=0.01)
    assert runs == [("chain", True), ("chain_whole", False)]


def test_a_chain_that_ran_its_whole_span_runs_once(monkeypatch, tmp_path):
    print("a chain in a skip mode, run over the whole span")
    (divides, share), runs = chain_run_with(monkeypatch, tmp_path, (129, 32, 64), (129, 16, 32))
    assert not divides and share == pytest.approx(0.5, abs=0.01)
    assert runs == [("chain", True)]


def test_a_chain_run_with_too_few_edges_raises(monkeypatch, tmp_path):
    with pytest.raises(fit.waveform.MeasureError):
        chain_run_with(monkeypatch, tmp_path, (40, 16, 32), (129, 16, 32))


def test_a_round_ends_at_its_first_failure(monkeypatch):
    print("a chain with its top at 5.1 GHz: the first probe of two rounds fails")
    (top, share), asked = chain_top_with(monkeypatch, 5.1e9)
    grid = {step: 4e9 * (11 / 4) ** (step / 27) for step in (3, 6, 7, 9)}
    assert asked == pytest.approx([grid[9], grid[3], grid[6], grid[7]])
    assert top == pytest.approx(grid[6]) and share == 0.5


def test_a_failure_below_6p4_ghz_keeps_a_nearer_probe_of_its_round(monkeypatch):
    print("a bracket of 6.0 to 6.6 GHz whose first probe fails")
    monkeypatch.setattr(fit, "CHAIN_BRACKET", (6.0e9, 6.6e9))
    (top, share), asked = chain_top_with(monkeypatch, 6.1e9, share=lambda frequency: frequency / 1e10)
    first, second = (6.0e9 * 1.1 ** (step / 3) for step in (1, 2))
    assert asked[:2] == pytest.approx([first, second])
    assert share == pytest.approx(second / 1e10)
    # above 6.4 GHz the nearer probe is the first, so its failure ends the round
    monkeypatch.setattr(fit, "CHAIN_BRACKET", (6.5e9, 7.2e9))
    (top, share), asked = chain_top_with(monkeypatch, 6.55e9, share=lambda frequency: frequency / 1e10)
    assert asked[0] == pytest.approx(6.5e9 * (7.2 / 6.5) ** (1 / 3)) and asked[1] < asked[0]
    assert share == pytest.approx(min(frequency for frequency in asked if frequency > 6.55e9) / 1e10)


def test_a_chain_failing_at_the_bottom_of_its_bracket_raises(monkeypatch):
    with pytest.raises(fit.FitError, match="bottom"):
        chain_top_with(monkeypatch, 3.5e9)


def test_a_chain_dividing_over_its_whole_bracket_takes_the_top(monkeypatch):
    (top, share), asked = chain_top_with(monkeypatch, 20e9)
    assert top == fit.CHAIN_BRACKET[1] and share == 1.0
    assert asked[-1] == pytest.approx(fit.CHAIN_BRACKET[1])


def test_a_share_outside_zero_to_one_raises(tmp_path):
    text = open(case("fit_valid.txt")).read().replace("divider_pass_share 0.5\n", "divider_pass_share 1.5\n")
    path = tmp_path / "share.txt"
    path.write_text(text)
    with pytest.raises(fit.FitError, match="divider_pass_share"):
        fit.read(str(path))


def test_window_takes_the_narrower_side_in_either_order():
    assert fit.narrower_side(-1.09e-9, 0.98e-9) == pytest.approx(0.98e-9)
    assert fit.narrower_side(-0.95e-9, 1.2e-9) == pytest.approx(0.95e-9)
    with pytest.raises(fit.FitError):
        fit.narrower_side(0.1e-9, 1e-9)


# decks
class Setting:
    header = "* nokit header\n.param vdd=1.2\n"
    netlist = ["/netlist/all_blocks.spice"]
    vdd = 1.2
    corner = "test"


def test_block_deck_swaps_leaf_includes_for_the_netlist():
    text = fit.block_deck(Setting(), "divider")
    assert "* nokit header" in text
    assert ".include /netlist/all_blocks.spice" in text
    assert "ip/tspc_stage.spice" not in text
    assert "ip/divider.spice" in text
    assert "$ROOT" not in text and "$STDCELL" not in text


def test_block_deck_edit_that_does_not_match_raises():
    with pytest.raises(fit.FitError, match="exactly once"):
        fit.block_deck(Setting(), "tspc_stage", [("set freqs = ( 1 2 )", "set freqs = ( 3 )")])


def test_figures_lose_their_plot_names_but_keep_dotted_names():
    log = "const.early_edge = -9.75e-10\ntran6.skew = -1.019e-12\ndivides_6.4 = 1\ndelay_fb_ps = 852.1\n"
    figures = fit.plain_figures(log)
    assert figures == {"early_edge": -9.75e-10, "skew": -1.019e-12, "divides_6.4": 1.0, "delay_fb_ps": 852.1}


# lock table
class FakeOscillator:
    """Bands 55 MHz apart, band 0 at 6.9 GHz at mid window, 250 MHz/V, counting its runs"""

    def __init__(self, top=6.9e9, step=55e6, gain=250e6):
        self.top, self.step, self.gain, self.runs, self.decks = top, step, gain, [], []

    def frequency(self, band, vctrl):
        return self.top - self.step * band + self.gain * (vctrl - 0.6)

    def simulate(self, header, netlist, points, folder, name, stop=None):
        self.runs += points
        return [{"frequency": self.frequency(band, vctrl)} for band, vctrl in points]

    def simulate_parallel(self, header, netlist, points, folder, name, threads=4, stop=None):
        assert threads <= 2
        return self.simulate(header, netlist, points, folder, name)

    def simulate_bands(self, header, netlist, sweeps, folder, name, threads=2):
        self.decks.append([(vctrl, list(bands)) for vctrl, bands in sweeps])
        results = []
        for vctrl, bands in sweeps:
            self.runs += [(band, vctrl) for band in bands]
            results.append([{"band": band, "vctrl": vctrl, "frequency": self.frequency(band, vctrl),
                             "common_mode": 0.7 - 0.01 * band, "amplitude": 0.5 + vctrl / 10} for band in bands])
        return results


class LockSetting:
    vdd = 1.2
    header = ""
    netlist = []


def lock_table_with(monkeypatch, oscillator):
    monkeypatch.setattr(fit.vco_bench, "simulate", oscillator.simulate)
    monkeypatch.setattr(fit.vco_bench, "simulate_parallel", oscillator.simulate_parallel)
    return fit.lock_table(LockSetting(), "unused")


def test_lock_table_holds_exactly_the_bands_that_reach_6p4_ghz(monkeypatch):
    print("lock table of a synthetic oscillator")
    oscillator = FakeOscillator()
    table = lock_table_with(monkeypatch, oscillator)
    # 6.9 GHz - 55 MHz x band reaches 6.4 GHz within +-75 MHz for bands 8 to 10
    assert sorted(key for key in table if key.startswith("vco_f_")) == ["vco_f_10", "vco_f_8", "vco_f_9"]
    assert table["vco_f_9"] == pytest.approx([oscillator.frequency(9, v) for v in (0.3, 0.6, 0.9)])
    assert len(oscillator.runs) == len(set(oscillator.runs)) < 16
    ends = fit.phase_loop.lock_range_ends(dict(table, window_low=0.3, window_high=0.9))
    # band 8 is at 6.46 GHz at mid window and band 10 at 6.35 GHz
    assert ends == pytest.approx((0.6 - 60e6 / 250e6, 0.6 + 50e6 / 250e6))


# With 35 MHz a band and 75 MHz of tuning each side of mid window, 6.4 GHz lies
# within reach of the bands whose mid-window frequency is 6.325 to 6.475 GHz.
@pytest.mark.parametrize("top, bands", [(6.98e9, (15, 15)), (6.7e9, (7, 10)), (6.37e9, (0, 1))])
def test_lock_table_takes_every_band_that_reaches(monkeypatch, top, bands):
    print(f"band 0 at {top / 1e9:.2f} GHz, 35 MHz a band")
    oscillator = FakeOscillator(top=top, step=35e6)
    table = lock_table_with(monkeypatch, oscillator)
    found = sorted(int(key[6:]) for key in table if key.startswith("vco_f_"))
    assert (found[0], found[-1]) == bands and found == list(range(bands[0], bands[1] + 1))
    for band in found:
        assert table[f"vco_f_{band}"] == pytest.approx([oscillator.frequency(band, v) for v in (0.3, 0.6, 0.9)])
    assert len(oscillator.runs) == len(set(oscillator.runs))


def test_tuning_table_runs_one_band_deck_at_each_voltage(monkeypatch):
    print("tuning table of a synthetic oscillator")
    oscillator = FakeOscillator()
    monkeypatch.setattr(fit.vco_bench, "simulate_bands", oscillator.simulate_bands)
    table, levels = fit.tuning_table(LockSetting(), "unused")
    voltages = fit.control_voltages(LockSetting.vdd)
    assert oscillator.decks == [[(vctrl, list(range(16))) for vctrl in voltages]]
    assert table["vco_v"] == voltages
    for band in (0, 7, 15):
        assert table[f"vco_f_{band}"] == pytest.approx([oscillator.frequency(band, v) for v in (0.3, 0.6, 0.9)])
    assert levels[(12, 0.6)] == pytest.approx((0.58, 0.56))
    assert levels[(3, voltages[2])] == pytest.approx((0.67, 0.59))


def test_tuning_table_with_a_band_that_tunes_down_raises(monkeypatch):
    oscillator = FakeOscillator()
    oscillator.frequency = lambda band, vctrl: 6.9e9 - 55e6 * band + (-1 if band == 5 else 1) * 250e6 * (vctrl - 0.6)
    monkeypatch.setattr(fit.vco_bench, "simulate_bands", oscillator.simulate_bands)
    with pytest.raises(fit.FitError, match="band 5"):
        fit.tuning_table(LockSetting(), "unused")


def test_lock_table_with_a_band_that_tunes_down_raises(monkeypatch):
    oscillator = FakeOscillator(gain=-250e6)
    oscillator.frequency = lambda band, vctrl: 6.9e9 - 55e6 * band - 250e6 * (vctrl - 0.6)
    with pytest.raises(fit.FitError):
        lock_table_with(monkeypatch, oscillator)


# gain factors with the detector's band found meanwhile
def test_gain_factors_locate_the_detector_while_the_blocks_run(monkeypatch, tmp_path):
    print("the pulser and filter start before the lock band is found, the pump after the detector")
    import threading
    started = threading.Event()
    calls = []

    def block(values):
        def run(setting, folder):
            started.set()
            return values
        return run
    monkeypatch.setattr(fit, "pulser", block((6.2e-10, 1.3e-9)))
    monkeypatch.setattr(fit, "loop_filter", block((1e4, 25e-12, 1.7e-12, 3e-9)))
    monkeypatch.setattr(fit, "detector", lambda setting, folder, band, vctrl, limit: calls.append((band, vctrl))
                        or (3e10, 0.43, 0.917))
    monkeypatch.setattr(fit, "pump", lambda setting, folder, common: calls.append(common) or (20e-6, 1e-7))

    def locate():
        assert started.wait(10)
        return 9, 0.487
    factors = fit.gain_factors(object(), str(tmp_path), locate=locate)
    assert calls == [(9, 0.487), 0.917]
    assert factors["kpd_v_per_s"] == 3e10 and factors["held_limit_v"] == 0.43 and factors["held_common_v"] == 0.917
    assert factors["pump_gm"] == 20e-6 and factors["pulse_width_s"] == 6.2e-10 and factors["filter_c2"] == 1.7e-12


def test_gain_factors_at_a_given_band(monkeypatch, tmp_path):
    calls = []
    for name, values in (("pulser", (6e-10, 1e-9)), ("loop_filter", (1e4, 2e-11, 2e-12, 3e-9))):
        monkeypatch.setattr(fit, name, lambda setting, folder, values=values: values)
    monkeypatch.setattr(fit, "detector", lambda setting, folder, band, vctrl, limit: calls.append((band, vctrl, limit))
                        or (3e10, 0.43 if limit else None, 0.95))
    monkeypatch.setattr(fit, "pump", lambda setting, folder, common: calls.append(common) or (2e-5, 0.0))
    factors = fit.gain_factors(object(), str(tmp_path), 8, 0.576)
    assert calls == [(8, 0.576, True), 0.95] and factors["held_limit_v"] == 0.43
    calls.clear()
    factors = fit.gain_factors(object(), str(tmp_path), 8, 0.576, limit=False)
    assert calls == [(8, 0.576, False), 0.95] and "held_limit_v" not in factors
    assert factors["kpd_v_per_s"] == 3e10 and factors["held_common_v"] == 0.95


def test_detector_figures_without_peak_points_give_no_limit():
    leads = [-10e-12, 0.0, 10e-12]
    helds = [-0.2, 0.1, 0.4]
    with_peaks = fit.detector_figures(leads + [39e-12, -39e-12], helds + [0.43, -0.44], 3)
    without = fit.detector_figures(leads, helds, 3)
    assert without[2] is None and with_peaks[2] == pytest.approx(0.44)
    assert without[:2] == pytest.approx(with_peaks[:2])


class PumpSetting:
    header = "* nokit header\n.param vdd=1.2\n"
    netlist = ["/netlist/all_blocks.spice"]
    vdd = 1.2


def test_pump_runs_at_the_held_common_mode(monkeypatch, tmp_path):
    decks = []

    def run(text, folder, name):
        decks.append(text)
        return {"q_low": -1e-15, "q_zero": 2e-17, "q_high": 1e-15}, ""
    monkeypatch.setattr(fit, "run", run)
    gm, offset = fit.pump(PumpSetting(), str(tmp_path), 0.9312)
    assert ".param cm=0.9312\n" in decks[0]
    assert gm == pytest.approx(2e-15 / (0.625e-9 * 0.04))
    with pytest.raises(fit.FitError, match="supply"):
        fit.pump(PumpSetting(), str(tmp_path), 1.3)


# held common mode
def held_run(swap=False, drop=None):
    """A tank sine, one reference edge at 1.0 ns, and hold nodes 40 mV apart on a common mode rising 0.1 V/ns"""
    time = np.arange(0, 3001) * 1e-12
    common = 0.8 + 0.1 * time / 1e-9
    data = {"time": time, "p": 0.7 + 0.2 * np.sin(2 * np.pi * 6.4e9 * time),
            "n": 0.7 - 0.2 * np.sin(2 * np.pi * 6.4e9 * time),
            "ref": np.clip((time - 0.99e-9) / 0.02e-9, 0, 1) * 1.2,
            "sp": common + 0.02, "sn": common - 0.02}
    if swap:
        data["sp"], data["sn"] = data["sn"], data["sp"]
    if drop:
        del data[drop]
    return data


def test_held_common_mode_at_the_held_instant():
    print("held common mode 1.2 ns after the reference edge")
    edge, lead, held, common = fit.held_against_lead(held_run(), 1.2)
    assert edge == pytest.approx(1.0e-9, abs=1e-15)
    # 0.8 V + 0.1 V/ns x 2.2 ns
    assert common == pytest.approx(1.02, abs=1e-6)
    assert held == pytest.approx(0.04, abs=1e-9)
    # the nearest falling crossing of the sine is 6.5 periods in
    assert lead == pytest.approx(6.5 / 6.4e9 - 1.0e-9, abs=1e-14)
    _, _, swapped, same = fit.held_against_lead(held_run(swap=True), 1.2)
    assert swapped == pytest.approx(-0.04, abs=1e-9) and same == pytest.approx(1.02, abs=1e-6)


@pytest.mark.parametrize("drop", ["sn", "sp", "ref"])
def test_held_common_mode_without_a_vector_raises(drop):
    with pytest.raises(fit.FitError, match=drop):
        fit.held_against_lead(held_run(drop=drop), 1.2)


def test_common_mode_at_the_zero_in_either_order():
    leads, commons = [-10e-12, 0.0, 10e-12], [0.91, 0.92, 0.93]
    assert fit.common_at_zero(leads, commons, 5e-12) == pytest.approx(0.925)
    assert fit.common_at_zero(leads[::-1], commons[::-1], -5e-12) == pytest.approx(0.915)


@pytest.mark.parametrize("leads, commons, zero", [
    ([0.0], [0.92], 0.0),
    ([0.0, 0.0], [0.92, 0.93], 0.0),
    ([-10e-12, 10e-12], [0.92, float("nan")], 0.0),
    ([-10e-12, 10e-12], [0.92], 0.0),
    ([-10e-12, 10e-12], [0.92, 0.93], 25e-12),
])
def test_common_mode_without_data_around_the_zero_raises(leads, commons, zero):
    with pytest.raises(fit.FitError):
        fit.common_at_zero(leads, commons, zero)


# oscillator start
def growing_sine(start, enable=100e-9, stop=1e-6, amplitude=0.5, frequency=1e9, steps=20, rising=True):
    """A sine at 20 steps a cycle whose amplitude grows past half its end value at start, and an enable edge"""
    time = np.arange(int(stop * frequency * steps) + 1) / (frequency * steps)
    envelope = amplitude / (1 + np.exp(-(time - start) / 10e-9))
    difference = envelope * np.sin(2 * np.pi * frequency * time)
    edge = np.clip((time - enable) / 50e-12 + 0.5, 0, 1) * 1.2
    return {"time": time, "p": 0.7 + difference / 2, "n": 0.7 - difference / 2,
            "enable": edge if rising else 1.2 - edge}


@pytest.mark.parametrize("start", [400e-9, 700e-9])
def test_start_delay_of_a_growing_sine(start):
    print(f"synthetic start {start * 1e9:.0f} ns, enable at 100 ns")
    delay, final = fit.start_delay(growing_sine(start), 1.2, fraction=0.5)
    # half amplitude is first reached within a cycle of the envelope's midpoint
    assert delay == pytest.approx(start - 100e-9, abs=1.5e-9)
    assert final == pytest.approx(0.5, rel=1e-3)


def test_start_delay_takes_a_quarter_unless_told():
    # the logistic envelope reaches a quarter 11 ns before its midpoint
    assert fit.START_FRACTION == 0.25
    delay, _ = fit.start_delay(growing_sine(400e-9), 1.2)
    assert delay == pytest.approx(300e-9 - 10e-9 * math.log(3), abs=1.5e-9)


@pytest.mark.parametrize("data, words", [
    (dict(growing_sine(400e-9), p=np.full(20001, 0.7), n=np.full(20001, 0.69)), "did not start"),
    (growing_sine(990e-9), "did not start|still moves"),
    (growing_sine(400e-9, rising=False), "enable"),
    (growing_sine(50e-9), "not quiet"),
    (growing_sine(400e-9, enable=0.5e-9), "not quiet"),
])
def test_start_that_cannot_be_read_raises(data, words):
    with pytest.raises(fit.FitError, match=words):
        fit.start_delay(data, 1.2)


def test_start_above_the_final_amplitude_raises():
    with pytest.raises(fit.FitError, match="never reaches"):
        fit.start_delay(growing_sine(400e-9), 1.2, fraction=1.5)


@pytest.mark.parametrize("change", ["nan", "reversed", "missing", "short"])
def test_garbled_start_run_raises(change):
    data = growing_sine(400e-9)
    if change == "nan":
        data["p"][5000] = np.nan
    elif change == "reversed":
        data["time"] = data["time"][::-1].copy()
    elif change == "missing":
        del data["enable"]
    else:
        data["n"] = data["n"][:-10]
    with pytest.raises(fit.FitError):
        fit.start_delay(data, 1.2)


def test_start_run_reads_its_file_in_column_order(monkeypatch, tmp_path):
    print("start run from a written file, then from a garbled one")
    data = growing_sine(400e-9)
    columns = []
    for name in fit.START_COLUMNS:
        columns += [data["time"], data[name]]

    class StartSetting(PumpSetting):
        pass

    def written(text, folder, name):
        np.savetxt(os.path.join(folder, name + ".txt"), np.column_stack(columns))
        return {}, ""
    monkeypatch.setattr(fit, "run", written)
    monkeypatch.setattr(fit.vco_bench, "gate_load", lambda header, netlist, folder: 5.1e-6)
    assert fit.oscillator_start(StartSetting(), str(tmp_path)) == pytest.approx(300e-9 - 10e-9 * math.log(3),
                                                                                abs=1.5e-9)

    def garbled(text, folder, name):
        with open(case("wrdata_garbled.txt")) as source, open(os.path.join(folder, name + ".txt"), "w") as target:
            target.write(source.read())
        return {}, ""
    monkeypatch.setattr(fit, "run", garbled)
    monkeypatch.setattr(fit.vco_bench, "gate_load", lambda header, netlist, folder: 5.1e-6)
    with pytest.raises(fit.waveform.MeasureError):
        fit.oscillator_start(StartSetting(), str(tmp_path))


def test_start_deck_enables_the_bias_through_a_kit_buffer():
    text = fit.start_deck(PumpSetting(), "fit_start", 5.1e-6)
    assert "XENABLE enable enable_source vdd 0 sg13g2_buf_1" in text
    assert " enable 0 bias" in text
    assert f"tran {fit.T_OUT / 20:.6g} {fit.START_ENABLE + fit.START_STOP:.6g} 0 {fit.T_OUT / 20:.6g}" in text


def test_detector_without_limit_leaves_out_the_peak_runs(monkeypatch, tmp_path):
    print("the detector runs its phase run and three leads, and the two peak runs only for the limit")
    period = 1 / 6.4e9
    names = []

    def run(setting, folder, band, vctrl, fall, stop, name, state=None):
        names.append(name)
        time = np.arange(0.0, stop, 1e-12)
        ref = np.where(time >= fall, 1.2, 0.0)
        return {"time": time, "p": 0.6 + 0.3 * np.sin(2 * np.pi * time / period),
                "n": 0.6 - 0.3 * np.sin(2 * np.pi * time / period), "ref": ref, "fall": fall}

    crossing = {}

    def held(data, vdd):
        if not crossing:
            falling = fit.waveform.crossings(data["time"], data["p"] - data["n"], 0.0, rising=False)
            crossing["time"] = falling[np.argmin(np.abs(falling - fit.DETECTOR_EDGE))]
        lead = crossing["time"] - data["fall"]
        return data["fall"], lead, 3e10 * (lead + 2e-12) if abs(lead) < 20e-12 else np.sign(lead) * 0.43, 1.1

    monkeypatch.setattr(fit, "detector_run", run)
    monkeypatch.setattr(fit, "detector_phase_run", lambda *arguments: (run(*arguments), None))
    monkeypatch.setattr(fit, "held_against_lead", held)
    setting = PumpSetting()
    slope, limit, common = fit.detector(setting, str(tmp_path), 8, 0.6, limit=False)
    assert names == ["fit_detector_phase", "fit_detector0_0", "fit_detector0_1", "fit_detector0_2"]
    assert limit is None and slope == pytest.approx(3e10, rel=1e-3) and common == pytest.approx(1.1)
    names.clear()
    slope, limit, _ = fit.detector(setting, str(tmp_path), 8, 0.6)
    assert len(names) == 6 and limit == pytest.approx(0.43) and slope == pytest.approx(3e10, rel=1e-3)


# bisection from the expected band
def falling_bands(top=6.9e9, step=55e6):
    probes = []

    def frequency(band):
        probes.append(band)
        return top - step * band

    return frequency, probes


@pytest.mark.parametrize("step", [20e6, 55e6, 60e6, 200e6])
@pytest.mark.parametrize("target", [7.0e9, 6.9e9, 6.87e9, 6.5e9, 6.47e9, 6.45e9, 6.43e9, 6.4e9, 6.1e9, 6.07e9,
                                    6.0e9])
def test_bracket_from_a_first_band_gives_the_bisection_answer(target, step):
    print(f"target {target / 1e9:.2f} GHz, predicted with {step / 1e6:g} MHz a band, against the plain bisection")
    frequency, probes = falling_bands()
    expected = fit.vco_bench.bracket_band(falling_bands()[0], target)
    assert fit.bracket_from(frequency, 8, step, target) == expected
    assert 0 not in probes and 15 not in probes and len(probes) <= 3 + 4


# 6.9 GHz - 55 MHz a band: band 8 at 6.46 GHz, band 9 at 6.405 GHz, band 10 at 6.35 GHz
@pytest.mark.parametrize("target, probes", [(6.43e9, [8, 9]), (6.5e9, [8, 7]), (6.38e9, [8, 10, 9]),
                                            (6.7e9, [8, 4, 3]), (6.1e9, [8, 14])])
def test_bracket_from_a_first_band_runs_the_predicted_bands(target, probes):
    print(f"target {target / 1e9:.2f} GHz, probes {probes}")
    frequency, found = falling_bands()
    fit.bracket_from(frequency, 8, 60e6, target)
    assert found == probes


def test_bracket_from_halves_after_its_predicted_probes():
    print("a band step four times too small: three predicted probes, then halving")
    frequency, found = falling_bands(step=220e6)
    low, high = fit.bracket_from(frequency, 8, 55e6, 4.6e9)
    assert (low, high) == (10, 11)
    assert found == [8, 14, 9, 11, 10]


def test_bracket_from_a_band_that_does_not_exist_or_no_step_raises():
    frequency, found = falling_bands()
    with pytest.raises(fit.FitError, match="no band 16"):
        fit.bracket_from(frequency, 16, 60e6)
    with pytest.raises(fit.FitError, match="band step"):
        fit.bracket_from(frequency, 8, 0.0)
    assert not found


# detector runs resumed from the phase run's state
class DetectorSetting(PumpSetting):
    header = "* nokit header\n.param vdd=1.2\n.temp 27\n"


def detector_decks(monkeypatch, tmp_path, log="Snapshot saved to fit_detector_phase.snap.", state_time=11.49e-9,
                   resumed=5.45707e-15):
    """detector_phase_run and detector_run on a recorded ngspice whose resumed runs read a hold MIM of resumed;
    returns the decks by run name"""
    decks = {}

    def run(text, folder, name):
        decks[name] = text
        if "snsave" in text:
            with open(os.path.join(folder, name + ".snap"), "w") as handle:
                handle.write("state")
            return {"state_time": state_time, "state_capacitance": 5.45707e-15}, log
        return ({"state_capacitance": resumed} if "snload" in text else {}), ""

    monkeypatch.setattr(fit, "run", run)
    monkeypatch.setattr(fit.vco_bench, "gate_load", lambda header, netlist, folder: 8e-6)
    monkeypatch.setattr(fit.waveform, "read_wrdata", lambda path, columns: {"file": os.path.basename(path)})
    return decks


def test_phase_run_saves_its_state_after_a_count_of_points(monkeypatch, tmp_path):
    print("the phase run pauses after 7360 points, saves its state, and ends at its own stop")
    decks = detector_decks(monkeypatch, tmp_path)
    data, state = fit.detector_phase_run(DetectorSetting(), str(tmp_path), 8, 0.6, 12.2e-9, 12.4e-9,
                                         "fit_detector_phase")
    deck = decks["fit_detector_phase"]
    assert fit.DETECTOR_STATE_POINTS == 7360
    steps = [line for line in deck.splitlines() if line.split()[:1] in (["stop"], ["tran"], ["snsave"], ["resume"])]
    assert steps == ["stop after 7360", "tran 1.5625e-12 1.33e-08 0 1.5625e-12", "snsave fit_detector_phase.snap",
                     "stop when time > 1.24e-08", "resume"]
    assert data == {"file": "fit_detector_phase.txt"}
    assert state.time == pytest.approx(11.49e-9)
    assert state.path == os.path.join(str(tmp_path), "fit_detector_phase.snap")
    assert "VCLOCK" not in state.circuit and "XSAMPLER0" in state.circuit


@pytest.mark.parametrize("log, state_time, words", [("", 11.49e-9, "saved no state"),
                                                      ("Snapshot saved to x.", 12.1e-9, "not before 12 ns")])
def test_phase_run_without_a_state_before_the_edge_raises(monkeypatch, tmp_path, log, state_time, words):
    detector_decks(monkeypatch, tmp_path, log, state_time)
    with pytest.raises(fit.FitError, match=words):
        fit.detector_phase_run(DetectorSetting(), str(tmp_path), 8, 0.6, 12.2e-9, 12.4e-9, "fit_detector_phase")


def test_lead_runs_resume_only_where_the_clock_starts_well_after_the_state(monkeypatch, tmp_path):
    print("a lead whose clock starts 450 ps after the state resumes, one 50 ps after runs whole")
    decks = detector_decks(monkeypatch, tmp_path)
    setting = DetectorSetting()
    _, state = fit.detector_phase_run(setting, str(tmp_path), 8, 0.6, 12.2e-9, 12.4e-9, "fit_detector_phase")
    fit.detector_run(setting, str(tmp_path), 8, 0.6, 11.955e-9, fit.DETECTOR_STOP, "late", state)
    fit.detector_run(setting, str(tmp_path), 8, 0.6, 11.555e-9, fit.DETECTOR_STOP, "early", state)
    fit.detector_run(setting, str(tmp_path), 8, 0.6, 11.955e-9, fit.DETECTOR_STOP, "alone")
    assert "snload late_circuit.sp fit_detector_phase.snap\n" in decks["late"]
    assert "altermod cmim_core tc1 = $&state_tc1\n" in decks["late"].split("snload")[1].split("resume")[0]
    assert decks["late"].splitlines()[0].startswith("script")
    with open(os.path.join(str(tmp_path), "late_circuit.sp")) as handle:
        circuit = handle.read()
    assert "VCLOCK clock 0 pulse({vdd} 0 1.194e-08 30p 30p 5n 20n)" in circuit and ".control" not in circuit
    for name in ("early", "alone"):
        assert "snload" not in decks[name] and "tran 1.5625e-12 1.33e-08 0 1.5625e-12" in decks[name]


def test_lead_run_on_another_circuit_or_a_bad_state_raises(monkeypatch, tmp_path):
    decks = detector_decks(monkeypatch, tmp_path)
    setting = DetectorSetting()
    _, state = fit.detector_phase_run(setting, str(tmp_path), 8, 0.6, 12.2e-9, 12.4e-9, "fit_detector_phase")
    with pytest.raises(fit.FitError, match="differs"):
        fit.detector_run(setting, str(tmp_path), 9, 0.6, 11.955e-9, fit.DETECTOR_STOP, "other band", state)

    def faulty(text, folder, name):
        return {}, "expected 1024, but got 512 for ckt->CKTrhs\n"
    monkeypatch.setattr(fit, "run", faulty)
    with pytest.raises(fit.FitError, match="but got"):
        fit.detector_run(setting, str(tmp_path), 8, 0.6, 11.955e-9, fit.DETECTOR_STOP, "late", state)


# pulser deck cut to the fit's figures
class PulserSetting(PumpSetting):
    header = "* nokit header\n.param vdd=1.2\n.temp 27\n"


def test_pulser_deck_runs_the_chosen_phases_over_the_chosen_cycles():
    print("phases 0, 0.5 and 0.75 ns over the first cycle, stopped at its end")
    text = fit.pulser_deck(PulserSetting())
    assert "foreach offset 0 0.5n 0.75n\n" in text and "foreach start 6n\n" in text
    assert "tran 2p 11n 0 6.25p\n" in text
    assert ".control\nsave v(ref) v(div800) v(pulse) v(pulse_b) v(vdd)\n" in text
    for gone in ("i(vsup)", "i(vref_probe)", "current_max", "ref_cap", "disabled_max", "supply_ua"):
        assert gone not in text
    assert "print pulse_width_ns delay_max_ns pulses_min pulses_max\n.endc" in text
    assert "if delay > delay_max" in text and "let count = total(inside)/2" in text
    longer = fit.pulser_deck(PulserSetting(), ("0.25n",), ("6n", "16n"))
    assert "foreach offset 0.25n\n" in longer and "tran 2p 21n 0 6.25p\n" in longer


def test_pulser_deck_on_a_changed_bench_raises(monkeypatch, tmp_path):
    with open(os.path.join(fit.BLOCKS, "pulser.sp")) as handle:
        text = handle.read()
    with open(os.path.join(str(tmp_path), "pulser.sp"), "w") as handle:
        handle.write(text.replace("  * pulses while disabled\n", "  * disabled pulses\n"))
    monkeypatch.setattr(fit, "BLOCKS", str(tmp_path))
    with pytest.raises(fit.FitError, match="pulses while disabled"):
        fit.pulser_deck(PulserSetting())
    with pytest.raises(fit.FitError, match="a phase and a cycle"):
        fit.pulser_deck(PulserSetting(), (), ("6n",))


@pytest.mark.parametrize("text, value", [("6n", 6e-9), ("0.75n", 0.75e-9), ("1.125n", 1.125e-9), ("0", 0.0),
                                         ("250p", 250e-12), ("2u", 2e-6)])
def test_ngspice_value_reads_the_scale_letter(text, value):
    assert fit.ngspice_value(text) == pytest.approx(value, rel=1e-12, abs=0)


@pytest.mark.parametrize("text", ["", "6ns", "n", "1e-9x", "six"])
def test_ngspice_value_of_garbled_text_raises(text):
    with pytest.raises(fit.FitError):
        fit.ngspice_value(text)


@pytest.mark.parametrize("figures, words", [
    ({"pulse_width_ns": 0.62, "delay_max_ns": 2.16, "pulses_min": 1, "pulses_max": 2}, "1 to 2 pulses"),
    ({"pulse_width_ns": 0.62, "delay_max_ns": 2.16, "pulses_min": 0, "pulses_max": 1}, "0 to 1 pulses"),
    ({"pulse_width_ns": 0.62, "pulses_min": 1, "pulses_max": 1}, "no figure delay_max_ns")])
def test_pulser_with_other_than_one_pulse_a_cycle_or_a_missing_figure_raises(monkeypatch, tmp_path, figures, words):
    monkeypatch.setattr(fit, "run", lambda text, folder, name: (figures, ""))
    with pytest.raises(fit.FitError, match=words):
        fit.pulser(PulserSetting(), str(tmp_path))


def test_pulser_returns_width_and_start_in_seconds(monkeypatch, tmp_path):
    figures = {"pulse_width_ns": 0.6203, "delay_max_ns": 2.1572, "pulses_min": 1, "pulses_max": 1}
    monkeypatch.setattr(fit, "run", lambda text, folder, name: (figures, ""))
    width, delay = fit.pulser(PulserSetting(), str(tmp_path))
    assert width == pytest.approx(0.6203e-9) and delay == pytest.approx(2.1572e-9)


def test_lead_run_with_devices_at_another_temperature_raises(monkeypatch, tmp_path):
    print("a resumed run whose hold MIM reads its 27 C value, 5.45834 fF, against 5.45707 fF at -40 C")
    detector_decks(monkeypatch, tmp_path, resumed=5.45834e-15)
    setting = DetectorSetting()
    _, state = fit.detector_phase_run(setting, str(tmp_path), 8, 0.6, 12.2e-9, 12.4e-9, "fit_detector_phase")
    assert state.capacitance == pytest.approx(5.45707e-15)
    with pytest.raises(fit.FitError, match="not at its temperature"):
        fit.detector_run(setting, str(tmp_path), 8, 0.6, 11.955e-9, fit.DETECTOR_STOP, "late", state)
