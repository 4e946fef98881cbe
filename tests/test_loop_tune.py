import importlib.util
import os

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
