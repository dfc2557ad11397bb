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


PERIOD = 1 / 38.4e6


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


# SCR DAC from held summing nodes

PATTERN = [1, 0, 1, 0, 1, 0, 1, 0, 1, 0, 1, 1] + [0, 0, 0, 1, 0, 1, 1, 1]
CHARGES = {(1, 1): 176.2e-15, (1, 0): 176.3e-15, (0, 1): -176.0e-15, (0, 0): -175.9e-15}


def charge_record(vs=0.0, u=0.0, slope=230e-15, rin=64.1e3, tau=1.5e-9, delay=0.4e-9, advance=0.45e-9,
                  charges=CHARGES, step=PERIOD / 1300, start=5e-9):
    """A charge-deck record built from known charges: decision at 2.5 ns, phi2 late in the period.

    The time step divides the period, so that every pulse is sampled alike.
    """
    periods = len(PATTERN) + 1
    time = np.arange(0, start + periods * PERIOD, step)
    local = time - start
    index = np.clip(np.floor(local / PERIOD).astype(int), 0, len(PATTERN) - 1)
    phase = np.mod(local, PERIOD)
    clock = np.where((local >= 0) & (phase < PERIOD / 2), 1.2, 0.0)
    bits = np.array(PATTERN)
    decided = np.where(phase > 2.5e-9, bits[index], bits[np.maximum(index - 1, 0)])
    decided = np.where(local < 2.5e-9, 0, decided)
    on = PERIOD / 2 + delay
    off = PERIOD - advance
    p2 = np.where((local >= 0) & (phase >= on) & (phase < off), 1.2, 0.0)
    table = np.array([[charges[0, 0], charges[0, 1]], [charges[1, 0], charges[1, 1]]])
    previous = bits[np.maximum(index - 1, 0)]
    pulse = table[bits[index], previous] + slope * vs
    dac = np.where(p2 > 0, pulse / tau * np.exp(-(phase - on) / tau), 0.0)
    dac = np.where(local > 2 * PERIOD, dac, 0.0)
    source = 0.5 * (u - vs) / rin
    # the holding sources take what flows into the nodes: the input's current less the model's charge
    current_p = source - dac
    current_n = -source + dac
    vpulse = 2.6e3 * dac
    ones = np.ones_like(time)
    return time, [clock, 1.2 * decided, p2, current_p, current_n, 0.45 + vpulse / 2 + vs / 2, 0.45 - vpulse / 2 - vs / 2,
                  (0.45 + vs / 2) * ones, (0.45 - vs / 2) * ones, (0.45 + u / 2) * ones, (0.45 - u / 2) * ones]


# growth of the charge a side with the comparator's overdrive, after an equal decision and after
# the other one, against the base case's 10 mV
GROWTH = {"od1": (-0.6e-15, 0.15e-15), "od100": (0.8e-15, 0.37e-15), "od400": (1.15e-15, 1.0e-15)}


def grown(charges, same, change):
    """Each charge's magnitude grown by same after an equal decision and by change after the other."""
    return {(one, before): value + (1 if one else -1) * (same if one == before else change)
            for (one, before), value in charges.items()}


def charge_records(growth=GROWTH, **kwargs):
    charges = kwargs.pop("charges", CHARGES)
    records = {"base": charge_record(charges=charges, **kwargs),
               "plus": charge_record(vs=0.02, u=0.02, charges=charges, **kwargs),
               "minus": charge_record(vs=-0.02, u=-0.02, charges=charges, **kwargs),
               "input": charge_record(u=0.1, charges=charges, **kwargs)}
    for name, (same, change) in growth.items():
        records[name] = charge_record(charges=grown(charges, same, change), **kwargs)
    return records


