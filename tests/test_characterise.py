import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import characterise  # noqa: E402
from bitstream import BenchError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


# OTA fit

def sweep(gain=600.0, offset=0.0, a3=0.0, rail=1.1, sign=1, points=1601):
    """A DC sweep with known small-signal gain that compresses towards its rails."""
    vin = np.linspace(-8e-3, 8e-3, points)
    x = np.linspace(-rail * 0.999, rail * 0.999, 20001)
    v = offset + rail / gain * np.arctanh(x / rail) + a3 * x**3
    out = np.interp(vin, v, x)
    return vin, sign * out


def test_ota_fit_known_gain_and_offset():
    vin, out = sweep(gain=600.0, offset=0.4e-3)
    fit = characterise.ota_fit(vin, out)
    assert fit["gain"] == pytest.approx(600.0, rel=0.03)
    assert fit["offset"] == pytest.approx(0.4e-3, abs=5e-6)
    assert fit["sign"] == 1
    assert -1.1 < fit["x_min"] < -0.3 and 0.3 < fit["x_max"] < 1.1


def test_ota_fit_inverting_output_and_cubic_sign():
    vin, out = sweep(gain=300.0, a3=2e-3, sign=-1)
    fit = characterise.ota_fit(vin, out)
    assert fit["sign"] == -1
    assert fit["gain"] == pytest.approx(300.0, rel=0.05)
    assert fit["a3"] > 1e-3


def test_ota_fit_limits_follow_the_rails_both_ways():
    narrow = characterise.ota_fit(*sweep(rail=0.6))
    wide = characterise.ota_fit(*sweep(rail=1.0))
    assert narrow["x_max"] < wide["x_max"]
    assert narrow["x_min"] > wide["x_min"]


def test_ota_fit_rejects_unsaturated_or_garbled_sweep():
    vin = np.linspace(-8e-3, 8e-3, 401)
    with pytest.raises(BenchError):
        characterise.ota_fit(vin, 10.0 * vin)
    vin, out = sweep()
    out[100] = np.nan
    with pytest.raises(BenchError):
        characterise.ota_fit(vin, out)
    with pytest.raises(BenchError):
        characterise.ota_fit(vin[:5], out[:5])


# SCR pulse, first integrator and window from a synthetic loop record

PERIOD = 1 / 38.4e6


def synthetic_loop(q_one=163e-15, q_zero=160e-15, tau=1.5e-9, rin=64e3, c1=2.5e-12, u=0.4,
                   delay=0.4e-9, advance=0.45e-9, periods=60, step=0.02e-9):
    """A loop record built from the model's own equations with an ideal OTA."""
    time = np.arange(0, periods * PERIOD, step)
    phase = np.mod(time, PERIOD)
    clock = np.where(phase < PERIOD / 2, 1.2, 0.0)
    start = PERIOD / 2 + delay
    stop = PERIOD - advance
    p2 = np.where((phase >= start) & (phase < stop), 1.2, 0.0)
    index = np.floor(time / PERIOD).astype(int)
    decisions = (np.arange(periods) % 4 != 0).astype(int)
    charge = np.where(decisions[index] == 1, q_one, -q_zero)
    inside = (phase >= start) & (phase < stop)
    current_dac = np.where(inside, charge / tau * np.exp(-(phase - start) / tau), 0.0)
    vpulse = 2.6e3 * current_dac
    drive = np.full_like(time, u)
    rate = drive / (rin * c1) - 2 * current_dac / c1
    x1 = np.concatenate([[0.0], np.cumsum(0.5 * (rate[1:] + rate[:-1]) * np.diff(time))])
    bits = np.where(np.mod(time, PERIOD) > 0.1 * PERIOD, 1.2 * decisions[index], 1.2 * decisions[index - 1])
    current = drive / rin
    return time, clock, p2, bits, x1, np.zeros_like(time), drive, current, vpulse


def test_loop_figures_known_answer():
    record = synthetic_loop()
    figures = characterise.loop_figures(*record, vdd=1.2, c_dac_scale=0.8)
    assert figures["rin"] == pytest.approx(64e3, rel=1e-3)
    assert figures["c1"] == pytest.approx(2.5e-12, rel=5e-3)
    assert figures["tau"] == pytest.approx(1.5e-9, rel=0.02)
    assert figures["t2_delay"] == pytest.approx(0.4e-9, abs=0.05e-9)
    assert figures["t2_advance"] == pytest.approx(0.45e-9, abs=0.05e-9)
    delivered = 1 - math.exp(-figures["width"] / 1.5e-9)
    assert figures["q_pos_window"] == pytest.approx(163e-15 * delivered, rel=5e-3)
    assert figures["q_neg_window"] == pytest.approx(160e-15 * delivered, rel=5e-3)


