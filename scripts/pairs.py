#!/usr/bin/env python3
"""Relative difference between the two halves of each pair of the core."""
import argparse
import math
import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
from bitstream import BenchError, run_path  # noqa: E402

PAIRS = {
    "rin": ("ohm", 1.0),
    "rin_outer": ("ohm", 1.0),
    "rin_inner": ("ohm", 1.0),
    "rdac": ("ohm", 1.0),
    "sum": ("ff", 1e15),
    "c1": ("ff", 1e15),
    "c1_plate": ("ff", 1e15),
    "cdac": ("ff", 1e15),
}


def read_pairs(path):
    """Lines of 'name first second' from the bench; every pair must be there once."""
    path = run_path(path)
    if not os.path.isfile(path):
        raise BenchError(f"{path}: missing")
    pairs = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            if len(words) != 3 or words[0] not in PAIRS:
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
    missing = sorted(set(PAIRS) - set(pairs))
    if missing:
        raise BenchError(f"{path}: no value for {', '.join(missing)}")
    return pairs


def skew_pct(first, second):
    return 100 * abs(first - second) / (0.5 * (first + second))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", help="the bench's pair file")
    args = parser.parse_args(argv)
    try:
        pairs = read_pairs(args.data)
    except BenchError as error:
        print(f"pairs: {error}", file=sys.stderr)
        return 1
    worst = 0.0
    for name, (first, second) in pairs.items():
        unit, scale = PAIRS[name]
        skew = skew_pct(first, second)
        worst = max(worst, skew)
        print(f"{name}_a_{unit} = {first * scale:.6g}")
        print(f"{name}_b_{unit} = {second * scale:.6g}")
        print(f"{name}_skew_pct = {skew:.4f}")
    print(f"skew_pct = {worst:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
