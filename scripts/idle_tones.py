#!/usr/bin/env python3
"""Idle tones of the model against a small DC input, and what a sinc decimator keeps of them."""
import argparse
import csv
import hashlib
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model  # noqa: E402
from bitstream import BenchError  # noqa: E402
from spectrum import BAND, DC_BINS, FS, SIDE_BINS, spectrum  # noqa: E402

RATIO = 100
ORDERS = (2, 3)
MAX_WORKERS = 2
# fine steps where the tones sweep through the band, coarse ones above
LEVELS = tuple(np.round(np.concatenate([np.arange(0, 0.015, 0.0005), np.arange(0.015, 0.0501, 0.0025)]), 5))


def full_scale_power(count):
    """One-sided power of a full-scale sine of a +-1 stream, as spectrum() normalises it."""
    return count / 4.0


def band_bins(count, fs=FS, band=BAND):
    last = int(np.floor(band * count / fs))
    if last <= DC_BINS + 2 * SIDE_BINS + 1:
        raise BenchError(f"band holds only {last} bins")
    return DC_BINS + 1, last


def in_band_spur(values, fs=FS, band=BAND):
    """Largest in-band spur and the in-band noise without it, dBFS of a +-1 stream.

    A spur is the largest bin outside DC with the bins either side of it, so a tone between
    two bins keeps most of its power under the Hann window. The median bin of the band is
    given as the floor that the spur stands on.
    """
    values = np.asarray(values, dtype=float)
    count = len(values)
    if count < 64:
        raise BenchError(f"record of {count} points is too short")
    if not np.all(np.isfinite(values)):
        raise BenchError("record holds values that are not finite")
    power = spectrum(values)
    first, last = band_bins(count, fs, band)
    inside = power[first:last + 1]
    peak = first + int(np.argmax(inside))
    low, high = max(peak - SIDE_BINS, first), min(peak + SIDE_BINS, last)
    spur = power[low:high + 1].sum()
    noise = inside.sum() - spur
    if not spur > 0 or not noise > 0:
        raise BenchError("no in-band power found")
    full = full_scale_power(count)
    return {"spur_dbfs": 10 * np.log10(spur / full), "spur_hz": peak * fs / count,
            "noise_dbfs": 10 * np.log10(noise / full),
            "over_median_db": 10 * np.log10(power[peak] / np.median(inside))}


def sinc_db(frequency, order, ratio=RATIO, fs=FS):
    """Response of a sinc decimator of this order over ratio input samples, dB."""
    x = np.pi * np.asarray(frequency, dtype=float) / fs
    with np.errstate(invalid="ignore", divide="ignore"):
        gain = np.where(np.abs(np.sin(x)) < 1e-15, 1.0, np.sin(ratio * x) / (ratio * np.sin(x)))
        return 20 * order * np.log10(np.abs(gain))


def folded(frequency, rate):
    """Frequency after decimation to this output rate."""
    return abs(frequency - rate * round(frequency / rate))


def decimate(values, order, ratio=RATIO):
    """Output of a sinc decimator of this order, once its taps are filled; unity gain at DC."""
    taps = np.ones(1)
    for _ in range(order):
        taps = np.convolve(taps, np.ones(ratio))
    taps /= ratio**order
    filled = np.convolve(np.asarray(values, dtype=float), taps, mode="valid")
    if len(filled) < 64 * ratio:
        raise BenchError(f"{len(values)} samples give too few outputs of a sinc{order} by {ratio}")
    return filled[::ratio]


def level_at(values, frequency, fs=FS):
    """Power at this frequency, the largest bin within one of it with the bins either side, dBFS."""
    values = np.asarray(values, dtype=float)
    count = len(values)
    power = spectrum(values)
    nearest = int(round(frequency * count / fs))
    if not DC_BINS < nearest < len(power) - 1:
        raise BenchError(f"{frequency:.4g} Hz lies outside the spectrum of {count} points at {fs:.4g} Hz")
    low = max(nearest - 1, DC_BINS + 1)
    peak = low + int(np.argmax(power[low:nearest + 2]))
    return 10 * np.log10(power[peak - SIDE_BINS:peak + SIDE_BINS + 1].sum() / full_scale_power(count))


