#!/usr/bin/env python3
"""SNDR of a coherent tone in a bitstream, Hann window, in-band noise and distortion."""
import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(__file__))
from bitstream import BenchError, FS, read_record, record_arguments, run_path  # noqa: E402

BAND = 192e3
SIDE_BINS = 1       # a coherent tone under Hann fills its bin and one either side
DC_BINS = 1         # DC fills bins 0 and 1


def hann(count):
    """Periodic Hann window, so a coherent tone stays within its bin and the two beside it."""
    return 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)


def spectrum(values):
    values = np.asarray(values, dtype=float)
    window = hann(len(values))
    amplitude = np.fft.rfft((values - values.mean()) * window)
    return np.abs(amplitude) ** 2 / np.sum(window**2)


def tone_figures(values, tone_bin=None, fs=FS, band=BAND):
    """SNDR of a coherent tone, and HD2 and HD3 where they fall in band (else None).

    Every in-band bin outside DC and the tone's main lobe counts as noise or distortion.
    The tone is the strongest in-band bin unless its bin is given.
    """
    count = len(values)
    if count < 64:
        raise BenchError(f"record of {count} points is too short")
    power = spectrum(values)
    last = int(np.floor(band * count / fs))
    if last <= DC_BINS + 2 * SIDE_BINS + 1:
        raise BenchError(f"band holds only {last} bins")
    if tone_bin is None:
        tone_bin = DC_BINS + 1 + int(np.argmax(power[DC_BINS + 1:last + 1]))
    if not DC_BINS + SIDE_BINS < tone_bin <= last - SIDE_BINS:
        raise BenchError(f"tone bin {tone_bin} outside the band of bins {DC_BINS + 1} to {last}")

    def lobe(centre):
        return power[centre - SIDE_BINS:centre + SIDE_BINS + 1].sum()

    signal = lobe(tone_bin)
    rest = power[DC_BINS + 1:last + 1].sum() - signal
    if rest <= 0:
        raise BenchError("no in-band noise found")
    figures = {"tone_bin": tone_bin, "sndr_db": 10 * np.log10(signal / rest)}
    for order in (2, 3):
        inside = order * tone_bin + SIDE_BINS <= last
        figures[f"hd{order}_dbc"] = 10 * np.log10(lobe(order * tone_bin) / signal) if inside else None
    return figures


def sndr_db(values, fs=FS, band=BAND, tone_bin=None):
    figures = tone_figures(values, tone_bin, fs, band)
    return figures["sndr_db"], figures["tone_bin"]


def plot(values, path, fs=FS, title=""):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    power = spectrum(2.0 * np.asarray(values) - 1.0)
    freq = np.arange(len(power)) * fs / len(values)
    full = np.sum(hann(len(values))) ** 2 / np.sum(hann(len(values)) ** 2) / 4
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.semilogx(freq[1:], 10 * np.log10(power[1:] / full + 1e-30), linewidth=0.7)
    axis.axvline(BAND, color="grey", linestyle="--", linewidth=0.7)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("dBFS (Hann)")
    axis.set_title(title, fontsize=9)
    axis.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    record_arguments(parser, "wrdata file with the bitstream first")
    parser.add_argument("--tone-bin", type=int, help="the coherent tone's bin")
    parser.add_argument("--png", help="write the spectrum here")
    args = parser.parse_args(argv)
    try:
        _, _, bits = read_record(args)
        figures = tone_figures(2.0 * bits - 1.0, tone_bin=args.tone_bin)
        value = figures["sndr_db"]
        for order in (2, 3):
            if figures[f"hd{order}_dbc"] is None:
                raise BenchError(f"HD{order} of bin {figures['tone_bin']} falls out of band")
        print(f"sndr_db = {value:.2f}")
        print(f"hd2_dbc = {figures['hd2_dbc']:.2f}")
        print(f"hd3_dbc = {figures['hd3_dbc']:.2f}")
        print(f"tone_bin = {figures['tone_bin']}")
        print(f"density = {bits.mean():.5f}")
        if args.png:
            plot(bits, run_path(args.png), title=f"{args.clocks} clocks, SNDR {value:.1f} dB in {BAND / 1e3:.0f} kHz")
    except BenchError as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
