"""Logic bench: the self-checking bench on the model and the reset test, under Icarus"""
import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "sim"))
import ngspice  # noqa: E402
import run as model_run  # noqa: E402

PARAMS = ROOT / "model" / "params" / "typical.txt"
RESET_TEST = ROOT / "rtl" / "tb" / "reset_test.sv"
TIMEOUT_S = 3600


def run_folder():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", help="run folder, outside sign-off")
    arguments = parser.parse_args()
    if arguments.folder:
        return Path(arguments.folder).resolve()
    if "SIGNOFF_DIR" in os.environ:
        return Path(os.environ["SIGNOFF_DIR"]).resolve()
    parser.error("give --folder, or run under signoff with SIGNOFF_DIR set")


def reset_test(folder):
    """Unknown outputs after reset, from rtl/tb/reset_test.sv"""
    if not RESET_TEST.is_file():
        raise model_run.ModelError(f"{RESET_TEST} not found")
    image = folder / "reset_test.vvp"
    logic = sorted((ROOT / "rtl").glob("*.sv"))
    command = ["iverilog", "-g2012", "-I", str(ROOT / "rtl"), "-s", "reset_test", "-o", str(image)]
    command += [str(path) for path in logic] + [str(RESET_TEST)]
    print("compiling reset_test", flush=True)
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise model_run.ModelError(f"reset_test does not compile:\n{result.stdout}{result.stderr}")
    print("running reset_test", flush=True)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder,
                            timeout=TIMEOUT_S)
    output = result.stdout + result.stderr
    (folder / "reset_test.log").write_text(output)
    if result.returncode != 0:
        raise model_run.ModelError(f"reset_test exited with {result.returncode}:\n{output[-2000:]}")
    return int(model_run.figure(output, "unknown_outputs", "reset_test"))


def cold_start_cpu(folder):
    """CPU seconds of a 10 us cold start of the model"""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    output = model_run.cold_start(PARAMS, folder)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    state = re.search(r"^state = (\S+)", output, re.MULTILINE)
    return seconds, state.group(1) if state else "unknown"


def main():
    folder = run_folder()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        unlisted, missed, stale = model_run.logic_failures(PARAMS, folder)
        print(f"logic bench log: {folder / 'logic_bench.log'}")
        unknown = reset_test(folder)
        seconds, state = cold_start_cpu(folder)
    except (model_run.ModelError, subprocess.TimeoutExpired, OSError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1
    misses = model_run.listed_misses()
    for line in (folder / "logic_bench.log").read_text().splitlines():
        if line.startswith("FAILED"):
            print(line)
    for name in missed:
        print(f"listed miss: {name} ({misses[name]})")
    for name in stale:
        print(f"listed miss passed, so the list is stale: {name}")
    print(f"cold start of 10 us on the model: {seconds:.2f} s of CPU, state {state} at the end")
    print(f"cold_start_cpu_s = {seconds:.2f}")
    print(f"listed_misses = {len(missed)}")
    print(f"failures = {len(unlisted) + len(stale)}")
    print(f"unknown_outputs = {unknown}")
    ngspice.print_cpu()
    return 0


if __name__ == "__main__":
    sys.exit(main())
