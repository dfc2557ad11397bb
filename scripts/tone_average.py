#!/usr/bin/env python3
"""The tone bench's stimulus with seeded input noise, transistors against the model, averaged over records."""
import argparse
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import bitstream  # noqa: E402
import characterise  # noqa: E402
import model  # noqa: E402
from bitstream import FS, BenchError  # noqa: E402
from spectrum import BAND, SIDE_BINS, hann, tone_figures  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
INCLUDE = os.path.join(ROOT, "benches", "tone_noise.sp")
RECORDS = 8
WORKERS = 8
HARMONICS = (2, 3)

# the tone bench's record: bin 3 of 2,048 clocks from clock 78 (2.03125 us), transient to 55.4 us
TONE_BIN = model.BENCH_TONE_BIN
RECORD = model.BENCH_RECORD
FIRST_CLOCK = 78
STOP = 55.4e-6

# Noise line k is held through the period from rising clock edge k, at k / FS from t = 0 on the
# transistor bench and at k / fs in the model. The PWL steps ramp over RAMP either side of each
# edge, centred on it, so that no point falls on a clock edge time (tool notes, IHP SG13G2).
RAMP = 0.3e-9
EDGES = int(STOP * FS) + 2

# the applied noise, read back at the middle of each period, may differ from the written value
# by the print precision of wrdata only
NOISE_TOLERANCE = 1e-3


# noise sequences

def noise_sequence(seed, count, vn, fs):
    """Differential input noise, one value a clock period, white to fs/2 at a density of vn."""
    if not (vn > 0 and fs > 0 and count > 0):
        raise BenchError(f"noise of {vn} V/rtHz at {fs} Hz over {count} periods")
    return vn * math.sqrt(fs / 2) * np.random.default_rng(seed).standard_normal(count)


def write_noise(path, values):
    """One value a line, in volts, printed so that it reads back to the same double."""
    with open(path, "w") as handle:
        for value in values:
            handle.write(f"{float(value)!r}\n")


def read_noise(path):
    if not os.path.isfile(path):
        raise BenchError(f"{path}: missing")
    values = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if len(fields) != 1:
                raise BenchError(f"{path} line {number}: expected one value")
            try:
                value = float(fields[0])
            except ValueError:
                raise BenchError(f"{path} line {number}: {fields[0]!r} is not a number")
            if not math.isfinite(value):
                raise BenchError(f"{path} line {number}: not finite")
            values.append(value)
    if not values:
        raise BenchError(f"{path}: empty")
    return np.array(values)


# transistor deck

def pwl_points(values, period=1 / FS, ramp=RAMP):
    """Times and values of a staircase that holds values[k] from edge k to edge k + 1."""
    times = [0.0]
    levels = [values[0]]
    for edge in range(1, len(values)):
        times += [edge * period - ramp, edge * period + ramp]
        levels += [values[edge - 1], values[edge]]
    return np.array(times), np.array(levels)


def pwl_source(name, plus, minus, times, levels):
    lines = [f"{name} {plus} {minus} pwl("]
    lines += [f"+ {time!r} {level!r}" for time, level in zip(times.tolist(), levels.tolist())]
    lines.append("+ )")
    return lines


def deck_text(header, netlist, values):
    """One record's deck: half the differential noise in series with each input, opposite signs."""
    if len(values) < EDGES:
        raise BenchError(f"{len(values)} noise values, {EDGES} needed up to {STOP * 1e6:.1f} us")
    times, levels = pwl_points(values)
    lines = [
        f"DOBEX tone_average: -6 dBFS tone at bin {TONE_BIN} of {RECORD} with seeded input noise",
        f".include {header}",
        f".include {netlist}",
        f".include {os.path.join(ROOT, 'spice', 'dobex.spice')}",
        f".include {os.path.join(ROOT, 'benches', 'modulator.inc')}",
    ]
    lines += pwl_source("vnoisep", "inp_src", "inp_tone", times, 0.5 * levels)
    lines += pwl_source("vnoisen", "inn_src", "inn_tone", times, -0.5 * levels)
    lines += [f".include {INCLUDE}", ".end"]
    return "\n".join(lines) + "\n"


def applied_noise_check(time, noise, values, first=1, last=FIRST_CLOCK + RECORD):
    """The noise across the two sources at the middle of each period, against the written values."""
    if last > len(values):
        raise BenchError(f"{len(values)} noise values, {last} needed")
    edges = np.arange(first, last)
    seen = bitstream.sample(time, noise, (edges + 0.5) / FS)
    expected = np.asarray(values)[first:last]
    error = np.abs(seen - expected)
    scale = max(float(np.std(expected)), 1e-12)
    if np.max(error) > NOISE_TOLERANCE * scale:
        worst = int(np.argmax(error))
        raise BenchError(f"period from edge {edges[worst]}: {seen[worst]:.4e} V applied, "
                         f"{expected[worst]:.4e} V written")


