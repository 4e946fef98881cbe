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


# crystal and clk100 waits of the harness
CRYSTAL_PROBE = CASES / "crystal_probe.sv"


@pytest.fixture(scope="module")
def crystal_image(tmp_path_factory):
    folder = tmp_path_factory.mktemp("crystal")
    image = folder / "crystal_probe.vvp"
    sources = [str(path) for path in run.sources("lor")[:-1]] + [str(CRYSTAL_PROBE)]
    command = ["iverilog", "-g2012", "-I", str(run.RTL), "-s", "crystal_probe", "-o", str(image)]
    result = subprocess.run(command + sources, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return image


def run_probe(image, *arguments, params=TYPICAL):
    """Output and exit code of one probe run"""
    print(f"running {image.name} {' '.join(arguments)}", flush=True)
    result = subprocess.run(["vvp", "-n", str(image), f"+params={params}"] + list(arguments),
                            capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=300)
    return result.stdout + result.stderr, result.returncode


def peak_memory(image, run_us):
    """Peak resident memory in kB of a crystal run, read while the probe holds at its end"""
    print(f"running {image.name} for {run_us} us", flush=True)
    process = subprocess.Popen(["vvp", "-n", str(image), f"+params={TYPICAL}", f"+run_us={run_us}"],
                               stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                               text=True)
    try:
        output = ""
        for line in process.stdout:
            output += line
            if line.startswith("rises = "):
                break
        status = Path(f"/proc/{process.pid}/status").read_text()
        process.stdin.close()
        output += process.stdout.read()
        assert process.wait(timeout=300) == 0, output
    finally:
        process.kill()
    peak = [line.split()[1] for line in status.splitlines() if line.startswith("VmHWM:")]
    assert peak, status
    assert run.figure(output, "rises") == 200 * run_us
    return int(peak[0])


def test_crystal_edges_and_waits_give_known_answers(crystal_image):
    output, code = run_probe(crystal_image)
    assert code == 0, output
    values = {name: run.figure(output, name) for name in
              ("rises_20us", "first_rise_ps", "high_ps", "advanced_rise_ps", "rises_stopped",
               "stopped_seen", "stopped_wait_ps", "running_seen", "running_wait_ps")}
    # rises at 1 ns plus whole 5 ns periods, the one after 20 us moved 10 ps earlier
    assert values["rises_20us"] == 4000
    assert values["first_rise_ps"] == pytest.approx(1000.0, abs=1e-3)
    assert values["high_ps"] == pytest.approx(2500.0, abs=1e-3)
    assert values["advanced_rise_ps"] == pytest.approx(20001000.0 - 10.0, abs=1e-3)
    assert values["rises_stopped"] == 0
    assert values["stopped_seen"] == 0
    assert values["stopped_wait_ps"] == pytest.approx(3000.0, abs=1e-3)
    assert values["running_seen"] == 1
    assert values["running_wait_ps"] == pytest.approx(700.0, abs=1e-3)


def test_crystal_memory_stays_bounded(crystal_image):
    # A killed event wait cost about 5 kB a reference cycle, 216 MB over the longer run
    short = peak_memory(crystal_image, 20)
    long = peak_memory(crystal_image, 220)
    print(f"peak memory {short} kB after 20 us, {long} kB after 220 us", flush=True)
    assert long - short < 20000


def test_crystal_probe_without_parameters_fails(crystal_image, tmp_path):
    output, code = run_probe(crystal_image, params=tmp_path / "nokit.txt")
    assert code != 0, output


# oscillator start after power
@pytest.fixture(scope="module")
def start_image(tmp_path_factory):
    folder = tmp_path_factory.mktemp("start")
    image = folder / "start_probe.vvp"
    sources = [str(path) for path in run.sources("lor")[:-1]] + [str(CASES / "start_probe.sv")]
    command = ["iverilog", "-g2012", "-I", str(run.RTL), "-s", "start_probe", "-o", str(image)]
    result = subprocess.run(command + sources, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return image


def test_oscillator_holds_still_for_its_start_after_power(start_image, tmp_path):
    print("first tank8 edge after power, at two start delays")
    text = TYPICAL.read_text()
    assert "vco_start_s 0.5e-6\n" in text
    for start_s in (0.5e-6, 1.0e-6):
        params = tmp_path / f"start_{start_s:g}.txt"
        params.write_text(text.replace("vco_start_s 0.5e-6\n", f"vco_start_s {start_s:g}\n"))
        output, code = run_probe(start_image, params=params)
        assert code == 0, output
        # tank8 first toggles four tank cycles after the start, under 1 ns at these bands
        for name in ("first_start_ps", "second_start_ps"):
            assert start_s * 1e12 < run.figure(output, name) < start_s * 1e12 + 1000.0, name
        assert run.figure(output, "short_pulse_toggled") == 0


def test_negative_start_stops_the_run(start_image, tmp_path):
    params = tmp_path / "negative.txt"
    params.write_text(TYPICAL.read_text().replace("vco_start_s 0.5e-6\n", "vco_start_s -1e-9\n"))
    output, code = run_probe(start_image, params=params)
    assert code != 0
    assert "vco_start_s" in output


# divider above its top
DIVIDER_PROBE = CASES / "divider_probe.sv"


def divider_counts(tmp_path, share):
    """Output edges of the divider alone over 1024 tank8 edges below its top and 1024 above"""
    params = tmp_path / f"share_{share}.txt"
    params.write_text(TYPICAL.read_text().replace("divider_pass_share 0.5\n", f"divider_pass_share {share}\n"))
    image = tmp_path / "divider_probe.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "model" / "alsspll_model_pkg.sv"),
                             str(ROOT / "model" / "divider.sv"), str(DIVIDER_PROBE)], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    print(f"divider passing {share} of its input above its top", flush=True)
    result = subprocess.run(["vvp", "-n", str(image), f"+params={params}"], capture_output=True, text=True,
                            timeout=300)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    return {name: run.figure(output, name) for name in
            ("below_fb_rises", "below_div400_rises", "below_dropped", "above_fb_rises", "above_div400_rises",
             "above_dropped")}


@pytest.mark.parametrize("share, fb_rises, div400_rises", [(0.5, 64, 128), (0.25, 32, 64), (1.0, 128, 256), (0.0, 0, 0)])
def test_divider_passes_its_share_above_its_top(tmp_path, share, fb_rises, div400_rises):
    counts = divider_counts(tmp_path, share)
    # 1024 tank8 edges are 4096 tank cycles: fb every 32 and div400 every 16 of them
    assert counts["below_fb_rises"] == 128 and counts["below_div400_rises"] == 256
    assert counts["below_dropped"] == 0
    assert counts["above_fb_rises"] == fb_rises and counts["above_div400_rises"] == div400_rises
    assert counts["above_dropped"] == round(1024 * (1 - share))


def test_a_share_outside_zero_to_one_stops_the_model(tmp_path):
    params = tmp_path / "share.txt"
    params.write_text(TYPICAL.read_text().replace("divider_pass_share 0.5\n", "divider_pass_share 2\n"))
    result = probe(tmp_path, params)
    assert result.returncode != 0
    assert "divider_pass_share" in result.stdout + result.stderr


# listed misses of the logic bench
BENCH_OUTPUT = """passed cold start, band 15
FAILED cold start, band 0, lock within 10 us: no lock within 15.0 us, state FAIL
passed cold start, band 0, assertions
FAILED lost lock, relock: no lock
checks = 4
failures = 2
"""


def test_listed_miss_is_not_a_failure_and_an_unlisted_one_is():
    print("judging a bench output with one listed and one unlisted failure")
    unlisted, missed, stale = run.judge_checks(BENCH_OUTPUT, {"cold start, band 0, lock within 10 us": "divider"})
    assert unlisted == ["lost lock, relock"]
    assert missed == ["cold start, band 0, lock within 10 us"]
    assert stale == []
    unlisted, missed, stale = run.judge_checks(BENCH_OUTPUT, {"lost lock, relock": "reason"})
    assert unlisted == ["cold start, band 0, lock within 10 us"] and missed == ["lost lock, relock"]


def test_listed_check_that_passes_is_stale_and_one_never_run_fails():
    _, _, stale = run.judge_checks(BENCH_OUTPUT, {"cold start, band 15": "reason"})
    assert stale == ["cold start, band 15"]
    with pytest.raises(run.ModelError):
        run.judge_checks(BENCH_OUTPUT, {"a check the bench has not": "reason"})


def test_judge_refuses_counts_that_disagree_with_the_lines():
    with pytest.raises(run.ModelError):
        run.judge_checks(BENCH_OUTPUT.replace("failures = 2", "failures = 1"), {})
    with pytest.raises(run.ModelError):
        run.judge_checks(BENCH_OUTPUT.replace("checks = 4", "checks = 5"), {})
    with pytest.raises(run.ModelError):
        run.judge_checks(BENCH_OUTPUT.replace("checks = 4\n", ""), {})


def test_miss_list_needs_a_reason_on_every_line(tmp_path):
    path = tmp_path / "misses.txt"
    path.write_text("# comment\ncold start, band 0, lock within 10 us\tdivider top\n\n")
    assert run.listed_misses(path) == {"cold start, band 0, lock within 10 us": "divider top"}
    path.write_text("cold start, band 0, lock within 10 us\n")
    with pytest.raises(run.ModelError):
        run.listed_misses(path)
    with pytest.raises(OSError):
        run.listed_misses(tmp_path / "missing.txt")
    assert set(run.listed_misses()) and all(run.listed_misses().values())
