#!/usr/bin/env python3
"""Relative difference between the two halves of each matched pair of a drawn block."""
import argparse
import math
import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
from bitstream import BenchError, run_path  # noqa: E402

OHM = ("ohm", 1.0)
FF = ("ff", 1e15)
PAIRS = {
    "core": {
        "rin": OHM, "rin_outer": OHM, "rin_inner": OHM, "rdac": OHM,
        "sum": FF, "c1": FF, "c1_plate": FF, "cdac": FF,
    },
    "int2": {"r2": OHM, "rd2": OHM, "s2": FF, "c2": FF, "c2_plate": FF},
}


def read_pairs(path, block="core"):
    """Lines of 'name first second' from the bench; every pair of the block must be there once."""
    names = PAIRS[block]
    path = run_path(path)
    if not os.path.isfile(path):
        raise BenchError(f"{path}: missing")
    pairs = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            if len(words) != 3 or words[0] not in names:
                raise BenchError(f"{path}:{number}: unexpected line {line.strip()!r}")
            try:
                values = (float(words[1]), float(words[2]))
            except ValueError:
                raise BenchError(f"{path}:{number}: not a number in {line.strip()!r}")
            if not all(math.isfinite(v) and v > 0 for v in values):
                raise BenchError(f"{path}:{number}: halves must be positive, got {values}")
            if words[0] in pairs:
                raise BenchError(f"{path}:{number}: {words[0]} given twice")
            pairs[words[0]] = values
    missing = sorted(set(names) - set(pairs))
    if missing:
        raise BenchError(f"{path}: no value for {', '.join(missing)}")
    return pairs


def skew_pct(first, second):
    return 100 * abs(first - second) / (0.5 * (first + second))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", help="the bench's pair file")
    parser.add_argument("--block", choices=sorted(PAIRS), default="core")
    args = parser.parse_args(argv)
    try:
        pairs = read_pairs(args.data, args.block)
    except BenchError as error:
        print(f"pairs: {error}", file=sys.stderr)
        return 1
    worst = 0.0
    for name, (first, second) in pairs.items():
        unit, scale = PAIRS[args.block][name]
        skew = skew_pct(first, second)
        worst = max(worst, skew)
        print(f"{name}_a_{unit} = {first * scale:.6g}")
        print(f"{name}_b_{unit} = {second * scale:.6g}")
        print(f"{name}_skew_pct = {skew:.4f}")
    print(f"skew_pct = {worst:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