def transistor_bits(folder, values, vdd):
    time, waves = bitstream.read_wrdata(os.path.join(folder, "bs.dat"))
    if len(waves) != 4:
        raise BenchError(f"{folder}/bs.dat: bs, x1, x2 and the noise expected, {len(waves)} columns")
    applied_noise_check(time, waves[3], values)
    return bitstream.bits_at(time, waves[0], vdd, FIRST_CLOCK / FS, RECORD)


# spectra

def complex_spectrum(bits):
    """Hann-windowed spectrum of a record of decisions as +1 and -1."""
    values = 2.0 * np.asarray(bits, dtype=float) - 1.0
    return np.fft.rfft((values - values.mean()) * hann(len(values)))


def aligned_lobes(spectrum, tone_bin=TONE_BIN, harmonics=HARMONICS):
    """The tone's lobe and each harmonic's, harmonic k turned back by k times the tone's phase."""
    angle = np.angle(spectrum[tone_bin])
    lobes = {}
    for order in (1,) + tuple(harmonics):
        centre = order * tone_bin
        if centre + SIDE_BINS >= len(spectrum):
            raise BenchError(f"harmonic {order} of bin {tone_bin} lies outside the spectrum")
        lobes[order] = spectrum[centre - SIDE_BINS:centre + SIDE_BINS + 1] * np.exp(-1j * order * angle)
    return lobes


def averaged_figures(records, tone_bin=TONE_BIN, harmonics=HARMONICS, fs=FS, band=BAND):
    """HD of the records' spectra averaged at the tone's phase, the floor that the average leaves
    at each harmonic, and the mean noise-to-signal SNDR of the records one by one.

    The floor is the variance of the averaged lobe over the records, so noise that is not locked
    to the tone stands that far below the tone after averaging.
    """
    if len(records) < 2:
        raise BenchError(f"{len(records)} records, at least two needed to average")
    lengths = {len(bits) for bits in records}
    if len(lengths) != 1:
        raise BenchError(f"records of unequal lengths {sorted(lengths)}")
    count = lengths.pop()
    last = int(np.floor(band * count / fs))
    for order in harmonics:
        if order * tone_bin + SIDE_BINS > last:
            raise BenchError(f"harmonic {order} of bin {tone_bin} falls out of band")
    lobes = [aligned_lobes(complex_spectrum(bits), tone_bin, harmonics) for bits in records]
    power, floor = {}, {}
    for order in (1,) + tuple(harmonics):
        stack = np.array([lobe[order] for lobe in lobes])
        mean = stack.mean(axis=0)
        power[order] = float(np.sum(np.abs(mean) ** 2))
        spread = np.sum(np.abs(stack - mean) ** 2, axis=0) / (len(records) - 1)
        floor[order] = float(np.sum(spread)) / len(records)
    signal = power[1]
    if not signal > 0:
        raise BenchError("no tone in the averaged spectrum")
    sndrs = [tone_figures(2.0 * np.asarray(bits, dtype=float) - 1.0, tone_bin, fs, band)["sndr_db"]
             for bits in records]
    figures = {"sndr_db": model.mean_sndr(sndrs), "sndrs": sndrs}
    for order in harmonics:
        figures[f"hd{order}_dbc"] = 10 * np.log10(max(power[order], 1e-300) / signal)
        figures[f"floor_hd{order}_dbc"] = 10 * np.log10(max(floor[order], 1e-300) / signal)
    return figures


# runs

def run_transistors(header, netlist, sequences, work, workers):
    """Every record in a folder of its own, workers at a time, each log checked."""
    def one(index):
        folder = os.path.join(work, f"record{index}")
        characterise.simulate(folder, "tone_average", deck_text(header, netlist, sequences[index - 1]))
        return folder

    with ThreadPoolExecutor(workers) as pool:
        return list(pool.map(one, range(1, len(sequences) + 1)))


def run_model(params, noise_files, work):
    image = model.build(os.path.join(work, "model"))
    tone = (model.BENCH_TONE_DBFS, TONE_BIN, RECORD)
    records = []
    for path in noise_files:
        bits = model.run(image, params, model.BENCH_FIRST + RECORD, tone=tone, noise_file=path)
        records.append(bits[model.BENCH_FIRST:])
    return records


