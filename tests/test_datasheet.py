import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import datasheet_plots  # noqa: E402


def test_datasheet_spectrum_puts_a_full_scale_sine_at_zero_dbfs():
    count, tone_bin = 4096, 37
    sine = np.sin(2 * np.pi * tone_bin * np.arange(count) / count)
    for amplitude, expected in ((1.0, 0.0), (0.5, -6.02)):
        _, level = datasheet_plots.power_dbfs((1 + amplitude * sine) / 2)
        assert int(np.argmax(level)) == tone_bin
        assert level[tone_bin] == pytest.approx(expected, abs=0.05)


def test_density_floor_does_not_move_with_record_length():
    floors = []
    for count in (2048, 65536):
        rng = np.random.default_rng(7)
        bits = (rng.random(count) < 0.5).astype(float)
        _, level = datasheet_plots.density_dbfs(bits)
        floors.append(np.mean(level[10:-10]))
    assert floors[0] == pytest.approx(floors[1], abs=0.3)