def test_loop_figures_keep_the_polarities_apart_both_ways():
    high = characterise.loop_figures(*synthetic_loop(q_one=170e-15, q_zero=160e-15), vdd=1.2, c_dac_scale=0.8)
    low = characterise.loop_figures(*synthetic_loop(q_one=160e-15, q_zero=170e-15), vdd=1.2, c_dac_scale=0.8)
    assert high["q_pos_window"] > high["q_neg_window"]
    assert low["q_pos_window"] < low["q_neg_window"]


def test_loop_figures_reject_positive_feedback():
    record = list(synthetic_loop(q_one=-163e-15, q_zero=-163e-15))
    with pytest.raises(BenchError):
        characterise.loop_figures(*record, vdd=1.2, c_dac_scale=0.8)


def test_loop_figures_reject_a_short_record():
    record = synthetic_loop(periods=20)
    with pytest.raises(BenchError):
        characterise.loop_figures(*record, vdd=1.2, c_dac_scale=0.8)


# comparator threshold

def comparator_record(threshold, rising=True, clocks=46):
    time = np.arange(0, clocks * PERIOD, 0.05e-9)
    clock = np.where(np.mod(time, PERIOD) < PERIOD / 2, 1.2, 0.0)
    inputs = np.interp(time, [0, time[-1]], [-2e-3, 2e-3])
    sampled = np.interp(np.floor(time / PERIOD) * PERIOD, time, inputs)
    above = sampled > threshold
    decision = 1.2 * (above if rising else ~above)
    return time, clock, inputs, decision


def test_comparator_offset_known_answer_both_signs():
    for threshold in (0.5e-3, -0.7e-3):
        flip, rises = characterise.comparator_offset(*comparator_record(threshold), vdd=1.2)
        assert flip == pytest.approx(threshold, abs=0.1e-3)
        assert rises
    flip, rises = characterise.comparator_offset(*comparator_record(0.3e-3, rising=False), vdd=1.2)
    assert flip == pytest.approx(0.3e-3, abs=0.1e-3)
    assert not rises


def test_comparator_offset_rejects_no_change():
    time, clock, inputs, decision = comparator_record(5e-3)
    with pytest.raises(BenchError):
        characterise.comparator_offset(time, clock, inputs, decision, vdd=1.2)


# parameter file

def test_write_params_refuses_missing_names(tmp_path):
    with pytest.raises(BenchError):
        characterise.write_params(tmp_path / "params.txt", {"fs": 38.4e6})


def test_write_params_round_trip(tmp_path):
    sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
    import model
    values = model.read_params(os.path.join(CASES, "model_params.txt"))
    path = tmp_path / "params.txt"
    characterise.write_params(path, values)
    assert model.read_params(str(path)) == pytest.approx(values)


def test_fallback_state_at_the_working_point_is_kept():
    characterise.operating_state({"ota1_cm_mv": 3.0, "ota1_dm_mv": -0.4, "ota2_cm_mv": -12.0, "ota2_dm_mv": 210.0})


@pytest.mark.parametrize("name", ["ota1_cm_mv", "ota1_dm_mv", "ota2_cm_mv"])
@pytest.mark.parametrize("sign", [1, -1])
def test_fallback_state_off_the_working_point_fails(name, sign):
    figures = {"ota1_cm_mv": 3.0, "ota1_dm_mv": -0.4, "ota2_cm_mv": -12.0, "ota2_dm_mv": 0.1}
    figures[name] = sign * 400.0
    with pytest.raises(BenchError, match=name):
        characterise.operating_state(figures)


def test_fallback_state_not_printed_fails():
    with pytest.raises(BenchError, match="ota2_cm_mv"):
        characterise.operating_state({"ota1_cm_mv": 3.0, "ota1_dm_mv": -0.4, "ota2_dm_mv": 210.0})


def fit_run(one, zero, slope, vs):
    return {"q_pos_window": one - slope * vs, "q_neg_window": zero + slope * vs, "vs_one": vs, "vs_zero": vs}


def test_charge_fit_recovers_both_charges_and_the_slope():
    runs = [fit_run(178e-15, 176e-15, 100e-15, 2e-3), fit_run(178e-15, 176e-15, 100e-15, -2e-3)]
    one, zero, slope = characterise.charge_fit(runs)
    assert one == pytest.approx(178e-15, rel=1e-9)
    assert zero == pytest.approx(176e-15, rel=1e-9)
    assert slope == pytest.approx(100e-15, rel=1e-6)
    # the same runs in the other order
    assert characterise.charge_fit(runs[::-1]) == pytest.approx((one, zero, slope))


def test_charge_fit_sign_of_the_slope():
    runs = [fit_run(178e-15, 176e-15, -50e-15, 2e-3), fit_run(178e-15, 176e-15, -50e-15, -3e-3)]
    assert characterise.charge_fit(runs)[2] == pytest.approx(-50e-15, rel=1e-6)


def test_charge_fit_needs_two_voltages():
    with pytest.raises(BenchError):
        characterise.charge_fit([fit_run(178e-15, 176e-15, 100e-15, 2e-3)])
    with pytest.raises(BenchError):
        characterise.charge_fit([fit_run(178e-15, 176e-15, 100e-15, 2e-3)] * 2)
