#!/usr/bin/env python3
"""Runs of the DOBEX real-number model in Icarus, and the figures of the model bench."""
import argparse
import math
import os
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(__file__))
from bitstream import BenchError  # noqa: E402
from spectrum import BAND, spectrum, tone_figures  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = [os.path.join(ROOT, "model", name) for name in ("dobex.sv", "tb_dobex.sv")]
FULL_SCALE = 0.8
RECORD = 65536
SETTLE = 512
TONE_DBFS = -6.0
TONE_BIN = 53
JITTER_PS = 40.0
SEED_PAIRS = 8          # the loss is a fraction of a dB, under the scatter of one record
DR_LEVELS = (-70.0, -60.0, -50.0, -40.0)
GAIN_LEVEL = 0.5
GAIN_CLOCKS = 16384
WORKERS = 3

# the tone bench's own stimulus: 0.4 V peak at bin 3 of 2,048 clocks, counted from clock 78
# (2.03125 us); the model's first line is the decision of the first clock edge after t = 0
BENCH_TONE_DBFS = 20 * math.log10(0.4 / FULL_SCALE)
BENCH_TONE_BIN = 3
BENCH_RECORD = 2048
BENCH_FIRST = 78 - 1


def read_params(path):
    """The name value lines of a parameter file, as a dict."""
    if not os.path.isfile(path):
        raise BenchError(f"{path}: missing")
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2:
                raise BenchError(f"{path} line {number}: expected 'name value'")
            try:
                value = float(fields[1])
            except ValueError:
                raise BenchError(f"{path} line {number}: {fields[1]!r} is not a number")
            if not math.isfinite(value):
                raise BenchError(f"{path} line {number}: {fields[0]} is not finite")
            values[fields[0]] = value
    if "fs" not in values:
        raise BenchError(f"{path}: no fs")
    return values


def build(folder):
    """The compiled testbench, rebuilt when a source is newer."""
    os.makedirs(folder, exist_ok=True)
    image = os.path.join(folder, "tb_dobex.vvp")
    if not os.path.isfile(image) or any(os.path.getmtime(s) > os.path.getmtime(image) for s in SOURCES):
        done = subprocess.run(["iverilog", "-g2012", "-o", image] + SOURCES, capture_output=True, text=True)
        if done.returncode != 0:
            raise BenchError(f"iverilog failed:\n{done.stderr}")
    return image


def run(image, params, clocks, seed=1, dc=0.0, tone=None, jitter_ps=0.0, dac="scr", noise=True,
        test=False, out=None, noise_file=None):
    """Decisions of one model run from the first clock after EN; tone is (dBFS, bin, record).

    noise_file holds the input noise in place of the drawn one, a line for each clock period from
    the rising edge at t = 0 (scripts/tone_average.py writes it).
    """
    fs = read_params(params)["fs"]
    with tempfile.TemporaryDirectory() as scratch:
        path = out or os.path.join(scratch, "bits.txt")
        command = ["vvp", "-n", image, f"+params={params}", f"+clocks={clocks}", f"+out={path}",
                   f"+seed={seed}", f"+jitter_ps={jitter_ps}", f"+dac={dac}", f"+fs={fs}",
                   f"+full_scale={FULL_SCALE}", f"+dc={dc}"]
        if tone is not None:
            level, tone_bin, record = tone
            command += [f"+tone_dbfs={level}", f"+tone_bin={tone_bin}", f"+record={record}"]
        if not noise:
            command.append("+no_noise")
        if noise_file is not None:
            command.append(f"+noise_file={noise_file}")
        if test:
            command.append("+test")
        # Icarus can keep running after a $fatal at time zero, so every run has a time-out
        try:
            done = subprocess.run(command, capture_output=True, text=True, timeout=60 + clocks / 200)
        except subprocess.TimeoutExpired as expired:
            raise BenchError(f"model run did not end: {(expired.stdout or b'')[-500:]!r}")
        if done.returncode != 0 or "FATAL" in done.stdout or "ERROR" in done.stdout:
            raise BenchError(f"model run failed:\n{done.stdout}{done.stderr}")
        bits = read_bits(path)
    if len(bits) != clocks:
        raise BenchError(f"model wrote {len(bits)} decisions, expected {clocks}")
    return bits


def read_bits(path):
    if not os.path.isfile(path):
        raise BenchError(f"{path}: missing")
    with open(path) as handle:
        text = handle.read().split()
    if not text or any(word not in ("0", "1") for word in text):
        raise BenchError(f"{path}: not one 0 or 1 a line")
    return np.array([int(word) for word in text])


# figures

def tone_sndr(bits, tone_bin):
    return tone_figures(2.0 * bits - 1.0, tone_bin=tone_bin)["sndr_db"]


def dynamic_range(levels, sndrs):
    """Full scale over the level of 0 dB SNDR, from the low levels where SNDR follows the input."""
    levels = np.asarray(levels, dtype=float)
    sndrs = np.asarray(sndrs, dtype=float)
    if len(levels) < 2 or len(levels) != len(sndrs) or not np.all(np.isfinite(sndrs)):
        raise BenchError("dynamic range needs two or more finite SNDR figures")
    slope, offset = np.polyfit(levels, sndrs, 1)
    if not 0.8 < slope < 1.2:
        raise BenchError(f"SNDR grows {slope:.2f} dB a dB over {levels.min()} to {levels.max()} dBFS")
    return float(np.median(sndrs - levels))


