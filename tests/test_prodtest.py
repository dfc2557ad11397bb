import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import prodtest as pt  # noqa: E402

PERIOD = pt.PERIOD
VDD = 1.2
CASES = os.path.join(os.path.dirname(__file__), "cases")
RUN_EDGE = 9
LAST = RUN_EDGE + pt.DONE_EDGE


def step(time, instant, level):
    """A logic wave that moves from 0 to `level` in a 100 ps ramp at `instant`."""
    return np.interp(time, [instant, instant + 100e-12], [0, level * VDD])


def record(path, bits, done_edge=LAST, fail=0, run_edge=RUN_EDGE, clocks=LAST + 2):
    """BS changing 0.55 periods after each edge, RUN, TEST_DONE and TEST_FAIL 1 ns after their edges."""
    time = np.unique(np.concatenate([np.arange(0, clocks * PERIOD, PERIOD / 20),
                                     (np.arange(clocks) + 0.55) * PERIOD + 100e-12]))
    held = np.floor(time / PERIOD - 0.55).astype(int)
    level = np.where(held < 0, 0, bits[np.clip(held, 0, len(bits) - 1)] * VDD)
    run = step(time, run_edge * PERIOD + 1e-9, 1)
    done = step(time, done_edge * PERIOD + 1e-9, 1)
    failing = step(time, done_edge * PERIOD + 1e-9, fail)
    np.savetxt(path, np.column_stack([time, level, time, run, time, done, time, failing]))
    return path


def counted_bits(ones):
    """BS ones outside the counted edges, zeros at both ends of the count, and `ones` ones in it."""
    bits = np.ones(LAST + 10, dtype=int)
    first = RUN_EDGE + pt.SYNC_CLOCKS + pt.SETTLE_CLOCKS + 1
    window = np.zeros(pt.COUNT_CLOCKS, dtype=int)
    window[1:ones + 1] = 1
    # BS set after the falling edge before edge m is the bit the logic adds at edge m
    bits[first - 1:first - 1 + pt.COUNT_CLOCKS] = window
    return bits


def figures(path):
    time, waves = pt.bitstream.read_wrdata(str(path))
    return pt.production_test(time, *waves, VDD)


def test_known_count_and_flags(tmp_path):
    result = figures(record(tmp_path / "bs.dat", counted_bits(517)))
    assert result == {"run_edge": RUN_EDGE, "count": 517, "done_early": 0, "test_done": 1, "test_fail": 0}


def test_a_count_shifted_by_one_edge_differs(tmp_path):
    bits = counted_bits(517)
    for shift in (-1, 1):
        result = figures(record(tmp_path / "bs.dat", np.roll(bits, shift)))
        assert result["count"] == 518


def test_done_one_edge_early_or_late_is_seen(tmp_path):
    early = figures(record(tmp_path / "early.dat", counted_bits(512), done_edge=LAST - 1))
    assert early["done_early"] == 1 and early["test_done"] == 1
    late = figures(record(tmp_path / "late.dat", counted_bits(512), done_edge=LAST + 1))
    assert late["done_early"] == 0 and late["test_done"] == 0


def test_fail_flag_is_its_own_column(tmp_path):
    result = figures(record(tmp_path / "bs.dat", counted_bits(530), fail=1))
    assert (result["count"], result["test_done"], result["test_fail"]) == (530, 1, 1)


def test_run_edge_follows_run(tmp_path):
    path = record(tmp_path / "bs.dat", counted_bits(512), run_edge=4, done_edge=4 + pt.DONE_EDGE)
    assert figures(path)["run_edge"] == 4


def test_run_that_never_rises_or_is_never_cleared_fails():
    time = np.linspace(0, 40e-6, 5000)
    low = np.zeros_like(time)
    with pytest.raises(pt.BenchError):
        pt.run_edge(time, low, VDD)
    with pytest.raises(pt.BenchError):
        pt.run_edge(time, low + VDD, VDD)


def test_run_part_way_up_at_the_first_point_is_not_its_rise():
    time = np.arange(0, 40e-6, PERIOD / 20)
    run = step(time, 6 * PERIOD + 1e-9, 1)
    run[0] = 0.64 * VDD
    assert pt.run_edge(time, run, VDD) == 6


def test_undecided_flag_fails(tmp_path):
    time = np.linspace(0, 40e-6, 5000)
    with pytest.raises(pt.BenchError):
        pt.level_at(time, np.full_like(time, 0.5 * VDD), VDD, 30e-6, "TEST_FAIL")


def test_short_record_fails(tmp_path):
    path = record(tmp_path / "bs.dat", counted_bits(512), clocks=LAST)
    assert pt.main([str(path), "--vdd", str(VDD)]) == 1


@pytest.mark.parametrize("name", ["empty.dat", "garbled.dat", "odd_columns.dat", "nothing.dat"])
def test_bad_or_missing_files_fail(name):
    assert pt.main([os.path.join(CASES, name), "--vdd", str(VDD)]) == 1


def test_missing_columns_fail(tmp_path):
    path = tmp_path / "two.dat"
    time = np.linspace(0, 40e-6, 100)
    np.savetxt(path, np.column_stack([time, time * 0, time, time * 0]))
    assert pt.main([str(path), "--vdd", str(VDD)]) == 1


def test_main_prints_every_figure(tmp_path, capsys):
    assert pt.main([str(record(tmp_path / "bs.dat", counted_bits(512))), "--vdd", str(VDD)]) == 0
    printed = capsys.readouterr().out.split("\n")
    assert printed[:5] == ["run_edge = 9", "count = 512", "done_early = 0", "test_done = 1", "test_fail = 0"]
