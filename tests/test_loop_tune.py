import importlib.util
import os

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
SPEC = importlib.util.spec_from_file_location("loop_bench", os.path.join(ROOT, "benches", "loop.py"))
loop_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(loop_bench)


class Setting:
    vdd = 1.2
    header = ""
    netlist = []
    folder = "unused"


def oscillator(top, step=55e6, gain=250e6):
    """Bands step apart, band 0 at top at mid window, counting its runs"""
    runs = []

    def simulate_parallel(header, netlist, points, folder, name, threads=4, stop=None):
        assert threads <= 2
        runs.extend(points)
        return [{"frequency": top - step * band + gain * (vctrl - 0.6), "common_mode": 0.7, "amplitude": 0.5}
                for band, vctrl in points]
    return simulate_parallel, runs


@pytest.mark.parametrize("top, band", [(6.9e9, 9), (6.9e9 + 20e6, 9), (6.9e9 - 20e6, 9), (6.35e9, 0), (7.3e9, 15)])
def test_tune_takes_the_band_nearest_6p4_ghz_at_mid_window(monkeypatch, top, band):
    print(f"tuning with band 0 at {top / 1e9:.3f} GHz")
    simulate_parallel, runs = oscillator(top)
    monkeypatch.setattr(loop_bench.vco_bench, "simulate_parallel", simulate_parallel)
    found, vctrl, gain, _, _, frequencies = loop_bench.tune(Setting())
    assert found == band
    assert gain == pytest.approx(250e6)
    assert vctrl == pytest.approx(0.6 + (6.4e9 - (top - 55e6 * band)) / 250e6)
    assert all(index in frequencies for index in (band - 1, band + 1) if 0 <= index <= 15)
    assert len(runs) < 10


def test_tune_of_an_oscillator_that_does_not_tune_raises(monkeypatch):
    simulate_parallel, _ = oscillator(6.9e9, gain=0.0)
    monkeypatch.setattr(loop_bench.vco_bench, "simulate_parallel", simulate_parallel)
    with pytest.raises(loop_bench.measure.MeasureError):
        loop_bench.tune(Setting())


# operating point found apart, then set on every node
DECK = ("loop deck\n" + loop_bench.OPTIONS + "\nR1 a 0 1k\n.control\ntran 1p 1n\nwrdata out.txt v(a)\n.endc\n.end\n")


def op_runner(tmp_path, fail_first_runs, printed):
    calls = []

    def run(text, folder, name):
        calls.append((name, text))
        if len(calls) <= fail_first_runs:
            raise loop_bench.ngspice.SimulationError(f"{name}: no operating point (see log)")
        if name.endswith("_op"):
            with open(os.path.join(folder, f"{name}.txt"), "w") as handle:
                handle.write(printed)
        return "log"
    return run, calls


def test_operating_point_found_apart_sets_every_node(tmp_path, monkeypatch):
    print("failing the deck and the first fallback, then setting the nodes found")
    printed = "a = 6.0000000000e-01\nxdut.vctrl = 5.5e-01\nvsup#branch = -1.2e-02\n"
    run, calls = op_runner(tmp_path, 2, printed)
    monkeypatch.setattr(loop_bench.ngspice, "run", run)
    monkeypatch.setattr(loop_bench, "SEARCH_FIRST", [])
    loop_bench.simulate(DECK, str(tmp_path), "fit0")
    names = [name for name, _ in calls]
    assert names == ["fit0", "fit0_op", "fit0_op", "fit0"]
    assert loop_bench.FALLBACKS[1] in calls[2][1] and "\nop\n" in calls[2][1]
    last = calls[-1][1]
    assert loop_bench.OPTIONS in last
    assert ".nodeset v(a)=0.6\n" in last and ".nodeset v(xdut.vctrl)=0.55\n" in last
    assert "branch" not in last
    assert last.index(".nodeset") < last.index(".control")


