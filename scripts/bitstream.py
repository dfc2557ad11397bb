#!/usr/bin/env python3
"""Bitstream figures of a modulator bench: densities, sinc2 average, offset, swings."""
import argparse
import os
import sys

import numpy as np

FS = 38.4e6


class BenchError(Exception):
    pass


def run_path(path):
    """A bench's file, found in the run folder when the script runs as a post step."""
    folder = os.environ.get("SIGNOFF_DIR")
    return path if os.path.isabs(path) or not folder else os.path.join(folder, path)


def read_wrdata(path):
    """Columns of an ngspice wrdata file as (time, [vectors])."""
    path = run_path(path)
    if not os.path.isfile(path):
        raise BenchError(f"{path}: missing")
    if os.path.getsize(path) == 0:
        raise BenchError(f"{path}: empty")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path}: unreadable ({error})")
    if data.shape[0] < 2 or data.shape[1] < 2 or data.shape[1] % 2:
        raise BenchError(f"{path}: expected time/value column pairs, got shape {data.shape}")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: non-numeric values")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise BenchError(f"{path}: time is not increasing")
    return time, [data[:, i] for i in range(1, data.shape[1], 2)]


def sample(time, wave, instants):
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise BenchError("sampling instants outside the record")
    return np.interp(instants, time, wave)


def bits_at(time, wave, vdd, start, count, period=1 / FS, phase=0.8):
    """Logic levels of wave at start + (n + phase) period; a level near vdd/2 fails."""
    instants = start + (np.arange(count) + phase) * period
    level = sample(time, wave, instants) / vdd
    if np.any((level > 0.2) & (level < 0.8)):
        bad = int(np.argmax((level > 0.2) & (level < 0.8)))
        raise BenchError(f"undecided bit {bad} at {instants[bad]:.4e} s ({level[bad] * vdd:.3f} V)")
    return (level > 0.5).astype(int)


def sinc2_density(bits, length):
    """Last output of two cascaded length-sample boxcars (2 length - 1 bits)."""
    taps = np.convolve(np.ones(length), np.ones(length)) / length**2
    if len(bits) < len(taps):
        raise BenchError(f"sinc2 over {length} needs {len(taps)} bits, got {len(bits)}")
    return float(np.dot(bits[-len(taps):], taps))


def window_densities(bits, size):
    count = len(bits) // size
    if count == 0:
        raise BenchError(f"fewer than {size} bits")
    return bits[:count * size].reshape(count, size).mean(axis=1)


def output_mv(bits, x1_start, x1_stop, step, vref=0.8):
    """Mean modulator output over a record, in mV of the differential input scale.

    Each one removes one DAC step of x1 (differential). The integrator's net change is
    added back as a fraction of a step, so the figure resolves far below one bit.
    """
    count = len(bits)
    ones = bits.sum() + 0.5 * (x1_stop - x1_start) / step
    return 1e3 * vref * (2 * ones / count - 1)


def decision_step(bits, x1_edges):
    """Half the change of x1 between a zero and a one, fitted over the clocks of a record.

    x1_edges holds x1 at the record's clock edges, one more than the decisions. A zero
    raises x1 by about one step and a one lowers it by one, so the step must be positive.
    """
    if len(x1_edges) != len(bits) + 1:
        raise BenchError(f"{len(bits)} decisions need {len(bits) + 1} values of x1, got {len(x1_edges)}")
    if bits.min() == bits.max():
        raise BenchError("the record holds one decision only, so its step cannot be fitted")
    change = np.diff(x1_edges)
    fit = np.column_stack([np.ones(len(bits)), bits])
    (level, slope), *_ = np.linalg.lstsq(fit, change, rcond=None)
    step = -slope / 2
    if step <= 0:
        raise BenchError(f"x1 rises by {-2 * step:.4f} V more after a one than after a zero: feedback of the wrong sense")
    scatter = np.std(change - fit @ (level, slope))
    if scatter > 0.1 * step:
        raise BenchError(f"x1 does not follow the decisions (scatter {scatter:.4f} V against a step of {step:.4f} V)")
    return float(step)


