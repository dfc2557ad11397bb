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


# parameter files that differ from the test parameters in a few values

def variant(tmp_path, name, changes):
    path = tmp_path / f"{name}.txt"
    with open(PARAMS) as source, open(path, "w") as target:
        for line in source:
            fields = line.split()
            target.write(f"{fields[0]} {changes[fields[0]]!r}\n" if fields and fields[0] in changes else line)
    return str(path)


# the SCR charge against the comparator's overdrive

SAME = ("dq_same_1mv", "dq_same_100mv", "dq_same_400mv")
CHANGE = ("dq_change_1mv", "dq_change_100mv", "dq_change_400mv")


def gain_at_half_scale(image, params):
    bits = model.run(image, params, 16384 + 256, dc=0.5, noise=False)[256:]
    return (bits.mean() - 0.5) / 0.25


def test_model_charge_grows_with_the_overdrive_with_its_sign(tmp_path):
    # Every overdrive term at +5 % of the charge makes the feedback that much stronger wherever the
    # comparator's input lies away from 10 mV, which is most decisions, so the gain falls by 3 to
    # 5 %; at -5 % it rises as much. Half or twice the terms, or the wrong sign, fall outside.
    image = model.build(str(tmp_path))
    q = model.read_params(PARAMS)["q_pos_pos"]
    share = 0.05
    zero = gain_at_half_scale(image, variant(tmp_path, "zero", {name: 0.0 for name in SAME + CHANGE}))
    grown = gain_at_half_scale(image, variant(tmp_path, "grown", {name: share * q for name in SAME + CHANGE}))
    shrunk = gain_at_half_scale(image, variant(tmp_path, "shrunk", {name: -share * q for name in SAME + CHANGE}))
    assert 1 / (1 + share) < grown / zero < 1 / (1 + 0.6 * share)
    assert 1 / (1 - 0.6 * share) < shrunk / zero < 1 / (1 - share)


def test_model_overdrive_terms_after_an_equal_and_after_the_other_decision_apart(tmp_path):
    # At +0.5 FS the terms after an equal decision move the gain more than the same values after
    # the other decision (by 3.6 % against 0.4 % when the test was written), so wiring the two
    # sets to the wrong cases in the model turns the order round.
    image = model.build(str(tmp_path))
    q = model.read_params(PARAMS)["q_pos_pos"]
    grow = {name: 0.05 * q for name in SAME + CHANGE}
    same = gain_at_half_scale(image, variant(tmp_path, "same", {**grow, **{name: 0.0 for name in CHANGE}}))
    change = gain_at_half_scale(image, variant(tmp_path, "change", {**grow, **{name: 0.0 for name in SAME}}))
    assert same < change - 0.01


# DAC2's tail after phi2

def tail_variant(tmp_path, name, share):
    """The test parameters with DAC2's current all but off and its whole charge moved into the
    tail, share times its design value, landing within 10 ps of phi2's end."""
    values = model.read_params(PARAMS)
    window = 0.5 / values["fs"] - values["t2_delay"] - values["t2_advance"]
    changes = {"i_d2_pos": 1e-12, "i_d2_neg": 1e-12, "tau_d2": 1e-11,
               "q_d2_tail": share * values["i_d2_pos"] * window}
    return variant(tmp_path, name, changes)


def longest_run(bits):
    edges = np.flatnonzero(np.diff(bits) != 0)
    return int(np.max(np.diff(np.concatenate([[-1], edges, [len(bits) - 1]]))))


def test_model_tail_carries_dac2_charge_with_its_sign(tmp_path):
    # The second integrator's feedback is what keeps a second-order loop stable. Carried by the
    # tail alone it must do so with the sign of DAC2; at half its charge, against DAC2 or with
    # none, the loop loses its damping and the tone's SNDR falls by tens of dB.
    image = model.build(str(tmp_path))
    found = {}
    for name, share in (("full", 1.0), ("half", 0.5), ("against", -1.0), ("none", 0.0)):
        params = tail_variant(tmp_path, name, share)
        tone = model.run(image, params, 4096 + 256, tone=(-6.0, 7, 4096), noise=False)[256:]
        bits = model.run(image, params, 4096 + 256, dc=0.1, noise=False)[256:]
        found[name] = (model.tone_sndr(tone, 7), longest_run(bits))
    nominal = model.run(image, PARAMS, 4096 + 256, tone=(-6.0, 7, 4096), noise=False)[256:]
    assert found["full"][0] > 65 and found["full"][1] <= 6
    assert model.tone_sndr(nominal, 7) > found["full"][0]   # the tail lands later than phi2
    for name in ("half", "against", "none"):
        assert found[name][0] < 55 and found[name][1] >= 10
