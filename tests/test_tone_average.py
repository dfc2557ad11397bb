import os
import re
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import model  # noqa: E402
import tone_average  # noqa: E402
from bitstream import FS, BenchError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
PARAMS = os.path.join(CASES, "model_params.txt")
COUNT = 2048


# synthetic records: tone at bin 3 with its second and third harmonics at known levels

def record(phase, hd2=(5e-4, 0.7), hd3=(1e-3, -1.1), amplitude=0.5, noise=0.0, rng=None):
    """Values in 0 to 1, as decisions are read, with harmonic k at k times the tone's phase."""
    n = np.arange(COUNT)
    turn = 2 * np.pi * 3 * n / COUNT
    values = amplitude * np.cos(turn + phase)
    values += hd2[0] * np.cos(2 * (turn + phase) + hd2[1])
    values += hd3[0] * np.cos(3 * (turn + phase) + hd3[1])
    if noise:
        values += noise * rng.standard_normal(COUNT)
    return 0.5 + 0.5 * values


def test_average_at_the_tone_phase_keeps_known_harmonics():
    records = [record(0.37 * index - 1.0) for index in range(8)]
    figures = tone_average.averaged_figures(records)
    assert figures["hd2_dbc"] == pytest.approx(20 * np.log10(5e-4 / 0.5), abs=0.05)
    assert figures["hd3_dbc"] == pytest.approx(20 * np.log10(1e-3 / 0.5), abs=0.05)

    # twice the second harmonic reads 6 dB higher, the third stays
    records = [record(0.37 * index - 1.0, hd2=(1e-3, 0.7)) for index in range(8)]
    doubled = tone_average.averaged_figures(records)
    assert doubled["hd2_dbc"] - figures["hd2_dbc"] == pytest.approx(6.02, abs=0.05)
    assert doubled["hd3_dbc"] == pytest.approx(figures["hd3_dbc"], abs=0.05)


def test_harmonics_of_opposite_signs_cancel():
    # the same second harmonic with its sign flipped in every other record averages out
    records = [record(0.37 * index, hd2=(5e-4, 0.7 + np.pi * (index % 2))) for index in range(8)]
    figures = tone_average.averaged_figures(records)
    assert figures["hd2_dbc"] < -150
    assert figures["hd3_dbc"] == pytest.approx(20 * np.log10(1e-3 / 0.5), abs=0.05)


def test_harmonics_not_locked_to_the_tone_average_down():
    rng = np.random.default_rng(3)
    records = [record(0.2 * index, hd2=(5e-4, rng.uniform(0, 2 * np.pi)), hd3=(1e-3, rng.uniform(0, 2 * np.pi)))
               for index in range(64)]
    figures = tone_average.averaged_figures(records)
    assert figures["hd2_dbc"] < 20 * np.log10(5e-4 / 0.5) - 10
    assert figures["hd3_dbc"] < 20 * np.log10(1e-3 / 0.5) - 10


def test_floor_of_white_noise_falls_with_the_records():
    # a lobe of three bins holds 3 sigma^2 sum(w^2) of noise against A^2 N^2 3/32 of tone
    sigma, amplitude, records = 1e-3, 0.5, 64
    rng = np.random.default_rng(11)
    noisy = [record(0.1 * index, hd2=(0, 0), hd3=(0, 0), noise=sigma, rng=rng) for index in range(records)]
    figures = tone_average.averaged_figures(noisy)
    expected = 10 * np.log10(12 * sigma**2 / (amplitude**2 * COUNT) / records)
    assert figures["floor_hd2_dbc"] == pytest.approx(expected, abs=1.0)
    assert figures["floor_hd3_dbc"] == pytest.approx(expected, abs=1.0)
    fewer = tone_average.averaged_figures(noisy[:16])
    assert fewer["floor_hd2_dbc"] - figures["floor_hd2_dbc"] == pytest.approx(6.0, abs=1.5)


def test_sndr_is_the_mean_noise_to_signal_of_the_records():
    rng = np.random.default_rng(5)
    quiet = record(0.0, noise=1e-4, rng=rng)
    loud = record(0.4, noise=1e-3, rng=rng)
    one = tone_average.tone_figures(2 * quiet - 1, 3)["sndr_db"]
    other = tone_average.tone_figures(2 * loud - 1, 3)["sndr_db"]
    expected = -10 * np.log10(0.5 * (10 ** (-one / 10) + 10 ** (-other / 10)))
    assert tone_average.averaged_figures([quiet, loud])["sndr_db"] == pytest.approx(expected, abs=1e-9)
    assert tone_average.averaged_figures([loud, quiet])["sndr_db"] == pytest.approx(expected, abs=1e-9)


