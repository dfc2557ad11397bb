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