@pytest.mark.parametrize("failures, printed, message", [(1, "garbled line\n", "no node"), (100, "", "any setting")])
def test_operating_point_search_fails_plainly(tmp_path, monkeypatch, failures, printed, message):
    print(f"{failures} failed runs, then an operating point that prints {printed!r}")
    run, _ = op_runner(tmp_path, failures, printed)
    monkeypatch.setattr(loop_bench.ngspice, "run", run)
    monkeypatch.setattr(loop_bench, "SEARCH_FIRST", [])
    with pytest.raises(loop_bench.ngspice.SimulationError, match=message):
        loop_bench.simulate(DECK, str(tmp_path), "fit0")


def test_later_decks_search_first_after_a_failure(tmp_path, monkeypatch):
    print("failing the first deck's operating point, then running two more decks")
    run, calls = op_runner(tmp_path, 1, "a = 6.0e-01\n")
    monkeypatch.setattr(loop_bench.ngspice, "run", run)
    monkeypatch.setattr(loop_bench, "SEARCH_FIRST", [])
    for name in ("fit0", "fit1", "transistor"):
        loop_bench.simulate(DECK, str(tmp_path), name)
    assert [name for name, _ in calls] == ["fit0", "fit0_op", "fit0", "fit1_op", "fit1", "transistor_op",
                                           "transistor"]


def test_decks_run_plain_while_none_failed(tmp_path, monkeypatch):
    run, calls = op_runner(tmp_path, 0, "a = 6.0e-01\n")
    monkeypatch.setattr(loop_bench.ngspice, "run", run)
    monkeypatch.setattr(loop_bench, "SEARCH_FIRST", [])
    for name in ("fit0", "fit1"):
        loop_bench.simulate(DECK, str(tmp_path), name)
    assert [name for name, _ in calls] == ["fit0", "fit1"]
    assert all(".nodeset" not in text for _, text in calls)


# counts of the transistor run
def locked_waveforms(missing_out=0, missing_tank=0, fb_period=5e-9, stop=70e-9):
    """Tank sine and output and fb clocks at 0/1.2 V, 32 tank cycles a reference cycle"""
    step = 1 / 6.4e9 / 40
    time = np.arange(0.0, stop, step)
    tank = np.sin(2 * np.pi * 6.4e9 * time)
    out = (np.mod(time * 6.4e9, 1.0) < 0.5) * 1.2
    fb = (np.mod(time + 1e-9, fb_period) < fb_period / 2) * 1.2
    # hold cycles flat from a low phase after 16 ns to drop them
    drop = 103.6 / 6.4e9
    if missing_out:
        out[(time > drop) & (time < drop + missing_out / 6.4e9)] = 0.0
    if missing_tank:
        tank[(time > drop) & (time < drop + missing_tank / 6.4e9)] = -1.0
    return {"time": time, "tank_p": tank / 2, "tank_n": -tank / 2, "out": out, "fb": fb}


def test_count_errors_locked_is_zero():
    print("counting a locked tank, output and fb")
    errors, counts = loop_bench.count_errors(locked_waveforms(), 1.2, 16e-9, 66e-9)
    assert counts == {"tank": 320, "out": 320, "fb": 10}
    assert errors["count_error"] == 0 and errors["divider_count_error"] == 0


@pytest.mark.parametrize("out, tank, worst", [(36, 0, 36), (0, 3, 3), (5, 2, 5), (2, 5, 5)])
def test_count_errors_take_the_worse_of_tank_and_output(out, tank, worst):
    print(f"dropping {out} output and {tank} tank cycles")
    errors, _ = loop_bench.count_errors(locked_waveforms(missing_out=out, missing_tank=tank), 1.2, 16e-9, 66e-9)
    assert errors["output_count_error"] == out
    assert errors["tank_count_error"] == tank
    assert errors["count_error"] == worst


def test_count_errors_see_a_slow_divider_and_a_missing_vector():
    print("fb every 8.5 ns")
    errors, counts = loop_bench.count_errors(locked_waveforms(fb_period=8.5e-9), 1.2, 16e-9, 66e-9)
    assert counts["fb"] in (5, 6) and errors["divider_count_error"] >= 4
    data = locked_waveforms()
    del data["fb"]
    with pytest.raises(KeyError):
        loop_bench.count_errors(data, 1.2, 16e-9, 66e-9)
    with pytest.raises(loop_bench.measure.MeasureError):
        loop_bench.count_errors(locked_waveforms(stop=60e-9), 1.2, 16e-9, 66e-9)
