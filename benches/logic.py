#!/usr/bin/env python3
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PARAMS = ROOT / "tests" / "cases" / "model_params_tt.txt"
SOURCES = ["model/nukspur_analog.sv", "model/nukspur_logic_tb.sv"]
TOP = "nukspur_logic_tb"
CASES = 13
SEEDS = ["+verilator+rand+reset+1", "+verilator+seed+1"]


class BenchError(Exception):
    pass


def read_params(path):
    """Plusargs of the model, one a line, with comment lines skipped."""
    try:
        lines = path.read_text().split("\n")
    except OSError as error:
        raise BenchError(f"can't read the model's parameters: {error}") from None
    params = []
    for number, line in enumerate(lines, 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        if not re.fullmatch(r"\+\w+=\S+", line):
            raise BenchError(f"{path.name} line {number} is not a plusarg: {line}")
        params.append(line)
    if not params:
        raise BenchError(f"{path.name} holds no parameters")
    return params


def build(folder):
    target = folder / f"{TOP}_obj"
    command = ["verilator", "--binary", "--timing", "-j", "1", "--timescale", "1ps/1fs", "-Wno-ZERODLY",
               "--x-initial", "unique", "-y", str(ROOT / "rtl"), "--top-module", TOP, "-Mdir", str(target),
               *(str(ROOT / source) for source in SOURCES)]
    try:
        done = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    except FileNotFoundError:
        raise BenchError("verilator is not installed; the logic bench can't run") from None
    (folder / "logic_build.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise BenchError(f"verilator failed: {(done.stderr or done.stdout).strip()[-600:]}")
    return target / f"V{TOP}"


def run(binary, folder, params):
    arguments = params + SEEDS
    (folder / "logic.args").write_text("\n".join(arguments) + "\n")
    done = subprocess.run([str(binary), *arguments], capture_output=True, text=True, cwd=folder)
    (folder / "logic.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise BenchError(f"the testbench exited with {done.returncode}; see {folder / 'logic.log'}")
    return done.stdout.split("\n")


def main():
    if "SIGNOFF_DIR" not in os.environ:
        raise BenchError("SIGNOFF_DIR is not set")
    folder = Path(os.environ["SIGNOFF_DIR"])
    params = read_params(PARAMS)
    lines = run(build(folder), folder, params)

    # RESULTS
    passed = [line.split()[1] for line in lines if line.startswith("PASS ")]
    failed = [line for line in lines if line.startswith("FAIL ")]
    figures = {}
    for line in lines:
        found = re.fullmatch(r"(\w+) = (-?[0-9.]+)", line.strip())
        if found:
            figures[found[1]] = found[2]
    if "failures" not in figures:
        raise BenchError("the testbench printed no 'failures = N' line")
    if figures.get("cases") != str(CASES) or len(passed) + len(failed) < CASES:
        raise BenchError(f"the testbench ran {figures.get('cases', 'no')} cases and printed {len(passed)} passes "
                         f"and {len(failed)} failures, expected {CASES} cases")
    if int(figures["failures"]) != len(failed):
        raise BenchError(f"the testbench counts {figures['failures']} failures but printed {len(failed)}")

    for line in failed:
        print(f"logic bench: {line}", file=sys.stderr)
    for name, value in figures.items():
        if name != "failures":
            print(f"{name} = {value}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"bench_cpu_s = {usage.ru_utime + usage.ru_stime + own.ru_utime + own.ru_stime:.1f}")
    print(f"failures = {figures['failures']}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, OSError) as error:
        print(f"logic bench: error: {error}", file=sys.stderr)
        sys.exit(1)