def decimator_figures(values, spur_hz, order, ratio=RATIO, fs=FS):
    """Response at the spur and at its first image, and the spur and the noise without it at the decimator's output."""
    rate = fs / ratio
    output = decimate(values, order, ratio)
    found = in_band_spur(output, fs=rate, band=BAND)
    at = folded(spur_hz, rate)
    spur = level_at(output, at, fs=rate)
    first, last = band_bins(len(output), rate, BAND)
    total = spectrum(output)[first:last + 1].sum() / full_scale_power(len(output))
    noise = 10 * np.log10(total - 10 ** (spur / 10))
    image = rate - at
    return {"order": order, "response_db": float(sinc_db(spur_hz, order, ratio, fs)),
            "image_hz": image, "image_response_db": float(sinc_db(image, order, ratio, fs)),
            "output_hz": at, "out_spur_dbfs": spur, "out_noise_dbfs": noise,
            "out_largest_dbfs": found["spur_dbfs"], "out_largest_hz": found["spur_hz"],
            "out_over_median_db": spur - 10 * np.log10(np.median(spectrum(output)[first:last + 1])
                                                       / full_scale_power(len(output)))}


def reference_bits(dc, clocks, sigma, seed):
    """Decisions of an ideal second-order loop, noise transfer (1 - 1/z)^2, one-bit, dithered at its input."""
    rng = np.random.default_rng(seed)
    dither = sigma * rng.standard_normal(clocks)
    bits = np.empty(clocks, dtype=np.int8)
    e1 = e2 = 0.0
    for n in range(clocks):
        w = dc + dither[n] - 2.0 * e1 + e2
        v = 1.0 if w >= 0 else -1.0
        e2, e1 = e1, v - w
        bits[n] = v > 0
    return bits


def reference_gain(params, folder, seed):
    """The model's gain at this corner, from the densities at +-0.5 FS as the model bench takes it."""
    image = model.build(folder)
    clocks = model.SETTLE + model.GAIN_CLOCKS
    high = model.run(image, params, clocks, seed=seed, dc=model.GAIN_LEVEL)[model.SETTLE:].mean()
    low = model.run(image, params, clocks, seed=seed, dc=-model.GAIN_LEVEL)[model.SETTLE:].mean()
    return model.modulator_gain(model.GAIN_LEVEL, high, low)



def parse_corners(items):
    corners = {}
    for item in items:
        name, sep, path = item.partition("=")
        if not sep or not name or not path:
            raise BenchError(f"--params {item!r}: expected CORNER=FILE")
        model.read_params(path)
        corners[name] = os.path.abspath(path)
    return corners


def parse_levels(text):
    try:
        levels = [float(word) for word in text.replace(",", " ").split()]
    except ValueError:
        raise BenchError(f"levels {text!r}: not a list of numbers")
    if not levels or any(not np.isfinite(level) or abs(level) > 0.5 for level in levels):
        raise BenchError(f"levels {text!r}: need one or more inputs within +-0.5 FS")
    return levels


def cached_run(image, params, clocks, seed, level, folder):
    """One model run, kept in folder under a key of the parameters, input, seed and length."""
    with open(params, "rb") as handle:
        key = hashlib.sha1(handle.read() + f"{level!r} {seed} {clocks}".encode()).hexdigest()[:20]
    path = os.path.join(folder, f"{key}.npy")
    if os.path.isfile(path):
        bits = np.load(path)
        if len(bits) == clocks:
            return bits
    bits = model.run(image, params, clocks, seed=seed, dc=level).astype(np.int8)
    np.save(path, bits)
    return bits


def map_corners(corners, levels, seed, workers, folder):
    """Figures of every corner and level, and the record of the worst spur of each corner."""
    image = model.build(folder)
    runs = os.path.join(folder, "runs")
    os.makedirs(runs, exist_ok=True)
    clocks = model.SETTLE + model.RECORD
    with ThreadPoolExecutor(min(workers, MAX_WORKERS)) as pool:
        futures = {(corner, level): pool.submit(cached_run, image, params, clocks, seed, level, runs)
                   for corner, params in corners.items() for level in levels}
        rows, worst = [], {}
        for (corner, level), future in futures.items():
            values = 2.0 * future.result()[model.SETTLE:] - 1.0
            found = in_band_spur(values)
            rows.append({"corner": corner, "dc_fs": level, **found})
            if corner not in worst or found["spur_dbfs"] > worst[corner][0]["spur_dbfs"]:
                worst[corner] = (rows[-1], values)
    return rows, worst


def write_csv(rows, path):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{value:.6g}" if isinstance(value, float) else value for key, value in row.items()})


