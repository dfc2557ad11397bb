"""Test logic's testbench in Icarus around the modulator model, with its figures."""
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["rtl/dobex_test.sv", "model/dobex.sv", "benches/logic_tb.sv"]
POWER_ON = ["en_low", "en_high"]
TIMEOUT_S = 900

CASE = re.compile(r"case (\w+) count (\d+) reported (none|pass|fail) expected (none|pass|fail) (ok|miss)$")
SEARCH = re.compile(r"search (\w+) trials (\d+) offset_mv (-?\d+\.\d+)$")
NOTE = re.compile(r"(mismatch|condition) (\w+) .+$")
FIGURE = re.compile(r"(failures|unknown_outputs) = (\d+)$")


class BenchError(Exception):
    pass


def parse(text):
    """Reads one run's output; any line it does not know, or a missing summary, is an error."""
    cases, searches, figures = [], [], {}
    ended = False
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        if ended:
            raise BenchError(f"line {number} after the end: {line}")
        if match := CASE.match(line):
            cases.append((match[1], int(match[2]), match[3], match[4], match[5]))
        elif match := SEARCH.match(line):
            searches.append((match[1], int(match[2]), float(match[3])))
        elif NOTE.match(line):
            pass
        elif match := FIGURE.match(line):
            if match[1] in figures:
                raise BenchError(f"line {number}: {match[1]} printed twice")
            figures[match[1]] = int(match[2])
        elif line == "bench_end":
            ended = True
        else:
            raise BenchError(f"line {number} not understood: {line}")

    if not ended:
        raise BenchError("the bench did not reach its end")
    for name in ("failures", "unknown_outputs"):
        if name not in figures:
            raise BenchError(f"no {name} line")
    if not cases:
        raise BenchError("no case was run")
    misses = sum(1 for case in cases if case[4] == "miss")
    if misses != figures["failures"]:
        raise BenchError(f"{misses} cases missed but the bench counts {figures['failures']} failures")
    return cases, searches, figures


def run(command, log, timeout=TIMEOUT_S):
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} timed out after {timeout} s")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {log}")
    if result.stderr.strip():
        raise BenchError(f"{command[0]} wrote to stderr, see {log}")
    return result.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", default="tests/cases/params_tt.txt", help="model parameters")
    parser.add_argument("--seed", type=int, default=1, help="model seed")
    args = parser.parse_args(argv)

    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    work.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} not found")
    for source in SOURCES + [args.params]:
        if not (ROOT / source).is_file():
            raise BenchError(f"{source} is missing")

    # comment lines stay out of the model's parameter file
    params = work / "params.txt"
    lines = (ROOT / args.params).read_text().splitlines()
    params.write_text("".join(line + "\n" for line in lines if line.strip() and not line.startswith("#")))

    image = work / "logic.vvp"
    run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(image)] + SOURCES, work / "compile.log")

    failures = unknown = 0
    for power_on in POWER_ON:
        output = run(["vvp", "-n", str(image), f"+params={params}", f"+seed={args.seed}",
                      f"+power_on={power_on}"], work / f"logic_{power_on}.log")
        cases, searches, figures = parse(output)
        for name, count, reported, expected, mark in cases:
            print(f"{power_on} {name}: count {count}, reported {reported}, expected {expected}, {mark}")
        for name, trials, offset in searches:
            print(f"{power_on} {name}: {trials} trials, offset {offset:.3f} mV")
        failures += figures["failures"]
        unknown += figures["unknown_outputs"]

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"logic bench: {error}")