def test_averaging_refuses_too_few_or_unequal_records():
    with pytest.raises(BenchError):
        tone_average.averaged_figures([record(0.0)])
    with pytest.raises(BenchError):
        tone_average.averaged_figures([record(0.0), record(0.1)[:-8]])
    # the third harmonic of bin 4 lies above the 192 kHz band of 2,048 clocks
    with pytest.raises(BenchError):
        tone_average.averaged_figures([record(0.0), record(0.1)], tone_bin=4)


# noise sequences

def test_noise_density_and_seeds():
    vn, fs = 80e-9, 38.4e6
    values = tone_average.noise_sequence(1, 200000, vn, fs)
    assert np.std(values) == pytest.approx(vn * np.sqrt(fs / 2), rel=0.01)
    assert np.array_equal(values[:100], tone_average.noise_sequence(1, 100, vn, fs))
    assert not np.array_equal(values[:100], tone_average.noise_sequence(2, 100, vn, fs))


def test_noise_file_round_trip(tmp_path):
    values = tone_average.noise_sequence(4, 500, 80e-9, 38.4e6)
    path = str(tmp_path / "noise.txt")
    tone_average.write_noise(path, values)
    assert np.array_equal(tone_average.read_noise(path), values)


@pytest.mark.parametrize("name", ["noise_garbled.txt", "noise_not_finite.txt", "empty.dat", "absent.txt"])
def test_bad_noise_file_fails(name):
    with pytest.raises(BenchError):
        tone_average.read_noise(os.path.join(CASES, name))


def test_model_reads_the_noise_file_at_each_clock_edge(tmp_path):
    # line k is the period after rising edge k; the testbench holds its tone at the period's middle
    image = model.build(str(tmp_path))
    tone_bin, clocks, amplitude = 53, 1500, 0.4
    drawn = model.run(image, PARAMS, clocks, tone=(20 * np.log10(amplitude / 0.8), tone_bin, COUNT), noise=False)
    edges = np.arange(clocks + 8)
    for shift in (0, 1, -1):
        path = str(tmp_path / f"tone{shift}.txt")
        tone_average.write_noise(path, amplitude * np.sin(2 * np.pi * tone_bin / COUNT * (edges + 0.5 + shift)))
        read = model.run(image, PARAMS, clocks, noise_file=path)
        assert np.array_equal(read, drawn) == (shift == 0)


def test_model_noise_file_in_volts_differential(tmp_path):
    # 0.2 V in every period is a quarter of full scale at the input
    image = model.build(str(tmp_path))
    for sign in (1, -1):
        path = str(tmp_path / f"constant{sign}.txt")
        tone_average.write_noise(path, np.full(1200, sign * 0.2))
        read = model.run(image, PARAMS, 1024, noise_file=path)
        assert np.array_equal(read, model.run(image, PARAMS, 1024, dc=sign * 0.25, noise=False))
        assert read[256:].mean() == pytest.approx(0.5 + sign * 0.125, abs=0.005)


@pytest.mark.parametrize("name", ["noise_garbled.txt", "noise_not_finite.txt", "empty.dat", "absent.txt",
                                  "noise_short.txt"])
def test_model_stops_on_a_bad_noise_file(tmp_path, name):
    image = model.build(str(tmp_path))
    with pytest.raises(BenchError):
        model.run(image, PARAMS, 64, noise_file=os.path.join(CASES, name))


def test_model_refuses_a_noise_file_with_the_noise_off(tmp_path):
    path = str(tmp_path / "noise.txt")
    tone_average.write_noise(path, np.zeros(100))
    image = model.build(str(tmp_path))
    with pytest.raises(BenchError):
        model.run(image, PARAMS, 64, noise=False, noise_file=path)


# transistor deck

