import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import idle_tones  # noqa: E402
from bitstream import BenchError, FS  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
COUNT = 65536


def sine(frequency, dbfs, count=COUNT, fs=FS):
    return 10 ** (dbfs / 20) * np.sin(2 * np.pi * frequency * np.arange(count) / fs)


def test_spur_finder_takes_the_in_band_tone_over_a_bigger_one_out_of_band():
    rng = np.random.default_rng(3)
    # the in-band tone sits between two bins, the worst case for its level
    values = sine(100.5 * FS / COUNT, -80.0) + sine(1e6, -40.0) + 1e-6 * rng.standard_normal(COUNT)
    found = idle_tones.in_band_spur(values)
    assert found["spur_dbfs"] == pytest.approx(-80.0, abs=0.5)
    assert found["spur_hz"] == pytest.approx(100.5 * FS / COUNT, abs=FS / COUNT)
    # about 2 % of a tone between bins falls outside its three bins and counts as noise
    assert found["noise_dbfs"] < -95


@pytest.mark.parametrize("levels", [(-70.0, -85.0), (-85.0, -70.0)])
def test_spur_finder_picks_the_larger_of_two_in_band_tones_in_either_order(levels):
    low, high = 30 * FS / COUNT, 250 * FS / COUNT
    values = sine(low, levels[0]) + sine(high, levels[1])
    found = idle_tones.in_band_spur(values)
    assert found["spur_hz"] == pytest.approx(low if levels[0] > levels[1] else high)
    assert found["spur_dbfs"] == pytest.approx(-70.0, abs=0.1)
    # the smaller tone is what is left as noise
    assert found["noise_dbfs"] == pytest.approx(-85.0, abs=0.1)


def test_full_scale_sine_of_a_bitstream_scale_is_zero_dbfs():
    found = idle_tones.in_band_spur(sine(64 * FS / COUNT, 0.0) + 1e-4 * sine(2e5, 0.0))
    assert found["spur_dbfs"] == pytest.approx(0.0, abs=0.01)


def test_sinc_response_at_known_frequencies():
    rate = FS / 100
    for order in (2, 3):
        for multiple in (1, 2, 5):
            assert idle_tones.sinc_db(multiple * rate, order) < -200
        assert idle_tones.sinc_db(0.0, order) == pytest.approx(0.0)
    # a boxcar of 100 at its output's Nyquist: 1 / (100 sin(pi / 200)), -3.92 dB, once per order
    edge = 20 * np.log10(1 / (100 * np.sin(np.pi / 200)))
    assert edge == pytest.approx(-3.92, abs=0.005)
    assert idle_tones.sinc_db(rate / 2, 1) == pytest.approx(edge)
    assert idle_tones.sinc_db(rate / 2, 2) == pytest.approx(2 * edge)
    assert idle_tones.sinc_db(rate / 2, 3) == pytest.approx(3 * edge)
    # an image and the tone that it folds onto
    assert idle_tones.folded(rate - 50e3, rate) == pytest.approx(50e3)
    assert idle_tones.folded(rate + 50e3, rate) == pytest.approx(50e3)
    assert idle_tones.folded(50e3, rate) == pytest.approx(50e3)


def test_decimator_keeps_dc_and_passes_a_tone_with_its_droop():
    # at a quarter of the output rate a boxcar of 100 gives sin(pi / 4) / (100 sin(pi / 400)), -0.912 dB
    tone = FS / 400
    values = sine(tone, -20.0)
    for order in (2, 3):
        assert idle_tones.decimate(np.full(COUNT, 0.25), order) == pytest.approx(0.25)
        figures = idle_tones.decimator_figures(values, tone, order)
        assert figures["out_spur_dbfs"] == pytest.approx(-20.0 + figures["response_db"], abs=0.6)
        assert figures["response_db"] == pytest.approx(order * -0.912, abs=0.001)


def test_ideal_loop_follows_its_input():
    bits = idle_tones.reference_bits(0.2, 20000, 0.0, 1)
    assert bits.mean() == pytest.approx(0.6, abs=1e-3)
    assert idle_tones.reference_bits(-0.2, 20000, 0.0, 1).mean() == pytest.approx(0.4, abs=1e-3)


@pytest.mark.parametrize("values", [np.zeros(32), np.full(4096, np.nan), np.zeros(4096)])
def test_short_garbled_or_silent_record_fails(values):
    with pytest.raises(BenchError):
        idle_tones.in_band_spur(values)


@pytest.mark.parametrize("item", ["tt", "tt=", "=x.txt", "tt=" + os.path.join(CASES, "no_such_params.txt"),
                                  "tt=" + os.path.join(CASES, "model_params_garbled.txt"),
                                  "tt=" + os.path.join(CASES, "params_tt.txt")])
def test_missing_or_garbled_parameters_fail(item):
    # the committed corner files carry a comment line, which the model's reader refuses
    with pytest.raises(BenchError):
        idle_tones.parse_corners([item])


@pytest.mark.parametrize("text", ["", "0 x 0.01", "0.01 nan", "0.7"])
def test_garbled_levels_fail(text):
    with pytest.raises(BenchError):
        idle_tones.parse_levels(text)


def test_main_fails_on_a_missing_parameter_file(tmp_path):
    missing = str(tmp_path / "params.txt")
    assert idle_tones.main(["--params", f"tt={missing}", "--out", str(tmp_path)]) == 1
    assert idle_tones.main(["--params", f"tt={os.path.join(CASES, 'model_params.txt')}", "--workers", "3",
                            "--out", str(tmp_path)]) == 1
