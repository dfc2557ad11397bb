import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import bitstream as bs  # noqa: E402
import spectrum as sp  # noqa: E402
import loop as lp  # noqa: E402

PERIOD = 1 / bs.FS
CASES = os.path.join(os.path.dirname(__file__), "cases")


def write_stream(path, bits, vdd=1.2, extra=()):
    """Square wave that changes half a period after each edge, as BS does."""
    points = []
    for n, bit in enumerate(bits):
        for phase in (0.55, 0.6, 1.5):
            points.append(((n + phase) * PERIOD, bit * vdd))
    data = np.array(points)
    columns = [data[:, 0], data[:, 1]]
    for wave in extra:
        columns += [data[:, 0], wave(data[:, 0])]
    np.savetxt(path, np.column_stack(columns))


def test_bits_are_sampled_at_their_own_clock(tmp_path):
    pattern = np.array([1, 0, 0, 1, 1, 1, 0, 1] * 8)
    path = tmp_path / "bs.dat"
    write_stream(path, pattern)
    time, waves = bs.read_wrdata(str(path))
    assert np.array_equal(bs.bits_at(time, waves[0], 1.2, 0.0, 60), pattern[:60])
    assert np.array_equal(bs.bits_at(time, waves[0], 1.2, PERIOD, 60), pattern[1:61])
    # sampled before the falling edge, each clock still shows the previous decision
    early = bs.bits_at(time, waves[0], 1.2, PERIOD, 59, phase=0.3)
    assert np.array_equal(early, pattern[:59])


def test_window_and_sinc2_densities():
    bits = np.array([1, 1, 1, 0] * 64)
    assert np.allclose(bs.window_densities(bits, 64), 0.75)
    assert bs.sinc2_density(bits, 128) == pytest.approx(0.75, abs=1 / 128)
    ramp = np.r_[np.zeros(255), np.ones(255)]
    # only the last 255 bits count
    assert bs.sinc2_density(ramp, 128) == pytest.approx(1.0)
    with pytest.raises(bs.BenchError):
        bs.sinc2_density(bits[:100], 128)


def test_output_sign_and_scale():
    bits = np.array([1, 0] * 100)
    assert bs.output_mv(bits, 0.0, 0.0, 0.13) == pytest.approx(0.0)
    # 2 extra ones in 200 clocks: (0.5 + 0.01) density, 16 mV
    more = bits.copy()
    more[:4] = 1
    assert bs.output_mv(more, 0.0, 0.0, 0.13) == pytest.approx(16.0)
    # an integrator that rose by one step holds half a one more
    assert bs.output_mv(bits, 0.0, 0.13, 0.13) == pytest.approx(4.0)
    assert bs.output_mv(bits, 0.13, 0.0, 0.13) == pytest.approx(-4.0)


def test_output_from_a_loop_with_known_input():
    loop = lp.Loop()
    loop = lp.Loop(r_d2=lp.match(loop)["r_d2"])
    stepper = lp.Stepper(loop, 4)
    level = 0.01  # 8 mV differential
    out = lp.run(loop, lambda t: level * loop.vref, 300, substeps=4)
    step = 2 * loop.charge * (1 - np.exp(-loop.width / loop.tau)) / loop.c1
    # run() does not return the end state, so count over the whole record and bound the error by one bit
    figure = bs.output_mv(out["bits"], 0.0, 0.0, step)
    assert abs(figure - 8.0) < 1e3 * loop.vref * 2 / 300
    assert stepper.ix1 in (1, 2)


def first_order(level, count, step=0.13, x1=0.03):
    """Bits and edge values of x1 of a first-order loop whose ones density is level."""
    bits, states = [], [x1]
    for _ in range(count):
        bit = int(x1 > 0)
        x1 += 2 * step * (level - bit)
        bits.append(bit)
        states.append(x1)
    return np.array(bits), np.array(states)