def children_cpu():
    times = os.times()
    return times.children_user + times.children_system


def environment_count(name, default):
    value = os.environ.get(name)
    if value is None:
        return default
    try:
        return int(value)
    except ValueError:
        raise SystemExit(f"tone_average: {name}={value!r} is not a whole number")


def print_figures(found, records):
    for side, figures in found.items():
        print(f"{side}_sndr_db = {figures['sndr_db']:.2f}")
        for order in HARMONICS:
            print(f"{side}_hd{order}_dbc = {figures[f'hd{order}_dbc']:.2f}")
            print(f"{side}_floor_hd{order}_dbc = {figures[f'floor_hd{order}_dbc']:.2f}")
    if "transistors" in found:
        for order in HARMONICS:
            over = found["transistors"][f"hd{order}_dbc"] - found["model"][f"hd{order}_dbc"]
            print(f"hd{order}_over_db = {over:.2f}")
        print(f"sndr_under_db = {found['model']['sndr_db'] - found['transistors']['sndr_db']:.2f}")
    for index in range(records):
        for side, figures in found.items():
            print(f"record{index + 1}_{side}_sndr_db = {figures['sndrs'][index]:.2f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR", os.path.join(ROOT, "build", "tone_average")))
    parser.add_argument("--records", type=int, default=environment_count("TONE_AVERAGE_RECORDS", RECORDS))
    parser.add_argument("--workers", type=int, default=environment_count("TONE_AVERAGE_WORKERS", WORKERS),
                        help="transistor records run at once, one core each")
    parser.add_argument("--seed", type=int, default=1, help="seed of the first record, the next one more")
    parser.add_argument("--params", help="model parameters already characterised at this corner")
    parser.add_argument("--reuse", help="a finished run's folder, whose noise and transistor records are read")
    parser.add_argument("--model-only", action="store_true", help="the model's records alone, with --params")
    args = parser.parse_args(argv)

    try:
        if args.records < 2 or args.workers < 1:
            raise BenchError(f"{args.records} records on {args.workers} workers")
        if args.model_only and (args.params is None or args.reuse):
            raise BenchError("--model-only takes --params and no --reuse")
        header = os.environ.get("SIGNOFF_HEADER")
        netlist = os.environ.get("SIGNOFF_NETLIST")
        vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
        if not args.model_only and (not header or not netlist or not np.isfinite(vdd)):
            raise BenchError("SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD are needed")
        work = os.path.abspath(args.work)
        os.makedirs(work, exist_ok=True)
        source = os.path.abspath(args.reuse) if args.reuse else work

        # characterisation at the corner, so that vn and the model come from these netlists
        spent = children_cpu()
        params = args.params and os.path.abspath(args.params)
        if params is None:
            params = os.path.join(source, "model.params")
            if not args.reuse:
                command = [sys.executable, os.path.join(ROOT, "scripts", "characterise.py"),
                           "--folder", os.path.join(work, "characterise"), "--out", params]
                if subprocess.run(command).returncode != 0:
                    raise BenchError("characterisation failed")
        values = model.read_params(params)
        if "vn" not in values:
            raise BenchError(f"{params}: no vn")
        characterisation_cpu = children_cpu() - spent

        # one noise sequence a record, the same file for the model
        noise_files = [os.path.join(source, f"noise{index}.txt") for index in range(1, args.records + 1)]
        if args.reuse:
            sequences = [read_noise(path) for path in noise_files]
        else:
            sequences = [noise_sequence(args.seed + index, EDGES, values["vn"], values["fs"])
                         for index in range(args.records)]
            for path, sequence in zip(noise_files, sequences):
                write_noise(path, sequence)

        found = {}
        spent = children_cpu()
        if not args.model_only:
            if args.reuse:
                folders = [os.path.join(source, f"record{index}") for index in range(1, args.records + 1)]
            else:
                folders = run_transistors(header, netlist, sequences, work, args.workers)
            records = [transistor_bits(folder, sequence, vdd) for folder, sequence in zip(folders, sequences)]
            found["transistors"] = averaged_figures(records)
        transistor_cpu = children_cpu() - spent
        found["model"] = averaged_figures(run_model(params, noise_files, work))

        print(f"records = {args.records}")
        print(f"noise_rms_uv = {1e6 * values['vn'] * math.sqrt(values['fs'] / 2):.2f}")
        print_figures(found, args.records)
        print(f"characterisation_cpu_min = {characterisation_cpu / 60:.1f}")
        print(f"transistor_cpu_min = {transistor_cpu / 60:.1f}")
    except BenchError as error:
        print(f"tone_average: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