def test_dac_figures_known_answer():
    figures = characterise.dac_figures(charge_records(), vdd=1.2, first=10)
    delivered = figures["delivered"]
    assert figures["fs"] == pytest.approx(38.4e6, rel=1e-4)
    assert figures["tau"] == pytest.approx(1.5e-9, rel=0.02, abs=0)
    assert figures["t2_delay"] == pytest.approx(0.4e-9, abs=0.05e-9)
    assert figures["t2_advance"] == pytest.approx(0.45e-9, abs=0.05e-9)
    assert figures["rin"] == pytest.approx(64.1e3, rel=2e-3)
    assert figures["c_sum"] * delivered == pytest.approx(230e-15, rel=0.01, abs=0)
    assert figures["q_pos_pos"] * delivered == pytest.approx(176.2e-15 * delivered, rel=1e-3, abs=0)
    assert figures["q_pos_neg"] * delivered == pytest.approx(176.3e-15 * delivered, rel=1e-3, abs=0)
    assert figures["q_neg_pos"] * delivered == pytest.approx(176.0e-15 * delivered, rel=1e-3, abs=0)
    assert figures["q_neg_neg"] * delivered == pytest.approx(175.9e-15 * delivered, rel=1e-3, abs=0)


def test_dac_figures_overdrive_growth_known_answer():
    figures = characterise.dac_figures(charge_records(), vdd=1.2, first=10)
    delivered = figures["delivered"]
    for name, volts in (("od1", "1mv"), ("od100", "100mv"), ("od400", "400mv")):
        same, change = GROWTH[name]
        assert figures[f"dq_same_{volts}"] * delivered == pytest.approx(same, rel=0.02, abs=0)
        assert figures[f"dq_change_{volts}"] * delivered == pytest.approx(change, rel=0.02, abs=0)


def test_dac_figures_overdrive_growth_keeps_same_and_change_apart_with_their_signs():
    swapped = {name: (change, same) for name, (same, change) in GROWTH.items()}
    shrinking = {name: (-same, -change) for name, (same, change) in GROWTH.items()}
    first = characterise.dac_figures(charge_records(), vdd=1.2, first=10)
    second = characterise.dac_figures(charge_records(growth=swapped), vdd=1.2, first=10)
    third = characterise.dac_figures(charge_records(growth=shrinking), vdd=1.2, first=10)
    assert first["dq_same_100mv"] > first["dq_change_100mv"]
    assert second["dq_same_100mv"] < second["dq_change_100mv"]
    assert first["dq_same_400mv"] > 0 > third["dq_same_400mv"]
    assert first["dq_same_1mv"] < 0 < third["dq_same_1mv"]


def test_dac_figures_missing_overdrive_record_fails():
    records = charge_records()
    del records["od100"]
    with pytest.raises(BenchError, match="od100"):
        characterise.dac_figures(records, vdd=1.2, first=10)


def test_dac_figures_keep_the_previous_decision_apart_both_ways():
    swapped = {(1, 1): 176.3e-15, (1, 0): 176.2e-15, (0, 1): -175.9e-15, (0, 0): -176.0e-15}
    first = characterise.dac_figures(charge_records(), vdd=1.2, first=10)
    second = characterise.dac_figures(charge_records(charges=swapped), vdd=1.2, first=10)
    assert first["q_pos_neg"] > first["q_pos_pos"] and first["q_neg_pos"] > first["q_neg_neg"]
    assert second["q_pos_neg"] < second["q_pos_pos"] and second["q_neg_pos"] < second["q_neg_neg"]


def test_dac_figures_slope_sign():
    figures = characterise.dac_figures(charge_records(slope=-100e-15), vdd=1.2, first=10)
    assert figures["c_sum"] * figures["delivered"] == pytest.approx(-100e-15, rel=0.02, abs=0)


def test_dac_figures_reject_positive_feedback():
    flipped = {key: -value for key, value in CHARGES.items()}
    with pytest.raises(BenchError):
        characterise.dac_figures(charge_records(charges=flipped), vdd=1.2, first=10)