@pytest.mark.parametrize("gain, offset", [(0.8, 3.0), (1.1, -2.5), (0.91, 0.4)])
def test_offset_is_referred_through_the_gain(gain, offset):
    outputs = []
    for input_mv, count in ((0.0, 255), (100.0, 64)):
        level = 0.5 + gain * (input_mv + offset) / 1600
        bits, x1 = first_order(level, count)
        outputs.append(bs.output_mv(bits, x1[0], x1[-1], 0.13))
    assert outputs[0] == pytest.approx(gain * offset, abs=1e-9)
    figure, measured = bs.offset_mv(outputs[0], outputs[1], 100.0)
    assert measured == pytest.approx(gain, rel=1e-9)
    assert figure == pytest.approx(offset, rel=1e-9)
    # a negative input step gives the same answer
    assert bs.offset_mv(outputs[0], outputs[0] - gain * 50.0, -50.0)[0] == pytest.approx(offset)


def test_implausible_gain_fails():
    with pytest.raises(bs.BenchError):
        bs.offset_mv(1.0, -90.0, 100.0)
    with pytest.raises(bs.BenchError):
        bs.offset_mv(1.0, 1.0, 100.0)
    with pytest.raises(bs.BenchError):
        bs.offset_mv(1.0, 91.0, 0.0)


def write_records(path, segments, vdd=1.2):
    """Bits and x1 of consecutive records; x1 at clock n's points is its value after bit n."""
    points = []
    n = 0
    for bits, x1 in segments:
        for bit, after in zip(bits, x1[1:]):
            for phase in (0.55, 0.6, 1.5):
                points.append(((n + phase) * PERIOD, bit * vdd, after))
            n += 1
    data = np.array(points)
    zeros = np.zeros(len(data))
    np.savetxt(path, np.column_stack([data[:, 0], data[:, 1], data[:, 0], data[:, 2],
                                      data[:, 0], zeros, data[:, 0], zeros]))


@pytest.mark.parametrize("step", [0.13, 0.15])
def test_offset_from_the_bench_records(tmp_path, capsys, step):
    gain, offset = 0.85, -4.0
    zero_bits, zero_x1 = first_order(0.5 + gain * offset / 1600, 64, step=step)
    step_bits, step_x1 = first_order(0.5 + gain * (100 + offset) / 1600, 40, step=step, x1=zero_x1[-1])
    path = tmp_path / "bs.dat"
    write_records(path, [(zero_bits, zero_x1), (step_bits, step_x1)])
    args = [str(path), "--vdd", "1.2", "--start", str(PERIOD), "--clocks", "62", "--offset"]
    assert bs.main(args + ["--gain-start", str(66 * PERIOD), "--gain-clocks", "32", "--gain-input", "0.1"]) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(out["step_v"]) == pytest.approx(step, abs=1e-4)
    assert float(out["gain"]) == pytest.approx(gain, abs=1e-3)
    assert float(out["offset_mv"]) == pytest.approx(offset, abs=2e-3)
    assert float(out["output_mv"]) == pytest.approx(gain * offset, abs=2e-3)
    # without its gain record the offset is refused
    assert bs.main(args) == 1


def test_step_is_fitted_from_the_decisions():
    bits, x1 = first_order(0.5 + 3.0 / 1600, 64, step=0.138)
    assert bs.decision_step(bits, x1) == pytest.approx(0.138, rel=1e-9)
    # the fit holds away from zero input too, where ones are rare
    bits, x1 = first_order(0.2, 64, step=0.07)
    assert bs.decision_step(bits, x1) == pytest.approx(0.07, rel=1e-9)


def test_step_of_the_wrong_sense_fails():
    bits, x1 = first_order(0.5, 64, step=0.13)
    with pytest.raises(bs.BenchError, match="wrong sense"):
        bs.decision_step(bits, -x1)


def test_step_needs_both_decisions_and_a_clean_x1():
    bits, x1 = first_order(0.5, 64)
    with pytest.raises(bs.BenchError):
        bs.decision_step(np.ones(64, dtype=int), x1)
    with pytest.raises(bs.BenchError):
        bs.decision_step(bits, x1[:-1])
    noisy = x1 + np.random.default_rng(3).normal(0, 0.05, len(x1))
    with pytest.raises(bs.BenchError, match="does not follow"):
        bs.decision_step(bits, noisy)


