import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
import cpu_table  # noqa: E402


def command_run(folder, text):
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


def deck_run(folder, text):
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(text)


def test_command_run_reads_its_figure(tmp_path):
    command_run(tmp_path / "a", "f_low_ghz = 5.9\nbench_cpu_s = 120.5\n")
    assert cpu_table.run_seconds(tmp_path / "a") == (120.5, "process")


def test_deck_run_sums_its_analyses(tmp_path):
    deck_run(tmp_path / "a", "Total analysis time (seconds) = 30\nx\nTotal analysis time (seconds) = 12.5\n")
    assert cpu_table.run_seconds(tmp_path / "a") == (42.5, "analysis")


@pytest.mark.parametrize("text", ["f_low_ghz = 5.9\n", "bench_cpu_s = 1\nbench_cpu_s = 2\n", "bench_cpu_s = fast\n",
                                  "bench_cpu_s = -3\n", "bench_cpu_s = nan\n"])
def test_command_run_without_one_good_figure_fails(tmp_path, text):
    command_run(tmp_path / "a", text)
    with pytest.raises(cpu_table.TableError):
        cpu_table.run_seconds(tmp_path / "a")


def test_run_without_a_log_fails(tmp_path):
    (tmp_path / "a").mkdir()
    with pytest.raises(cpu_table.TableError):
        cpu_table.run_seconds(tmp_path / "a")
    deck_run(tmp_path / "b", "no times here\n")
    with pytest.raises(cpu_table.TableError):
        cpu_table.run_seconds(tmp_path / "b")


def test_table_places_points_under_their_corners(tmp_path):
    spec = tmp_path / "spec"
    command_run(spec / "loop_gain" / "typ_1p20V_27C_temp_-40", "bench_cpu_s = 60\n")
    command_run(spec / "loop_gain" / "typ_1p20V_27C_temp_125", "bench_cpu_s = 120\n")
    command_run(spec / "loop_gain" / "fast_1p26V_m40C_temp_125", "bench_cpu_s = 30\n")
    command_run(spec / "vco" / "slow_1p14V_125C", "bench_cpu_s = 600\n")
    command_run(spec / "vco" / "typ_1p20V_27C", "bench_cpu_s = 300\n")
    fault = tmp_path / "faults" / "pump_steering_swapped" / "run" / "spec"
    command_run(fault / "pump_tracking" / "typ_1p20V_27C", "bench_cpu_s = 90\n")
    text, total = cpu_table.table(tmp_path)
    lines = text.splitlines()
    assert "| benches | loop_gain | 1.0 / 2.0 |  | 0.5 | 3.5 | process |" in lines
    assert "| benches | vco | 5.0 | 10.0 |  | 15.0 | process |" in lines
    assert "| fault pump_steering_swapped | pump_tracking | 1.5 |  |  | 1.5 | process |" in lines
    assert total == pytest.approx(20.0)


def test_point_of_no_corner_fails(tmp_path):
    command_run(tmp_path / "spec" / "vco" / "nokit_corner", "bench_cpu_s = 1\n")
    with pytest.raises(cpu_table.TableError):
        cpu_table.table(tmp_path)


def test_empty_run_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    with pytest.raises(cpu_table.TableError):
        cpu_table.table(tmp_path)
    with pytest.raises(cpu_table.TableError):
        cpu_table.table(tmp_path / "missing")
