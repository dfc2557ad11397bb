import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import logic_bench  # noqa: E402
from logic_bench import BenchError  # noqa: E402

GOOD = """case reset count 0 reported none expected none ok
case count_525 count 525 reported fail expected fail ok
search count_525 trials 3 offset_mv 20.000
failures = 0
unknown_outputs = 0
bench_end
"""

MISSED = """case count_524 count 524 reported fail expected pass miss
mismatch count_524 at 100 ps TEST_DONE 1 TEST_FAIL 1, expected 1 0
failures = 1
unknown_outputs = 2
bench_end
"""


def test_good_output():
    cases, searches, figures = logic_bench.parse(GOOD)
    assert [case[0] for case in cases] == ["reset", "count_525"]
    assert searches == [("count_525", 3, 20.0)]
    assert figures == {"failures": 0, "unknown_outputs": 0}


def test_misses_and_unknowns_counted():
    cases, _, figures = logic_bench.parse(MISSED)
    assert cases[0][4] == "miss"
    assert figures == {"failures": 1, "unknown_outputs": 2}


@pytest.mark.parametrize("text", [
    "",
    GOOD.replace("bench_end\n", ""),
    GOOD.replace("unknown_outputs = 0\n", ""),
    GOOD.replace("failures = 0\n", "failures = 0\nfailures = 0\n"),
    GOOD + "case late count 1 reported none expected none ok\n",
    GOOD.replace("reset", "reset!"),
    "FATAL: model/dobex.sv:1: cannot open\n" + GOOD,
    GOOD.replace("failures = 0", "failures = 1"),
    MISSED.replace("failures = 1", "failures = 0"),
    "failures = 0\nunknown_outputs = 0\nbench_end\n",
])
def test_garbled_output_fails(text):
    with pytest.raises(BenchError):
        logic_bench.parse(text)


def test_missing_parameter_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(BenchError, match="missing"):
        logic_bench.main(["--params", "tests/cases/no_such_file.txt"])