def test_offset_without_x1_fails(tmp_path):
    path = tmp_path / "bs.dat"
    write_stream(path, np.array([1, 0] * 60))
    args = [str(path), "--vdd", "1.2", "--start", str(PERIOD), "--clocks", "40", "--offset",
            "--gain-start", str(60 * PERIOD), "--gain-clocks", "32", "--gain-input", "0.1"]
    assert bs.main(args) == 1


@pytest.mark.parametrize("name", ["empty.dat", "garbled.dat", "odd_columns.dat"])
def test_bad_files_fail(name):
    with pytest.raises(bs.BenchError):
        bs.read_wrdata(os.path.join(CASES, name))
    assert bs.main([os.path.join(CASES, name), "--vdd", "1.2", "--start", "0", "--clocks", "10"]) == 1


def test_missing_file_fails(tmp_path):
    assert bs.main([str(tmp_path / "nothing.dat"), "--vdd", "1.2", "--start", "0", "--clocks", "10"]) == 1


def test_undecided_level_fails(tmp_path):
    path = tmp_path / "mid.dat"
    np.savetxt(path, np.column_stack([np.linspace(0, 1e-6, 100), np.full(100, 0.6)]))
    time, waves = bs.read_wrdata(str(path))
    with pytest.raises(bs.BenchError):
        bs.bits_at(time, waves[0], 1.2, 0.0, 10)


def test_sndr_known_answer():
    count = 4096
    rng = np.random.default_rng(7)
    tone_bin = 11
    n = np.arange(count)
    tone = 0.5 * np.sin(2 * np.pi * tone_bin * n / count)
    # white noise of power p spreads evenly over count/2 bins; band holds floor(192k N / fs) of them
    band_bins = int(np.floor(sp.BAND * count / sp.FS)) - sp.DC_BINS
    signal_power = 0.5**2 / 2
    target_db = 60.0
    noise_power = signal_power / 10 ** (target_db / 10) * (count / 2) / band_bins
    noisy = tone + rng.normal(0, np.sqrt(noise_power), count)
    value, found = sp.sndr_db(noisy)
    assert found == tone_bin
    assert value == pytest.approx(target_db, abs=1.5)
    # twice the noise amplitude costs 6 dB
    value2, _ = sp.sndr_db(tone + 2 * (noisy - tone))
    assert value - value2 == pytest.approx(6.02, abs=0.3)


def test_sndr_of_an_ideal_second_order_loop():
    count = 4096
    tone_bin = 11
    u = 0.5 * np.sin(2 * np.pi * tone_bin * np.arange(count) / count)
    bits = lp.ideal_sampled(u, count)
    value, found = sp.sndr_db(2.0 * bits - 1.0)
    assert found == tone_bin
    assert 70 < value < 100
    assert sp.sndr_db(1.0 - 2.0 * bits, tone_bin=tone_bin)[0] == pytest.approx(value)


def test_sndr_rejects_short_or_out_of_band():
    with pytest.raises(bs.BenchError):
        sp.sndr_db(np.ones(32))
    with pytest.raises(bs.BenchError):
        sp.sndr_db(np.sin(np.arange(4096)), tone_bin=400)


def test_swings_take_the_larger_side(tmp_path, capsys):
    bits = np.array([1, 0] * 40)
    path = tmp_path / "bs.dat"
    # x1 peaks on the positive side, x2 on the negative one, the summing node at 50 mV
    x1 = lambda t: np.where(np.sin(2e6 * np.pi * t) > 0, 0.3, -0.2) * np.abs(np.sin(2e6 * np.pi * t))
    x2 = lambda t: np.where(np.sin(2e6 * np.pi * t) > 0, 0.1, -0.45) * np.abs(np.sin(2e6 * np.pi * t))
    node = lambda t: 0.05 * np.cos(2e6 * np.pi * t)
    write_stream(path, bits, extra=(x1, x2, node))
    assert bs.main([str(path), "--vdd", "1.2", "--start", str(PERIOD), "--clocks", "70", "--swings"]) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(out["x1_peak_v"]) == pytest.approx(0.3, rel=0.05)
    assert float(out["x2_peak_v"]) == pytest.approx(0.45, rel=0.05)
    assert float(out["sum_peak_mv"]) == pytest.approx(50, rel=0.05)
    assert int(out["ones"]) == 35


