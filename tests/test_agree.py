import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import agree  # noqa: E402
from bitstream import BenchError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def test_density_counts_only_the_record_after_start_up():
    bits = np.zeros(agree.FIRST_CLOCK + agree.CLOCKS, dtype=int)
    bits[agree.FIRST_CLOCK:] = 1
    assert agree.counted_density(bits) == pytest.approx(1.0)

    # start-up bits carry no weight
    bits[:agree.FIRST_CLOCK] = 1
    bits[agree.FIRST_CLOCK:] = 0
    assert agree.counted_density(bits) == pytest.approx(0.0)


def test_density_of_a_three_quarter_pattern():
    pattern = np.tile([1, 1, 0, 1], 200)[:agree.FIRST_CLOCK + agree.CLOCKS]
    assert agree.counted_density(pattern) == pytest.approx(0.75, abs=2e-4)


def test_short_record_fails():
    with pytest.raises(BenchError):
        agree.counted_density(np.ones(agree.FIRST_CLOCK + agree.CLOCKS - 1, dtype=int))


def test_bits_file_is_read_in_order(tmp_path):
    path = tmp_path / "bits.txt"
    path.write_text("1\n0\n0\n1\n")
    assert list(agree.read_bits(str(path))) == [1, 0, 0, 1]


@pytest.mark.parametrize("name", ["empty.dat", "garbled.dat", "absent.txt"])
def test_bad_bits_file_fails(name):
    with pytest.raises(BenchError):
        agree.read_bits(os.path.join(CASES, name))


def test_deck_holds_the_levels_in_turn_and_includes_the_corner():
    text = agree.deck_text("/run/header.spice", "/run/cells.spice", gap=40)
    lines = text.splitlines()
    assert lines[0].startswith("DOBEX agree")
    assert ".include /run/header.spice" in lines
    assert ".include /run/cells.spice" in lines
    assert lines.index(".include /run/header.spice") < lines.index(".param level1 = -0.5")
    assert ".param level2 = 0.0" in lines
    assert ".param level3 = 0.5" in lines

    # steps at the clocks that start the second and third levels, 40 clocks before their windows
    assert ".param step2 = 333" in lines
    assert ".param step3 = 628" in lines
    assert ".param record = 923" in lines


def test_schedule_counts_each_level_after_its_gap():
    firsts, record = agree.schedule(gap=40)
    assert firsts == [78, 373, 668]
    assert record == 668 + 255


PERIOD = 1 / 38.4e6
VDD = 1.2


def synthetic_record(levels, steps, patterns, count, vdd=VDD):
    """A record as the deck writes it: BS changing half a period after each edge, the input
    stepping half a period before the edge that starts a level."""
    time = np.arange(0, (count + 0.5) * PERIOD, PERIOD / 10)
    clock = np.floor(time / PERIOD - 0.5).clip(0).astype(int)
    stretch = np.searchsorted(steps, clock, side="right")
    position = clock - np.concatenate([[0], steps])[stretch]
    bits = np.array([patterns[index][place % len(patterns[index])]
                     for index, place in zip(stretch, position)])
    edge = np.searchsorted(np.array(steps) - 0.5, time / PERIOD, side="right")
    level = np.array(levels)[edge]
    waves = [vdd * bits, 0.45 + 0.4 * level, 0.45 - 0.4 * level]
    return time, waves


def schedule_record(gap, levels=(-0.5, 0.0, 0.5), trim=0):
    firsts, record = agree.schedule(gap)
    steps = [first - gap for first in firsts[1:]]
    patterns = [[1, 0, 0, 0], [1, 0], [1, 1, 1, 0]]
    return synthetic_record(list(levels), steps, patterns, record - trim)


def test_windows_found_at_the_scheduled_clocks():
    time, waves = schedule_record(gap=40)
    densities, bits, windows = agree.transistor_densities(time, waves, VDD, gap=40)
    assert windows == {"m05": 78, "zero": 373, "p05": 668}
    assert densities["m05"] == pytest.approx(0.25, abs=2e-3)
    assert densities["zero"] == pytest.approx(0.5, abs=2e-3)
    assert densities["p05"] == pytest.approx(0.75, abs=2e-3)


def test_windows_follow_the_gap_given():
    # a record made for 40 clocks but read with 20 counts from 20 clocks after each step
    time, waves = schedule_record(gap=40)
    _, _, windows = agree.transistor_densities(time, waves, VDD, gap=20)
    assert windows == {"m05": 78, "zero": 353, "p05": 648}


def test_window_shifted_by_a_clock_changes_the_density():
    firsts, record = agree.schedule(40)
    steps = [first - 40 for first in firsts[1:]]
    # ones exactly over the zero window, so a window a clock early or late reads 1 - 1/16384
    patterns = [[0], [0] * 40 + [1] * 255, [0]]
    time, waves = synthetic_record([-0.5, 0.0, 0.5], steps, patterns, record)
    densities, _, _ = agree.transistor_densities(time, waves, VDD, gap=40)
    assert densities["zero"] == pytest.approx(1.0, abs=1e-6)


def test_swapped_level_order_fails():
    time, waves = schedule_record(gap=40, levels=(-0.5, 0.5, 0.0))
    with pytest.raises(BenchError, match="order"):
        agree.transistor_densities(time, waves, VDD, gap=40)

    time, waves = schedule_record(gap=40, levels=(0.5, 0.0, -0.5))
    with pytest.raises(BenchError, match="order"):
        agree.transistor_densities(time, waves, VDD, gap=40)


def test_short_record_of_the_last_level_fails():
    time, waves = schedule_record(gap=40, trim=5)
    with pytest.raises(BenchError, match="p05"):
        agree.transistor_densities(time, waves, VDD, gap=40)


def test_gap_too_long_for_the_record_fails():
    time, waves = schedule_record(gap=20)
    with pytest.raises(BenchError):
        agree.transistor_densities(time, waves, VDD, gap=40)


def test_input_at_no_level_fails():
    time, waves = schedule_record(gap=40)
    waves[1] = waves[1] + 0.02
    with pytest.raises(BenchError, match="no level"):
        agree.transistor_densities(time, waves, VDD, gap=40)


def test_record_without_the_input_columns_fails(tmp_path):
    (tmp_path / "bs.dat").write_text("".join(f"{n * 1e-9:.3e} 1.2\n" for n in range(10)))
    with pytest.raises(BenchError, match="input"):
        agree.transistor_record(str(tmp_path))


def test_density_against_the_gap_after_a_step():
    bits = np.array([1] * 10 + [1, 0] * 400)
    densities = agree.densities_after_step(bits, 0, [0, 10, 20])
    # the ten ones after the step weigh on the first window only
    assert densities[0] > 0.5 + 1e-3
    assert densities[1] == pytest.approx(0.5, abs=1e-4)
    assert densities[2] == pytest.approx(0.5, abs=1e-4)
    with pytest.raises(BenchError):
        agree.densities_after_step(bits, 600, [0, 10])
