"""Run ngspice decks in a folder of their own"""
import os
import re
import resource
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

# Sign-off runs eight benches side by side on eight cores, so each bench
# process runs at most two ngspice decks at once, whatever its threads ask.
PARALLEL_RUNS = 2
_slots = threading.BoundedSemaphore(PARALLEL_RUNS)


def set_parallel_runs(count):
    """Let this process run count decks at once; call it before any run starts"""
    global _slots
    if int(count) != count or count < 1:
        raise ValueError(f"a process runs one deck or more at once, not {count}")
    _slots = threading.BoundedSemaphore(int(count))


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
    with _slots:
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


def cpu_seconds():
    """User and system CPU of this process and of every finished run it started"""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def print_cpu():
    """The bench's CPU seconds as a figure, for the sign-off run's CPU table"""
    print(f"bench_cpu_s = {cpu_seconds():.1f}", flush=True)


ANALYSIS_TIME = re.compile(r"^Total analysis time \(seconds\) =\s*(\S+)", re.M)


def analysis_seconds(log_text):
    """Sum of the analysis times that rusage printed in a log, or None where it printed none"""
    found = ANALYSIS_TIME.findall(log_text)
    if not found:
        return None
    try:
        return sum(float(value) for value in found)
    except ValueError:
        raise SimulationError(f"garbled analysis time in a log: {found}") from None


NODE_VALUE = re.compile(r"^([A-Za-z_][\w.]*) = ([-+0-9.eE]+)$")


def no_operating_point(error):
    return "operating point" in str(error) or "initial timepoint" in str(error)


def operating_point(deck_text, folder, name, options, fallbacks):
    """Setting and node voltages of the deck's operating point under the first fallback that finds one.

    The deck's options line (options) is replaced by each fallback in turn,
    and its control section by an operating point that prints every node.
    """
    control = deck_text.index(".control")
    finish = deck_text.index(".endc", control)
    for fallback in fallbacks:
        text = (deck_text[:control].replace(options, fallback, 1) + f".control\nop\nprint all > {name}_op.txt\n"
                + deck_text[finish:])
        try:
            run(text, folder, f"{name}_op")
        except SimulationError as error:
            if not no_operating_point(error):
                raise
            continue
        values = {}
        with open(os.path.join(folder, f"{name}_op.txt")) as handle:
            for line in handle:
                match = NODE_VALUE.match(line.strip())
                if match and "#" not in match.group(1):
                    values[match.group(1)] = float(match.group(2))
        if not values:
            raise SimulationError(f"{name}: the operating point printed no node voltages")
        return fallback, values
    raise SimulationError(f"{name}: no operating point with any setting")


def run_settled(deck_text, folder, name, options, fallbacks, search_first=False):
    """Run a deck; where its operating point fails, run it again from one found on its own.

    The tighter settings serve the operating point alone, because in the run
    itself they multiplied the time steps; the run keeps its own options with
    .nodeset on every node. Returns the log and whether the search was needed.
    """
    if not search_first:
        try:
            return run(deck_text, folder, name), False
        except SimulationError as error:
            if not no_operating_point(error):
                raise
    fallback, values = operating_point(deck_text, folder, name, options, fallbacks)
    print(f"{name}: operating point found with '{fallback}', {len(values)} nodes set to it", flush=True)
    nodesets = "\n".join(f".nodeset v({node})={value:.9g}" for node, value in values.items())
    control = deck_text.index(".control")
    try:
        return run(deck_text[:control] + nodesets + "\n" + deck_text[control:], folder, name), True
    except SimulationError as error:
        if not no_operating_point(error):
            raise
    print(f"{name}: no operating point from the set nodes, so the run takes '{fallback}'", flush=True)
    return run(deck_text.replace(options, fallback, 1), folder, name), True


def figures(log_text):
    """name = number lines printed by meas, print or echo"""
    found = {}
    for line in log_text.splitlines():
        match = re.match(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)(\s|$)", line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    return found