def offset_mv(zero_mv, stepped_mv, input_mv):
    """Input-referred offset and modulator gain from the outputs at zero and at a known input."""
    if input_mv == 0:
        raise BenchError("the gain record needs a non-zero input")
    gain = (stepped_mv - zero_mv) / input_mv
    if not 0.25 < gain < 4:
        raise BenchError(f"modulator gain {gain:.3f} is implausible")
    return zero_mv / gain, gain


def record_output(time, waves, vdd, start, clocks):
    """Corrected output of one record of the bench and the step fitted over it."""
    bits = bits_at(time, waves[0], vdd, start, clocks)
    edges = start + np.arange(clocks + 1) / FS
    x1 = sample(time, waves[1], edges)
    step = decision_step(bits, x1)
    return output_mv(bits, x1[0], x1[-1], step), step


def record_arguments(parser, data_help):
    parser.add_argument("data", help=data_help)
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    parser.add_argument("--start", type=float, required=True, help="first counted clock edge, s")
    parser.add_argument("--clocks", type=int, required=True)


def read_record(args):
    """The waves of a bench's record and its decisions over the counted clocks."""
    if not np.isfinite(args.vdd):
        raise BenchError("supply unknown: give --vdd or SIGNOFF_VDD")
    time, waves = read_wrdata(args.data)
    return time, waves, bits_at(time, waves[0], args.vdd, args.start, args.clocks)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    record_arguments(parser, "wrdata file: bitstream first, then optional x1, x2 and summing node (differential)")
    parser.add_argument("--window", type=int, help="print every density over this many clocks")
    parser.add_argument("--window-name", default="density64")
    parser.add_argument("--sinc2", type=int, help="print the sinc2 density over this length")
    parser.add_argument("--mean-name", help="print the plain density under this name")
    parser.add_argument("--offset", action="store_true", help="print offset_mv, referred through the gain record")
    parser.add_argument("--gain-start", type=float, help="first counted clock of the gain record, s")
    parser.add_argument("--gain-clocks", type=int, default=64)
    parser.add_argument("--gain-input", type=float, help="differential input of the gain record, V")
    parser.add_argument("--swings", action="store_true", help="print peak x1 and x2 over the record")
    args = parser.parse_args(argv)

    try:
        time, waves, bits = read_record(args)
        if args.window:
            for value in window_densities(bits, args.window):
                print(f"{args.window_name} = {value:.5f}")
        if args.sinc2:
            print(f"density = {sinc2_density(bits, args.sinc2):.5f}")
        if args.mean_name:
            print(f"{args.mean_name} = {bits.mean():.5f}")
        if args.offset:
            if len(waves) < 2:
                raise BenchError("x1 column missing")
            if args.gain_start is None or not args.gain_input:
                raise BenchError("the offset needs a gain record: give --gain-start and --gain-input")
            zero, step = record_output(time, waves, args.vdd, args.start, args.clocks)
            stepped, _ = record_output(time, waves, args.vdd, args.gain_start, args.gain_clocks)
            offset, gain = offset_mv(zero, stepped, 1e3 * args.gain_input)
            print(f"step_v = {step:.4f}")
            print(f"output_mv = {zero:.3f}")
            print(f"gain = {gain:.4f}")
            print(f"offset_mv = {offset:.3f}")
        if args.swings:
            if len(waves) < 3:
                raise BenchError("x1 and x2 columns missing")
            edges = args.start + np.arange(args.clocks + 1) / FS
            inside = (time >= args.start) & (time <= edges[-1])
            print(f"x1_peak_v = {np.max(np.abs(waves[1][inside])):.4f}")
            print(f"x2_peak_v = {np.max(np.abs(waves[2][inside])):.4f}")
            if len(waves) > 3:
                print(f"sum_peak_mv = {1e3 * np.max(np.abs(waves[3][inside])):.2f}")
        print(f"ones = {int(bits.sum())}")
    except BenchError as error:
        print(f"bitstream: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
