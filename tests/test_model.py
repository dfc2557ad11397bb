import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import model  # noqa: E402
from bitstream import BenchError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
PARAMS = os.path.join(CASES, "model_params.txt")


def test_dynamic_range_known_answer():
    levels = [-70, -60, -50, -40]
    assert model.dynamic_range(levels, [10.0, 20.0, 30.0, 40.0]) == pytest.approx(80.0)


def test_dynamic_range_rejects_a_flat_curve():
    with pytest.raises(BenchError):
        model.dynamic_range([-70, -60, -50, -40], [40.0, 40.0, 40.0, 40.0])
    with pytest.raises(BenchError):
        model.dynamic_range([-70], [10.0])


def test_gain_known_answer_and_sign():
    assert model.modulator_gain(0.5, 0.75, 0.25) == pytest.approx(1.0)
    assert model.modulator_gain(0.5, 0.70, 0.30) == pytest.approx(0.8)
    assert model.modulator_gain(0.5, 0.30, 0.70) == pytest.approx(-0.8)
    with pytest.raises(BenchError):
        model.modulator_gain(0.0, 0.75, 0.25)


def test_mean_sndr_is_the_mean_noise_power_in_either_order():
    # 70 dB and 73.01 dB: noise powers 1e-7 and 0.5e-7, mean 0.75e-7
    expected = -10 * np.log10(0.75e-7)
    assert model.mean_sndr([70.0, 73.0103]) == pytest.approx(expected, abs=1e-3)
    assert model.mean_sndr([73.0103, 70.0]) == pytest.approx(expected, abs=1e-3)
    with pytest.raises(BenchError):
        model.mean_sndr([])


def test_read_params_refuses_missing_and_garbled_files():
    with pytest.raises(BenchError):
        model.read_params(os.path.join(CASES, "no_such_params.txt"))
    with pytest.raises(BenchError):
        model.read_params(os.path.join(CASES, "model_params_garbled.txt"))


def test_read_bits_refuses_garbled_files():
    with pytest.raises(BenchError):
        model.read_bits(os.path.join(CASES, "garbled.dat"))
    with pytest.raises(BenchError):
        model.read_bits(os.path.join(CASES, "empty.dat"))


def test_model_density_follows_the_input(tmp_path):
    image = model.build(str(tmp_path))
    high = model.run(image, PARAMS, 4096 + 256, dc=0.5, noise=False)[256:].mean()
    low = model.run(image, PARAMS, 4096 + 256, dc=-0.5, noise=False)[256:].mean()
    # the test parameters put C_DAC at unity gain
    assert high == pytest.approx(0.75, abs=0.005)
    assert low == pytest.approx(0.25, abs=0.005)


def test_model_stops_on_a_missing_or_garbled_parameter(tmp_path):
    image = model.build(str(tmp_path))
    for name in ("model_params_missing.txt", "model_params_garbled.txt"):
        with pytest.raises(BenchError):
            model.run(image, os.path.join(CASES, name), 64)


def test_model_seeds_repeat_and_differ(tmp_path):
    image = model.build(str(tmp_path))
    first = model.run(image, PARAMS, 2048, dc=0.1, seed=5)
    again = model.run(image, PARAMS, 2048, dc=0.1, seed=5)
    other = model.run(image, PARAMS, 2048, dc=0.1, seed=6)
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)
