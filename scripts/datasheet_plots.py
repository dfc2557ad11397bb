#!/usr/bin/env python3
"""Curves of the datasheet: the model's spectrum with a transistor tone, SNDR against amplitude and jitter."""
import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model  # noqa: E402
from bitstream import BenchError, bits_at, read_wrdata  # noqa: E402
from spectrum import BAND, FS, hann, spectrum, tone_figures  # noqa: E402

AMPLITUDES = (-100, -90, -80, -70, -60, -50, -40, -30, -20, -12, -6, -3, -1)
JITTERS_PS = (0, 10, 20, 40, 80, 160, 320)
SHAPES = ("scr", "rz", "nrz")
TRANSISTOR_START = 2.03125e-6


def power_dbfs(bits):
    """Hann spectrum of a +-1 stream, a full-scale sine at 0 dBFS."""
    values = 2.0 * np.asarray(bits, dtype=float) - 1.0
    window = hann(len(values))
    full = np.sum(window) ** 2 / np.sum(window**2) / 4
    power = spectrum(values)
    return np.arange(len(power)) * FS / len(values), 10 * np.log10(power / full + 1e-30)


def density_dbfs(bits):
    """The same per hertz, so that records of different lengths share one noise floor."""
    freq, level = power_dbfs(bits)
    window = hann(len(bits))
    bandwidth = len(bits) * np.sum(window**2) / np.sum(window) ** 2 * FS / len(bits)
    return freq, level - 10 * np.log10(bandwidth)


def model_runs(image, params, jobs, workers):
    with ThreadPoolExecutor(workers) as pool:
        futures = {name: pool.submit(model.run, image, params, **job) for name, job in jobs.items()}
        return {name: future.result()[model.SETTLE:] for name, future in futures.items()}


def sndr(bits):
    return tone_figures(2.0 * bits - 1.0, tone_bin=model.TONE_BIN)["sndr_db"]


def figure_axes(plt):
    figure, axis = plt.subplots(figsize=(6, 3.4), dpi=100)
    axis.grid(True, which="both", linewidth=0.3)
    return figure, axis


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path)
    print(f"wrote {path}")


def plot_spectrum(plt, model_bits, transistor_bits, path):
    figure, axis = figure_axes(plt)
    for bits, label, width in ((model_bits, "model", 0.6), (transistor_bits, "transistors", 0.9)):
        freq, level = density_dbfs(bits)
        figures = tone_figures(2.0 * bits - 1.0)
        axis.semilogx(freq[1:], level[1:], linewidth=width,
                      label=f"{label}, {len(bits):,} clocks, SNDR {figures['sndr_db']:.1f} dB")
    axis.axvline(BAND, color="grey", linestyle="--", linewidth=0.7)
    axis.set_xlim(1e3, FS / 2)
    axis.set_ylim(-180, -20)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("dBFS/Hz (Hann)")
    axis.legend(fontsize=7, loc="lower right")
    save(figure, path)


def plot_amplitude(plt, levels, values, path):
    figure, axis = figure_axes(plt)
    axis.plot(levels, values, marker="o", markersize=3)
    axis.set_xlabel("input (dBFS)")
    axis.set_ylabel("SNDR (dB)")
    save(figure, path)


def plot_jitter(plt, jitters, curves, path):
    figure, axis = figure_axes(plt)
    for shape, values in curves.items():
        axis.semilogx(np.maximum(jitters, 1), values, marker="o", markersize=3, label=shape.upper())
    axis.set_xlabel("DAC clock jitter, rms (ps; 0 drawn at 1)")
    axis.set_ylabel("SNDR at -6 dBFS (dB)")
    axis.legend(fontsize=8)
    save(figure, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", required=True, help="model parameters characterised at one corner")
    parser.add_argument("--tone", help="bs.dat of a transistor tone run, for the spectrum")
    parser.add_argument("--tone-clocks", type=int, default=2048)
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--out", default="doc")
    parser.add_argument("--build", default=os.path.join(model.ROOT, "build", "datasheet"))
    parser.add_argument("--workers", type=int, default=3)
    parser.add_argument("--seeds", type=int, default=4, help="records averaged at each jitter")
    parser.add_argument("--only", choices=("spectrum", "amplitude", "jitter"), help="draw one curve")
    args = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    try:
        if "spectrum" in ([args.only] if args.only else ["spectrum"]) and not args.tone:
            raise BenchError("the spectrum needs --tone")
        params = os.path.abspath(args.params)
        image = model.build(args.build)
        clocks = model.SETTLE + model.RECORD
        tone = lambda level: (level, model.TONE_BIN, model.RECORD)  # noqa: E731

        wanted = [args.only] if args.only else ["spectrum", "amplitude", "jitter"]
        jobs = {}
        if "spectrum" in wanted:
            jobs["spectrum"] = dict(clocks=clocks, tone=tone(model.TONE_DBFS))
        for level in AMPLITUDES if "amplitude" in wanted else ():
            jobs[f"level{level}"] = dict(clocks=clocks, tone=tone(level))
        # one record scatters by about 0.2 dB, so each jitter point averages its seeds
        for shape in SHAPES if "jitter" in wanted else ():
            for jitter in JITTERS_PS:
                for seed in range(1, args.seeds + 1):
                    jobs[f"{shape}{jitter}s{seed}"] = dict(clocks=clocks, seed=seed, tone=tone(model.TONE_DBFS),
                                                          dac=shape, jitter_ps=float(jitter))
        bits = model_runs(image, params, jobs, args.workers)

        os.makedirs(args.out, exist_ok=True)
        if "spectrum" in wanted:
            time, waves = read_wrdata(args.tone)
            transistors = bits_at(time, waves[0], args.vdd, TRANSISTOR_START, args.tone_clocks)
            plot_spectrum(plt, bits["spectrum"], transistors, os.path.join(args.out, "spectrum_tt.png"))
        if "amplitude" in wanted:
            amplitude = [sndr(bits[f"level{level}"]) for level in AMPLITUDES]
            plot_amplitude(plt, AMPLITUDES, amplitude, os.path.join(args.out, "sndr_amplitude.png"))
            for level, value in zip(AMPLITUDES, amplitude):
                print(f"sndr at {level} dBFS = {value:.2f} dB")
        if "jitter" in wanted:
            curves = {shape: [model.mean_sndr([sndr(bits[f"{shape}{jitter}s{seed}"])
                                               for seed in range(1, args.seeds + 1)])
                              for jitter in JITTERS_PS] for shape in SHAPES}
            plot_jitter(plt, np.array(JITTERS_PS), curves, os.path.join(args.out, "sndr_jitter.png"))
            for shape, values in curves.items():
                print(shape, " ".join(f"{jitter} ps: {value:.2f}" for jitter, value in zip(JITTERS_PS, values)))
    except BenchError as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
