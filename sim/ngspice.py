"""Run ngspice decks in a folder of their own"""
import os
import re
import subprocess
import sys
import threading

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import corners  # noqa: E402

FATAL = re.compile(r"(?i)^(error|.*fatal|.*singular matrix|.*timestep too small|"
                   r".*could not find a valid modelname|.*unknown subckt|.*no such vector|"
                   r".*simulation\(s\) aborted|.*measure .* failed)")


# The loop bench's settling and transistor runs are long and sequential, and
# set the length of a sign-off run, so the model, pump, divider and loop-gain
# benches run below them. The oscillator bench does not, because sign-off
# starts the fast corner's loop bench only when one of the oscillator benches
# has finished.
BACKGROUND_NICE = 10


class SimulationError(RuntimeError):
    pass


def background_priority():
    """Lower this process and the simulations it starts below the loop bench's runs"""
    os.nice(BACKGROUND_NICE)


def prepare(folder):
    # Runs share a folder from several threads, so the file is replaced whole.
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, ".spiceinit")
    staged = f"{path}.{os.getpid()}.{threading.get_ident()}"
    with open(staged, "w") as handle:
        handle.write(corners.spiceinit())
    os.replace(staged, path)


def run(deck_text, folder, name="deck", timeout=3600):
    """Write deck_text to folder/name.sp, run it in batch mode, return the log text."""
    prepare(folder)
    deck = os.path.join(folder, name + ".sp")
    log = os.path.join(folder, name + ".log")
    with open(deck, "w") as handle:
        handle.write(deck_text)
    print(f"ngspice {deck}", flush=True)
    try:
        result = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=folder,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{deck}: timed out after {timeout} s") from error
    with open(log, "w") as handle:
        handle.write(result.stdout)
    bad = [line for line in result.stdout.splitlines() if FATAL.match(line.strip())]
    if result.returncode != 0 or bad:
        raise SimulationError(f"{deck}: ngspice failed (exit {result.returncode}): "
                              + "; ".join(bad[:5]) + f" (see {log})")
    return result.stdout


def figures(log_text):
    """name = number lines printed by meas, print or echo"""
    found = {}
    for line in log_text.splitlines():
        match = re.match(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)(\s|$)", line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    return found
