import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import pairs  # noqa: E402
from bitstream import BenchError  # noqa: E402

GOOD = {
    "rin": (64000, 64000),
    "rin_outer": (32000, 32000),
    "rin_inner": (32000, 32000),
    "rdac": (3200, 3200),
    "sum": (4.6e-12, 4.6e-12),
    "c1": (2.5e-12, 2.5e-12),
    "c1_plate": (2.55e-12, 2.55e-12),
    "cdac": (4.2e-13, 4.2e-13),
}


def write(path, values, extra=""):
    path.write_text("".join(f"{name} {a:.9e} {b:.9e}\n" for name, (a, b) in values.items()) + extra)
    return str(path)


def figures(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_skew_known_answer():
    # 64000 against 64320 differs by 320 of a mean of 64160
    assert pairs.skew_pct(64000, 64320) == pytest.approx(0.49875, abs=1e-4)
    assert pairs.skew_pct(64320, 64000) == pytest.approx(0.49875, abs=1e-4)
    assert pairs.skew_pct(2.5e-12, 2.5e-12) == 0


def test_worst_pair_in_either_order(tmp_path, capsys):
    for c1 in ((2.5e-12, 2.51e-12), (2.51e-12, 2.5e-12)):
        for rdac in ((3200, 3203.2), (3203.2, 3200)):
            values = dict(GOOD, c1=c1, rdac=rdac)
            assert pairs.main([write(tmp_path / "pairs.dat", values)]) == 0
            out = figures(capsys)
            assert out["c1_skew_pct"] == pytest.approx(0.3992, abs=1e-3)
            assert out["rdac_skew_pct"] == pytest.approx(0.09995, abs=1e-3)
            assert out["skew_pct"] == pytest.approx(0.3992, abs=1e-3)
            assert out["c1_a_ff"] == pytest.approx(c1[0] * 1e15)


@pytest.mark.parametrize("change", [
    lambda v: v.pop("sum"),
    lambda v: v.update(rdac=(3200, -3200)),
    lambda v: v.update(c1=(0, 2.5e-12)),
])
def test_missing_or_bad_pair_fails(tmp_path, change):
    values = dict(GOOD)
    change(values)
    assert pairs.main([write(tmp_path / "pairs.dat", values)]) == 1


@pytest.mark.parametrize("extra", ["c1 2.5e-12\n", "rin 64000 nan\n", "rin_total 1 1\n", "c1 2.5e-12 x\n"])
def test_garbled_line_fails(tmp_path, extra):
    with pytest.raises(BenchError):
        pairs.read_pairs(write(tmp_path / "pairs.dat", {k: v for k, v in GOOD.items() if k not in extra}, extra))


def test_missing_file_fails(tmp_path):
    assert pairs.main([str(tmp_path / "none.dat")]) == 1


INT2 = {
    "r2": (70000, 70000),
    "rd2": (123200, 123200),
    "s2": (1.1e-12, 1.1e-12),
    "c2": (1.0e-12, 1.0e-12),
    "c2_plate": (1.2e-12, 1.2e-12),
}


def test_int2_worst_pair_in_either_order(tmp_path, capsys):
    for c2 in ((1.0e-12, 1.004e-12), (1.004e-12, 1.0e-12)):
        for rd2 in ((123200, 123323.2), (123323.2, 123200)):
            values = dict(INT2, c2=c2, rd2=rd2)
            assert pairs.main([write(tmp_path / "pairs.dat", values), "--block", "int2"]) == 0
            out = figures(capsys)
            assert out["c2_skew_pct"] == pytest.approx(0.3992, abs=1e-3)
            assert out["rd2_skew_pct"] == pytest.approx(0.09995, abs=1e-3)
            assert out["skew_pct"] == pytest.approx(0.3992, abs=1e-3)
            assert out["rd2_a_ohm"] == pytest.approx(rd2[0], rel=1e-5)


def test_int2_file_needs_its_own_pairs(tmp_path):
    assert pairs.main([write(tmp_path / "pairs.dat", GOOD), "--block", "int2"]) == 1
    assert pairs.main([write(tmp_path / "pairs.dat", INT2)]) == 1
    values = dict(INT2)
    values.pop("c2_plate")
    assert pairs.main([write(tmp_path / "pairs.dat", values), "--block", "int2"]) == 1
