#!/usr/bin/env python3
"""Model against transistors: sinc2 ones density at -0.5, 0 and +0.5 of full scale."""
import argparse
import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import bitstream  # noqa: E402
import characterise  # noqa: E402
from bitstream import BenchError  # noqa: E402
from model import read_bits  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LEVELS = {"m05": -0.5, "zero": 0.0, "p05": 0.5}

# the first level is counted as in the dc and zero benches, 255 clocks from clock 78 (2.03125 us)
FIRST_CLOCK = 78
SINC2 = 128
CLOCKS = 2 * SINC2 - 1

# settling after each step of the input, in clocks (device notes, section Agreement record)
GAP = 16
FULL_SCALE = 0.8
LEVEL_TOLERANCE = 0.01

# the transistor record is read from the clock edge at t = 0, while the model's first line is
# the decision of the edge one period later
MODEL_FIRST_EDGE = 1


def schedule(gap=GAP):
    """First counted clock of each level in turn, and the clocks the record holds."""
    firsts = [FIRST_CLOCK + index * (CLOCKS + gap) for index in range(len(LEVELS))]
    return firsts, firsts[-1] + CLOCKS


def deck_text(header, netlist, gap=GAP):
    """A transistor deck for the levels in turn, with the corner's models and cells."""
    firsts, record = schedule(gap)
    levels = list(LEVELS.values())
    lines = [
        "DOBEX agree at " + ", ".join(f"{level:+.2f}" for level in levels) + " FS in turn",
        f".include {header}",
        f".include {netlist}",
        f".include {os.path.join(ROOT, 'spice', 'dobex.spice')}",
        f".include {os.path.join(ROOT, 'benches', 'modulator.inc')}",
    ]
    lines += [f".param level{index + 1} = {level}" for index, level in enumerate(levels)]
    lines += [f".param step{index + 1} = {first - gap}" for index, first in enumerate(firsts) if index]
    lines += [
        f".param record = {record}",
        f".include {os.path.join(ROOT, 'benches', 'agree.sp')}",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def record_clocks(time):
    """Decisions a record holds, each read 0.8 of a period after its clock edge."""
    return int(np.floor(time[-1] * bitstream.FS - 0.8)) + 1


def input_levels(time, waves, count):
    """The input in full scales at each clock edge."""
    edges = np.arange(count) / bitstream.FS
    positive = bitstream.sample(time, waves[1], edges)
    negative = bitstream.sample(time, waves[2], edges)
    return (positive - negative) / FULL_SCALE


def level_runs(levels):
    """Stretches of clocks at each level, which must come in the order of LEVELS."""
    targets = np.array(list(LEVELS.values()))
    distance = np.abs(levels[:, None] - targets[None, :])
    nearest = np.argmin(distance, axis=1)
    stray = np.min(distance, axis=1) > LEVEL_TOLERANCE
    if np.any(stray):
        clock = int(np.argmax(stray))
        raise BenchError(f"input at {levels[clock]:+.4f} FS at clock {clock}, no level of the bench")
    changes = np.flatnonzero(np.diff(nearest)) + 1
    starts = np.concatenate([[0], changes])
    ends = np.concatenate([changes, [len(levels)]])
    order = [list(LEVELS)[index] for index in nearest[starts]]
    if order != list(LEVELS):
        raise BenchError(f"input levels in the order {', '.join(order)}, expected {', '.join(LEVELS)}")
    return list(zip(LEVELS, starts, ends))


def level_windows(levels, gap=GAP):
    """First counted clock of each level: clock 78 after EN, then the gap after each step."""
    windows = {}
    for name, start, end in level_runs(levels):
        first = FIRST_CLOCK if start == 0 else start + gap
        if first + CLOCKS > end:
            raise BenchError(f"{name}: {max(end - first, 0)} counted clocks at the level, {CLOCKS} needed")
        windows[name] = int(first)
    return windows


def transistor_densities(time, waves, vdd, gap=GAP):
    """Sinc2 density of each level's window in the transistor record."""
    count = record_clocks(time)
    windows = level_windows(input_levels(time, waves, count), gap)
    bits = bitstream.bits_at(time, waves[0], vdd, 0.0, count)
    return {name: bitstream.sinc2_density(bits[first:first + CLOCKS], SINC2)
            for name, first in windows.items()}, bits, windows


def densities_after_step(bits, step, gaps):
    """Sinc2 density of the counted record started each of gaps clocks after a step."""
    if step + max(gaps) + CLOCKS > len(bits):
        raise BenchError(f"{len(bits)} clocks, {step + max(gaps) + CLOCKS} needed for the gaps")
    return [bitstream.sinc2_density(bits[step + gap:step + gap + CLOCKS], SINC2) for gap in gaps]


def transistor_record(folder):
    time, waves = bitstream.read_wrdata(os.path.join(folder, "bs.dat"))
    if len(waves) != 3:
        raise BenchError(f"{folder}/bs.dat: bs and both input sources expected, {len(waves)} columns")
    return time, waves


def run_transistors(header, netlist, work, gap=GAP):
    """The transistor record, run and its log checked as the characterisation's decks are."""
    folder = os.path.join(work, "transistors")
    characterise.simulate(folder, "agree", deck_text(header, netlist, gap))
    return folder


def run_model(level, params, work, name, seed):
    path = os.path.join(work, f"model_{name}.txt")
    command = [sys.executable, os.path.join(ROOT, "scripts", "model.py"),
               "--build", os.path.join(work, "model"), "run",
               "--params", params, "--dc", str(level), "--clocks", str(FIRST_CLOCK + CLOCKS - MODEL_FIRST_EDGE),
               "--seed", str(seed), "--no-noise", "--out", path]
    result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0:
        raise BenchError(f"model failed at {level:+.2f} FS:\n{result.stdout}")
    return np.concatenate([np.zeros(MODEL_FIRST_EDGE, dtype=int), read_bits(path)])


def counted_density(bits):
    if len(bits) < FIRST_CLOCK + CLOCKS:
        raise BenchError(f"record of {len(bits)} clocks, {FIRST_CLOCK + CLOCKS} needed")
    return bitstream.sinc2_density(bits[FIRST_CLOCK:FIRST_CLOCK + CLOCKS], SINC2)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR", "build/agree"))
    parser.add_argument("--params", help="model parameters already characterised at this corner")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--gap", type=int, default=GAP, help="settling clocks after each step")
    parser.add_argument("--sweep", action="store_true",
                        help="also print each later level's density against the gap, up to --gap")
    parser.add_argument("--record", help="a finished transistor folder to read instead of running one")
    args = parser.parse_args(argv)

    try:
        header = os.environ.get("SIGNOFF_HEADER")
        netlist = os.environ.get("SIGNOFF_NETLIST")
        vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
        if not header or not netlist or not np.isfinite(vdd):
            raise BenchError("SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD are needed")
        work = os.path.abspath(args.work)
        os.makedirs(work, exist_ok=True)

        params = args.params
        if params is None:
            params = os.path.join(work, "model.params")
            command = [sys.executable, os.path.join(ROOT, "scripts", "characterise.py"),
                       "--folder", os.path.join(work, "characterise"), "--out", params]
            if subprocess.run(command).returncode != 0:
                raise BenchError("characterisation failed")

        folder = args.record or run_transistors(header, netlist, work, args.gap)
        time, waves = transistor_record(folder)
        densities, bits, windows = transistor_densities(time, waves, vdd, args.gap)
        if args.sweep:
            for name, first in list(windows.items())[1:]:
                gaps = range(args.gap + 1)
                for gap, density in zip(gaps, densities_after_step(bits, first - args.gap, gaps)):
                    print(f"after_{name}_{gap} = {density:.5f}")

        for name, level in LEVELS.items():
            transistors = densities[name]
            model = counted_density(run_model(level, params, work, name, args.seed))
            print(f"transistors_{name} = {transistors:.5f}")
            print(f"model_{name} = {model:.5f}")
            print(f"{name} = {abs(model - transistors):.5f}")
    except BenchError as error:
        print(f"agree: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