def deck_sources(text):
    """Points of each PWL source in a deck, by name."""
    sources, name = {}, None
    for line in text.splitlines():
        if line.startswith("vnoise"):
            name = line.split()[0]
            sources[name] = []
        elif name and line.startswith("+ ") and line != "+ )":
            sources[name].append([float(field) for field in line[2:].split()])
        else:
            name = None
    return {key: np.array(points) for key, points in sources.items()}


def test_deck_holds_half_the_noise_on_each_side_between_the_clock_edges():
    values = tone_average.noise_sequence(7, tone_average.EDGES, 80e-9, 38.4e6)
    text = tone_average.deck_text("/run/header.spice", "/run/cells.spice", values)
    lines = text.splitlines()
    assert lines[0].startswith("DOBEX tone_average")
    assert lines.index(".include /run/header.spice") < lines.index(f".include {tone_average.INCLUDE}")
    assert "vnoisep inp_src inp_tone pwl(" in lines
    assert "vnoisen inn_src inn_tone pwl(" in lines
    sources = deck_sources(text)

    # the value of period k at its middle, plus on INP and minus on INN
    middles = (np.arange(len(values) - 1) + 0.5) / FS
    positive, negative = sources["vnoisep"], sources["vnoisen"]
    assert np.array_equal(positive[:, 0], negative[:, 0])
    assert np.allclose(np.interp(middles, *positive.T), 0.5 * values[:-1], rtol=0, atol=1e-15)
    assert np.allclose(np.interp(middles, *negative.T), -0.5 * values[:-1], rtol=0, atol=1e-15)

    # every point at least 150 ps from the clock source's corners (rise and fall of 100 ps)
    period = 1 / FS
    phase = np.mod(positive[1:, 0], period)
    corners = np.array([0.0, 100e-12, period / 2, period / 2 + 100e-12, period])
    assert np.min(np.abs(phase[:, None] - corners[None, :])) > 150e-12


def test_deck_needs_noise_to_the_end_of_the_transient():
    values = np.zeros(tone_average.EDGES - 1)
    with pytest.raises(BenchError):
        tone_average.deck_text("/run/header.spice", "/run/cells.spice", values)
    with open(tone_average.INCLUDE) as handle:
        stop = re.search(r"^tran 1n (\S+)u uic$", handle.read(), re.M)
    assert float(stop.group(1)) * 1e-6 == pytest.approx(tone_average.STOP)
    assert (tone_average.EDGES - 1) / FS > tone_average.STOP


def applied(values, shift=0, scale=1.0):
    """The noise column of a record as wrdata would hold it, on a 1 ns grid."""
    time = np.arange(0, (len(values) - 2) / FS, 1e-9)
    times, levels = tone_average.pwl_points(values)
    return time, scale * np.interp(time - shift / FS, times, levels)


def test_applied_noise_must_match_the_written_sequence():
    values = tone_average.noise_sequence(9, tone_average.EDGES, 80e-9, 38.4e6)
    tone_average.applied_noise_check(*applied(values), values)
    for shift, scale in ((1, 1.0), (-1, 1.0), (0, -1.0), (0, 0.5)):
        with pytest.raises(BenchError):
            tone_average.applied_noise_check(*applied(values, shift, scale), values)


@pytest.mark.parametrize("name", ["garbled.dat", "empty.dat", "odd_columns.dat"])
def test_bad_transistor_record_fails(tmp_path, name):
    folder = tmp_path / "record1"
    folder.mkdir()
    (folder / "bs.dat").write_text(open(os.path.join(CASES, name)).read())
    with pytest.raises(BenchError):
        tone_average.transistor_bits(str(folder), np.zeros(tone_average.EDGES), 1.2)
    with pytest.raises(BenchError):
        tone_average.transistor_bits(str(tmp_path / "absent"), np.zeros(tone_average.EDGES), 1.2)


def test_model_records_alone(tmp_path, capsys):
    assert tone_average.main(["--work", str(tmp_path), "--records", "2", "--model-only", "--params", PARAMS]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["records"] == "2"
    assert float(printed["noise_rms_uv"]) == pytest.approx(100e-3 * np.sqrt(19.2e6), rel=1e-3)
    assert "model_hd2_dbc" in printed and "transistors_hd2_dbc" not in printed
    assert tone_average.read_noise(str(tmp_path / "noise2.txt")).size == tone_average.EDGES

    # the model alone needs its parameters
    assert tone_average.main(["--work", str(tmp_path), "--records", "2", "--model-only"]) == 1