def test_dac_figures_reject_a_short_or_missing_record():
    records = charge_records()
    time, waves = records["base"]
    records["base"] = (time[:len(time) // 4], [wave[:len(time) // 4] for wave in waves])
    with pytest.raises(BenchError):
        characterise.dac_figures(records, vdd=1.2, first=10)
    records = charge_records()
    records["input"] = (records["input"][0], records["input"][1][:9])
    with pytest.raises(BenchError):
        characterise.dac_figures(records, vdd=1.2, first=10)


def test_integrator_capacitance_known_answer_and_sign():
    time = np.linspace(0, 1e-6, 1001)
    current = np.full_like(time, 0.5e-6)
    state = 2 * 0.5e-6 / 2.5e-12 * time
    vs = np.full_like(time, 1e-4)
    for sign in (1, -1):
        out = sign * (state - vs)
        assert characterise.integrator_capacitance(time, vs, out, current, sign, 0, 1e-6) == pytest.approx(2.5e-12, rel=1e-6, abs=0)
    with pytest.raises(BenchError):
        characterise.integrator_capacitance(time, vs, -(state - vs), current, 1, 0, 1e-6)


def test_dac_figures_reject_a_slope_still_settling():
    records = charge_records()
    time, waves = records["plus"]
    waves = list(waves)
    drift = np.where(time < 16 * PERIOD, 2e-7 * np.exp(-(time - 10 * PERIOD) / (3 * PERIOD)), 0.0)
    waves[3] = waves[3] - drift
    waves[4] = waves[4] + drift
    records["plus"] = (time, waves)
    with pytest.raises(BenchError, match="not settled"):
        characterise.dac_figures(records, vdd=1.2, first=10)


# DAC2 tail after its switches open

def tail_record(change=14e-3, tau=1.4e-9, rate=-7.6e6, start=1.12505e-6, stop=1.1395e-6):
    """A DAC2 ramp of slope rate up to start, then an exponential tail of the given change."""
    time = np.arange(1.11e-6, stop + 0.5e-9, 0.05e-9)
    ramp = rate * (np.minimum(time, start) - 1.11e-6)
    tail = np.where(time > start, change * (1 - np.exp(-(time - start) / tau)), 0.0)
    return time, ramp + tail


@pytest.mark.parametrize("sign", [1, -1])
def test_dac2_tail_known_answer_both_signs(sign):
    time, state = tail_record(change=sign * -14e-3, rate=sign * -7.6e6)
    change, tau = characterise.dac2_tail(time, state, sign * -7.6e6, 1.12505e-6, 1.1395e-6)
    assert change == pytest.approx(sign * -14e-3, rel=2e-3)
    assert tau == pytest.approx(1.4e-9, rel=0.02)
    time, state = tail_record(change=sign * -7e-3, tau=2.8e-9, rate=sign * -7.6e6)
    change, tau = characterise.dac2_tail(time, state, sign * -7.6e6, 1.12505e-6, 1.1395e-6)
    assert change == pytest.approx(sign * -7e-3 * (1 - math.exp(-14.45 / 2.8)), rel=2e-3)
    assert tau == pytest.approx(2.8e-9, rel=0.02)


def test_dac2_tail_against_its_ramp_fails():
    time, state = tail_record(change=+14e-3, rate=-7.6e6)
    with pytest.raises(BenchError, match="does not follow"):
        characterise.dac2_tail(time, state, -7.6e6, 1.12505e-6, 1.1395e-6)


def test_dac2_tail_still_moving_or_missing_fails():
    time, state = tail_record(change=-14e-3, tau=8e-9)
    with pytest.raises(BenchError, match="still moves"):
        characterise.dac2_tail(time, state, -7.6e6, 1.12505e-6, 1.1395e-6)
    time, state = tail_record(change=-14e-3)
    with pytest.raises(BenchError):
        characterise.dac2_tail(time, state, -7.6e6, 1.2e-6, 1.21e-6)