def modulator_gain(level, density_high, density_low):
    """Ones-density slope against input, relative to the 0.5 a full scale of unity gain."""
    if not level > 0:
        raise BenchError("gain needs a positive level")
    return (density_high - density_low) / level


def mean_sndr(values):
    """SNDR of the mean noise-to-signal ratio over runs that differ only in their seeds."""
    values = np.asarray(values, dtype=float)
    if len(values) == 0 or not np.all(np.isfinite(values)):
        raise BenchError("no finite SNDR figures to average")
    return float(-10 * np.log10(np.mean(10 ** (-values / 10))))


def bench(params, folder, seed):
    image = build(folder)
    tone = lambda level: (level, TONE_BIN, RECORD)  # noqa: E731
    clocks = SETTLE + RECORD
    seeds = [seed + k for k in range(SEED_PAIRS)]
    jobs = {}
    for k in seeds:
        jobs[f"clean{k}"] = dict(clocks=clocks, seed=k, tone=tone(TONE_DBFS))
        jobs[f"jitter{k}"] = dict(clocks=clocks, seed=k, tone=tone(TONE_DBFS), jitter_ps=JITTER_PS)
    jobs["high"] = dict(clocks=SETTLE + GAIN_CLOCKS, seed=seed, dc=GAIN_LEVEL)
    jobs["low"] = dict(clocks=SETTLE + GAIN_CLOCKS, seed=seed, dc=-GAIN_LEVEL)
    for level in DR_LEVELS:
        jobs[f"dr{level:g}"] = dict(clocks=clocks, seed=seed, tone=tone(level))
    jobs["bench_tone"] = dict(clocks=BENCH_FIRST + BENCH_RECORD, seed=seed, noise=False,
                              tone=(BENCH_TONE_DBFS, BENCH_TONE_BIN, BENCH_RECORD))
    with ThreadPoolExecutor(WORKERS) as pool:
        futures = {name: pool.submit(run, image, params, **job) for name, job in jobs.items()}
        every = {name: future.result() for name, future in futures.items()}
    bench_tone = tone_figures(2.0 * every.pop("bench_tone")[BENCH_FIRST:] - 1.0, tone_bin=BENCH_TONE_BIN)
    bits = {name: values[SETTLE:] for name, values in every.items()}

    clean = mean_sndr([tone_sndr(bits[f"clean{k}"], TONE_BIN) for k in seeds])
    jittered = mean_sndr([tone_sndr(bits[f"jitter{k}"], TONE_BIN) for k in seeds])
    dr = dynamic_range(DR_LEVELS, [tone_sndr(bits[f"dr{level:g}"], TONE_BIN) for level in DR_LEVELS])
    gain = modulator_gain(GAIN_LEVEL, bits["high"].mean(), bits["low"].mean())
    return {"sndr_db": clean, "jitter_loss_db": clean - jittered, "dr_db": dr, "gain": gain,
            "density_high": bits["high"].mean(), "density_low": bits["low"].mean(),
            "tone_sndr_db": bench_tone["sndr_db"], "tone_hd2_dbc": bench_tone["hd2_dbc"],
            "tone_hd3_dbc": bench_tone["hd3_dbc"]}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    one = commands.add_parser("run", help="one run, one decision a line")
    one.add_argument("--params", required=True)
    one.add_argument("--dc", type=float, default=0.0, help="input as a fraction of full scale")
    one.add_argument("--clocks", type=int, required=True)
    one.add_argument("--seed", type=int, default=1)
    one.add_argument("--out", required=True)
    one.add_argument("--no-noise", action="store_true")
    one.add_argument("--noise-file", help="input noise, one value a clock period from t = 0")
    one.add_argument("--jitter-ps", type=float, default=0.0)
    one.add_argument("--dac", choices=("scr", "nrz", "rz"), default="scr")
    one.add_argument("--test", action="store_true", help="inputs tied to VCM")
    figures = commands.add_parser("bench", help="the model bench's figures")
    figures.add_argument("--params", required=True)
    figures.add_argument("--seed", type=int, default=1)
    speed = commands.add_parser("speed", help="time one run")
    speed.add_argument("--params", required=True)
    speed.add_argument("--clocks", type=int, default=RECORD)
    parser.add_argument("--build", default=os.path.join(ROOT, "build", "model"))
    args = parser.parse_args(argv)

    try:
        if args.command == "run":
            if args.clocks < 1:
                raise BenchError("--clocks must be positive")
            run(build(args.build), os.path.abspath(args.params), args.clocks, seed=args.seed, dc=args.dc,
                jitter_ps=args.jitter_ps, dac=args.dac, noise=not args.no_noise, test=args.test,
                out=os.path.abspath(args.out),
                noise_file=os.path.abspath(args.noise_file) if args.noise_file else None)
        elif args.command == "speed":
            image = build(args.build)
            child = os.times()
            run(image, os.path.abspath(args.params), args.clocks, tone=(TONE_DBFS, TONE_BIN, args.clocks))
            spent = os.times().children_user - child.children_user + os.times().children_system - child.children_system
            print(f"{args.clocks} clocks in {spent:.1f} s of CPU, {args.clocks / spent:.0f} clocks per second")
        else:
            result = bench(os.path.abspath(args.params), args.build, args.seed)
            for name in ("sndr_db", "jitter_loss_db", "dr_db", "gain", "tone_sndr_db", "tone_hd2_dbc", "tone_hd3_dbc"):
                print(f"{name} = {result[name]:.3f}")
            print(f"density_high = {result['density_high']:.5f}")
            print(f"density_low = {result['density_low']:.5f}")
    except BenchError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
