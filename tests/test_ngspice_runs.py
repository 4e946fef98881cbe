import os
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "sim"))
import ngspice  # noqa: E402


def counting_run(monkeypatch):
    """Stand in for ngspice with a run that records the most runs at once"""
    running, most = [0], [0]
    lock = threading.Lock()

    def fake_run(*args, **kwargs):
        with lock:
            running[0] += 1
            most[0] = max(most[0], running[0])
        time.sleep(0.05)
        with lock:
            running[0] -= 1
        return subprocess.CompletedProcess(args, 0, stdout="done\n")

    monkeypatch.setattr(ngspice.subprocess, "run", fake_run)
    return most


def test_a_process_runs_at_most_two_decks_at_once(tmp_path, monkeypatch):
    most = counting_run(monkeypatch)
    with ThreadPoolExecutor(6) as pool:
        logs = list(pool.map(lambda index: ngspice.run("title\n.end\n", str(tmp_path), f"deck{index}"), range(6)))
    assert logs == ["done\n"] * 6
    assert most[0] == ngspice.PARALLEL_RUNS == 2


def test_a_process_may_allow_more_runs(tmp_path, monkeypatch):
    most = counting_run(monkeypatch)
    monkeypatch.setattr(ngspice, "_slots", ngspice._slots)
    ngspice.set_parallel_runs(4)
    with ThreadPoolExecutor(8) as pool:
        list(pool.map(lambda index: ngspice.run("title\n.end\n", str(tmp_path), f"deck{index}"), range(8)))
    assert most[0] == 4
    for count in (0, 1.5, -2):
        try:
            ngspice.set_parallel_runs(count)
        except ValueError:
            continue
        raise AssertionError(f"{count} runs at once must be refused")


def test_a_failed_deck_gives_back_its_slot(tmp_path, monkeypatch):
    def failing_run(*args, **kwargs):
        return subprocess.CompletedProcess(args, 1, stdout="Error: no such model\n")

    monkeypatch.setattr(ngspice.subprocess, "run", failing_run)
    for index in range(3):
        try:
            ngspice.run("title\n.end\n", str(tmp_path), f"deck{index}")
        except ngspice.SimulationError:
            pass
        else:
            raise AssertionError("a failed deck must raise")
    assert ngspice._slots.acquire(blocking=False) and ngspice._slots.acquire(blocking=False)
    ngspice._slots.release()
    ngspice._slots.release()


def test_cpu_figure_is_printed_once(capsys):
    ngspice.print_cpu()
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 1 and lines[0].startswith("bench_cpu_s = ")
    assert float(lines[0].split("=")[1]) >= 0


def test_analysis_time_sums_every_run_of_a_log():
    print("analysis time of a log with two runs")
    log = ("Total analysis time (seconds) = 1.5\nother line\n"
           "Total analysis time (seconds) = 2.25\nTotal elapsed time (seconds) = 9.0\n")
    assert abs(ngspice.analysis_seconds(log) - 3.75) < 1e-12


def test_a_log_without_analysis_time_gives_none():
    assert ngspice.analysis_seconds("No. of Data Rows : 5964\n") is None


def test_a_garbled_analysis_time_raises():
    try:
        ngspice.analysis_seconds("Total analysis time (seconds) = 1.2.3\n")
    except ngspice.SimulationError as error:
        assert "garbled" in str(error)
    else:
        raise AssertionError("a garbled analysis time was read")
