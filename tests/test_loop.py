import math
import os
import sys
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import loop as lp  # noqa: E402


def analytic_share(loop):
    t0 = loop.period / 2 + loop.gap
    kept = 1 - math.exp(-loop.width / loop.tau)
    area = loop.width - loop.tau * kept + (loop.period - t0 - loop.width) * kept
    return area / loop.period / kept


def test_ideal_pulses_match_exactly():
    loop = lp.Loop()
    fit = lp.match(loop)
    assert fit["residual"] < 1e-9
    assert fit["g"] == pytest.approx(analytic_share(loop), rel=1e-6)
    assert fit["k2"] == pytest.approx(2 - fit["g"], rel=1e-6)


def test_share_follows_the_window():
    early = lp.match(lp.Loop(gap=0.2e-9, width=10e-9))["g"]
    late = lp.match(lp.Loop(gap=2.0e-9, width=10e-9))["g"]
    assert early > late
    assert early - late == pytest.approx(1.8e-9 / lp.Loop().period, rel=0.02)


def test_zero_input_bits_equal_ideal_sampled_loop():
    loop = lp.Loop()
    loop = lp.Loop(r_d2=lp.match(loop)["r_d2"])
    scale = lp.match(loop)["scale"]
    clocks = 400
    ct = lp.run(loop, lambda t: 0.0, clocks, substeps=4, x2_start=0.3 * scale)["bits"]
    dt = lp.ideal_sampled(np.zeros(clocks), clocks, y2_start=0.3)
    assert np.array_equal(ct, dt)


@pytest.mark.parametrize("level,expected", [(0.5, 0.75), (-0.5, 0.25), (0.0, 0.5)])
def test_dc_density(level, expected):
    loop = lp.Loop()
    loop = lp.Loop(r_d2=lp.match(loop)["r_d2"])
    bits = lp.run(loop, lambda t: level * loop.vref, 1024, substeps=4)["bits"]
    assert bits.mean() == pytest.approx(expected, abs=0.004)


def test_peaks_within_period_exceed_samples():
    loop = lp.Loop()
    loop = lp.Loop(r_d2=lp.match(loop)["r_d2"])
    out = lp.run(loop, lambda t: 0.3 * loop.vref, 300)
    assert out["peak_x1"] > out["sampled_x1"]
    assert out["peak_x2"] >= out["sampled_x2"]


def test_lag_leaves_a_residual():
    loop = lp.Loop(tau1=lp.lag(150e6, 0.8), tau2=lp.lag(30e6, 0.9))
    loop = lp.Loop(**{**loop.__dict__, "r_d2": lp.match(loop)["r_d2"]})
    assert lp.match(loop)["residual"] > 0.05


@pytest.mark.parametrize("field,value", [("tau", -1e-9), ("c1", 0.0), ("rin", float("nan")), ("width", 20e-9)])
def test_bad_values_fail(field, value):
    with pytest.raises(ValueError):
        lp.Loop(**{field: value})


def test_design_scales_c1_and_r2_to_the_swing_targets():
    args = SimpleNamespace(tau=1.45e-9, gap=0.45e-9, width=12.5e-9, c1=2.5e-12, c2=1e-12,
                           gbw1=160e6, gbw2=150e6, beta1=0.8, beta2=0.9,
                           x1_peak=0.37, x2_peak=0.4, clocks=512)
    small, _, _, _ = lp.design(args)
    args.x1_peak, args.x2_peak = 0.74, 0.8
    large, _, _, _ = lp.design(args)
    # half the swing needs twice the capacitor; R2 sees the first integrator's scale as well
    assert small.c1 / large.c1 == pytest.approx(2.0, rel=0.02)
    assert small.r2 * small.c1 / (large.r2 * large.c1) == pytest.approx(2.0, rel=0.1)
    assert 2.2e-12 < small.c1 < 2.8e-12


# finite OTA gain
def _decay(loop, clocks, start_index, value=1.0):
    stepper = lp.Stepper(loop, substeps=4)
    state = np.zeros(5)
    state[start_index] = value
    for _ in range(clocks):
        state, _ = stepper.period(state, lambda t: 0.0, 0.0)
    return state