def map_table(rows, corners):
    lines = ["| DC input (FS) | " + " | ".join(f"{corner} spur (dBFS, kHz) | {corner} noise (dBFS)" for corner in corners)
             + " |", "|---" * (1 + 2 * len(corners)) + "|"]
    for level in sorted({row["dc_fs"] for row in rows}):
        cells = []
        for corner in corners:
            row = next(row for row in rows if row["corner"] == corner and row["dc_fs"] == level)
            cells += [f"{row['spur_dbfs']:.1f} at {row['spur_hz'] / 1e3:.1f}", f"{row['noise_dbfs']:.1f}"]
        lines.append(f"| {level:g} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def decimator_table(results):
    lines = ["| Corner | Spur in (dBFS at kHz) | Decimator | Response at the spur (dB) | Response at its image (dB at kHz) "
             "| Spur out (dBFS) | Output noise (dBFS) | Spur out over the output noise, over its median bin (dB) "
             "| Largest output spur (dBFS at kHz) |", "|---" * 9 + "|"]
    for corner, (row, figures) in results.items():
        for item in figures:
            lines.append(f"| {corner} | {row['spur_dbfs']:.1f} at {row['spur_hz'] / 1e3:.1f} ({row['dc_fs']:g} FS) "
                         f"| sinc{item['order']} | {item['response_db']:.2f} | {item['image_response_db']:.1f} "
                         f"at {item['image_hz'] / 1e3:.1f} | {item['out_spur_dbfs']:.1f} | {item['out_noise_dbfs']:.1f} "
                         f"| {item['out_spur_dbfs'] - item['out_noise_dbfs']:.1f}, {item['out_over_median_db']:.1f} "
                         f"| {item['out_largest_dbfs']:.1f} at {item['out_largest_hz'] / 1e3:.1f} |")
    return "\n".join(lines) + "\n"


def plot(rows, corners, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6, 3.4), dpi=100)
    for index, corner in enumerate(corners):
        mine = sorted((row for row in rows if row["corner"] == corner), key=lambda row: row["dc_fs"])
        level = [row["dc_fs"] for row in mine]
        colour = "grey" if corner == "ideal" else f"C{index}"
        axis.plot(level, [row["spur_dbfs"] for row in mine], color=colour, marker="o", markersize=2.5,
                  linewidth=0.8, label=f"{corner}, largest spur")
        axis.plot(level, [row["noise_dbfs"] for row in mine], color=colour, linestyle="--", linewidth=0.8,
                  label=f"{corner}, in-band noise")
    axis.set_xlabel("DC input (FS)")
    axis.set_ylabel("dBFS, 1 to 192 kHz")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=6.5, ncol=2)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", action="append", required=True, metavar="CORNER=FILE",
                        help="model parameters of one corner, without comment lines; repeat for more corners")
    parser.add_argument("--levels", default=" ".join(f"{level:g}" for level in LEVELS),
                        help="DC inputs as fractions of full scale")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--workers", type=int, default=MAX_WORKERS)
    parser.add_argument("--out", default=os.path.join(model.ROOT, "build", "idle_tones"))
    parser.add_argument("--png", help="write the plot of spur and noise against input here")
    parser.add_argument("--reference", action="store_true",
                        help="also map an ideal second-order loop with the first corner's gain and noise")
    args = parser.parse_args(argv)

    try:
        if not 1 <= args.workers <= MAX_WORKERS:
            raise BenchError(f"--workers {args.workers}: 1 to {MAX_WORKERS}")
        corners = parse_corners(args.params)
        levels = parse_levels(args.levels)
        os.makedirs(args.out, exist_ok=True)
        rows, worst = map_corners(corners, levels, args.seed, args.workers, os.path.join(args.out, "model"))

        if args.reference:
            first = next(iter(corners.values()))
            params = model.read_params(first)
            gain = reference_gain(first, os.path.join(args.out, "model"), args.seed)
            sigma = gain * params["vn"] * np.sqrt(params["fs"] / 2) / model.FULL_SCALE
            for level in levels:
                bits = reference_bits(gain * level, model.SETTLE + model.RECORD, sigma, args.seed)
                rows.append({"corner": "ideal", "dc_fs": level,
                             **in_band_spur(2.0 * bits[model.SETTLE:] - 1.0)})
            print(f"ideal loop: gain {gain:.4f}, dither {sigma:.3g} FS rms a clock")

        write_csv(rows, os.path.join(args.out, "map.csv"))
        shown = list(corners) + (["ideal"] if args.reference else [])
        results = {corner: (worst[corner][0], [decimator_figures(worst[corner][1], worst[corner][0]["spur_hz"], order)
                                               for order in ORDERS]) for corner in corners}
        text = map_table(rows, shown) + "\n" + decimator_table(results)
        with open(os.path.join(args.out, "tables.md"), "w") as handle:
            handle.write(text)
        sys.stdout.write(text)
        if args.png:
            plot(rows, shown, args.png)
            print(f"wrote {args.png}")
    except BenchError as error:
        print(f"idle_tones: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
