"""Compile and run the model benches under Icarus"""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model"
RTL = ROOT / "rtl"
TIMEOUT_S = 3600


class ModelError(RuntimeError):
    pass


def sources(bench):
    """Package first, then the block models, the logic, the harness and the bench"""
    package = MODEL / "alsspll_model_pkg.sv"
    blocks = sorted(path for path in MODEL.glob("*.sv") if path != package)
    logic = sorted(RTL.glob("*.sv"))
    if not logic:
        raise ModelError(f"no logic sources in {RTL}")
    harness = [MODEL / "tb" / "spi_host.sv", MODEL / "tb" / "model_harness.sv"]
    return [package] + blocks + logic + harness + [MODEL / "tb" / f"{bench}.sv"]


def compile_bench(bench, folder):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{bench}.vvp"
    command = ["iverilog", "-g2012", "-I", str(RTL), "-s", bench, "-o", str(image)]
    command += [str(path) for path in sources(bench)]
    print(f"compiling {bench} into {folder}", flush=True)
    result = subprocess.run(command, capture_output=True, text=True)
    (folder / f"{bench}.compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not image.exists():
        raise ModelError(f"{bench} does not compile:\n{result.stdout}{result.stderr}")
    return image


def run_bench(bench, params, folder, arguments=(), strict=True):
    """Run one bench; unless strict is off, its output must hold no failed model assertion"""
    folder = Path(folder).resolve()
    params = Path(params).resolve()
    if not params.is_file():
        raise ModelError(f"parameter file {params} not found")
    image = compile_bench(bench, folder)
    command = ["vvp", "-n", str(image), f"+params={params}"] + list(arguments)
    print(f"running {bench} with {params}", flush=True)
    result = subprocess.run(command, capture_output=True, text=True, cwd=folder, timeout=TIMEOUT_S)
    output = result.stdout + result.stderr
    (folder / f"{bench}.log").write_text(output)
    if result.returncode != 0:
        raise ModelError(f"{bench} exited with {result.returncode}:\n{output[-2000:]}")
    if "FATAL" in output:
        raise ModelError(f"{bench} stopped (log {folder / (bench + '.log')})")
    if strict and ("model assertion failed" in output or figure(output, "assertion_failures", bench) != 0):
        raise ModelError(f"{bench}: model assertions failed (log {folder / (bench + '.log')})")
    return output


def figure(output, name, bench="bench"):
    """Value of the last line 'name = value'"""
    matches = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", output, re.MULTILINE)
    if not matches:
        raise ModelError(f"{bench} printed no {name}")
    try:
        return float(matches[-1])
    except ValueError:
        raise ModelError(f"{bench} printed {name} = {matches[-1]}, not a number") from None


def lock_time(params, folder):
    """Worst lock time in us over the cold starts and relocks"""
    return figure(run_bench("lock_time", params, folder), "lock_time_us", "lock_time")


def lor_cycles(params, folder):
    """Worst reference cycles from the last edge to lor"""
    return figure(run_bench("lor", params, folder), "lor_cycles", "lor")


def step(params, folder):
    """Time after a 10 ps reference step and reference-to-output delay, in s, each reference cycle"""
    path = Path(folder).resolve() / "step.txt"
    if path.exists():
        path.unlink()
    output = run_bench("step", params, folder, [f"+out={path}"])
    cycles = int(figure(output, "step_cycles", "step"))
    rows = []
    for line in path.read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 2:
            raise ModelError(f"{path}: garbled line '{line}'")
        rows.append((float(fields[0]), float(fields[1])))
    if len(rows) != cycles or cycles < 2:
        raise ModelError(f"{path}: {len(rows)} rows against {cycles} cycles")
    return [row[0] for row in rows], [row[1] for row in rows]


LISTED_MISSES = MODEL / "tb" / "logic_bench_misses.txt"


def listed_misses(path=LISTED_MISSES):
    """Check names that are known to fail, each with its reason, from 'name<TAB>reason' lines"""
    misses = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        name, tab, reason = line.partition("\t")
        if not tab or not name.strip() or not reason.strip():
            raise ModelError(f"{path}:{number}: expected a check name, a tab and a reason")
        misses[name.strip()] = reason.strip()
    return misses


def judge_checks(output, misses):
    """Failed checks that are not listed, listed misses that failed, and listed misses that passed.

    A listed check that passes counts as a failure, so the list cannot go
    stale, and one that the bench never ran fails the judgement.
    """
    failed = [line[len("FAILED "):].partition(": ")[0] for line in output.splitlines() if line.startswith("FAILED ")]
    passed = [line[len("passed "):] for line in output.splitlines() if line.startswith("passed ")]
    count = int(figure(output, "checks", "logic_bench"))
    if int(figure(output, "failures", "logic_bench")) != len(failed) or count != len(failed) + len(passed):
        raise ModelError(f"logic bench: {count} checks, but {len(failed)} FAILED and {len(passed)} passed lines")
    unknown = [name for name in misses if name not in failed and name not in passed]
    if unknown:
        raise ModelError("listed misses that the logic bench did not run: " + "; ".join(unknown))
    unlisted = [name for name in failed if name not in misses]
    missed = [name for name in failed if name in misses]
    stale = [name for name in passed if name in misses]
    return unlisted, missed, stale


def logic_failures(params, folder, misses_path=LISTED_MISSES):
    """Failed checks of the self-checking logic bench, and the listed misses among them"""
    # A failed model assertion is one of the bench's own checks here
    output = run_bench("logic_bench", params, folder, strict=False)
    return judge_checks(output, listed_misses(misses_path))


def cold_start(params, folder):
    """Run a 10 us cold start; returns its output"""
    return run_bench("cold_start", params, folder)


if __name__ == "__main__":
    import argparse

    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["lock_time", "lor", "step", "logic_bench", "cold_start"])
    parser.add_argument("--params", default=str(MODEL / "params" / "typical.txt"))
    parser.add_argument("--folder", required=True)
    arguments = parser.parse_args()
    if arguments.bench == "lock_time":
        print(f"lock_time_us = {lock_time(arguments.params, arguments.folder):.3f}")
    elif arguments.bench == "lor":
        print(f"lor_cycles = {lor_cycles(arguments.params, arguments.folder):.2f}")
    elif arguments.bench == "step":
        times, delays = step(arguments.params, arguments.folder)
        print(f"step_cycles = {len(times)}")
    elif arguments.bench == "logic_bench":
        unlisted, missed, stale = logic_failures(arguments.params, arguments.folder)
        print(f"failures = {len(unlisted) + len(stale)}")
        print(f"listed_misses = {len(missed)}")
    else:
        print(cold_start(arguments.params, arguments.folder))