def test_swings_without_columns_fail(tmp_path):
    path = tmp_path / "bs.dat"
    write_stream(path, np.array([1, 0] * 40))
    assert bs.main([str(path), "--vdd", "1.2", "--start", str(PERIOD), "--clocks", "70", "--swings"]) == 1


def test_record_without_start_is_refused(tmp_path):
    path = tmp_path / "bs.dat"
    write_stream(path, np.array([1, 0] * 40))
    for main in (bs.main, sp.main):
        with pytest.raises(SystemExit):
            main([str(path), "--vdd", "1.2", "--clocks", "70"])


def tone_record(count, tone_bin, hd2_dbc, hd3_dbc, snr_db, seed=11):
    """Tone of 0.5 with both harmonics and white noise; SNR counts the band's other bins."""
    n = np.arange(count)
    amplitude = 0.5
    values = amplitude * np.sin(2 * np.pi * tone_bin * n / count)
    for order, level in ((2, hd2_dbc), (3, hd3_dbc)):
        values += amplitude * 10 ** (level / 20) * np.sin(2 * np.pi * order * tone_bin * n / count + 0.3)
    # a lobe holds count A^2/4 and each bin sigma^2 under the normalised Hann spectrum
    noise_bins = int(np.floor(sp.BAND * count / sp.FS)) - sp.DC_BINS - (2 * sp.SIDE_BINS + 1)
    sigma = np.sqrt(count * amplitude**2 / 4 / noise_bins / 10 ** (snr_db / 10))
    return values + np.random.default_rng(seed).normal(0, sigma, count)


def test_tone_figures_known_answer():
    # long record, so the noise estimate settles within a few tenths of a dB
    figures = sp.tone_figures(tone_record(65536, 31, -66, -60, 70), tone_bin=31)
    expected = -10 * np.log10(10 ** -7.0 + 10 ** -6.6 + 10 ** -6.0)
    assert figures["sndr_db"] == pytest.approx(expected, abs=0.4)
    assert figures["hd3_dbc"] == pytest.approx(-60, abs=0.3)
    assert figures["hd2_dbc"] == pytest.approx(-66, abs=0.5)


def test_harmonics_are_told_apart_and_scale():
    low = sp.tone_figures(tone_record(2048, 3, -62, -70, 120), tone_bin=3)
    high = sp.tone_figures(tone_record(2048, 3, -70, -62, 120), tone_bin=3)
    assert low["hd2_dbc"] == pytest.approx(-62, abs=0.2)
    assert low["hd3_dbc"] == pytest.approx(-70, abs=0.2)
    assert high["hd2_dbc"] == pytest.approx(-70, abs=0.2)
    assert high["hd3_dbc"] == pytest.approx(-62, abs=0.2)
    doubled = sp.tone_figures(tone_record(2048, 3, -62, -70 + 6.02, 120), tone_bin=3)
    assert doubled["hd3_dbc"] - low["hd3_dbc"] == pytest.approx(6.02, abs=0.2)


def test_harmonic_out_of_band_is_refused(tmp_path, capsys):
    assert sp.tone_figures(tone_record(2048, 5, -70, -70, 90), tone_bin=5)["hd3_dbc"] is None
    count = 2048
    u = 0.5 * np.sin(2 * np.pi * 5 * np.arange(count) / count)
    path = tmp_path / "bs.dat"
    write_stream(path, lp.ideal_sampled(u, count))
    args = [str(path), "--vdd", "1.2", "--start", "0", "--clocks", str(count)]
    assert sp.main(args + ["--tone-bin", "5"]) == 1
    capsys.readouterr()
    u = 0.5 * np.sin(2 * np.pi * 3 * np.arange(count) / count)
    write_stream(path, lp.ideal_sampled(u, count))
    assert sp.main(args + ["--tone-bin", "3"]) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(out["hd3_dbc"]) < -60
    assert 60 < float(out["sndr_db"]) < 100
