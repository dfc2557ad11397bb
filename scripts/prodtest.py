#!/usr/bin/env python3
"""Production test read on the top level's pins: the count of ones and the flags after it."""
import argparse
import os
import sys

import numpy as np

import bitstream
from bitstream import BenchError

PERIOD = 1 / bitstream.FS
SYNC_CLOCKS = 2
SETTLE_CLOCKS = 128
COUNT_CLOCKS = 1024
DONE_EDGE = SYNC_CLOCKS + SETTLE_CLOCKS + COUNT_CLOCKS


def run_edge(time, run, vdd):
    """The rising CLK edge after which RUN rises from its clear (edges at whole periods from t = 0).

    The first point of a record from the zero state can show RUN part way up before the clock
    generator pulls it low, so the rise counts only after RUN has been low.
    """
    high = run > vdd / 2
    if high.all():
        raise BenchError("RUN is never low, so the logic was never cleared")
    cleared = int(np.argmin(high))
    if not high[cleared:].any():
        raise BenchError("RUN never rises")
    rise = cleared + int(np.argmax(high[cleared:]))
    crossing = np.interp(vdd / 2, run[rise - 1:rise + 1], time[rise - 1:rise + 1])
    return int(np.floor(crossing / PERIOD))


def level_at(time, wave, vdd, instant, name):
    """Logic level of a pin at one instant; a level between 20 and 80 % of the supply fails."""
    level = bitstream.sample(time, wave, np.array([instant]))[0] / vdd
    if 0.2 < level < 0.8:
        raise BenchError(f"{name} undecided at {instant:.4e} s ({level * vdd:.3f} V)")
    return int(level > 0.5)


def production_test(time, bs, run, done, fail, vdd):
    """RUN's edge, the ones that the logic counts, and its flags either side of the last counted edge.

    With TEST already high, RUN high after edge k lets the logic settle from edge k + 3 and count
    BS at edges k + 131 to k + 1154, at the last of which TEST_DONE rises. BS is read 0.2 periods
    before each counted edge, after it has settled from the falling edge.
    """
    first = run_edge(time, run, vdd)
    last = first + DONE_EDGE
    bits = bitstream.bits_at(time, bs, vdd, (first + SYNC_CLOCKS + SETTLE_CLOCKS) * PERIOD, COUNT_CLOCKS)
    before = (last - 0.25) * PERIOD
    after = (last + 0.25) * PERIOD
    return {
        "run_edge": first,
        "count": int(bits.sum()),
        "done_early": level_at(time, done, vdd, before, "TEST_DONE"),
        "test_done": level_at(time, done, vdd, after, "TEST_DONE"),
        "test_fail": level_at(time, fail, vdd, after, "TEST_FAIL"),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", help="wrdata file: BS, RUN, TEST_DONE, TEST_FAIL")
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    args = parser.parse_args(argv)

    try:
        if not np.isfinite(args.vdd):
            raise BenchError("supply unknown: give --vdd or SIGNOFF_VDD")
        time, waves = bitstream.read_wrdata(args.data)
        if len(waves) != 4:
            raise BenchError(f"expected BS, RUN, TEST_DONE and TEST_FAIL, got {len(waves)} columns")
        for name, value in production_test(time, *waves, args.vdd).items():
            print(f"{name} = {value}")
    except BenchError as error:
        print(f"prodtest: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
