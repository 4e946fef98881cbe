import os
import sys
import threading

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
CASES = os.path.join(os.path.dirname(__file__), "cases")
sys.path.insert(0, os.path.join(ROOT, "sim"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402
import vco  # noqa: E402

HEADER = "* typical\n.param vdd=1.2\n"
SIDE = 7.0e-6


def cells(name):
    return [os.path.join(CASES, f"oscillator_cells_{name}.spice")]


# subcircuits that an oscillator deck uses
def test_same_cells_from_different_lists_give_the_same_text():
    print("reading the oscillator's cells from a short and a whole-loop list")
    small, large = vco.subcircuit_text(cells("small")), vco.subcircuit_text(cells("large"))
    assert small == large
    assert "varactor_pair" in small
    assert ".subckt pfd" not in small and ".subckt sg13g2_inv_1" not in small


def test_a_changed_cell_changes_the_text():
    print("changing one varactor inside the vco")
    assert vco.subcircuit_text(cells("changed")) != vco.subcircuit_text(cells("large"))


def test_a_missing_cell_fails():
    print("leaving the output buffer out")
    with pytest.raises(measure.MeasureError, match="output_buffer"):
        vco.subcircuit_text(cells("missing"))


def test_a_missing_file_fails():
    with pytest.raises(OSError):
        vco.subcircuit_text([os.path.join(CASES, "no_such_cells.spice")])


# one run for every bench that asks for the same deck
def counting_runner(monkeypatch):
    runs = []
    lock = threading.Lock()

    def run(text, folder, name):
        with lock:
            runs.append(name)
        with open(os.path.join(folder, name + ".log"), "w") as handle:
            handle.write(f"log of {name}\n")
        return f"log of {name}\n"
    monkeypatch.setattr(vco.ngspice, "run", run)
    return runs


def test_the_same_deck_runs_once(tmp_path, monkeypatch):
    print("asking for one point from two lists of cells, in four threads")
    runs = counting_runner(monkeypatch)
    names = []

    def ask(name):
        names.append(vco.run_shared(HEADER, cells(name), (8, 0.6), vco.T_STOP, str(tmp_path), SIDE))
    threads = [threading.Thread(target=ask, args=(name,)) for name in ("small", "large", "small", "large")]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert len(runs) == 1
    assert len({name for name, _, _ in names}) == 1
    assert sorted(reused for _, _, reused in names) == [False, True, True, True]


def test_different_decks_run_apart(tmp_path, monkeypatch):
    print("asking for two points, a changed cell and another corner")
    runs = counting_runner(monkeypatch)
    vco.run_shared(HEADER, cells("large"), (8, 0.6), vco.T_STOP, str(tmp_path), SIDE)
    vco.run_shared(HEADER, cells("large"), (8, 0.3), vco.T_STOP, str(tmp_path), SIDE)
    vco.run_shared(HEADER, cells("large"), (9, 0.6), vco.T_STOP, str(tmp_path), SIDE)
    vco.run_shared(HEADER, cells("changed"), (8, 0.6), vco.T_STOP, str(tmp_path), SIDE)
    vco.run_shared(HEADER.replace("1.2", "1.14"), cells("large"), (8, 0.6), vco.T_STOP, str(tmp_path), SIDE)
    vco.run_shared(HEADER, cells("large"), (8, 0.6), vco.T_STOP, str(tmp_path), 7.2e-6)
    assert len(runs) == 6
    assert len(set(runs)) == 6


def test_a_failed_run_is_not_shared(tmp_path, monkeypatch):
    print("failing the first run of a deck, then asking again")
    calls = []

    def run(text, folder, name):
        calls.append(name)
        if len(calls) == 1:
            raise vco.ngspice.SimulationError("no operating point")
        with open(os.path.join(folder, name + ".log"), "w") as handle:
            handle.write("log\n")
        return "log\n"
    monkeypatch.setattr(vco.ngspice, "run", run)
    with pytest.raises(vco.ngspice.SimulationError):
        vco.run_shared(HEADER, cells("small"), (8, 0.6), vco.T_STOP, str(tmp_path), SIDE)
    _, _, reused = vco.run_shared(HEADER, cells("small"), (8, 0.6), vco.T_STOP, str(tmp_path), SIDE)
    assert not reused and len(calls) == 2


def test_shared_folder_only_under_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert vco.shared_folder() is None
    monkeypatch.setenv("SIGNOFF_DIR", "/build/signoff/alsspll/spec/vco/typ_1p20V_27C")
    assert vco.shared_folder() == "/build/signoff/alsspll/oscillator_runs"
