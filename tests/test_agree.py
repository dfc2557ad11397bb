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


def test_deck_sets_the_level_and_includes_the_corner():
    text = agree.deck_text(-0.5, "/run/header.spice", "/run/cells.spice")
    lines = text.splitlines()
    assert lines[0].startswith("DOBEX agree")
    assert ".include /run/header.spice" in lines
    assert ".include /run/cells.spice" in lines
    assert ".param level = -0.5" in lines
    assert lines.index(".include /run/header.spice") < lines.index(".param level = -0.5")

