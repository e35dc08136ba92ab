#!/usr/bin/env python3
import glob
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = ["benches/calbench_tb.sv", "rtl/sram256_model.sv", "rtl/sram256_cal.sv"]
CASES = "tests/cases/calbench"
FIGURES = ("failures", "cycles", "reset_unknowns", "reset_unknowns_logic", "q_unknowns_unread")
EXPECTED = ("vdd", "c1", "c0", "trim")


class BenchError(Exception):
    pass


def expectations(path):
    # the case's own line: "# calbench: vdd 1.8 c1 4 c0 15 trim 10"
    with open(path) as f:
        lines = [line for line in f if line.startswith("# calbench:")]
    if len(lines) != 1:
        raise BenchError(f"{path}: needs one '# calbench:' line, has {len(lines)}")
    words = lines[0].split(":", 1)[1].split()
    if len(words) != 2 * len(EXPECTED) or tuple(words[0::2]) != EXPECTED:
        raise BenchError(f"{path}: the '# calbench:' line must give {' '.join(EXPECTED)} in that order")
    values = dict(zip(words[0::2], words[1::2]))
    try:
        float(values["vdd"])
        codes = [int(values[key]) for key in ("c1", "c0", "trim")]
    except ValueError:
        raise BenchError(f"{path}: the '# calbench:' line holds a value that is not a number")
    if any(code < 0 or code > 15 for code in codes):
        raise BenchError(f"{path}: codes lie in 0..15")
    return values


def parse_run(text):
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if not match or match.group(1) not in FIGURES:
            continue
        if match.group(1) in found:
            raise BenchError(f"{match.group(1)} printed twice")
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError:
            raise BenchError(f"{match.group(1)} is not a number: {match.group(2)}")
    if "calbench done" not in text.splitlines():
        raise BenchError("the bench did not finish")
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise BenchError(f"figures missing: {' '.join(missing)}")
    if found["cycles"] <= 0:
        raise BenchError("no calibration from a release was timed")
    return found


def combine(runs):
    if not runs:
        raise BenchError("no case ran")
    return {
        "failures": int(sum(run["failures"] for run in runs)),
        "cycles": max(run["cycles"] for run in runs),
        "reset_unknowns": int(sum(run["reset_unknowns"] for run in runs)),
        "reset_unknowns_logic": int(sum(run["reset_unknowns_logic"] for run in runs)),
        "q_unknowns_unread": int(sum(run["q_unknowns_unread"] for run in runs)),
    }


def run_case(binary, path):
    values = expectations(path)
    plusargs = [f"+params={path}"] + [f"+{key}={values[key]}" for key in EXPECTED]
    result = subprocess.run(["vvp", "-n", binary] + plusargs, capture_output=True, text=True, timeout=300)
    if result.returncode != 0:
        raise BenchError(f"{os.path.basename(path)}: vvp exited with {result.returncode}\n{result.stdout}{result.stderr}")
    return result.stdout


def main():
    os.chdir(ROOT)
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join("build", "calbench")
    os.makedirs(folder, exist_ok=True)
    binary = os.path.join(folder, "calbench.vvp")
    cases = sorted(glob.glob(os.path.join(CASES, "*.params")))
    try:
        if not cases:
            raise BenchError(f"no case in {CASES}")
        compiled = subprocess.run(["iverilog", "-g2012", "-o", binary] + SOURCES, capture_output=True, text=True)
        if compiled.returncode != 0:
            raise BenchError(f"iverilog failed:\n{compiled.stdout}{compiled.stderr}")
        runs = []
        for path in cases:
            name = os.path.splitext(os.path.basename(path))[0]
            text = run_case(binary, path)
            with open(os.path.join(folder, name + ".log"), "w") as log:
                log.write(text)
            for line in text.splitlines():
                if line.startswith(("FAIL", "UNKNOWN")):
                    print(f"{name}: {line}")
            try:
                run = parse_run(text)
            except BenchError as error:
                raise BenchError(f"{name}: {error}")
            print(f"case {name}: {int(run['failures'])} failed checks, {run['cycles']:.2f} cycles, "
                  f"{int(run['reset_unknowns'])} unknown output bits after reset")
            runs.append(run)
        result = combine(runs)
    except (BenchError, OSError, subprocess.TimeoutExpired) as error:
        print(f"calbench: {error}", file=sys.stderr)
        return 1
    print(f"failures = {result['failures']}")
    print(f"cycles = {result['cycles']:.2f}")
    print(f"reset_unknowns = {result['reset_unknowns']}")
    print(f"reset_unknowns_logic = {result['reset_unknowns_logic']}")
    print(f"q_unknowns_unread = {result['q_unknowns_unread']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
