import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import run  # noqa: E402

CASES = ROOT / "tests" / "cases"
TYPICAL = ROOT / "tests" / "cases" / "model_params_known.txt"

PROBE = """
`timescale 1ps / 1fs
module probe;
  import alsspll_model_pkg::*;
  initial begin
    load();
    $display("band3_mid = %0.6e", vco_frequency(3, 0.6));
    $display("band3_low = %0.6e", vco_frequency(3, 0.3));
    $display("vctrl_5ns = %0.9f", filter_vctrl(FILTER_NORMAL, 0.0, 0.0, 200e-6, 5e-9));
    $display("plate_5ns = %0.9f", filter_plate(FILTER_NORMAL, 0.0, 0.0, 200e-6, 5e-9));
    $display("preset_7ns = %0.9f", filter_vctrl(FILTER_PRESET, 0.1, 0.1, 0.0, preset_tau_s));
    $display("cycles_1ns = %0.9f", tank_advance(3, FILTER_NORMAL, 0.6, 0.6, 0.0, 1e-9));
  end
endmodule
"""


def probe(tmp_path, params):
    source = tmp_path / "probe.sv"
    source.write_text(PROBE)
    image = tmp_path / "probe.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "model" / "alsspll_model_pkg.sv"),
                    str(source)], check=True)
    return subprocess.run(["vvp", "-n", str(image), f"+params={params}"], capture_output=True, text=True)


# figures printed by the benches
def test_figure_takes_the_named_value():
    output = "lock_time_us_case = 3.0\nlock_time_us = 4.25\nlor_cycles = 11.5\n"
    assert run.figure(output, "lock_time_us") == 4.25
    assert run.figure(output, "lor_cycles") == 11.5


def test_missing_figure_fails():
    with pytest.raises(run.ModelError):
        run.figure("lock_time_us = 4.25\n", "lor_cycles")


def test_garbled_figure_fails():
    with pytest.raises(run.ModelError):
        run.figure("lock_time_us = none\n", "lock_time_us")


# parameter file and equations
def test_band_table_and_filter_give_known_answers(tmp_path):
    result = probe(tmp_path, TYPICAL)
    assert result.returncode == 0, result.stdout + result.stderr
    values = {name: run.figure(result.stdout, name) for name in
              ("band3_mid", "band3_low", "vctrl_5ns", "plate_5ns", "preset_7ns", "cycles_1ns")}
    assert values["band3_mid"] == pytest.approx(0.5 * (6.555859e9 + 6.702523e9), abs=1.0)
    assert values["band3_low"] == pytest.approx(6.555859e9, abs=1.0)
    # 1 pC shared by 26.7 pF, C2 ahead of C1 by the current through R after 5 ns of tau = 15.9 ns
    total, tau = 26.7e-12, 10e3 * 25e-12 * 1.7e-12 / 26.7e-12
    settled = 200e-6 * 10e3 * 25e-12 / total
    difference = settled * (1.0 - 2.718281828 ** (-5e-9 / tau))
    mean = 200e-6 * 5e-9 / total
    assert values["vctrl_5ns"] == pytest.approx(mean + 25e-12 / total * difference, rel=1e-6)
    assert values["plate_5ns"] == pytest.approx(mean - 1.7e-12 / total * difference, rel=1e-6)
    assert values["preset_7ns"] == pytest.approx(0.6 - 0.5 / 2.718281828, rel=1e-6)
    assert values["cycles_1ns"] == pytest.approx(values["band3_mid"] * 1e-9, rel=1e-9)


def test_missing_parameter_stops_the_run(tmp_path):
    result = probe(tmp_path, CASES / "model_params_missing.txt")
    assert result.returncode != 0
    assert "pump_gm" in result.stdout + result.stderr


def test_garbled_parameter_stops_the_run(tmp_path):
    result = probe(tmp_path, CASES / "model_params_garbled.txt")
    assert result.returncode != 0
    assert "21.2u" in result.stdout + result.stderr


def test_absent_parameter_file_fails(tmp_path):
    with pytest.raises(run.ModelError):
        run.run_bench("lock_time", tmp_path / "nokit.txt", tmp_path)