@pytest.mark.parametrize("start", [1.0, -0.5])
def test_first_integrator_leaks_through_rin_and_the_dac(start):
    loop = lp.Loop(gain1=100.0)
    clocks = 200
    x1 = _decay(loop, clocks, 1, start)[1]
    resistor = math.exp(-clocks * loop.period / (loop.gain1 * loop.rin * loop.c1))
    kept = 1 - math.exp(-loop.width / loop.tau)
    dac = (1 - 2 * loop.c_dac * kept / (loop.gain1 * loop.c1)) ** clocks
    assert x1 == pytest.approx(start * resistor * dac, rel=2e-3)


def test_second_integrator_leaks_through_r2_always_and_r_d2_in_phi2():
    loop = lp.Loop(gain2=100.0)
    clocks = 100
    x2 = _decay(loop, clocks, 3)[3]
    rate = (loop.period / loop.r2 + loop.width / loop.r_d2) / (loop.gain2 * loop.c2)
    assert x2 == pytest.approx(math.exp(-clocks * rate), rel=1e-6)


def test_infinite_gain_holds_the_integrators():
    loop = lp.Loop()
    assert _decay(loop, 50, 1)[1] == pytest.approx(1.0, rel=1e-12)
    assert _decay(loop, 50, 3)[3] == pytest.approx(1.0, rel=1e-12)


def test_ideal_ntf_is_second_order_difference():
    loop = lp.Loop()
    loop = lp.Loop(r_d2=lp.match(loop)["r_d2"])
    omega = np.array([0.01, 0.03, 0.3])
    expected = (1 - np.exp(-1j * omega)) ** 2
    assert np.allclose(lp.ntf(loop, omega, lp.match(loop)["scale"]), expected, rtol=1e-6)


def test_gain_cost_follows_the_leaky_zeros():
    loop = lp.Loop()
    loop = lp.Loop(r_d2=lp.match(loop)["r_d2"])
    gain = 10 ** (30 / 20)
    kept = 1 - math.exp(-loop.width / loop.tau)
    zero1 = math.exp(-loop.period / (gain * loop.rin * loop.c1)) * (1 - 2 * loop.c_dac * kept / (gain * loop.c1))
    zero2 = math.exp(-(loop.period / loop.r2 + loop.width / loop.r_d2) / (gain * loop.c2))
    omega = np.linspace(math.pi / 100 / 400, math.pi / 100, 400)
    z = np.exp(-1j * omega)
    leaky = np.mean(np.abs((1 - zero1 * z) * (1 - zero2 * z)) ** 2)
    expected = 10 * math.log10(leaky / np.mean(np.abs(1 - z) ** 4))
    row = lp.gain_budget(loop, [("both", 30.0, 30.0)])[0]
    assert row["cost_db"] == pytest.approx(expected, abs=0.15)
    assert 0.7 < row["cost_db"] < 1.3


def test_gain_budget_keeps_each_corner_in_both_orders():
    loop = lp.Loop()
    loop = lp.Loop(r_d2=lp.match(loop)["r_d2"])
    first = lp.gain_budget(loop, [("ota1", 30.0, None), ("ota2", None, 30.0)])
    second = lp.gain_budget(loop, [("ota2", None, 30.0), ("ota1", 30.0, None)])
    assert [row["corner"] for row in first] == ["ota1", "ota2"]
    assert first[0]["cost_db"] == pytest.approx(second[1]["cost_db"], rel=1e-9)
    assert first[0]["cost_db"] > first[1]["cost_db"] > 0.2
    assert abs(lp.gain_budget(loop, [("high", 100.0, 100.0)])[0]["cost_db"]) < 0.01


@pytest.mark.parametrize("text", ["tt:54", "tt:fifty:52", ""])
def test_garbled_gains_fail(text):
    with pytest.raises(SystemExit):
        lp.main(["--gains", text, "--clocks", "64"])


@pytest.mark.parametrize("field,value", [("gain1", 1.0), ("gain2", float("nan")), ("gain1", -60.0)])
def test_bad_gains_fail(field, value):
    with pytest.raises(ValueError):
        lp.Loop(**{field: value})
